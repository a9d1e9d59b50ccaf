from pathlib import Path

import klayout.db as db
import pytest

from broadstep import pdk, sizing, spec
from broadstep.checks import ring, ringdraw
from broadstep.cli import main
from broadstep.layout import amplifier, rings

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    read = spec.load(ROOT / "specs" / "tvws-rf-amp.toml")
    sized = sizing.load(ROOT / "designs" / read.name / "sizing.json")
    return amplifier.write(read, sized, tmp_path_factory.mktemp("ring") / f"{read.cell}.gds")


class Copy:
    """A flattened copy of the built layout to damage, in um."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cells()[0]
        self.cell.flatten(True)
        self.dbu = self.layout.dbu

    def index(self, name):
        return self.layout.layer(*pdk.LAYERS[name])

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index(name))).merged()

    def box(self, x0, y0, x1, y1):
        return db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.dbu))

    def replace(self, name, region):
        self.cell.shapes(self.index(name)).clear()
        self.cell.shapes(self.index(name)).insert(region)

    def cut(self, names, x0, y0, x1, y1):
        for name in names:
            self.replace(name, self.region(name) - self.box(x0, y0, x1, y1))

    def add(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.index(name)).insert(db.DBox(x0, y0, x1, y1))

    def ring(self):
        return (self.region("tap") & self.region("psdm")).merged()

    def bounds(self):
        return self.ring().bbox().to_dtype(self.dbu)

    def label(self, text):
        shapes = self.cell.shapes(self.index("met3_label"))
        return next(shape for shape in shapes.each() if shape.is_text() and shape.text_string == text)

    def write(self, path):
        self.layout.write(str(path))
        return path


def misses(path):
    found = ring.check(path)
    assert not found.passed
    return found.misses


def test_built_layout_passes(built):
    found = ring.check(built)
    assert found.passed, found.misses
    assert found.holes == 3 and found.enclosed > 0
    assert found.supply_layer == "met3"


def test_command_prints_and_exits(built, tmp_path, capsys):
    assert main(["check-ring", str(built)]) == 0
    assert capsys.readouterr().out.strip().endswith("ring PASS")
    damaged = Copy(built)
    damaged.replace("tap", damaged.region("tap") - damaged.ring())
    assert main(["check-ring", str(damaged.write(tmp_path / "no_ring.gds"))]) == 1
    printed = capsys.readouterr().out
    assert "MISS: no p+ tap (tap under psdm)" in printed and printed.strip().endswith("ring FAIL")


# DAMAGED RINGS
def test_ring_removed(built, tmp_path):
    damaged = Copy(built)
    damaged.replace("tap", damaged.region("tap") - damaged.ring())
    assert misses(damaged.write(tmp_path / "a.gds")) == ["no p+ tap (tap under psdm) in the cell, so there is no guard ring"]


def test_ring_as_a_plain_strip(built, tmp_path):
    damaged = Copy(built)
    box = damaged.bounds()
    damaged.replace("tap", damaged.region("tap") - damaged.ring() + damaged.box(box.left, box.bottom, box.right,
                                                                                 box.bottom + 0.47))
    assert misses(damaged.write(tmp_path / "a.gds"))[0] == \
        "no closed p+ tap ring: none of the 1 p+ tap pieces encloses anything"


def test_no_psdm(built, tmp_path):
    damaged = Copy(built)
    damaged.replace("psdm", db.Region())
    assert misses(damaged.write(tmp_path / "a.gds")) == ["no p+ tap (tap under psdm) in the cell, so there is no guard ring"]


@pytest.mark.parametrize("length, message", [
    (1.0, "the ring is open: a gap near"),
    (3.9, "the ring is open: a gap near"),
    (4.1, "behind a gap wider than 4 um"),
])
def test_ring_with_one_gap(built, tmp_path, length, message):
    damaged = Copy(built)
    box = damaged.bounds()
    middle = (box.left + box.right) / 2
    damaged.cut(["tap"], middle - length / 2, box.bottom - 1, middle + length / 2, box.bottom + 0.3)
    assert any(message in miss for miss in misses(damaged.write(tmp_path / "a.gds")))


def test_device_outside_the_ring(built, tmp_path):
    damaged = Copy(built)
    box = damaged.bounds()
    damaged.add("diff", box.left - 10, box.bottom, box.left - 8, box.bottom + 2)
    found = misses(damaged.write(tmp_path / "a.gds"))
    assert found == [f"1 device shapes lie outside the ring or behind a gap wider than 4 um, the first near "
                     f"({box.left - 9:.2f}, {box.bottom + 1:.2f}) um"]


@pytest.mark.parametrize("name", ["poly", "rpm"])
def test_poly_and_resistor_outside_the_ring(built, tmp_path, name):
    damaged = Copy(built)
    box = damaged.bounds()
    damaged.add(name, box.right + 5, box.top - 2, box.right + 6, box.top - 1)
    assert any("lie outside the ring" in miss for miss in misses(damaged.write(tmp_path / "a.gds")))


# TAP WIDTH
def narrowed(built, kept, *places):
    """A copy whose ring keeps kept um of its south side's tap over 3 um at each offset from the side's middle."""
    damaged = Copy(built)
    box = damaged.bounds()
    middle = (box.left + box.right) / 2
    for offset in places:
        x = middle + offset
        damaged.cut(["tap"], x - 1.5, box.bottom - 1, x + 1.5, box.bottom + rings.tap_width() - kept)
    return damaged


@pytest.mark.parametrize("kept", [0.2, 0.15])
def test_tap_down_to_the_kit_width_passes(built, tmp_path, kept):
    found = ring.check(narrowed(built, kept, 0.0).write(tmp_path / "a.gds"))
    assert found.passed, found.misses
    assert found.holes == 3


@pytest.mark.parametrize("kept", [0.145, 0.1])
def test_tap_under_the_kit_width_opens_the_ring(built, tmp_path, kept):
    damaged = narrowed(built, kept, 0.0)
    box = damaged.bounds()
    found = misses(damaged.write(tmp_path / "a.gds"))
    middle = (box.left + box.right) / 2
    spot = f"({middle:.2f}, {box.bottom + rings.tap_width() - kept / 2:.2f}) um"
    assert found[0] == (f"the ring's p+ tap is narrower than the kit's 0.15 um (difftap.1) at 1 place, down to "
                        f"{kept:.3f} um near {spot}, and the ring is judged without them")
    assert found[1].startswith("the ring is open: a gap near")


@pytest.mark.parametrize("west, east", [(0.1, 0.12), (0.12, 0.1)])
def test_narrowest_place_is_reported(built, tmp_path, west, east):
    damaged = Copy(narrowed(built, west, -20.0).write(tmp_path / "west.gds"))
    box = damaged.bounds()
    middle = (box.left + box.right) / 2
    damaged.cut(["tap"], middle + 18.5, box.bottom - 1, middle + 21.5, box.bottom + rings.tap_width() - east)
    found = misses(damaged.write(tmp_path / "a.gds"))
    x = middle - 20 if west < east else middle + 20
    assert f"at 2 places, down to 0.100 um near ({x:.2f}, " in found[0]


def test_ring_narrow_all_round(built, tmp_path):
    damaged = Copy(built)
    whole = damaged.ring()
    damaged.replace("tap", damaged.region("tap") - whole + whole.sized(int(-0.095 / damaged.dbu)))
    found = misses(damaged.write(tmp_path / "a.gds"))
    assert found[0].startswith("the ring's p+ tap is narrower than the kit's 0.15 um (difftap.1) at ")
    assert found[1:] == ["no closed p+ tap ring is left without the narrow places"]


def shifted(built, tmp_path, offset):
    """A copy with 1.86 um of the ring's south side moved inward by offset, as the ring draw shifts a piece."""
    box = Copy(built).bounds()
    mutant = ringdraw.Mutant(0, "shift", pdk.snap(box.right - 11.7), box.bottom, 1.86, offset)
    return ringdraw.apply(built, mutant, tmp_path / "shifted.gds")


