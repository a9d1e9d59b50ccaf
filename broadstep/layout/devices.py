import math

from .. import pdk
from ..sizing import SOURCE_DRAIN_UM
from . import rings
from .geometry import Block, Box, LayoutError, ceil_grid, cut_row, hull, rule, snap


def kind_of(device):
    if device.model == pdk.NFET:
        return "nfet"
    if device.model == pdk.PFET:
        return "pfet"
    raise LayoutError(f"no drawing for {device.model}")


def implant_of(kind):
    return "nsdm" if kind == "nfet" else "psdm"


def tag(value):
    return f"{value:g}".replace(".", "p")


class MosFrame:
    """Coordinates shared by the transistor and the MOS capacitor: diffusion j is centred on x = j * pitch.

    With both, the gate has a second bar below the diffusion, the mirror image of the one above, and the
    bottom rail moves down past it.
    """

    def __init__(self, width, length, both=False):
        self.width = width
        self.length = length
        self.source_drain = SOURCE_DRAIN_UM
        if length < rule("poly.width") - 1e-9:
            raise LayoutError(f"a gate {length} um long is below the poly width rule")
        least = rule("licon.size") + 2 * rule("licon.gate_space")
        if self.source_drain + 1e-9 < least:
            raise LayoutError(f"source and drain of {self.source_drain} um leave no room for a contact ({least} um)")
        self.pitch = snap(length + self.source_drain)
        self.outer = snap(rule("licon.size") / 2 + rule("licon.diff_enclose_end"))
        licon, space = rule("licon.size"), rule("licon.space")
        self.licons = cut_row(rule("licon.diff_enclose"), width - rule("licon.diff_enclose"), licon, space)
        if not self.licons:
            raise LayoutError(f"a finger {width} um wide takes no contact")
        end = rule("li.enclose_licon_end")
        self.strip = (snap(self.licons[0] - licon / 2 - end), snap(self.licons[-1] + licon / 2 + end))

        # gate side, above the diffusion
        self.bar_licon = snap(max(self.strip[1] + rule("li.space"), width + rule("licon.poly_pdiff_space"),
                                  width + rule("npc.gate_space") + rule("npc.enclose_licon")))
        self.bar_centre = snap(self.bar_licon + licon / 2)
        self.pad_width = snap(max(rule("mcon.size") + 2 * rule("met1.enclose_mcon_end"), rule("via.size") + 2 * rule("met1.enclose_via_end")))
        self.pad_height = snap(max(rule("mcon.size") + 2 * rule("met1.enclose_mcon"), rule("via.size") + 2 * rule("met1.enclose_via")))
        self.pad = (snap(self.bar_centre - self.pad_height / 2), snap(self.bar_centre + self.pad_height / 2))
        self.rail_height = snap(rule("via.size") + 2 * rule("met1.enclose_via"))
        self.top_rail = (snap(self.pad[1] + rule("met1.space")), snap(self.pad[1] + rule("met1.space") + self.rail_height))

        # mcons on each strip, kept clear of the gate pads
        mcon = rule("mcon.size")
        self.mcon_stop = snap(self.pad[0] - rule("met1.space") - rule("met1.enclose_mcon_end"))
        self.mcon_start = snap(width - self.mcon_stop) if both else self.strip[0]
        self.mcons = cut_row(self.mcon_start, self.mcon_stop, mcon, rule("mcon.space"))
        self.strip_metal = (snap(self.mcons[0] - mcon / 2 - rule("met1.enclose_mcon_end")),
                            snap(self.mcons[-1] + mcon / 2 + rule("met1.enclose_mcon_end")))

        # dummy gate contacts below the diffusion, on the second gate bar's row when there is one
        if both:
            self.low_bar_licon = snap(width - self.bar_licon - licon)
            self.low_pad = (snap(width - self.pad[1]), snap(width - self.pad[0]))
            self.dummy_licon = self.low_bar_licon
            self.bottom_rail = (snap(width - self.top_rail[1]), snap(width - self.top_rail[0]))
        else:
            self.dummy_licon = snap(min(self.strip[0] - rule("li.space"), -rule("licon.poly_pdiff_space"),
                                        -rule("npc.gate_space") - rule("npc.enclose_licon")) - licon)
            rail_top = snap(self.strip_metal[0] - rule("met1.space"))
            self.bottom_rail = (snap(rail_top - self.rail_height), rail_top)

        # reach of every layer, for spacing rows of devices
        self.npc_top = snap(self.bar_licon + licon + rule("npc.enclose_licon"))
        self.npc_bottom = snap(self.dummy_licon - rule("npc.enclose_licon"))
        self.poly_top = snap(self.bar_licon + licon + rule("licon.poly_enclose"))
        self.poly_bottom = snap(self.dummy_licon - rule("licon.poly_enclose_end"))

    def centre(self, index):
        return snap(index * self.pitch)

    def gate(self, index):
        return snap((index + 0.5) * self.pitch)

    def diffusion(self, gates):
        return Box(-self.outer, 0, self.centre(gates) + self.outer, self.width)


