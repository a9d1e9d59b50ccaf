from dataclasses import dataclass, field

import klayout.db as db

from .. import gdsfile, pdk

DEVICE_LAYERS = ("diff", "poly", "poly_res", "rpm", "urpm")
STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"))
METALS = ("li1", "met1", "met2", "met3", "met4")
REACH = 2.0  # um from any point of the ring to a licon, and to a contact up to met1
GAP = 2.0  # um, gaps up to twice this are told apart from a device outside the ring
MARGIN = 5.0  # um round the cell for the outside region
SUPPLY = "vss"
TAP_WIDTH = "diff.width"


class RingError(Exception):
    pass


@dataclass
class Ring:
    """What the check found in one cell."""
    cell: str
    holes: int = 0
    size: tuple = (0.0, 0.0)
    enclosed: int = 0
    longest_licon_gap: float = 0.0
    longest_metal_gap: float = 0.0
    supply_layer: str = ""
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses

    def lines(self):
        found = [f"cell {self.cell}"]
        if self.holes:
            found.append(f"p+ tap ring of {self.size[0]:.2f} x {self.size[1]:.2f} um with {self.holes} openings, "
                         f"{self.enclosed} device shapes inside")
            found.append(f"longest stretch of ring more than {REACH:g} um from a licon: {self.longest_licon_gap:.2f} um, "
                         f"from a contact up to met1: {self.longest_metal_gap:.2f} um")
        if self.supply_layer:
            found.append(f"ring metal reaches the {SUPPLY} label on {self.supply_layer}")
        found += [f"MISS: {miss}" for miss in self.misses]
        found.append("ring PASS" if self.passed else "ring FAIL")
        return found


