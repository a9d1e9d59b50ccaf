import math
from dataclasses import dataclass
from itertools import combinations, permutations
from pathlib import Path

import gdstk

from .. import netlist
from . import devices, resistors, rings
from .devices import MosFrame, kind_of, strip_nets
from .geometry import Block, Box, LayoutError, label, rule, snap, via1, via_stack
from .routing import SEARCH_STEP, Channel, bus_height, drop, line_end, line_width, supply_width, vertical

# SLICE ROWS
# Bottom to top: device, bottom net, top net, gate net, turned over so that the gate bar lies below, and the
# shares of the finger that the falling and the rising strips contact. The inverter sits in the middle so that
# out stays short, and in only reaches the outer rows, where g meets it in the switches alone. Half-finger straps
# add diffusion resistance, but letting them overlap costs about 1.8 fF of in to g per um, so they meet end to end.
ROWS = (
    ("switch_in_n", "in", "g", "en", False, (0.5, 0.5)),
    ("switch_vb_n", "g", "vb", "enb", False, (0.5, 0.5)),
    ("unit_n", "vss", "out", "g", True, (0.5, 1.0)),
    ("unit_p", "out", "vdd", "g", False, (0.5, 1.0)),
    ("switch_vb_p", "vb", "g", "en", False, (0.5, 0.5)),
    ("switch_in_p", "g", "in", "enb", False, (0.5, 0.5)),
)
# between consecutive rows: one rail for both, a p+ tap bar, the n-well ring's south side, an n+ tap bar
SEAMS = ("shared", "ptap", "well", "ntap", "shared")
TAP_NETS = {"ptap": "vss", "ntap": "vdd", "well": None}
LINES = ("g", "en", "enb", "out")  # met2 lines of the slice; out only bridges the well seam
CHANNEL_LINES = ("en", "enb")  # run on up to the control buses
BOTH_ENDS = ("unit_n", "unit_p")  # gates contacted above and below the fingers, for less gate resistance
JOINED = ("in", "vb")  # rails drawn on through every slice and tied together in the gaps between slices
IN_BUS_ROW = "switch_in_n"  # its in strips carry most of the signal and rise to a met3 bus that holds the port
SHIELDED = {"g": {"in", "out"}, "en": {"out"}, "enb": {"out"}, "out": {"g"}}  # nets a line keeps off and away from

# plan costs
BAR_COST = {"g": 10, "en": 1, "enb": 1}  # per track of gate bar beyond the device; g's bar is in the signal path
NEAR_COST = 4
EDGE_COST = 30  # per length of a line shielded from in that faces the gaps between slices with no line between
END_COST = 2
WIDEN_TRACKS = 3  # tracks a slice may grow by before the plan is given up
OUT_WIDTH = 0.6  # um, met4 out bus
IN_BUS_WIDTH = 1.0  # um, met3 in bus
SUPPLY_STRAP = 1.0  # um, met3 vdd and vss straps over the tap bars

DECAP_ROWS = (1, 2, 4, 8)  # tried in turn until the capacitor fits beside the control block
STACK_PITCH = 3.0  # um between supply stacks on a rail
TIE_COUNT = 8  # bulk ties of the capacitor to the guard ring
LABEL_LENGTH = 2.0  # um


def row_frame(sizing, name):
    part = sizing[name]
    return MosFrame(part.width, part.length, name in BOTH_ENDS)


def strip_columns(name, gates):
    return devices.strip_indices(gates, name in BOTH_ENDS)


def rising(device, up):
    """Diffusion indices whose strips rise in devices.mosfet."""
    nets = strip_nets(device.fingers)
    return {index for index in range(1, device.fingers + 2) if nets[index] == up}


def clearance(frame):
    """How far a tap ring keeps from the side of a row of this frame."""
    return snap(max(frame.outer + rule("diff.space"), frame.pad_width / 2 + rule("met1.space"),
                    rule("mcon.size") / 2 + rule("li.space")))


def gap_tracks(frame):
    """Empty tracks between two devices side by side."""
    return math.ceil((rule("diff.space") + 2 * frame.outer) / frame.pitch - 1e-9)


# SLICE PLAN

def up_net(row):
    _, bottom, top, _, turned, _ = row
    return bottom if turned else top


def connections(net):
    """(row index, place) wherever a line of net meets a row: 'pad' on the gate bar, or the 'bottom' or 'top' rail."""
    found = []
    for index, (_, bottom, top, gate, _, _) in enumerate(ROWS):
        found += [(index, place) for place, name in (("pad", gate), ("bottom", bottom), ("top", top)) if name == net]
    return found


def level(index, place):
    """Height order within the slice: row index plus 0 at the bottom rail, 1 at the top rail."""
    if place == "pad":
        return index + (0.2 if ROWS[index][4] else 0.8)
    return index + (0.0 if place == "bottom" else 1.0)


def extent(net):
    levels = [level(*spot) for spot in connections(net)]
    return min(levels), len(ROWS) if net in CHANNEL_LINES else max(levels)


@dataclass(frozen=True)
class SlicePlan:
    pitch: float
    span: int  # the last track
    offsets: dict
    reach: dict
    ups: dict
    tracks: dict
    pads: dict  # row: diffusion indices of its gate pads
    rails: dict  # row: {"top": span, "bottom": span} in the device's own diffusion indices


