from .. import pdk
from .geometry import Block, Box, LayoutError, ceil_grid, cut_row, hull, rule, snap

IMPLANTS = {"high_po": "rpm", "xhigh_po": "urpm"}


def body_length(resistor):
    """Magic's resistor body: the poly between the two contact heads. It reports l as this plus MAGIC_LENGTH_EXTRA."""
    body = snap(resistor.length - pdk.MAGIC_LENGTH_EXTRA)
    if body <= 0:
        raise LayoutError(f"a {resistor.kind} section of l = {resistor.length} um leaves no body")
    return body


class Turned:
    """Draws into a block with x and y exchanged, so that a vertical drawing comes out lying down."""

    def __init__(self, block):
        self.block = block

    def rect(self, layer, box):
        self.block.rect(layer, Box(box.y0, box.x0, box.y1, box.x1))
        return box

    def add_port(self, name, layer, box):
        return self.block.add_port(name, layer, Box(box.y0, box.x0, box.y1, box.x1))


def resistor_array(resistor, sections, lying=False, name=None):
    """Poly stripes at one pitch: a dummy, then sections active ones, then a dummy.

    Standing, the stripes run along y and stripe k has ports top{k} and bottom{k} on met1 over its contact
    heads; lying, they run along x from bottom (west) to top (east) and stack upwards. The array owns one
    implant, one psdm and one npc over all stripes, and the marker over each body.
    """
    if resistor.kind not in IMPLANTS:
        raise LayoutError(f"no drawing for a {resistor.kind} resistor")
    pdk.resistor_model(resistor.kind, resistor.width)
    width, body = resistor.width, body_length(resistor)
    slot, slot_length, rim = rule("licon.resistor_width"), rule("licon.resistor_length"), rule("resistor.head_enclose")
    li_width = snap(slot + 2 * rule("li.enclose_licon_end"))
    if li_width > width + 1e-9:
        raise LayoutError(f"a {width} um stripe is narrower than its contact head")
    pitch = snap(width + rule("poly.resistor_space"))
    stripes = sections + 2
    block = Block(name or f"res_{resistor.kind}_w{resistor.width:g}_l{resistor.length:g}_n{sections}{'_lying' * lying}".replace(".", "p"))
    sheet = Turned(block) if lying else block
    polys = []
    mcon, end = rule("mcon.size"), rule("met1.enclose_mcon_end")
    reach = snap(rim + slot_length + rim)
    for index in range(stripes):
        x0 = snap(index * pitch)
        stripe = sheet.rect("poly", Box(x0, -reach, x0 + width, body + reach))
        polys.append(stripe)
        # the marker runs to the contact slots, so each head is the slot and its rim
        sheet.rect("poly_res", Box(x0, -rim, x0 + width, body + rim))
        cx = stripe.cx
        for side, (low, high) in (("bottom", (-rim - slot_length, -rim)), ("top", (body + rim, body + rim + slot_length))):
            sheet.rect("licon", Box(cx - slot / 2, low, cx + slot / 2, high))
            li = sheet.rect("li1", Box(cx - li_width / 2, low, cx + li_width / 2, high))
            ys = cut_row(li.y0, li.y1, mcon, rule("mcon.space"))
            for y in ys:
                sheet.rect("mcon", Box.around(cx, y, mcon, mcon))
            metal = Box(li.x0, ys[0] - mcon / 2 - end, li.x1, ys[-1] + mcon / 2 + end)
            sheet.add_port(f"{side}{index}", "met1", sheet.rect("met1", metal))
    area = hull(polys)
    implant = area.grow(rule("resistor.implant_enclose"))
    least = rule("resistor.implant_width")
    if implant.width < least:
        implant = implant.grow(ceil_grid((least - implant.width) / 2), 0)
    sheet.rect(IMPLANTS[resistor.kind], implant)
    sheet.rect("psdm", area.grow(rule("resistor.psdm_enclose")))
    sheet.rect("npc", area.grow(rule("resistor.npc_enclose")))
    block.facts.update(stripes=stripes, dummies=[0, stripes - 1])
    return block
