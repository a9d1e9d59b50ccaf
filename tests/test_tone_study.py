import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from broadstep import netlist, spec, spice, tone, tone_study
from broadstep.tone_study import Setting, StudyError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
COLUMNS = 12


@pytest.fixture(scope="module")
def read():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def plan(read):
    return tone.Plan(*read.tones, read.tone_levels, read.reference)


@pytest.fixture
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def record(plan, level, periods):
    """v(out) of a gain of 4 with the IM3 products of a cubic of 25 /V^2. A single beat period is sampled unevenly."""
    if periods == 1:
        time = netlist.TONE["settle"] + np.linspace(0.0, plan.beat, 4001) ** 1.02 / plan.beat ** 0.02
    else:
        time = np.linspace(0.0, periods * plan.beat, 50001)
    amplitude = plan.amplitude(level)
    product = 0.75 * 25.0 * amplitude ** 3
    values = np.full_like(time, 0.9)
    for frequency, height in ((plan.first, 4 * amplitude), (plan.second, 4 * amplitude), (plan.im3_low, product),
                              (2 * plan.second - plan.first, product)):
        values += height * np.cos(2 * math.pi * frequency * time)
    return time, values


def write_raw(path, time, values):
    """A raw file of time and v(out) in ngspice's binary format."""
    header = ["Title: * tone study test record", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
              f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage", "Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.column_stack([time, values]).astype("<f8").tobytes())


def places(plan, folder, setting):
    found = []
    for index, level in enumerate(plan.levels):
        place = Path(folder) / setting.label / f"level{index}"
        place.mkdir(parents=True)
        write_raw(place / f"tone_{index}.raw", *record(plan, level, setting.periods))
        found.append(place)
    return found


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


FINE = Setting("schematic", "tt", 10e-12, "trap", "default", 1, "fit")
REFERENCE = Setting("schematic", "tt", 10e-12, "trap", "tight", tone_study.GRID_PERIODS, "dft")


# SETTINGS
def test_label_names_every_field():
    assert Setting("rc", "ss_hot", 50e-12, "gear", "tight", 1, "fit").label == "rc-ss_hot-50ps-gear-tight-1p-fit"
    assert REFERENCE.label == "schematic-tt-10ps-trap-tight-13p-dft"


def test_every_setting_has_its_own_folder(read):
    corners = [corner.name for corner in read.corners]
    settings = tone_study.reference_settings() + tone_study.candidate_settings(corners)
    assert len({setting.label for setting in settings}) == len(settings)


@pytest.mark.parametrize("method, tolerance, options", [
    ("trap", "default", "method=trap"),
    ("gear", "tight", "method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14"),
    ("trap", "converged", "method=trap reltol=1e-5 trtol=700"),
])
def test_options(method, tolerance, options):
    assert Setting("rc", "tt", 100e-12, method, tolerance, 1, "fit").options() == options


def test_unknown_tolerance_fails():
    with pytest.raises(StudyError, match="tolerance 'loose' is none of default, tight, converged"):
        Setting("rc", "tt", 100e-12, "trap", "loose", 1, "fit").options()


def test_reference_record_is_a_whole_period_of_every_tone(plan):
    length = tone_study.GRID_PERIODS * plan.beat
    for frequency in plan.frequencies():
        assert frequency * length == pytest.approx(round(frequency * length), abs=1e-6)


