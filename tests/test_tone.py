import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from broadstep import netlist, spec, spice, tone
from broadstep.cli import main

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
CASES = ROOT / "tests" / "cases" / "tone"
SETTLE = 50e-9  # s
A1, A3 = -4.0, 25.0  # V/V and 1/V^2, the cubic of the stand-in
NAMES = ["iip3_l0_dbm", "tone_gain_l0_db", "iip3_l1_dbm", "tone_gain_l1_db", "tone_slope", "im3_slope", "iip3_dbm"]


@pytest.fixture(scope="module")
def read():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def plan(read):
    return tone.Plan(*read.tones, read.tone_levels, read.reference)


# RECORDS
def adaptive(start, length, shortest, longest, seed=1):
    """Time points from start to start + length, with steps drawn at random between shortest and longest."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(length / shortest) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < start + length], start + length)


def waveform(time, amplitudes, offset=0.9, drift=0.0):
    """A cosine of each amplitude, at a phase set by its frequency, on an offset and a linear drift."""
    values = offset + drift * (time - time[0]) / (time[-1] - time[0])
    for frequency, amplitude in amplitudes.items():
        values = values + amplitude * np.cos(2 * math.pi * frequency * time + frequency / 1e8)
    return values


def known(plan):
    """Output amplitudes in V: both tones, both IM3 products, and some second and third order terms."""
    first, second = plan.first, plan.second
    return {first: 40e-3, second: 38e-3, plan.im3_low: 20e-6, 2 * second - first: 25e-6,
            second - first: 0.5e-3, 2 * first: 1e-3, first + second: 2e-3, 2 * second: 0.8e-3,
            3 * first: 0.3e-3, 2 * first + second: 0.4e-3, first + 2 * second: 0.35e-3, 3 * second: 0.2e-3}


def cubic(plan, time, level, a2=0.0, drift=1e-4, phases=(0.0, 1.0)):
    """Output of 0.9 V + A1 v + a2 v^2 + A3 v^3 for both tones at this level, on a drift over the beat period."""
    drive = plan.amplitude(level) * (np.cos(2 * math.pi * plan.first * time + phases[0])
                                     + np.cos(2 * math.pi * plan.second * time + phases[1]))
    return 0.9 + drift * (time - time[0]) / plan.beat + A1 * drive + a2 * drive * drive + A3 * drive ** 3


def cubic_iip3(plan):
    """a1 A meets (3/4) a3 A^3 at A^2 = 4 |a1| / (3 |a3|)."""
    return 10 * math.log10(4 * abs(A1) / (3 * abs(A3)) / (2 * plan.reference) / 1e-3)


def sloped(plan, tone_slope, im3_slope, gain=12.0, rejection=60.0):
    """Records whose first tone rises tone_slope dB, and lower IM3 product im3_slope dB, for each dB of input."""
    span = plan.levels[1] - plan.levels[0]
    start = gain + 20 * math.log10(plan.amplitude(plan.levels[0]))
    records, expected = [], []
    for index, level in enumerate(plan.levels):
        fundamental = start + tone_slope * index * span
        product = start - rejection + im3_slope * index * span
        time = adaptive(SETTLE, plan.beat, 20e-12, 100e-12, seed=index)
        amplitudes = {plan.first: 10 ** (fundamental / 20), plan.second: 10 ** (fundamental / 20),
                      plan.im3_low: 10 ** (product / 20), 2 * plan.second - plan.first: 10 ** (product / 20)}
        records.append((time, waveform(time, amplitudes)))
        expected.append(level + (fundamental - product) / 2)
    return records, expected


def write_raw(path, vectors):
    """A raw file in ngspice's binary format: the header, then every point's values as little-endian doubles."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: * tone test record", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def write_records(folder, records):
    for index, (time, values) in enumerate(records):
        write_raw(folder / f"tone_{index}.raw", {"time": time, "v(out)": values})
    return folder


