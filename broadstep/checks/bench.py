import math
from collections.abc import Callable
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import jinja2

from .. import netlist, spice, tone
from ..render import ENVIRONMENT
from . import summary

STANDINS = Path(str(resources.files("broadstep") / "templates" / "standins"))
CORNER = "tt"
BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
LIMITS = {  # kind: (limit, absolute)
    "iip3": (0.5, True),  # dB
    "noise": (0.01, False),
    "iso": (0.1, True),  # dB
}
UNITS = {"iip3": "dBm", "noise": "nV/rtHz", "iso": "dB"}
VALUE_UNITS = {"a1": "V/V", "a3": "1/V^2", "series": "Ohm", "gain": "V/V", "gate": "Ohm", "transconductance": "S",
               "load": "Ohm", "upper": "Ohm", "lower": "Ohm"}
BLOCK = 10e-9  # F, the DC blocks of the iso testbench
JOBS = 2  # the tone case takes most of the time, so a second run at once hides the others


class CheckError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Row(summary.Compared):
    case: str
    bench: str
    name: str
    analytic: float
    simulated: float
    corner: str = CORNER

    @property
    def figure(self):
        return f"{self.case}.{self.name}"

    @property
    def kind(self):
        kind = self.name.split("_", 1)[0]
        if kind not in LIMITS:
            raise CheckError(f"figure {self.name!r} is of no kind the bench check knows")
        return kind

    @property
    def value(self):
        return self.simulated

    @property
    def reference(self):
        return self.analytic

    @property
    def bound(self):
        return LIMITS[self.kind]


# ANALYTIC ANSWERS
def edges(spec):
    return [round(edge / 1e6) for edge in spec.band]


def units_on(spec, code):
    return sum(count for index, count in enumerate(spec.slice_units) if spec.enabled(index, code))


def cubic(spec, corner, a1, a3):
    """IIP3 of out = a1 v + a3 v^3 for two equal tones: a1 A meets (3/4) |a3| A^3 at A^2 = 4 |a1| / (3 |a3|)."""
    amplitude_squared = 4 * abs(a1) / (3 * abs(a3))
    return {"iip3_dbm": 10 * math.log10(amplitude_squared / (2 * spec.reference) / 1e-3)}


def thermal_nv(corner, ohms):
    return 1e9 * math.sqrt(4 * BOLTZMANN * (corner.temp + ZERO_CELSIUS) * ohms)


def resistor(spec, corner, series, gain):
    return {f"noise_{mhz}_nv": thermal_nv(corner, series) for mhz in edges(spec)}


def units(spec, corner, gate, transconductance, load):
    """The gate resistors of the units on, in parallel, at the input."""
    found = {}
    for code in range(spec.codes):
        for mhz in edges(spec):
            found[f"noise_c{code}_{mhz}_nv"] = thermal_nv(corner, gate / units_on(spec, code))
    for mhz in edges(spec):
        found[f"noise_{mhz}_nv"] = found[f"noise_c{spec.codes - 1}_{mhz}_nv"]
    return found


def divider(spec, corner, upper, lower):
    """|v(out)/v(in)| with in loaded by the lower resistor and the termination through its DC block."""
    found = {}
    for code in range(spec.codes):
        for frequency, mhz in zip(spec.band, edges(spec)):
            termination = spec.reference + 1 / (2j * math.pi * frequency * BLOCK)
            shunt = 1 / (1 / lower + 1 / termination)
            found[f"iso_c{code}_{mhz}_db"] = 20 * math.log10(abs(1 + upper / shunt))
    return found


@dataclass(frozen=True)
class Case:
    name: str
    bench: str
    answer: Callable  # (spec, corner, **values) to {figure: value}
    values: dict  # rendered into the stand-in and given to answer

    @property
    def standin(self):
        return f"{self.name}.spice.j2"


# A pure cubic has an IM3 slope of exactly 3, and these values put its IIP3 at 3.3 dBm on a 50 Ohm reference.
CASES = (
    Case("cubic", "tone", cubic, {"a1": -4.0, "a3": 25.0}),
    Case("resistor", "noise", resistor, {"series": 200.0, "gain": -4.0}),
    Case("units", "noise", units, {"gate": 1e3, "transconductance": 1e-3, "load": 1e3}),
    Case("divider", "iso", divider, {"upper": 10e3, "lower": 1e3}),
)


