import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from broadstep import lookup, pdk, sizing, spec, spice, tables
from broadstep.checks import tables as table_check
from broadstep.cli import main
from broadstep.lookup import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tables"
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
SIZING = ROOT / "designs" / "tvws-rf-amp" / "sizing.json"
BUILT = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# KIT FIGURES, continuous/models_resistors.spice, models_capacitors.spice and parameters_res_low.spice
XHIGH_SHEET_LOW = 2000.0 - 300.0  # Ohm/sq
XHIGH_BODY_TC = (-1.47e-3 - 5e-7 * XHIGH_SHEET_LOW, 2.7e-6)  # about 25 C
XHIGH_HEAD = 188.2  # Ohm um, each head is XHIGH_HEAD / (weff + 1.41)
XHIGH_HEAD_TC = (-4.3e-4, -1.3e-5)  # about 25 C
XHIGH_LENGTH_LOSS = 0.0592  # um
HEAD_LOW = 0.875  # sw_poly_head_res at res low
WIDTH_LOSS = {"high_po": 0.001, "xhigh_po": 0.056}  # um, drawn less effective width from 0.69 um up
POLY_CAP = 1.06e-16  # F/um^2 to sub over thick STI, with no perimeter term in the kit
CAP_LENGTH_EXTRA = 2.08  # um, added to l for the capacitance
CAP_SPREAD = {"typ": 1.0, "high": 1.19, "low": 0.81}  # sw_fox_poly_cap



# SYNTHETIC TABLES
AXES = {"length": [0.15, 1.0], "vgs": [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8], "vds": [0.0, 0.6, 1.2, 1.8],
        "vsb": [0.0, 0.9, 1.8]}
SINK = 1e-5  # A/um/V^2, nfet id_w = SINK * vgs * (1 + vds)
SWITCH = 2e-4  # S/um/V, gds_w = SWITCH * vgs
HISS = 1e-24  # A^2/Hz/um/V^2, noise_w = HISS * (1 + length) * vgs
SECTION = {"ohms": [500.0, 470.0], "farads": [1.5e-16, 7.3e-17]}  # intercept and slope per um


def synthetic(kind, name, grid):
    length, vgs, vds, vsb = grid
    if name == "id_w":
        return (SINK if kind == "nfet" else SINK / 2) * vgs * (1 + vds) + 0 * length + 0 * vsb
    if name == "gds_w":
        return SWITCH * vgs + 0 * length + 0 * vds + 0 * vsb
    if name == "gm_id":
        return 30 - 10 * vgs + 0 * length + 0 * vds + 0 * vsb
    return 1 + length + 2 * vgs + 3 * vds + 4 * vsb


def write_tables(folder, corner="tt", vdd=1.8):
    place = Path(folder) / corner
    for kind in lookup.DEVICES:
        (place / kind).mkdir(parents=True)
        for name in lookup.QUANTITIES:
            vds = AXES["vds"][1:] if name in lookup.RATIOS else AXES["vds"]
            grid = np.meshgrid(AXES["length"], AXES["vgs"], vds, AXES["vsb"], indexing="ij")
            np.save(place / kind / f"{name}.npy", synthetic(kind, name, grid))
        length, vgs = np.meshgrid(AXES["length"], AXES["vgs"][1:], indexing="ij")
        np.save(place / kind / f"{lookup.NOISE}.npy", HISS * (1 + length) * vgs)
    resistors = {kind: {f"{width:g}": SECTION for width in pdk.RESISTOR_WIDTHS} for kind in pdk.RESISTOR_SHEET}
    header = {"corner": corner, "process": "tt", "temp": 25.0, "vdd": vdd, "res": "typ", "cap": "typ",
              "models": [], "finger_width_um": {"nfet": 4.0, "pfet": 4.0}, "axes": AXES,
              "noise_vgs": AXES["vgs"][1:], "noise_frequency": 470e6, "resistors": resistors}
    (place / lookup.HEADER).write_text(json.dumps(header))
    return place


@pytest.fixture
def made(tmp_path):
    write_tables(tmp_path)
    return lookup.load(tmp_path, "tt")


# GRID
@pytest.mark.parametrize("vdd, step, count", [(1.8, 0.025, 73), (1.6, 0.05, 33), (1.95, 0.1, 21), (1.8, 0.1, 19)])
def test_axis_ends_at_the_supply_in_equal_steps(vdd, step, count):
    values = tables.axis(vdd, step)
    assert len(values) == count and values[0] == 0 and values[-1] == pytest.approx(vdd)
    assert max(np.diff(values)) <= step + 1e-9 and np.ptp(np.diff(values)) < 1e-9


