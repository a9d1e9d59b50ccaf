import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from broadstep import lookup, pdk, spec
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


# IMPOSSIBLE VALUES
VDD = 'vdd = {value = 1.8, unit = "V"}\n\n[band]'
TONES = 'first = {value = 673, unit = "MHz"}\nsecond = {value = 675.6, unit = "MHz"}'
BAND = 'low = {value = 470, unit = "MHz"}\nhigh = {value = 698, unit = "MHz"}'
HOT = 'vdd = {value = 1.6, unit = "V"}\ntemp = {value = 100, unit = "C"}'
COLD = 'vdd = {value = 1.95, unit = "V"}\ntemp = {value = -40, unit = "C"}'


def tones(first, second):
    return broken(TONES, f'first = {{value = {first}, unit = "MHz"}}\nsecond = {{value = {second}, unit = "MHz"}}')


IMPOSSIBLE = {
    "supply above rating": (broken(VDD, VDD.replace("1.8", "3.3")),
                            "supply: 'vdd' is 3.3 V, and must lie within 1.28 to 1.95 V"),
    "corner supply above rating": (broken(COLD, COLD.replace("1.95", "3.3")),
                                   "corner 3: 'vdd' is 3.3 V, and must lie within 1.28 to 1.95 V"),
    "negative supply": (broken(VDD, VDD.replace("1.8", "-1.8")),
                        "supply: 'vdd' is -1.8 V, and must lie within 1.28 to 1.95 V"),
    "negative load": (broken('value = 0.5, unit = "pF"', 'value = -0.5, unit = "pF"'),
                      "load: 'capacitance' is -0.5 pF, and must be above 0 pF"),
    "negative feedback": (broken('value = 10, unit = "kOhm"', 'value = -10, unit = "kOhm"'),
                          "gain: 'feedback' is -10 kOhm, and must be above 0 kOhm"),
    "zero step": (broken('step = {value = 6, unit = "dB"}', 'step = {value = 0, unit = "dB"}'),
                  "gain: 'step' is 0 dB, and must be above 0 dB"),
    "tones above the band": (tones(1673, 1675.6), "two_tone: 'first' is 1673 MHz, and must lie within the band, "
                                                  "470 to 698 MHz"),
    "band in GHz": (broken(BAND, BAND.replace("MHz", "GHz")),
                    "band: 'high' is 698 GHz, and must lie at most 1 GHz"),
}


@pytest.mark.parametrize("name", IMPOSSIBLE)
def test_impossible_value_is_refused(name):
    text, message = IMPOSSIBLE[name]
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.parse(text)


# just inside and just outside every bound
@pytest.mark.parametrize("text, message", [
    (broken(VDD, VDD.replace("1.8", "1.95")), None),
    (broken(VDD, VDD.replace("1.8", "1.951")), "'vdd' is 1.951 V, and must lie within 1.28 to 1.95 V"),
    (broken(VDD, VDD.replace("1.8", "1.28")), None),
    (broken(VDD, VDD.replace("1.8", "1.279")), "'vdd' is 1.279 V, and must lie within 1.28 to 1.95 V"),
    (broken(VDD, VDD.replace('1.8, unit = "V"', '1280, unit = "mV"')), None),
    (broken(HOT, HOT.replace("1.6", "1.279")), "corner 2: 'vdd' is 1.279 V"),
    (broken(COLD, COLD.replace("1.95", "1.951")), "corner 3: 'vdd' is 1.951 V"),
    (broken(HOT, HOT.replace("100", "100.1")),
     "corner 2: 'temp' is 100.1 C, and must lie within -40 to 100 C, the kit's model range"),
    (broken(COLD, COLD.replace("-40", "-40.1")), "corner 3: 'temp' is -40.1 C, and must lie within -40 to 100 C"),
    (broken('value = 0.5, unit = "pF"', 'value = 0.001, unit = "fF"'), None),
    (broken('value = 0.5, unit = "pF"', 'value = 0, unit = "fF"'), "'capacitance' is 0 fF, and must be above 0 fF"),
    (broken('value = 10, unit = "kOhm"', 'value = 0.001, unit = "Ohm"'), None),
    (broken('value = 10, unit = "kOhm"', 'value = 0, unit = "Ohm"'), "'feedback' is 0 Ohm, and must be above 0 Ohm"),
    (broken('step = {value = 6, unit = "dB"}', 'step = {value = -6, unit = "dB"}'), "'step' is -6 dB"),
    (broken('step = {value = 6, unit = "dB"}', 'step = {value = 7, unit = "dB"}'), None),
    (broken('step = {value = 6, unit = "dB"}', 'step = {value = 7.01, unit = "dB"}'),
     "gain: 'step' is 7.01 dB, and must lie within 5 to 7 dB, the step row of the limits"),
    (broken('step = {value = 6, unit = "dB"}', 'step = {value = 4.99, unit = "dB"}'), "'step' is 4.99 dB"),
    (broken(BAND, BAND.replace("698", "1000")), None),
    (broken(BAND, BAND.replace("698", "1000.01")), "band: 'high' is 1000.01 MHz, and must lie at most 1000 MHz"),
    (tones(697, 697.5), None),
    (tones(697, 697.6), "the upper IM3 product (2 x second - first) is 698.2 MHz, and must lie within the band"),
    (tones(470.5, 471), None),
    (tones(470.4, 471), "the lower IM3 product (2 x first - second) is 469.8 MHz, and must lie within the band"),
    (tones(469.9, 471), "'first' is 469.9 MHz, and must lie within the band"),
    (tones(697, 698.1), "'second' is 698.1 MHz, and must lie within the band"),
], ids=["vdd 1.95", "vdd 1.951", "vdd 1.28", "vdd 1.279", "vdd 1280 mV", "corner vdd 1.279", "corner vdd 1.951",
        "temp 100.1", "temp -40.1", "load 1 aF", "load 0", "feedback 1 mOhm", "feedback 0", "step -6",
        "step 7", "step 7.01", "step 4.99", "high 1 GHz", "high 1000.01 MHz", "upper IM3 at the edge",
        "upper IM3 outside", "lower IM3 inside", "lower IM3 outside", "first outside", "second outside"])
