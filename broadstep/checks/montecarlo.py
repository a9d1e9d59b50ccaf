import csv
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

BENCH = "ac"
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(?P<corner>\S+) sample (?P<number>[1-9][0-9]*)")


class MonteCarloError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    code: int
    edge: str  # MHz
    figure: str
    row: str
    values: tuple  # (sample, value) in sample order
    low: float | None
    high: float | None

    @property
    def numbers(self):
        return [value for _, value in self.values]

    @property
    def mean(self):
        return statistics.fmean(self.numbers)

    @property
    def sigma(self):
        return statistics.stdev(self.numbers)

    @property
    def least(self):
        return min(self.values, key=lambda pair: pair[1])

    @property
    def greatest(self):
        return max(self.values, key=lambda pair: pair[1])

    @property
    def inside(self):
        return sum(within(self.low, self.high, value) for value in self.numbers)


def within(low, high, value):
    return (low is None or value >= low) and (high is None or value <= high)


def figures(specification):
    """(code, band edge in MHz, figure) of every gain step the ac testbench prints."""
    return [(code, f"{edge / 1e6:g}", f"step{code}_{edge / 1e6:g}_db")
            for edge in specification.band for code in range(1, specification.codes)]


# SIGNOFF CONFIGURATION
def _config_rows(path, root, seen):
    path = Path(path)
    if path in seen:
        raise MonteCarloError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such signoff configuration") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{path}: not a readable TOML file ({error})") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict)]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += _config_rows(name, root, seen)
    return rows


def mismatch_rows(config, wanted, root=Path(".")):
    """The mismatch row (one with samples) of the signoff configuration that measures each step figure."""
    rows = _config_rows(config, Path(root), set())
    found = {}
    for figure in wanted:
        names = [row.get("name") for row in rows if row.get("figure") == f"{BENCH}.{figure}" and row.get("samples")]
        if not names:
            raise MonteCarloError(f"{config}: no row with samples measures {BENCH}.{figure}")
        found[figure] = names[0]
    return found


# VALUES FILE
def _order(label):
    match = SAMPLE.fullmatch(label)
    return match["corner"], int(match["number"])


def read_values(path, rows):
    """Sample values of every row in `rows` as {row: {sample: value}}, and the netlists they were run on."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such values file") from None
    except UnicodeDecodeError:
        raise MonteCarloError(f"{path}: garbled, not text") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise MonteCarloError(f"{path}: garbled, the first line is not {','.join(HEADER)}")

    found = {row: {} for row in rows}
    netlists = set()
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise MonteCarloError(f"{where}: garbled, {len(fields)} fields in place of {len(HEADER)}")
        row, label, printed, unit, netlist = fields
        try:
            value = float(printed)
        except ValueError:
            raise MonteCarloError(f"{where}: garbled, {printed!r} is not a number") from None
        if row not in found:
            continue
        if not SAMPLE.fullmatch(label):
            raise MonteCarloError(f"{where}: {row} at {label!r}, which is not a mismatch sample")
        if label in found[row]:
            raise MonteCarloError(f"{where}: a second value of {row} at {label}")
        if not math.isfinite(value):
            raise MonteCarloError(f"{where}: {row} at {label} is {printed}, not a finite number")
        if unit != "dB":
            raise MonteCarloError(f"{where}: {row} is in {unit!r}, not dB")
        found[row][label] = value
        netlists.add(netlist)
    return found, netlists


def steps(specification, values_path, config, root=Path(".")):
    wanted = figures(specification)
    rows = mismatch_rows(config, [figure for _, _, figure in wanted], root)
    found, netlists = read_values(values_path, rows.values())
    samples = sorted({label for row in found.values() for label in row}, key=_order)
    if not samples:
        raise MonteCarloError(f"{values_path}: no mismatch sample of the step rows "
                              f"({', '.join(rows.values())}), so nothing to report")
    if len(samples) < 2:
        raise MonteCarloError(f"{values_path}: only {samples[0]}, and a standard deviation needs two samples")

    limit = specification.limits["step"]
    made = []
    for code, edge, figure in wanted:
        row = rows[figure]
        for label in samples:
            if label not in found[row]:
                raise MonteCarloError(f"{values_path}: {label} has no {figure} (row {row})")
        made.append(Step(code, edge, figure, row, tuple((label, found[row][label]) for label in samples), limit.low, limit.high))
    return made, samples, netlists


# REPORT
def _limits(low, high):
    parts = ([f"at least {low:g} dB"] if low is not None else []) + ([f"at most {high:g} dB"] if high is not None else [])
    return " and ".join(parts)


def report(specification, made, samples, netlists, values_path, command=None):
    corners = sorted({_order(label)[0] for label in samples})
    where = " and ".join(f"the {name}" for name in sorted(netlists))
    source = f"`{command}`, values in `{values_path}`" if command else f"`{values_path}`"
    lines = [f"# Gain step spread of {specification.name}", "",
             f"{len(samples)} mismatch samples at {', '.join(corners)} on {where}, from {source}.",
             f"Every step is held to {_limits(made[0].low, made[0].high)} by the specification.", "",
             "| step | figure | row | samples | mean (dB) | sigma (dB) | least (dB) | at | greatest (dB) | at "
             "| inside limits | mean - 3 sigma (dB) | mean + 3 sigma (dB) |",
             "|" + "---|" * 13]
    for step in made:
        least, greatest = step.least, step.greatest
        share = 100 * step.inside / len(step.values)
        lines.append("| " + " | ".join([
            f"code {step.code - 1} to {step.code}, {step.edge} MHz", step.figure, step.row, str(len(step.values)),
            f"{step.mean:.4f}", f"{step.sigma:.4f}", f"{least[1]:.4f}", least[0], f"{greatest[1]:.4f}", greatest[0],
            f"{step.inside} of {len(step.values)} ({share:.1f} %)",
            f"{step.mean - 3 * step.sigma:.4f}", f"{step.mean + 3 * step.sigma:.4f}"]) + " |")
    return "\n".join(lines) + "\n"


def write(specification, values_path, config, folder, command=None, root=Path(".")):
    made, samples, netlists = steps(specification, values_path, config, root)
    text = report(specification, made, samples, netlists, values_path, command)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(text)
    return text
