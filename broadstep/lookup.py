import bisect
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import pdk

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
    "cbd_w": "F/um",
    "ft": "Hz",
    "gm_id": "1/V",
    "gm_gds": "V/V",
}
RATIOS = ("gm_id", "gm_gds")  # no drain current at VDS = 0, so these start at the first VDS above it
HEADER = "header.json"
NOISE = "noise_w"  # A^2/Hz/um of drain current at VDS = VGS and VSB = 0, on (length, noise_vgs)
EDGE = 1e-9  # V or um, a point this close to the edge of an axis is on it


class TableError(Exception):
    pass


class Grid:
    """Multilinear interpolation on a rectangular grid, for points already placed inside it.

    A single point is looked up many thousands of times while sizing, so it is done here in plain Python on a flat
    copy of the values rather than through scipy or numpy slicing, which cost several times more per call. The
    arithmetic is the same as halving a numpy block axis by axis, to the last bit.
    """

    def __init__(self, axes, values):
        self.axes, self.values = axes, values
        self.flat = np.asarray(values, dtype=float).ravel().tolist()
        strides, stride = [], 1
        for axis in reversed(axes):
            strides.insert(0, stride)
            stride *= len(axis)
        self.strides = strides
        self.offsets = [sum(bit * step for bit, step in zip(bits, strides))
                        for bits in itertools.product((0, 1), repeat=len(axes))]

    def at(self, point):
        base, shares = 0, []
        for axis, value, stride in zip(self.axes, point, self.strides):
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            shares.append((value - axis[index]) / (axis[index + 1] - axis[index]))
            base += index * stride
        block = [self.flat[base + offset] for offset in self.offsets]
        for share in shares:
            half = len(block) // 2
            block = [low * (1 - share) + high * share for low, high in zip(block[:half], block[half:])]
        return block[0]

    def __call__(self, points):
        return np.array([self.at(point) for point in points])


