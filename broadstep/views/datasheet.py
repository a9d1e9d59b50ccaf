import csv
import json
import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import netlist, pdk, sizing, spice
from ..spec import UNITS
from . import sweep

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(?P<corner>\S+?)[ _]sample[ _](?P<number>[1-9][0-9]*)")
JUDGED = re.compile(r"\((?:at least (?P<low>[-+0-9.eE]+))?(?:, )?(?:at most (?P<high>[-+0-9.eE]+))?\)")
STRETCH = re.compile(r"stretch row (?P<name>\w+), (?P<state>[^:]+): (?P<text>.*)")
STATES = {"pass": "met", "fail": "missed", "met": "met", "missed": "missed"}
BENCHES = ("ac", "noise", "iso")
FILES = {"gain": "datasheet_gain.svg", "noise": "datasheet_noise.svg", "steps": "datasheet_steps.svg",
         "layout": "datasheet_layout.png"}
SALT = "broadstep datasheet"  # svg.hashsalt, so the element ids repeat from one write to the next
LAYOUT_WIDTH = 800  # px
STYLES = ("-", "--", ":", "-.")
PROCESS_WORDS = {"tt": "typical transistors", "ss": "slow transistors", "ff": "fast transistors",
                 "sf": "slow nfets and fast pfets", "fs": "fast nfets and slow pfets"}
COUNT_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
SAME = 1e-9  # relative, two prints of one figure


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    limit: str  # the specification's limit row
    unit: str
    low: float | None  # in the row's unit
    high: float | None
    stretch: bool
    state: str  # met, missed or no value
    text: str  # the run's words on the row
    values: tuple  # (where, value) in the order of values.csv

    @property
    def measured(self):
        return bool(self.values)

    def margin_of(self, value):
        sides = ([value - self.low] if self.low is not None else []) + ([self.high - value] if self.high is not None else [])
        return min(sides)

    @property
    def worst(self):
        """The value nearest its limit, and where it was taken."""
        if not self.values:
            return None, None
        where, value = min(self.values, key=lambda pair: self.margin_of(pair[1]))
        return value, where

    @property
    def margin(self):
        value, _ = self.worst
        return None if value is None else self.margin_of(value)

    @property
    def sampled(self):
        return bool(self.values) and all(SAMPLE.fullmatch(where) for where, _ in self.values)


@dataclass(frozen=True)
class Run:
    folder: Path
    version: str
    verdict: str
    status: str  # of the spec check
    rows: tuple
    others: tuple  # (name, status, text) of spec items that are no row
    unjudged: tuple  # limits of the specification that no row of the run measures
    corners: dict  # corner: {figure: value} from the ac, noise and iso logs
    size: str | None  # the LEF check's size item


# SIGN-OFF RUN
def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such report, so the folder holds no finished sign-off run") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: garbled, not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: garbled, not a JSON object")
    for key, kind in (("version", str), ("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key} section")
    checked = report["checks"].get("spec")
    if not isinstance(checked, dict):
        raise DatasheetError(f"{path}: no checks.spec section, so the run judged no specification row")
    for key, kind in (("status", str), ("items", list), ("notes", list)):
        if not isinstance(checked.get(key), kind):
            raise DatasheetError(f"{path}: no checks.spec.{key} section")
    for item in checked["items"]:
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))):
            raise DatasheetError(f"{path}: garbled, a checks.spec item without name, status and text: {item!r}")
    return report


def read_values(folder):
    """{row: [(where, value, unit)]} of spec/values.csv, every line checked."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such values file") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: garbled, not text") from None
    try:
        lines = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise DatasheetError(f"{path}: garbled, not CSV ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: garbled, the first line is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: garbled, {len(fields)} fields in place of {len(VALUES_HEADER)}")
        row, place, printed, unit, drawn = fields
        if drawn != "layout":
            raise DatasheetError(f"{where}: {row} at {place} ran on the {drawn}, and a datasheet takes the layout's "
                                 "figures only")
        try:
            value = float(printed)
        except ValueError:
            raise DatasheetError(f"{where}: garbled, {printed!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: {row} at {place} is {printed}, not a finite number")
        if unit not in UNITS:
            raise DatasheetError(f"{where}: {row} is in {unit!r}, a unit the specification does not know")
        if any(place == seen for seen, _, _ in found.get(row, [])):
            raise DatasheetError(f"{where}: a second value of {row} at {place}")
        found.setdefault(row, []).append((place, value, unit))
    return found


def limit_of(spec, name):
    """The specification's limit row that a row of the run belongs to: its longest leading name."""
    fits = [limit for limit in spec.limits
            if name == limit or name.startswith(f"{limit}_") or (name.startswith(limit) and name[len(limit)].isdigit())]
    return max(fits, key=len) if fits else None