def draw_strip(block, frame, x, low_metal, high_metal, licons=None, li_low=None):
    """A contacted source or drain strip. licons narrows the contacts, and the li1 and metal with them, to part of
    the finger; li_low carries the li1 alone further down. A metal end left as None stops at the last mcon."""
    licon, mcon = rule("licon.size"), rule("mcon.size")
    licons = frame.licons if licons is None else licons
    end = rule("li.enclose_licon_end")
    low, high = snap(licons[0] - licon / 2 - end), snap(licons[-1] + licon / 2 + end)
    for y in licons:
        block.rect("licon", Box.around(x, y, licon, licon))
    block.rect("li1", Box(x - licon / 2, low if li_low is None else min(li_low, low), x + licon / 2, high))
    # at a split end the metal stays within the li1, clear of the other net's strap
    reach = mcon / 2 + rule("met1.enclose_mcon_end")
    start = frame.mcon_start if licons[0] == frame.licons[0] else max(frame.mcon_start, low + rule("met1.enclose_mcon_end"))
    stop = frame.mcon_stop if licons[-1] == frame.licons[-1] else min(high - rule("met1.enclose_mcon_end"), frame.mcon_stop)
    mcons = cut_row(start, stop, mcon, rule("mcon.space"))
    for y in mcons:
        block.rect("mcon", Box.around(x, y, mcon, mcon))
    half = mcon / 2 + rule("met1.enclose_mcon")
    bottom = mcons[0] - reach if low_metal is None else low_metal
    top = mcons[-1] + reach if high_metal is None else high_metal
    block.rect("met1", Box(x - half, bottom, x + half, top))


def draw_gate_bar(block, frame, xs, reach=None, low=False):
    """Poly contacts at xs on a poly bar over them; the li bar also reaches the x range reach for gate pads.
    low draws the second bar, below the diffusion."""
    licon, mcon = rule("licon.size"), rule("mcon.size")
    y0 = frame.low_bar_licon if low else frame.bar_licon
    y1 = y0 + licon
    for x in xs:
        block.rect("licon", Box(x - licon / 2, y0, x + licon / 2, y1))
    contacts = Box(xs[0] - licon / 2, y0, xs[-1] + licon / 2, y1)
    block.rect("poly", contacts.grow(rule("licon.poly_enclose_end"), rule("licon.poly_enclose")))
    block.rect("npc", widen(contacts.grow(rule("npc.enclose_licon")), rule("npc.width")))
    bar = contacts.grow(rule("li.enclose_licon_end"), 0)
    if reach:
        bar = bar.hull(Box(reach[0] - mcon / 2, y0, reach[1] + mcon / 2, y1))
    return block.rect("li1", bar)


def widen(box, least):
    return box.grow(ceil_grid(max(0, least - box.width) / 2), ceil_grid(max(0, least - box.height) / 2))


def gate_pad(block, frame, x, low=False):
    mcon = rule("mcon.size")
    y0, y1 = frame.low_pad if low else frame.pad
    block.rect("mcon", Box.around(x, (y0 + y1) / 2, mcon, mcon))
    return block.rect("met1", Box(x - frame.pad_width / 2, y0, x + frame.pad_width / 2, y1))


# TRANSISTOR

def strip_indices(gates, both):
    """Diffusions that carry a contacted strip with metal: the dummies' outer sides too where the gate has two bars."""
    return range(0, gates + 1) if both else range(1, gates)


def strip_nets(fingers):
    """Net letter of each diffusion: a, b alternating from diffusion 1, each outer side on its neighbour's."""
    nets = ["a"] + ["a" if (index - 1) % 2 == 0 else "b" for index in range(1, fingers + 2)]
    return nets + [nets[-1]]