def test_deck_sweeps_every_body_bias_and_saves_every_device():
    corner = next(corner for corner in spec.load(SPEC).corners if corner.name == "ss_hot")
    text = tables.deck(corner, ["* models"])
    assert text.count("\ndc vgs 0 1.6 0.025 vds 0 1.6 0.05\n") == len(tables.axis(1.6, tables.STEPS["vsb"]))
    assert "alter vsbn dc = -1.6\n" in text and "alter vsbp dc = 1.6\n" in text
    for device in tables.devices():
        assert f"{device['instance']} d{device['instance']} g{device['kind'][0]} 0 " in text
        assert f"l{device['instance']} d{device['kind'][0]} d{device['instance']} 1\n" in text
        assert tables.vector(device, "capbd") in text
    assert {device["width"] for device in tables.devices()} == {4.0}
    assert "noise v(" not in text and "res_xhigh_po" not in text


def test_deck_runs_the_noise_and_the_resistors_after_the_sweeps():
    corner = next(corner for corner in spec.load(SPEC).corners if corner.name == "ss_hot")
    text = tables.deck(corner, ["* models"], noise_frequency=470e6)
    points = tables.noise_axis(1.6)
    assert points[0] == 0.025 and points[-1] == 1.6
    assert text.count("\nnoise v(oxn0) vgs lin 1 470000000 470000000\n") == len(points)
    assert text.count("\nnoise v(") == len(points) * len(tables.devices())
    assert text.index("\nnoise v(") > text.rindex("\ndc vgs ")
    assert "\nalter vgs dc = 1.6\nalter vds dc = 1.6\n" in text
    for device in tables.devices():
        assert f"r{device['instance']} o{device['instance']} 0 1 noisy=0\n" in text
    sections = tables.resistor_sections()
    assert len(sections) == 2 * len(pdk.RESISTOR_WIDTHS) * len(tables.RESISTOR_LENGTHS)
    for section in sections:
        assert (f"x{section['tag']} t_{section['tag']} b_{section['tag']} 0 {section['model']} "
                f"l={section['length']} mult=1\n") in text
    assert "\nvohms rtop 0 dc 0.1 ac 1\nvreturn rbottom 0 dc 0 ac 1\n" in text


# LOOKUP
def test_interpolation_between_points(made):
    # multilinear data, so linear interpolation is exact off the grid
    assert made.nfet.at("vth", 0.5, 0.45, 0.7, 0.2) == pytest.approx(1 + 0.5 + 0.9 + 2.1 + 0.8)
    assert made.pfet.at("id_w", 1.0, 1.0, 0.9) == pytest.approx(SINK / 2 * 1.0 * 1.9)
    assert made.pfet.at("cbd_w", 0.5, 0.45, 0.7, 0.2) == pytest.approx(1 + 0.5 + 0.9 + 2.1 + 0.8)
    assert made.nfet.noise(0.5, 0.45) == pytest.approx(HISS * 1.5 * 0.45)
    assert made.pfet.noise(1.0, 1.8) == pytest.approx(HISS * 2.0 * 1.8)


@pytest.mark.parametrize("coordinates, message", [
    ((0.149, 0.9, 0.9, 0.0), "length = 0.149 lies outside"),
    ((1.001, 0.9, 0.9, 0.0), "length = 1.001 lies outside"),
    ((0.15, -0.001, 0.9, 0.0), "vgs = -0.001 lies outside"),
    ((0.15, 1.801, 0.9, 0.0), "vgs = 1.801 lies outside"),
    ((0.15, 0.9, -0.001, 0.0), "vds = -0.001 lies outside"),
    ((0.15, 0.9, 1.801, 0.0), "vds = 1.801 lies outside"),
    ((0.15, 0.9, 0.9, -0.001), "vsb = -0.001 lies outside"),
    ((0.15, 0.9, 0.9, 1.801), "vsb = 1.801 lies outside"),
    ((0.15, math.nan, 0.9, 0.0), "vgs = nan is not a number"),
])
def test_point_outside_the_table_is_refused(made, coordinates, message):
    with pytest.raises(TableError, match=message):
        made.nfet.at("vth", *coordinates)


@pytest.mark.parametrize("coordinates, message", [
    ((0.149, 0.9), "noise_w at length = 0.149 lies outside the table, which spans 0.15 to 1"),
    ((1.001, 0.9), "noise_w at length = 1.001 lies outside"),
    ((0.15, 0.299), "noise_w at vgs = 0.299 lies outside the table, which spans 0.3 to 1.8"),
    ((0.15, 0.0), "noise_w at vgs = 0 lies outside"),
    ((0.15, 1.801), "noise_w at vgs = 1.801 lies outside"),
    ((0.15, math.inf), "vgs = inf is not a number"),
])
def test_noise_point_outside_the_table_is_refused(made, coordinates, message):
    with pytest.raises(TableError, match=message):
        made.pfet.noise(*coordinates)


@pytest.mark.parametrize("coordinates, message", [
    ((0.5, 0.9, 1.801, 0.0), "cbd_w at vds = 1.801 lies outside"),
    ((0.5, -0.001, 0.9, 0.0), "cbd_w at vgs = -0.001 lies outside"),
])
def test_junction_point_outside_the_table_is_refused(made, coordinates, message):
    with pytest.raises(TableError, match=message):
        made.nfet.at("cbd_w", *coordinates)


