import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import package_copy

from broadstep import model, sizing, spec, spice
from broadstep.checks import model as model_check
from broadstep.model import IN, OUT, Network

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
BOLTZMANN = 1.380649e-23
TEMP = 300.0


# NETWORK ARITHMETIC AGAINST HAND FIGURES
def transconductor(gm=10e-3, load=1e3, farads=0.0):
    net = Network(2)
    net.transconductance.append((OUT, IN, gm))
    net.conductance.append((OUT, None, 1 / load))
    net.capacitance.append((OUT, None, farads))
    return net


def test_gain_of_a_transconductor_is_gm_times_its_load():
    voltages, _ = model.solve(transconductor(), 1e6)
    assert voltages[OUT] == pytest.approx(-10.0)


def test_load_noise_at_the_input_is_4ktr_over_the_gain_squared():
    net = transconductor()
    model.stamp_resistor(net, OUT, None, 1e3, TEMP)
    net.conductance.pop(0)
    total, groups = model.output_noise(net, 1e6)
    assert total == pytest.approx(4 * BOLTZMANN * TEMP * 1e3)
    assert total / 10.0 ** 2 == pytest.approx(4 * BOLTZMANN * TEMP * 1e3 / 100)
    assert set(groups) == {"resistors"}


def test_eight_transconductors_behind_1_kohm_read_4kt_125_ohm_at_the_input():
    net = Network(11)
    net.conductance.append((OUT, None, 1e-3))  # noiseless load
    net.conductance.append((model.VB, None, 1.0))  # vb is not used here
    for unit in range(8):
        model.stamp_resistor(net, IN, model.gate(unit), 1e3, TEMP)
        net.transconductance.append((OUT, model.gate(unit), 1e-3))
    gain = abs(model.solve(net, 1e6)[0][OUT])
    total, _ = model.output_noise(net, 1e6)
    assert gain == pytest.approx(8.0)
    assert total / gain ** 2 == pytest.approx(4 * BOLTZMANN * TEMP * 125, rel=1e-9)


def test_isolation_of_a_series_resistor_is_its_divider_ratio():
    net = Network(2)
    net.conductance.append((IN, OUT, 1 / 10e3))
    ratio = model.isolation(net, 1e6, 50.0)
    assert ratio == pytest.approx((10e3 + 50) / 50)


def test_bandwidth_of_one_pole():
    net = transconductor(load=1e3, farads=1e-12)
    assert model.bandwidth(net) == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-12), rel=1e-3)


def test_miller_capacitance_is_cgd_times_one_plus_the_gain():
    net = transconductor(gm=10e-3, load=1e3)
    net.capacitance.append((IN, OUT, 1e-15))
    _, admittance = model.solve(net, 1e3)
    assert admittance.imag / (2 * math.pi * 1e3) == pytest.approx(11e-15, rel=1e-4)


def test_code_k_puts_two_to_the_k_units_on_in():
    units = model.units(spec.load(SPEC))
    assert units[0]["enabled"] == [True] * 4
    assert [sum(unit["enabled"][code] for unit in units) for code in range(4)] == [1, 2, 4, 8]


# CHECK ARITHMETIC
@pytest.mark.parametrize("figure, predicted, simulated, passed", [
    ("gain_c3_470_db", 16.99, 16.0, True),
    ("gain_c3_470_db", 17.01, 16.0, False),
    ("gain_c3_470_db", 14.99, 16.0, False),
    ("step1_698_db", 7.0, 6.01, True),
    ("step1_698_db", -6.0, 6.0, False),
    ("noise_c0_470_nv", 1.19, 1.0, True),
    ("noise_c0_470_nv", 1.21, 1.0, False),
    ("noise_c0_470_nv", 0.79, 1.0, False),
    ("cin_c3_698_ff", 121.0, 100.0, False),
    ("idd_c2_ma", 2.39, 2.0, True),
    ("idd_c2_ma", 2.41, 2.0, False),
    ("iso_c1_470_db", 42.01, 44.0, True),
    ("iso_c1_470_db", 41.99, 44.0, False),
    ("bandwidth_c3_mhz", 1210.0, 1000.0, False),
])
def test_row_just_inside_and_past_each_limit(figure, predicted, simulated, passed):
    assert model_check.Row("tt", figure, predicted, simulated).passed is passed


