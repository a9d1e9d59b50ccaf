import math
from itertools import product
from pathlib import Path

import gdstk
import pytest

from broadstep import netlist, pdk, sizing, spec
from broadstep.layout import amplifier, devices, rings

ROOT = Path(__file__).resolve().parent.parent
SIDE_GOAL_UM = 60.0


@pytest.fixture(scope="module")
def design():
    read = spec.load(ROOT / "specs" / "tvws-rf-amp.toml")
    sized = sizing.load(ROOT / "designs" / read.name / "sizing.json")
    library = amplifier.build(read, sized)
    return read, sized, {cell.name: cell for cell in library.cells}


def polygons(cell, layer, depth=None):
    number, datatype = pdk.LAYERS[layer]
    return cell.get_polygons(depth=depth, layer=number, datatype=datatype)


def gates(cell):
    return gdstk.boolean(polygons(cell, "poly"), polygons(cell, "diff"), "and")


def extent(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x1 - x0) * (y1 - y0)


def gate_groups(cell):
    """Gates per piece of merged poly: real fingers share the gate bar, each dummy stands alone."""
    pieces = gdstk.boolean(polygons(cell, "poly"), [], "or")
    return sorted(sum(1 for gate in gates(cell) if gdstk.inside([gate.points.mean(axis=0)], piece)[0]) for piece in pieces)


def test_fingers_and_dummies(design):
    read, sized, cells = design
    for row, *_ in amplifier.ROWS:
        assert gate_groups(cells[f"{read.cell}_unit_{row}"]) == sorted([1, 1, sized[row].fingers]), row
    control = cells[f"{read.cell}_control"]
    found = sorted(gate_groups(reference.cell)[-1] for reference in control.references if not reference.cell.name.endswith("_well"))
    expected = [sized["control_n"].fingers] * (read.codes - 1) + [sized["control_p"].fingers] * (read.codes - 1)
    assert found == sorted(expected + [sized["replica_n"].fingers, sized["replica_p"].fingers])
    assert len(gates(cells[f"{read.cell}_decap"])) == sized.decap.fingers


def test_one_label_per_port_on_metal(design):
    read, _, cells = design
    top = cells[read.cell]
    for port in netlist.ports(read):
        labels = [label for label in top.labels if label.text == port]
        assert len(labels) == 1, port
        metal = next(name for name, pair in pdk.LAYERS.items() if pair == (labels[0].layer, labels[0].texttype))
        assert metal.endswith("_label") and metal != "li1_label", port
        for layer in (metal.replace("_label", ""), metal.replace("_label", "_pin")):
            assert any(gdstk.inside([labels[0].origin], polygon)[0] for polygon in polygons(top, layer, depth=0)), (port, layer)


def test_guard_ring_closes_round_every_device(design):
    read, _, cells = design
    top = cells[read.cell]
    ptap = gdstk.boolean(polygons(top, "tap"), polygons(top, "psdm"), "and")
    assert ptap, "no p+ tap in the layout"
    (x0, y0), (x1, y1) = max(ptap, key=extent).bounding_box()
    width = rings.tap_width()
    frame = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), gdstk.rectangle((x0 + width, y0 + width), (x1 - width, y1 - width)), "not")
    assert not gdstk.boolean(frame, ptap, "not"), "the guard ring has a gap"
    for layer in ("diff", "poly"):
        for polygon in polygons(top, layer):
            (a0, b0), (a1, b1) = polygon.bounding_box()
            assert x0 + width <= a0 and a1 <= x1 - width and y0 + width <= b0 and b1 <= y1 - width, layer


def test_bounding_box_meets_the_area_row(design):
    read, _, cells = design
    (x0, y0), (x1, y1) = cells[read.cell].bounding_box()
    assert (x1 - x0) * (y1 - y0) <= read.limits["area"].high * 1e12


# A listed miss: the optimiser's switch to in has 32 nfet fingers a unit, and the slices stand in one row, so the
# block is about 136 um wide and 51 um tall.
@pytest.mark.xfail(strict=True, reason="the block is wider than the 60 um side goal of the plan")
def test_bounding_box_meets_the_side_goal(design):
    read, _, cells = design
    (x0, y0), (x1, y1) = cells[read.cell].bounding_box()
    assert x1 - x0 <= SIDE_GOAL_UM and y1 - y0 <= SIDE_GOAL_UM


