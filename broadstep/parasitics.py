import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import spice

RELATIVE_EQUAL = 1e-6  # echo prints six digits, so figures closer than this are the same figure


class StudyError(Exception):
    pass


@dataclass
class Extracted:
    path: Path
    text: str
    lines: list  # logical lines, continuations joined
    raw: list  # the same lines as written
    wires: dict  # net: indices of its wire resistor lines
    nets: set  # every net on an element line of the cell


def net_of(node):
    return node.split("__", 1)[0]


def nodes(words):
    """Node words of an element line: two for R and C, all but the model for X."""
    if words[0][0] in "Xx":
        return range(1, len([word for word in words if "=" not in word]) - 1)
    return range(1, 3)


# NETLIST
def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no such netlist (signoff extract writes it)") from None
    except UnicodeDecodeError:
        raise StudyError(f"{path}: not a readable netlist (not text)") from None

    lines, raw = [], []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            raw[-1] += "\n" + line
        else:
            lines.append(line)
            raw.append(line)

    wires, nets, inside, found = {}, set(), False, False
    for index, line in enumerate(lines):
        words = line.split()
        where = f"{path}, line {index + 1}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue

        kind = keyword[0]
        if kind not in "xrc":
            raise StudyError(f"{where}: {words[0]} is neither a device (X), a wire resistor (R) nor a capacitor (C)")
        if kind in "rc" and len(words) != 4:
            raise StudyError(f"{where}: {words[0]} needs two nodes and a value, it reads {line.strip()!r}")
        if kind == "x" and len(nodes(words)) < 1:
            raise StudyError(f"{where}: device {words[0]} has no nodes")
        if kind == "r":
            first, second = net_of(words[1]), net_of(words[2])
            if first != second:
                raise StudyError(f"{where}: wire resistor {words[0]} joins two nets, {first} and {second}")
            try:
                value = float(words[3])
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise StudyError(f"{where}: wire resistor {words[0]} has no readable value, it has {words[3]!r}")
            wires.setdefault(first, []).append(index)
        nets.update(net_of(words[position]) for position in nodes(words))
    if not found:
        raise StudyError(f"{path}: no .subckt {cell} in this netlist")
    return Extracted(path, text, lines, raw, wires, nets)


def shorted(extracted, nets):
    """The netlist with every piece of these nets renamed to the net and their wire resistors dropped."""
    nets = set(nets)
    dropped = {index for net in nets for index in extracted.wires.get(net, [])}
    kept = []
    for index, line in enumerate(extracted.lines):
        if index in dropped:
            continue
        words = line.split()
        renamed = list(words)
        if words and words[0][0] in "XxRrCc":
            for position in nodes(words):
                if net_of(words[position]) in nets:
                    renamed[position] = net_of(words[position])
        kept.append(" ".join(renamed) if renamed != words else extracted.raw[index])
    return "\n".join(kept) + "\n"


# RUNS
def deck(title, models, bench):
    """A testbench for a run folder inside the variant folder that holds cell.spice."""
    return spice.deck(title, models, "../cell.spice", bench)


def simulate(folder):
    log = spice.run(folder)
    return spice.figures(log, [], folder / "run.log")


def run_all(folders, jobs):
    """Figures of every run folder in order. A failure stops runs that have not started yet."""
    return spice.each(simulate, folders, jobs, spice.SpiceError)


def merged(variant, runs, wanted):
    """One variant's figures from the runs of its benches, given as bench: figures."""
    found, source = {}, {}
    for bench, figures in runs.items():
        for name, value in figures.items():
            if name in found:
                raise spice.SpiceError(f"{variant}: {name} is printed twice, by the {source[name]} and the {bench} "
                                       f"bench")
            found[name], source[name] = value, bench
    for name in wanted:
        if name not in found:
            raise spice.SpiceError(f"{variant}: no bench printed {name} (ran {', '.join(runs)})")
        if not math.isfinite(found[name]):
            raise spice.SpiceError(f"{variant}/{source[name]}/run.log: {name} is not a finite number")
    return found


# SHARES
def share(rc, shorted, schematic, power=False):
    """Percentage of the RC netlist's loss against the schematic that shorting a net wins back."""
    if power:
        rc, shorted, schematic = rc ** 2, shorted ** 2, schematic ** 2
    if abs(rc - schematic) <= RELATIVE_EQUAL * max(abs(rc), abs(schematic)):
        return None
    return 100 * (rc - shorted) / (rc - schematic)


@dataclass(frozen=True)
class Names:
    noise_low: str
    noise_high: str
    gain_low: str
    gain_high: str
    current: str

    @classmethod
    def of(cls, spec):
        top = spec.codes - 1
        low, high = (round(frequency / 1e6) for frequency in spec.band)
        return cls(f"noise_{low}_nv", f"noise_{high}_nv", f"gain_c{top}_{low}_db", f"gain_c{top}_{high}_db",
                   f"idd_c{top}_ma")


