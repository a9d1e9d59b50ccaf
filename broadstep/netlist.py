from pathlib import Path

from . import tone as tones
from .render import render

PORTS_HEAD = ("in", "out")
BENCHES = ("ac", "noise", "iso", "tone")
# The step study chose the step and tolerances (design note "Testbenches")
TONE = {"step": 150e-12, "settle": 50e-9, "periods": 1, "options": f"method=trap {tones.TOLERANCES['converged']}"}


def ports(spec):
    return [*PORTS_HEAD, *(f"b{bit}" for bit in range(1, spec.codes)), "vdd", "vss"]


def slices(spec):
    """(slice, units, enable net, inverted enable net) with S0 held on."""
    found = []
    for index, count in enumerate(spec.slice_units):
        if index == 0:
            found.append((0, count, "vdd", "vss"))
        else:
            found.append((index, count, f"b{index}", f"b{index}n"))
    return found


def units(spec):
    listed = []
    for index, count, en, enb in slices(spec):
        listed += [{"slice": index, "en": en, "enb": enb}] * count
    return listed


def codes(spec):
    """Bits per code: code k asserts b1 to bk."""
    return [[1 if spec.enabled(bit, code) else 0 for bit in range(1, spec.codes)] for code in range(spec.codes)]


def schematic(spec, sizing):
    return render("amplifier.spice.j2", cell=spec.cell, design=spec.name, ports=ports(spec), codes=spec.codes,
                  units=units(spec), d=sizing.devices, decap=sizing.decap, r=sizing.resistors)


def bench(name, spec, tone=None, levels=None):
    """A testbench deck. The tone testbench takes its step settings and, for a study, a subset of its levels."""
    low, high = spec.band
    dut = {"vss": "0"}
    tone = tone or TONE
    plan = tones.Plan.of(spec)
    return render(f"{name}.sp.j2", cell=spec.cell, design=spec.name, bits=spec.codes - 1,
                  dut_nets=[dut.get(port, port) for port in ports(spec)],
                  codes=codes(spec), low=low, high=high, low_mhz=round(low / 1e6), high_mhz=round(high / 1e6),
                  points=int(round((high - low) / 4e6)) + 1, reference=spec.reference, tones=spec.tones,
                  levels=[(index, plan.amplitude(spec.tone_levels[index]))
                          for index in (range(len(spec.tone_levels)) if levels is None else levels)], **tone)


def write(spec, sizing, folder):
    folder = Path(folder)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    written = [folder / f"{spec.cell}.spice"]
    written[0].write_text(schematic(spec, sizing))
    for name in BENCHES:
        path = folder / "benches" / f"{name}.sp"
        path.write_text(bench(name, spec))
        written.append(path)
    return written