def test_gate_widths_follow_the_sizing(design):
    read, sized, cells = design
    top = cells[read.cell]
    wells = polygons(top, "nwell")
    wanted = {"pfet": {(sized["unit_p"].width, sized["unit_p"].length)},
              "nfet": {(sized["unit_n"].width, sized["unit_n"].length), (sized.decap.width, sized.decap.length)}}
    for gate in gates(top):
        (x0, y0), (x1, y1) = gate.bounding_box()
        kind = "pfet" if any(gdstk.inside([gate.points.mean(axis=0)], well)[0] for well in wells) else "nfet"
        assert (round(y1 - y0, 3), round(x1 - x0, 3)) in wanted[kind]


def test_resistor_bodies(design):
    read, sized, cells = design
    for name, resistors in (("rf", [sized["feedback"]]), ("rload", [sized["load_up"], sized["load_down"]])):
        markers = polygons(cells[f"{read.cell}_{name}"], "poly_res")
        assert len(markers) == sum(resistor.sections for resistor in resistors) + 2
        for marker in markers:
            (x0, y0), (x1, y1) = marker.bounding_box()
            assert round(x1 - x0, 3) == resistors[0].length and round(y1 - y0, 3) == resistors[0].width


def test_common_centroid_order(design):
    read, _, _ = design
    assert amplifier.centroid_order(read.slice_units) == [3, 2, 3, 1, 0, 3, 2, 3]


def test_one_slice_placed_in_a_row(design):
    read, _, cells = design
    placed = [reference for reference in cells[read.cell].references if reference.cell.name == f"{read.cell}_unit"]
    assert len(placed) == sum(read.slice_units)
    assert len({round(reference.origin[1], 3) for reference in placed}) == 1


def strap_spans(cell, layer, width, pitch):
    """y spans over the diffusion of the vertical strips of a layer, by diffusion index."""
    spans = {}
    for polygon in polygons(cell, layer):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        column = round((x0 + x1) / 2 / pitch)
        if x1 - x0 < 0.3 < y1 - y0 and abs((x0 + x1) / 2 - column * pitch) < 1e-6:
            spans.setdefault(column, []).append((max(y0, 0), min(y1, width)))
    return spans


def test_split_straps_never_run_side_by_side(design):
    read, sized, cells = design
    for row, *_, shares in amplifier.ROWS:
        if sum(shares) > 1:
            continue
        part = sized[row]
        pitch = devices.MosFrame(part.width, part.length).pitch
        last = part.fingers + 1
        for layer, first in (("met1", 1), ("li1", 2)):
            spans = strap_spans(cells[f"{read.cell}_unit_{row}"], layer, part.width, pitch)
            for column in range(first, last - first + 1):
                for low, high in spans.get(column, []):
                    for other_low, other_high in spans.get(column + 1, []):
                        assert min(high, other_high) <= max(low, other_low) + 1e-6, (row, layer, column)


def test_gate_line_keeps_clear_of_in_and_out(design):
    _, sized, _ = design
    planner = amplifier.Planner(sized)
    plan = planner.plan()
    track = plan.tracks["g"]
    assert abs(track - plan.tracks["out"]) > 1
    low, high = amplifier.extent("g")
    for index, (row, *_) in enumerate(amplifier.ROWS):
        if low < index + 0.5 < high:
            nets = planner.nets(index, plan.ups[row])
            column = track - plan.offsets[row]
            if 0 <= column < len(nets):
                assert nets[column] not in ("in", "out"), row


def slice_sizing(**fingers):
    """The six slice rows alone, on 4 um by 0.15 um fingers, for the planner."""
    devices = {row: sizing.Mos(pdk.NFET if row.endswith("_n") else pdk.PFET, 4.0, 0.15, fingers.get(row, 1)) for row, *_ in amplifier.ROWS}
    return sizing.Sizing("slice", devices, None, {})


