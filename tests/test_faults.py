import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
from conftest import package_copy

from broadstep import netlist, pdk, sizing, spec, spice
from broadstep.layout import amplifier

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
CELL = "tvws_rf_amp"
LAYOUT_PATCHES = ("layout_half_width_slice.patch", "layout_half_length_load.patch", "layout_output_short.patch",
                  "layout_guard_ring_removed.patch")


def layout_of(tmp_path, patch=None):
    """Cells of the layout that a copy of the package draws, with a deliberate test bug patched in if given."""
    copy = package_copy(tmp_path, patch)
    for name in ("specs", "designs"):
        (copy / name).symlink_to(ROOT / name)

    # run from the copy's root, so that its own package is imported and not the editable install's
    done = subprocess.run([sys.executable, "-m", "broadstep.cli", "layout", "specs/tvws-rf-amp.toml"], cwd=copy,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stdout + done.stderr
    library = gdstk.read_gds(copy / "build" / "tvws-rf-amp" / "gds" / f"{CELL}.gds")
    return {cell.name: cell for cell in library.cells}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return layout_of(tmp_path_factory.mktemp("clean"))


def polygons(cell, layer):
    number, datatype = pdk.LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def size(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x1 - x0, y1 - y0


def pieces(cell, layer):
    return len(gdstk.boolean(polygons(cell, layer), [], "or"))


# PATCHES
@pytest.mark.parametrize("patch", LAYOUT_PATCHES)
def test_layout_patch_is_marked_and_applies_cleanly(tmp_path, patch):
    path = ROOT / "tests" / "faults" / patch
    assert path.read_text().startswith("Deliberate test bug:")
    copy = package_copy(tmp_path)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Hunk" not in done.stdout, done.stdout


# LAYOUTS
def test_half_width_slice_narrows_the_input_nfet_of_s0_alone(tmp_path, clean):
    cells = layout_of(tmp_path, "layout_half_width_slice.patch")
    slices = [reference for reference in cells[CELL].references if reference.cell.name.startswith(f"{CELL}_unit")]
    narrow = [reference for reference in slices if reference.cell.name == f"{CELL}_unit_s0"]
    assert len(slices) == 8 and len(narrow) == 1
    pitch = sorted(reference.origin[0] for reference in slices)[1]
    order = amplifier.centroid_order(spec.load(SPEC).slice_units)
    assert narrow[0].origin[0] == pytest.approx(order.index(0) * pitch)

    full = [size(polygon)[1] for polygon in polygons(clean[f"{CELL}_unit_unit_n"], "diff")]
    assert [size(polygon)[1] for polygon in polygons(cells[f"{CELL}_unit_s0_unit_n"], "diff")] == pytest.approx([width / 2 for width in full])
    assert [size(polygon)[1] for polygon in polygons(cells[f"{CELL}_unit_unit_n"], "diff")] == pytest.approx(full)
    for row in ("unit_p", "switch_in_n", "switch_vb_n"):
        assert [size(polygon) for polygon in polygons(cells[f"{CELL}_unit_s0_{row}"], "diff")] == \
            [size(polygon) for polygon in polygons(clean[f"{CELL}_unit_{row}"], "diff")]


def test_half_length_load_halves_every_load_section(tmp_path, clean):
    cells = layout_of(tmp_path, "layout_half_length_load.patch")

    # the marker of a lying section runs along x over its drawn length
    def lengths(cells, name):
        return [size(polygon)[0] for polygon in polygons(cells[name], "poly_res")]

    before, after = lengths(clean, f"{CELL}_rload"), lengths(cells, f"{CELL}_rload")
    assert len(after) == len(before) == 6
    assert after == pytest.approx([length / 2 for length in before], abs=pdk.GRID)
    assert lengths(cells, f"{CELL}_rf") == pytest.approx(lengths(clean, f"{CELL}_rf"))


def test_output_short_joins_an_out_head_to_a_vdd_head_on_met1(tmp_path, clean):
    cells = layout_of(tmp_path, "layout_output_short.patch")
    group = f"{CELL}_resistors"
    assert len(polygons(cells[group], "met1")) == len(polygons(clean[group], "met1")) + 1
    assert pieces(cells[group], "met1") == pieces(clean[group], "met1") - 1


def test_guard_ring_removed_leaves_no_p_tap(tmp_path, clean):
    cells = layout_of(tmp_path, "layout_guard_ring_removed.patch")
    guard = f"{CELL}_guard"
    assert polygons(clean[guard], "tap") and polygons(clean[guard], "psdm")
    assert not polygons(cells[guard], "tap") and not polygons(cells[guard], "psdm")

    def p_taps(cells):
        return gdstk.boolean(polygons(cells[CELL], "tap"), polygons(cells[CELL], "psdm"), "and")

    assert p_taps(clean) and not p_taps(cells)


# OUTPUT SHORT ON THE SCHEMATIC
# signoff can't extract a layout whose ports out and vdd are shorted, so the spec entries of output-short get no
# value. This run stands in for them: the ac testbench at tt on the schematic with out strapped to vdd.
STRAP_OHMS = 0.1


@pytest.mark.parametrize("path", sorted((ROOT / "specs").glob("*.toml")), ids=lambda path: path.stem)
def test_output_short_fails_its_gain_and_current_rows_on_the_schematic(tmp_path, path):
    read = spec.load(path)
    sized = sizing.load(ROOT / "designs" / read.name / "sizing.json")
    text = netlist.schematic(read, sized)
    top = f".ends {read.cell}\n"
    assert text.count(top) == 1
    strapped = tmp_path / "strapped.spice"
    strapped.write_text(text.replace(top, f"rstrap out vdd {STRAP_OHMS:g}\n{top}"))
    figures = {}
    for name, cell in (("clean", tmp_path / "clean.spice"), ("strapped", strapped)):
        if name == "clean":
            cell.write_text(text)
        deck = spice.deck(f"{read.cell} ac testbench at tt, {name}", read.bench_models("tt"), cell,
                          netlist.bench("ac", read))
        place = spice.prepare(tmp_path / name, deck)
        figures[name] = spice.figures(spice.run(place), ["gain_c3_470_db", "idd_c3_ma"], place / "run.log")
    gain, current = read.limits["gain_max"].low, read.limits["supply_current"].high
    assert figures["clean"]["gain_c3_470_db"] > gain and 1e-3 * figures["clean"]["idd_c3_ma"] < current
    assert figures["strapped"]["gain_c3_470_db"] < gain
    assert 1e-3 * figures["strapped"]["idd_c3_ma"] > current


# PREDICTED FAULT FIGURES
def report_table(heading):
    """Rows of the first table after the line that starts with heading in the committed sizing report."""
    lines = (ROOT / "designs" / "tvws-rf-amp" / "sizing.md").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    rows = []
    for line in lines[start:]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            break
    header, body = rows[0], rows[2:]
    return [dict(zip(header, row)) for row in body]


def decibels(cell):
    assert cell.endswith(" dB"), cell
    return float(cell[:-3])


def test_half_length_load_is_predicted_to_fail_gain_max_698():
    """The gain entry of the half-length fault is planted because the sizing report puts the row under its limit."""
    rows = report_table("Rup and Rdn at half their body length")
    assert {row["corner"] for row in rows} == {corner.name for corner in spec.load(SPEC).corners}
    least = min(decibels(row["gain_max_698"]) for row in rows)
    assert least < spec.load(SPEC).limits["gain_max"].low


def test_half_width_slice_is_predicted_half_a_decibel_past_the_step_limit():
    rows = report_table("| corner | nfet, step1_470")
    least = min(decibels(row[name]) for row in rows for name in ("nfet, step1_470", "nfet, step1_698"))
    assert least >= spec.load(SPEC).limits["step"].high + 0.5
