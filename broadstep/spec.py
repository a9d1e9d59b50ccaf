import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .pdk import BAND_CEILING, PROCESSES, SUPPLY_RANGE, TEMPERATURE_RANGE, corner_models

KITS = ("sky130",)

# UNITS
UNITS = {
    "V": ("voltage", 1.0),
    "mV": ("voltage", 1e-3),
    "Hz": ("frequency", 1.0),
    "kHz": ("frequency", 1e3),
    "MHz": ("frequency", 1e6),
    "GHz": ("frequency", 1e9),
    "F": ("capacitance", 1.0),
    "pF": ("capacitance", 1e-12),
    "fF": ("capacitance", 1e-15),
    "Ohm": ("resistance", 1.0),
    "kOhm": ("resistance", 1e3),
    "A": ("current", 1.0),
    "mA": ("current", 1e-3),
    "uA": ("current", 1e-6),
    "dB": ("ratio", 1.0),
    "dBm": ("power level", 1.0),
    "nV/rtHz": ("noise density", 1e-9),
    "V/rtHz": ("noise density", 1.0),
    "um2": ("area", 1e-12),
    "mm2": ("area", 1e-6),
    "C": ("temperature", 1.0),
}

LIMIT_QUANTITIES = {
    "gain_max": "ratio",
    "step": "ratio",
    "noise": "noise density",
    "isolation": "ratio",
    "supply_current": "current",
    "iip3": "power level",
    "area": "area",
    "flatness": "ratio",
}


TONE_HEADROOM = 10.0  # dB from the upper tone level to the IIP3 limit


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    low: float | None
    high: float | None
    stretch: bool


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    cell: str
    vdd: float
    band: tuple[float, float]
    cload: float
    codes: int
    step_db: float
    feedback: float
    tones: tuple[float, float]
    reference: float
    tone_levels: tuple
    samples: int
    seed: int
    limits: dict
    corners: tuple

    @property
    def slice_units(self):
        """Units per slice: S0 has one, and slice k doubles the units on at code k."""
        return [1] + [2 ** (k - 1) for k in range(1, self.codes)]

    @property
    def units(self):
        return 2 ** (self.codes - 1)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner named {name!r}, the corners are "
                        f"{', '.join(corner.name for corner in self.corners)}")

    def bench_models(self, name):
        """Model lines of one corner with the parameters every testbench reads, as signoff gives them."""
        corner = self.corner(name)
        return corner_models(corner.process, corner.res, corner.cap, corner.temp,
                             {"vdd": corner.vdd, "cload": self.cload})

    def enabled(self, index, code):
        """Slice `index` has its gates on `in` at `code`: bit k joins slice k at code k and above, S0 is always on."""
        return code >= index


def _table(data, key, where):
    value = data.get(key)
    if value is None:
        raise SpecError(f"{where}: missing key '{key}'")
    if not isinstance(value, dict):
        raise SpecError(f"{where}: '{key}' must be a table")
    return value


def _plain(data, key, kind, where):
    if key not in data:
        raise SpecError(f"{where}: missing key '{key}'")
    value = data[key]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise SpecError(f"{where}: '{key}' must be a whole number, not {value!r}")
    if kind is str and not isinstance(value, str):
        raise SpecError(f"{where}: '{key}' must be a string, not {value!r}")
    return value