# RUNS
def tt(spec):
    for corner in spec.corners:
        if corner.name == CORNER:
            return corner
    raise CheckError(f"the specification has no corner {CORNER}, which the bench check runs at")


def deck(spec, corner, bench, cell, params=None):
    """The rendered testbench behind the lines signoff puts ahead of it, with the cell read from `cell`."""
    body = netlist.bench(bench, spec).split("\n", 1)[1]
    values = {"vdd": corner.vdd, "cload": spec.cload, **(params or {})}
    # KLU and the corner's temperature and parameters, as signoff runs the benches
    header = [f"* {spec.cell} {bench} testbench on a stand-in at {corner.name}", ".option klu",
              f".temp {corner.temp:g}", ".param " + " ".join(f"{name}={value:.10g}" for name, value in values.items()),
              f".include {cell}"]
    return "\n".join(header) + "\n" + body


def standin(spec, case, folder):
    path = Path(folder) / case.standin
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such stand-in") from None
    try:
        return ENVIRONMENT.from_string(text).render(cell=spec.cell, ports=netlist.ports(spec),
                                                    units=netlist.units(spec), **case.values)
    except jinja2.TemplateError as error:
        raise CheckError(f"{path}: {error}") from None


def measure(spec, case, log, folder, wanted):
    """Figures of one run: the tone figures from its records, the others from its log."""
    if case.bench == "tone":
        plan = tone.Plan.of(spec)
        found, _ = tone.figures(plan, tone.read(folder))
        return found
    return spice.figures(log, wanted, Path(folder) / "run.log")


def compare(case, analytic, simulated):
    rows = []
    for name, value in analytic.items():
        if name not in simulated:
            raise CheckError(f"{case.name}: the {case.bench} testbench gives no {name}")
        if not math.isfinite(simulated[name]):
            raise CheckError(f"{case.name}: {name} is not a finite number")
        rows.append(Row(case.name, case.bench, name, value, simulated[name]))
    return rows


def check_case(spec, case, standins, folder):
    corner = tt(spec)
    cell = standin(spec, case, standins)
    analytic = case.answer(spec, corner, **case.values)
    place = spice.prepare(Path(folder) / case.name, deck(spec, corner, case.bench, "cell.spice"))
    (place / "cell.spice").write_text(cell)
    log = spice.run(place)
    return compare(case, analytic, measure(spec, case, log, place, list(analytic)))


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
        return [row.case, row.bench, row.name, UNITS[row.kind], f"{row.analytic:.5g}", f"{row.simulated:.5g}",
                deviation, bound]

    return summary.report(rows, CheckError, "the analytic answer",
                          ("case", "testbench", "figure", "unit", "analytic", "ngspice", "deviation", "limit"), cells)


def listing(spec, cases, standins):
    """The stand-in of every case, from its first line, and its values."""
    lines = ["| case | testbench | stand-in | values |", "|---|---|---|---|"]
    for case in cases:
        about = standin(spec, case, standins).splitlines()[0].split(": ", 1)[-1]
        values = ", ".join(f"{name} = {value:g} {VALUE_UNITS[name]}" for name, value in case.values.items())
        lines.append(f"| {case.name} | {case.bench} | {about} | {values} |")
    return "\n".join(lines) + "\n"


def check(spec, folder, jobs=None, standins=STANDINS, cases=CASES):
    """Rows of every stand-in through its testbench at tt, and the report, also written to folder/report.md."""
    corner = tt(spec)
    jobs = JOBS if jobs is None else jobs
    if jobs < 1:
        raise CheckError(f"--jobs must be at least 1, not {jobs}")
    found = spice.each(lambda case: check_case(spec, case, standins, folder), cases, jobs,
                       (spice.SpiceError, tone.ToneError))
    rows = [row for case_rows in found for row in case_rows]
    text = (report(rows) + f"\nThe stand-ins, run at {corner.name} ({corner.temp:g} C):\n\n"
            + listing(spec, cases, standins))
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "report.md").write_text(text)
    return rows, text