def contact_regions(frame, shares):
    """Licons of the falling and the rising strips, and the top of their li1."""
    licon, end = rule("licon.size"), rule("li.enclose_licon_end")
    count = len(frame.licons)
    down, up = shares or (1, 1)
    picked = {"down": frame.licons[:max(1, math.ceil(count * down - 1e-9))],
              "up": frame.licons[count - max(1, math.ceil(count * up - 1e-9)):]}
    return {side: (licons, snap(licons[-1] + licon / 2 + end)) for side, licons in picked.items()}


def mosfet(device, up="a", pads=(), reach=None, rails=None, shares=None, name=None, low_pads=None):
    """A multi-finger transistor with a shorted dummy at each end.

    Diffusion 0 and the last are the dummies' outer sides. Nets alternate a, b from diffusion 1; the strips
    of net up rise to the top rail over the gate bar, the others drop to the bottom rail. Gate pads sit at the
    diffusion indices in pads, beyond either end too, but never over a rising strip. Both rails run over the
    diffusion indices reach, (first, last), which defaults to the device itself; rails {"top": ..., "bottom": ...}
    sets each rail's own span instead.

    shares (down, up) contacts the falling strips over that lower share of the finger and the rising strips
    over that upper share, so that where the two nets face each other only one of them has li1 and metal. A strip
    shared with a dummy keeps its li1 down to the dummy's link.

    low_pads, where given, contacts every finger at both ends: a second gate bar runs below the diffusion, with
    pads at those diffusion indices over rising strips. The dummies' outer sides are then strips like the rest,
    with metal to their neighbour's rail, and each dummy's gate is contacted outward beside the second bar.
    """
    kind = kind_of(device)
    fingers = device.fingers
    both = low_pads is not None
    frame = MosFrame(device.width, device.length, both)
    gates = fingers + 2
    nets = strip_nets(fingers)
    if up not in ("a", "b"):
        raise LayoutError(f"up must be a or b, not {up!r}")
    strips = strip_indices(gates, both)
    rising = {index for index in strips if nets[index] == up}
    for index in pads:
        if index in rising:
            raise LayoutError(f"no gate pad fits over diffusion {index}, whose strip rises")
    for index in low_pads or ():
        if index not in rising or not 1 <= index <= gates - 1:
            raise LayoutError(f"no low gate pad fits over diffusion {index}, whose strip falls or lies outside")

    if not name:
        marks = [*pads, *(reach or ()), *(index for side in sorted(rails or {}) for index in rails[side]), *(shares or ())]
        name = f"{kind}_w{tag(device.width)}_l{tag(device.length)}_m{fingers}_{up}" + "".join(f"_{tag(mark)}".replace("-", "n") for mark in marks)
        name += "_low" + "".join(f"_{index}" for index in low_pads) if both else ""
    block = Block(name)
    licon = rule("licon.size")
    diffusion = block.rect("diff", frame.diffusion(gates))
    block.rect(implant_of(kind), diffusion.grow(rule("implant.enclose_diff")))

    # gates
    endcap = rule("poly.endcap")
    for index in range(gates):
        x = frame.gate(index)
        if index in (0, gates - 1):
            block.rect("poly", Box(x - device.length / 2, frame.dummy_licon, x + device.length / 2, device.width + endcap))
        else:
            block.rect("poly", Box(x - device.length / 2, frame.low_bar_licon if both else -endcap, x + device.length / 2, frame.bar_licon))
    real = [frame.gate(index) for index in range(1, gates - 1)]
    spots = sorted({*real, *(frame.centre(index) for index in pads)})
    bar = draw_gate_bar(block, frame, real, (spots[0], spots[-1]))
    block.add_port("gate", "li1", bar)
    if both:
        spots = sorted({*real, *(frame.centre(index) for index in low_pads)})
        block.add_port("gate", "li1", draw_gate_bar(block, frame, real, (spots[0], spots[-1]), low=True))

    # rails
    first, last = reach or (0, gates)
    spans = {"top": (min(first, 0), max(last, gates)), "bottom": (min(first, 0), max(last, gates))}
    spans.update(rails or {})
    top = Box(frame.centre(spans["top"][0]) - frame.pad_width / 2, frame.top_rail[0],
              frame.centre(spans["top"][1]) + frame.pad_width / 2, frame.top_rail[1])
    bottom = Box(frame.centre(spans["bottom"][0]) - frame.pad_width / 2, frame.bottom_rail[0],
                 frame.centre(spans["bottom"][1]) + frame.pad_width / 2, frame.bottom_rail[1])
    for index in strips:
        box = top if index in rising else bottom
        if not box.x0 < frame.centre(index) < box.x1:
            raise LayoutError(f"diffusion {index} lies beyond its rail")

    # source and drain strips
    regions = contact_regions(frame, shares)
    ends = {0, gates} if both else {1, gates - 1}
    link = snap(frame.dummy_licon - rule("li.enclose_licon_end")) if both else frame.strip[0]
    for index in strips:
        x = frame.centre(index)
        side = "up" if index in rising else "down"
        licons, _ = regions[side]
        li_low = link if index in ends else None
        if side == "up":
            draw_strip(block, frame, x, None, top.y1, licons, li_low)
        else:
            draw_strip(block, frame, x, bottom.y0, None, licons, li_low)
    block.rect("met1", top)
    block.rect("met1", bottom)
    down = "b" if up == "a" else "a"
    block.add_port(up, "met1", top)
    block.add_port(down, "met1", bottom)

    if both:
        draw_flags(block, frame, gates)
    else:
        draw_dummy_links(block, frame, gates, regions, rising)

    for index in pads:
        block.add_port(f"gate@{index}", "met1", gate_pad(block, frame, frame.centre(index)))
    for index in low_pads or ():
        block.add_port(f"low@{index}", "met1", gate_pad(block, frame, frame.centre(index), low=True))

    block.facts.update(diffusion=diffusion)
    return block