@dataclass
class DeviceTable:
    corner: str
    kind: str
    folder: Path
    axes: dict
    finger_width: float
    noise_vgs: list
    cache: dict = field(default_factory=dict)

    def axis(self, quantity, name):
        values = self.axes[name]
        return values[1:] if name == "vds" and quantity in RATIOS else values

    def array(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity named {quantity!r}, the tables hold {', '.join(QUANTITIES)}")
        return self.read(quantity, tuple(len(self.axis(quantity, name)) for name in AXES))

    def read(self, name, shape):
        path = self.folder / f"{name}.npy"
        try:
            values = np.load(path, allow_pickle=False)
        except FileNotFoundError:
            raise TableError(f"{path}: missing, so the {self.corner} tables are incomplete (make tables)") from None
        except (ValueError, OSError, EOFError) as error:
            raise TableError(f"{path}: not a readable NumPy table ({error})") from None
        if values.shape != shape:
            raise TableError(f"{path}: holds an array of shape {values.shape}, the header's axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: holds values that are not finite numbers")
        return values

    def interpolator(self, quantity):
        if quantity not in self.cache:
            self.cache[quantity] = Grid([list(self.axis(quantity, name)) for name in AXES], self.array(quantity))
        return self.cache[quantity]

    def point(self, quantity, length, vgs, vds, vsb):
        """The point on the table's axes, or an error naming the coordinate that lies outside."""
        return [self.place(quantity, name, self.axis(quantity, name), value)
                for name, value in zip(AXES, (length, vgs, vds, vsb))]

    def at(self, quantity, length, vgs, vds, vsb=0.0):
        return self.interpolator(quantity).at(self.point(quantity, length, vgs, vds, vsb))

    def noise(self, length, vgs):
        """Drain current noise density at VDS = VGS and VSB = 0, in A^2/Hz per um of width."""
        if NOISE not in self.cache:
            grid = (np.asarray(self.axes["length"]), np.asarray(self.noise_vgs))
            values = self.read(NOISE, tuple(len(values) for values in grid))
            if not np.all(values > 0):
                raise TableError(f"{self.folder / f'{NOISE}.npy'}: holds noise densities that are not positive")
            self.cache[NOISE] = Grid([list(axis) for axis in grid], values)
        placed = [self.place(NOISE, "length", self.axes["length"], length),
                  self.place(NOISE, "vgs", self.noise_vgs, vgs)]
        return self.cache[NOISE].at(placed)

    def place(self, quantity, name, values, value):
        """The value clamped onto the axis, or an error naming the coordinate that lies outside."""
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{self.corner} {self.kind}: {name} = {value!r} is not a number")
        if value < values[0] - EDGE or value > values[-1] + EDGE:
            raise TableError(f"{self.corner} {self.kind}: {quantity} at {name} = {value:g} lies outside the "
                             f"table, which spans {values[0]:g} to {values[-1]:g}")
        return min(max(value, values[0]), values[-1])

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


@dataclass(frozen=True)
class ResistorSection:
    """One section of a poly resistor, linear in the netlist's l (um)."""
    corner: str
    kind: str
    width: float
    ohms_line: tuple  # Ohm, (intercept, slope per um)
    farads_line: tuple  # F to the substrate, (intercept, slope per um)

    def checked(self, length):
        if not _number(length):
            raise TableError(f"{self.corner} {self.kind} {self.width:g} um: length {length!r} is not a number")
        if length <= 0:
            raise TableError(f"{self.corner} {self.kind} {self.width:g} um: length {length:g} um is not positive")
        return length

    def ohms(self, length):
        return self.ohms_line[0] + self.ohms_line[1] * self.checked(length)

    def farads(self, length):
        return self.farads_line[0] + self.farads_line[1] * self.checked(length)


@dataclass
class CornerTables:
    header: dict
    nfet: DeviceTable
    pfet: DeviceTable
    folder: Path = Path()

    @property
    def vdd(self):
        return self.header["vdd"]

    def device(self, kind):
        if kind not in DEVICES:
            raise TableError(f"no device type {kind!r}, the tables hold {', '.join(DEVICES)}")
        return getattr(self, kind)

    def resistor(self, kind, width):
        """One section of the poly resistor of this kind and drawn width."""
        corner = self.header["corner"]
        if kind not in pdk.RESISTOR_SHEET:
            raise TableError(f"no poly resistor kind {kind!r}, the tables hold {', '.join(pdk.RESISTOR_SHEET)}")
        named = [known for known in pdk.RESISTOR_WIDTHS if _number(width) and abs(width - known) < 1e-9]
        if not named:
            raise TableError(f"no {kind} width {width!r} um in the tables, they hold "
                             f"{', '.join(f'{known:g}' for known in pdk.RESISTOR_WIDTHS)} um")
        key = f"{named[0]:g}"
        where = f"{self.folder / HEADER}: resistors.{kind}.{key}"
        entry = self.header.get("resistors")
        for step in (kind, key):
            entry = entry.get(step) if isinstance(entry, dict) else None
        if entry is None:
            raise TableError(f"{where} is missing, so the {corner} tables are incomplete (make tables)")
        lines = []
        for name in ("ohms", "farads"):
            line = entry.get(name) if isinstance(entry, dict) else None
            if not isinstance(line, list) or len(line) != 2 or not all(_number(value) for value in line) \
                    or not line[1] > 0:
                raise TableError(f"{where}: {name} must be [intercept, slope] with a positive slope, not {line!r}")
            lines.append((float(line[0]), float(line[1])))
        return ResistorSection(corner, kind, named[0], *lines)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _axis(header, name, where):
    return _rising(header.get("axes", {}).get(name) if isinstance(header.get("axes"), dict) else None, name, where)


def _rising(values, name, where):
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
    noise_vgs = _rising(header.get("noise_vgs"), "noise_vgs", where)
    if noise_vgs[0] <= 0:
        raise TableError(f"{where}: the noise_vgs axis must start above 0")
    if not _number(header.get("noise_frequency")) or header["noise_frequency"] <= 0:
        raise TableError(f"{where}: noise_frequency is missing or malformed")
    devices = {}
    for kind in DEVICES:
        width = header["finger_width_um"].get(kind)
        if not isinstance(width, (int, float)) or width <= 0:
            raise TableError(f"{where}: finger_width_um.{kind} is missing or malformed")
        devices[kind] = DeviceTable(corner, kind, place / kind, axes, float(width), noise_vgs)
    return CornerTables(header, devices["nfet"], devices["pfet"], place)


def for_corner(folder, corner):
    """Tables of a specification corner, refused when they were built for another process, temperature or supply."""
    tables = load(folder, corner.name)
    if (tables.header["process"], tables.header["temp"], tables.header["vdd"]) != (corner.process, corner.temp,
                                                                                  corner.vdd):
        raise TableError(f"{folder}/{corner.name}: the tables were built for another {corner.name} (process, "
                         f"temperature or supply differ), so build them again (make tables)")
    return tables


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
    return brentq(excess, low, high, xtol=1e-12)