# DECKS
def test_deck_of_each_level_holds_the_setting(read, plan, kit, tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n")
    setting = Setting("schematic", "ss_hot", 20e-12, "trap", "tight", 2, "fit")
    prepared = tone_study.prepare(read, setting, {"schematic": cell}, tmp_path / "study")
    assert prepared == [tmp_path / "study" / setting.label / f"level{index}" for index in range(2)]
    for index, place in enumerate(prepared):
        deck = (place / "run.sp").read_text()
        assert deck.splitlines()[0] == f"* tvws_rf_amp tone study, {setting.label}, level {index}"
        assert f".include {cell.resolve()}" in deck.splitlines()
        assert ".options method=trap reltol=1e-5 vntol=1e-7 abstol=1e-14" in deck.splitlines()
        assert f".param amp={plan.amplitude(plan.levels[index]):.10g}" in deck.splitlines()
        assert f"tran 2e-11 {netlist.TONE['settle'] + 2 * plan.beat:.10g} 5e-08 2e-11" in deck.splitlines()
        assert f"write tone_{index}.raw v(out)" in deck and f"tone_{1 - index}.raw" not in deck
        assert "alterparam" not in deck


def test_unknown_corner_fails(read, tmp_path):
    setting = Setting("schematic", "nocorner", 100e-12, "trap", "default", 1, "fit")
    with pytest.raises(spec.SpecError, match="no corner named 'nocorner', the corners are tt, ss_hot"):
        tone_study.prepare(read, setting, {"schematic": tmp_path / "cell.spice"}, tmp_path)


def test_missing_netlist_fails(read, tmp_path):
    with pytest.raises(StudyError, match=r"cell\.spice: no such netlist"):
        tone_study.prepare(read, FINE, {"schematic": tmp_path / "cell.spice"}, tmp_path)


# RESULTS
@pytest.mark.parametrize("setting", [FINE, REFERENCE], ids=["fit", "dft"])
def test_analysed_setting_is_tabulated(read, plan, tmp_path, setting):
    result = tone_study.analyse(read, setting, places(plan, tmp_path, setting), [2.0, 3.0])
    method = tone.project if setting.analysis == "dft" else tone.fit
    records = [record(plan, level, setting.periods) for level in plan.levels]
    assert result["figures"] == pytest.approx(tone.figures(plan, records, method)[0], abs=1e-9)
    assert result["record_ns"] == pytest.approx(setting.periods * 384.615, rel=1e-5)
    assert result["inside"] and result["label"] == setting.label
    assert tone_study.collect(tmp_path) == [json.loads(json.dumps(result))]

    lines = tone_study.table(tone_study.collect(tmp_path)).splitlines()
    assert len(lines) == 3 and all(len(cells(line)) == COLUMNS for line in lines)
    row = cells(lines[2])
    assert row[:7] == ["schematic", "tt", "10", "trap", setting.tolerance, f"{result['record_ns']:.1f}",
                       setting.analysis]
    assert float(row[7]) == pytest.approx(result["figures"]["iip3_dbm"], abs=0.005)
    assert row[11] == "5"


def test_failed_setting_is_tabulated():
    failure = "ngspice reports 'timestep too small' " + "at a time point well past the settling time " * 3
    failed = {"netlist": "rc", "corner": "ss_hot", "step": 50e-12, "method": "gear", "tolerance": "default",
              "periods": 1, "analysis": "fit", "label": "rc-ss_hot-50ps-gear-default-1p-fit", "failed": failure}
    lines = tone_study.table([failed]).splitlines()
    assert len(lines) == 3 and all(len(cells(line)) == COLUMNS for line in lines)
    row = cells(lines[2])
    assert row[:7] == ["rc", "ss_hot", "50", "gear", "default", "", "fit"]
    assert row[7] == f"did not finish: {failure[-80:]}".strip()
    assert row[8:] == ["", "", "", ""]


def test_study_goes_on_after_a_failed_run(read, plan, kit, tmp_path, monkeypatch):
    def timed(place):
        if "-converged-" in place.parent.name:
            raise spice.SpiceError(f"{place / 'run.log'}: ngspice reports 'timestep too small'")
        index = int(place.name.removeprefix("level"))
        write_raw(place / f"tone_{index}.raw", *record(plan, plan.levels[index], 1))
        return "", 1.0

    monkeypatch.setattr(spice, "timed", timed)
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n")
    settings = tone_study.candidate_settings(["tt"], steps=(100e-12,), tolerances=("converged", "default"))
    results, failures = tone_study.study(read, settings, {"rc": cell}, tmp_path / "study", 1)
    assert [result["label"] for result in results] == ["rc-tt-100ps-trap-default-1p-fit"]
    log = tmp_path / "study" / settings[0].label / "level0" / "run.log"
    assert failures == [f"rc-tt-100ps-trap-converged-1p-fit: {log}: ngspice reports 'timestep too small'"]
    collected = tone_study.collect(tmp_path / "study")
    assert [result["label"] for result in collected] == [settings[0].label, settings[1].label]
    lines = tone_study.table(collected).splitlines()
    assert "did not finish: " in lines[2] and "did not finish" not in lines[3]


# BAD RESULTS
def test_empty_study_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="holds no study result"):
        tone_study.collect(tmp_path)


@pytest.mark.parametrize("text", ['{"netlist": "rc", "corner": ', "netlist = rc\n"], ids=["truncated", "not json"])
def test_garbled_result_fails(tmp_path, text):
    (tmp_path / "rc-tt").mkdir()
    (tmp_path / "rc-tt" / "result.json").write_text(text)
    with pytest.raises(StudyError, match=r"rc-tt/result\.json: not readable"):
        tone_study.collect(tmp_path)


def test_result_without_fields_fails(tmp_path):
    (tmp_path / "rc-tt").mkdir()
    (tmp_path / "rc-tt" / "result.json").write_text('{"netlist": "rc"}\n')
    with pytest.raises(StudyError):
        tone_study.table(tone_study.collect(tmp_path))


def test_binary_result_fails(tmp_path):
    (tmp_path / "rc-tt").mkdir()
    (tmp_path / "rc-tt" / "result.json").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(StudyError):
        tone_study.collect(tmp_path)
