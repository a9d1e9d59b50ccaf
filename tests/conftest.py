import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def tools():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def package_copy(tmp_path, patch=None):
    """A copy of the package under tmp_path/copy, with a deliberate test bug from tests/faults patched in if given."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "broadstep", copy / "broadstep", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return copy
