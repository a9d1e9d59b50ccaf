import re
import shutil
import subprocess
from pathlib import Path

import pytest

from broadstep import netlist, spec
from broadstep.cli import main
from broadstep.views import symbol

ROOT = Path(__file__).resolve().parent.parent
SPECS = sorted((ROOT / "specs").glob("*.toml"))


def one_instance(read, folder):
    """A schematic with one instance of the symbol, each pin on a label named after its port."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{read.cell}.sym}} 0 0 0 0 {{name=xamp}}"]
    found, _ = symbol.pins(read)
    for index, pin in enumerate(found):
        kind = {"in": "ipin", "out": "opin"}.get(pin.direction, "iopin")
        lines.append(f"C {{{kind}.sym}} {pin.x:g} {pin.y:g} 0 0 {{name=l{index} lab=n_{pin.name}}}")
    path = Path(folder) / "top.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlisted(read, folder, *tcl):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    symbol.write(read, folder)
    schematic = one_instance(read, folder)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--no_x", "--netlist_path", str(folder), *tcl,
                           "-l", str(folder / "xschem.log"), str(schematic)], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr + (folder / "xschem.log").read_text()
    return (folder / "top.spice").read_text()


@pytest.mark.parametrize("path", SPECS, ids=lambda path: path.stem)
def test_xschem_netlists_the_ports_in_order(tmp_path, path):
    read = spec.load(path)
    text = netlisted(read, tmp_path)
    instance = [line.split() for line in text.splitlines() if line.lower().startswith("xamp ")]
    assert instance == [["xamp", *(f"n_{port}" for port in netlist.ports(read)), read.cell]]
    assert f".include build/{read.name}/{read.cell}.spice" in text.splitlines()


def test_a_tcl_variable_selects_the_extracted_netlist(tmp_path):
    read = spec.load(SPECS[0])
    text = netlisted(read, tmp_path, "--tcl", f"set ::{read.cell}_netlist build/extracted/{read.cell}.spice")
    assert f".include build/extracted/{read.cell}.spice" in text.splitlines()


@pytest.mark.parametrize("path", SPECS, ids=lambda path: path.stem)
def test_committed_symbol_is_the_generated_one(path):
    read = spec.load(path)
    committed = ROOT / "views" / read.name / f"{read.cell}.sym"
    assert committed.read_text() == symbol.text(read)


def test_pins_follow_the_port_order_for_any_code_count():
    read = spec.load(SPECS[0])
    for codes in (2, 6):
        changed = spec.parse((SPECS[0]).read_text().replace("codes = 4", f"codes = {codes}"))
        names = [pin.name for pin in symbol.pins(changed)[0]]
        assert names == netlist.ports(changed)
        boxes = re.findall(r"^B 5 .*\{name=(\w+) ", symbol.text(changed), re.MULTILINE)
        assert boxes == netlist.ports(changed)
    assert read.codes == 4


def test_command_writes_the_symbol(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["symbol", str(SPECS[0])]) == 0
    read = spec.load(SPECS[0])
    assert (tmp_path / "build" / read.name / "symbol" / f"{read.cell}.sym").read_text() == symbol.text(read)
