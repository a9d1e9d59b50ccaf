import random
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import pdk
from ..layout import rings
from . import ring as guard

KINDS = ("cut", "narrow", "shift")
LENGTHS = (0.3, 6.0)  # um along the ring
SHIFTS = (0.1, 1.0)  # um across it


@dataclass(frozen=True)
class Mutant:
    index: int
    kind: str
    x: float  # um, centre of the piece
    y: float
    length: float
    across: float  # um: kept width when narrowed, offset when shifted

    def describe(self):
        told = {"cut": "removed", "narrow": f"narrowed to {self.across:.2f} um", "shift": f"shifted by {self.across:+.2f} um"}
        return f"{self.kind} {self.length:.2f} um at ({self.x:.2f}, {self.y:.2f}): {told[self.kind]}"


def _flat(path):
    layout, cell = guard.read(path)
    cell.flatten(True)
    return layout, cell


def _found(path):
    layout, cell = _flat(path)
    shapes = guard.Shapes(layout, cell)
    found = guard.Ring(cell.name)
    ring = guard.find_ring(shapes, found)
    if ring is None:
        raise guard.RingError(f"{path}: no ring to draw from ({found.misses[0]})")
    return layout, cell, shapes, ring


def _sides(ring):
    """Edges of the ring's outer contour, in database units."""
    points = list(next(ring.each()).each_point_hull())
    return [db.Edge(point, points[(index + 1) % len(points)]) for index, point in enumerate(points)]


def draw(path, seed, count):
    """COUNT mutants of the ring of the GDS at path, the same for the same seed."""
    if count < 1:
        raise guard.RingError(f"a draw needs at least one mutant, not {count}")
    _, _, shapes, ring = _found(path)
    sides = _sides(ring)
    total = sum(edge.length() for edge in sides)
    width = rings.tap_width()
    pick = random.Random(seed)
    mutants = []
    for index in range(count):
        kind = pick.choice(KINDS)
        length = round(pick.uniform(*LENGTHS), 3)
        at = pick.uniform(0, total)
        for edge in sides:
            if at <= edge.length():
                break
            at -= edge.length()
        fraction = at / edge.length()
        x = shapes.um(edge.p1.x + fraction * edge.dx())
        y = shapes.um(edge.p1.y + fraction * edge.dy())
        if kind == "shift":
            across = round(pick.uniform(*SHIFTS), 3) * pick.choice((-1, 1))
        elif kind == "narrow":
            across = round(pick.uniform(0.05, width - 0.05), 3)
        else:
            across = 0.0
        mutants.append(Mutant(index, kind, round(x, 3), round(y, 3), length, across))
    return mutants


def apply(path, mutant, out):
    """Write a flattened copy of the GDS at path with one mutant of its ring's tap."""
    layout, cell, shapes, ring = _found(path)
    tap = layout.find_layer(*pdk.LAYERS["tap"])
    region = db.Region(cell.begin_shapes_rec(tap)).merged()
    half = shapes.units(mutant.length) // 2
    width = shapes.units(rings.tap_width())
    centre = db.Point(shapes.units(mutant.x), shapes.units(mutant.y))
    middle = ring.bbox().center()
    edge = min(_sides(ring), key=lambda side: side.distance_abs(centre))
    along_x = edge.dy() == 0
    inward = (1 if centre.y < middle.y else -1) if along_x else (1 if centre.x < middle.x else -1)

    def strip(depth):
        """The window from the outer edge inward by depth."""
        if along_x:
            return db.Region(db.Box(centre.x - half, centre.y, centre.x + half, centre.y + inward * depth))
        return db.Region(db.Box(centre.x, centre.y - half, centre.x + inward * depth, centre.y + half))

    if mutant.kind == "narrow":
        region -= strip(width - shapes.units(mutant.across)) & ring
    else:
        piece = strip(2 * width) & ring
        region -= piece
        if mutant.kind == "shift":
            offset = shapes.units(mutant.across)
            region += piece.moved(0, offset) if along_x else piece.moved(offset, 0)
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(region.merged())
    layout.write(str(out))
    return out


def score(path, seed, count):
    """Mutants of the draw with the check's verdict on each: (mutant, caught, first miss)."""
    results = []
    with tempfile.TemporaryDirectory() as folder:
        for mutant in draw(path, seed, count):
            copy = apply(path, mutant, Path(folder) / f"mutant_{mutant.index}.gds")
            found = guard.check(copy)
            results.append((mutant, not found.passed, found.misses[0] if found.misses else ""))
    return results


def report(path, seed, results):
    caught = sum(1 for _, hit, _ in results if hit)
    lines = [f"ring draw of {path}, seed {seed}: {caught} of {len(results)} mutants caught", ""]
    lines.append("| # | mutant | caught | first miss |")
    lines.append("|---|---|---|---|")
    for mutant, hit, miss in results:
        lines.append(f"| {mutant.index} | {mutant.describe()} | {'yes' if hit else 'no'} | {miss} |")
    survived = [mutant for mutant, hit, _ in results if not hit]
    lines.append("")
    lines.append(f"survived: {', '.join(str(mutant.index) for mutant in survived) or 'none'}")
    return "\n".join(lines) + "\n"
