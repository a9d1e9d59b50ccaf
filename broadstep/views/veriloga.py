import csv
import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, spice
from ..render import render

CORNERS = ("tt", "ss_hot", "ff_cold")  # the first is the model's default
IIP3_ROW = "iip3"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MILLIWATT = 1e-3
DIGITS = 6  # significant digits of every number written into the model
COLOUR = re.compile(r"\x1b\[[0-9;]*m")


class VerilogAError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Code:
    gain_db: tuple  # at the low and high band edge
    noise_nv: tuple  # nV/rtHz, input-referred
    cin_ff: tuple
    level: float  # V, DC level of in
    idd_ma: float


@dataclass(frozen=True)
class Corner:
    name: str
    codes: tuple
    iip3_dbm: float  # at the top code


@dataclass(frozen=True)
class Run:
    folder: Path
    config: str  # signoff/NAME.toml
    corners: dict


def edges(spec):
    return [round(edge / 1e6) for edge in spec.band]


# RUN FOLDER
def read_report(folder, spec):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise VerilogAError(f"{path}: no such report, so the folder holds no finished sign-off run") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise VerilogAError(f"{path}: garbled, not JSON ({error})") from None
    if not isinstance(report, dict):
        raise VerilogAError(f"{path}: garbled, not a JSON object")
    if report.get("name") != spec.name:
        raise VerilogAError(f"{path}: a run of {report.get('name')!r}, not of {spec.name}")
    checked = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(checked, dict) or checked.get("status") not in ("pass", "fail"):
        raise VerilogAError(f"{path}: the run has no finished spec check")
    return report


