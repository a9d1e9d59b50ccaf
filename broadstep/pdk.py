import os
from pathlib import Path

KIT = "sky130"
GRID = 0.005  # um

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # Magic names these, others extract as the plain model
RESISTOR_SHEET = {"high_po": 325.0, "xhigh_po": 2000.0}  # Ohm/sq nominal
MAGIC_LENGTH_EXTRA = 0.16  # Magic reports l as the drawn body plus this

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_pin": (70, 16),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "met4_label": (71, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "boundary": (235, 4),
}


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise KitError("PDK_ROOT does not hold sky130A")
    return Path(root)


def resistor_model(kind, width):
    if kind not in RESISTOR_SHEET:
        raise KitError(f"unknown poly resistor {kind!r}")
    if not any(abs(width - known) < 1e-9 for known in RESISTOR_WIDTHS):
        raise KitError(f"poly resistor width {width} um has no named model")
    return f"sky130_fd_pr__res_{kind}_{str(width).replace('.', 'p')}"