class Planner:
    """Offsets, rising nets and line tracks of the unit slice, chosen together at the least cost.

    A line that runs over a row keeps off the strips and rails of the nets it is shielded from, and pays for
    running beside them. Gate pads sit over falling strips or beyond the device, where the gate bar grows.
    """

    def __init__(self, sizing, widen=0):
        self.names = [row[0] for row in ROWS]
        self.parts = {name: sizing[name] for name in self.names}
        frames = {name: row_frame(sizing, name) for name in self.names}
        pitches = {frame.pitch for frame in frames.values()}
        if len(pitches) != 1:
            raise LayoutError("the slice's transistors must share one gate pitch")
        self.pitch = pitches.pop()
        if line_width() + rule("met2.space") > self.pitch + 1e-9:
            raise LayoutError(f"met2 lines do not fit on a {self.pitch} um track pitch")
        self.gates = {name: part.fingers + 2 for name, part in self.parts.items()}
        margin = math.ceil((rings.tap_width() + rule("nwell.enclose_ntap") + rule("nwell.space_ptap")) / self.pitch - 1e-9)
        pfets = [name for name in self.names if kind_of(self.parts[name]) == "pfet"]
        nfets = [name for name in self.names if name not in pfets]
        self.span = max(max(self.gates[name] for name in nfets), max(self.gates[name] for name in pfets) + 2 * margin) + widen
        self.reach = {name: (margin, self.span - margin) if name in pfets else (0, self.span) for name in self.names}
        self.choices = {name: [(offset, up) for offset in range(self.reach[name][0], self.reach[name][1] - self.gates[name] + 1)
                               for up in "ab"] for name in self.names}
        self.extents = {line: extent(line) for line in LINES}
        self.spots = {line: connections(line) for line in LINES}
        self.touching = [[line for line in LINES if self.extents[line][0] <= index + 1 and self.extents[line][1] >= index]
                         for index in range(len(ROWS))]
        self.known = {}

    def nets(self, index, up):
        """Net of every diffusion of a row, outer sides included."""
        if (index, up) not in self.known:
            row = ROWS[index]
            rises = up_net(row)
            falls = row[1] if rises == row[2] else row[2]
            self.known[index, up] = [rises if letter == up else falls for letter in strip_nets(self.parts[row[0]].fingers)]
        return self.known[index, up]

    def rail_span(self, index, side, offset, nets, tracks):
        """First and last track of a row's rail: its strips and the lines that land on it."""
        name, bottom, top = ROWS[index][:3]
        net = bottom if side == "bottom" else top
        if net in JOINED:
            return self.reach[name]
        found = [offset + column for column in strip_columns(name, self.gates[name]) if nets[column] == net]
        found += [track for line, track in tracks.items() if (index, side) in self.spots[line]]
        return min(found), max(found)

    def cost(self, index, choice, tracks):
        name, bottom, top, _, _, shares = ROWS[index]
        offset, up = choice
        count = self.gates[name]
        low, high = self.reach[name]
        nets = self.nets(index, up)
        rises = up_net(ROWS[index])
        total = 0
        if shares[1] < 1:
            total += END_COST * sum(nets[column] == rises for column in (1, count - 1))
        for line, track in tracks.items():
            below, above = self.extents[line]
            column = track - offset
            places = [place for spot, place in self.spots[line] if spot == index]
            for place in places:
                if not low <= track <= high:
                    return math.inf
                if place == "pad":
                    if column in strip_columns(name, count) and nets[column] == rises:
                        return math.inf
                    total += BAR_COST[line] * max(0, 1 - column, column - count + 1)
            if below < index + 0.5 < above and 0 <= column <= count:
                if nets[column] in SHIELDED[line]:
                    return math.inf
                total += NEAR_COST * sum(nets[near] in SHIELDED[line] for near in (column - 1, column + 1) if 0 <= near <= count)
            for side, net in (("bottom", bottom), ("top", top)):
                if net not in SHIELDED[line] or side in places or not below <= level(index, side) <= above:
                    continue
                first, last = self.rail_span(index, side, offset, nets, tracks)
                if first <= track <= last:
                    return math.inf
                if track in (first - 1, last + 1):
                    total += NEAR_COST
        return total

    def row_costs(self, index, tracks, memo):
        """The least cost of a row with its choice, and a floor under the cost of every choice, over the lines
        placed so far.

        A line only adds to a row's cost, and the lines that land on a rail only lengthen it, so the floors still
        hold once more lines are placed. A choice whose floor already reaches the least cost found is not costed.
        """
        lines = [line for line in self.touching[index] if line in tracks]
        key = (index, tuple(tracks[line] for line in lines))
        if key not in memo:
            choices = self.choices[self.names[index]]
            floors = [0] * len(choices)
            if lines:
                floors = self.row_costs(index, {line: tracks[line] for line in lines[:-1]}, memo)[1]
            own = {line: tracks[line] for line in lines}
            best, costs = (math.inf, choices[0]), list(floors)
            for number, choice in enumerate(choices):
                if floors[number] < best[0]:
                    costs[number] = self.cost(index, choice, own)
                    best = min(best, (costs[number], choice))
            memo[key] = (best, costs)
        return memo[key]

    def clash(self, tracks):
        for first, second in permutations(tracks, 2):
            if abs(tracks[first] - tracks[second]) == 1 and second in SHIELDED[first]:
                if max(self.extents[first][0], self.extents[second][0]) <= min(self.extents[first][1], self.extents[second][1]):
                    return True
        return False

    def exposed(self, tracks):
        """How much of a line shielded from a joined net sees the gaps between slices with no line in between, in
        line lengths summed over both sides."""
        total = 0
        for line in LINES:
            if not SHIELDED[line] & set(JOINED):
                continue
            low, high = self.extents[line]
            for side in (-1, 1):
                covered, reached = 0, low
                for start, stop in sorted(self.extents[other] for other in LINES
                                          if other != line and (tracks[other] - tracks[line]) * side > 0):
                    start, stop = max(start, reached), min(stop, high)
                    if stop > start:
                        covered += stop - start
                        reached = stop
                total += 1 - covered / (high - low)
        return total

    def least_exposed(self, tracks, orders):
        """The least exposure over every order that the lines still to place may take among those placed."""
        placed = tuple(sorted(tracks, key=tracks.get))
        if placed not in orders:
            orders[placed] = min(self.exposed({line: rank for rank, line in enumerate(order)}) for order in permutations(LINES)
                                 if [line for line in order if line in tracks] == list(placed))
        return orders[placed]

    def search(self, tracks, candidates, best, memo, orders):
        """Place the lines in turn, in the order itertools.product takes them, and keep the first plan of the least total.

        A partial plan is dropped once its floor reaches the best total so far. Keep the floor summed from the
        same terms in the same order as the total, each no greater: rounding then cannot lift the floor of a
        tied plan above its total.
        """
        line = LINES[len(tracks)]
        for track in candidates[len(tracks)]:
            placed = {**tracks, line: track}
            if track in tracks.values() or self.clash(placed):
                continue
            total, chosen = EDGE_COST * self.least_exposed(placed, orders), {}
            for index in range(len(ROWS)):
                (cost, choice), _ = self.row_costs(index, placed, memo)
                total += cost
                if total == math.inf or (best is not None and total >= best[0]):
                    break
                chosen[self.names[index]] = choice
            else:
                if len(placed) < len(LINES):
                    best = self.search(placed, candidates, best, memo, orders)
                else:
                    best = (total, placed, chosen)
        return best

    def plan(self):
        # the slice's edge tracks stay free for the lines in the gaps between slices
        candidates = [[track for track in range(1, self.span)
                       if all(self.reach[self.names[index]][0] <= track <= self.reach[self.names[index]][1] for index, _ in self.spots[line])]
                      for line in LINES]
        best = self.search({}, candidates, None, {}, {})
        if best is None:
            raise LayoutError("no track plan connects the unit slice")
        return self.finish(best[1], best[2])

    def finish(self, tracks, chosen):
        offsets = {name: chosen[name][0] for name in self.names}
        ups = {name: chosen[name][1] for name in self.names}
        pads, rails = {}, {}
        for index, row in enumerate(ROWS):
            name, turned = row[0], row[4]
            offset = offsets[name]
            nets = self.nets(index, ups[name])
            pads[name] = tuple(sorted(tracks[line] - offset for line in LINES if (index, "pad") in self.spots[line]))
            spans = {side: tuple(track - offset for track in self.rail_span(index, side, offset, nets, tracks)) for side in ("bottom", "top")}
            rails[name] = {"top": spans["bottom" if turned else "top"], "bottom": spans["top" if turned else "bottom"]}
        return SlicePlan(self.pitch, self.span, offsets, self.reach, ups, tracks, pads, rails)