def test_bound_just_inside_and_outside(text, message):
    if message is None:
        spec.parse(text)
    else:
        with pytest.raises(spec.SpecError, match=re.escape(message)):
            spec.parse(text)


def test_temperature_bounds_are_inside():
    edges = broken(HOT, HOT.replace("100", "100.0")).replace("value = -40, unit", "value = -40.0, unit")
    read = spec.parse(edges)
    assert {read.corner("ss_hot").temp, read.corner("ff_cold").temp} == {100.0, -40.0}


def test_ratings_follow_the_kit_corners():
    """The supply and temperature range is the span of the kit's own standard-cell corners."""
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    corners = [re.fullmatch(r"sky130_fd_sc_hd__[a-z]{2}_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
               for path in folder.glob("*.lib")]
    corners = [match for match in corners if match]
    assert len(corners) > 5
    temps = [(-1 if sign else 1) * float(degrees) for sign, degrees, _, _ in (match.groups() for match in corners)]
    volts = [float(f"{whole}.{part}") for _, _, whole, part in (match.groups() for match in corners)]
    assert (min(volts), max(volts)) == pdk.SUPPLY_RANGE
    assert (min(temps), max(temps)) == pdk.TEMPERATURE_RANGE


def test_band_ceiling_is_a_tenth_of_the_inverter_ft():
    """At the trip point of the committed unit's finger ratio, at the slowest corner, from the device tables."""
    read = spec.load(ROOT / "specs" / "tvws-rf-amp.toml")
    sizing = json.loads((ROOT / "designs" / read.name / "sizing.json").read_text())
    tables = lookup.for_corner(ROOT / "build" / "tables", read.corner("ss_hot"))
    nfet = sizing["fingers"]["unit_n"] * sizing["finger_width_um"]["nfet"]
    pfet = sizing["fingers"]["unit_p"] * sizing["finger_width_um"]["pfet"]
    assert sizing["length_um"]["nfet"] == sizing["length_um"]["pfet"]
    length = sizing["length_um"]["nfet"]
    volts = lookup.trip_point(tables, nfet, pfet, length)
    gm = sum(tables.device(kind).at("gm_w", length, gate, gate) * width
             for kind, width, gate in (("nfet", nfet, volts), ("pfet", pfet, tables.vdd - volts)))
    cgg = sum(tables.device(kind).at("cgg_w", length, gate, gate) * width
              for kind, width, gate in (("nfet", nfet, volts), ("pfet", pfet, tables.vdd - volts)))
    ft = gm / (2 * math.pi * cgg)
    assert 12e9 < ft < 13e9
    assert pdk.BAND_CEILING == pytest.approx(math.floor(ft / 10 / 1e9) * 1e9)


@pytest.mark.parametrize("name", IMPOSSIBLE)
@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_refused_file_leaves_the_build_folder(tmp_path, monkeypatch, capsys, name, command):
    text, message = IMPOSSIBLE[name]
    bad = tmp_path / "specs" / "tvws-rf-amp.toml"
    bad.parent.mkdir()
    bad.write_text(text)
    build = tmp_path / "build" / "tvws-rf-amp"
    (build / "benches").mkdir(parents=True)
    (build / "tvws_rf_amp.spice").write_text("* earlier netlist\n")
    (build / "benches" / "ac.spice").write_text("* earlier testbench\n")
    before = {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in tmp_path.rglob("*") if path.is_file()}
    monkeypatch.chdir(tmp_path)
    assert main([command, str(bad.relative_to(tmp_path))]) == 1
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    after = {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in tmp_path.rglob("*") if path.is_file()}
    assert after == before
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_dir()) == \
        ["build", "build/tvws-rf-amp", "build/tvws-rf-amp/benches", "specs"]
