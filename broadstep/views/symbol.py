from dataclasses import dataclass
from pathlib import Path

from .. import netlist
from ..render import render

PITCH = 40  # xschem units between pins on a side
LEAD = 20  # pin line outside the body
HALF_WIDTH = 80
INPUTS = ("in",)
OUTPUTS = ("out",)
SUPPLIES = {"vdd": "top", "vss": "bottom"}


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    x: float
    y: float
    inner_x: float
    inner_y: float
    text_x: float
    text_y: float
    flip: int


def pins(spec):
    """Pins in the subcircuit's port order: in and the code bits on the left, out on the right, supplies above and
    below."""
    ports = netlist.ports(spec)
    left = [name for name in ports if name in INPUTS or name.startswith("b")]
    half_height = PITCH * (len(left) + 1) // 2
    found = []
    for name in ports:
        if name in SUPPLIES:
            y = -half_height if SUPPLIES[name] == "top" else half_height
            outer = y - LEAD if SUPPLIES[name] == "top" else y + LEAD
            text = y + 5 if SUPPLIES[name] == "top" else y - 20
            found.append(Pin(name, "inout", 0, outer, 0, y, 5, text, 0))
        elif name in OUTPUTS:
            y = -half_height + PITCH
            found.append(Pin(name, "out", HALF_WIDTH + LEAD, y, HALF_WIDTH, y, HALF_WIDTH - 5, y - 10, 1))
        else:
            y = -half_height + PITCH * (left.index(name) + 1)
            found.append(Pin(name, "in", -HALF_WIDTH - LEAD, y, -HALF_WIDTH, y, -HALF_WIDTH + 5, y - 10, 0))
    return found, half_height


def text(spec):
    found, half_height = pins(spec)
    return render("symbol.sym.j2", design=spec.name, cell=spec.cell, netlist=f"build/{spec.name}/{spec.cell}.spice", pins=found,
                  half_width=HALF_WIDTH, half_height=half_height)


def write(spec, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{spec.cell}.sym"
    path.write_text(text(spec))
    return path