def exhaustive_plan(planner):
    """Every set of line tracks in product order; a later set must cost strictly less to replace the best."""
    best, rows = None, {}
    # a track beyond a row's reach costs inf there, so every track is tried
    for picked in product(range(1, planner.span), repeat=len(amplifier.LINES)):
        tracks = dict(zip(amplifier.LINES, picked))
        if len(set(picked)) < len(picked) or planner.clash(tracks):
            continue
        total, chosen = amplifier.EDGE_COST * planner.exposed(tracks), {}
        for index, name in enumerate(planner.names):
            key = (index, tuple(tracks[line] for line in planner.touching[index]))
            if key not in rows:
                own = {line: tracks[line] for line in planner.touching[index]}
                rows[key] = min((planner.cost(index, choice, own), choice) for choice in planner.choices[name])
            total += rows[key][0]
            if best is not None and total >= best[0]:
                break
            chosen[name] = rows[key][1]
        else:
            if total < math.inf:
                best = (total, tracks, chosen)
    if best is None:
        return None
    return planner.finish(best[1], best[2])


@pytest.mark.parametrize("fingers", [{}, {"unit_n": 6}, {"unit_p": 4}, {"unit_n": 2, "unit_p": 2, "switch_vb_p": 4, "switch_in_p": 4}],
                         ids=["single", "wide_unit_n", "wide_unit_p", "wide_p_switches"])
def test_plan_matches_exhaustive_search(fingers):
    sized = slice_sizing(**fingers)
    for widen in range(amplifier.WIDEN_TRACKS + 1):
        expected = exhaustive_plan(amplifier.Planner(sized, widen))
        if expected is not None:
            break
        with pytest.raises(amplifier.LayoutError):
            amplifier.Planner(sized, widen).plan()
    assert expected is not None
    assert amplifier.Planner(sized, widen).plan() == expected
    assert amplifier.plan_slice(sized) == expected


def cut_gaps(cell, layer):
    """Least edge-to-edge distance between two cuts of a layer that sit side by side or end to end."""
    boxes = [polygon.bounding_box() for polygon in polygons(cell, layer)]
    least = float("inf")
    for index, ((a0, b0), (a1, b1)) in enumerate(boxes):
        for (c0, d0), (c1, d1) in boxes[index + 1:]:
            dx, dy = max(c0 - a1, a0 - c1, 0), max(d0 - b1, b0 - d1, 0)
            least = min(least, (dx * dx + dy * dy) ** 0.5)
    return least


def test_ring_cuts_keep_their_spacing_at_every_height():
    # one mcon pitch of ring heights, on the grid, so that every end gap of the side strips comes up
    crowded = []
    for step in range(80):
        height = round(3.0 + step * pdk.GRID, 3)
        ring = rings.tap_ring("ring", amplifier.Box(0, 0, 4.0, height), "ptap", bars=[(1.2, 1.2 + rings.tap_width())])
        crowded += [(layer, height) for layer in ("licon", "mcon") if cut_gaps(ring.cell, layer) < pdk.rule(f"{layer}.space") - 1e-6]
    assert not crowded


def test_unit_fingers_contacted_at_both_ends(design):
    read, sized, cells = design
    for row in amplifier.BOTH_ENDS:
        part = sized[row]
        cell = cells[f"{read.cell}_unit_{row}"]
        contacts = gdstk.boolean(polygons(cell, "licon"), polygons(cell, "poly"), "and")
        frame = devices.MosFrame(part.width, part.length, both=True)
        for finger in range(1, part.fingers + 1):
            x = frame.gate(finger)
            ends = {"above" if polygon.bounding_box()[0][1] > part.width else "below"
                    for polygon in contacts if abs(polygon.points[:, 0].mean() - x) < 1e-6}
            assert ends == {"above", "below"}, (row, finger, ends)


def test_second_bar_pads_only_over_rising_strips():
    part = sizing.Mos(pdk.NFET, 4.0, 0.15, 4)
    assert devices.mosfet(part, "a", low_pads=(1, 3)).port("low@3")
    for pads in ((2,), (0,), (6,)):
        with pytest.raises(devices.LayoutError):
            devices.mosfet(part, "a", low_pads=pads)