# PLAN
def test_plan_of_the_specification(plan):
    assert plan.im3_low == pytest.approx(670.4e6)
    assert plan.beat == pytest.approx(384.615e-9, rel=1e-5)
    assert plan.amplitude(-30.0) == pytest.approx(10e-3)
    assert {plan.first, plan.second, plan.im3_low, 2 * plan.second - plan.first} <= set(plan.frequencies())
    assert max(plan.frequencies()) == pytest.approx(3 * plan.second)


# FIT AND PROJECTION
def test_fit_returns_known_amplitudes_on_an_adaptive_grid(plan):
    time = adaptive(SETTLE, plan.beat, 5e-12, 95e-12)
    amplitudes = known(plan)
    found = tone.fit(time, waveform(time, amplitudes, drift=2e-3), plan.frequencies())
    assert set(found) == set(plan.frequencies())
    for frequency, value in found.items():
        assert value == pytest.approx(amplitudes.get(frequency, 0.0), abs=1e-10), frequency / 1e6


def test_fit_weighs_each_point_by_its_time(plan):
    """Unmodelled IM7 and IM9 products leave the same amplitudes on a grid ten times denser in its first half."""
    amplitudes = {**known(plan), 4 * plan.first - 3 * plan.second: 2e-6, 5 * plan.first - 4 * plan.second: 1e-6}
    uniform = SETTLE + np.linspace(0.0, plan.beat, 8001)
    dense = np.arange(0.0, plan.beat / 2, 10e-12)
    clustered = SETTLE + np.concatenate((dense, np.arange(plan.beat / 2, plan.beat, 100e-12), [plan.beat]))
    even = tone.fit(uniform, waveform(uniform, amplitudes), plan.frequencies())
    uneven = tone.fit(clustered, waveform(clustered, amplitudes), plan.frequencies())
    for frequency in (plan.first, plan.second, plan.im3_low, 2 * plan.second - plan.first):
        assert uneven[frequency] == pytest.approx(even[frequency], abs=1e-9), frequency / 1e6
        assert uneven[frequency] == pytest.approx(amplitudes[frequency], abs=1e-8), frequency / 1e6


def test_projection_returns_known_amplitudes_on_whole_periods(plan):
    time = adaptive(0.0, 5e-6, 9e-12, 11e-12)
    amplitudes = known(plan)
    found = tone.project(time, waveform(time, amplitudes, drift=1e-4), plan.frequencies())
    for frequency in (plan.first, plan.second, plan.im3_low, 2 * plan.second - plan.first):
        assert found[frequency] == pytest.approx(amplitudes[frequency], abs=1e-7), frequency / 1e6


@pytest.mark.parametrize("length, whole", [
    (5e-6, True),
    (5e-6 * (1 + 0.9e-6), True),
    (5e-6 * (1 + 1.1e-6), False),
    (5e-6 * (1 - 1.1e-6), False),
    (4.9e-6, False),
])
def test_projection_needs_a_whole_period_of_every_frequency(plan, length, whole):
    time = np.linspace(0.0, length, 50001)
    values = waveform(time, known(plan))
    if whole:
        assert tone.project(time, values, plan.frequencies())[plan.first] == pytest.approx(40e-3, rel=1e-3)
    else:
        with pytest.raises(tone.ToneError, match="holds no whole period"):
            tone.project(time, values, plan.frequencies())


# SHORT OR COARSE RECORDS
def test_record_of_a_quarter_beat_fails(plan):
    time = adaptive(SETTLE, 100e-9, 20e-12, 100e-12)
    with pytest.raises(tone.ToneError, match="can't separate the modelled frequencies"):
        tone.fit(time, waveform(time, known(plan)), plan.frequencies())


def test_record_of_half_a_beat_fails(plan):
    records = []
    for level in plan.levels:
        time = adaptive(SETTLE, 200e-9, 20e-12, 100e-12)
        records.append((time, cubic(plan, time, level)))
    with pytest.raises(tone.ToneError, match="can't separate the modelled frequencies"):
        tone.figures(plan, records)