def in_unit(value, unit):
    return None if value is None else value / UNITS[unit][1]


def close(first, second):
    return abs(first - second) <= SAME * max(1.0, abs(first), abs(second))


def judged_rows(report, path):
    """(name, state, text, stretch) of every row the spec check judged: its items and its stretch notes."""
    checked = report["checks"]["spec"]
    found = [(item["name"], item["status"], item["text"], False) for item in checked["items"]]
    for note in checked["notes"]:
        match = STRETCH.fullmatch(str(note))
        if match:
            found.append((match["name"], match["state"], match["text"], True))
    names = [name for name, _, _, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"{path}: the spec check gives row {twice[0]} twice")
    return found


def make_rows(spec, report, values, folder):
    report_path = Path(folder) / "report.json"
    values_path = Path(folder) / "spec" / "values.csv"
    figures = report["figures"]
    rows, others = [], []
    for name, status, text, stretch in judged_rows(report, report_path):
        limit = limit_of(spec, name)
        if limit is None:
            others.append((name, status, text))
            continue
        if spec.limits[limit].stretch != stretch:
            raise DatasheetError(f"{report_path}: the run takes {name} as {'a' if stretch else 'no'} stretch row, "
                                 f"and the specification's {limit} row is {'not ' if stretch else ''}a stretch row")
        figure = figures.get(f"spec.{name}")
        if figure is None:
            if name in values:
                raise DatasheetError(f"{values_path}: holds {name}, which {report_path} gives no value")
            rows.append(Row(name, limit, "", None, None, stretch, "no value", text, ()))
            continue
        if not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise DatasheetError(f"{report_path}: garbled, spec.{name} is {figure!r}")
        if name not in values:
            raise DatasheetError(f"{values_path}: no row {name}, which {report_path} gives as {figure:g}")
        units = {unit for _, _, unit in values[name]}
        if len(units) > 1:
            raise DatasheetError(f"{values_path}: {name} is given in {' and '.join(sorted(units))}")
        unit = units.pop()
        bound = spec.limits[limit]
        row = Row(name, limit, unit, in_unit(bound.low, unit), in_unit(bound.high, unit), stretch,
                  STATES.get(status, status), text, tuple((where, value) for where, value, _ in values[name]))
        check_row(row, figure, report_path)
        rows.append(row)
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown and unknown[0] in {name for name, _, _ in others}:
        raise DatasheetError(f"{values_path}: row {unknown[0]} belongs to no limit row of the specification")
    if unknown:
        raise DatasheetError(f"{values_path}: row {unknown[0]} is not judged by {report_path}")
    unjudged = tuple(limit for limit in spec.limits if not any(row.limit == limit for row in rows))
    return tuple(rows), tuple(others), unjudged


def check_row(row, figure, path):
    """The run's worst figure, limits and verdict must be the ones this sheet derives from its values."""
    worst, _ = row.worst
    if not close(worst, figure):
        raise DatasheetError(f"{path}: gives {row.name} as {figure:g}, and the worst of its values is {worst:g}")
    match = JUDGED.search(row.text)
    if match and (match["low"] or match["high"]):
        for side, bound in (("low", row.low), ("high", row.high)):
            judged = None if match[side] is None else float(match[side])
            if (judged is None) != (bound is None) or (judged is not None and not close(judged, bound)):
                raise DatasheetError(f"{path}: judged {row.name} against {match[0]}, and the specification's "
                                     f"{row.limit} row gives {limit_words(row)}")
    if row.state not in ("met", "missed"):
        raise DatasheetError(f"{path}: {row.name} has a value and the state {row.state!r}")
    if (row.margin >= 0) != (row.state == "met"):
        raise DatasheetError(f"{path}: {row.name} is {row.state} with a margin of {row.margin:g} {row.unit}")


