import os
from pathlib import Path

GRID = 0.005  # um
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# RATINGS
# The kit characterises its 1.8 V cells from 1.28 to 1.95 V and from -40 to 100 C (the corners of the
# sky130_fd_sc_hd Liberty files), and the specification reader holds every supply and temperature to that range.
SUPPLY_RANGE = (1.28, 1.95)  # V
TEMPERATURE_RANGE = (-40.0, 100.0)  # C
# A tenth of the inverter's fT at its trip point at ss_hot (12.4 GHz in the device tables), rounded down to a whole GHz.
BAND_CEILING = 1e9  # Hz

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FINGER_WIDTH = {"nfet": 4.0, "pfet": 4.0}  # um, units, switches and replica alike, inside the 3 to 5 um model bin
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
}

# RULES
RULES = {
    "nwell.space": 1.27,
    "nwell.enclose_ntap": 0.18,  # difftap.10
    "nwell.space_ndiff": 0.34,  # difftap.9
    "nwell.space_ptap": 0.13,  # difftap.11
    "diff.width": 0.15,  # difftap.1, diff or tap
    "diff.space": 0.27,  # difftap.3, diff or tap to diff or tap
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.tap_space": 0.055,  # poly.5
    "poly.endcap": 0.13,  # poly.8
    "poly.resistor_space": 0.48,  # poly.9
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclose": 0.04,  # licon.5a
    "licon.diff_enclose_end": 0.06,  # licon.5c
    "licon.tap_enclose_end": 0.12,  # licon.7
    "licon.gate_space": 0.055,  # licon.11
    "licon.poly_enclose": 0.05,  # licon.8
    "licon.poly_enclose_end": 0.08,  # licon.8a
    "licon.poly_pdiff_space": 0.235,  # licon.9 with psdm.5a
    "licon.npc_space": 0.09,  # licon.4, contact on diff or tap to npc
    "licon.resistor_width": 0.19,  # licon.1b
    "licon.resistor_length": 2.0,  # licon.1c
    "npc.width": 0.27,
    "npc.space": 0.27,
    "npc.enclose_licon": 0.1,  # npc.5
    "npc.gate_space": 0.09,  # npc.4
    "implant.enclose_diff": 0.125,  # nsd.5a, psd.5a
    "implant.space": 0.38,  # nsdm.1, psdm.1
    "resistor.implant_enclose": 0.2,  # rpm.3, urpm.3
    "resistor.implant_width": 1.27,  # rpm.1a
    "resistor.implant_space": 0.84,  # rpm.2
    "resistor.psdm_enclose": 0.11,
    "resistor.npc_enclose": 0.095,
    "resistor.head_enclose": 0.08,  # poly head and marker around the contact slot
    "li.space": 0.17,
    "li.enclose_licon": 0.0,
    "li.enclose_licon_end": 0.08,  # li.5
    "li.area": 0.0561,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "li.enclose_mcon": 0.0,
    "met1.enclose_mcon": 0.03,
    "met1.enclose_mcon_end": 0.06,
    "met1.space": 0.14,
    "met1.area": 0.083,
    "via.size": 0.15,
    "via.space": 0.17,
    "met1.enclose_via": 0.055,
    "met1.enclose_via_end": 0.085,
    "met2.enclose_via": 0.055,
    "met2.enclose_via_end": 0.085,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "met2.enclose_via2": 0.04,
    "met2.enclose_via2_end": 0.085,
    "met3.enclose_via2": 0.065,
    "met3.enclose_via2_end": 0.065,
    "met3.space": 0.3,  # m3.2
    "met3.area": 0.24,
    "via3.size": 0.2,
    "via3.space": 0.2,
    "met3.enclose_via3": 0.06,
    "met3.enclose_via3_end": 0.09,
    "met4.enclose_via3": 0.065,
    "met4.enclose_via3_end": 0.065,
    "met4.area": 0.24,
    "latchup.ptap_reach": 15.0,  # LU.2, n+ diffusion to a p+ tap contact centre; Magic grows the reach square
}


class KitError(Exception):
    pass


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KitError(f"no design rule named {name!r}") from None


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def resistor_model(kind, width):
    if kind not in RESISTOR_SHEET:
        raise KitError(f"unknown poly resistor {kind!r}")
    if not any(abs(width - known) < 1e-9 for known in RESISTOR_WIDTHS):
        raise KitError(f"poly resistor width {width} um has no named model")
    return f"sky130_fd_pr__res_{kind}_{str(width).replace('.', 'p')}"


# MODELS
SPREAD_FILES = {"low": "low", "typ": "nom", "high": "high"}  # continuous/parameters_{res,cap}_*.spice
SPREAD_RESCAP = {"low": "low", "typ": "typical", "high": "high"}  # rescap/res_*__cap_*.spice
MISMATCH_OFF = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def combined_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A models can't be found")
    return Path(root, "sky130A", "libs.tech", "combined")


def layer_properties():
    """KLayout's layer colours and names of sky130A, for pictures of a layout."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A layer properties can't be found")
    path = Path(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not path.is_file():
        raise KitError(f"{path} is missing, so PDK_ROOT does not hold KLayout's sky130A layer properties")
    return path


def corner_models(process, res, cap, temp, params):
    """ngspice lines that load the sky130A models at one corner, with mismatch off."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for name, spread in (("res", res), ("cap", cap)):
        if spread not in SPREAD_FILES:
            raise KitError(f"{name} {spread!r} is not one of {', '.join(SPREAD_FILES)}")
    if (res == "typ") != (cap == "typ"):
        raise KitError(f"the kit has no res {res} with cap {cap} models: res and cap are both typ, or each low or high")

    rescap = f"rescap/res_{SPREAD_RESCAP[res]}__cap_{SPREAD_RESCAP[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{SPREAD_FILES[res]}.spice",
        f"continuous/parameters_cap_{SPREAD_FILES[cap]}.spice",
        *(f"continuous/models_{group}.spice" for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"{rescap}.spice",
        f"{rescap}__lin.spice",
    ]
    folder = combined_models()
    for name in files:
        if not (folder / name).is_file():
            raise KitError(f"{folder / name} is missing, so PDK_ROOT does not hold the sky130A models")

    lines = [MISMATCH_OFF, *(f".include {folder / name}" for name in files), f".temp {temp:g}"]
    for name, value in params.items():
        if not name.isidentifier():
            raise KitError(f"parameter name {name!r} is not a valid ngspice name")
        lines.append(f".param {name}={value:.10g}")
    return lines