def test_jog_that_keeps_the_kit_width_passes(built, tmp_path):
    found = ring.check(shifted(built, tmp_path, 0.14))
    assert found.passed, found.misses


@pytest.mark.parametrize("offset", [0.145, 0.17])
def test_jog_under_the_kit_width_opens_the_ring(built, tmp_path, offset):
    found = misses(shifted(built, tmp_path, offset))
    neck = rings.tap_width() - offset
    assert found[0].startswith(f"the ring's p+ tap is narrower than the kit's 0.15 um (difftap.1) at 2 places, "
                               f"down to {neck:.3f} um near")
    assert found[1].startswith("the ring is open: a gap near")


def test_tap_width_rule_missing_from_the_table(built, monkeypatch, capsys):
    monkeypatch.delitem(pdk.RULES, ring.TAP_WIDTH, raising=False)
    with pytest.raises(pdk.KitError, match="no design rule named 'diff.width'"):
        ring.check(built)
    assert main(["check-ring", str(built)]) == 1
    assert "diff.width" in capsys.readouterr().err


# CONTACTS
@pytest.mark.parametrize("length, fails", [(3.0, False), (4.8, True)])
def test_ring_without_contact_to_met1(built, tmp_path, length, fails):
    damaged = Copy(built)
    box = damaged.bounds()
    middle = (box.left + box.right) / 2
    damaged.cut(["mcon"], middle - length / 2, box.top - 0.6, middle + length / 2, box.top + 1)
    found = ring.check(damaged.write(tmp_path / "a.gds"))
    assert found.passed is not fails
    if fails:
        assert [miss for miss in found.misses if miss.startswith("no contact up to met1 on the ring over")]