def quantity(data, key, expected, where):
    """A {value, unit} pair in SI, after checking that the unit measures the expected quantity."""
    if key not in data:
        raise SpecError(f"{where}: missing key '{key}'")
    pair = data[key]
    if not isinstance(pair, dict) or set(pair) != {"value", "unit"}:
        raise SpecError(f"{where}: '{key}' must be {{value = number, unit = \"...\"}}")
    value, unit = pair["value"], pair["unit"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' has no finite number, it has {value!r}")
    if unit not in UNITS:
        raise SpecError(f"{where}: '{key}' has the unknown unit {unit!r}")
    measures, scale = UNITS[unit]
    if measures != expected:
        raise SpecError(f"{where}: '{key}' is a {expected}, and {unit!r} is a unit of {measures}")
    return value * scale


def _shown(value, unit):
    return f"{value / UNITS[unit][1]:.6g} {unit}"


def bounded(data, key, expected, where, low=None, high=None, above=None, why=""):
    """A quantity held to [low, high], or above `above` alone; the error gives the key, its value and the range."""
    value = quantity(data, key, expected, where)
    unit = data[key]["unit"]
    if above is not None and not value > above:
        raise SpecError(f"{where}: '{key}' is {_shown(value, unit)}, and must be above {_shown(above, unit)}{why}")
    if (low is not None and value < low) or (high is not None and value > high):
        if low is None:
            allowed = f"at most {_shown(high, unit)}"
        elif high is None:
            allowed = f"at least {_shown(low, unit)}"
        else:
            allowed = f"within {_shown(low, unit).split()[0]} to {_shown(high, unit)}"
        raise SpecError(f"{where}: '{key}' is {_shown(value, unit)}, and must lie {allowed}{why}")
    return value


SUPPLY_WHY = ", the range over which the kit characterises its 1.8 V devices"
TEMPERATURE_WHY = ", the kit's model range"
CEILING_WHY = ", a tenth of the inverter's fT at its trip point at ss_hot"


def _supply(data, where):
    return bounded(data, "vdd", "voltage", where, low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1], why=SUPPLY_WHY)


def _tones_in_band(tone, band):
    """Both tones and both IM3 products must fall in the band, where the amplifier is specified."""
    low, high = band
    first = quantity(tone, "first", "frequency", "two_tone")
    second = quantity(tone, "second", "frequency", "two_tone")
    unit = tone["first"]["unit"]
    span = f"the band, {_shown(low, unit).split()[0]} to {_shown(high, unit)}"
    for key, value in (("first", first), ("second", second)):
        if not low <= value <= high:
            raise SpecError(f"two_tone: '{key}' is {_shown(value, tone[key]['unit'])}, and must lie within {span}")
    for name, value in (("lower IM3 product (2 x first - second)", 2 * first - second),
                        ("upper IM3 product (2 x second - first)", 2 * second - first)):
        if not low <= value <= high:
            raise SpecError(f"two_tone: the {name} is {_shown(value, unit)}, and must lie within {span}")


def _limits(data):
    found = {}
    for name, row in _table(data, "limits", "specification").items():
        where = f"limits.{name}"
        if name not in LIMIT_QUANTITIES:
            raise SpecError(f"{where}: unknown limit row")
        if not isinstance(row, dict):
            raise SpecError(f"{where}: must be a table")
        unknown = set(row) - {"min", "max", "stretch"}
        if unknown:
            raise SpecError(f"{where}: unknown key '{sorted(unknown)[0]}'")
        if "min" not in row and "max" not in row:
            raise SpecError(f"{where}: needs min or max")
        low = quantity(row, "min", LIMIT_QUANTITIES[name], where) if "min" in row else None
        high = quantity(row, "max", LIMIT_QUANTITIES[name], where) if "max" in row else None
        if low is not None and high is not None and low >= high:
            raise SpecError(f"{where}: min must lie below max")
        stretch = row.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecError(f"{where}: 'stretch' must be true or false")
        found[name] = Limit(name, low, high, stretch)
    missing = sorted(set(LIMIT_QUANTITIES) - set(found))
    if missing:
        raise SpecError(f"limits: missing key '{missing[0]}'")
    return found


