import math
import re
import shutil
from pathlib import Path

import pytest

from broadstep import netlist, parasitics, pdk, spec, spice
from broadstep.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "parasitics"
SPEC = ROOT / "specs" / "tvws-rf-amp.toml"
BOLTZMANN = 1.380649e-23
WIRE_OHM = 200.0  # Rw0 of extracted.spice


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project tree of stand-ins: the schematic and its RC netlist, with the ac and noise testbenches of
    tvws-rf-amp."""
    read = spec.load(SPEC)
    (tmp_path / "specs").mkdir()
    shutil.copy(SPEC, tmp_path / "specs")
    benches = tmp_path / "build" / read.name / "benches"
    benches.mkdir(parents=True)
    for bench in ("ac", "noise"):
        (benches / f"{bench}.sp").write_text(netlist.bench(bench, read))
    shutil.copy(CASES / "schematic.spice", tmp_path / "build" / read.name / f"{read.cell}.spice")
    (tmp_path / "build" / "extracted").mkdir()
    shutil.copy(CASES / "extracted.spice", tmp_path / "build" / "extracted" / f"{read.cell}.spice")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def study(*options):
    return main(["parasitics", "specs/tvws-rf-amp.toml", "--jobs", "2", *options])


def logged(folder):
    found = {}
    for bench in ("ac", "noise"):
        found.update(spice.figures((folder / bench / "run.log").read_text(), [], folder / bench))
    return found


# HAND CALCULATION
def test_added_noise_is_the_thermal_noise_of_the_wire(tools, project, capsys):
    assert study("--corner", "ss_hot") == 0
    folder = project / "build" / "tvws-rf-amp" / "parasitics" / "ss_hot"
    rc, shorted = logged(folder / "rc"), logged(folder / "nets" / "in")
    kelvin = 100 + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * WIRE_OHM) * 1e9
    for name in ("noise_470_nv", "noise_698_nv"):
        assert math.sqrt(rc[name] ** 2 - shorted[name] ** 2) == pytest.approx(expected, rel=0.02)
    assert rc["idd_c3_ma"] == pytest.approx(1.6 / 900 * 1e3, rel=1e-5)
    assert logged(folder / "nets" / "vdd")["idd_c3_ma"] == pytest.approx(1.6 / 800 * 1e3, rel=1e-5)

    table = (folder / "table.md").read_text()
    assert capsys.readouterr().out == table
    rows = [line.split(" | ")[0].lstrip("| ") for line in table.splitlines() if line.startswith("| ")][1:]
    assert rows == ["schematic", "RC as extracted", "every wire shorted", "in shorted", "vdd shorted"]
    assert "Left out, without wire resistors: b1, b2, b3, out, vss." in table


def test_named_nets_only(tools, project):
    assert study("--nets", "vdd,b1") == 0
    folder = project / "build" / "tvws-rf-amp" / "parasitics" / "tt"
    assert sorted(path.name for path in (folder / "nets").iterdir()) == ["vdd"]
    assert "Left out, without wire resistors: b1." in (folder / "table.md").read_text()


# SHORTING
def test_shorting_one_net_keeps_devices_and_other_wires():
    net = "net_51_295_6_21"
    extracted = parasitics.read(CASES / "shorting.spice", "tvws_rf_amp")
    before = (CASES / "shorting.spice").read_text().replace("\n+", " +").splitlines()
    after = parasitics.shorted(extracted, [net]).replace("\n+", " +").splitlines()

    def kind(lines, letter):
        return [line for line in lines if line.startswith(letter)]

    pieces = re.compile(rf"\b{net}__\w+")
    assert [pieces.sub(net, line) for line in kind(before, "X")] == kind(after, "X")
    assert [line for line in kind(before, "X") if net not in line] == [line for line in kind(after, "X") if net not in line]
    assert [line for line in kind(before, "R") if net not in line] == kind(after, "R")
    assert len(kind(before, "R")) - len(kind(after, "R")) == 3
    assert [pieces.sub(net, line) for line in kind(before, "C")] == kind(after, "C")
    assert not any(pieces.search(line) for line in after)
    assert "+ ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15" in parasitics.shorted(extracted, [net])


def test_shorting_every_net_drops_every_wire():
    extracted = parasitics.read(CASES / "shorting.spice", "tvws_rf_amp")
    after = parasitics.shorted(extracted, extracted.wires)
    assert not re.search(r"^R", after, re.MULTILINE)
    assert "__" not in after.replace("sky130_fd_pr__", "")
    assert after.count("\nX") == 5 and after.count("\nC") == 4


# BAD INPUTS
@pytest.mark.parametrize("case, options, message", [
    (None, ["--netlist", "absent.spice"], "absent.spice: no such netlist"),
    ("two_nets.spice", [], "wire resistor Rw1 joins two nets, vdd and out"),
    ("bad_value.spice", [], "wire resistor Rw0 has no readable value, it has '2oo'"),
    (None, ["--netlist", str(CASES / "quiet.sp")], "no .subckt tvws_rf_amp in this netlist"),
    (None, ["--nets", "in,nosuchnet"], "no net named 'nosuchnet'"),
    (None, ["--nets", ","], "--nets names no net"),
    (None, ["--corner", "nokit"], "no corner named 'nokit'"),
    (None, ["--jobs", "0"], "--jobs must be at least 1"),
])
def test_bad_input_fails_before_any_run(tools, project, capsys, case, options, message):
    if case:
        shutil.copy(CASES / case, project / "build" / "extracted" / "tvws_rf_amp.spice")
    assert study(*options) == 1
    error = capsys.readouterr().err
    assert error.startswith("broadstep: ") and error.count("\n") == 1
    assert message in error
    assert not (project / "build" / "tvws-rf-amp" / "parasitics").exists()


@pytest.mark.parametrize("bench, case, schematic, message", [
    ("noise.sp", "quiet.sp", None, "schematic: no bench printed noise_470_nv (ran ac, noise)"),
    ("noise.sp", "twice.sp", None, "schematic: idd_c3_ma is printed twice, by the ac and the noise bench"),
    ("ac.sp", "combined.sp", None, "schematic: noise_470_nv is printed twice, by the ac and the noise bench"),
    (None, None, "unreadable.spice", "schematic/ac/run.log: ngspice"),
])
def test_bad_run_fails(tools, project, capsys, bench, case, schematic, message):
    if bench:
        shutil.copy(CASES / case, project / "build" / "tvws-rf-amp" / "benches" / bench)
    if schematic:
        shutil.copy(CASES / schematic, project / "build" / "tvws-rf-amp" / "tvws_rf_amp.spice")
    assert study() == 1
    error = capsys.readouterr().err
    assert error.startswith("broadstep: ") and error.count("\n") == 1
    assert message in error


@pytest.mark.parametrize("missing", ["tvws_rf_amp.spice", "benches/noise.sp", "benches/ac.sp"])
def test_missing_input_fails(tools, project, capsys, missing):
    (project / "build" / "tvws-rf-amp" / missing).unlink()
    assert study() == 1
    assert f"{missing}: no such file (broadstep netlist writes it)" in capsys.readouterr().err
    assert not (project / "build" / "tvws-rf-amp" / "parasitics").exists()


def test_missing_ngspice_fails(tools, project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert study() == 1
    assert capsys.readouterr().err == "broadstep: ngspice is not on PATH\n"


# MERGING
def test_figures_of_both_benches_merge():
    runs = {"ac": {"gain_c3_470_db": 18.0, "flat_c3_db": 0.4}, "noise": {"noise_470_nv": 1.1, "noise_c0_470_nv": 2.0}}
    assert parasitics.merged("rc", runs, ["noise_470_nv", "gain_c3_470_db"]) == {**runs["ac"], **runs["noise"]}


@pytest.mark.parametrize("order", [("ac", "noise"), ("noise", "ac")])
def test_figure_of_both_benches_fails_in_either_order(order):
    runs = {"ac": {"idd_c3_ma": 2.9, "gain_c3_470_db": 18.0}, "noise": {"noise_470_nv": 1.1, "idd_c3_ma": 3.1}}
    with pytest.raises(spice.SpiceError, match=f"rc: idd_c3_ma is printed twice, by the {order[0]} and the "
                                               f"{order[1]} bench"):
        parasitics.merged("rc", {bench: runs[bench] for bench in order}, ["noise_470_nv"])


@pytest.mark.parametrize("wanted, message", [
    (["noise_698_nv"], re.escape("rc: no bench printed noise_698_nv (ran ac, noise)")),
    (["gain_c3_470_db"], "rc/ac/run.log: gain_c3_470_db is not a finite number"),
])
def test_missing_or_garbled_figure_fails(wanted, message):
    runs = {"ac": {"gain_c3_470_db": math.nan}, "noise": {"noise_470_nv": 1.1}}
    with pytest.raises(spice.SpiceError, match=message):
        parasitics.merged("rc", runs, wanted)


# SHARES
def test_share_just_past_either_end():
    assert parasitics.share(1.25, 0.9499, 0.95, power=True) == pytest.approx(
        100 * (1.25 ** 2 - 0.9499 ** 2) / (1.25 ** 2 - 0.95 ** 2))
    assert parasitics.share(1.25, 0.9499, 0.95, power=True) > 100
    assert parasitics.share(1.25, 1.2501, 0.95, power=True) < 0
    assert parasitics.share(2.9, 3.1001, 3.1) == pytest.approx(100 * 0.2001 / 0.2)
    assert parasitics.share(2.9, 2.8999, 3.1) == pytest.approx(-100 * 0.0001 / 0.2)


def test_share_of_no_loss_is_unknown():
    assert parasitics.share(18.37, 18.0, 18.37) is None
    assert parasitics.share(18.37, 18.0, 18.37 * (1 + 0.9e-6)) is None
    assert parasitics.share(18.37, 18.0, 18.37 * (1 + 1.1e-6)) < 0


def rows(first, second):
    """Made-up figures: RC adds 0.3 nV/rtHz, and shorting net a or b wins back the given noise."""
    common = {"gain_c3_470_db": 18.0, "gain_c3_698_db": 17.0, "idd_c3_ma": 2.9}
    found = {"schematic": {**common, "noise_470_nv": 0.95, "noise_698_nv": 0.95, "idd_c3_ma": 3.1},
             "rc": {**common, "noise_470_nv": 1.25, "noise_698_nv": 1.25},
             "shorted": {**common, "noise_470_nv": 0.95, "noise_698_nv": 0.95}}
    for net, noise in (("a", first), ("b", second)):
        found[f"nets/{net}"] = {**common, "noise_470_nv": noise, "noise_698_nv": noise}
    return found


@pytest.mark.parametrize("first, second, order", [(1.0, 1.2, ["a", "b"]), (1.2, 1.0, ["b", "a"])])
def test_nets_sorted_by_noise_share(first, second, order):
    read = spec.load(SPEC)
    table = parasitics.table(read, "tt", rows(first, second), ["a", "b"], [])
    listed = [line.split(" | ")[0].lstrip("| ").removesuffix(" shorted") for line in table.splitlines()
              if re.match(r"\| [ab] shorted", line)]
    assert listed == order
    share = 100 * (1.25 ** 2 - 1.0 ** 2) / (1.25 ** 2 - 0.95 ** 2)
    assert f" | {share:.1f} | {share:.1f} | 0.0 | n/a | n/a |" in table
    assert "Left out" not in table


def test_unknown_share_sorts_last():
    assert parasitics.ranked(["a", "b", "c"], {"a": [None], "b": [-0.1], "c": [0.2]}) == ["c", "b", "a"]


# KIT MODELS
def test_corner_models(tools):
    lines = pdk.corner_models("ss", "low", "high", 100, {"vdd": 1.6, "cload": 0.5e-12})
    included = [line.split("/combined/")[1] for line in lines if line.startswith(".include")]
    assert included[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                            "continuous/parameters_cap_high.spice"]
    assert included[-4:] == ["corners/ss.spice", "corners/ss/specialized_cells.spice",
                             "rescap/res_low__cap_high.spice", "rescap/res_low__cap_high__lin.spice"]
    assert lines[0].startswith(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0")
    assert lines[-3:] == [".temp 100", ".param vdd=1.6", ".param cload=5e-13"]
    assert any("parameters_res_nom" in line for line in pdk.corner_models("tt", "typ", "typ", 25, {}))


@pytest.mark.parametrize("process, res, cap, message", [
    ("nokit", "typ", "typ", "process 'nokit' is not one of"),
    ("tt", "nokit", "typ", "res 'nokit' is not one of low, typ, high"),
    ("tt", "low", "nokit", "cap 'nokit' is not one of"),
    ("ss", "typ", "high", "no res typ with cap high models"),
])
def test_corner_models_bad_names(process, res, cap, message):
    with pytest.raises(pdk.KitError, match=re.escape(message)):
        pdk.corner_models(process, res, cap, 25, {})


def test_corner_models_without_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.corner_models("tt", "typ", "typ", 25, {})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="parameters_fet_tt.spice is missing"):
        pdk.corner_models("tt", "typ", "typ", 25, {})