def read_logs(spec, folder, corners):
    """The per-code figures of the ac, noise and iso testbenches at every corner."""
    low, high = (round(edge / 1e6) for edge in spec.band)
    codes = range(spec.codes)
    wanted = {"ac": [f"gain_c{code}_{edge}_db" for code in codes for edge in (low, high)]
                    + [f"step{code}_{edge}_db" for code in codes[1:] for edge in (low, high)]
                    + [f"{kind}_c{code}_{unit}" for code in codes for kind, unit in (("idd", "ma"), ("in", "v"))],
              "noise": [f"noise_c{code}_{edge}_nv" for code in codes for edge in (low, high)],
              "iso": [f"iso_c{code}_{edge}_db" for code in codes for edge in (low, high)]}
    found = {}
    for corner in corners:
        found[corner] = {}
        for bench in BENCHES:
            path = Path(folder) / "spec" / bench / corner / "run.log"
            try:
                log = path.read_text(errors="replace")
            except FileNotFoundError:
                raise DatasheetError(f"{path}: no such log, so the run has no {bench} figures at {corner}") from None
            try:
                found[corner].update(spice.figures(log, wanted[bench], path))
            except spice.SpiceError as error:
                raise DatasheetError(str(error)) from None
    return found


def read_run(spec, folder):
    folder = Path(folder)
    report = read_report(folder)
    if report["name"] != spec.name:
        raise DatasheetError(f"{folder / 'report.json'}: a run of {report['name']!r}, not of {spec.name}")
    values = read_values(folder)
    rows, others, unjudged = make_rows(spec, report, values, folder)
    corners = read_logs(spec, folder, [corner.name for corner in spec.corners])
    lef = report["checks"].get("lef")
    size = None
    if isinstance(lef, dict):
        size = next((item.get("text") for item in lef.get("items", [])
                     if isinstance(item, dict) and item.get("name") == f"{spec.cell}/size"), None)
    checked = report["checks"]["spec"]
    return Run(folder, report["version"], report["verdict"], checked["status"], rows, others, unjudged, corners, size)


# NUMBERS
def shown(value, digits=4):
    """A figure rounded to `digits` significant digits, in fixed point."""
    if value is None:
        return "n/a"
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{round(value, decimals) + 0.0:.{decimals}f}"
    return "0" if float(text) == 0 else text


def limit_words(row):
    parts = ([f"at least {row.low:g}"] if row.low is not None else []) + (
        [f"at most {row.high:g}"] if row.high is not None else [])
    return ", ".join(parts)


def spoken(names):
    names = [str(name) for name in names]
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else "".join(names)


def place(where):
    match = SAMPLE.fullmatch(where)
    return f"{match['corner']} sample {match['number']}" if match else where


def git(root, *words):
    try:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not on PATH, so the commit can't be named") from None
    if done.returncode:
        said = done.stderr.strip().splitlines() or ["no output"]
        raise DatasheetError(f"git {' '.join(words)} failed in {root}: {said[0]}")
    return done.stdout.strip()


def commit(root="."):
    """The short hash of HEAD, and a word on changes to tracked files, which the sheet may have been made with."""
    found = git(root, "rev-parse", "--short", "HEAD")
    if not found:
        raise DatasheetError(f"git rev-parse --short HEAD printed nothing in {root}")
    changed = git(root, "status", "--porcelain", "--untracked-files=no")
    return f"{found} (with uncommitted changes)" if changed else found


def spec_words(spec_path, key):
    """A free text of the specification file that the reader does not keep, or '' when it has none."""
    try:
        found = tomllib.loads(Path(spec_path).read_text()).get(key, "")
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{spec_path}: can't be read again for its {key} ({error})") from None
    if not isinstance(found, str):
        raise DatasheetError(f"{spec_path}: '{key}' must be a text, it is {found!r}")
    return found.strip()


def sentence(words):
    return f"{words[0].upper()}{words[1:]}." if words else ""


# PLOTS
def plotting():
    import matplotlib

    matplotlib.rcParams.update({"svg.hashsalt": SALT, "svg.fonttype": "path", "font.size": 9,
                                "axes.grid": True, "grid.alpha": 0.3})
    from matplotlib.figure import Figure

    return Figure


def save(figure, path):
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": "broadstep datasheet"})