def test_resistor_section_is_a_line_in_length(made):
    section = made.resistor("xhigh_po", 0.69)
    assert section.ohms(5.0) == pytest.approx(500.0 + 470.0 * 5.0)
    assert section.farads(0.5) == pytest.approx(1.5e-16 + 7.3e-17 * 0.5)
    assert made.resistor("high_po", 5.73).ohms_line == (500.0, 470.0)


@pytest.mark.parametrize("kind, width, message", [
    ("poly", 0.69, "no poly resistor kind 'poly', the tables hold high_po, xhigh_po"),
    ("high_po", 0.7, "no high_po width 0.7 um in the tables, they hold 0.35, 0.69, 1.41, 2.85, 5.73 um"),
    ("high_po", "0.69", "no high_po width '0.69' um"),
])
def test_unknown_resistor_is_refused(made, kind, width, message):
    with pytest.raises(TableError, match=re.escape(message)):
        made.resistor(kind, width)


@pytest.mark.parametrize("length, message", [(0.0, "length 0 um is not positive"),
                                             (-2.0, "length -2 um is not positive"),
                                             (math.nan, "length nan is not a number")])
def test_resistor_length_must_be_positive(made, length, message):
    section = made.resistor("high_po", 0.69)
    for figure in (section.ohms, section.farads):
        with pytest.raises(TableError, match=f"tt high_po 0.69 um: {message}"):
            figure(length)


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("resistors"), "resistors.high_po.1.41 is missing, so the tt tables are incomplete"),
    (lambda found: found["resistors"]["high_po"].pop("1.41"), "resistors.high_po.1.41 is missing"),
    (lambda found: found["resistors"]["high_po"].update({"1.41": "garbled"}), "ohms must be [intercept, slope]"),
    (lambda found: found["resistors"]["high_po"]["1.41"].pop("farads"), "farads must be [intercept, slope]"),
    (lambda found: found["resistors"]["high_po"]["1.41"].update(ohms=[500.0]), "ohms must be [intercept, slope]"),
    (lambda found: found["resistors"]["high_po"]["1.41"].update(ohms=[500.0, "470"]), "not [500.0, '470']"),
    (lambda found: found["resistors"]["high_po"]["1.41"].update(farads=[1e-16, -1e-17]), "with a positive slope"),
])
def test_missing_or_garbled_resistor_entry_is_refused(tmp_path, change, message):
    place = write_tables(tmp_path)
    header = json.loads((place / lookup.HEADER).read_text())
    change(header)
    (place / lookup.HEADER).write_text(json.dumps(header))
    with pytest.raises(TableError, match=re.escape(message)):
        lookup.load(tmp_path, "tt").resistor("high_po", 1.41)


def test_points_on_the_edges_are_inside(made):
    assert made.nfet.at("vth", 0.15, 0.0, 0.0, 0.0) == pytest.approx(1.15)
    assert made.nfet.at("vth", 1.0, 1.8, 1.8, 1.8) == pytest.approx(1 + 1 + 3.6 + 5.4 + 7.2)


def test_ratios_start_at_the_first_drain_voltage_above_zero(made):
    assert made.nfet.at("gds_w", 0.15, 0.9, 0.3) == pytest.approx(SWITCH * 0.9)
    with pytest.raises(TableError, match="gm_id at vds = 0.3 lies outside the table, which spans 0.6 to 1.8"):
        made.nfet.at("gm_id", 0.15, 0.9, 0.3)


def test_unknown_quantity_and_device_are_refused(made):
    with pytest.raises(TableError, match="no quantity named 'gain'"):
        made.nfet.at("gain", 0.15, 0.9, 0.9)
    with pytest.raises(TableError, match="no device type 'nokit'"):
        made.device("nokit")


def test_gm_id_inverts_to_vgs(made):
    assert made.nfet.vgs_for(20.0, 0.15, 0.9) == pytest.approx(1.0)
    assert made.nfet.vgs_for(27.5, 0.5, 1.2, 0.4) == pytest.approx(0.25)
    for target, message in ((30.01, "gm/ID = 30.01 1/V lies outside"), (11.99, "gm/ID = 11.99 1/V lies outside")):
        with pytest.raises(TableError, match=message):
            made.nfet.vgs_for(target, 0.15, 0.9)


def test_gm_id_inverts_on_the_strong_inversion_side_of_the_peak(tmp_path):
    place = write_tables(tmp_path)
    grid = np.meshgrid(AXES["length"], AXES["vgs"], AXES["vds"][1:], AXES["vsb"], indexing="ij")
    np.save(place / "nfet" / "gm_id.npy", 20 - 10 * np.abs(grid[1] - 0.6))
    device = lookup.load(tmp_path, "tt").nfet
    assert device.vgs_for(15.0, 0.15, 0.9) == pytest.approx(1.1)
    assert device.vgs_for(20.0, 0.15, 0.9) == pytest.approx(0.6)
    with pytest.raises(TableError, match="lies outside the table"):
        device.vgs_for(20.01, 0.15, 0.9)


