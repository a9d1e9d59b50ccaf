import itertools
import json
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import lookup, model, pdk, sizing
from .sizing import Mos, Resistor, Sizing

# VARIABLES
FINGERS = ("unit_n", "unit_p", "switch_in_n", "switch_in_p", "switch_vb_n", "switch_vb_p")
# Rup and Rdn are equal, so out sits near the units' trip point, and share one resistor array in the layout.
LOADS = ("load",)
VARIABLES = FINGERS + LOADS
START = {"unit_n": 3.0, "unit_p": 6.0, "switch_in_n": 12.0, "switch_in_p": 2.0, "switch_vb_n": 4.0,
         "switch_vb_p": 8.0, "load": 2400.0}  # fingers, and Ohm a side at tt
BOUNDS = {"unit_n": (1, 12), "unit_p": (1, 24), "switch_in_n": (1, 32), "switch_in_p": (1, 16),
          "switch_vb_n": (1, 16), "switch_vb_p": (1, 16), "load": (500.0, 9900.0)}
LOAD_RATIO = 1.005  # between neighbouring loads of the search grid

# DRAWN PARTS THE OPTIMISER DOES NOT MOVE
LENGTH = 0.15  # um, every switch and unit, for the highest fT
FEEDBACK = ("xhigh_po", 0.69)
LOAD = ("high_po", 0.69)
RESISTOR_LENGTH = (2.0, 20.0)  # um, body length of one section
DECAP = {"fingers": 64, "length_um": 2.0}
CONTROL = {"control_n": 1, "control_p": 1}
REPLICA_FINGERS = 6  # at most, nfet and pfet together

# MISMATCH
# The gain steps under mismatch move mostly with the offset of vb from the disabled units' trip point, which
# shifts the DC level of out at the low codes. 15 mV for a replica of three 4 um fingers is the offset at which the
# model reaches the widest step of the 30-sample Monte Carlo at tt (signoff sim ... ac --schematic) for the
# sizing of commit dfcd62c and for a sizing with 8 nfet and 4 pfet unit fingers. It scales as one over the root of
# the replica's width.
VB_OFFSET = 0.015  # V
VB_OFFSET_WIDTH = 12.0  # um
MISMATCH_LOW, MISMATCH_HIGH = "tt, vb low", "tt, vb high"

# MARGINS THE OPTIMISER AIMS FOR
TARGETS = {  # limit row: (margin, relative)
    "gain_max": (1.0, False),  # dB
    "step": (0.5, False),  # dB
    "noise": (0.10, True),
    "supply_current": (0.10, True),
    "isolation": (1.0, False),  # dB
}
ROUNDS = 400  # polls of the pattern search, at most
STEP_SHARE = 8  # first step of a finger count, as a share of its range
LOAD_STEPS = (16, 4, 1)  # grid points, about 8 %, 2 % and 0.5 %
LOAD_FINE = 4  # first load step once the finger steps are down to one


class SizingFailed(Exception):
    pass


def limit_of(row):
    for name in ("gain_max", "noise", "isolation", "supply_current", "flatness"):
        if row.startswith(name + "_"):
            return name
    if row.startswith("step"):
        return "step"
    raise SizingFailed(f"row {row!r} belongs to no limit of the specification")


def margin(spec, row, value):
    """Distance from the limit in the limit's own unit, and that distance over the target margin."""
    name = limit_of(row)
    limit = spec.limits[name]
    distances = []
    if limit.low is not None:
        distances.append(value - limit.low)
    if limit.high is not None:
        distances.append(limit.high - value)
    distance = min(distances)
    if name not in TARGETS:
        return distance, None
    target, relative = TARGETS[name]
    bound = limit.high if limit.high is not None else limit.low
    return distance, distance / (target * abs(bound) if relative else target)


# SIZING FROM A POINT
def replica(unit_n, unit_p):
    """The pair of at most REPLICA_FINGERS fingers whose n:p ratio is nearest the units', the larger on a tie.

    The replica's trip point is vb, so a ratio off the units' moves the disabled units off the enabled units' bias.
    The model takes that into account.
    """
    pairs = [(n, p) for n in range(1, REPLICA_FINGERS) for p in range(1, REPLICA_FINGERS + 1 - n)]
    target = math.log(unit_n / unit_p)
    return min(pairs, key=lambda pair: (round(abs(math.log(pair[0] / pair[1]) - target), 9), -sum(pair)))


