from dataclasses import dataclass
from pathlib import Path

from .. import lookup, model, netlist, pdk, spice
from ..lookup import TableError
from ..render import render
from . import summary

CORNERS = ("tt", "ss_hot")
LIMITS = {  # kind: (limit, absolute)
    "gain": (1.0, True),  # dB
    "step": (1.0, True),  # dB
    "noise": (0.2, False),
    "cin": (0.2, False),
    "idd": (0.2, False),
    "iso": (2.0, True),  # dB, a factor of 2 is 6 dB
    "bandwidth": (0.2, False),
}
UNITS = {"gain": "dB", "step": "dB", "noise": "nV/rtHz", "cin": "fF", "idd": "mA", "iso": "dB", "bandwidth": "MHz"}


class CheckError(model.ModelError):
    pass


@dataclass(frozen=True)
class Row(summary.Compared):
    corner: str
    figure: str
    predicted: float
    simulated: float

    @property
    def kind(self):
        return kind_of(self.figure)

    @property
    def value(self):
        return self.predicted

    @property
    def reference(self):
        return self.simulated

    @property
    def bound(self):
        return LIMITS[self.kind]


def kind_of(figure):
    kind = figure.split("_", 1)[0]
    if kind.startswith("step"):
        return "step"
    if kind not in LIMITS:
        raise CheckError(f"figure {figure!r} is of no kind the model check knows")
    return kind


# PREDICTION
def predict(spec, sized, tables):
    """The model's figures under the names the check run prints."""
    try:
        figures = model.corner_figures(spec, tables, sized)
    except model.ModelError as error:
        raise CheckError(str(error)) from None
    found = {}
    for code, figure in enumerate(figures["codes"]):
        found[f"idd_c{code}_ma"] = figure.idd_ma
        found[f"bandwidth_c{code}_mhz"] = figure.bandwidth_hz / 1e6
        for mhz in figure.gain_db:
            found[f"iso_c{code}_{mhz}_db"] = figure.iso_db[mhz]
            found[f"gain_c{code}_{mhz}_db"] = figure.gain_db[mhz]
            found[f"noise_c{code}_{mhz}_nv"] = figure.noise_nv[mhz]
            found[f"cin_c{code}_{mhz}_ff"] = figure.cin_ff[mhz]
    for (code, mhz), value in figures["steps"].items():
        found[f"step{code}_{mhz}_db"] = value
    return found


def steps(simulated, spec):
    """Steps of the check run, from its gains."""
    found = dict(simulated)
    low, high = (round(edge / 1e6) for edge in spec.band)
    for code in range(1, spec.codes):
        for mhz in (low, high):
            found[f"step{code}_{mhz}_db"] = simulated[f"gain_c{code}_{mhz}_db"] - simulated[f"gain_c{code - 1}_{mhz}_db"]
    return found


# SIMULATION
def deck(spec, corner, models, schematic):
    low, high = spec.band
    return render("model_check.sp.j2", corner=corner.name, cell=spec.cell, models=models, netlist=schematic,
                  bits=spec.codes - 1, vdd=f"{corner.vdd:g}", cload=f"{spec.cload:g}",
                  nets=[{"vss": "0"}.get(port, port) for port in netlist.ports(spec)], codes=netlist.codes(spec),
                  iso_nets=[{"in": "in_iso", "out": "out_iso", "vdd": "vdd_iso", "vss": "0"}.get(port, port)
                            for port in netlist.ports(spec)],
                  reference=f"{spec.reference:g}", reference_frequency=f"{model.REFERENCE:g}",
                  low=f"{low:g}", high=f"{high:g}", edges=[round(low / 1e6), round(high / 1e6)])


def simulate(spec, sized, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{spec.cell}.spice"
    schematic.write_text(netlist.schematic(spec, sized))
    models = pdk.corner_models(corner.process, corner.res, corner.cap, corner.temp, {})
    run = spice.prepare(folder / corner.name, deck(spec, corner, models, schematic.resolve()))
    log = spice.run(run)
    wanted = [name for name in names(spec) if not name.startswith("step")]
    return steps(spice.figures(log, wanted, run / "run.log"), spec)


def names(spec):
    low, high = (round(edge / 1e6) for edge in spec.band)
    found = []
    for code in range(spec.codes):
        found += [f"idd_c{code}_ma", f"bandwidth_c{code}_mhz"]
        for mhz in (low, high):
            found += [f"gain_c{code}_{mhz}_db", f"noise_c{code}_{mhz}_nv", f"cin_c{code}_{mhz}_ff",
                      f"iso_c{code}_{mhz}_db"]
    for code in range(1, spec.codes):
        found += [f"step{code}_{mhz}_db" for mhz in (low, high)]
    return found


# JUDGEMENT
def compare(spec, corner, predicted, simulated):
    rows = []
    for name in names(spec):
        for source, found in (("model", predicted), ("check run", simulated)):
            if name not in found:
                raise CheckError(f"{corner}: the {source} gives no {name}")
        rows.append(Row(corner, name, predicted[name], simulated[name]))
    return rows


def worst(rows):
    return summary.worst(rows, CheckError)


def report(rows):
    def cells(row):
        limit, absolute = LIMITS[row.kind]
        if absolute:
            deviation, bound = f"{row.deviation:+.2f} dB", f"{limit:g} dB"
        else:
            deviation, bound = f"{100 * row.deviation:+.1f} %", f"{100 * limit:g} %"
        return [row.corner, row.figure, UNITS[row.kind], f"{row.predicted:.4g}", f"{row.simulated:.4g}", deviation,
                bound]

    return summary.report(rows, CheckError, "ngspice",
                          ("corner", "figure", "unit", "model", "ngspice", "deviation", "limit"), cells)


def check_corner(spec, sized, corner, tables_folder, folder):
    tables = lookup.for_corner(tables_folder, corner)
    predicted = predict(spec, sized, tables)
    simulated = simulate(spec, sized, corner, folder)
    return compare(spec, corner.name, predicted, simulated)


def check(spec, sized, tables_folder, folder, jobs=None):
    """Rows of the model check at tt and ss_hot, and the report, also written to folder/report.md."""
    corners = [corner for corner in spec.corners if corner.name in CORNERS]
    missing = sorted(set(CORNERS) - {corner.name for corner in corners})
    if missing:
        raise CheckError(f"the specification has no corner {missing[0]}, which the model check needs")
    jobs = jobs or len(corners)
    if jobs < 1:
        raise CheckError(f"--jobs must be at least 1, not {jobs}")
    found = spice.each(lambda corner: check_corner(spec, sized, corner, tables_folder, folder), corners, jobs,
                       (CheckError, TableError, spice.SpiceError))
    rows = [row for corner_rows in found for row in corner_rows]
    text = report(rows)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "report.md").write_text(text)
    return rows, text