def plan_slice(sizing):
    """The plan of the narrowest slice that connects. A gate contacted at both ends may need a track or two
    beyond its device for the g line, which a narrow sizing does not leave."""
    for widen in range(WIDEN_TRACKS + 1):
        try:
            return Planner(sizing, widen).plan()
        except LayoutError:
            if widen == WIDEN_TRACKS:
                raise


# ROW STACKING

def row_pitch(lower, upper, shared=False):
    """From the diffusion bottom of one row to that of the row above; shared rows merge the rails between them."""
    licon = rule("licon.size")
    rails = -math.inf if shared else lower.top_rail[1] + rule("met1.space") - upper.bottom_rail[0]
    return snap(max(rails,
                    lower.npc_top + rule("npc.space") - upper.npc_bottom,
                    lower.poly_top + rule("poly.space") - upper.poly_bottom,
                    lower.bar_licon + licon + rule("li.space") - upper.dummy_licon,
                    lower.width + rule("diff.space")))


def tap_inset():
    return snap((rings.tap_width() - rule("licon.size")) / 2)


def poly_contact_space():
    return max(rule("li.space"), rule("licon.poly_pdiff_space"))


def tap_below(frame, joined):
    """Highest top edge of a tap strip under a row, from its diffusion; joined lets it meet the bottom rail."""
    return snap(min(frame.dummy_licon - poly_contact_space(),
                    frame.poly_bottom - rule("poly.tap_space"),
                    frame.npc_bottom - rule("licon.npc_space") + tap_inset(),
                    -rule("diff.space"),
                    frame.bottom_rail[1] if joined else frame.bottom_rail[0] - rule("met1.space")))


def tap_above(frame, joined):
    """Lowest bottom edge of a tap strip over a row; joined lets it meet the top rail."""
    return snap(max(frame.bar_licon + rule("licon.size") + poly_contact_space(),
                    frame.poly_top + rule("poly.tap_space"),
                    frame.npc_top + rule("licon.npc_space") - tap_inset(),
                    frame.width + rule("diff.space"),
                    frame.top_rail[0] if joined else frame.top_rail[1] + rule("met1.space")))


def side_above(frame, turned, joined):
    """tap_above for a row as placed, turned over or not, from the bottom of its diffusion."""
    return tap_above(frame, joined) if not turned else snap(frame.width - tap_below(frame, joined))


def side_below(frame, turned, joined):
    return tap_below(frame, joined) if not turned else snap(frame.width - tap_above(frame, joined))


def stack_rows(sizing):
    """Diffusion bottom of every row and the y span of every tap strip between and around them, from the guard
    ring's south side at y = 0 up to the n-well ring's north side."""
    tap = rings.tap_width()
    frames = {row[0]: row_frame(sizing, row[0]) for row in ROWS}
    first, last = ROWS[0], ROWS[-1]
    rows_y = {first[0]: snap(tap - side_below(frames[first[0]], first[4], first[1] == "vss"))}
    taps = {"south": (0.0, tap)}
    for lower, upper, seam in zip(ROWS, ROWS[1:], SEAMS):
        below, above = frames[lower[0]], frames[upper[0]]
        y = rows_y[lower[0]]
        if seam == "shared":
            if lower[4] or upper[4]:
                raise LayoutError("rows that share a rail must both stand upright")
            rows_y[upper[0]] = snap(y + row_pitch(below, above, shared=True))
            continue
        net = TAP_NETS[seam]
        start = y + side_above(below, lower[4], lower[2] == net)
        if net and lower[0] in BOTH_ENDS:
            start = max(start, y + bar_offset(below, lower[4]) + supply_clearance() - tap / 2)
        if seam == "well":
            start = max(start, y + below.width + rule("nwell.space_ndiff") + rule("nwell.enclose_ntap"))
            if lower[0] in BOTH_ENDS:
                start = max(start, y + strap_offset(below, lower[4]) + strap_clearance() - tap / 2)
        taps[seam] = (snap(start), snap(start + tap))
        rows_y[upper[0]] = snap(start + tap - side_below(above, upper[4], upper[1] == net))
        if seam == "well" and upper[0] in BOTH_ENDS:
            least = start + tap / 2 + strap_clearance() - strap_offset(above, upper[4])
            rows_y[upper[0]] = snap(max(rows_y[upper[0]], least))
        if net and upper[0] in BOTH_ENDS:
            least = start + tap / 2 + supply_clearance() - bar_offset(above, upper[4])
            rows_y[upper[0]] = snap(max(rows_y[upper[0]], least))
    start = snap(rows_y[last[0]] + side_above(frames[last[0]], last[4], last[2] == "vdd"))
    taps["north"] = (start, snap(start + tap))
    return rows_y, taps


# UNIT SLICE

def strap_height():
    return snap(rule("via2.size") + 2 * rule("met3.enclose_via2"))


def out_landing():
    """Height of the met3 landing of out's stack at the well seam, which takes its larger end along x."""
    return snap(max(rule("via2.size") + 2 * rule("met3.enclose_via2"), rule("via3.size") + 2 * rule("met3.enclose_via3")))


def strap_clearance():
    """From the centre of a second gate bar's strap to the centre of the well seam."""
    return snap(strap_height() / 2 + rule("met3.space") + out_landing() / 2)


def strap_offset(frame, turned):
    """Centre of the second gate bar's pads above the bottom of the row's diffusion, as placed."""
    return frame.bar_centre if turned else snap(frame.width - frame.bar_centre)


