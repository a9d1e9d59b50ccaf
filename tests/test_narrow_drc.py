import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from broadstep import netlist, sizing, spec
from broadstep.layout import amplifier

ROOT = Path(__file__).resolve().parent.parent
CASE = Path("tests", "cases", "narrow")
BUILD = ROOT / "build" / "cases" / "narrow"
REPORT = ROOT / "build" / "signoff" / "narrow" / "report.json"


def test_narrow_case_passes_drc():
    assert shutil.which("signoff"), "signoff is not on PATH"
    kit = os.environ.get("PDK_ROOT")
    assert kit and (Path(kit) / "sky130A").is_dir(), "PDK_ROOT does not hold sky130A"

    # schematic and layout
    read = spec.load(ROOT / "specs" / "tvws-rf-amp.toml")
    sized = sizing.load(ROOT / CASE / "sizing.json")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{read.cell}.spice").write_text(netlist.schematic(read, sized))
    layout = amplifier.write(read, sized, BUILD / f"{read.cell}.gds")

    # sign-off DRC, where --only leaves the verdict PARTIAL and the drc check itself must pass
    REPORT.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "run", str(CASE / "narrow.toml"), "--only", "drc"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert REPORT.is_file(), "signoff wrote no report"
    report = json.loads(REPORT.read_text())
    assert report["verdict"] == "PARTIAL", report["verdict"]
    drc = report["checks"].get("drc")
    assert drc, "the report has no drc check"
    assert drc["status"] == "pass", drc["items"]
    assert drc["items"] and all(item["status"] == "pass" for item in drc["items"]), drc["items"]
    judged = report["inputs"].get(str(layout.relative_to(ROOT)))
    assert judged == hashlib.sha256(layout.read_bytes()).hexdigest(), "the report judged another layout"