def test_worst_row_is_picked_in_either_order():
    small = model_check.Row("tt", "gain_c3_470_db", 16.5, 16.0)
    large = model_check.Row("tt", "noise_c3_470_nv", 1.15, 1.0)
    assert model_check.worst([small, large]) is large
    assert model_check.worst([large, small]) is large
    with pytest.raises(model_check.CheckError, match="no rows"):
        model_check.worst([])


def test_unknown_figure_and_missing_figure_fail():
    with pytest.raises(model_check.CheckError, match="of no kind"):
        model_check.kind_of("phase_c3_470_deg")
    specification = spec.load(SPEC)
    names = model_check.names(specification)
    complete = {name: 1.0 for name in names}
    with pytest.raises(model_check.CheckError, match="the check run gives no gain_c0_470_db"):
        model_check.compare(specification, "tt", complete, {k: v for k, v in complete.items()
                                                            if k != "gain_c0_470_db"})
    with pytest.raises(model_check.CheckError, match="the model gives no noise_c3_698_nv"):
        model_check.compare(specification, "tt", {k: v for k, v in complete.items() if k != "noise_c3_698_nv"},
                            complete)


def test_garbled_check_log_fails():
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        spice.figures("gain_c0_470_db = 1.0.2\n", ["gain_c0_470_db"], "run.log")
    with pytest.raises(spice.SpiceError, match="printed no gain_c0_470_db"):
        spice.figures("gain_c0_470_db = \n", ["gain_c0_470_db"], "run.log")
    with pytest.raises(spice.SpiceError, match="printed no idd_c0_ma"):
        spice.figures("gain_c0_470_db = 1.0\n", ["idd_c0_ma"], "run.log")


# AGAINST NGSPICE
def checked_copy(tmp_path, patch=None):
    """The model check run by a copy of the package, with a deliberate bug patched in if one is given."""
    copy = package_copy(tmp_path, patch)
    for name in ("specs", "designs"):
        (copy / name).symlink_to(ROOT / name)
    (copy / "build").mkdir()
    (copy / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    done = subprocess.run([sys.executable, "-m", "broadstep.cli", "model-check", str(SPEC)], cwd=copy,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    report = copy / "build" / "tvws-rf-amp" / "model-check" / "report.md"
    failed = {line.split("|")[2].strip() for line in report.read_text().splitlines() if line.endswith("| FAIL |")}
    return done.returncode, failed, done.stdout + done.stderr


def test_model_check_passes_on_the_committed_sizing(tools, tmp_path):
    status, failed, output = checked_copy(tmp_path)
    assert status == 0 and not failed, output


@pytest.mark.parametrize("patch, expected", [
    ("model_noise_dropped.patch", {"noise_c0_698_nv"}),
    pytest.param("model_noise_dropped.patch", {"noise_c0_470_nv"}, marks=pytest.mark.xfail(
        strict=True, reason="the committed sizing's disabled units add less than the check's 20 % to the code 0 "
                            "noise at 470 MHz, so the dropped term is caught at 698 MHz only")),
    ("model_step_sign.patch", {"step1_470_db", "step2_698_db", "step3_470_db"}),
    # The Miller term of the committed sizing is about 10 % of its code 3 Cin, inside the 20 % limit, so the bug is
    # caught by the reverse isolation, whose main path is Cgd.
    ("model_cgd_out_of_cin.patch", {"iso_c3_698_db"}),
])
def test_planted_model_bug_fails_the_check(tools, tmp_path, patch, expected):
    status, failed, output = checked_copy(tmp_path, patch)
    assert status == 1, output
    assert expected <= failed, output