def gain_plot(spec, swept, path):
    Figure = plotting()
    figure = Figure(figsize=(8, 4), layout="constrained")
    axes = figure.add_subplot()
    axes.axvspan(*(edge / 1e6 for edge in spec.band), color="0.92", zorder=0, label="band")
    for index, (corner, found) in enumerate(swept.items()):
        for code in range(spec.codes):
            axes.plot(found.frequency / 1e6, found.gain_db[code], STYLES[index % len(STYLES)], color=f"C{code}",
                      linewidth=1.2, label=f"code {code}, {corner}")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain v(out)/v(in) (dB)")
    figure.legend(loc="outside right", fontsize=7)
    save(figure, path)


def noise_plot(spec, swept, run, path):
    Figure = plotting()
    figure = Figure(figsize=(8, 4), layout="constrained")
    axes = figure.add_subplot()
    low, high = (round(edge / 1e6) for edge in spec.band)
    for index, (corner, found) in enumerate(swept.items()):
        style = STYLES[index % len(STYLES)]
        for code, density in found.noise_nv.items():
            axes.plot(found.band / 1e6, density, style, color=f"C{code}", linewidth=1.2, label=f"code {code}, {corner}")
            figures = run.corners[corner]
            axes.plot([low, high], [figures[f"noise_c{code}_{edge}_nv"] for edge in (low, high)], "o",
                      color=f"C{code}", markersize=4, markerfacecolor="none")
    axes.set_yscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    figure.legend(loc="outside right", fontsize=7)
    save(figure, path)


def steps_plot(rows, path):
    Figure = plotting()
    figure = Figure(figsize=(7, 3.5), layout="constrained")
    axes = figure.add_subplot()
    every = []
    for index, row in enumerate(rows):
        values = np.array([value for _, value in row.values])
        offsets = np.linspace(-0.25, 0.25, len(values))
        axes.plot(index + offsets, values, ".", color="C0", markersize=4, label="samples" if not index else None)
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        axes.errorbar(index, mean, yerr=3 * sigma, fmt="_", color="C3", capsize=6, markersize=18,
                      label="mean and 3 sigma" if not index else None)
        every.extend(values)
    span = max(every) - min(every)
    bottom, top = min(every) - 0.2 * span, max(every) + 0.2 * span
    for bound in {bound for row in rows for bound in (row.low, row.high) if bound is not None}:
        if bottom <= bound <= top:
            axes.axhline(bound, color="k", linewidth=0.8)
    axes.set_ylim(bottom, top)
    axes.set_xticks(range(len(rows)), [row.name for row in rows], fontsize=7)
    axes.set_ylabel(f"step ({rows[0].unit})")
    axes.legend(fontsize=7)
    save(figure, path)


def layout_image(gds, path):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such GDS file (broadstep layout writes it)")
    properties = pdk.layer_properties()
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(index).cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise DatasheetError(f"{gds}: the top cell is empty")
    view.zoom_fit()
    view.save_image(str(path), LAYOUT_WIDTH, max(1, round(LAYOUT_WIDTH * box.height() / box.width())))


# TEXT
def table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def ports_section(spec, run):
    levels = [run.corners["tt"][f"in_c{code}_v"] for code in range(spec.codes)] if "tt" in run.corners else []
    level = f", self-biased at {shown(min(levels), 3)} to {shown(max(levels), 3)} V at tt" if levels else ""
    rows = []
    for port in netlist.ports(spec):
        if port == "in":
            rows.append([port, "input", f"RF input{level}, so it is driven through a DC block"])
        elif port == "out":
            rows.append([port, "output", f"RF output, specified into {spec.cload * 1e12:g} pF"])
        elif port == "vdd":
            rows.append([port, "supply", f"{spec.vdd:g} V. The rows hold at {counted(len(spec.corners), 'corner')} "
                                         "under Operating conditions only."])
        elif port == "vss":
            rows.append([port, "ground", "ground and guard ring"])
        else:
            bit = int(port[1:])
            rows.append([port, "input", f"code bit {bit}, asserted at vdd from code {bit} up"])
    lines = ["## Ports", ""] + table(["port", "direction", "function"], rows)
    bits = [f"b{bit}" for bit in range(1, spec.codes)]
    codes = []
    for code, levels in enumerate(netlist.codes(spec)):
        units = sum(count for index, count in enumerate(spec.slice_units) if spec.enabled(index, code))
        codes.append([str(code), *("1" if on else "0" for on in levels), str(units)])
    lines += ["", f"Code k asserts b1 to bk and connects 2^k of the {spec.units} unit transconductors to `in`.", ""]
    lines += table(["code", *bits, "units on"], codes)
    return lines


