import math
import shutil
from pathlib import Path

import pytest

from broadstep import spec
from broadstep.checks import montecarlo
from broadstep.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "montecarlo"
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
CONFIG = ROOT / "signoff" / "tvws-rf-amp.toml"
REPORT = Path("build", "tvws-rf-amp", "mc", "report.md")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The specification and signoff configuration of tvws-rf-amp in a fresh project tree."""
    for folder, names in (("specs", ["tvws-rf-amp.toml"]), ("signoff", ["tvws-rf-amp.toml", "tvws-rf-amp.limits.toml"])):
        (tmp_path / folder).mkdir()
        for name in names:
            shutil.copy(ROOT / folder / name, tmp_path / folder)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def report(case, *options):
    return main(["mc-report", "specs/tvws-rf-amp.toml", "--values", str(CASES / case), *options])


def steps(case):
    made, samples, netlists = montecarlo.steps(spec.load(SPEC), CASES / case, CONFIG, ROOT)
    return {step.figure: step for step in made}, samples, netlists


def table(text):
    lines = [line for line in text.splitlines() if line.startswith("| code")]
    return {cells[1]: cells for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines)}


# FIGURES
def test_step_figures_follow_codes_and_band():
    assert [figure for _, _, figure in montecarlo.figures(spec.load(SPEC))] == [
        "step1_470_db", "step2_470_db", "step3_470_db", "step1_698_db", "step2_698_db", "step3_698_db"]


def test_rows_are_the_mismatch_rows_of_the_configuration():
    rows = montecarlo.mismatch_rows(CONFIG, ["step1_470_db", "step3_698_db"], ROOT)
    assert rows == {"step1_470_db": "step1_470_mc", "step3_698_db": "step3_698_mc"}


# STATISTICS
def test_known_figures():
    found, samples, netlists = steps("known.csv")
    assert samples == [f"tt sample {number}" for number in (1, 2, 3, 4)]
    assert netlists == {"schematic"}
    rising = found["step1_470_db"]
    assert rising.numbers == [6.0, 6.2, 6.4, 6.6]
    assert rising.mean == pytest.approx(6.3)
    assert rising.sigma == pytest.approx(math.sqrt(0.2 / 3))
    assert found["step2_470_db"].sigma == 0
    assert found["step2_698_db"].mean == pytest.approx(6.1)
    assert found["step2_698_db"].sigma == pytest.approx(math.sqrt(0.1 / 3))


def test_least_and_greatest_name_their_sample_in_both_orders():
    found, _, _ = steps("known.csv")
    assert found["step1_470_db"].least == ("tt sample 1", 6.0)
    assert found["step1_470_db"].greatest == ("tt sample 4", 6.6)
    assert found["step1_698_db"].least == ("tt sample 4", 6.0)
    assert found["step1_698_db"].greatest == ("tt sample 1", 6.6)
    assert found["step2_470_db"].least == found["step2_470_db"].greatest == ("tt sample 1", 6.1)


def test_report_from_the_command(project, capsys):
    command = "signoff sim signoff/tvws-rf-amp.toml ac --samples 4 --schematic"
    assert report("known.csv", "--sim", command) == 0
    text = REPORT.read_text()
    assert capsys.readouterr().out == text + f"wrote {REPORT}\n"
    assert f"4 mismatch samples at tt on the schematic, from `{command}`" in text
    assert "at least 5 dB and at most 7 dB" in text
    rows = table(text)
    assert list(rows) == ["step1_470_db", "step2_470_db", "step3_470_db", "step1_698_db", "step2_698_db",
                          "step3_698_db"]
    sigma = math.sqrt(0.2 / 3)
    assert rows["step1_470_db"] == [
        "code 0 to 1, 470 MHz", "step1_470_db", "step1_470_mc", "4", "6.3000", f"{sigma:.4f}", "6.0000",
        "tt sample 1", "6.6000", "tt sample 4", "4 of 4 (100.0 %)", f"{6.3 - 3 * sigma:.4f}",
        f"{6.3 + 3 * sigma:.4f}"]
    assert rows["step1_698_db"][6:10] == ["6.0000", "tt sample 4", "6.6000", "tt sample 1"]


# LIMITS
def test_limits_are_the_specification_step_row():
    limit = spec.load(SPEC).limits["step"]
    assert (limit.low, limit.high) == (5, 7)


@pytest.mark.parametrize("value, inside", [(4.999, False), (5.0, True), (5.001, True), (6.999, True), (7.0, True),
                                           (7.001, False)])
def test_value_against_step_limits(value, inside):
    assert montecarlo.within(5.0, 7.0, value) is inside


def test_samples_past_a_limit_are_counted_outside(project):
    found, _, netlists = steps("limits.csv")
    assert netlists == {"layout"}
    assert found["step1_470_db"].inside == 2
    assert found["step2_470_db"].inside == 4
    assert report("limits.csv") == 0
    rows = table(REPORT.read_text())
    assert rows["step1_470_db"][10] == "2 of 4 (50.0 %)"
    assert rows["step2_470_db"][10] == "4 of 4 (100.0 %)"
    assert "on the layout" in REPORT.read_text()


# BAD INPUTS
@pytest.mark.parametrize("case, message", [
    ("absent.csv", "absent.csv: no such values file"),
    ("garbled_header.csv", "garbled, the first line is not row,where,value,unit,netlist"),
    ("garbled_fields.csv", "garbled_fields.csv line 4: garbled, 4 fields in place of 5"),
    ("garbled_number.csv", "garbled_number.csv line 9: garbled, '6.2x' is not a number"),
    ("missing_figure.csv", "tt sample 2 has no step3_698_db (row step3_698_mc)"),
    ("nan.csv", "nan.csv line 11: step2_698_mc at tt sample 2 is nan, not a finite number"),
    ("infinite.csv", "infinite.csv line 2: step1_470_mc at tt sample 1 is -inf, not a finite number"),
    ("no_samples.csv", "no mismatch sample of the step rows"),
    ("one_sample.csv", "only tt sample 1, and a standard deviation needs two samples"),
])
def test_bad_values_fail_with_their_message(project, capsys, case, message):
    assert report(case) == 1
    error = capsys.readouterr().err
    assert error.startswith("broadstep: ") and error.count("\n") == 1
    assert message in error
    assert not REPORT.exists()


def test_two_samples_are_enough(project):
    assert report("two_samples.csv") == 0
    assert table(REPORT.read_text())["step1_470_db"][3] == "2"


@pytest.mark.parametrize("config, message", [
    (str(CASES / "no_mismatch.toml"), "no row with samples measures ac.step1_470_db"),
    ("absent.toml", "absent.toml: no such signoff configuration"),
])
def test_bad_configuration_fails(project, capsys, config, message):
    assert report("known.csv", "--config", config) == 1
    assert message in capsys.readouterr().err
    assert not REPORT.exists()
