import re
import tomllib
from pathlib import Path

import pytest

from broadstep import spec

ROOT = Path(__file__).resolve().parent.parent
SPECS = sorted((ROOT / "specs").glob("*.toml"))


def names():
    found = set()
    for path in SPECS:
        read = spec.load(path)
        found |= {read.name, read.cell, read.name.replace("-", "_"), read.cell.replace("_", "-")}
    return found


def test_both_designs_are_specified():
    assert [spec.load(path).name for path in SPECS] == ["mixer-first-buffer", "tvws-rf-amp"]


@pytest.mark.parametrize("path", sorted(path for path in (ROOT / "broadstep").rglob("*")
                                        if path.is_file() and path.suffix in (".py", ".j2", ".tcl")),
                         ids=lambda path: str(path.relative_to(ROOT)))
def test_package_names_no_design(path):
    text = path.read_text().lower()
    for name in names():
        assert name.lower() not in text, f"{path.relative_to(ROOT)} names {name}"


def test_the_check_finds_a_design_name(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text('DEFAULT = "specs/mixer-first-buffer.toml"\n')
    assert any(name in planted.read_text() for name in names())


@pytest.mark.parametrize("path", SPECS, ids=lambda path: path.stem)
def test_every_design_has_its_files(path):
    read = spec.load(path)
    config = tomllib.loads((ROOT / "signoff" / f"{read.name}.toml").read_text())
    assert config["include"] == f"signoff/{read.name}.limits.toml"
    assert (ROOT / "designs" / read.name / "sizing.json").is_file()
    for view in (f"{read.cell}.lef", f"{read.cell}.va", f"{read.cell}.sym", "datasheet.md"):
        assert (ROOT / "views" / read.name / view).is_file(), view
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(rf"^DESIGNS := .*\b{re.escape(read.name)}\b", makefile, re.MULTILINE)


def test_every_design_carries_the_same_faults():
    faults = {}
    for path in SPECS:
        read = spec.load(path)
        config = tomllib.loads((ROOT / "signoff" / f"{read.name}.toml").read_text())
        faults[read.name] = {(entry["name"], entry["patch"], entry.get("fails"), entry.get("says"))
                             for entry in config["fault"]}
    first, *others = faults.values()
    assert first and all(other == first for other in others)