def draw_flags(block, frame, gates):
    """Each dummy's gate on a contact held outward of its finger, clear of the second bar's li1 and poly; the
    outer strip's li1 comes down to it."""
    licon, mcon = rule("licon.size"), rule("mcon.size")
    y0 = frame.dummy_licon
    inner = snap(frame.centre(1) - mcon / 2 - rule("li.space"))
    contacts = [Box(inner - licon, y0, inner, y0 + licon)]
    far = snap(frame.centre(gates) - inner)
    contacts.append(Box(far, y0, far + licon, y0 + licon))
    for contact in contacts:
        block.rect("licon", contact)
        block.rect("poly", contact.grow(rule("licon.poly_enclose"), rule("licon.poly_enclose_end")))
        block.rect("li1", contact.grow(0, rule("li.enclose_licon_end")))
    # one npc over the whole row, since the gaps between the flags and the bar are below npc spacing
    row = hull(contacts).grow(rule("npc.enclose_licon"))
    block.rect("npc", widen(row, rule("npc.width")))


def draw_dummy_links(block, frame, gates, regions, rising):
    """Each dummy's gate and outer side tied to the shared strip by an li1 link below the diffusion."""
    licon = rule("licon.size")
    for outer, shared, gate in ((0, 1, 0), (gates, gates - 1, gates - 1)):
        x_outer, x_shared, x_gate = frame.centre(outer), frame.centre(shared), frame.gate(gate)
        licons, high = regions["up" if shared in rising else "down"]
        for y in licons:
            block.rect("licon", Box.around(x_outer, y, licon, licon))
        y0, y1 = frame.dummy_licon, frame.dummy_licon + licon
        block.rect("li1", Box(x_outer - licon / 2, y0, x_outer + licon / 2, high))
        block.rect("li1", Box(x_shared - licon / 2, y0, x_shared + licon / 2, frame.strip[0] + licon))
        block.rect("li1", Box(min(x_outer, x_shared) - licon / 2, y0, max(x_outer, x_shared) + licon / 2, y1))
        contact = block.rect("licon", Box(x_gate - licon / 2, y0, x_gate + licon / 2, y1))
        block.rect("poly", contact.grow(rule("licon.poly_enclose"), rule("licon.poly_enclose_end")))
        block.rect("npc", widen(contact.grow(rule("npc.enclose_licon")), rule("npc.width")))


# MOS CAPACITOR