def counted(count, noun):
    if count == 1:
        return f"the {noun}"
    return f"the {COUNT_WORDS[count] if count < len(COUNT_WORDS) else count} {noun}s"


def supply_reach(spec):
    """Which corners carry the lowest and the highest supply where these differ from the nominal one."""
    ends = []
    for vdd in sorted({min(corner.vdd for corner in spec.corners), max(corner.vdd for corner in spec.corners)}):
        if vdd != spec.vdd:
            carriers = dict.fromkeys(f"{PROCESS_WORDS[corner.process]} at {corner.temp:g} C"
                                     for corner in spec.corners if corner.vdd == vdd)
            ends.append((vdd, " or ".join(carriers)))
    if not ends:
        return ""
    (vdd, carriers), *others = ends
    return (f"{vdd:g} V is covered only with {carriers}"
            + "".join(f", and {other:g} V only with {words}" for other, words in others) + ".")


def conditions_section(spec, off_corners=""):
    rows = [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
             "typical" if corner.res == "typ" else f"res {corner.res}, cap {corner.cap}"] for corner in spec.corners]
    words = [f"Every row must hold at each corner with {spec.cload * 1e12:g} pF on `out`, over the band "
             f"from {spec.band[0] / 1e6:g} to {spec.band[1] / 1e6:g} MHz.", supply_reach(spec), sentence(off_corners)]
    return (["## Operating conditions", "", " ".join(part for part in words if part), ""]
            + table(["corner", "process", "vdd (V)", "temperature (C)", "resistors and capacitors"], rows))


def specification_section(run):
    rows = []
    for row in run.rows:
        value, where = row.worst
        state = row.state + (" (stretch)" if row.stretch else "")
        if not row.measured:
            rows.append([row.name, "", "", "", "", "", state])
            continue
        rows.append([row.name, limit_words(row), shown(value), row.unit, place(where), shown(row.margin), state])
    lines = ["## Specification", "",
             "Each row gives the figure nearest its limit over the corners (or the mismatch samples) and its margin "
             "to the limit, positive when the row is met. Stretch rows gate nothing.", ""]
    lines += table(["row", "limit", "worst", "unit", "at", "margin", "status"], rows)
    for name, status, text in run.others:
        lines += ["", f"The spec check also gives {name} ({status}): {text}."]
    return lines


def codes_section(spec, run):
    low, high = (round(edge / 1e6) for edge in spec.band)
    heading = ["code", f"gain {low} MHz (dB)", f"gain {high} MHz (dB)", f"step {low} MHz (dB)",
               f"step {high} MHz (dB)", f"noise {low} MHz (nV/rtHz)", f"noise {high} MHz (nV/rtHz)",
               f"isolation {low} MHz (dB)", f"isolation {high} MHz (dB)"]
    lines = ["## Gain, steps, noise and isolation", "",
             "The ac, noise and iso testbenches of the sign-off run give these figures at every code. The step of "
             "code k is its gain less that of code k - 1, and the noise is referred to `in`.", ""]
    for corner, figures in run.corners.items():
        rows = []
        for code in range(spec.codes):
            steps = [shown(figures[f"step{code}_{edge}_db"]) if code else "" for edge in (low, high)]
            rows.append([str(code), *(shown(figures[f"gain_c{code}_{edge}_db"]) for edge in (low, high)), *steps,
                         *(shown(figures[f"noise_c{code}_{edge}_nv"]) for edge in (low, high)),
                         *(shown(figures[f"iso_c{code}_{edge}_db"]) for edge in (low, high))])
        lines += [f"### {corner}", ""] + table(heading, rows) + [""]
    return lines[:-1]


