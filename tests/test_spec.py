import re
import tomllib
from pathlib import Path

import pytest

from broadstep import spec
from broadstep.cli import main

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "specs" / "tvws-rf-amp.toml").read_text()


def broken(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


def test_reads_default_specification():
    read = spec.load(ROOT / "specs" / "tvws-rf-amp.toml")
    assert read.cell == "tvws_rf_amp"
    assert read.band == (470e6, 698e6)
    assert read.cload == pytest.approx(0.5e-12)
    assert read.slice_units == [1, 1, 2, 4]
    assert read.limits["noise"].high == pytest.approx(2e-9)
    assert read.limits["area"].stretch


# BAD INPUTS
@pytest.mark.parametrize("text, message", [
    (broken('name = "tvws-rf-amp"\n', ""), "missing key 'name'"),
    (broken("[load]\ncapacitance = {value = 0.5, unit = \"pF\"}\n", "[load]\n"), "missing key 'capacitance'"),
    (broken("[limits.iip3]\nmin = {value = -5, unit = \"dBm\"}\n", ""), "missing key 'iip3'"),
    (broken('high = {value = 698, unit = "MHz"}', 'high = {value = 698, unit = "pF"}'), "is a frequency, and 'pF' is a unit of capacitance"),
    (broken('capacitance = {value = 0.5, unit = "pF"}', 'capacitance = {value = 0.5, unit = "pf"}'), "unknown unit 'pf'"),
    (broken('max = {value = 8, unit = "mA"}', 'max = {value = 8, unit = "dB"}'), "is a current, and 'dB' is a unit of ratio"),
    (broken('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
    (GOOD.replace("[supply]", "[supply"), "not a readable TOML file"),
    ("\x00\x01garbage = = =", "not a readable TOML file"),
    (broken("codes = 4", "codes = 4.5"), "must be a whole number"),
    (broken('process = "ss"', 'process = "nokit"'), "process 'nokit' is not one of"),
    (broken('low = {value = 470, unit = "MHz"}', 'low = {value = 700, unit = "MHz"}'), "low must be positive and below high"),
    (broken('rise = {value = 6, unit = "dB"}', 'rise = {value = 0, unit = "dB"}'), "'rise' must be above 0 dB"),
    (broken('rise = {value = 6, unit = "dB"}', 'rise = {value = -6, unit = "dB"}'), "'rise' must be above 0 dB"),
    (broken('rise = {value = 6, unit = "dB"}\n', ''), "missing key 'rise'"),
    (broken('power = {value = -30, unit = "dBm"}', 'power = {value = -30, unit = "dB"}'), "is a power level"),
    (broken('power = {value = -30, unit = "dBm"}', 'power = {value = -20.9, unit = "dBm"}'), "at least 10 dB below"),
])
def test_bad_input_fails_with_its_message(text, message):
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.parse(text)


def test_tone_levels_just_inside_their_headroom():
    read = spec.parse(broken('power = {value = -30, unit = "dBm"}', 'power = {value = -21, unit = "dBm"}'))
    assert read.tone_levels == pytest.approx((-21, -15))
    assert spec.load(ROOT / "specs" / "tvws-rf-amp.toml").tone_levels == pytest.approx((-30, -24))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such specification file"):
        spec.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    (broken('name = "tvws-rf-amp"\n', ""), "missing key 'name'"),
    (broken('capacitance = {value = 0.5, unit = "pF"}', 'capacitance = {value = 0.5, unit = "MHz"}'), "is a capacitance"),
    (GOOD.replace("[supply]", "[supply"), "not a readable TOML file"),
    (broken('kit = "sky130"', 'kit = "nokit"'), "unknown kit 'nokit'"),
], ids=["missing key", "wrong unit", "garbled", "unknown kit"])
@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_command_writes_nothing_on_a_bad_specification(tmp_path, monkeypatch, capsys, text, message, command):
    bad = tmp_path / "specs" / "bad.toml"
    bad.parent.mkdir()
    bad.write_text(text)
    monkeypatch.chdir(tmp_path)
    assert main([command, str(bad)]) == 1
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["bad.toml", "specs"]


# LOCKED LIMITS
def _locked(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())


ROW_LIMIT = [
    (r"gain_max_\d+", "gain_max", 1.0),
    (r"step\d_\d+(_mc)?", "step", 1.0),
    (r"noise_\d+", "noise", 1e-9),
    (r"isolation_c\d_\d+", "isolation", 1.0),
    (r"supply_current_c\d", "supply_current", 1e-3),
    (r"iip3", "iip3", 1.0),
    (r"area", "area", 1e-12),
    (r"flatness_c\d", "flatness", 1.0),
]


@pytest.mark.parametrize("path", sorted((ROOT / "specs").glob("*.toml")), ids=lambda path: path.stem)
def test_specification_equals_locked_limits(path):
    read = spec.load(path)
    locked = _locked(read.name)
    for row in locked["spec"]:
        kind, scale = next((kind, scale) for pattern, kind, scale in ROW_LIMIT if re.fullmatch(pattern, row["name"]))
        limit = read.limits[kind]
        assert (limit.low is None) == ("min" not in row), row["name"]
        assert (limit.high is None) == ("max" not in row), row["name"]
        if "min" in row:
            assert limit.low == pytest.approx(row["min"] * scale), row["name"]
        if "max" in row:
            assert limit.high == pytest.approx(row["max"] * scale), row["name"]
        assert limit.stretch == row.get("stretch", False), row["name"]
        assert row.get("samples", read.samples) == read.samples
    assert len({row["name"] for row in locked["spec"]}) == len(locked["spec"])
    corners = {corner.name: corner for corner in read.corners}
    assert set(corners) == {row["name"] for row in locked["corner"]}
    for row in locked["corner"]:
        corner = corners[row["name"]]
        assert (corner.process, corner.res, corner.cap) == (row["process"], row.get("res", "typ"), row.get("cap", "typ"))
        assert corner.vdd == pytest.approx(row["vdd"]) and corner.temp == pytest.approx(row["temp"])
        assert row["params"]["cload"] == pytest.approx(read.cload)
    assert read.vdd == pytest.approx(corners["tt"].vdd)