@pytest.mark.parametrize("share, fits", [(0.99, True), (1.01, False)])
def test_condition_number_just_past_its_limit(plan, monkeypatch, share, fits):
    time = adaptive(SETTLE, plan.beat, 20e-12, 100e-12)
    values = waveform(time, known(plan))
    monkeypatch.setattr(tone, "CONDITION", 1.0)
    with pytest.raises(tone.ToneError) as raised:
        tone.fit(time, values, plan.frequencies())
    condition = float(re.search(r"condition number (\S+)\)", str(raised.value))[1])
    assert 1 < condition < 100
    monkeypatch.setattr(tone, "CONDITION", condition / share)
    if fits:
        assert tone.fit(time, values, plan.frequencies())[plan.first] == pytest.approx(40e-3, rel=1e-9)
    else:
        with pytest.raises(tone.ToneError, match="can't separate"):
            tone.fit(time, values, plan.frequencies())


@pytest.mark.parametrize("share, fits", [(0.99, True), (1.01, False)])
def test_step_just_past_the_third_order_terms(plan, share, fits):
    longest = share / (2 * max(plan.frequencies()))
    steps = np.resize([0.5 * longest, longest], int(plan.beat / (0.75 * longest)))
    time = SETTLE + np.concatenate(([0.0], np.cumsum(steps)))
    values = waveform(time, known(plan))
    if fits:
        found = tone.fit(time, values, plan.frequencies())
        assert found[plan.im3_low] == pytest.approx(20e-6, abs=1e-10)
    else:
        with pytest.raises(tone.ToneError, match="does not resolve 2026.8 MHz"):
            tone.fit(time, values, plan.frequencies())


def test_step_of_250_ps_fails(plan):
    time = SETTLE + np.arange(0.0, plan.beat, 250e-12)
    with pytest.raises(tone.ToneError, match="largest step, 2.5e-10 s, does not resolve"):
        tone.fit(time, waveform(time, known(plan)), plan.frequencies())


# BAD RECORDS
def falling(time, values):
    time = time.copy()
    time[10], time[11] = time[11], time[10]
    return time, values


def repeated(time, values):
    time = time.copy()
    time[11] = time[10]
    return time, values


def not_a_number(time, values):
    values = values.copy()
    values[100] = math.nan
    return time, values


def infinite_time(time, values):
    time = time.copy()
    time[-1] = math.inf
    return time, values


def time_not_a_number(time, values):
    time = time.copy()
    time[-1] = math.nan
    return time, values


def short_values(time, values):
    return time, values[:-1]


def one_point(time, values):
    return time[:1], values[:1]




@pytest.mark.parametrize("method", ["fit", "project"])
@pytest.mark.parametrize("damage, message", [
    (falling, "does not rise|rising time"),
    (repeated, "does not rise|rising time"),
    (not_a_number, "not a finite number"),
    (infinite_time, "not a finite number|rising time"),
    (time_not_a_number, "not a finite number|rising time"),
    (short_values, "matching time and value|a value at each point"),
    (one_point, "two points or more|rising time"),
])
def test_bad_record_fails(plan, method, damage, message):
    if method == "fit":
        time = adaptive(SETTLE, plan.beat, 20e-12, 100e-12)
    else:
        time = np.linspace(0.0, 5e-6, 50001)
    time, values = damage(time, waveform(time, known(plan)))
    with pytest.raises(tone.ToneError, match=message):
        getattr(tone, method)(time, values, plan.frequencies())


# FIGURES
def test_cubic_gives_its_iip3(plan):
    records = []
    for index, level in enumerate(plan.levels):
        time = adaptive(SETTLE, plan.beat, 20e-12, 100e-12, seed=index)
        records.append((time, cubic(plan, time, level, a2=2.0)))
    found, inside = tone.figures(plan, records)
    assert inside
    assert found["iip3_dbm"] == pytest.approx(cubic_iip3(plan), abs=0.05)
    assert found["im3_slope"] == pytest.approx(3.0, abs=1e-6)
    assert found["tone_slope"] == pytest.approx(1.0, abs=0.01)
    for index, level in enumerate(plan.levels):
        compressed = abs(A1 + 9 / 4 * A3 * plan.amplitude(level) ** 2)
        assert found[f"tone_gain_l{index}_db"] == pytest.approx(20 * math.log10(compressed), abs=1e-6)


