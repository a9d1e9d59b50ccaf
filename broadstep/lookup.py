import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

DEVICES = ("nfet", "pfet")
AXES = ("length", "vgs", "vds", "vsb")
QUANTITIES = {  # per um of drawn width where the unit says so, pfet figures as magnitudes
    "id_w": "A/um",
    "gm_w": "S/um",
    "gds_w": "S/um",
    "gmb_w": "S/um",
    "vth": "V",
    "cgg_w": "F/um",
    "cgs_w": "F/um",
    "cgd_w": "F/um",
    "cdd_w": "F/um",
    "ft": "Hz",
    "gm_id": "1/V",
    "gm_gds": "V/V",
}
RATIOS = ("gm_id", "gm_gds")  # no drain current at VDS = 0, so these start at the first VDS above it
HEADER = "header.json"
EDGE = 1e-9  # V or um, a point this close to the edge of an axis is on it


class TableError(Exception):
    pass


@dataclass
class DeviceTable:
    corner: str
    kind: str
    folder: Path
    axes: dict
    finger_width: float
    cache: dict = field(default_factory=dict)

    def axis(self, quantity, name):
        values = self.axes[name]
        return values[1:] if name == "vds" and quantity in RATIOS else values

    def array(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity named {quantity!r}, the tables hold {', '.join(QUANTITIES)}")
        path = self.folder / f"{quantity}.npy"
        try:
            values = np.load(path, allow_pickle=False)
        except FileNotFoundError:
            raise TableError(f"{path}: missing, so the {self.corner} tables are incomplete (make tables)") from None
        except (ValueError, OSError, EOFError) as error:
            raise TableError(f"{path}: not a readable NumPy table ({error})") from None
        shape = tuple(len(self.axis(quantity, name)) for name in AXES)
        if values.shape != shape:
            raise TableError(f"{path}: holds an array of shape {values.shape}, the header's axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: holds values that are not finite numbers")
        return values

    def interpolator(self, quantity):
        if quantity not in self.cache:
            grid = tuple(np.asarray(self.axis(quantity, name)) for name in AXES)
            self.cache[quantity] = RegularGridInterpolator(grid, self.array(quantity), method="linear")
        return self.cache[quantity]

    def point(self, quantity, length, vgs, vds, vsb):
        """The point on the table's axes, or an error naming the coordinate that lies outside."""
        placed = []
        for name, value in zip(AXES, (length, vgs, vds, vsb)):
            values = self.axis(quantity, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{self.corner} {self.kind}: {name} = {value!r} is not a number")
            if value < values[0] - EDGE or value > values[-1] + EDGE:
                raise TableError(f"{self.corner} {self.kind}: {quantity} at {name} = {value:g} lies outside the "
                                 f"table, which spans {values[0]:g} to {values[-1]:g}")
            placed.append(min(max(value, values[0]), values[-1]))
        return placed

    def at(self, quantity, length, vgs, vds, vsb=0.0):
        return float(self.interpolator(quantity)(self.point(quantity, length, vgs, vds, vsb))[0])

    def vgs_for(self, gm_id, length, vds, vsb=0.0):
        """VGS that gives this gm/ID, on the branch from the gm/ID peak towards strong inversion."""
        vgs_axis = self.axes["vgs"]
        length, _, vds, vsb = self.point("gm_id", length, vgs_axis[0], vds, vsb)
        curve = self.interpolator("gm_id")([(length, vgs, vds, vsb) for vgs in vgs_axis])
        peak = int(np.argmax(curve))
        if not curve[-1] <= gm_id <= curve[peak]:
            raise TableError(f"{self.corner} {self.kind}: gm/ID = {gm_id:g} 1/V lies outside the table at "
                             f"L = {length:g} um, which reaches {curve[-1]:.3g} to {curve[peak]:.3g} 1/V")
        if peak == len(curve) - 1:
            return float(vgs_axis[-1])
        # the first step below the target, walking from the peak
        index = next(index for index in range(peak, len(curve) - 1) if curve[index + 1] <= gm_id)
        high, low = curve[index], curve[index + 1]
        share = 0.0 if high == low else (high - gm_id) / (high - low)
        return float(vgs_axis[index] + share * (vgs_axis[index + 1] - vgs_axis[index]))


@dataclass
class CornerTables:
    header: dict
    nfet: DeviceTable
    pfet: DeviceTable

    @property
    def vdd(self):
        return self.header["vdd"]

    def device(self, kind):
        if kind not in DEVICES:
            raise TableError(f"no device type {kind!r}, the tables hold {', '.join(DEVICES)}")
        return getattr(self, kind)


def _axis(header, name, where):
    values = header.get("axes", {}).get(name) if isinstance(header.get("axes"), dict) else None
    if not isinstance(values, list) or len(values) < 2 or not all(isinstance(v, (int, float)) for v in values):
        raise TableError(f"{where}: axis {name!r} is missing or is not a list of numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TableError(f"{where}: axis {name!r} does not rise")
    return [float(value) for value in values]


def load(folder, corner):
    """Tables of one corner as written by broadstep tables."""
    place = Path(folder) / corner
    where = place / HEADER
    try:
        header = json.loads(where.read_text())
    except FileNotFoundError:
        raise TableError(f"{where}: missing, so there are no tables for corner {corner!r} (make tables)") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{where}: not readable JSON ({error})") from None
    if not isinstance(header, dict):
        raise TableError(f"{where}: not a table header")
    for key, kind in (("corner", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float)),
                      ("finger_width_um", dict), ("models", list)):
        if not isinstance(header.get(key), kind):
            raise TableError(f"{where}: {key} is missing or malformed")
    if header["corner"] != corner:
        raise TableError(f"{where}: holds corner {header['corner']!r}, not {corner!r}")
    axes = {name: _axis(header, name, where) for name in AXES}
    if axes["vds"][0] != 0:
        raise TableError(f"{where}: the vds axis must start at 0")
    devices = {}
    for kind in DEVICES:
        width = header["finger_width_um"].get(kind)
        if not isinstance(width, (int, float)) or width <= 0:
            raise TableError(f"{where}: finger_width_um.{kind} is missing or malformed")
        devices[kind] = DeviceTable(corner, kind, place / kind, axes, float(width))
    return CornerTables(header, devices["nfet"], devices["pfet"])


# SWITCHES
@dataclass(frozen=True)
class SwitchOhms:
    nfet: float
    pfet: float

    @property
    def gate(self):
        """Transmission gate, both halves in parallel."""
        return 1 / (1 / self.nfet + 1 / self.pfet)


def switch_ohms(tables, node, nfet_width, pfet_width, length):
    """On-resistance at VDS = 0 of switches passing `node`, gates at the rails and bodies at the rails."""
    vdd = tables.vdd
    if not 0 <= node <= vdd:
        raise TableError(f"{tables.header['corner']}: node {node:g} V lies outside the supply, 0 to {vdd:g} V")
    nfet = tables.nfet.at("gds_w", length, vdd - node, 0.0, node) * nfet_width
    pfet = tables.pfet.at("gds_w", length, node, 0.0, vdd - node) * pfet_width
    if nfet <= 0 or pfet <= 0:
        raise TableError(f"{tables.header['corner']}: the tables give no channel conductance at {node:g} V")
    return SwitchOhms(1 / nfet, 1 / pfet)


def trip_point(tables, nfet_width, pfet_width, length):
    """Input of an inverter tied to its output, where the nfet and pfet currents are equal."""
    vdd = tables.vdd
    low, high = tables.nfet.axes["vgs"][1], vdd - tables.pfet.axes["vgs"][1]

    def excess(volts):
        sink = tables.nfet.at("id_w", length, volts, volts) * nfet_width
        source = tables.pfet.at("id_w", length, vdd - volts, vdd - volts) * pfet_width
        return sink - source

    if not excess(low) < 0 < excess(high):
        raise TableError(f"{tables.header['corner']}: no trip point between {low:g} and {high:g} V")
    return brentq(excess, low, high, xtol=1e-6)
