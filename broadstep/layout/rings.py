from .geometry import Block, Box, LayoutError, cut_row, rule, snap

KINDS = {"ptap": "psdm", "ntap": "nsdm"}


def tap_width():
    return snap(rule("licon.size") + 2 * rule("licon.diff_enclose_end"))


def metal_width():
    return snap(max(rule("mcon.size") + 2 * rule("met1.enclose_mcon"), rule("via.size") + 2 * rule("met1.enclose_via"), tap_width()))


def tap_strip(block, box, kind, metal=True):
    """A contacted tap strip along the longer side of box, on li1 and, with metal, on met1."""
    block.rect("tap", box)
    block.rect(KINDS[kind], box.grow(rule("implant.enclose_diff")))
    li = block.rect("li1", box)
    along_x = box.width >= box.height
    low, high = (box.x0, box.x1) if along_x else (box.y0, box.y1)
    for cut in ("licon", "mcon") if metal else ("licon",):
        size, space = rule(f"{cut}.size"), rule(f"{cut}.space")
        # a strip that ends on another one keeps its end cuts a cut spacing from the other strip's row
        inset = snap(max(rule("licon.tap_enclose_end"), space - (tap_width() - size) / 2))
        spots = cut_row(low + inset, high - inset, size, space)
        if not spots:
            raise LayoutError(f"the tap strip {box} is too short for a {cut}")
        for spot in spots:
            block.rect(cut, Box.around(spot, box.cy, size, size) if along_x else Box.around(box.cx, spot, size, size))
    if not metal:
        return li
    half = metal_width() / 2
    if along_x:
        return block.rect("met1", Box(box.x0, box.cy - half, box.x1, box.cy + half))
    return block.rect("met1", Box(box.cx - half, box.y0, box.cx + half, box.y1))


def tap_ring(name, inner, kind, bars=(), bare=()):
    """A closed tap ring whose inner edge is inner, with horizontal tap bars across it at the y ranges in bars.

    The sides named in bare stay on li1, without met1. An n+ ring draws its n-well over everything it encloses.
    """
    if kind not in KINDS:
        raise LayoutError(f"a tap ring is ptap or ntap, not {kind!r}")
    width = tap_width()
    outer = inner.grow(width)
    block = Block(name)
    sides = {
        "south": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "north": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "west": Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "east": Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }
    # corners belong to the horizontal sides; the vertical sides take contacts between them only
    for side, box in sides.items():
        metal = side not in bare
        block.add_port(side, "met1" if metal else "li1", tap_strip(block, box, kind, metal))
    for index, (low, high) in enumerate(bars):
        block.add_port(f"bar{index}", "met1", tap_strip(block, Box(inner.x0, low, inner.x1, high), kind))
    if kind == "ntap":
        block.rect("nwell", outer.grow(rule("nwell.enclose_ntap")))
    return block
