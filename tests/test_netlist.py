import re
from collections import Counter
from pathlib import Path

import pytest

from broadstep import netlist, pdk, sizing, spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design():
    read = spec.load(ROOT / "specs" / "tvws-rf-amp.toml")
    return read, sizing.load(ROOT / "designs" / read.name / "sizing.json")


def parse(text):
    """{subcircuit: (ports, [instance words])} of a rendered netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        else:
            assert current, f"element outside a subcircuit: {line}"
            found[current][1].append(words)
    return found


def flatten(circuits, name, times=1, totals=None):
    """Finger count and total width per device model, through the hierarchy."""
    totals = totals if totals is not None else Counter()
    for words in circuits[name][1]:
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model in circuits:
            flatten(circuits, model, times, totals)
        else:
            fingers = int(values.get("m", 1))
            totals[model, "fingers"] += times * fingers
            if "w" in values:
                totals[model, "width"] += times * fingers * float(values["w"])
    return totals


def test_port_order(design):
    read, sized = design
    circuits = parse(netlist.schematic(read, sized))
    assert circuits[read.cell][0] == ["in", "out", "b1", "b2", "b3", "vdd", "vss"]


def test_no_ideal_element(design):
    for name, (_, instances) in parse(netlist.schematic(*design)).items():
        for words in instances:
            assert words[0][0].lower() == "x", f"{name}: {' '.join(words)} is not a kit device or subcircuit"


def test_device_counts_and_widths(design):
    read, sized = design
    totals = flatten(parse(netlist.schematic(read, sized)), read.cell)
    d = sized.devices
    units, inverters = read.units, read.codes - 1
    nfet = units * (d["unit_n"].fingers + d["switch_in_n"].fingers + d["switch_vb_n"].fingers) \
        + inverters * d["control_n"].fingers + d["replica_n"].fingers
    pfet = units * (d["unit_p"].fingers + d["switch_in_p"].fingers + d["switch_vb_p"].fingers) \
        + inverters * d["control_p"].fingers + d["replica_p"].fingers
    assert totals[pdk.NFET, "fingers"] == nfet + sized.decap.fingers
    assert totals[pdk.PFET, "fingers"] == pfet
    assert totals[pdk.NFET, "width"] == pytest.approx(nfet * d["unit_n"].width + sized.decap.total_width)
    assert totals[pdk.PFET, "width"] == pytest.approx(pfet * d["unit_p"].width)
    for name, resistor in sized.resistors.items():
        assert totals[resistor.model, "fingers"] >= resistor.sections


def test_every_width_is_fingers_times_finger_width(design):
    read, sized = design
    text = netlist.schematic(read, sized)
    for line in text.splitlines():
        if pdk.NFET in line or pdk.PFET in line:
            width = float(re.search(r"\bw=(\S+)", line)[1])
            kind = "decap" if line.startswith("xdecap") else ("nfet" if pdk.NFET in line else "pfet")
            expected = sized.decap.width if kind == "decap" else sized.devices[f"unit_{kind[0]}"].width
            assert width == expected, line


def test_slices_are_thermometer_coded(design):
    read, _ = design
    assert [(index, count) for index, count, _, _ in netlist.slices(read)] == [(0, 1), (1, 1), (2, 2), (3, 4)]
    assert netlist.codes(read) == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    enables = Counter(unit["en"] for unit in netlist.units(read))
    assert enables == {"vdd": 1, "b1": 1, "b2": 2, "b3": 4}


def test_bench_band_edges(design):
    read, _ = design
    text = netlist.bench("ac", read)
    assert "ac lin 58 470000000.0 698000000.0" in text
    for code in range(4):
        assert f"gain_c{code}_470_db" in text and f"gain_c{code}_698_db" in text and f"idd_c{code}_ma" in text
    assert "xdut in out b1 b2 b3 vdd 0 tvws_rf_amp" in text
    iso = netlist.bench("iso", read)
    assert "ac lin 58 470000000.0 698000000.0" in iso and iso.count(" tvws_rf_amp\n") == 1
    assert "noise v(out) vsrc lin 2 470000000.0 698000000.0" in netlist.bench("noise", read)


def test_tone_bench_frequencies_and_levels(design):
    read, _ = design
    text = netlist.bench("tone", read)
    assert "sin(0 {amp} 673000000)" in text and "sin(0 {amp} 675600000)" in text
    assert "IM3 products at 670.4 and 678.2 MHz" in text and "a beat period of 384.615 ns" in text
    assert ".param amp=0.01\n" in text and "alterparam amp=0.01995262315" in text
    assert "tran 1.5e-10 4.346153846e-07 5e-08 1.5e-10" in text and ".options method=trap reltol=1e-5 trtol=700" in text
    assert "write tone_0.raw v(out)" in text and "write tone_1.raw v(out)" in text
    assert [line for line in text.splitlines() if line.startswith("vb")] == [f"vb{bit} b{bit} 0 {{vdd}}" for bit in (1, 2, 3)]