def read_values(folder, corners):
    """IIP3 of every corner from the values file, as the layout rows give it."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise VerilogAError(f"{path}: no such values file") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise VerilogAError(f"{path}: garbled, not CSV text ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise VerilogAError(f"{path}: garbled, the first line is not {','.join(VALUES_HEADER)}")

    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise VerilogAError(f"{path} line {number}: garbled, {len(fields)} fields in place of {len(VALUES_HEADER)}")
        row, where, printed, unit, drawn = fields
        if row != IIP3_ROW or where not in corners or drawn != "layout":
            continue
        try:
            value = float(printed)
        except ValueError:
            raise VerilogAError(f"{path} line {number}: garbled, {printed!r} is not a number") from None
        if not math.isfinite(value) or unit != "dBm":
            raise VerilogAError(f"{path} line {number}: garbled, {IIP3_ROW} reads {printed} {unit}")
        if where in found:
            raise VerilogAError(f"{path} line {number}: {IIP3_ROW} at {where} is given twice")
        found[where] = value
    for name in corners:
        if name not in found:
            raise VerilogAError(f"{path}: no {IIP3_ROW} at {name} on the layout")
    return found


def read_log(folder, bench, corner, wanted):
    path = Path(folder) / "spec" / bench / corner / "run.log"
    try:
        log = path.read_text(errors="replace")
    except FileNotFoundError:
        raise VerilogAError(f"{path}: no such log, so the run has no {bench} figures at {corner}") from None
    try:
        return spice.figures(log, wanted, path)
    except spice.SpiceError as error:
        raise VerilogAError(str(error)) from None


def read_corner(spec, folder, name, iip3):
    low, high = edges(spec)
    codes = range(spec.codes)
    ac = read_log(folder, "ac", name, [f"{kind}_c{code}_{edge}_{unit}" for code in codes
                                       for kind, unit in (("gain", "db"), ("cin", "ff")) for edge in (low, high)]
                  + [f"{kind}_c{code}_{unit}" for code in codes for kind, unit in (("in", "v"), ("idd", "ma"))])
    noise = read_log(folder, "noise", name, [f"noise_c{code}_{edge}_nv" for code in codes for edge in (low, high)])
    return Corner(name, tuple(Code(gain_db=(ac[f"gain_c{code}_{low}_db"], ac[f"gain_c{code}_{high}_db"]),
                                   noise_nv=(noise[f"noise_c{code}_{low}_nv"], noise[f"noise_c{code}_{high}_nv"]),
                                   cin_ff=(ac[f"cin_c{code}_{low}_ff"], ac[f"cin_c{code}_{high}_ff"]),
                                   level=ac[f"in_c{code}_v"], idd_ma=ac[f"idd_c{code}_ma"]) for code in codes),
                  iip3)


def read(spec, folder, corners=CORNERS):
    """The figures of a sign-off run that the model is made of."""
    for name in corners:
        spec.corner(name)
    report = read_report(folder, spec)
    iip3 = read_values(folder, corners)
    return Run(Path(folder), f"signoff/{report['name']}.toml",
               {name: read_corner(spec, folder, name, iip3[name]) for name in corners})


# FITS
def one_pole(low, high, at_low, at_high):
    """y0 and fc of y = y0 / (1 + (f/fc)^2) through (low, at_low) and (high, at_high)."""
    spread = at_high * high ** 2 - at_low * low ** 2
    if not (at_low > at_high > 0 and spread > 0):
        raise VerilogAError(f"no one-pole response falls from {at_low:.6g} at {low / 1e6:g} MHz to {at_high:.6g} at "
                            f"{high / 1e6:g} MHz")
    squared = spread / (at_low - at_high)
    return at_low * (1 + low ** 2 / squared), math.sqrt(squared)


def gain_pole(low, high, gain_low_db, gain_high_db):
    """DC gain (V/V) and pole (Hz) of a one-pole response through the two gains."""
    power, pole = one_pole(low, high, 10 ** (gain_low_db / 10), 10 ** (gain_high_db / 10))
    return math.sqrt(power), pole


def noise_slope(low, high, low_nv, high_nv):
    """Density at `low` in V^2/Hz and the exponent of a density that falls as f^-slope through both figures."""
    if not (low_nv > 0 and high_nv > 0):
        raise VerilogAError(f"a noise density of {low_nv:.6g} or {high_nv:.6g} nV/rtHz is not positive")
    low_density, high_density = (1e-9 * low_nv) ** 2, (1e-9 * high_nv) ** 2
    return low_density, math.log(low_density / high_density) / math.log(high / low)


def cubic(reference, iip3_dbm):
    """Coefficient c of x + c x^3 whose IIP3 is the given source level: A^2 = 4 / (3 |c|), compressive."""
    squared = 2 * reference * MILLIWATT * 10 ** (iip3_dbm / 10)
    return -4 / (3 * squared)


def number(value):
    return f"{value:.{DIGITS}g}"


def fit_code(spec, code, where):
    low, high = spec.band
    try:
        gain, pole = gain_pole(low, high, *code.gain_db)
        capacitance, knee = one_pole(low, high, *(1e-15 * value for value in code.cin_ff))
        density, slope = noise_slope(low, high, *code.noise_nv)
    except VerilogAError as error:
        raise VerilogAError(f"{where}: {error}") from None
    rout = 1 / (2 * math.pi * pole * spec.cload)
    return {"gm": number(gain / rout), "rout": number(rout), "level": number(code.level),
            "idd": number(1e-3 * code.idd_ma), "cin": number(capacitance),
            "rin": number(1 / (2 * math.pi * knee * capacitance)), "density": number(density),
            "slope": number(slope)}


def fit(spec, run):
    corners = []
    for name, corner in run.corners.items():
        codes = [fit_code(spec, code, f"{run.folder} at {name}, code {index}")
                 for index, code in enumerate(corner.codes)]
        corners.append({"name": name, "iip3": number(corner.iip3_dbm),
                        "cubic": number(cubic(spec.reference, corner.iip3_dbm)), "codes": codes})
    return corners


# MODEL
def spoken(names, word):
    names = list(names)
    return f"{', '.join(names[:-1])} {word} {names[-1]}" if len(names) > 1 else names[0]


def source(spec, run):
    low = spec.band[0]
    return render("veriloga.va.j2", cell=spec.cell, config=run.config, ports=netlist.ports(spec), bits=spec.codes - 1,
                  corners=fit(spec, run), every=spoken(run.corners, "and"), either=spoken(run.corners, "or"),
                  load_pf=number(spec.cload * 1e12), reference=number(low), reference_mhz=f"{low / 1e6:g}",
                  feedback=number(spec.feedback))


def compile_model(va, osdi):
    """Compile with OpenVAF. A failed compile leaves no .osdi behind, so no stale model can be run."""
    va, osdi = Path(va), Path(osdi)
    osdi.unlink(missing_ok=True)
    if not shutil.which("openvaf"):
        raise VerilogAError("openvaf is not on PATH")
    done = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode or not osdi.is_file():
        plain = COLOUR.sub("", done.stderr + done.stdout)
        said = [line.strip() for line in plain.splitlines() if line.strip().startswith("error")]
        osdi.unlink(missing_ok=True)
        raise VerilogAError(f"{va}: OpenVAF failed with status {done.returncode}"
                            + (f" ({said[0]})" if said else ""))
    return osdi


def write(spec, run_folder, folder):
    """CELL.va from the run and CELL.osdi compiled from it, in folder. The last model goes first, so a run that
    can't be read leaves no model behind for the check."""
    folder = Path(folder)
    va, osdi = folder / f"{spec.cell}.va", folder / f"{spec.cell}.osdi"
    for path in (va, osdi):
        path.unlink(missing_ok=True)
    text = source(spec, read(spec, run_folder))
    folder.mkdir(parents=True, exist_ok=True)
    va.write_text(text)
    return [va, compile_model(va, osdi)]