def section(table, ohms, shortest=RESISTOR_LENGTH[0], longest=RESISTOR_LENGTH[1]):
    """Sections and body length of a resistor of `ohms` at tt, every section between the shortest and longest."""
    intercept, slope = table.ohms_line
    for sections in range(1, 65):
        length = (ohms * sections - intercept) / slope
        if length > longest:
            raise SizingFailed(f"{ohms:.0f} Ohm needs a section longer than {longest:g} um")
        if length >= shortest:
            return sections, length
    raise SizingFailed(f"{ohms:.0f} Ohm needs more than 64 sections")


def build(spec, tt, point, whole=False, snap=False):
    """A Sizing from fingers and load resistances, with Rf drawn for the specification's value at tt.

    Relaxed fingers get a replica of REPLICA_FINGERS at exactly the units' ratio. Whole fingers get the nearest
    drawable replica, and `snap` puts the resistor lengths on the grid.
    """
    fingers = {name: point[name] for name in FINGERS}
    if whole:
        fingers = {name: int(round(value)) for name, value in fingers.items()}
        fingers["replica_n"], fingers["replica_p"] = replica(fingers["unit_n"], fingers["unit_p"])
    else:
        total = fingers["unit_n"] + fingers["unit_p"]
        fingers["replica_n"] = REPLICA_FINGERS * fingers["unit_n"] / total
        fingers["replica_p"] = REPLICA_FINGERS * fingers["unit_p"] / total
    fingers.update(CONTROL)
    devices = {}
    for name in sizing.DEVICES:
        kind = "nfet" if name.endswith("_n") else "pfet"
        devices[name] = Mos(pdk.NFET if kind == "nfet" else pdk.PFET, pdk.FINGER_WIDTH[kind], LENGTH, fingers[name])
    decap = Mos(pdk.NFET, pdk.FINGER_WIDTH["nfet"], DECAP["length_um"], DECAP["fingers"])
    resistors = {}
    for name, (kind, width), ohms in (("feedback", FEEDBACK, spec.feedback), ("load_up", LOAD, point["load"]),
                                      ("load_down", LOAD, point["load"])):
        sections, length = section(tt.resistor(kind, width), ohms)
        if snap:
            length = pdk.snap(length)
        resistors[name] = Resistor(kind, width, length, sections)
    return Sizing(spec.name, devices, decap, resistors)


# EVALUATION
@dataclass
class Evaluation:
    sized: Sizing
    figures: dict  # corner: model figures
    rows: dict  # (row, corner): predicted figure
    margins: dict  # (row, corner): (distance, over target) for binding rows
    search: dict = None  # polls, whether it converged, and the variables that sit on a bound

    @property
    def smallest(self):
        return min(self.margins.items(), key=lambda item: item[1][1])

    @property
    def flatness(self):
        return max(value for (row, _), value in self.rows.items() if row.startswith("flatness_"))


def vb_offset(sized):
    replica = sized.devices["replica_n"].total_width + sized.devices["replica_p"].total_width
    return VB_OFFSET * math.sqrt(VB_OFFSET_WIDTH / replica)


def evaluate(spec, corners, sized, layout, full=False):
    """Every row at every corner, and the steps at tt with vb moved either way by the mismatch offset."""
    figures, rows, margins = {}, {}, {}

    def add(row, where, value):
        rows[(row, where)] = value
        distance, share = margin(spec, row, value)
        if share is not None:
            margins[(row, where)] = (distance, share)

    for corner, tables in corners.items():
        figures[corner] = model.corner_figures(spec, tables, sized, layout, full=full)
        for row, value in model.rows(spec, figures[corner]).items():
            add(row, corner, value)
    offset = vb_offset(sized)
    for sign, where in ((-1, MISMATCH_LOW), (1, MISMATCH_HIGH)):
        shifted = model.corner_figures(spec, corners["tt"], sized, layout, full=False, vb_offset=sign * offset)
        for (code, mhz), value in shifted["steps"].items():
            add(f"step{code}_{mhz}_mc", where, value)
    return Evaluation(sized, figures, rows, margins)


