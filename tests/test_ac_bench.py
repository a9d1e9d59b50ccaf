import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from broadstep import netlist, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
BOLTZMANN = 1.380649e-23


class BenchFailed(Exception):
    pass


@pytest.fixture(scope="module")
def read():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return spec.load(ROOT / "specs" / "tvws-rf-amp.toml")


def run(read, folder, standin, gm0=1e-3):
    """The ac testbench on a stand-in, with the parameters that signoff would give at tt."""
    body = netlist.bench("ac", read).split("\n", 1)[1].replace(".end\n", "")
    deck = folder / "ac.sp"
    deck.write_text(f"* ac testbench on {standin}\n.option klu\n.temp 25\n.param vdd=1.8 cload={read.cload} gm0={gm0}\n"
                    f".include {CASES / standin}\n{body}\n.end\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if re.search(r"^\s*(Error|error:)|no such|unknown subckt|aborted|is not a valid|singular matrix", line)]
    if done.returncode or errors:
        raise BenchFailed(errors[0] if errors else f"exit code {done.returncode}")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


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


# KNOWN ANSWERS
@pytest.mark.parametrize("standin, gain", [("falling.spice", falling_gain), ("rising.spice", rising_gain)])
def test_gain_steps_and_flatness(read, tmp_path, standin, gain):
    found = run(read, tmp_path, standin)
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
    falling, rising = (tmp_path / "falling", tmp_path / "rising")
    falling.mkdir(), rising.mkdir()
    down, up = run(read, falling, "falling.spice"), run(read, rising, "rising.spice")
    assert down["gain_c3_470_db"] > down["gain_c3_698_db"] and up["gain_c3_470_db"] < up["gain_c3_698_db"]
    assert down["flat_c3_db"] > 0 and up["flat_c3_db"] > 0


def test_noise_of_the_load_resistor(read, tmp_path):
    found = run(read, tmp_path, "falling.spice")
    kelvin = 298.15
    conductance = 1 / 1e3 + 1 / 1e6
    expected = math.sqrt(4 * BOLTZMANN * kelvin * conductance) / abs(8e-3 - 1e-6) * 1e9
    assert found["noise_470_nv"] == pytest.approx(expected, rel=0.01)
    assert found["noise_c0_470_nv"] == pytest.approx(expected * (8e-3 - 1e-6) / (1e-3 - 1e-6), rel=0.01)


def test_isolation_of_the_reverse_resistor(read, tmp_path):
    found = run(read, tmp_path, "falling.spice")
    for frequency, name in ((470e6, "470"), (698e6, "698")):
        termination = 50 + 1 / (2j * math.pi * frequency * 10e-9)
        expected = 20 * math.log10(abs(1 + 1e6 / termination))
        assert found[f"iso_c0_{name}_db"] == pytest.approx(expected, abs=0.01)


# FLOORS
def test_output_tied_to_supply_prints_finite_figures(read, tmp_path):
    found = run(read, tmp_path, "shorted.spice")
    assert all(math.isfinite(value) for value in found.values())
    assert found["gain_c3_470_db"] == pytest.approx(-180, abs=0.01)
    assert found["step1_470_db"] == pytest.approx(0, abs=0.01)


def test_floor_just_past_its_limit(read, tmp_path):
    gm0 = 2.2e-12
    found = run(read, tmp_path, "faint.spice", gm0=gm0)
    gain = falling_gain(read, 0, gm0, reverse=math.inf)
    expected = db(gain)
    assert abs(gain[0]) > 1e-9 > abs(gain[-1])
    assert found["gain_c0_470_db"] == pytest.approx(expected[0], abs=0.05)
    assert found["gain_c0_470_db"] > -180
    assert found["gain_c0_698_db"] == pytest.approx(-180, abs=0.01)


# BAD INPUTS
def test_garbled_standin_fails(read, tmp_path):
    with pytest.raises(BenchFailed):
        run(read, tmp_path, "garbled.spice")


def test_missing_standin_fails(read, tmp_path):
    with pytest.raises(BenchFailed):
        run(read, tmp_path, "absent.spice")