def test_switch_resistance_of_each_half_and_of_the_gate(made):
    ohms = lookup.switch_ohms(made, 0.6, 8.0, 4.0, 0.15)
    assert ohms.nfet == pytest.approx(1 / (SWITCH * 1.2 * 8.0))
    assert ohms.pfet == pytest.approx(1 / (SWITCH * 0.6 * 4.0))
    assert ohms.gate == pytest.approx(1 / (SWITCH * 1.2 * 8.0 + SWITCH * 0.6 * 4.0))
    for node in (-0.01, 1.81):
        with pytest.raises(TableError, match="lies outside the supply"):
            lookup.switch_ohms(made, node, 8.0, 4.0, 0.15)


def test_trip_point_where_the_currents_balance(made):
    # the pfet sinks half the nfet's current a um, so twice the width puts the trip point at mid-supply
    assert lookup.trip_point(made, 4.0, 8.0, 0.15) == pytest.approx(0.9, abs=1e-5)
    assert lookup.trip_point(made, 4.0, 16.0, 0.15) > 0.9 > lookup.trip_point(made, 4.0, 4.0, 0.15)


# BROKEN TABLES
def test_missing_corner_is_refused(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(TableError, match=r"nokit/header.json: missing, so there are no tables for corner 'nokit'"):
        lookup.load(tmp_path, "nokit")


def test_missing_quantity_is_refused(tmp_path):
    place = write_tables(tmp_path)
    (place / "nfet" / "gm_w.npy").unlink()
    tables_read = lookup.load(tmp_path, "tt")
    with pytest.raises(TableError, match="gm_w.npy: missing, so the tt tables are incomplete"):
        tables_read.nfet.at("gm_w", 0.15, 0.9, 0.9)


def test_missing_noise_table_is_refused(tmp_path):
    place = write_tables(tmp_path)
    (place / "pfet" / "noise_w.npy").unlink()
    with pytest.raises(TableError, match=r"pfet/noise_w.npy: missing, so the tt tables are incomplete \(make tables\)"):
        lookup.load(tmp_path, "tt").pfet.noise(0.5, 0.9)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.write_bytes(b"\x93NUMPY garbled"), "not a readable NumPy table"),
    (lambda path: path.write_bytes(path.read_bytes()[:100]), "not a readable NumPy table"),
    (lambda path: np.save(path, np.zeros((2, 7))), "holds an array of shape (2, 7), the header's axes give (2, 6)"),
    (lambda path: np.save(path, np.full((2, 6), np.inf)), "values that are not finite numbers"),
    (lambda path: np.save(path, np.zeros((2, 6))), "noise densities that are not positive"),
])
def test_garbled_noise_table_is_refused(tmp_path, damage, message):
    place = write_tables(tmp_path)
    damage(place / "nfet" / "noise_w.npy")
    with pytest.raises(TableError, match=re.escape(message)):
        lookup.load(tmp_path, "tt").nfet.noise(0.5, 0.9)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.write_bytes(b"\x93NUMPY garbled"), "not a readable NumPy table"),
    (lambda path: path.write_bytes(path.read_bytes()[:200]), "not a readable NumPy table"),
    (lambda path: np.save(path, np.zeros((2, 2))), "holds an array of shape (2, 2)"),
    (lambda path: np.save(path, np.full((2, 7, 4, 3), np.nan)), "values that are not finite numbers"),
])
def test_garbled_quantity_is_refused(tmp_path, damage, message):
    place = write_tables(tmp_path)
    damage(place / "pfet" / "cgg_w.npy")
    with pytest.raises(TableError, match=re.escape(message)):
        lookup.load(tmp_path, "tt").pfet.at("cgg_w", 0.15, 0.9, 0.9)


@pytest.mark.parametrize("change, message", [
    (lambda header: "{not json", "not readable JSON"),
    (lambda header: [], "not a table header"),
    (lambda header: {**header, "corner": "ss_hot"}, "holds corner 'ss_hot', not 'tt'"),
    (lambda header: {**header, "vdd": "1.8"}, "vdd is missing or malformed"),
    (lambda header: {key: value for key, value in header.items() if key != "models"}, "models is missing"),
    (lambda header: {**header, "axes": {**header["axes"], "vgs": [0.0, 0.9, 0.6]}}, "axis 'vgs' does not rise"),
    (lambda header: {**header, "axes": {**header["axes"], "vsb": [0.0]}}, "axis 'vsb' is missing"),
    (lambda header: {**header, "axes": {**header["axes"], "vds": [0.1, 0.6]}}, "vds axis must start at 0"),
    (lambda header: {**header, "finger_width_um": {"nfet": 4.0}}, "finger_width_um.pfet is missing"),
    (lambda header: {key: value for key, value in header.items() if key != "noise_vgs"}, "axis 'noise_vgs' is missing"),
    (lambda header: {**header, "noise_vgs": [0.0, 0.3]}, "the noise_vgs axis must start above 0"),
    (lambda header: {**header, "noise_vgs": [0.3, 0.3]}, "axis 'noise_vgs' does not rise"),
    (lambda header: {**header, "noise_frequency": "470 MHz"}, "noise_frequency is missing or malformed"),
    (lambda header: {**header, "noise_frequency": 0}, "noise_frequency is missing or malformed"),
])
def test_garbled_header_is_refused(tmp_path, change, message):
    place = write_tables(tmp_path)
    header = json.loads((place / lookup.HEADER).read_text())
    changed = change(header)
    (place / lookup.HEADER).write_text(changed if isinstance(changed, str) else json.dumps(changed))
    with pytest.raises(TableError, match=re.escape(message)):
        lookup.load(tmp_path, "tt")