@pytest.mark.parametrize("length, fails", [(3.0, False), (4.8, True)])
def test_ring_without_licon(built, tmp_path, length, fails):
    damaged = Copy(built)
    box = damaged.bounds()
    middle = (box.top + box.bottom) / 2
    damaged.cut(["licon"], box.left - 1, middle - length / 2, box.left + 0.6, middle + length / 2)
    found = ring.check(damaged.write(tmp_path / "a.gds"))
    assert found.passed is not fails
    if fails:
        assert any(miss.startswith("no licon on the ring over") for miss in found.misses)


@pytest.mark.parametrize("first, second", [(8.0, 5.0), (5.0, 8.0)])
def test_longest_stretch_is_reported(built, tmp_path, first, second):
    damaged = Copy(built)
    box = damaged.bounds()
    west, east = box.left + 20, box.right - 20
    damaged.cut(["mcon"], west - first / 2, box.top - 0.6, west + first / 2, box.top + 1)
    damaged.cut(["mcon"], east - second / 2, box.top - 0.6, east + second / 2, box.top + 1)
    found = ring.check(damaged.write(tmp_path / "a.gds"))
    assert found.longest_metal_gap == pytest.approx(max(first, second) - 4.0, abs=0.5)


# SUPPLY
def test_ring_not_on_vss(built, tmp_path):
    damaged = Copy(built)
    supply, other = damaged.label("vss"), damaged.label("vdd")
    supply.text = db.Text("vss", other.text.trans)
    found = misses(damaged.write(tmp_path / "a.gds"))
    assert len(found) == 1 and found[0].startswith("the ring's metal does not reach the vss label on met3 at")


def test_no_vss_label(built, tmp_path):
    damaged = Copy(built)
    damaged.cell.shapes(damaged.index("met3_label")).erase(damaged.label("vss"))
    assert misses(damaged.write(tmp_path / "a.gds")) == ["no vss label in the cell"]


# PICKING THE RING
@pytest.mark.parametrize("first", ["small", "large"])
def test_largest_closed_tap_is_the_ring(built, tmp_path, first):
    """A second, smaller closed p+ tap inside the guard ring is not taken for it, whichever is drawn first."""
    damaged = Copy(built)
    box = damaged.bounds()
    ring_region = damaged.ring()
    tap = damaged.region("tap")
    inner = damaged.box(box.left + 3, box.bottom + 3, box.left + 4, box.bottom + 4)
    small = inner.sized(int(0.5 / damaged.dbu)) - inner
    # keep the small ring clear of every other shape: it goes over the inside of the first opening
    parts = [small, tap] if first == "small" else [tap, small]
    damaged.replace("tap", db.Region())
    for part in parts:
        damaged.cell.shapes(damaged.index("tap")).insert(part)
    damaged.cell.shapes(damaged.index("psdm")).insert(small.sized(int(0.2 / damaged.dbu)))
    found = ring.check(damaged.write(tmp_path / "a.gds"))
    assert found.size == pytest.approx((box.width(), box.height()))
    assert ring_region.count() == 1


# BAD FILES
def test_missing_gds(tmp_path):
    with pytest.raises(ring.RingError, match="no such GDS file"):
        ring.check(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(ring.RingError, match="not a readable GDS file"):
        ring.check(garbled)
    assert main(["check-ring", str(garbled)]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_two_top_cells(built, tmp_path):
    copy = Copy(built)
    copy.layout.create_cell("stray")
    with pytest.raises(ring.RingError, match="2 top cells"):
        ring.check(copy.write(tmp_path / "a.gds"))


# RANDOM DRAW
def test_same_seed_same_mutants(built):
    assert ringdraw.draw(built, 7, 5) == ringdraw.draw(built, 7, 5)
    assert ringdraw.draw(built, 7, 5) != ringdraw.draw(built, 8, 5)


def test_draw_of_zero_fails(built):
    with pytest.raises(ring.RingError, match="at least one mutant"):
        ringdraw.draw(built, 1, 0)


def test_cut_mutant_is_caught_and_narrow_one_is_written(built, tmp_path):
    cut = ringdraw.Mutant(0, "cut", 60.0, 0.0, 2.0, 0.0)
    assert not ring.check(ringdraw.apply(built, cut, tmp_path / "cut.gds")).passed
    narrow = ringdraw.Mutant(1, "narrow", 60.0, 0.0, 2.0, 0.2)
    copy = Copy(ringdraw.apply(built, narrow, tmp_path / "narrow.gds"))
    assert copy.ring().area() < Copy(built).ring().area()