def bar_offset(frame, turned):
    """Centre of the first gate bar's pads above the bottom of the row's diffusion, as placed."""
    return snap(frame.width - frame.bar_centre) if turned else frame.bar_centre


def supply_clearance():
    """From the centre of a first gate bar's strap to the centre of the tap bar whose supply strap lies beside it."""
    return snap(strap_height() / 2 + rule("met3.space") + supply_width() / 2)


def strap_columns(plan, sizing, index, rises):
    """Strap pads of a gate bar: over every strip that rises (second bar) or falls (first bar), inside the
    device, where the track carries no other net's line. The first bar also has its pad on the g line, so it
    may have none."""
    name = ROWS[index][0]
    fingers = sizing[name].fingers
    nets = strip_nets(fingers)
    offset = plan.offsets[name]
    others = {plan.tracks[line] for line in LINES if line != "g"}
    columns = [column for column in range(1, fingers + 2)
               if (nets[column] == plan.ups[name]) == rises and offset + column not in others]
    if rises and not columns:
        raise LayoutError(f"no pad of {name}'s second gate bar clears the slice's lines")
    return tuple(columns)


def gate_strap(block, placement, ports, x_line):
    """A met3 strap over a row of gate pads, with a stack down to each and a via to the g line at x_line."""
    ys = {placement.port(port).box.cy for port in ports}
    if len(ys) != 1:
        raise LayoutError(f"the gate pads {', '.join(ports)} of {placement.block.name} are not in one row")
    y = ys.pop()
    xs = [placement.port(port).box.cx for port in ports]
    for x in xs:
        via_stack(block, "met1", "met3", x, y, along={"met1": "x", "met2": "y", "met3": "x"})
    if x_line not in xs:
        via_stack(block, "met2", "met3", x_line, y, along={"met2": "y", "met3": "x"})
    half = strap_height() / 2
    block.rect("met3", Box(min(xs + [x_line]) - half, y - half, max(xs + [x_line]) + half, y + half))


def rail_of(placement, plan, row, net):
    """World box of the rail of net in a placed row."""
    up = plan.ups[row[0]]
    letter = up if net == up_net(row) else ("b" if up == "a" else "a")
    return placement.port(letter).box


def draw_slice(name, sizing, plan, rows_y, taps):
    """The devices, the rails that two rows share, the lines, and out's stack up to met4 over the well seam."""
    block = Block(name)
    placed = {}
    straps = {}
    for index, row in enumerate(ROWS):
        device_name, turned, shares = row[0], row[4], row[5]
        part = sizing[device_name]
        pads, low_pads = plan.pads[device_name], None
        if device_name in BOTH_ENDS:
            high = strap_columns(plan, sizing, index, rises=False)
            low_pads = strap_columns(plan, sizing, index, rises=True)
            pads = tuple(sorted({*pads, *high}))
            straps[device_name] = ([f"gate@{column}" for column in high], [f"low@{column}" for column in low_pads])
        device = devices.mosfet(part, plan.ups[device_name], pads=pads, rails=plan.rails[device_name],
                                shares=shares, name=f"{name}_{device_name}", low_pads=low_pads)
        y = rows_y[device_name] + part.width if turned else rows_y[device_name]
        placed[device_name] = block.place(device, plan.offsets[device_name] * plan.pitch, y, flip=turned)

    def rail(index, side):
        row = ROWS[index]
        return rail_of(placed[row[0]], plan, row, row[1] if side == "bottom" else row[2])

    # one rail where two rows share a net
    merged = {}
    for index, seam in enumerate(SEAMS):
        if seam == "shared":
            low, high = rail(index, "top"), rail(index + 1, "bottom")
            block.rect("met1", Box(min(low.x0, high.x0), min(low.y1, high.y0), max(low.x1, high.x1), max(low.y1, high.y0)))
            merged[index + 1, "bottom"] = (index, "top")

    lines = {}
    for line in LINES:
        x = snap(plan.tracks[line] * plan.pitch)
        spots = connections(line)
        points = []
        for index, place in spots:
            if place == "pad":
                row = ROWS[index][0]
                points.append(placed[row].port(f"gate@{plan.tracks[line] - plan.offsets[row]}").box.cy)
            elif merged.get((index, place)) not in spots:
                points.append(rail(index, place).cy)
        for y in points:
            via1(block, x, y)
        high = rail(len(ROWS) - 1, "top").cy if line in CHANNEL_LINES else max(points)
        vertical(block, x, min(points), high)
        lines[line] = (x, min(points), high)

    # both gate bars of a unit device strapped on met3 to their pads and to the g line
    for device_name, bars in straps.items():
        for ports in bars:
            if ports:
                gate_strap(block, placed[device_name], ports, lines["g"][0])

    # in strips of the nfet switch up to the met3 bus, halfway up their contacts
    index = next(index for index, row in enumerate(ROWS) if row[0] == IN_BUS_ROW)
    row = ROWS[index]
    if row[4] or "in" not in row[1:3]:
        raise LayoutError(f"the in bus needs {IN_BUS_ROW} upright with in on a rail")
    part = sizing[IN_BUS_ROW]
    frame = row_frame(sizing, IN_BUS_ROW)
    rises = "in" == up_net(row)
    letter = plan.ups[IN_BUS_ROW] if rises else ("b" if plan.ups[IN_BUS_ROW] == "a" else "a")
    nets = strip_nets(part.fingers)
    licons, _ = devices.contact_regions(frame, row[5])["up" if rises else "down"]
    in_y = snap(rows_y[IN_BUS_ROW] + (licons[0] + licons[-1]) / 2)
    in_xs = [snap((plan.offsets[IN_BUS_ROW] + column) * plan.pitch) for column in strip_columns(IN_BUS_ROW, part.fingers + 2)
             if nets[column] == letter]
    for x in in_xs:
        via_stack(block, "met1", "met3", x, in_y, along={"met1": "y", "met2": "y", "met3": "x"})

    # out up to its met4 bus
    x = lines["out"][0]
    seam = snap(sum(taps["well"]) / 2)
    via_stack(block, "met2", "met4", x, seam, along={"met2": "y", "met3": "x", "met4": "x"})
    rails = {(index, side): rail(index, side) for index in range(len(ROWS)) for side in ("bottom", "top")}
    block.facts.update(lines=lines, rows=placed, rails=rails, out=(x, seam), in_stacks=(in_xs, in_y))
    return block


# CONTROL BLOCK

@dataclass(frozen=True)
class Column:
    net: str
    inverted: str | None  # output of an inverter, None for the replica
    pfet: object
    nfet: object