# SEARCH
# The search compares figures only with these tolerances, and keeps the earlier candidate on a tie, so differences
# in the last bits of the model (another host's BLAS kernels, say) can't change which sizing wins.
SHARE_TOLERANCE = 1e-6  # target shares
FLATNESS_TOLERANCE = 1e-4  # dB


@dataclass(frozen=True)
class Score:
    shares: tuple  # every target share, capped at 1, rising
    flatness: float  # dB, largest at any code and corner

    @classmethod
    def of(cls, evaluation):
        return cls(tuple(sorted(min(share, 1.0) for _, share in evaluation.margins.values())), evaluation.flatness)

    def beats(self, other):
        """Wider shares from the smallest up, then a flatter band."""
        for mine, theirs in zip(self.shares, other.shares):
            if mine > theirs + SHARE_TOLERANCE:
                return True
            if mine < theirs - SHARE_TOLERANCE:
                return False
        return self.flatness < other.flatness - FLATNESS_TOLERANCE


def best_of(found):
    """The first (state, score) that no later one beats, skipping states the model can't solve."""
    best = None
    for state, score in found:
        if score is not None and (best is None or score.beats(best[1])):
            best = (state, score)
    return best


def load_ohms(index):
    return BOUNDS["load"][0] * LOAD_RATIO ** index


def load_index(ohms):
    return int(round(math.log(ohms / BOUNDS["load"][0]) / math.log(LOAD_RATIO)))


def load_range():
    return 0, load_index(BOUNDS["load"][1])


def drawn(spec, tt, fingers, load):
    point = {name: float(value) for name, value in zip(FINGERS, fingers)}
    point["load"] = load_ohms(load)
    return build(spec, tt, point, whole=True, snap=True)


_TASK = None  # spec, corners and layout of the search, inherited by the forked workers
_SCORES = {}  # (fingers, load): score, one copy in each process of the search


def _score(fingers, load):
    if (fingers, load) not in _SCORES:
        spec, corners, layout = _TASK
        try:
            sized = drawn(spec, corners["tt"], fingers, load)
            _SCORES[(fingers, load)] = Score.of(evaluate(spec, corners, sized, layout))
        except (model.ModelError, lookup.TableError, SizingFailed):
            _SCORES[(fingers, load)] = None
    return _SCORES[(fingers, load)]


def _solved(fingers, load, steps=LOAD_STEPS):
    """The best load for these fingers, by a pattern search on the load grid from `load`."""
    low, high = load_range()
    best = (load, _score(fingers, load))
    for step in steps:
        while True:
            moves = [value for value in (best[0] + step, best[0] - step) if low <= value <= high]
            found = best_of((value, _score(fingers, value)) for value in moves)
            if found is None or (best[1] is not None and not found[1].beats(best[1])):
                break
            best = found
    return (fingers, best[0]), best[1]


def _solved_task(task):
    return _solved(*task)


def finger_moves(fingers, steps):
    """Each finger count moved up and then down by its step, in a fixed order, inside its bounds."""
    found = []
    for index, (name, step) in enumerate(zip(FINGERS, steps)):
        low, high = BOUNDS[name]
        for sign in (1, -1):
            value = min(max(fingers[index] + sign * step, low), high)
            if value != fingers[index]:
                found.append(fingers[:index] + (value,) + fingers[index + 1:])
    return found


def finger_pairs(fingers):
    """Every two finger counts moved together by one finger each, in every direction."""
    found = []
    for first, second in itertools.combinations(range(len(FINGERS)), 2):
        for signs in itertools.product((1, -1), repeat=2):
            moved = list(fingers)
            for index, sign in zip((first, second), signs):
                moved[index] += sign
            if all(BOUNDS[name][0] <= value <= BOUNDS[name][1] for name, value in zip(FINGERS, moved)):
                found.append(tuple(moved))
    return found


