import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from broadstep import spec, spice
from broadstep.checks import bench as bench_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
BOLTZMANN = 1.380649e-23
KELVIN = 298.15


@pytest.fixture(scope="module")
def read():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return spec.load(ROOT / "specs" / "tvws-rf-amp.toml")


def run(read, folder, bench, standin, gm0=1e-3):
    """One testbench on a stand-in, behind the lines that signoff puts ahead of it at tt."""
    deck = bench_check.deck(read, bench_check.tt(read), bench, CASES / standin, {"gm0": gm0})
    place = spice.prepare(Path(folder) / bench, deck)
    return spice.figures(spice.run(place), [], place / "run.log")


def frequencies(read):
    low, high = read.band
    return np.linspace(low, high, int(round((high - low) / 4e6)) + 1)


def falling_gain(read, code, gm0=1e-3, reverse=1e6):
    omega = 2 * math.pi * frequencies(read)
    gm, load = gm0 * 2 ** code, 1e3
    return (1 / reverse - gm) / (1 / load + 1j * omega * read.cload + 1 / reverse)


def rising_gain(read, code):
    omega = 2 * math.pi * frequencies(read)
    couple, load, reverse = 0.1e-12, 1e3, 1e6
    drive = -(2 ** code)
    return (drive * 1j * omega * couple + 1 / reverse) / (1 / load + 1j * omega * (couple + read.cload) + 1 / reverse)


def db(value):
    return 20 * np.log10(np.maximum(np.abs(value), 1e-9))


# AC TESTBENCH
@pytest.mark.parametrize("standin, gain", [("falling.spice", falling_gain), ("rising.spice", rising_gain)])
def test_gain_steps_and_flatness(read, tmp_path, standin, gain):
    found = run(read, tmp_path, "ac", standin)
    for code in range(4):
        expected = db(gain(read, code))
        assert found[f"gain_c{code}_470_db"] == pytest.approx(expected[0], abs=0.01)
        assert found[f"gain_c{code}_698_db"] == pytest.approx(expected[-1], abs=0.01)
        assert found[f"flat_c{code}_db"] == pytest.approx(expected.max() - expected.min(), abs=0.01)
        assert found[f"idd_c{code}_ma"] == pytest.approx(2.0, rel=1e-4)
    for code in range(1, 4):
        step = db(gain(read, code)) - db(gain(read, code - 1))
        assert found[f"step{code}_470_db"] == pytest.approx(step[0], abs=0.01)
        assert found[f"step{code}_698_db"] == pytest.approx(step[-1], abs=0.01)
        assert found[f"step{code}_470_db"] > 5.9


def test_flatness_reads_the_same_for_either_slope(read, tmp_path):
    down = run(read, tmp_path / "falling", "ac", "falling.spice")
    up = run(read, tmp_path / "rising", "ac", "rising.spice")
    assert down["gain_c3_470_db"] > down["gain_c3_698_db"] and up["gain_c3_470_db"] < up["gain_c3_698_db"]
    assert down["flat_c3_db"] > 0 and up["flat_c3_db"] > 0


def test_input_capacitance_and_level_of_every_code(read, tmp_path):
    found = run(read, tmp_path, "ac", "input.spice")
    for code in range(4):
        units = 2 ** code
        assert found[f"cin_c{code}_470_ff"] == pytest.approx(250 + 100 * (units - 1), rel=1e-4)
        assert found[f"cin_c{code}_698_ff"] == pytest.approx(250 + 100 * (units - 1), rel=1e-4)
        assert found[f"in_c{code}_v"] == pytest.approx(0.2 * 1.8 + 0.05 * 1.8 * (units - 1), abs=1e-6)


# NOISE AND ISO TESTBENCHES
def test_noise_of_the_load_resistor(read, tmp_path):
    found = run(read, tmp_path, "noise", "falling.spice")
    conductance = 1 / 1e3 + 1 / 1e6
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * conductance) / abs(8e-3 - 1e-6) * 1e9
    assert found["noise_470_nv"] == pytest.approx(expected, rel=0.01)
    assert found["noise_c3_698_nv"] == pytest.approx(expected, rel=0.01)
    assert found["noise_c0_470_nv"] == pytest.approx(expected * (8e-3 - 1e-6) / (1e-3 - 1e-6), rel=0.01)


def test_isolation_of_the_reverse_resistor(read, tmp_path):
    found = run(read, tmp_path, "iso", "falling.spice")
    for frequency, name in ((470e6, "470"), (698e6, "698")):
        termination = 50 + 1 / (2j * math.pi * frequency * 10e-9)
        expected = 20 * math.log10(abs(1 + 1e6 / termination))
        for code in range(4):
            assert found[f"iso_c{code}_{name}_db"] == pytest.approx(expected, abs=0.01)


# FLOORS
@pytest.fixture
def shorted(read, tmp_path):
    """Figures of the ac, noise and iso testbenches with out tied to vdd."""
    found = {bench: run(read, tmp_path, bench, "shorted.spice") for bench in ("ac", "noise", "iso")}
    for figures in found.values():
        assert figures and all(math.isfinite(value) for value in figures.values())
    return found


def test_output_tied_to_supply_prints_finite_failing_figures(read, shorted):
    assert shorted["ac"]["gain_c3_470_db"] == pytest.approx(-180, abs=0.01)
    assert shorted["ac"]["gain_c3_470_db"] < read.limits["gain_max"].low
    assert shorted["ac"]["step1_470_db"] == pytest.approx(0, abs=0.01)
    assert shorted["noise"]["noise_470_nv"] > 1e9 * read.limits["noise"].high
    # in carries no signal here, so the floor of |v(in)| sets the figure
    termination = 50 + 1 / (2j * math.pi * 470e6 * 10e-9)
    out = abs(1e-3 / (termination + 1e-3))
    assert shorted["iso"]["iso_c0_470_db"] == pytest.approx(20 * math.log10(out / 1e-12), abs=0.01)


@pytest.mark.xfail(strict=True, reason="in carries no signal with out tied to vdd, so the floored isolation reads "
                                       "146 dB and meets its 30 dB limit")
def test_output_tied_to_supply_fails_the_isolation_limit(read, shorted):
    assert shorted["iso"]["iso_c0_470_db"] < read.limits["isolation"].low


def test_floor_just_past_its_limit(read, tmp_path):
    gm0 = 2.2e-12
    found = run(read, tmp_path, "ac", "faint.spice", gm0=gm0)
    gain = falling_gain(read, 0, gm0, reverse=math.inf)
    expected = db(gain)
    assert abs(gain[0]) > 1e-9 > abs(gain[-1])
    assert found["gain_c0_470_db"] == pytest.approx(expected[0], abs=0.05)
    assert found["gain_c0_470_db"] > -180
    assert found["gain_c0_698_db"] == pytest.approx(-180, abs=0.01)


# BAD INPUTS
@pytest.mark.parametrize("bench", ["ac", "noise", "iso"])
def test_garbled_standin_fails(read, tmp_path, bench):
    with pytest.raises(spice.SpiceError, match="is not a valid"):
        run(read, tmp_path, bench, "garbled.spice")


@pytest.mark.parametrize("bench", ["ac", "noise", "iso"])
def test_missing_standin_fails(read, tmp_path, bench):
    with pytest.raises(spice.SpiceError, match="Could not find include file"):
        run(read, tmp_path, bench, "absent.spice")
