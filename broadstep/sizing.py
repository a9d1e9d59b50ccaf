import json
from dataclasses import dataclass
from pathlib import Path

from . import pdk

DEVICES = ("unit_n", "unit_p", "switch_in_n", "switch_in_p", "switch_vb_n", "switch_vb_p",
           "replica_n", "replica_p", "control_n", "control_p")
RESISTORS = ("feedback", "load_up", "load_down")
LABELS = {"unit_n": "unit nfet", "unit_p": "unit pfet", "switch_in_n": "switch to in, nfet",
          "switch_in_p": "switch to in, pfet", "switch_vb_n": "switch to vb, nfet", "switch_vb_p": "switch to vb, pfet",
          "replica_n": "replica nfet", "replica_p": "replica pfet", "control_n": "control inverter nfet",
          "control_p": "control inverter pfet"}
RESISTOR_LABELS = {"feedback": "Rf", "load_up": "Rup", "load_down": "Rdn"}
SOURCE_DRAIN_UM = 0.33  # contacted diffusion between two gates, as the layout draws it


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    model: str
    width: float  # one finger, um
    length: float
    fingers: int

    @property
    def total_width(self):
        return self.width * self.fingers

    def junction(self):
        """Drain and source area and perimeter of one finger, each diffusion shared with its neighbour.

        The perimeter counts the outer edge and both halves of the sides, as Magic extracts it.
        """
        area = self.width * SOURCE_DRAIN_UM / 2
        perimeter = self.width + SOURCE_DRAIN_UM
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


@dataclass(frozen=True)
class Resistor:
    kind: str
    width: float
    length: float
    sections: int

    @property
    def model(self):
        return pdk.resistor_model(self.kind, self.width)

    def section_ohms(self):
        """Nominal resistance of one section from the kit's model equations at 25 C."""
        if self.kind == "high_po":
            width = self.width - 0.001 - 0.0672 * max(0.69 - self.width, 0)
            return 345.8312 / (width + 0.1558) + 325.0 * (self.length + 0.247) / width
        width = self.width - 0.056 - 0.0672 * max(0.69 - self.width, 0)
        return 2 * 188.2 / (width + 1.41) + 2000.0 * (self.length - 0.0592) / width

    def ohms(self):
        return self.section_ohms() / self.sections


@dataclass(frozen=True)
class Sizing:
    design: str
    devices: dict
    decap: Mos
    resistors: dict

    def __getitem__(self, name):
        return self.devices[name] if name in self.devices else self.resistors[name]


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where} must be a whole number of at least 1, not {value!r}")
    return value


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{where} must be a positive number, not {value!r}")
    if abs(round(value / pdk.GRID) * pdk.GRID - value) > 1e-9:
        raise SizingError(f"{where} = {value} is off the {pdk.GRID} um grid")
    return float(value)


def parse(data):
    try:
        widths, lengths, fingers = data["finger_width_um"], data["length_um"], data["fingers"]
        devices = {}
        for name in DEVICES:
            kind = "nfet" if name.endswith("_n") else "pfet"
            devices[name] = Mos(pdk.NFET if kind == "nfet" else pdk.PFET,
                                _positive(widths[kind], f"finger_width_um.{kind}"),
                                _positive(lengths[kind], f"length_um.{kind}"),
                                _whole(fingers[name], f"fingers.{name}"))
        unknown = set(fingers) - set(DEVICES)
        if unknown:
            raise SizingError(f"fingers: unknown device '{sorted(unknown)[0]}'")
        decap = Mos(pdk.NFET, _positive(data["decap"]["finger_width_um"], "decap.finger_width_um"),
                    _positive(data["decap"]["length_um"], "decap.length_um"),
                    _whole(data["decap"]["fingers"], "decap.fingers"))
        resistors = {}
        for name in RESISTORS:
            row = data[name]
            resistor = Resistor(row["model"], _positive(row["width_um"], f"{name}.width_um"),
                                _positive(row["length_um"], f"{name}.length_um"),
                                _whole(row["sections"], f"{name}.sections"))
            try:
                resistor.model
            except pdk.KitError as error:
                raise SizingError(f"{name}: {error}") from None
            resistors[name] = resistor
        return Sizing(data["design"], devices, decap, resistors)
    except KeyError as error:
        raise SizingError(f"sizing: missing key {error}") from None
    except TypeError:
        raise SizingError("sizing: a table is malformed") from None


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: not a sizing table")
    return parse(data)