def mismatch_section(rows, name):
    if not rows:
        return ["## Mismatch", "", "The run has no mismatch row."]
    samples = {len(row.values) for row in rows}
    corners = sorted({SAMPLE.fullmatch(where)["corner"] for row in rows for where, _ in row.values})
    lines = ["## Mismatch", "",
             f"The mismatch rows ran on {' and '.join(str(count) for count in sorted(samples))} fixed-seed samples at "
             f"{', '.join(corners)}. Sigma is the sample standard deviation.", ""]
    body = []
    for row in rows:
        numbers = [value for _, value in row.values]
        least = min(row.values, key=lambda pair: pair[1])
        greatest = max(row.values, key=lambda pair: pair[1])
        body.append([row.name, limit_words(row), str(len(numbers)), shown(statistics.fmean(numbers)),
                     shown(statistics.stdev(numbers), 2), shown(least[1]), place(least[0]), shown(greatest[1]),
                     place(greatest[0])])
    lines += table(["row", f"limit ({rows[0].unit})", "samples", "mean", "sigma", "least", "at", "greatest", "at"],
                   body)
    lines += ["", f"![Steps of every mismatch sample, with the mean and 3 sigma, from {name}]({FILES['steps']})"]
    return lines


def area_section(spec, run):
    lines = ["## Area and supply current", ""]
    area = next((row for row in run.rows if row.limit == "area"), None)
    if area is not None and area.measured:
        value, _ = area.worst
        size = f" ({run.size})" if run.size else ""
        lines += [f"The cell takes {shown(value)} {area.unit}{size}, against a limit of {limit_words(area)} "
                  f"{area.unit}.", ""]
    rows = []
    for code in range(spec.codes):
        rows.append([str(code), *(shown(figures[f"idd_c{code}_ma"]) for figures in run.corners.values())])
    lines += ["The DC current from `vdd` at each code and corner (mA):", ""]
    lines += table(["code", *run.corners], rows)
    return lines


def sweep_section(spec, swept, manifest, run):
    low, high = (round(edge) for edge in spec.band)
    start, stop = (int(found) for found in next(iter(swept.values())).frequency[[0, -1]])
    points = sorted({start, low, high, stop})
    first = next(iter(swept))
    lines = ["## Sweep", "",
             f"The sweep ran the extracted netlist `{manifest['netlist']}` (sha256 {manifest['sha256'][:12]}) with "
             f"`broadstep sweep` at {spoken(swept)}. It gives the gain of every code from {start / 1e6:g} to "
             f"{stop / 1e6:g} MHz, and the input capacitance of every code and the input-referred noise of codes "
             f"{spoken(swept[first].noise_nv)} over the band. Cin is Im(I/V) over omega at "
             "`in`, as in the ac testbench, so it holds the Miller term.", ""]
    rows = []
    for corner, found in swept.items():
        for code in range(spec.codes):
            cin = found.cin_ff[code]
            rows.append([corner, str(code), *(shown(found.gain_at(code, hertz)) for hertz in points),
                         f"{shown(float(cin.min()))} to {shown(float(cin.max()))}"])
    lines += table(["corner", "code", *(f"gain {hertz / 1e6:g} MHz (dB)" for hertz in points), "Cin over the band (fF)"],
                   rows)
    rows = []
    for corner, found in swept.items():
        for code, density in found.noise_nv.items():
            rows.append([corner, str(code), shown(float(density.min())), shown(float(density.max()))])
    lines += ["", "Input-referred noise over the band (nV/rtHz):", ""]
    lines += table(["corner", "code", "least", "greatest"], rows)
    edges = [abs(found.gain_at(code, hertz) - run.corners[corner][f"gain_c{code}_{round(hertz / 1e6)}_db"])
             for corner, found in swept.items() if corner in run.corners
             for code in range(spec.codes) for hertz in (low, high)]
    if edges:
        lines += ["", f"At the band edges the swept gain lies within {shown(max(edges), 2)} dB of the sign-off run's "
                      "ac testbench. The two ran on separate extractions of the layout."]
    lines += ["", f"![Gain of every code at {spoken(swept)}, from the sweep on {manifest['netlist']}]"
                  f"({FILES['gain']})", "",
              f"![Noise over the band from the sweep on {manifest['netlist']} (lines) and the sign-off run in "
              f"{run.folder} (circles)]({FILES['noise']})"]
    return lines


def devices_section(sized):
    rows = []
    for name, label in sizing.LABELS.items():
        mos = sized.devices[name]
        rows.append([label, mos.model, str(mos.fingers), f"{mos.width:g}", f"{mos.length:g}"])
    rows.append(["vb decoupling", sized.decap.model, str(sized.decap.fingers), f"{sized.decap.width:g}",
                 f"{sized.decap.length:g}"])
    lines = ["## Devices", "", "The committed sizing draws these devices:", ""]
    lines += table(["device", "model", "fingers", "finger width (um)", "L (um)"], rows)
    rows = [[label, resistor.model, str(resistor.sections), f"{resistor.width:g}", f"{resistor.length:g}",
             shown(resistor.ohms() / 1e3, 3)] for name, label in sizing.RESISTOR_LABELS.items()
            for resistor in [sized.resistors[name]]]
    lines += [""] + table(["resistor", "model", "sections in parallel", "width (um)", "length (um)",
                           "nominal (kOhm)"], rows)
    return lines