# SERIES RESISTANCE AND TERMINAL FIGURES
def raw_point(shape=(1, 2, 2, 1)):
    """Core figures of a made-up device, the same at every point."""
    values = {"id": 1e-4, "gm": 1e-3, "gds": 5e-5, "gmbs": 2e-4, "vth": 0.5, "cgg": 3e-15, "cgs": -2e-15,
              "cgd": -1e-17, "cdd": 1e-16, "cds": -5e-16, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 0.0,
              "capbd": 1.2e-15}
    return {name: np.full(shape, value) for name, value in values.items()}


def grid_axes():
    return {"length": [0.15], "vgs": [0.8, 0.9], "vds": [0.0, 0.9], "vsb": [0.0]}


def test_series_resistance_is_read_from_the_drop():
    raw, axes = raw_point(), grid_axes()
    vgs = np.array(axes["vgs"])[None, :, None, None]
    vds = np.array(axes["vds"])[None, None, :, None]
    raw["vgs"] = vgs - 16.0 * raw["id"]
    raw["vds"] = vds - 40.0 * raw["id"]
    source, drain = tables.series(raw, axes, 4.0)
    assert source[0] == pytest.approx(16.0) and drain[0] == pytest.approx(24.0)


def test_series_resistance_that_moves_with_bias_is_refused():
    raw, axes = raw_point(), grid_axes()
    raw["id"] = raw["id"] * np.array([1.0, 2.0])[None, :, None, None]
    raw["vgs"] = np.array(axes["vgs"])[None, :, None, None] - 16.0 * 1e-4 + 0 * raw["id"]
    raw["vds"] = np.array(axes["vds"])[None, None, :, None] - 32.0 * raw["id"]
    with pytest.raises(TableError, match="the series resistance moves with bias"):
        tables.series(raw, axes, 4.0)


def test_series_resistance_needs_a_conducting_point():
    raw, axes = raw_point(), grid_axes()
    raw["id"] = np.full_like(raw["id"], 1e-9)
    raw["vgs"], raw["vds"] = raw["id"] * 0, raw["id"] * 0
    with pytest.raises(TableError, match="no point carries"):
        tables.series(raw, axes, 4.0)


def test_terminal_figures_without_series_resistance_are_the_core_figures():
    raw = raw_point()
    found = tables.quantities(raw, 4.0, np.zeros(1), np.zeros(1))
    assert found["gm_w"][0, 0, 0, 0] == pytest.approx(1e-3 / 4)
    assert found["cgg_w"][0, 0, 0, 0] == pytest.approx(5e-15 / 4)
    assert found["cgd_w"][0, 0, 0, 0] == pytest.approx((1e-15 + 1e-17) / 4)
    assert found["cgs_w"][0, 0, 0, 0] == pytest.approx(3e-15 / 4)
    assert found["cdd_w"][0, 0, 0, 0] == pytest.approx(2.3e-15 / 4)
    assert found["cbd_w"][0, 0, 0, 0] == pytest.approx(1.2e-15 / 4)
    assert found["ft"][0, 0, 0, 0] == pytest.approx(1e-3 / (2 * math.pi * 5e-15))
    assert found["gm_id"][0, 0, 0, 0] == pytest.approx(10.0)
    assert found["gm_gds"][0, 0, 0, 0] == pytest.approx(20.0)


def test_series_resistance_lowers_gm_by_the_hand_figure():
    # 1 + (gm + gmb) Rs + gds (Rs + Rd) with 20 Ohm each side
    found = tables.quantities(raw_point(), 4.0, np.array([20.0]), np.array([20.0]))
    divisor = 1 + 1.2e-3 * 20 + 5e-5 * 40
    assert found["gm_w"][0, 0, 0, 0] == pytest.approx(1e-3 / divisor / 4)
    assert found["gm_gds"][0, 0, 0, 0] == pytest.approx(20.0)


# NOISE AND RESISTOR FIGURES
def test_printed_noise_fills_each_length_and_gate_voltage():
    printed = {name: 1e-25 * index for index, name in enumerate(tables.figure_names(1.8))}
    noise = tables.channel_noise(printed, 1.8)
    points = len(tables.noise_axis(1.8))
    assert noise["nfet"].shape == noise["pfet"].shape == (len(tables.LENGTHS), points)
    assert noise["nfet"][0, 0] == printed["noise_xn0_0"] and noise["pfet"][4, 71] == printed["noise_xp4_71"]