def _corners(data):
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError("specification: missing key 'corner' (a list of corners)")
    corners = []
    for index, row in enumerate(rows):
        where = f"corner {index + 1}"
        name = _plain(row, "name", str, where)
        process = _plain(row, "process", str, where)
        if process not in PROCESSES:
            raise SpecError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        res, cap = row.get("res", "typ"), row.get("cap", "typ")
        if res not in ("typ", "low", "high") or cap not in ("typ", "low", "high"):
            raise SpecError(f"{where}: res and cap are typ, low or high")
        temp = bounded(row, "temp", "temperature", where, low=TEMPERATURE_RANGE[0], high=TEMPERATURE_RANGE[1],
                       why=TEMPERATURE_WHY)
        corners.append(Corner(name, process, _supply(row, where), temp, res, cap))
    if len({corner.name for corner in corners}) != len(corners):
        raise SpecError("corner: two corners share a name")
    if "tt" not in {corner.name for corner in corners}:
        raise SpecError("corner: the typical corner tt is missing")
    return tuple(corners)


def _tone_levels(tone):
    """The two input levels of the tone testbench, dBm a tone."""
    power = quantity(tone, "power", "power level", "two_tone")
    rise = quantity(tone, "rise", "ratio", "two_tone")
    if rise <= 0:
        raise SpecError(f"two_tone: 'rise' must be above 0 dB, it is {rise:g} dB")
    return (power, power + rise)


def parse(text, origin="specification"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{origin}: not a readable TOML file ({error})") from None

    name = _plain(data, "name", str, origin)
    kit = _plain(data, "kit", str, origin)
    if kit not in KITS:
        raise SpecError(f"{origin}: unknown kit {kit!r}, this tool knows {', '.join(KITS)}")
    cell = _plain(data, "cell", str, origin)
    if not cell.isidentifier():
        raise SpecError(f"{origin}: cell {cell!r} is not a valid cell name")

    supply = _table(data, "supply", origin)
    band = _table(data, "band", origin)
    load = _table(data, "load", origin)
    gain = _table(data, "gain", origin)
    tone = _table(data, "two_tone", origin)
    mismatch = _table(data, "mismatch", origin)

    low = quantity(band, "low", "frequency", "band")
    high = bounded(band, "high", "frequency", "band", high=BAND_CEILING, why=CEILING_WHY)
    if not 0 < low < high:
        raise SpecError("band: low must be positive and below high")
    codes = _plain(gain, "codes", int, "gain")
    if not 2 <= codes <= 6:
        raise SpecError("gain: codes must lie between 2 and 6")
    samples = _plain(mismatch, "samples", int, "mismatch")
    if samples < 1:
        raise SpecError("mismatch: samples must be at least 1")

    spec = Spec(
        name=name, kit=kit, cell=cell,
        vdd=_supply(supply, "supply"),
        band=(low, high),
        cload=bounded(load, "capacitance", "capacitance", "load", above=0),
        codes=codes,
        step_db=bounded(gain, "step", "ratio", "gain", above=0),
        feedback=bounded(gain, "feedback", "resistance", "gain", above=0),
        tones=(quantity(tone, "first", "frequency", "two_tone"), quantity(tone, "second", "frequency", "two_tone")),
        reference=quantity(tone, "reference", "resistance", "two_tone"),
        tone_levels=_tone_levels(tone),
        samples=samples,
        seed=_plain(mismatch, "seed", int, "mismatch"),
        limits=_limits(data),
        corners=_corners(data),
    )
    if spec.tones[0] >= spec.tones[1]:
        raise SpecError("two_tone: the first tone must lie below the second")
    _tones_in_band(tone, spec.band)
    step = spec.limits["step"]
    bounded(gain, "step", "ratio", "gain", low=step.low, high=step.high, why=", the step row of the limits")
    headroom = spec.limits["iip3"].low - spec.tone_levels[1] if spec.limits["iip3"].low is not None else math.inf
    if headroom < TONE_HEADROOM:
        raise SpecError(f"two_tone: the upper level, {spec.tone_levels[1]:g} dBm a tone, must lie at least "
                        f"{TONE_HEADROOM:g} dB below the IIP3 limit, so that the IM3 product grows as the cube")
    return spec


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification file") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not a readable TOML file (not text)") from None
    return parse(text, str(path))