@pytest.mark.parametrize("im3_slope, lower", [(2.9, "iip3_l0_dbm"), (3.1, "iip3_l1_dbm")])
def test_lower_intercept_is_taken(plan, im3_slope, lower):
    records, expected = sloped(plan, 1.0, im3_slope)
    found, inside = tone.figures(plan, records)
    assert inside
    assert [found["iip3_l0_dbm"], found["iip3_l1_dbm"]] == pytest.approx(expected, abs=1e-6)
    assert abs(expected[0] - expected[1]) == pytest.approx(0.3, abs=1e-6)
    assert found["iip3_dbm"] == found[lower] == pytest.approx(min(expected), abs=1e-6)


LOW, HIGH = tone.IM3_SLOPE
TONE_LOW, TONE_HIGH = tone.TONE_SLOPE


@pytest.mark.parametrize("tone_slope, im3_slope, inside", [
    (1.0, LOW - 0.01, False),
    (1.0, LOW + 0.01, True),
    (1.0, HIGH - 0.01, True),
    (1.0, HIGH + 0.01, False),
    (TONE_LOW - 0.01, 3.0, False),
    (TONE_LOW + 0.01, 3.0, True),
    (TONE_HIGH - 0.01, 3.0, True),
    (TONE_HIGH + 0.01, 3.0, False),
])
def test_slope_at_each_band_edge(plan, tone_slope, im3_slope, inside):
    records, expected = sloped(plan, tone_slope, im3_slope)
    found, within = tone.figures(plan, records)
    assert within is inside
    assert found["tone_slope"] == pytest.approx(tone_slope, abs=1e-6)
    assert found["im3_slope"] == pytest.approx(im3_slope, abs=1e-6)
    assert found["iip3_dbm"] == (pytest.approx(min(expected), abs=1e-6) if inside else tone.IIP3_FLOOR)


def test_equal_levels_fail(plan):
    records, _ = sloped(plan, 1.0, 3.0)
    equal = tone.Plan(plan.first, plan.second, (plan.levels[0], plan.levels[0]), plan.reference)
    with pytest.raises(tone.ToneError, match="levels are equal"):
        tone.figures(equal, records)


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_number_of_records_fails(plan, count):
    records, _ = sloped(plan, 1.0, 3.0)
    with pytest.raises(tone.ToneError, match="exactly two input levels"):
        tone.figures(plan, (records * 2)[:count])
    three = tone.Plan(plan.first, plan.second, (*plan.levels, plan.levels[1] + 6), plan.reference)
    with pytest.raises(tone.ToneError, match="exactly two input levels"):
        tone.figures(three, (records * 2)[:3])


# RAW FILES
def test_records_read_back(plan, tmp_path):
    records, _ = sloped(plan, 1.0, 3.0)
    for (time, values), (read_time, read_values) in zip(records, tone.read(write_records(tmp_path, records))):
        assert np.array_equal(time, read_time) and np.array_equal(values, read_values)


def test_missing_record_fails(plan, tmp_path):
    records, _ = sloped(plan, 1.0, 3.0)
    write_records(tmp_path, records[:1])
    with pytest.raises(tone.ToneError, match=r"tone_1\.raw: no such raw file"):
        tone.read(tmp_path)