def control_block(name, columns, place_column):
    """Control inverters and the replica side by side: pfets in one n-well ring, nfets above it.

    place_column(column, x, options) returns the x of the column in the block, at x or beyond, and the
    option {net: track} that it takes. Each column's lines run down to the bottom of the block; they are
    listed in facts["stubs"] as (net, x, top of the line).
    """
    block = Block(name)
    p_frames = [MosFrame(column.pfet.width, column.pfet.length) for column in columns]
    n_frames = [MosFrame(column.nfet.width, column.nfet.length) for column in columns]
    pitch = p_frames[0].pitch
    tap = rings.tap_width()
    drawn = {}

    def cached(device, up, pads, reach):
        key = (device, up, pads, reach)
        if key not in drawn:
            drawn[key] = devices.mosfet(device, up, pads=pads, reach=reach, name=f"{name}_{kind_of(device)}{len(drawn)}")
        return drawn[key]

    # rows: the pfet vdd rails sit on the ring's south side
    ring_top = tap
    p_y = snap(max(ring_top - tap_below(frame, joined=True) for frame in p_frames))
    north = snap(max(p_y + tap_above(frame, joined=False) for frame in p_frames))
    well_top = snap(north + tap + rule("nwell.enclose_ntap"))
    n_y = snap(max(max(well_top + rule("nwell.space_ndiff"), north + tap - tap_below(frame, joined=False)) for frame in n_frames))

    stubs, pfets, nfets, spans = [], [], [], []
    x = 0.0
    for column, frame in zip(columns, p_frames):
        width = max(column.pfet.fingers, column.nfet.fingers) + 2
        pads = sorted(set(range(width + 1)) - rising(column.pfet, "b") - rising(column.nfet, "a"))
        if column.inverted is None:
            options = [{column.net: gate} for gate in pads]
        else:
            options = [{column.net: gate, column.inverted: out} for gate in pads for out in range(width + 1) if out != gate]
        x, picks = place_column(column, x, options)
        gate = picks[column.net]
        pfet = block.place(cached(column.pfet, "b", (gate,), (0, width)), x, p_y)
        nfet = block.place(cached(column.nfet, "a", (gate,), (0, width)), x, n_y)
        pfets.append(pfet)
        nfets.append(nfet)
        spans.append((x, x + width * pitch))
        for net, track in picks.items():
            cx = snap(x + track * pitch)
            points = []
            if net == column.net:
                points += [pfet.port(f"gate@{gate}").box.cy, nfet.port(f"gate@{gate}").box.cy]
            if column.inverted is None or net == column.inverted:
                points += [pfet.port("b").box.cy, nfet.port("b").box.cy]
            for y in points:
                via1(block, cx, y)
            vertical(block, cx, 0, max(points))
            stubs.append((net, cx, max(points)))
        x = snap(x + (width + gap_tracks(frame)) * pitch)

    # n-well ring
    edge = max(clearance(frame) for frame in p_frames)
    inner = Box(spans[0][0] - edge, ring_top, spans[-1][1] + edge, north)
    ring = block.place(rings.tap_ring(f"{name}_well", inner, "ntap"), 0, 0)
    for pfet in pfets:
        rail = pfet.port("a").box
        block.rect("met1", Box(rail.x0, ring_top, rail.x1, rail.y0))
    block.facts.update(stubs=stubs, nfets=nfets, ring=ring, n_y=n_y, n_frames=n_frames)
    return block


# PLACEMENT

