import math
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, spice, tone
from ..render import render
from ..views import veriloga
from . import summary

CORNER = "tt"
LIMITS = {  # kind: (limit, absolute)
    "gain": (0.3, True),  # dB
    "noise": (0.10, False),
    "iip3": (1.0, True),  # dB
    "idd": (0.05, False),
}
UNITS = {"gain": "dB", "noise": "nV/rtHz", "iip3": "dBm", "idd": "mA"}
BENCHES = {"ac": ("gain", "idd"), "noise": ("noise",), "tone": ("iip3",)}  # testbench: kinds it gives
JOBS = 3


class CheckError(veriloga.VerilogAError):
    pass


def kind_of(figure):
    kind = figure.split("_", 1)[0]
    if kind not in LIMITS:
        raise CheckError(f"figure {figure!r} is of no kind the Verilog-A check knows")
    return kind


@dataclass(frozen=True)
class Row(summary.Compared):
    code: int
    figure: str
    transistors: float
    model: float
    corner: str = CORNER

    @property
    def kind(self):
        return kind_of(self.figure)

    @property
    def value(self):
        return self.model

    @property
    def reference(self):
        return self.transistors

    @property
    def bound(self):
        return LIMITS[self.kind]


# TRANSISTOR FIGURES
def noise_codes(spec):
    return (0, spec.codes - 1)


def expected(spec, corner):
    """{figure: (code, value)} of the transistors, in the order of the report."""
    low, high = veriloga.edges(spec)
    found = {}
    for index, code in enumerate(corner.codes):
        for edge, gain in zip((low, high), code.gain_db):
            found[f"gain_c{index}_{edge}_db"] = (index, gain)
        if index in noise_codes(spec):
            for edge, noise in zip((low, high), code.noise_nv):
                found[f"noise_c{index}_{edge}_nv"] = (index, noise)
        found[f"idd_c{index}_ma"] = (index, code.idd_ma)
    found["iip3_dbm"] = (spec.codes - 1, corner.iip3_dbm)
    return found


# MODEL RUNS
def cell(spec, osdi, corner):
    """The cell as a subcircuit around the model, with the model's corner parameter set to `corner`."""
    return render("veriloga_cell.spice.j2", cell=spec.cell, ports=netlist.ports(spec), corner=corner, osdi=osdi.name)


def deck(spec, corner, bench):
    params = [f".temp {corner.temp:g}", f".param vdd={corner.vdd:.10g} cload={spec.cload:.10g}"]
    return spice.deck(f"{spec.cell} {bench} testbench on its Verilog-A model at {corner.name}", params, "cell.spice",
                      netlist.bench(bench, spec))


def simulate(spec, corner, bench, osdi, folder, wanted):
    """Figures of one testbench on the model at one corner of the specification, and the CPU seconds of its run."""
    place = spice.prepare(Path(folder) / bench, deck(spec, corner, bench))
    # ngspice must know the model's device type before it reads the deck, so the .spiceinit loads it
    (place / ".spiceinit").write_text(spice.SPICEINIT + f"osdi {Path(osdi).resolve()}\n")
    (place / "cell.spice").write_text(cell(spec, Path(osdi), corner.name))
    log, cpu = spice.timed(place)
    if bench == "tone":
        found, _ = tone.figures(tone.Plan.of(spec), tone.read(place))
        return found, cpu
    names = [name for name in wanted if kind_of(name) in BENCHES[bench]]
    return spice.figures(log, names, place / "run.log"), cpu


def compare(transistors, model):
    rows = []
    for figure, (code, value) in transistors.items():
        if figure not in model:
            raise CheckError(f"the model's testbenches give no {figure}")
        if not math.isfinite(model[figure]):
            raise CheckError(f"the model's {figure} is not a finite number")
        rows.append(Row(code, figure, value, model[figure]))
    return rows


# REPORT
def worst(rows):
    return summary.worst(rows, CheckError)


def report(rows):
    def cells(row):
        limit, absolute = LIMITS[row.kind]
        if absolute:
            deviation, bound = f"{row.deviation:+.3f} dB", f"{limit:g} dB"
        else:
            deviation, bound = f"{100 * row.deviation:+.2f} %", f"{100 * limit:g} %"
        return [str(row.code), row.figure, UNITS[row.kind], f"{row.transistors:.6g}", f"{row.model:.6g}", deviation,
                bound]

    return summary.report(rows, CheckError, "the transistors",
                          ("code", "figure", "unit", "transistors", "model", "deviation", "limit"), cells)


def check(spec, run, folder, jobs=None, source=None):
    """Rows of the compiled model in folder against the transistor figures of the run at tt, and the report, also
    written to folder/check.md. With source, that Verilog-A file is compiled into folder first."""
    folder = Path(folder)
    jobs = JOBS if jobs is None else jobs
    if jobs < 1:
        raise CheckError(f"--jobs must be at least 1, not {jobs}")
    osdi = folder / f"{spec.cell}.osdi"
    if source is not None:
        if not Path(source).is_file():
            raise CheckError(f"{source}: no such Verilog-A model")
        folder.mkdir(parents=True, exist_ok=True)
        veriloga.compile_model(source, osdi)
    if not osdi.is_file():
        raise CheckError(f"{osdi}: no compiled model (broadstep veriloga writes it)")
    corner = spec.corner(CORNER)
    transistors = expected(spec, veriloga.read(spec, run, corners=(CORNER,)).corners[CORNER])

    found = spice.each(lambda bench: simulate(spec, corner, bench, osdi, folder / "check", transistors), BENCHES,
                       jobs, (spice.SpiceError, tone.ToneError))
    model = {name: value for figures, _ in found for name, value in figures.items()}
    rows = compare(transistors, model)
    cpu = sum(seconds for _, seconds in found)
    text = (report(rows) + f"\nThe model {osdi.name} at {CORNER} against the transistor figures of {run} at {CORNER}. "
            f"Its {len(BENCHES)} ngspice runs took {cpu:.1f} s of CPU.\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.md").write_text(text)
    return rows, text
