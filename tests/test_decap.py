import json
from pathlib import Path

import gdstk
import pytest

from broadstep import pdk, sizing, spec
from broadstep.layout import amplifier, devices, rings
from broadstep.layout.geometry import LayoutError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = json.loads((ROOT / "designs" / "tvws-rf-amp" / "sizing.json").read_text())
NARROW = json.loads((ROOT / "tests" / "cases" / "narrow" / "sizing.json").read_text())

# sizings that the generator drew before the capacitor had tap strips
DRAWN_BEFORE = {
    "committed": ({}, {}),
    "narrow": (NARROW["fingers"], {}),
    "one_row": (NARROW["fingers"], {"fingers": 8}),
    "short_gates": (NARROW["fingers"], {"fingers": 40, "length_um": 1.0}),
    "large": ({}, {"fingers": 128}),
}


def variant(fingers, decap):
    data = json.loads(json.dumps(COMMITTED))
    data["fingers"].update(fingers)
    data["decap"].update(decap)
    return sizing.parse(data)


def polygons(cell, layer):
    number, datatype = pdk.LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def ptap_contacts(cell):
    """Centres of the licons on p+ tap outside every n-well."""
    taps = gdstk.boolean(gdstk.boolean(polygons(cell, "tap"), polygons(cell, "psdm"), "and"), polygons(cell, "nwell"), "not")
    cuts = gdstk.boolean(polygons(cell, "licon"), taps, "and")
    return [cut.points.mean(axis=0) for cut in cuts]


def out_of_reach(diffusion, contacts, reach):
    """Diffusion outside the squares of half side reach round the contacts, as Magic grows the latch-up reach."""
    squares = [gdstk.rectangle((x - reach, y - reach), (x + reach, y + reach)) for x, y in contacts]
    return gdstk.boolean(diffusion, squares, "not")


def capacitor(library, read):
    """The top cell, and a cell that holds the capacitor alone where the top cell places it."""
    top = next(cell for cell in library.cells if cell.name == read.cell)
    placed = [reference for reference in top.references if reference.cell.name == f"{read.cell}_decap"]
    assert len(placed) == 1
    alone = gdstk.Cell("alone")
    alone.add(gdstk.Reference(placed[0].cell, placed[0].origin, x_reflection=placed[0].x_reflection))
    return top, alone


@pytest.fixture(scope="module")
def read():
    return spec.load(ROOT / "specs" / "tvws-rf-amp.toml")


# GENERATOR

@pytest.mark.parametrize("name", sorted(DRAWN_BEFORE))
def test_capacitor_drawn_whole_and_within_reach(read, name):
    sized = variant(*DRAWN_BEFORE[name])
    top, alone = capacitor(amplifier.build(read, sized), read)
    gates = gdstk.boolean(polygons(alone, "poly"), polygons(alone, "diff"), "and")
    assert len(gates) == sized.decap.fingers
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (sized.decap.length, sized.decap.width)
    assert not out_of_reach(polygons(alone, "diff"), ptap_contacts(top), pdk.rule("latchup.ptap_reach"))


def test_committed_capacitor_has_no_strip(read):
    _, alone = capacitor(amplifier.build(read, variant({}, {})), read)
    assert not polygons(alone, "tap")


def test_narrow_capacitor_needs_its_strip(read):
    top, alone = capacitor(amplifier.build(read, variant(NARROW["fingers"], {})), read)
    own = {tuple(point.round(3)) for point in ptap_contacts(alone)}
    ring = [point for point in ptap_contacts(top) if tuple(point.round(3)) not in own]
    assert len(polygons(alone, "tap")) == 1
    assert out_of_reach(polygons(alone, "diff"), ring, pdk.rule("latchup.ptap_reach"))


@pytest.mark.parametrize("rows, taps", [(8, (4,)), (4, (0,)), (2, (1,)), (1, (1,))])
def test_strip_place_that_does_not_exist(rows, taps):
    with pytest.raises(LayoutError, match="no tap strip place"):
        devices.mos_capacitor(variant({}, {}).decap, rows, taps)


# STRIP CHOICE

def unstrapped_distance(device, rows, floor, roof):
    decap = devices.mos_capacitor(device, rows)
    shift = -decap.bbox().y0
    north = amplifier.guard_north(roof, decap.bbox().moved(0, shift))
    spans = [(box.y0 + shift, box.y1 + shift) for box in decap.facts["diffusions"]]
    return amplifier.farthest(spans, [floor, north + rings.tap_width() / 2])


def test_strip_added_just_past_the_reach(monkeypatch):
    device = variant({}, {}).decap
    distance = unstrapped_distance(device, 8, -0.5, 0.0)
    monkeypatch.setitem(pdk.RULES, "latchup.ptap_reach", distance)
    assert not amplifier.tapped_decap(device, 8, 0.0, -0.5, 0.0, "at").facts["contacts"]
    monkeypatch.setitem(pdk.RULES, "latchup.ptap_reach", pdk.snap(distance - pdk.GRID))
    assert len(amplifier.tapped_decap(device, 8, 0.0, -0.5, 0.0, "past").facts["contacts"]) == 1


def test_strip_goes_towards_the_farther_contact(monkeypatch):
    # A longer reach lets one strip serve from several places, so the margin decides between them.
    monkeypatch.setitem(pdk.RULES, "latchup.ptap_reach", 25.0)
    device = variant({}, {}).decap
    high = amplifier.tapped_decap(device, 8, 0.0, -0.5, 60.0, "high").facts["contacts"]
    low = amplifier.tapped_decap(device, 8, 0.0, -20.0, 0.0, "low").facts["contacts"]
    assert len(high) == len(low) == 1
    assert high[0] - low[0] > 15.0


def test_refused_when_no_strips_reach(monkeypatch):
    monkeypatch.setitem(pdk.RULES, "latchup.ptap_reach", 1.0)
    with pytest.raises(LayoutError, match="within 1.0 um"):
        amplifier.tapped_decap(variant({}, {}).decap, 8, 0.0, -0.5, 0.0, "none")


def test_farthest_in_either_order():
    spans = [(0.0, 4.0), (10.0, 12.0)]
    contacts = [-1.0, 6.0, 16.0]
    assert amplifier.farthest(spans, contacts) == amplifier.farthest(spans[::-1], contacts[::-1]) == 5.0
    assert amplifier.farthest([(0.0, 2.0)], [5.0, -4.0]) == amplifier.farthest([(0.0, 2.0)], [-4.0, 5.0]) == 4.5


@pytest.mark.parametrize("spans, contacts", [([], [0.0]), ([(0.0, 1.0)], []), ([(1.0, 0.0)], [0.0])])
def test_farthest_refuses_missing_or_garbled_input(spans, contacts):
    with pytest.raises(LayoutError):
        amplifier.farthest(spans, contacts)


# REACH MEASURE OF THESE TESTS

@pytest.mark.parametrize("past, caught", [(0.0, False), (pdk.GRID, True)])
def test_reach_measure_at_its_limit(past, caught):
    reach = pdk.rule("latchup.ptap_reach")
    diffusion = [gdstk.rectangle((1.0, -0.5), (reach + past, 0.5))]
    assert bool(out_of_reach(diffusion, [(0.0, 0.0)], reach)) == caught