def centroid_order(counts):
    """Slice index per position. Mirrored pairs of places are filled from the outside in, the slice with the
    most pairs left first but not twice running while another has pairs; single units take the middle."""
    pairs = {index: count // 2 for index, count in enumerate(counts)}
    singles = [index for index in reversed(range(len(counts))) if counts[index] % 2]
    total = sum(counts)
    order = [None] * total
    last = None
    for place in range(sum(pairs.values())):
        waiting = [index for index in pairs if pairs[index]]
        pick = max([index for index in waiting if index != last] or waiting, key=lambda index: (pairs[index], index))
        pairs[pick] -= 1
        order[place] = order[total - 1 - place] = last = pick
    for place, index in zip([place for place in range(total) if order[place] is None], singles):
        order[place] = index
    return order


def place_decap(top, sizing, cell, left, right, base, buses, channel, floor, roof):
    """The MOS capacitor in as few rows as fit between left and right, on base. floor is the y of the guard ring
    contacts under it and roof the lowest that the guard ring's north side can be; tap strips are added where
    these leave its diffusion out of latch-up reach."""
    for rows in DECAP_ROWS:
        if sizing.decap.fingers % rows == 0:
            box = devices.mos_capacitor(sizing.decap, rows).bbox()
            if left.x1 + rule("nwell.space_ndiff") + box.width < right:
                break
    else:
        raise LayoutError("the MOS capacitor does not fit beside the control block")
    decap = tapped_decap(sizing.decap, rows, base, floor, roof, f"{cell}_decap")
    box = decap.bbox()
    at = top.place(decap, snap(left.x1 + rule("nwell.space_ndiff") - box.x0), snap(base - box.y0))

    # gate rails down to vb
    gates = sorted((port.box for port in at.ports("gate")), key=lambda box: box.cy)
    low, high = max(box.x0 for box in gates) + line_width(), min(box.x1 for box in gates) - line_width()
    x = channel.slide(low, high, buses["vb"], gates[-1].cy)
    if x is None:
        raise LayoutError("no room in the channel for the capacitor's gate")
    for box in gates:
        via1(top, x, box.cy)
    drop(top, channel, x, gates[-1].cy, buses["vb"])

    # bulk ties, kept off the gate line
    bulks = []
    for box in sorted((port.box for port in at.ports("bulk")), key=lambda box: box.y0):
        if bulks and box.y0 <= bulks[-1].y1:
            bulks[-1] = bulks[-1].hull(box)
        else:
            bulks.append(box)
    step = (high - low) / TIE_COUNT
    ties = []
    for tie in (snap(low + index * step) for index in range(TIE_COUNT + 1)):
        if channel.free(tie, bulks[0].cy, gates[-1].y1):
            channel.add(tie, bulks[0].cy, gates[-1].y1)
            ties.append(tie)
    if not ties:
        raise LayoutError("no room to tie the capacitor's bulk to the guard ring")
    return at, bulks, ties


def tapped_decap(device, rows, base, floor, roof, name):
    """The capacitor with the fewest tap strips that keep every row within latch-up reach of a p+ contact, and of
    those the one with the most margin. The guard ring's bar and north side span the capacitor, so only heights
    count. Strips go between pairs only. One over the top pair leaves its psdm too close to the guard ring's, and
    the bar under the capacitor is already close to the lowest pair."""
    reach = rule("latchup.ptap_reach")
    places = range(1, rows // 2)
    best = None
    for count in range(len(places) + 1):
        for taps in combinations(places, count):
            decap = devices.mos_capacitor(device, rows, taps, name)
            box = decap.bbox()
            shift = base - box.y0
            north = guard_north(roof, box.moved(0, shift))
            contacts = [floor, north + rings.tap_width() / 2, *(y + shift for y in decap.facts["contacts"])]
            spans = [(diffusion.y0 + shift, diffusion.y1 + shift) for diffusion in decap.facts["diffusions"]]
            margin = reach - farthest(spans, contacts)
            if margin > -1e-6 and (best is None or margin > best[0] + 1e-6):
                best = (margin, decap)
        if best:
            return best[1]
    raise LayoutError(f"no tap strips keep the MOS capacitor's rows within {reach} um of a p+ tap contact")


def farthest(spans, contacts):
    """Greatest distance from a point of the spans (low, high) to the nearest of the contacts, on one axis."""
    if not spans or not contacts:
        raise LayoutError("the latch-up reach needs at least one span and one contact")
    ordered = sorted(contacts)
    worst = 0.0
    for low, high in spans:
        if high < low:
            raise LayoutError(f"span ({low}, {high}) is turned inside out")
        middles = [(below + above) / 2 for below, above in zip(ordered, ordered[1:])]
        points = [low, high, *(middle for middle in middles if low < middle < high)]
        worst = max(worst, max(min(abs(point - contact) for contact in ordered) for point in points))
    return worst


def guard_north(roof, decap_box):
    """Inner edge of the guard ring's north side over the control block, the capacitor and the resistors."""
    return snap(max(roof, decap_box.y1 + rule("poly.resistor_space")))


def resistor_group(sizing, cell):
    """Rf lying under the load sections. The west heads of the sections are on out, on a bar of their own; the east
    heads are on in, vdd and vss, and the dummies are on vss, so that out sees no dummy and in sits far from out."""
    feedback, up, down = sizing["feedback"], sizing["load_up"], sizing["load_down"]
    if (up.kind, up.width, up.length) != (down.kind, down.width, down.length):
        raise LayoutError("the up and down load sections must be one resistor to share an array")
    lower = resistors.resistor_array(feedback, feedback.sections, lying=True, name=f"{cell}_rf")
    upper = resistors.resistor_array(up, up.sections + down.sections, lying=True, name=f"{cell}_rload")
    group = Block(f"{cell}_resistors")
    low_box, high_box = lower.bbox(), upper.bbox()
    low_at = group.place(lower, -low_box.x0, -low_box.y0)
    high_at = group.place(upper, -high_box.x0, snap(low_at.box(low_box).y1 + rule("resistor.implant_space") - high_box.y0))
    metal = snap(rule("via.size") + 2 * rule("met1.enclose_via_end"))

    def heads(placement, side, first, count):
        return [placement.port(f"{side}{index}").box for index in range(first, first + count)]

    # out: west heads of the sections onto a bar beyond them
    outs = heads(low_at, "bottom", 1, feedback.sections) + heads(high_at, "bottom", 1, up.sections + down.sections)
    edge = snap(min(box.x0 for box in outs) - rule("met1.space"))
    bar = group.rect("met1", Box(edge - metal, min(box.y0 for box in outs), edge, max(box.y1 for box in outs)))
    for box in outs:
        group.rect("met1", Box(edge - metal, box.y0, box.x0, box.y1))

    # dummies: west head over to the east head along the stripe
    ties = []
    for placement, block in ((low_at, lower), (high_at, upper)):
        for index in block.facts["dummies"]:
            west, east = placement.port(f"bottom{index}").box, placement.port(f"top{index}").box
            group.rect("met1", Box(west.x0, west.cy - metal / 2, east.x1, west.cy + metal / 2))
            ties.append(east)

    # vdd: east heads of the pull-up sections on a met2 bar
    pulls_up = heads(high_at, "top", 1, up.sections)
    x = snap(pulls_up[0].x1 - line_width())
    for box in pulls_up:
        via1(group, x, box.cy)
    supply = vertical(group, x, pulls_up[0].cy, pulls_up[-1].cy)
    ties += heads(high_at, "top", 1 + up.sections, down.sections)

    feeds = heads(low_at, "top", 1, feedback.sections)
    feed = group.rect("met1", Box(feeds[0].x1 - metal, feeds[0].y0, feeds[0].x1, feeds[-1].y1)).hull(feeds[0])
    return group, {"out": bar, "in": feed, "vdd": supply, "vss": ties}


def supplies(top, well_ring, guard, control_at, loads, channel):
    """vdd and vss on met3: a rail over the n-well ring's north side and the guard ring's south side, a strap over
    each tap bar that feeds the inverter's sources, both tied along the rings' sides, and vdd branches up to the
    control block and the pull-up sections. Stacks go wherever the met2 lines leave room."""
    width = supply_width()
    rails = {}
    # the tap-bar straps reach no further than their landings towards the units, whose gate straps lie there
    spans = {"north": (width, width), "south": (width, width), "vdd bar0": (width / 2, SUPPLY_STRAP - width / 2),
             "vss bar0": (SUPPLY_STRAP - width / 2, width / 2)}
    for net, ring, tie in (("vdd", well_ring, "north"), ("vss", guard, "south"), ("vdd", well_ring, "bar0"), ("vss", guard, "bar0")):
        box = ring.port(tie).box
        below, above = spans.get(f"{net} {tie}", spans.get(tie))
        rail = top.rect("met3", Box(box.x0, box.cy - below, box.x1, box.cy + above))
        x, stacks = box.x0 + STACK_PITCH / 2, 0
        while True:
            x = channel.slide(x, box.x1 - STACK_PITCH / 2, box.cy, box.cy, pad=True)
            if x is None:
                break
            via_stack(top, "met1", "met3", x, box.cy, along={"met1": "x", "met2": "y", "met3": "x"})
            channel.add(x, box.cy, box.cy, pad=True)
            stacks += 1
            x += STACK_PITCH
        if not stacks:
            raise LayoutError(f"no stack reaches the {net} {tie} rail")
        if tie != "bar0":
            rails[net] = rail
            continue
        # the port sits on the strap that feeds the inverter's sources, so their current takes no detour
        label(top, "met3", net, Box(rail.cx - LABEL_LENGTH / 2, rail.y0, rail.cx + LABEL_LENGTH / 2, rail.y1))
        low, high = min(rail.y0, rails[net].y0), max(rail.y1, rails[net].y1)
        west, east = ring.port("west").box, ring.port("east").box
        # the ties keep within the rings' own width where they can, clear of the in bus inside
        top.rect("met3", Box(min(west.x0, west.x1 - width), low, west.x1, high))
        top.rect("met3", Box(east.x0, low, max(east.x1, east.x0 + width), high))

    def branch(x, y):
        rail = rails["vdd"]
        top.rect("met3", Box(min(rail.x0, x - width / 2), rail.y0, max(rail.x1, x + width / 2), rail.y1))
        top.rect("met3", Box(x - width / 2, rail.y0, x + width / 2, y))

    ring = control_at.box(control_at.block.facts["ring"].port("south").box)
    x = channel.slide(ring.x0 + line_width(), ring.x1 - line_width(), ring.cy, ring.cy, pad=True)
    if x is None:
        raise LayoutError("no room for a vdd stack on the control block's n-well ring")
    via_stack(top, "met1", "met3", x, ring.cy, along={"met1": "x", "met2": "y", "met3": "y"})
    branch(x, ring.cy)
    supply = loads["vdd"]
    via_stack(top, "met2", "met3", supply.cx, supply.y0 + line_end(), along="y")
    branch(supply.cx, supply.y0 + line_end())


# AMPLIFIER

def build(spec, sizing):
    cell = spec.cell
    plan = plan_slice(sizing)
    pitch = plan.pitch
    frames = {row[0]: row_frame(sizing, row[0]) for row in ROWS}
    pfets = [row[0] for row in ROWS if kind_of(sizing[row[0]]) == "pfet"]
    nfets = [row[0] for row in ROWS if row[0] not in pfets]
    tap = rings.tap_width()
    bits = range(1, spec.codes)
    controls = [name for bit in bits for name in (f"b{bit}", f"b{bit}n")]
    top = Block(cell)

    # slices in common-centroid order
    rows_y, taps = stack_rows(sizing)
    unit = draw_slice(f"{cell}_unit", sizing, plan, rows_y, taps)
    positions = centroid_order(spec.slice_units)
    routes = {index: (en, enb) for index, _, en, enb in netlist.slices(spec)}
    slice_pitch = snap(plan.span * pitch + 2 * max(frames[row].outer for row in nfets) + rule("diff.space"))
    slices = [top.place(unit, place * slice_pitch, 0) for place in range(len(positions))]
    gaps = [snap(place * slice_pitch + (plan.span * pitch + slice_pitch) / 2) for place in range(len(positions) - 1)]
    edge = max(clearance(frames[row]) for row in nfets)
    inner_x0 = snap(-edge)
    inner_x1 = snap((len(positions) - 1) * slice_pitch + plan.span * pitch + edge)
    rails = unit.facts["rails"]
    channel = Channel()

    # rails that run on through every slice
    joined = {net: [] for net in JOINED}
    for index, row in enumerate(ROWS):
        for side, net in (("bottom", row[1]), ("top", row[2])):
            if net in JOINED:
                joined[net].append(top.rect("met1", slices[0].box(rails[index, side]).hull(slices[-1].box(rails[index, side]))))

    # nsdm over each nfet row, across the gaps between slices
    for row in nfets:
        device = unit.facts["rows"][row]
        diffusion = device.box(device.block.facts["diffusion"])
        top.rect("nsdm", slices[0].box(diffusion).hull(slices[-1].box(diffusion)).grow(rule("implant.enclose_diff")))

    # channel buses, bottom up
    bus = bus_height()
    order = ["vb", *controls]
    first_bus = snap(taps["north"][1] + rule("met1.space") + bus / 2)
    buses = {net: snap(first_bus + index * (bus + rule("met1.space"))) for index, net in enumerate(order)}

    # slice lines, and the controls down onto them
    seams = {TAP_NETS[seam]: index + 1 for index, seam in enumerate(SEAMS) if TAP_NETS.get(seam)}
    for placement, index in zip(slices, positions):
        lines = placement.fact("lines")
        for x, low, high in lines.values():
            channel.add(placement.dx + x, low, high)
        for net, target in zip(("en", "enb"), routes[index]):
            x, _, high = lines[net]
            if target in buses:
                drop(top, channel, snap(placement.dx + x), high, buses[target])
                continue
            if not extent(net)[0] < seams[target] < extent(net)[1]:
                raise LayoutError(f"the {net} line passes no {target} tap bar")
            via1(top, snap(placement.dx + x), snap(sum(taps[SEAMS[seams[target] - 1]]) / 2))

    # in bus over the nfet switches, with the port in its middle
    in_xs, in_y = unit.facts["in_stacks"]
    stacks = [snap(placement.dx + x) for placement in slices for x in in_xs]
    for x in stacks:
        channel.add(x, in_y, in_y, pad=True)
    half = IN_BUS_WIDTH / 2
    in_bus = top.rect("met3", Box(min(stacks) - half, in_y - half, max(stacks) + half, in_y + half))

    # in and vb tied across in the gaps between slices; the last gap, nearest the resistors, takes out up to them
    spots = {net: sorted(box.cy for box in boxes) for net, boxes in joined.items()}
    for number, x in enumerate(gaps[:-1]):
        net = JOINED[(number + 1) % len(JOINED)]
        for y in spots[net]:
            via1(top, x, y)
        if net == "vb":
            drop(top, channel, x, spots[net][0], buses["vb"])
        else:
            vertical(top, x, spots[net][0], spots[net][-1])
            channel.add(x, spots[net][0], spots[net][-1])

    # out on met4 over the well seam
    jumpers = [snap(placement.dx + unit.facts["out"][0]) for placement in slices]
    seam = unit.facts["out"][1]
    out_bus = top.rect("met4", Box(min(jumpers), seam - OUT_WIDTH / 2, max(jumpers), seam + OUT_WIDTH / 2))

    # n-well ring of the slices, with the tap bar that feeds the pfet sources. Its south side runs between the two
    # out rails, so it stays on li1 and leaves out no supply metal alongside.
    p_reach = [track for row in pfets for track in plan.reach[row]]
    p_edge = max(clearance(frames[row]) for row in pfets)
    well_inner = Box(snap(min(p_reach) * pitch - p_edge), taps["well"][1],
                     snap((len(positions) - 1) * slice_pitch + max(p_reach) * pitch + p_edge), taps["north"][0])
    well_ring = top.place(rings.tap_ring(f"{cell}_well", well_inner, "ntap", bars=[taps["ntap"]], bare=("south",)), 0, 0)
    well_top = snap(taps["north"][1] + rule("nwell.enclose_ntap"))

    # second guard ring bar over the channel, so that the top region stays within latch-up reach of a p-tap
    top_bar = snap(buses[order[-1]] + bus / 2 + rule("met1.space"))
    resistor_psdm = rule("implant.enclose_diff") + rule("implant.space") - rule("resistor.implant_enclose") + rule("resistor.psdm_enclose")
    base = snap(max(top_bar + tap + max(rule("nwell.space_ptap") + rule("nwell.enclose_ntap"), rule("licon.poly_pdiff_space"),
                                        rule("poly.resistor_space") - rule("resistor.implant_enclose"), resistor_psdm, rule("met1.space")),
                    well_top + rule("nwell.space") + rule("nwell.enclose_ntap")))

    # control block over the channel
    columns = [Column(f"b{bit}", f"b{bit}n", sizing["control_p"], sizing["control_n"]) for bit in bits]
    columns.append(Column("vb", None, sizing["replica_p"], sizing["replica_n"]))
    x_start = snap(inner_x0 + rule("nwell.space_ptap") + rule("nwell.enclose_ntap") + tap
                   + max(clearance(MosFrame(column.pfet.width, column.pfet.length)) for column in columns))

    def place_column(column, x, options):
        while x_start + x < inner_x1:
            for picks in options:
                if all(channel.free(snap(x_start + x + track * pitch), buses[net], base) for net, track in picks.items()):
                    return snap(x), picks
            x = snap(x + SEARCH_STEP)
        raise LayoutError(f"no room in the channel for the {column.net} column")

    control = control_block(f"{cell}_control", columns, place_column)
    control_at = top.place(control, x_start, base)
    for net, x, y in control.facts["stubs"]:
        drop(top, channel, x_start + x, base, buses[net])
        channel.add(x_start + x, base, base + y)
    control_box = control_at.box(control.bbox())

    # capacitor beside the control block, resistors beside it; the guard ring makes room for them if need be
    group, parts = resistor_group(sizing, cell)
    box = group.bbox()
    n_frame = control.facts["n_frames"][0]
    roof = snap(max(base + control.facts["n_y"] + tap_above(n_frame, joined=True),
                    max(control_box.y1, base + box.height) + rule("poly.resistor_space")))
    decap_at, bulks, ties = place_decap(top, sizing, cell, control_box, inner_x1 - box.width, base, buses, channel,
                                        snap(top_bar + tap / 2), roof)
    decap_box = decap_at.box(decap_at.block.bbox())
    group_at = top.place(group, snap(decap_box.x1 + rule("poly.resistor_space") - box.x0), snap(base - box.y0))
    group_box = group_at.box(box)
    poly = group_box.x1 - rule("resistor.implant_enclose")
    inner_x1 = snap(max(inner_x1, poly + rule("poly.resistor_space"),
                        poly + rule("resistor.psdm_enclose") + rule("implant.space") + rule("implant.enclose_diff")))
    for net in order:
        top.rect("met1", Box(inner_x0 + rule("met1.space"), buses[net] - bus / 2, inner_x1 - rule("met1.space"), buses[net] + bus / 2))

    # guard ring round everything
    north = guard_north(roof, decap_box)
    guard_inner = Box(inner_x0, taps["south"][1], inner_x1, north)
    guard = top.place(rings.tap_ring(f"{cell}_guard", guard_inner, "ptap", bars=[taps["ptap"], (top_bar, snap(top_bar + tap))]), 0, 0)
    for nfet in control.facts["nfets"]:
        rail_box = control_at.box(nfet.port("a").box)
        if rail_box.y1 < north:
            top.rect("met1", Box(rail_box.x0, rail_box.y1, rail_box.x1, north))
    for x in ties:
        for box in bulks:
            via1(top, x, box.cy)
        via1(top, x, north + tap / 2)
        vertical(top, x, bulks[0].cy, north + tap / 2)

    # resistors: vss east to the guard ring, in straight up from its rail
    east = guard.port("east").box
    for head in parts["vss"]:
        box = group_at.box(head)
        top.rect("met1", Box(box.x1, box.y0, east.cx, box.y1))
    feed = group_at.box(parts["in"])
    in_rail = max(joined["in"], key=lambda box: box.cy)
    x = channel.slide(snap(feed.x0 + line_width()), snap(feed.x1 - line_width()), in_rail.cy, feed.cy)
    if x is None:
        raise LayoutError("no room in the channel for the feedback resistor's in line")
    for y in (in_rail.cy, feed.cy):
        via1(top, x, y)
    vertical(top, x, in_rail.cy, feed.cy)
    channel.add(x, in_rail.cy, feed.cy)

    # out up the last gap, along just under the top region and up to the resistors' bar
    bar = group_at.box(parts["out"])
    stack = via_stack(top, "met1", "met4", bar.cx, snap(bar.y0 + OUT_WIDTH), along="y")
    half = OUT_WIDTH / 2
    turn = snap(base - OUT_WIDTH)
    top.rect("met4", Box(gaps[-1] - half, out_bus.y0, gaps[-1] + half, turn + half))
    top.rect("met4", Box(min(gaps[-1], bar.cx) - half, turn - half, max(gaps[-1], bar.cx) + half, turn + half))
    top.rect("met4", Box(bar.cx - half, turn - half, bar.cx + half, stack["met4"].y1))

    supplies(top, well_ring, guard, control_at, {"vdd": group_at.box(parts["vdd"])}, channel)

    # signal ports
    middle = snap((inner_x0 + inner_x1) / 2)
    label(top, "met3", "in", Box(middle - LABEL_LENGTH / 2, in_bus.y0, middle + LABEL_LENGTH / 2, in_bus.y1))
    label(top, "met4", "out", Box(middle - LABEL_LENGTH / 2, out_bus.y0, middle + LABEL_LENGTH / 2, out_bus.y1))
    for bit in bits:
        net = f"b{bit}"
        label(top, "met1", net, Box(middle - LABEL_LENGTH / 2, buses[net] - bus / 2, middle + LABEL_LENGTH / 2, buses[net] + bus / 2))

    library = gdstk.Library(cell, unit=1e-6, precision=1e-9)
    for block in top.cells().values():
        library.add(block.cell)
    return library


def write(spec, sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    build(spec, sizing).write_gds(path)
    return path