def test_record_without_out_fails(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    path = write_raw(tmp_path / "tone_0.raw", {"time": time, "v(in)": np.zeros_like(time)})
    with pytest.raises(tone.ToneError, match=r"tone_0\.raw: holds no time or v\(out\) vector"):
        tone.read_one(path)


def test_truncated_record_fails(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    path = write_raw(tmp_path / "tone_0.raw", {"time": time, "v(out)": np.ones_like(time)})
    path.write_bytes(path.read_bytes()[:-12])
    message = r"tone_0\.raw: holds 164 bytes of data, 2 variables at 11 points need 176"
    with pytest.raises(tone.ToneError, match=message):
        tone.read_one(path)


def test_text_record_fails(tmp_path):
    path = tmp_path / "tone_0.raw"
    path.write_text("Title: * tone test record\nFlags: real\nNo. Variables: 2\nNo. Points: 11\nValues:\n")
    with pytest.raises(tone.ToneError, match=r"tone_0\.raw: not a binary ngspice raw file"):
        tone.read_one(path)


# REPORT
def test_report_prints_every_figure(plan, tmp_path):
    records, _ = sloped(plan, 1.0, 3.1)
    text = tone.report(plan, write_records(tmp_path, records))
    printed = spice.figures(text, NAMES, tmp_path)
    found, _ = tone.figures(plan, records)
    assert printed == pytest.approx(found, rel=1e-5)
    assert not any(line.startswith("*") for line in text.splitlines())


def test_report_notes_a_slope_outside_its_band(plan, tmp_path):
    records, _ = sloped(plan, 1.0, 2.5)
    text = tone.report(plan, write_records(tmp_path, records))
    assert text.splitlines()[0].startswith("* IM3 slope 2.500")
    printed = spice.figures(text, NAMES, tmp_path)
    assert printed["iip3_dbm"] == tone.IIP3_FLOOR
    assert printed["im3_slope"] == pytest.approx(2.5, abs=1e-5)


# TESTBENCH ON A STAND-IN
def test_testbench_writes_the_records_read_expects(read, plan, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    settings = {**netlist.TONE, "settle": 10e-9}
    body = netlist.bench("tone", read, tone=settings).split("\n", 1)[1]
    corner = next(corner for corner in read.corners if corner.name == "tt")
    header = [f"* {read.cell} tone testbench on a cubic stand-in", f".param vdd={corner.vdd:g} cload={read.cload:g}",
              ".include cell.spice"]
    place = spice.prepare(tmp_path / "tone", "\n".join(header) + "\n" + body)
    shutil.copy(CASES / "cubic.spice", place / "cell.spice")
    spice.run(place)

    records = tone.read(place)
    stop = settings["settle"] + plan.beat
    for level, (time, values) in zip(plan.levels, records):
        assert settings["settle"] <= time[0] < settings["settle"] + settings["step"]
        assert time[-1] == pytest.approx(stop, rel=1e-9)
        assert np.max(np.diff(time)) <= settings["step"] * (1 + 1e-9)
        # sine sources, so each tone lags a cosine by a quarter period
        expected = cubic(plan, time, level, drift=0.0, phases=(-math.pi / 2, -math.pi / 2))
        assert np.max(np.abs(values - expected)) < 1e-4
    found, inside = tone.figures(plan, records)
    assert inside
    assert found["iip3_dbm"] == pytest.approx(cubic_iip3(plan), abs=0.5)


# COMMAND
def test_command_prints_the_figures(plan, tmp_path, capsys):
    records, _ = sloped(plan, 1.0, 3.0)
    write_records(tmp_path, records)
    assert main(["tone-figures", str(SPEC), "--folder", str(tmp_path)]) == 0
    printed = spice.figures(capsys.readouterr().out, NAMES, tmp_path)
    assert printed["iip3_dbm"] == pytest.approx(tone.figures(plan, records)[0]["iip3_dbm"], abs=1e-4)


def test_command_reads_the_signoff_folder(plan, tmp_path, monkeypatch, capsys):
    records, _ = sloped(plan, 1.0, 3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(write_records(tmp_path, records)))
    assert main(["tone-figures", str(SPEC)]) == 0
    assert "iip3_dbm" in spice.figures(capsys.readouterr().out, NAMES, tmp_path)


def test_command_on_an_empty_folder_fails(tmp_path, capsys):
    assert main(["tone-figures", str(SPEC), "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"broadstep: {tmp_path / 'tone_0.raw'}: no such raw file"]


def test_command_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["tone-figures", str(SPEC)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["broadstep: no run folder: give --folder or set SIGNOFF_DIR"]