def unmeasured_section(spec, run, swept):
    lines = ["## Not measured", ""]
    empty = [row for row in run.rows if not row.measured]
    for row in empty:
        lines.append(f"- {row.name} has no value in the run: {row.text}")
    for limit in run.unjudged:
        lines.append(f"- The specification's {limit} limit has no row in the run.")
    if not empty and not run.unjudged:
        lines.append("- Every row of the run has a value, and every limit of the specification has a row.")
    left = [corner.name for corner in spec.corners if corner.name not in swept]
    quiet = [str(code) for code in range(spec.codes) if code not in next(iter(swept.values())).noise_nv]
    parts = ([f"the corners {spoken(left)}"] if left else []) + ([f"the noise of codes {spoken(quiet)}"] if quiet else [])
    lines.append("- The sweep leaves out " + "".join(f"{part}, " for part in parts)
                 + "the isolation, the IIP3 and the mismatch samples, which the sign-off run gives at the frequencies of its "
                 "testbenches.")
    return lines


def text(spec, sized, spec_path, run, swept, manifest, gds, made_at):
    name = f"sign-off run in `{run.folder}`"
    about = spec_words(spec_path, "description")
    low, high = spec.band
    lines = [f"<!-- Generated by broadstep datasheet from {spec_path}, the committed sizing, the {name} and the "
             f"sweep in `{manifest['folder']}`. Do not edit. -->",
             f"# {spec.cell} datasheet", "",
             (f"{sentence(about)} " if about else "")
             + f"The cell `{spec.cell}` ({spec.name}, {spec.kit}) has {spec.codes} gain codes {spec.step_db:g} dB apart "
               f"over {low / 1e6:g} to {high / 1e6:g} MHz from a {spec.vdd:g} V supply.", "",
             f"This sheet was generated at commit {made_at} from the {name} (signoff {run.version}, verdict "
             f"{run.verdict}, spec check {run.status}) and the sweep in `{manifest['folder']}`.", ""]
    lines += ports_section(spec, run) + [""]
    lines += conditions_section(spec, spec_words(spec_path, "off_corners")) + [""]
    lines += specification_section(run) + [""]
    lines += codes_section(spec, run) + [""]
    lines += mismatch_section([row for row in run.rows if row.sampled], f"the {name}") + [""]
    lines += area_section(spec, run) + [""]
    lines += sweep_section(spec, swept, manifest, run) + [""]
    lines += ["## Layout", "", f"![Layout of {spec.cell} in {gds}]({FILES['layout']})", ""]
    lines += devices_section(sized) + [""]
    lines += unmeasured_section(spec, run, swept)
    return "\n".join(lines) + "\n"


# WRITE
def write(spec, sized, spec_path, run_folder, sweep_folder, gds, folder, made_at):
    """datasheet.md and its plots in folder. Every input is read before the first file is written."""
    run = read_run(spec, run_folder)
    try:
        manifest, swept = sweep.load(spec, sweep_folder)
    except sweep.SweepError as error:
        raise DatasheetError(str(error)) from None
    missing = [corner for corner in swept if corner not in run.corners]
    if missing:
        raise DatasheetError(f"{sweep_folder}: swept {missing[0]}, a corner the specification does not hold")
    manifest = {**manifest, "folder": str(sweep_folder)}
    page = text(spec, sized, spec_path, run, swept, manifest, gds, made_at)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {key: folder / name for key, name in FILES.items()}
    gain_plot(spec, swept, paths["gain"])
    noise_plot(spec, swept, run, paths["noise"])
    sampled = [row for row in run.rows if row.sampled]
    if sampled:
        steps_plot(sampled, paths["steps"])
    layout_image(gds, paths["layout"])
    sheet = folder / "datasheet.md"
    sheet.write_text(page)
    return [sheet, *(path for key, path in paths.items() if key != "steps" or sampled)]
