import pytest

from broadstep import cost, spec
from broadstep.cli import main
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "bench"
CUBIC = ROOT / "tests" / "cases" / "tone" / "cubic.spice"


@pytest.fixture(scope="module")
def read():
    return spec.load(ROOT / "specs" / "tvws-rf-amp.toml")


def test_every_testbench_is_timed_on_a_standin(tools, read, tmp_path):
    found = cost.measure(read, "tt", CUBIC, tmp_path, 2)
    assert list(found) == ["ac", "noise", "iso", "tone"]
    assert all(0 < seconds < 60 for seconds in found.values())


def test_table_counts_the_mismatch_samples_of_the_ac_testbench_alone(read):
    text = cost.table(read, "tt", "cell.spice", {"ac": 2.0, "noise": 3.0, "iso": 1.0, "tone": 10.0})
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| testbench")}
    assert rows["ac"] == ["2.0", "35", "70"]
    assert rows["noise"] == ["3.0", "5", "15"] and rows["tone"] == ["10.0", "5", "50"]
    assert rows["all"] == ["", "50", "140"]


def test_missing_netlist_fails(read, tmp_path):
    with pytest.raises(cost.CostError, match="no such netlist"):
        cost.measure(read, "tt", tmp_path / "absent.spice", tmp_path, 1)


def test_unknown_corner_fails(read, tmp_path):
    with pytest.raises(spec.SpecError, match="no corner named 'nokit'"):
        cost.measure(read, "nokit", CUBIC, tmp_path, 1)


def test_garbled_netlist_fails_the_command(tools, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "specs").symlink_to(ROOT / "specs")
    assert main(["bench-cost", "specs/tvws-rf-amp.toml", "--netlist", str(CASES / "garbled.spice")]) == 1
    assert capsys.readouterr().err.startswith("broadstep: ")