@pytest.mark.parametrize("share, broken", [(0.99, False), (1.01, True)])
def test_printed_noise_just_past_its_ceiling_is_refused(share, broken):
    printed = {name: 1e-23 for name in tables.figure_names(1.8)}
    printed["noise_xp3_42"] = share * tables.NOISE_CEILING
    if broken:
        with pytest.raises(TableError, match="noise_xp3_42 is .* so the printed figure is broken"):
            tables.channel_noise(printed, 1.8)
    else:
        assert tables.channel_noise(printed, 1.8)["pfet"].max() == printed["noise_xp3_42"]


def test_runs_keep_model_warnings_out_of_the_log():
    assert "set ng_nomodcheck" in spice.SPICEINIT.splitlines()


def test_resistor_lines_from_the_two_lengths():
    printed = {}
    for section in tables.resistor_sections():
        printed[f"ohms_{section['tag']}"] = 200.0 + 3000.0 * section["length"]
        printed[f"farads_{section['tag']}"] = 1e-16 + 6e-17 * section["length"]
    lines = tables.resistor_lines(printed)
    assert sorted(lines) == ["high_po", "xhigh_po"]
    assert sorted(lines["high_po"]) == ["0.35", "0.69", "1.41", "2.85", "5.73"]
    assert lines["xhigh_po"]["2.85"]["ohms"] == pytest.approx([200.0, 3000.0])
    assert lines["high_po"]["0.35"]["farads"] == pytest.approx([1e-16, 6e-17])
    printed["farads_high_po_1_1"] = printed["farads_high_po_1_0"]
    with pytest.raises(TableError, match="high_po 0.69 um: farads of .* do not rise"):
        tables.resistor_lines(printed)


def test_noise_load_share_from_the_drain_admittance():
    axes = {"length": [0.15], "vgs": [0.0, 0.5, 1.0], "vds": [0.0, 0.5, 1.0], "vsb": [0.0]}
    found = {"gds_w": np.full((1, 3, 3, 1), 1e-4), "cdd_w": np.zeros((1, 3, 3, 1))}
    assert tables.load_share(found, axes, 4.0, 470e6) == pytest.approx(4e-4)
    found["cdd_w"][0, 2, 2, 0] = 1e-15
    reactive = 2 * math.pi * 470e6 * 1e-15
    assert tables.load_share(found, axes, 4.0, 470e6) == pytest.approx(4.0 * math.hypot(1e-4, reactive))


# RAW FILES
def test_raw_file_faults_are_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such raw file"):
        spice.read_raw(tmp_path / "absent.raw")
    header = "Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n" \
             "\t0\tv(a)\tvoltage\n\t1\ti(@m.x[id])\tcurrent\nBinary:\n"
    good = tmp_path / "good.raw"
    good.write_bytes(header.encode() + np.arange(4, dtype="<f8").tobytes())
    assert list(spice.read_raw(good)) == ["v(a)", "@m.x[id]"]
    assert spice.read_raw(good)["@m.x[id]"].tolist() == [1.0, 3.0]
    cases = {
        "short.raw": header.encode() + np.arange(3, dtype="<f8").tobytes(),
        "text.raw": header.replace("Binary:", "Values:").encode(),
        "complex.raw": header.replace("Flags: real", "Flags: complex").encode() + bytes(32),
        "count.raw": header.replace("No. Variables: 2", "No. Variables: 3").encode() + bytes(48),
    }
    for name, data in cases.items():
        (tmp_path / name).write_bytes(data)
        with pytest.raises(spice.SpiceError):
            spice.read_raw(tmp_path / name)


# TABLE CHECK ARITHMETIC
@pytest.mark.parametrize("kind", sorted(table_check.LIMITS))
def test_each_limit_is_held_exactly(kind):
    limit = table_check.LIMITS[kind]
    figure = kind if kind == "switch_ohm" else f"{kind}_nfet"
    for table, passed in ((1 + limit - 1e-4, True), (1 + limit + 1e-4, False), (1 - limit - 1e-4, False)):
        rows = table_check.compare("tt", {figure: table * 2.0}, {figure: 2.0})
        assert rows[0].passed is passed


def test_trip_point_limit_is_in_volts():
    for table, passed in ((0.8099, True), (0.8101, False), (0.7899, False)):
        assert table_check.compare("tt", {"trip_v": table}, {"trip_v": 0.8})[0].passed is passed


def test_sign_error_fails_however_small():
    assert not table_check.compare("tt", {"cgd_pfet": -1.3e-17}, {"cgd_pfet": 1.3e-17})[0].passed
    assert not table_check.compare("tt", {"gm_nfet": 1e-4}, {"gm_nfet": 0.0})[0].passed


def test_worst_row_is_found_in_either_order():
    small = table_check.Row("tt", "gm_nfet", 1.01, 1.0, 0.02)
    large = table_check.Row("ss_hot", "cgg_pfet", 1.04, 1.0, 0.05)
    assert table_check.worst([small, large]) is large
    assert table_check.worst([large, small]) is large
    with pytest.raises(TableError, match="no rows"):
        table_check.worst([])


