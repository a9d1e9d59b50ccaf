import math
from dataclasses import dataclass

import gdstk

from .. import pdk

rule = pdk.rule
snap = pdk.snap

METALS = ("li1", "met1", "met2", "met3", "met4")
BASES = ("diff", "tap", "poly")  # reach li1 through licon
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}  # cut from each metal to the next
PREFIX = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
LICON_ENCLOSURE = {"diff": ("licon.diff_enclose", "licon.diff_enclose_end"),
                   "tap": ("licon.diff_enclose", "licon.tap_enclose_end"),
                   "poly": ("licon.poly_enclose", "licon.poly_enclose_end")}
AREA_SLACK = 1e-6


class LayoutError(pdk.KitError):
    pass


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, snap(getattr(self, name)))
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"box {self} is turned inside out")

    @classmethod
    def around(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def hull(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def hull(boxes):
    boxes = list(boxes)
    found = boxes[0]
    for box in boxes[1:]:
        found = found.hull(box)
    return found


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box

    def moved(self, dx, dy):
        return Port(self.name, self.layer, self.box.moved(dx, dy))


class Block:
    """A cell and its named ports; ports keep every shape that was named, in the cell's own frame."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.ports = {}
        self.placed = []
        self.facts = {}

    def rect(self, layer, box):
        number, datatype = pdk.LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        return box

    def add_port(self, name, layer, box):
        self.ports.setdefault(name, []).append(Port(name, layer, box))
        return box

    def port(self, name, layer=None):
        found = [port for port in self.ports.get(name, []) if layer is None or port.layer == layer]
        if not found:
            raise LayoutError(f"{self.name} has no port {name!r}" + (f" on {layer}" if layer else ""))
        return found[0]

    def place(self, child, dx, dy, flip=False):
        """Place child at (dx, dy); flip mirrors it about its own x axis first."""
        dx, dy = snap(dx), snap(dy)
        self.cell.add(gdstk.Reference(child.cell, (dx, dy), x_reflection=flip))
        placement = Placement(child, dx, dy, flip)
        self.placed.append(placement)
        return placement

    def bbox(self):
        low, high = self.cell.bounding_box()
        return Box(low[0], low[1], high[0], high[1])

    def cells(self):
        found = {self.name: self}
        for placement in self.placed:
            found.update(placement.block.cells())
        return found


@dataclass(frozen=True)
class Placement:
    block: Block
    dx: float
    dy: float
    flip: bool = False

    def box(self, box):
        if self.flip:
            box = Box(box.x0, -box.y1, box.x1, -box.y0)
        return box.moved(self.dx, self.dy)

    def port(self, name, layer=None):
        found = self.block.port(name, layer)
        return Port(found.name, found.layer, self.box(found.box))

    def ports(self, name):
        return [Port(port.name, port.layer, self.box(port.box)) for port in self.block.ports.get(name, [])]

    def fact(self, name):
        return self.block.facts[name]


# CUTS AND STACKS

def count(span, size, space):
    return max(0, math.floor((span + space + AREA_SLACK) / (size + space)))


def cut_row(start, stop, size, space):
    """Centres of as many cuts of this size as fit between start and stop, spread evenly."""
    number = count(stop - start, size, space)
    if number < 1:
        return []
    pitch = size + space
    first = math.floor(((start + stop) / 2 - (number - 1) * pitch / 2) / pdk.GRID + 1e-6) * pdk.GRID
    return [snap(first + index * pitch) for index in range(number)]


def enclosure(metal, cut):
    """(side, end) enclosure of a cut by a metal; without an end rule it is the same all round."""
    side = rule(f"{PREFIX[metal]}.enclose_{cut}")
    return side, pdk.RULES.get(f"{PREFIX[metal]}.enclose_{cut}_end", side)


def pad(taken, side, end, along):
    """A metal pad around the cut area: side enclosure across, end enclosure along 'x' or 'y'."""
    if along == "x":
        return taken.grow(end, side)
    return taken.grow(side, end)


def ceil_grid(value):
    return snap(math.ceil(value / pdk.GRID - 1e-6) * pdk.GRID)


def min_area(metal, box, along):
    least = rule(f"{PREFIX[metal]}.area")
    if box.width * box.height + AREA_SLACK >= least:
        return box
    if along == "x":
        return box.grow(ceil_grid((least / box.height - box.width) / 2), 0)
    return box.grow(0, ceil_grid((least / box.width - box.height) / 2))


def via_stack(block, lower, upper, x, y, columns=1, rows=1, along="y"):
    """Cuts from layer lower (diff, tap, poly or a metal) up to metal upper, centred on (x, y), with a landing
    pad on every layer; a poly contact gets its npc.

    along names the axis on which each pad takes the larger end enclosure, for all layers or as
    {layer: axis}. Returns {layer: pad}.
    """
    pads = {}
    if lower in BASES:
        size, space = rule("licon.size"), rule("licon.space")
        taken = cut_array(block, "licon", x, y, columns, rows, size, space)
        side, end = (rule(name) for name in LICON_ENCLOSURE[lower])
        pads[lower] = block.rect(lower, pad(taken, side, end, axis(along, lower)))
        if lower == "poly":
            block.rect("npc", taken.grow(rule("npc.enclose_licon")))
        pads["li1"] = pad(taken, rule("li.enclose_licon"), rule("li.enclose_licon_end"), axis(along, "li1"))
        if upper == "li1":
            pads["li1"] = min_area("li1", pads["li1"], axis(along, "li1"))
            block.rect("li1", pads["li1"])
            return pads
        lower = "li1"
    if lower not in METALS or upper not in METALS or METALS.index(lower) >= METALS.index(upper):
        raise LayoutError(f"no stack from {lower} up to {upper}")
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        below, above = METALS[level], METALS[level + 1]
        cut = CUTS[below]
        taken = cut_array(block, cut, x, y, columns, rows, rule(f"{cut}.size"), rule(f"{cut}.space"))
        for metal in (below, above):
            side, end = enclosure(metal, cut)
            needed = pad(taken, side, end, axis(along, metal))
            pads[metal] = needed if metal not in pads else pads[metal].hull(needed)
    for metal, box in pads.items():
        if metal in METALS:
            pads[metal] = min_area(metal, box, axis(along, metal))
            block.rect(metal, pads[metal])
    return pads


def cut_array(block, layer, x, y, columns, rows, size, space):
    taken = Box.around(x, y, columns * size + (columns - 1) * space, rows * size + (rows - 1) * space)
    for column in range(columns):
        for row in range(rows):
            block.rect(layer, Box.around(taken.x0 + size / 2 + column * (size + space), taken.y0 + size / 2 + row * (size + space), size, size))
    return taken


def axis(along, metal):
    return along.get(metal, "y") if isinstance(along, dict) else along


def via1(block, x, y):
    """A via from a horizontal met1 rail or pad to a vertical met2 line."""
    return via_stack(block, "met1", "met2", x, y, along={"met1": "x", "met2": "y"})


def label(block, metal, text, box):
    """A port: metal, its pin shape, and the text on the label datatype, which Magic reads as a port over a pin."""
    block.rect(metal, box)
    block.rect(f"{metal}_pin", box)
    number, datatype = pdk.LAYERS[f"{metal}_label"]
    block.cell.add(gdstk.Label(text, (snap(box.cx), snap(box.cy)), layer=number, texttype=datatype))
    block.add_port(text, metal, box)
