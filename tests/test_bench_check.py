import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import package_copy

from broadstep import spec, spice, tone
from broadstep.checks import bench as bench_check
from broadstep.checks.bench import CheckError, Row
from broadstep.cli import main

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
MOVED = ROOT / "tests" / "cases" / "bench_check"
BOLTZMANN = 1.380649e-23
KELVIN = 298.15


@pytest.fixture(scope="module")
def read():
    return spec.load(SPEC)


@pytest.fixture
def ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


def case(name):
    return next(case for case in bench_check.CASES if case.name == name)


def standins(tmp_path, name, replacement=None):
    """A copy of the stand-ins with one replaced by a test case, or left out."""
    folder = tmp_path / "standins"
    shutil.copytree(bench_check.STANDINS, folder)
    if replacement:
        shutil.copy(MOVED / replacement, folder / case(name).standin)
    else:
        (folder / case(name).standin).unlink()
    return folder


def report_rows(text):
    """{case.figure: (deviation, result)} of a report."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 9 and cells[0] != "case" and not cells[0].startswith("-"):
            found[f"{cells[0]}.{cells[2]}"] = (cells[6], cells[8])
    return found


# ANALYTIC ANSWERS
def test_cubic_answer_matches_a_sampled_cubic(read):
    a1, a3 = -4.0, 25.0
    samples, first, second = 4096, 100, 104
    level = -40.0
    amplitude = math.sqrt(2 * read.reference * 1e-3 * 10 ** (level / 10))
    phase = 2 * math.pi * np.arange(samples) / samples
    drive = amplitude * (np.cos(first * phase) + np.cos(second * phase))
    spectrum = 2 * np.abs(np.fft.rfft(a1 * drive + a3 * drive ** 3)) / samples
    fundamental, product = spectrum[first], spectrum[2 * first - second]
    sampled = level + 10 * math.log10(fundamental / product)
    found = bench_check.cubic(read, bench_check.tt(read), a1, a3)["iip3_dbm"]
    assert found == pytest.approx(sampled, abs=0.01)


def test_thermal_noise_is_taken_at_tt(read):
    corner = bench_check.tt(read)
    assert corner.temp + bench_check.ZERO_CELSIUS == pytest.approx(KELVIN)
    found = bench_check.units(read, corner, gate=1e3, transconductance=1e-3, load=1e3)
    assert found["noise_470_nv"] == pytest.approx(1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * 125), rel=1e-9)
    assert found["noise_c0_698_nv"] == pytest.approx(1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * 1e3), rel=1e-9)
    found = bench_check.resistor(read, corner, series=200.0, gain=-4.0)
    assert found["noise_698_nv"] == pytest.approx(1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * 200), rel=1e-9)


def test_divider_answer_matches_the_nodes_of_the_iso_testbench(read):
    upper, lower, load = 10e3, 1e3, read.cload
    found = bench_check.divider(read, bench_check.tt(read), upper, lower)
    for frequency, mhz in zip(read.band, (470, 698)):
        omega = 2 * math.pi * frequency
        arm = 1 / (read.reference + 1 / (1j * omega * 10e-9))
        # out and in, out driven from 1 V through the drive arm, in terminated through the same arm
        nodes = np.array([[arm + 1j * omega * load + 1 / upper, -1 / upper],
                          [-1 / upper, 1 / upper + 1 / lower + arm]])
        out, into = np.linalg.solve(nodes, np.array([arm, 0]))
        for code in range(read.codes):
            assert found[f"iso_c{code}_{mhz}_db"] == pytest.approx(20 * math.log10(abs(out / into)), abs=1e-9)


# LIMITS AND THE WORST ROW
@pytest.mark.parametrize("name, analytic, limit, relative", [
    ("iip3_dbm", 3.29, 0.5, False),
    ("noise_470_nv", 1.81, 0.01, True),
    ("iso_c3_698_db", 46.5, 0.1, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_row_just_past_its_limit_fails(name, analytic, limit, relative, sign):
    for margin, passed in ((0.98, True), (1.02, False)):
        offset = sign * margin * limit
        simulated = analytic * (1 + offset) if relative else analytic + offset
        assert Row("case", "bench", name, analytic, simulated).passed is passed


def test_worst_row_is_found_in_either_order():
    near = Row("resistor", "noise", "noise_470_nv", 1.8, 1.8 * 1.005)
    far = Row("divider", "iso", "iso_c0_470_db", 46.0, 46.08)
    assert bench_check.worst([near, far]) is far and bench_check.worst([far, near]) is far
    low = Row("cubic", "tone", "iip3_dbm", 3.0, 2.6)
    high = Row("cubic", "tone", "iip3_dbm", 3.0, 3.3)
    assert bench_check.worst([low, high]) is low and bench_check.worst([high, low]) is low
    assert "Furthest from the analytic answer: cubic.iip3_dbm" in bench_check.report([high, near, low])
    with pytest.raises(CheckError, match="no rows"):
        bench_check.worst([])


def test_figure_of_no_known_kind_fails():
    with pytest.raises(CheckError, match="no kind"):
        Row("case", "ac", "gain_c0_470_db", 1.0, 1.0).passed


def test_missing_or_unreadable_figure_fails(read):
    analytic = {"noise_470_nv": 1.8, "noise_698_nv": 1.8}
    with pytest.raises(CheckError, match="gives no noise_698_nv"):
        bench_check.compare(case("resistor"), analytic, {"noise_470_nv": 1.8})
    with pytest.raises(CheckError, match="noise_698_nv is not a finite number"):
        bench_check.compare(case("resistor"), analytic, {"noise_470_nv": 1.8, "noise_698_nv": math.nan})


# EVERY CASE ON ITS STAND-IN
def test_every_case_passes_on_its_standin(ngspice, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["bench-check", str(SPEC)]) == 0
    report = (tmp_path / "build" / "tvws-rf-amp" / "bench-check" / "report.md").read_text()
    rows = report_rows(report)
    assert {figure.split(".")[0] for figure in rows} == {"cubic", "resistor", "units", "divider"}
    assert {"cubic.iip3_dbm", "resistor.noise_470_nv", "units.noise_470_nv", "divider.iso_c0_470_db"} <= set(rows)
    assert all(result == "pass" for _, result in rows.values()), report
    assert report in capsys.readouterr().out


def test_standins_are_package_data():
    data = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["package-data"]["broadstep"]
    package = ROOT / "broadstep"
    shipped = {path for pattern in data for path in package.glob(pattern)}
    assert {package / "templates" / "standins" / case.standin for case in bench_check.CASES} <= shipped


# JUST PAST EACH LIMIT
@pytest.mark.parametrize("name, replacement, passed", [
    ("cubic", "cubic_past.spice.j2", False),
    ("cubic", "cubic_inside.spice.j2", True),
    ("resistor", "resistor_past.spice.j2", False),
    ("units", "units_past.spice.j2", False),
    ("divider", "divider_past.spice.j2", False),
])
def test_standin_moved_to_its_limit(ngspice, read, tmp_path, name, replacement, passed):
    folder = standins(tmp_path, name, replacement)
    rows, text = bench_check.check(read, tmp_path / "check", standins=folder, cases=[case(name)])
    assert rows and all(row.passed is passed for row in rows), text
    shares = [row.share for row in rows]
    assert (1 < min(shares) and max(shares) < 1.15) if not passed else (0.85 < min(shares) and max(shares) <= 1), text


# PLANTED BUGS
def checked_copy(tmp_path, patch=None, dropped=None):
    """The bench check run by a copy of the package, with a deliberate bug patched in or a stand-in left out."""
    copy = package_copy(tmp_path, patch)
    if dropped:
        (copy / "broadstep" / "templates" / "standins" / dropped).unlink()
    done = subprocess.run([sys.executable, "-m", "broadstep.cli", "bench-check", str(SPEC)], cwd=copy,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    report = copy / "build" / "tvws-rf-amp" / "bench-check" / "report.md"
    return done, report_rows(report.read_text()) if report.exists() else None


@pytest.mark.parametrize("patch, lowest, highest", [
    ("tone_power_halved.patch", 2.5, 3.5),  # dB
    ("tone_swapped.patch", -80, -50),
    ("tone_code_zero.patch", -10.5, -8.5),
])
def test_planted_tone_bug_fails_the_cubic_case(ngspice, tmp_path, patch, lowest, highest):
    done, rows = checked_copy(tmp_path, patch)
    assert done.returncode == 1, done.stdout + done.stderr
    failed = {figure for figure, (_, result) in rows.items() if result == "FAIL"}
    assert failed == {"cubic.iip3_dbm"}, done.stdout
    assert lowest < float(rows["cubic.iip3_dbm"][0].split()[0]) < highest, done.stdout


# BAD INPUTS
def test_missing_standin_fails_with_one_error(ngspice, tmp_path):
    done, rows = checked_copy(tmp_path, dropped="divider.spice.j2")
    assert done.returncode == 1 and rows is None
    assert done.stderr.strip().splitlines() == [
        f"broadstep: {tmp_path / 'copy' / 'broadstep' / 'templates' / 'standins' / 'divider.spice.j2'}: "
        "no such stand-in"], done.stderr


def test_missing_standin_fails(read, tmp_path):
    with pytest.raises(CheckError, match="resistor.spice.j2: no such stand-in"):
        bench_check.check(read, tmp_path / "check", standins=standins(tmp_path, "resistor"), cases=[case("resistor")])


def test_garbled_standin_fails(ngspice, read, tmp_path):
    folder = standins(tmp_path, "resistor", "garbled.spice.j2")
    with pytest.raises(spice.SpiceError, match="is not a valid resistor instance line"):
        bench_check.check(read, tmp_path / "check", standins=folder, cases=[case("resistor")])


def test_standin_naming_an_unknown_value_fails(read, tmp_path):
    folder = standins(tmp_path, "resistor", "unrendered.spice.j2")
    with pytest.raises(CheckError, match="'resistance' is undefined"):
        bench_check.check(read, tmp_path / "check", standins=folder, cases=[case("resistor")])


@pytest.mark.parametrize("log, message", [
    ("noise_470_nv = 1.0.2\nnoise_698_nv = 1.8\n", "noise_470_nv is not a finite number"),
    ("noise_470_nv = 1.8\n", "printed no noise_698_nv"),
    ("noise_470_nv = 1.8\nnoise_470_nv = 1.8\nnoise_698_nv = 1.8\n", "noise_470_nv is printed twice"),
    ("Error: unknown subckt: xdut\nnoise_470_nv = 1.8\nnoise_698_nv = 1.8\n", "ngspice reports"),
])
def test_garbled_log_fails(read, tmp_path, log, message):
    with pytest.raises(spice.SpiceError, match=message):
        bench_check.measure(read, case("resistor"), log, tmp_path, ["noise_470_nv", "noise_698_nv"])


def test_garbled_tone_record_fails(read, tmp_path):
    (tmp_path / "tone_0.raw").write_text("Title: garbled\nNo. Variables: two\n")
    (tmp_path / "tone_1.raw").write_text("Title: garbled\nNo. Variables: two\n")
    with pytest.raises((tone.ToneError, spice.SpiceError), match="tone_0.raw: not a binary ngspice raw file"):
        bench_check.measure(read, case("cubic"), "", tmp_path, ["iip3_dbm"])


def test_no_ngspice_on_path_fails(read, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        bench_check.check(read, tmp_path / "check", jobs=1)
    assert main(["bench-check", str(SPEC)]) == 1
    assert capsys.readouterr().err.strip().splitlines() == ["broadstep: ngspice is not on PATH"]


def test_jobs_below_one_fail(read, tmp_path):
    with pytest.raises(CheckError, match="--jobs must be at least 1"):
        bench_check.check(read, tmp_path / "check", jobs=0)