def test_missing_or_garbled_run_figure_fails():
    with pytest.raises(TableError, match="the check run gives no gm_nfet"):
        table_check.compare("tt", {"gm_nfet": 1.0}, {})
    with pytest.raises(spice.SpiceError, match="gm_nfet is not a finite number"):
        spice.figures("gm_nfet = garbled\n", ["gm_nfet"], "run.log")
    with pytest.raises(spice.SpiceError, match="printed no cgg_nfet"):
        spice.figures("gm_nfet = 1.0\n", ["gm_nfet", "cgg_nfet"], "run.log")


def test_report_counts_the_failures():
    rows = [table_check.Row("tt", "gm_nfet", 1.03, 1.0, 0.02), table_check.Row("tt", "trip_v", 0.8, 0.8, 0.01, True)]
    text = table_check.report(rows)
    assert "| tt | gm_nfet | S/um | 1.03 | 1 | 3.00 % | 2 % | FAIL |" in text
    assert "| tt | trip_v | V | 0.8 | 0.8 | 0.00 mV | 10 mV | pass |" in text
    assert text.endswith("1 of 2 figures fail.\n")


def test_check_refuses_a_sizing_at_another_finger_width(made):
    data = json.loads(SIZING.read_text())
    data["finger_width_um"]["nfet"] = 3.0
    with pytest.raises(TableError, match="the sizing draws nfet fingers of 3 um, the tt tables hold 4 um"):
        table_check.predict(sizing.parse(data), made)


def test_unknown_corner_is_refused_before_any_run(capsys):
    assert main(["tables", str(SPEC), "--corner", "nokit"]) == 1
    assert "no corner named 'nokit'" in capsys.readouterr().err


# BUILT TABLES
def built(corner):
    if not (BUILT / corner / lookup.HEADER).is_file():
        pytest.fail(f"{BUILT / corner} holds no tables, run make tables first")
    return lookup.load(BUILT, corner)


def test_built_tables_hold_the_drawn_finger_and_the_corner_supply():
    specification = spec.load(SPEC)
    drawn = sizing.load(SIZING)
    for corner in specification.corners:
        header = built(corner.name).header
        assert (header["process"], header["temp"], header["vdd"]) == (corner.process, corner.temp, corner.vdd)
        assert header["axes"]["vgs"][-1] == pytest.approx(corner.vdd)
        assert header["noise_vgs"] == header["axes"]["vgs"][1:]
        assert header["noise_frequency"] == specification.band[0] == 470e6
        for kind in lookup.DEVICES:
            assert np.load(BUILT / corner.name / kind / "noise_w.npy").shape == (len(tables.LENGTHS),
                                                                                 len(header["noise_vgs"]))
        for name, device in drawn.devices.items():
            assert device.width == header["finger_width_um"]["nfet" if name.endswith("_n") else "pfet"]


@pytest.mark.parametrize("kind, sheet", [("nfet", 89.1 / 4.0 + 443.5), ("pfet", 361 / 4.0 + 1489)])
def test_series_resistance_is_the_kit_sheet_resistance_times_the_squares(kind, sheet):
    # the subcircuits set rsh from nf/w and nrs = nrd = 0.14/w, at w = 4 um
    for corner in ("tt", "ss_hot"):
        found = built(corner).header["series_ohm"][kind]
        for ohms in found["source"] + found["drain"]:
            assert ohms == pytest.approx(sheet * 0.14 / 4.0, rel=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_square_law_in_strong_inversion(corner, kind):
    # 1 um, so velocity saturation is small; at 0.15 um the square law gives up to 50 % more gm
    device = built(corner).device(kind)
    vgs = device.at("vth", 1.0, 0.9, 0.9) + 0.3
    hand = 2 * device.at("id_w", 1.0, vgs, 0.9) / (vgs - device.at("vth", 1.0, vgs, 0.9))
    assert device.at("gm_w", 1.0, vgs, 0.9) == pytest.approx(hand, rel=0.3)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_weak_inversion_gm_id_is_q_over_n_k_t(corner, kind):
    # n = 1 + Cdep/Cox, which is 1 + gmb/gm in weak inversion
    read = built(corner)
    device = read.device(kind)
    slope = 1 + device.at("gmb_w", 1.0, 0.3, 0.9) / device.at("gm_w", 1.0, 0.3, 0.9)
    hand = CHARGE / (slope * BOLTZMANN * (read.header["temp"] + 273.15))
    assert device.at("gm_id", 1.0, 0.3, 0.9) == pytest.approx(hand, rel=0.2)


# NOISE AND RESISTORS AGAINST HAND FIGURES
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("kind, low, high", [("nfet", 1.5, 3.0), ("pfet", 0.5, 1.5)])
def test_channel_noise_of_a_long_device_is_four_k_t_gamma_gm(tools, corner, kind, low, high):
    # L = 1 um at VGS = VDS = Vth + 0.3 V. The tables give gamma = 2.19 (tt) and 2.28 (ss_hot) for the nfet and
    # 1.07 and 1.10 for the pfet. The nfet sits above the long-channel band because the kit's holistic
    # channel noise (tnoimod = 1) makes it so, and ngspice's own breakdown puts 96 % of the total in that term.
    read = built(corner)
    device = read.device(kind)
    vgs = device.at("vth", 1.0, 0.9, 0.9) + 0.3
    thermal = 4 * BOLTZMANN * (read.header["temp"] + 273.15) * device.at("gm_w", 1.0, vgs, vgs)
    assert low < device.noise(1.0, vgs) / thermal < high


@pytest.mark.parametrize("kind", ["high_po", "xhigh_po"])
def test_section_resistance_at_tt_is_the_kit_equation(tools, kind):
    # the high_po body's tnom is 30 C, so at 25 C the table is 0.25 % below the nominal equation
    section = built("tt").resistor(kind, 0.69)
    for length in (1.0, 5.0, 20.0):
        assert section.ohms(length) == pytest.approx(sizing.Resistor(kind, 0.69, length, 1).section_ohms(),
                                                     rel=5e-3)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="ngspice 45 drops a resistor model's tc1 and tc2 where r depends on v(), as the xhigh_po "
                          "body's does, so the table is 19 % above this figure")