def mos_capacitor(device, rows, taps=(), name=None):
    """Gate on port gate, every source and drain on port bulk. Rows come in pairs that share one bulk rail.

    A p+ tap strip on port bulk lies between pair k and the pair over it for every k in taps. facts holds the
    diffusion of every row and the y of every strip's contacts.
    """
    if kind_of(device) != "nfet":
        raise LayoutError("the MOS capacitor is drawn as an nfet")
    if device.fingers % rows or rows > 1 and rows % 2:
        raise LayoutError(f"{device.fingers} fingers do not split into {rows} rows in pairs")
    pairs = max(1, rows // 2)
    for place in taps:
        if place not in range(1, pairs):
            raise LayoutError(f"a capacitor of {rows} rows has no tap strip place {place}")
    per_row = device.fingers // rows
    frame = MosFrame(device.width, device.length)
    tap = rings.tap_width()
    marks = "".join(f"_t{place}" for place in sorted(taps))
    block = Block(name or f"moscap_w{tag(device.width)}_l{tag(device.length)}_m{device.fingers}_r{rows}{marks}")
    npc_top = frame.bar_licon + rule("licon.size") + rule("npc.enclose_licon")
    height = snap(frame.pad[1] - frame.bottom_rail[0])
    gap = snap(max(rule("met1.space"), rule("npc.space") + 2 * max(0, npc_top - frame.pad[1])))
    pitch = snap(2 * height + gap)

    # tap strips between pairs, each moving the pairs under it down by extra
    edge = cap_tap_space(frame)
    turn = 2 * frame.bottom_rail[0]  # a turned row maps y to base + turn - y
    extra = snap(2 * edge + tap - turn - pitch)
    diffusions, contacts = [], []

    def strip(y):
        box = Box(-frame.outer, y, frame.centre(per_row) + frame.outer, y + tap)
        block.add_port("bulk", "met1", rings.tap_strip(block, box, "ptap"))
        contacts.append(box.cy)

    shift = 0.0
    base = 0.0
    for pair in range(pairs):
        if pair in taps:
            strip(snap(base + turn - edge - tap))
            shift = snap(shift + extra)
        base = snap(-pair * pitch - shift)
        for row in range(min(rows, 2)):
            diffusions.append(draw_cap_row(block, frame, per_row, base, flip=row == 1))
    block.facts.update(diffusions=diffusions, contacts=contacts)
    return block


def cap_tap_space(frame):
    """Least height from the bottom of a capacitor row's diffusion to a tap strip over its gate side."""
    inset = (rings.tap_width() - rule("licon.size")) / 2
    return snap(max(frame.pad[1] + rule("met1.space"),
                    frame.bar_licon + rule("licon.size") + max(rule("li.space"), rule("licon.poly_pdiff_space")),
                    frame.poly_top + rule("poly.tap_space"),
                    frame.npc_top + rule("licon.npc_space") - inset))


class Mirror:
    """Draws into a block with y taken from base, turned over about the bottom rail when flip is set."""

    def __init__(self, block, base, axis, flip):
        self.block, self.base, self.axis, self.flip = block, base, axis, flip

    def rect(self, layer, box):
        if self.flip:
            box = Box(box.x0, 2 * self.axis - box.y1, box.x1, 2 * self.axis - box.y0)
        return self.block.rect(layer, box.moved(0, self.base))


def draw_cap_row(block, frame, fingers, base, flip):
    sheet = Mirror(block, base, frame.bottom_rail[0], flip)
    licon, mcon = rule("licon.size"), rule("mcon.size")
    diffusion = sheet.rect("diff", Box(-frame.outer, 0, frame.centre(fingers) + frame.outer, frame.width))
    block.rect("nsdm", diffusion.grow(rule("implant.enclose_diff")))
    xs = []
    for index in range(fingers):
        x = frame.gate(index)
        sheet.rect("poly", Box(x - frame.length / 2, -rule("poly.endcap"), x + frame.length / 2, frame.bar_licon))
        xs += cut_row(x - frame.length / 2 + rule("licon.poly_enclose_end"), x + frame.length / 2 - rule("licon.poly_enclose_end"),
                      licon, rule("licon.space"))
    bar = draw_gate_bar(sheet, frame, xs)
    rail = Box(frame.centre(0) - frame.pad_width / 2, frame.bottom_rail[0], frame.centre(fingers) + frame.pad_width / 2, frame.bottom_rail[1])
    for index in range(fingers + 1):
        draw_strip(sheet, frame, frame.centre(index), rail.y0, frame.strip_metal[1])
    block.add_port("bulk", "met1", sheet.rect("met1", rail))
    for x in cut_row(bar.x0, bar.x1, mcon, rule("mcon.space")):
        sheet.rect("mcon", Box.around(x, frame.bar_centre, mcon, mcon))
    top = Box(bar.x0 - rule("met1.enclose_mcon_end"), frame.pad[0], bar.x1 + rule("met1.enclose_mcon_end"), frame.pad[1])
    block.add_port("gate", "met1", sheet.rect("met1", top))
    return diffusion