def shares(rows, names):
    """Share columns of every row against the schematic and RC rows."""
    schematic, rc = rows["schematic"], rows["rc"]
    columns = [(names.noise_low, True), (names.noise_high, True), (names.current, False),
               (names.gain_low, False), (names.gain_high, False)]
    return {row: [share(rc[name], found[name], schematic[name], power) for name, power in columns]
            for row, found in rows.items() if row not in ("schematic", "rc")}


def ranked(nets, found):
    """Nets by their share of the added noise at the low band edge, largest first, unknown shares last."""
    return sorted(nets, key=lambda net: (found[net][0] is None, -(found[net][0] or 0), net))


# TABLE
def table(spec, corner, rows, nets, left_out):
    names = Names.of(spec)
    low, high = (round(frequency / 1e6) for frequency in spec.band)
    top = spec.codes - 1
    found = shares(rows, names)

    def percent(value):
        return "n/a" if value is None else f"{round(value, 1) + 0.0:.1f}"

    heading = ["netlist", f"noise {low} MHz (nV/rtHz)", f"noise {high} MHz (nV/rtHz)", f"gain {low} MHz (dB)",
               f"gain {high} MHz (dB)", "supply current (mA)", f"noise share {low} MHz (%)",
               f"noise share {high} MHz (%)", "current share (%)", f"gain share {low} MHz (%)",
               f"gain share {high} MHz (%)"]
    labels = {"schematic": "schematic", "rc": "RC as extracted", "shorted": "every wire shorted"}
    order = ["schematic", "rc", "shorted", *(f"nets/{net}" for net in ranked(nets, {net: found[f"nets/{net}"] for net in nets}))]
    lines = [f"# {spec.cell} wire resistance at {corner}", "",
             f"Figures are at code {top}. A share is the part of the RC netlist's loss against the schematic that "
             f"shorting the wires wins back, in noise power, supply current and gain in dB. Nets are sorted by their "
             f"share of the added noise at {low} MHz.", "",
             "| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for row in order:
        values = rows[row]
        cells = [labels.get(row, f"{row.removeprefix('nets/')} shorted"),
                 f"{values[names.noise_low]:.3f}", f"{values[names.noise_high]:.3f}",
                 f"{values[names.gain_low]:.2f}", f"{values[names.gain_high]:.2f}", f"{values[names.current]:.3f}"]
        cells += [percent(value) for value in found[row]] if row in found else [""] * 5
        lines.append("| " + " | ".join(cells) + " |")
    if left_out:
        lines += ["", f"Left out, without wire resistors: {', '.join(sorted(left_out))}."]
    return "\n".join(lines) + "\n"


# STUDY
def study(spec, corner, models, schematic, netlist, benches, folder, nets=None, jobs=1):
    """Run every bench on the schematic, the RC netlist and its shorted copies, and return the table, also
    written to table.md."""
    if jobs < 1:
        raise StudyError(f"--jobs must be at least 1, not {jobs}")
    if not shutil.which("ngspice"):
        raise StudyError("ngspice is not on PATH")
    benches = {Path(path).stem: path for path in benches}
    inputs = {}
    for path in (schematic, *benches.values()):
        try:
            inputs[path] = Path(path).read_text()
        except FileNotFoundError:
            raise StudyError(f"{path}: no such file (broadstep netlist writes it)") from None

    extracted = read(netlist, spec.cell)
    if nets is None:
        asked = sorted(extracted.nets)
    else:
        asked = list(dict.fromkeys(nets))
        unknown = [net for net in asked if net not in extracted.nets]
        if unknown:
            raise StudyError(f"{netlist}: no net named {unknown[0]!r}")
    studied = [net for net in asked if net in extracted.wires]
    left_out = [net for net in asked if net not in extracted.wires]

    # variant netlists, one run folder a bench
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    variants = {"schematic": inputs[schematic], "rc": extracted.text,
                "shorted": shorted(extracted, extracted.wires)}
    for net in studied:
        variants[f"nets/{net}"] = shorted(extracted, [net])
    runs = []
    for name, text in variants.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "cell.spice").write_text(text)
        for bench, path in benches.items():
            title = f"{spec.cell} wire resistance study, {bench} testbench on {name} at {corner}"
            runs.append(spice.prepare(folder / name / bench, deck(title, models, inputs[path])))

    names = Names.of(spec)
    wanted = [names.noise_low, names.noise_high, names.gain_low, names.gain_high, names.current]
    found = iter(run_all(runs, jobs))
    rows = {name: merged(folder / name, {bench: next(found) for bench in benches}, wanted) for name in variants}
    text = table(spec, corner, rows, studied, left_out)
    (folder / "table.md").write_text(text)
    return text
