import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import gdstk

from .. import netlist
from . import devices, resistors, rings
from .devices import MosFrame, kind_of
from .geometry import Block, Box, LayoutError, label, rule, snap, via1, via_stack

# SLICE ROWS
# bottom to top: device, net a, net b, gate net, and the net that rises where the floorplan fixes it.
# The first row drops vss onto the guard ring and the last raises vdd into the n-well ring.
ROWS = (
    ("unit_n", "vss", "out", "g", "b"),
    ("switch_in_n", "in", "g", "en", None),
    ("switch_vb_n", "vb", "g", "enb", None),
    ("switch_vb_p", "vb", "g", "en", None),
    ("switch_in_p", "in", "g", "enb", None),
    ("unit_p", "vdd", "out", "g", "a"),
)
LINES = ("g", "en", "enb", "out", "in", "vb")
SHARED = ("in", "out", "vb")  # channel buses under the control buses, bottom up
DECAP_ROWS = (1, 2, 4, 8)  # tried in turn until the capacitor fits beside the control block
SEARCH_STEP = 0.04  # um, when sliding a line or a block along the channel
STACK_PITCH = 3.0  # um between supply stacks on a rail
TIE_COUNT = 8  # bulk ties of the capacitor to the guard ring
LABEL_LENGTH = 2.0  # um


def line_width():
    return snap(rule("via.size") + 2 * rule("met2.enclose_via"))


def line_end():
    return snap(rule("via.size") / 2 + rule("met2.enclose_via_end"))


def bus_height():
    return snap(rule("via.size") + 2 * rule("met1.enclose_via"))


def vertical(block, x, y0, y1):
    half = line_width() / 2
    return block.rect("met2", Box(x - half, min(y0, y1) - line_end(), x + half, max(y0, y1) + line_end()))


def rising(device, up):
    """Diffusion indices whose strips rise in devices.mosfet."""
    return {index for index in range(1, device.fingers + 2) if ("a" if (index - 1) % 2 == 0 else "b") == up}


def clearance(frame):
    """How far a tap ring keeps from the side of a row of this frame."""
    return snap(max(frame.outer + rule("diff.space"), frame.pad_width / 2 + rule("met1.space"),
                    rule("mcon.size") / 2 + rule("li.space")))


def gap_tracks(frame):
    """Empty tracks between two devices side by side."""
    return math.ceil((rule("diff.space") + 2 * frame.outer) / frame.pitch - 1e-9)


# SLICE PLAN

@dataclass(frozen=True)
class SlicePlan:
    pitch: float
    span: int  # the last track
    offsets: dict
    reach: dict
    ups: dict
    tracks: dict


def plan_slice(sizing):
    """Device offsets, rising nets and line tracks of the unit slice.

    Every device has a row to itself with rails over the whole slice, so a line may land on a rail at any
    track; a gate pad needs a track clear of rising strips. The pfets keep a margin at each side for the
    n-well ring of the end slices.
    """
    names = [row[0] for row in ROWS]
    parts = {name: sizing[name] for name in names}
    frames = {name: MosFrame(part.width, part.length) for name, part in parts.items()}
    pitches = {frame.pitch for frame in frames.values()}
    if len(pitches) != 1:
        raise LayoutError("the slice's transistors must share one gate pitch")
    pitch = pitches.pop()
    if line_width() + rule("met2.space") > pitch + 1e-9:
        raise LayoutError(f"met2 lines do not fit on a {pitch} um track pitch")
    gates = {name: part.fingers + 2 for name, part in parts.items()}
    margin = math.ceil((rings.tap_width() + rule("nwell.enclose_ntap") + rule("nwell.space_ptap")) / pitch - 1e-9)
    pfets = [name for name in names if kind_of(parts[name]) == "pfet"]
    nfets = [name for name in names if name not in pfets]
    span = max(max(gates[name] for name in nfets), max(gates[name] for name in pfets) + 2 * margin)
    offsets, reach = {}, {}
    for name in nfets:
        offsets[name], reach[name] = 0, (0, span)
    for name in pfets:
        offsets[name] = margin + (span - 2 * margin - gates[name]) // 2
        reach[name] = (margin, span - margin)

    def cost(net, track):
        """Gate bar drawn beyond the ends of the devices that this line drives."""
        return sum(max(0, offsets[name] - track, track - offsets[name] - gates[name])
                   for name, _, _, gate, _ in ROWS if gate == net)

    best = None
    for ups in product(*[("a", "b") if fixed is None else (fixed,) for *_, fixed in ROWS]):
        up = dict(zip(names, ups))
        allowed = {}
        for net in LINES:
            tracks = set(range(span + 1))
            for name, a, b, gate, _ in ROWS:
                if net in (a, b, gate):
                    tracks &= set(range(reach[name][0], reach[name][1] + 1))
                if net == gate:
                    tracks -= {offsets[name] + index for index in rising(parts[name], up[name])}
            allowed[net] = tracks
        chosen = assign(allowed, cost)
        if chosen:
            total = sum(cost(net, track) for net, track in chosen.items())
            if best is None or total < best[0]:
                best = (total, up, chosen)
    if best is None:
        raise LayoutError("no track plan connects the unit slice")
    return SlicePlan(pitch, span, offsets, reach, best[1], best[2])