def search(spec, corners, layout, jobs=1):
    """Pattern search over the finger counts from START, with the load solved again for every candidate.

    Steps start at an eighth of each range and halve when no move helps. Once no one-finger move helps, pairs of
    one-finger moves are tried. The search ends when nothing beats the point reached, or after ROUNDS polls.
    """
    global _TASK
    _TASK = (spec, corners, layout)
    _SCORES.clear()
    pool = ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")) if jobs > 1 else None
    try:
        fingers = tuple(int(round(START[name])) for name in FINGERS)
        (fingers, load), score = _solved(fingers, load_index(START["load"]))
        if score is None:
            raise SizingFailed(f"the model can't be solved at the search's start, {START}")
        steps = [max(1, (BOUNDS[name][1] - BOUNDS[name][0]) // STEP_SHARE) for name in FINGERS]
        paired, polls, converged = False, 0, False
        while polls < ROUNDS:
            polls += 1
            candidates = finger_pairs(fingers) if paired else finger_moves(fingers, steps)
            coarse = any(step > 1 for step in steps)
            load_steps = LOAD_STEPS if coarse else LOAD_STEPS[LOAD_STEPS.index(LOAD_FINE):]
            tasks = [(candidate, load, load_steps) for candidate in candidates]
            found = list(pool.map(_solved_task, tasks) if pool else map(_solved_task, tasks))
            best = best_of(found)
            if best is not None and best[1].beats(score):
                (fingers, load), score = best
                paired = False
            elif coarse:
                steps = [max(1, step // 2) for step in steps]
            elif not paired:
                paired = True
            else:
                converged = True
                break
    finally:
        if pool:
            pool.shutdown()
        _TASK = None
        _SCORES.clear()
    return fingers, load, {"polls": polls, "converged": converged, "bounds": on_bounds(fingers, load)}


def on_bounds(fingers, load):
    """Each search variable at the low or high end of its range, as (name, end)."""
    found = []
    for name, value in list(zip(FINGERS, fingers)) + [("load", load)]:
        low, high = load_range() if name == "load" else BOUNDS[name]
        if value in (low, high):
            found.append((name, "lowest" if value == low else "highest"))
    return found


def load_corners(spec, tables_folder):
    corners = {}
    for corner in spec.corners:
        corners[corner.name] = lookup.for_corner(tables_folder, corner)
    if "tt" not in corners:
        raise SizingFailed("the specification has no tt corner, where the resistors are drawn")
    return corners


def size(spec, corners, layout, jobs=1):
    """The sized block and its evaluation at every corner, or SizingFailed naming the row that can't be met."""
    fingers, load, searched = search(spec, corners, layout, jobs)
    evaluation = evaluate(spec, corners, drawn(spec, corners["tt"], fingers, load), layout, full=True)
    evaluation.search = searched
    (row, corner), (distance, share) = evaluation.smallest
    if distance < 0:
        value, unit = shown(row, evaluation.rows[(row, corner)])
        raise SizingFailed(f"{row} can't be met at {corner}: the best sizing reaches {value} {unit} against "
                           f"{limit_text(spec, row)}")
    return evaluation


# OUTPUT
def sizing_data(spec, sized):
    data = {
        "design": spec.name,
        "source": f"generated by broadstep size from specs/{spec.name}.toml, do not edit (make size)",
        "finger_width_um": dict(pdk.FINGER_WIDTH),
        "length_um": {"nfet": LENGTH, "pfet": LENGTH},
        "fingers": {name: int(sized.devices[name].fingers) for name in sizing.DEVICES},
        "decap": {"finger_width_um": sized.decap.width, "length_um": sized.decap.length,
                  "fingers": int(sized.decap.fingers)},
    }
    for name in sizing.RESISTORS:
        resistor = sized.resistors[name]
        data[name] = {"model": resistor.kind, "width_um": resistor.width, "length_um": resistor.length,
                      "sections": int(resistor.sections)}
    return data


def sizing_text(spec, sized):
    data = sizing_data(spec, sized)
    lines = ["{"]
    items = list(data.items())
    for index, (key, value) in enumerate(items):
        if key == "fingers":
            inner = ",\n".join(f"    {json.dumps(name)}: {count}" for name, count in value.items())
            text = "{\n" + inner + "\n  }"
        else:
            text = json.dumps(value)
        lines.append(f"  {json.dumps(key)}: {text}" + ("," if index < len(items) - 1 else ""))
    return "\n".join(lines) + "\n}\n"


# PLANTED FAULTS, PREDICTED
def half_width_slice(spec, corners, sized, layout):
    """Step 1 at every corner and band edge with one of S0's devices at half its finger width, for each device."""
    found = {}
    for device in ("unit_n", "unit_p"):
        for corner, tables in corners.items():
            figures = model.corner_figures(spec, tables, sized, layout, full=False, narrowed=((0, device, 0.5),))
            for (code, mhz), value in figures["steps"].items():
                if code == 1:
                    found[(device, f"step1_{mhz}", corner)] = value
    return found


def larger_share(corners, sized):
    """The unit device with the larger transconductance at the tt trip point."""
    tables = corners["tt"]
    width = model.widths(sized)
    volts = model.replica_point(tables, sized, width)
    vdd = tables.vdd
    gm = {"unit_n": tables.nfet.at("gm_w", sized.devices["unit_n"].length, volts, volts) * width["unit_n"],
          "unit_p": tables.pfet.at("gm_w", sized.devices["unit_p"].length, vdd - volts, vdd - volts) * width["unit_p"]}
    return max(gm, key=gm.get)


def half_length_load(spec, corners, sized, layout):
    """Code 3 gain at every corner and band edge with Rup and Rdn at half their body length."""
    resistors = {name: replace(resistor, length=resistor.length / 2) if name in ("load_up", "load_down") else resistor
                 for name, resistor in sized.resistors.items()}
    shorter = replace(sized, resistors=resistors)
    found = {}
    for corner, tables in corners.items():
        figures = model.corner_figures(spec, tables, shorter, layout, full=False)
        for mhz, value in figures["codes"][-1].gain_db.items():
            found[(f"gain_max_{mhz}", corner)] = value
    return found


# REPORT
DISPLAY = {"gain_max": (1.0, "dB"), "step": (1.0, "dB"), "noise": (1e9, "nV/rtHz"), "isolation": (1.0, "dB"),
           "supply_current": (1e3, "mA"), "flatness": (1.0, "dB")}


def shown(row, value):
    scale, unit = DISPLAY[limit_of(row)]
    return f"{scale * value:.3g}" if abs(scale * value) < 100 else f"{scale * value:.1f}", unit


def limit_text(spec, row):
    limit = spec.limits[limit_of(row)]
    parts = []
    if limit.low is not None:
        parts.append(f"at least {shown(row, limit.low)[0]}")
    if limit.high is not None:
        parts.append(f"at most {shown(row, limit.high)[0]}")
    return " and ".join(parts) + " " + shown(row, limit.low if limit.low is not None else limit.high)[1]


def report(spec, evaluation, layout, narrowed, shorter, device):
    corners = list(evaluation.figures)
    sized = evaluation.sized
    lines = [f"# {spec.name} sizing report", "",
             f"Generated by broadstep size from specs/{spec.name}.toml with the device tables of every corner. "
             f"Do not edit (make size).", ""]

    # SIZING
    lines += ["## Sizing", "", "| part | drawn |", "|---|---|"]
    for name, label in sizing.LABELS.items():
        mos = sized.devices[name]
        lines.append(f"| {label} | {int(mos.fingers)} x {mos.width:g} um, L = {mos.length:g} um |")
    decap = sized.decap
    lines.append(f"| vb decoupling | {int(decap.fingers)} x {decap.width:g} um, L = {decap.length:g} um |")
    for name, label in sizing.RESISTOR_LABELS.items():
        resistor = sized.resistors[name]
        lines.append(f"| {label} | {resistor.sections} x res_{resistor.kind} {resistor.width:g} um by "
                     f"{resistor.length:g} um |")
    lines.append("")

    # MARGINS
    (row, corner), (distance, share) = evaluation.smallest
    value, unit = shown(row, evaluation.rows[(row, corner)])
    lines += ["## Margins", "",
              f"The smallest margin is {row} at {corner}: {value} {unit} against {limit_text(spec, row)}, "
              f"{share:.2f} times its target margin."]
    short = sorted({key[0] for key, (_, over) in evaluation.margins.items() if over < 1})
    if short:
        lines.append("These rows fall short of their target margin at some corner: " + ", ".join(short) + ".")
    else:
        lines.append("Every binding row holds its target margin at every corner.")
    lines += ["", "| limit | target margin |", "|---|---|"]
    for name, (target, relative) in TARGETS.items():
        lines.append(f"| {name} | {100 * target:g} % |" if relative else f"| {name} | {target:g} dB |")
    lines.append("")

    # SEARCH
    lines += ["## Search", ""] + search_lines(evaluation.search, sized) + [""]

    # ROWS
    names = list(dict.fromkeys(row for row, where in evaluation.rows if where in corners))
    lines += ["## Predicted rows", "", "| row | limit | " + " | ".join(corners) + " | smallest margin |",
              "|---|---|" + "---|" * len(corners) + "---|"]
    for name in names:
        cells = [shown(name, evaluation.rows[(name, corner)])[0] for corner in corners]
        distances = [margin(spec, name, evaluation.rows[(name, corner)])[0] for corner in corners]
        least = min(distances)
        worst = corners[distances.index(least)]
        lines.append(f"| {name} | {limit_text(spec, name)} | " + " | ".join(cells) +
                     f" | {shown(name, least)[0]} at {worst} |")
    lines += ["", "The stretch rows (flatness) are predicted and gate nothing. IIP3 and area are not predicted.", ""]

    # MISMATCH
    offset = vb_offset(sized)
    cases = (MISMATCH_LOW, MISMATCH_HIGH)
    lines += ["## Steps under mismatch", "",
              f"The Monte Carlo rows are predicted at tt with vb {1e3 * offset:.1f} mV below and above the replica's "
              f"trip point, the offset for this replica's width.", "",
              "| row | limit | vb low | vb high | smallest margin |", "|---|---|---|---|---|"]
    for name in dict.fromkeys(row for row, where in evaluation.rows if where in cases):
        values = [evaluation.rows[(name, case)] for case in cases]
        distances = [margin(spec, name, value)[0] for value in values]
        lines.append(f"| {name} | {limit_text(spec, name)} | " + " | ".join(f"{value:.2f}" for value in values) +
                     f" | {min(distances):.2f} |")
    lines.append("")

    # PULL
    pulls = [("gain_max", "ss_hot", min), ("noise", "ss_hot", max), ("supply_current", "ff_cold", max)]
    lines += ["## Rows that pull against each other", "",
              "The ss_hot gain and noise want more transconductance and the ff_cold current wants less.", "",
              "| row | corner | worst figure | limit |", "|---|---|---|---|"]
    for limit, corner, pick in pulls:
        if corner not in corners:
            continue
        found = {name: value for (name, where), value in evaluation.rows.items()
                 if where == corner and limit_of(name) == limit}
        name = pick(found, key=found.get)
        value, unit = shown(name, found[name])
        lines.append(f"| {name} | {corner} | {value} {unit} | {limit_text(spec, name)} |")
    lines.append("")

    # PER CODE
    lines += ["## Every code", "", "| corner | code | gain (dB) | noise (nV/rtHz) | Cin (fF) | DC level of in (V) "
              "| bandwidth (MHz) | supply current (mA) |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for code, figure in enumerate(evaluation.figures[corner]["codes"]):
            gain = " / ".join(f"{value:.2f}" for value in figure.gain_db.values())
            noise = " / ".join(f"{value:.2f}" for value in figure.noise_nv.values())
            cin = " / ".join(f"{value:.0f}" for value in figure.cin_ff.values())
            lines.append(f"| {corner} | {code} | {gain} | {noise} | {cin} | {figure.vout:.3f} | "
                         f"{figure.bandwidth_hz / 1e6:.0f} | {figure.idd_ma:.2f} |")
    low, high = (round(edge / 1e6) for edge in spec.band)
    lines += ["", f"Gain, noise and Cin are given at {low} / {high} MHz. The bandwidth is where the gain has fallen "
                  f"3 dB below its value at {REFERENCE_MHZ:g} MHz.", ""]

    # FAULTS
    kinds = {"unit_n": "nfet", "unit_p": "pfet"}
    planted = {(row, corner): value for (name, row, corner), value in narrowed.items() if name == device}
    worst_step = min(planted.items(), key=lambda item: item[1])
    lines += ["## Planted faults, predicted", "",
              f"S0's input {kinds[device]} has the larger gm share of the unit at tt, so it is the device the fault "
              f"draws at half its finger width. Step 1 with either device of S0 at half width:", "",
              "| corner | " + " | ".join(f"{kinds[name]}, step1_{mhz}" for name in kinds for mhz in (low, high)) + " |",
              "|---|" + "---|" * 4]
    for corner in corners:
        lines.append(f"| {corner} | " + " | ".join(f"{narrowed[(name, f'step1_{mhz}', corner)]:.2f} dB"
                                                   for name in kinds for mhz in (low, high)) + " |")
    upper = spec.limits["step"].high
    lines += ["", f"With the {kinds[device]} at half width the least is {worst_step[1]:.2f} dB ({worst_step[0][0]} at "
                  f"{worst_step[0][1]}), {worst_step[1] - upper:+.2f} dB from the {upper:g} dB limit.", "",
              "Rup and Rdn at half their body length give a code 3 gain of:", "",
              "| corner | " + " | ".join(f"gain_max_{mhz}" for mhz in (low, high)) + " | loss |", "|---|---|---|---|"]
    losses = {}
    for corner in corners:
        before = [evaluation.rows[(f"gain_max_{mhz}", corner)] for mhz in (low, high)]
        after = [shorter[(f"gain_max_{mhz}", corner)] for mhz in (low, high)]
        losses[corner] = max(b - a for b, a in zip(before, after))
        lines.append(f"| {corner} | " + " | ".join(f"{value:.2f} dB" for value in after) +
                     f" | {losses[corner]:.2f} dB |")
    lowest = min(shorter.items(), key=lambda item: item[1])
    lines += ["", f"The lowest is {lowest[1]:.2f} dB ({lowest[0][0]} at {lowest[0][1]}), against a limit of "
                  f"{spec.limits['gain_max'].low:g} dB.", ""]

    # LAYOUT
    lines += ["## Wiring allowance", "",
              "The prediction adds wiring that the schematic does not hold, read from the extracted netlist of an "
              "earlier layout and fitted to its extracted figures (design note \"Design equations and sizing\"):", "",
              "| where | allowance |", "|---|---|",
              f"| out | {1e15 * layout.out_farads:.0f} fF, {layout.out_dummies[0]} nfet and {layout.out_dummies[1]} "
              f"pfet dummy fingers |",
              f"| in | {1e15 * layout.in_farads:.0f} fF |",
              f"| each unit gate | {1e15 * layout.gate_farads:.0f} fF, {layout.gate_ohms:.0f} Ohm in series, "
              f"{1e15 * layout.in_gate_farads:.1f} fF to in, {layout.gate_dummies[0]} nfet and "
              f"{layout.gate_dummies[1]} pfet dummy fingers |",
              f"| each unit device | {layout.source_ohms:.0f} Ohm in its source |", ""]
    return "\n".join(lines)


REFERENCE_MHZ = model.REFERENCE / 1e6


def search_lines(searched, sized):
    """How the pattern search ended, and which variables it left at an end of their range."""
    if searched is None:
        raise SizingFailed("the evaluation holds no record of its search, so the report can't say how it ended")
    if searched["converged"]:
        lines = [f"The pattern search from its fixed start ended after {searched['polls']} polls, when no move beat the "
                 f"point reached."]
    else:
        lines = [f"The pattern search stopped at its limit of {searched['polls']} polls while moves still beat the "
                 f"point reached, so this sizing is not a local optimum of the search."]
    if not searched["bounds"]:
        return lines + ["No variable sits at an end of its range."]
    shown_bounds = []
    for name, end in searched["bounds"]:
        if name == "load":
            value = f"{sized.resistors['load_up'].sections} sections of {sized.resistors['load_up'].length:g} um a side"
        else:
            count = sized.devices[name].fingers
            value = f"{count} finger" + ("s" if count > 1 else "")
        shown_bounds.append(f"{name} at its {end} ({value})")
    return lines + ["These variables sit at an end of their range, where the search could not go further: " +
                    ", ".join(shown_bounds) + "."]


def write(spec, evaluation, layout, corners, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    narrowed = half_width_slice(spec, corners, evaluation.sized, layout)
    shorter = half_length_load(spec, corners, evaluation.sized, layout)
    (folder / "sizing.json").write_text(sizing_text(spec, evaluation.sized))
    device = larger_share(corners, evaluation.sized)
    (folder / "sizing.md").write_text(report(spec, evaluation, layout, narrowed, shorter, device))
    return [folder / "sizing.json", folder / "sizing.md"]