def read(path):
    layout = gdsfile.read(path, RingError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells, the check needs exactly one")
    return layout, tops[0]


class Shapes:
    """Flattened regions and labels of one cell, in database units."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.dbu = layout.dbu

    def region(self, name):
        number, datatype = pdk.LAYERS[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, text):
        found = []
        for metal in METALS:
            for suffix in ("label", "pin"):
                number, datatype = pdk.LAYERS.get(f"{metal}_{suffix}", (None, None))
                index = None if number is None else self.layout.find_layer(number, datatype)
                if index is None:
                    continue
                shapes = self.cell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text() and shape.text_string == text:
                        placed = shape.text.transformed(shapes.trans())
                        found.append((metal, db.Point(placed.x, placed.y)))
                    shapes.next()
        return found

    def um(self, value):
        return value * self.dbu

    def spot(self, region):
        box = region.bbox()
        return f"({self.um(box.center().x):.2f}, {self.um(box.center().y):.2f}) um"

    def units(self, microns):
        return int(round(microns / self.dbu))


def _longest(shapes, region):
    """The longer side of the largest piece of region, in um."""
    return max((shapes.um(max(piece.bbox().width(), piece.bbox().height())) for piece in region.each()), default=0.0)


def find_ring(shapes, found):
    ptap = (shapes.region("tap") & shapes.region("psdm")).merged()
    if ptap.is_empty():
        found.misses.append("no p+ tap (tap under psdm) in the cell, so there is no guard ring")
        return None
    ring = _largest_closed(shapes, ptap, found)
    if ring is None:
        found.misses.append(f"no closed p+ tap ring: none of the {ptap.count()} p+ tap pieces encloses anything")
    return ring


def _largest_closed(shapes, region, found):
    closed = [polygon for polygon in region.each() if polygon.holes()]
    if not closed:
        return None
    ring = max(closed, key=lambda polygon: polygon.bbox().area())
    found.holes = ring.holes()
    found.size = (shapes.um(ring.bbox().width()), shapes.um(ring.bbox().height()))
    return db.Region(ring)


def _wide_enough(shapes, whole, found):
    """The ring without its stretches of tap narrower than the kit allows, or None when no closed ring is left."""
    limit = pdk.rule(TAP_WIDTH)

    # Euclidean metric, so that the two inner corners of a jog count as well as two facing sides
    pairs = whole.width_check(shapes.units(limit), False, db.Metrics.Euclidian)
    if pairs.is_empty():
        return whole
    narrowest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))

    # Cut the pairs' boxes, not their slanted polygons, which keep the gap test from closing a short gap.
    cut = db.Region([pair.bbox() for pair in pairs.each()]).merged()
    places = f"{cut.count()} place" + ("s" if cut.count() > 1 else "")
    found.misses.append(f"the ring's p+ tap is narrower than the kit's {limit:g} um (difftap.1) at {places}, down to "
                        f"{shapes.um(narrowest.distance()):.3f} um near {shapes.spot(db.Region(narrowest.bbox()))}, "
                        f"and the ring is judged without them")

    ring = _largest_closed(shapes, (whole - cut).merged(), found)
    if ring is None:
        found.misses.append("no closed p+ tap ring is left without the narrow places")
    return ring


def _enclosure(shapes, ring, whole, found):
    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += shapes.region(name)
    devices += shapes.region("tap") - whole
    devices.merge()
    frame = db.Region((shapes.cell.bbox() + ring.bbox()).enlarged(shapes.units(MARGIN)))

    def outside(walls):
        free = (frame - walls).merged()
        edge = frame - db.Region(frame.bbox().enlarged(-1))
        return free.interacting(edge)

    reached = devices.interacting(outside(ring))
    found.enclosed = devices.count() - reached.count()
    if reached.is_empty():
        return
    step = shapes.units(GAP)
    closed = ring.sized(step).sized(-step)
    if devices.interacting(outside(closed)).is_empty():
        gaps = ((closed - ring) & outside(ring)).merged()
        widest = max(gaps.each(), key=lambda polygon: polygon.area())
        found.misses.append(f"the ring is open: a gap near {shapes.spot(db.Region(widest))} lets "
                            f"{reached.count()} device shapes out")
    else:
        found.misses.append(f"{reached.count()} device shapes lie outside the ring or behind a gap wider than "
                            f"{2 * GAP:g} um, the first near {shapes.spot(db.Region(next(reached.each())))}")


def _contacts(shapes, ring, found):
    reach = shapes.units(REACH)
    licon = shapes.region("licon") & ring
    bare = (ring - licon.sized(reach)).merged()
    found.longest_licon_gap = _longest(shapes, bare)
    if not bare.is_empty():
        found.misses.append(f"no licon on the ring over {found.longest_licon_gap:.2f} um near {shapes.spot(bare)}")

    # contacts up to met1 sit on li1 that lands on the ring's licons
    li1 = shapes.region("li1").interacting(licon)
    mcon = (shapes.region("mcon") & li1 & shapes.region("met1")).merged()
    uncontacted = (ring - mcon.sized(reach)).merged()
    found.longest_metal_gap = _longest(shapes, uncontacted)
    if not uncontacted.is_empty():
        found.misses.append(f"no contact up to met1 on the ring over {found.longest_metal_gap:.2f} um near "
                            f"{shapes.spot(uncontacted)}")
    return mcon


def _supply(shapes, mcon, found):
    labels = shapes.labels(SUPPLY)
    if not labels:
        found.misses.append(f"no {SUPPLY} label in the cell")
        return
    reached = {"met1": shapes.region("met1").interacting(mcon)}
    for lower, cut, upper in STACK[1:]:
        cuts = shapes.region(cut) & reached[lower]
        reached[upper] = shapes.region(upper).interacting(cuts)
    for metal, point in labels:
        if metal in reached and reached[metal].interacting(db.Region(db.Box(point, point).enlarged(1))).count():
            found.supply_layer = metal
            return
    metal, point = labels[0]
    found.misses.append(f"the ring's metal does not reach the {SUPPLY} label on {metal} at "
                        f"({shapes.um(point.x):.2f}, {shapes.um(point.y):.2f}) um")


def check(path):
    layout, cell = read(path)
    shapes = Shapes(layout, cell)
    found = Ring(cell.name)
    whole = find_ring(shapes, found)
    if whole is None:
        return found
    ring = _wide_enough(shapes, whole, found)
    if ring is None:
        return found
    _enclosure(shapes, ring, whole, found)
    mcon = _contacts(shapes, ring, found)
    _supply(shapes, mcon, found)
    return found
