import copy
import json
from pathlib import Path

import pytest

from broadstep import sizing

ROOT = Path(__file__).resolve().parent.parent
DATA = json.loads((ROOT / "designs" / "tvws-rf-amp" / "sizing.json").read_text())


def changed(path, value):
    data = copy.deepcopy(DATA)
    *head, last = path
    target = data
    for key in head:
        target = target[key]
    if value is None:
        del target[last]
    else:
        target[last] = value
    return data


def test_committed_sizing_holds_whole_fingers():
    read = sizing.parse(DATA)
    for device in read.devices.values():
        assert isinstance(device.fingers, int) and device.fingers >= 1
        assert device.total_width == pytest.approx(device.width * device.fingers)
    assert read["feedback"].ohms() == pytest.approx(10000, rel=0.01)


@pytest.mark.parametrize("path, value, message", [
    (("fingers", "unit_n"), 6.5, "fingers.unit_n must be a whole number"),
    (("fingers", "unit_n"), 0, "fingers.unit_n must be a whole number"),
    (("fingers", "switch_in_p"), None, "missing key 'switch_in_p'"),
    (("fingers", "extra_n"), 2, "unknown device 'extra_n'"),
    (("finger_width_um", "nfet"), 4.001, "off the 0.005 um grid"),
    (("finger_width_um", "pfet"), -4.0, "must be a positive number"),
    (("load_up", "width_um"), 0.7, "has no named model"),
    (("feedback", "model"), "nokit_po", "unknown poly resistor"),
    (("decap",), None, "missing key 'decap'"),
])
def test_bad_sizing_fails(path, value, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(changed(path, value))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"design": "tvws-rf-amp", "fingers": {')
    with pytest.raises(sizing.SizingError, match="not readable JSON"):
        sizing.load(garbled)
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "absent.json")