def test_xhigh_po_body_at_ss_hot_follows_the_kit_temperature_coefficients(tools):
    read = built("ss_hot")
    rise = read.header["temp"] - 25.0
    tc1, tc2 = XHIGH_BODY_TC
    hand = XHIGH_SHEET_LOW * (1 + tc1 * rise + tc2 * rise ** 2) / (0.69 - WIDTH_LOSS["xhigh_po"])
    assert read.resistor("xhigh_po", 0.69).ohms_line[1] == pytest.approx(hand, rel=0.01)


def test_xhigh_po_at_ss_hot_is_the_low_sheet_without_a_body_temperature_coefficient(tools):
    read = built("ss_hot")
    rise = read.header["temp"] - 25.0
    width = 0.69 - WIDTH_LOSS["xhigh_po"]
    body = XHIGH_SHEET_LOW / width
    tc1, tc2 = XHIGH_HEAD_TC
    head = XHIGH_HEAD * HEAD_LOW * (1 + tc1 * rise + tc2 * rise ** 2) / (width + 1.41)
    section = read.resistor("xhigh_po", 0.69)
    assert section.ohms_line[1] == pytest.approx(body, rel=0.01)
    assert section.ohms(10.0) == pytest.approx(2 * head + body * (10.0 - XHIGH_LENGTH_LOSS), rel=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("kind", ["high_po", "xhigh_po"])
def test_resistor_capacitance_is_the_kit_area_figure(tools, corner, kind):
    read = built(corner)
    section = read.resistor(kind, 0.69)
    for length in (2.0, 10.0):
        hand = POLY_CAP * CAP_SPREAD[read.header["cap"]] * (0.69 - WIDTH_LOSS[kind]) * (length + CAP_LENGTH_EXTRA)
        assert section.farads(length) == pytest.approx(hand, rel=0.1)


# PLANTED TABLE BUGS
def patched_tables(tmp_path, patch):
    """tt tables built by a copy of the package with a deliberate bug patched in."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "broadstep", copy / "broadstep", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("import sys; from broadstep import spec, tables; "
              f"tables.build(spec.load({str(SPEC)!r}), folder=sys.argv[1], names=['tt'])")
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "tables")], cwd=copy, capture_output=True,
                          text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    return tmp_path / "tables"


@pytest.mark.parametrize("patch, figures", [
    ("core_gm.patch", {"gm_nfet"}),
    ("cgd_sign.patch", {"cgd_nfet", "cgd_pfet"}),
])
def test_planted_table_bug_fails_the_check(tools, tmp_path, patch, figures):
    specification = spec.load(SPEC)
    corner = next(corner for corner in specification.corners if corner.name == "tt")
    rows = table_check.check_corner(corner, sizing.load(SIZING), patched_tables(tmp_path, patch), tmp_path / "check")
    failed = {row.figure for row in rows if not row.passed}
    assert figures <= failed


# GRID INTERPOLATION
def test_grid_is_bilinear_inside_a_cell_and_exact_on_the_last_edge():
    values = np.array([[0.0, 1.0, 4.0], [10.0, 11.0, 14.0]])
    grid = lookup.Grid([[0.0, 2.0], [0.0, 1.0, 3.0]], values)
    assert grid.at([0.5, 0.5]) == pytest.approx(0.75 * 0.5 + 0.25 * 10.5)
    assert grid.at([2.0, 3.0]) == pytest.approx(14.0)
    assert grid.at([0.0, 2.0]) == pytest.approx(2.5)
    assert list(grid([[0.0, 0.0], [2.0, 1.0]])) == pytest.approx([0.0, 11.0])