def assign(allowed, cost):
    order = sorted(allowed, key=lambda net: (len(allowed[net]), LINES.index(net)))
    chosen = {}

    def walk(index):
        if index == len(order):
            return True
        net = order[index]
        for track in sorted(allowed[net] - set(chosen.values()), key=lambda track: (cost(net, track), track)):
            chosen[net] = track
            if walk(index + 1):
                return True
            del chosen[net]
        return False

    return dict(chosen) if walk(0) else None


# ROW STACKING

def row_pitch(lower, upper):
    """From the diffusion bottom of one row to that of the row above."""
    licon = rule("licon.size")
    return snap(max(lower.top_rail[1] + rule("met1.space") - upper.bottom_rail[0],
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


# UNIT SLICE

def draw_slice(name, sizing, plan, rows_y, buses):
    """The six devices and their six lines; lines of the shared nets end on their channel bus."""
    block = Block(name)
    placed = {}
    for row, a, b, gate, _ in ROWS:
        offset = plan.offsets[row]
        low, high = plan.reach[row]
        device = devices.mosfet(sizing[row], plan.ups[row], pads=(plan.tracks[gate] - offset,),
                                reach=(low - offset, high - offset), name=f"{name}_{row}")
        placed[row] = block.place(device, offset * plan.pitch, rows_y[row])
    bottom = placed[ROWS[0][0]].port("a").box.cy
    top = placed[ROWS[-1][0]].port("a").box.cy
    ends = {}
    for net in LINES:
        x = snap(plan.tracks[net] * plan.pitch)
        points = []
        for row, a, b, gate, _ in ROWS:
            if net in (a, b):
                points.append(placed[row].port("a" if net == a else "b").box.cy)
            if net == gate:
                points.append(placed[row].port(f"gate@{plan.tracks[net] - plan.offsets[row]}").box.cy)
        if net in buses:
            points.append(buses[net])
        for y in points:
            via1(block, x, y)
        ends[net] = (x, min(points + [bottom]), max(points + [top]))
        vertical(block, x, ends[net][1], ends[net][2])
    block.facts.update(lines=ends, rows=placed)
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


# CHANNEL

class Channel:
    """Met2 drawn so far, to find room for more."""

    def __init__(self):
        self.taken = []

    @staticmethod
    def reach(x, y0, y1, pad=False):
        """The met2 of a line from y0 to y1, or with pad, of a stack's landing pad."""
        half = line_width() / 2
        if pad:
            half = snap(max(half, rule("via2.size") / 2 + rule("met2.enclose_via2_end")))
        end = max(line_end(), half) if pad else line_end()
        return Box(x - half, min(y0, y1) - end, x + half, max(y0, y1) + end)

    def add(self, x, y0, y1, pad=False):
        self.taken.append(self.reach(x, y0, y1, pad))

    def free(self, x, y0, y1, pad=False):
        mine = self.reach(x, y0, y1, pad).grow(rule("met2.space") - 1e-6)
        return not any(mine.overlaps(other) for other in self.taken)

    def slide(self, x, stop, y0, y1, pad=False):
        """The first x from x to stop where a line or pad fits, or None."""
        while x <= stop:
            if self.free(x, y0, y1, pad):
                return snap(x)
            x = snap(x + SEARCH_STEP)
        return None


def drop(top, channel, x, y, bus):
    """A met2 line from y down to a channel bus, with its via there."""
    vertical(top, x, y, bus)
    via1(top, x, bus)
    channel.add(x, y, bus)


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


def place_decap(top, sizing, cell, left, right, base, buses, channel):
    """The MOS capacitor in as few rows as fit between left and right."""
    for rows in DECAP_ROWS:
        if sizing.decap.fingers % rows == 0:
            decap = devices.mos_capacitor(sizing.decap, rows, name=f"{cell}_decap")
            box = decap.bbox()
            if left.x1 + rule("nwell.space_ndiff") + box.width < right:
                break
    else:
        raise LayoutError("the MOS capacitor does not fit beside the control block")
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


def resistor_group(sizing, cell):
    """Rf lying under the load sections. East heads all on out, dummies too; west heads on in, vdd and vss."""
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
    space = rule("met1.space")

    # east heads on a bar in each array, the two bars joined across the gap
    bars = []
    for placement, block in ((low_at, lower), (high_at, upper)):
        east = [placement.port(f"top{index}").box for index in range(block.facts["stripes"])]
        bars.append(group.rect("met1", Box(east[0].x1 - metal, min(box.y0 for box in east), east[0].x1, max(box.y1 for box in east))))
    middle = snap((bars[0].y1 + bars[1].y0) / 2)
    group.rect("met1", Box(min(bar.x0 for bar in bars), middle - metal / 2, max(bar.x1 for bar in bars), middle + metal / 2))
    for bar in bars:
        group.rect("met1", Box(bar.x0, min(bar.y1, middle), bar.x1, max(bar.y0, middle)))
    bar = bars[0]

    # dummies: west head over to the east head on met2
    for placement, block in ((low_at, lower), (high_at, upper)):
        for index in block.facts["dummies"]:
            west, head = placement.port(f"bottom{index}").box, placement.port(f"top{index}").box
            via1(group, west.cx, west.cy)
            via1(group, head.cx, head.cy)
            group.rect("met2", Box(west.cx, west.cy - line_width() / 2, head.cx, west.cy + line_width() / 2))

    # west heads of each net on a bar; the vss bar runs on past the dummy to the guard ring
    def heads(placement, first, count):
        return [placement.port(f"bottom{first + index}").box for index in range(count)]

    def west_bar(boxes, x0):
        return group.rect("met1", Box(x0, min(box.y0 for box in boxes), x0 + metal, max(box.y1 for box in boxes)))

    ins = heads(low_at, 1, feedback.sections)
    pulls_up = heads(high_at, 1, up.sections)
    pulls_down = heads(high_at, 1 + up.sections, down.sections)
    edge = min(box.x0 for box in ins + pulls_up + pulls_down)
    feed = west_bar(ins, edge)
    supply = west_bar(pulls_up, edge)
    ground = west_bar(pulls_down, snap(edge - space - metal))
    for box in pulls_down:
        group.rect("met1", Box(ground.x0, box.y0, box.x0 + metal, box.y1))

    return group, {"feed": feed, "bar": bar, "ground": ground, "supply": supply}


def place_resistors(top, group, parts, left, right, base, buses, channel):
    """The resistor group right of left, slid until its in and out lines find room in the channel."""
    box = group.bbox()
    feed, bar, metal = parts["feed"], parts["bar"], parts["bar"].width
    x = snap(left.x1 + rule("poly.resistor_space") - box.x0)
    y = snap(base - box.y0)
    in_x, out_x = snap(feed.cx), snap(bar.cx)
    while not (channel.free(x + in_x, buses["in"], y + feed.y0) and channel.free(x + out_x, buses["out"], y + bar.y0)):
        x = snap(x + SEARCH_STEP)
        if x + box.x1 > right - rule("poly.resistor_space"):
            raise LayoutError("no room in the channel for the resistors")
    at = top.place(group, x, y)
    for spot, start, net in ((in_x, feed.y0 + metal / 2, "in"), (out_x, bar.y0 + metal / 2, "out")):
        via1(top, x + spot, y + start)
        drop(top, channel, x + spot, y + start, buses[net])
    return {"box": at.box(box), "ground": at.box(parts["ground"]), "supply": at.box(parts["supply"])}


def supplies(top, well_ring, guard, control_at, supply, channel):
    """vdd and vss rails on met3 over the well ring's north side and the guard ring's south side, with stacks
    wherever the met2 lines leave room, and vdd branches up to the control block and the pull-up sections."""
    width = snap(rule("via2.size") + 2 * rule("met3.enclose_via2"))
    rails = {}
    for net, ring in (("vdd", well_ring.port("north").box), ("vss", guard.port("south").box)):
        rail = top.rect("met3", Box(ring.x0, ring.cy - width, ring.x1, ring.cy + width))
        x, stacks = ring.x0 + STACK_PITCH / 2, 0
        while True:
            x = channel.slide(x, ring.x1 - STACK_PITCH / 2, ring.cy, ring.cy, pad=True)
            if x is None:
                break
            via_stack(top, "met1", "met3", x, ring.cy, along={"met1": "x", "met2": "y", "met3": "x"})
            channel.add(x, ring.cy, ring.cy, pad=True)
            stacks += 1
            x += STACK_PITCH
        if not stacks:
            raise LayoutError(f"no stack reaches the {net} rail")
        label(top, "met3", net, Box(rail.cx - LABEL_LENGTH / 2, rail.y0, rail.cx + LABEL_LENGTH / 2, rail.y1))
        rails[net] = rail

    ring = control_at.box(control_at.block.facts["ring"].port("south").box)
    x = channel.slide(ring.x0 + line_width(), ring.x1 - line_width(), ring.cy, ring.cy, pad=True)
    if x is None:
        raise LayoutError("no room for a vdd stack on the control block's n-well ring")
    for x, y, along in ((x, ring.cy, "x"), (supply.cx, supply.cy, "y")):
        via_stack(top, "met1", "met3", x, y, along={"met1": along, "met2": "y", "met3": "y"})
        top.rect("met3", Box(x - width / 2, rails["vdd"].y0, x + width / 2, y))


# AMPLIFIER

def build(spec, sizing):
    cell = spec.cell
    plan = plan_slice(sizing)
    pitch = plan.pitch
    frames = {row: MosFrame(sizing[row].width, sizing[row].length) for row, *_ in ROWS}
    pfets = [row for row, *_ in ROWS if kind_of(sizing[row]) == "pfet"]
    nfets = [row for row, *_ in ROWS if row not in pfets]
    tap = rings.tap_width()
    bits = range(1, spec.codes)
    controls = [name for bit in bits for name in (f"b{bit}", f"b{bit}n")]
    top = Block(cell)

    # rows, bottom up
    rows_y = {nfets[0]: 0.0}
    for lower, upper in zip(nfets, nfets[1:]):
        rows_y[upper] = snap(rows_y[lower] + row_pitch(frames[lower], frames[upper]))
    guard_south = snap(tap_below(frames[nfets[0]], joined=True))
    last = frames[nfets[-1]]
    bar_y = snap(rows_y[nfets[-1]] + tap_above(last, joined=False))
    well_y = snap(max(bar_y + tap + rule("nwell.space_ptap"), rows_y[nfets[-1]] + last.width + rule("nwell.space_ndiff")))
    ring_south = snap(well_y + rule("nwell.enclose_ntap"))
    rows_y[pfets[0]] = snap(ring_south + tap - tap_below(frames[pfets[0]], joined=False))
    for lower, upper in zip(pfets, pfets[1:]):
        rows_y[upper] = snap(rows_y[lower] + row_pitch(frames[lower], frames[upper]))
    ring_north = snap(rows_y[pfets[-1]] + tap_above(frames[pfets[-1]], joined=True))
    well_top = snap(ring_north + tap + rule("nwell.enclose_ntap"))

    # channel buses, bottom up
    bus = bus_height()
    order = [*SHARED, *controls]
    first_bus = snap(ring_north + tap + rule("met1.space") + bus / 2)
    buses = {net: snap(first_bus + index * (bus + rule("met1.space"))) for index, net in enumerate(order)}

    # slices in common-centroid order
    slice_pitch = snap(plan.span * pitch + 2 * frames[nfets[0]].outer + rule("diff.space"))
    unit = draw_slice(f"{cell}_unit", sizing, plan, rows_y, {net: buses[net] for net in SHARED})
    positions = centroid_order(spec.slice_units)
    routes = {index: (en, enb) for index, _, en, enb in netlist.slices(spec)}
    slices = [top.place(unit, place * slice_pitch, 0) for place in range(len(positions))]
    edge = clearance(frames[nfets[0]])
    inner_x0 = snap(-edge)
    inner_x1 = snap((len(positions) - 1) * slice_pitch + plan.span * pitch + edge)
    channel = Channel()
    for placement, index in zip(slices, positions):
        lines = placement.fact("lines")
        for x, low, high in lines.values():
            channel.add(placement.dx + x, low, high)
        for net, target in zip(("en", "enb"), routes[index]):
            x, _, high = lines[net]
            if target in buses:
                drop(top, channel, snap(placement.dx + x), high, buses[target])
            else:
                row = pfets[-1] if target == "vdd" else nfets[0]
                via1(top, snap(placement.dx + x), placement.fact("rows")[row].port("a").box.cy)
    for net in order:
        top.rect("met1", Box(inner_x0 + rule("met1.space"), buses[net] - bus / 2, inner_x1 - rule("met1.space"), buses[net] + bus / 2))

    # nsdm over each nfet row, across the gaps between slices
    for row in nfets:
        device = unit.facts["rows"][row]
        diffusion = device.box(device.block.facts["diffusion"])
        top.rect("nsdm", slices[0].box(diffusion).hull(slices[-1].box(diffusion)).grow(rule("implant.enclose_diff")))

    # n-well ring of the slices, on the unit pfets' vdd rails
    p_reach = [track for row in pfets for track in plan.reach[row]]
    p_edge = clearance(frames[pfets[0]])
    well_inner = Box(snap(min(p_reach) * pitch - p_edge), snap(ring_south + tap),
                     snap((len(positions) - 1) * slice_pitch + max(p_reach) * pitch + p_edge), ring_north)
    well_ring = top.place(rings.tap_ring(f"{cell}_well", well_inner, "ntap"), 0, 0)
    rail = unit.facts["rows"][pfets[-1]].port("a").box
    if ring_north > rail.y1:
        top.rect("met1", Box(well_inner.x0, rail.y1, well_inner.x1, ring_north))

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

    # capacitor and resistors beside it
    group, parts = resistor_group(sizing, cell)
    room = snap(inner_x1 - group.bbox().width - rule("poly.resistor_space"))
    decap_at, bulks, ties = place_decap(top, sizing, cell, control_box, room, base, buses, channel)
    decap_box = decap_at.box(decap_at.block.bbox())
    resistor = place_resistors(top, group, parts, decap_box, inner_x1, base, buses, channel)

    # guard ring round everything
    n_frame = control.facts["n_frames"][0]
    north = snap(max(base + control.facts["n_y"] + tap_above(n_frame, joined=True),
                     max(control_box.y1, decap_box.y1, resistor["box"].y1) + rule("poly.resistor_space")))
    guard_inner = Box(inner_x0, guard_south, inner_x1, north)
    bars = [(bar_y, snap(bar_y + tap)), (top_bar, snap(top_bar + tap))]
    guard = top.place(rings.tap_ring(f"{cell}_guard", guard_inner, "ptap", bars=bars), 0, 0)
    rail = unit.facts["rows"][nfets[0]].port("a").box
    if guard_south < rail.y0:
        top.rect("met1", Box(inner_x0, guard_south, inner_x1, rail.y0))
    for nfet in control.facts["nfets"]:
        rail = control_at.box(nfet.port("a").box)
        if rail.y1 < north:
            top.rect("met1", Box(rail.x0, rail.y1, rail.x1, north))
    for x in ties:
        for box in bulks:
            via1(top, x, box.cy)
        via1(top, x, north + tap / 2)
        vertical(top, x, bulks[0].cy, north + tap / 2)
    ground = resistor["ground"]
    top.rect("met1", Box(ground.x0, ground.y1, ground.x1, north))

    supplies(top, well_ring, guard, control_at, resistor["supply"], channel)

    # signal ports on the channel buses
    middle = snap((inner_x0 + inner_x1) / 2)
    for net in ("in", "out", *(f"b{bit}" for bit in bits)):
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
