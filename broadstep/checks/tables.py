import math
from dataclasses import dataclass
from pathlib import Path

from .. import lookup, pdk, spice
from ..lookup import TableError
from . import summary
from ..render import render
from ..sizing import Mos

FREQUENCY = 1e6  # Hz, low enough that the drain current is gm times the gate voltage
LIMITS = {  # largest relative deviation of the table from the separate run
    "gm": 0.02,
    "gds": 0.05,
    "cgg": 0.05,
    "cgd": 0.05,
    "cdd": 0.05,
    "cgs": 0.05,
    "switch_ohm": 0.05,
}
TRIP_LIMIT = 0.01  # V
TABLE_QUANTITY = {"gm": "gm_w", "gds": "gds_w", "cgg": "cgg_w", "cgd": "cgd_w", "cdd": "cdd_w", "cgs": "cgs_w"}
UNITS = {"gm": "S/um", "gds": "S/um", "cgg": "F/um", "cgd": "F/um", "cdd": "F/um", "cgs": "F/um", "switch_ohm": "Ohm",
         "trip_v": "V"}


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    table: float
    simulated: float
    limit: float
    absolute: bool = False  # the limit is in the figure's unit, not a fraction of it

    @property
    def deviation(self):
        if self.absolute:
            return abs(self.table - self.simulated)
        if self.simulated == 0:
            return math.inf
        return abs(self.table - self.simulated) / abs(self.simulated)

    @property
    def passed(self):
        return self.deviation <= self.limit

    @property
    def share(self):
        """Deviation as a fraction of its limit, to rank rows of different kinds."""
        return self.deviation / self.limit


@dataclass(frozen=True)
class Bias:
    kind: str
    model: str
    width: float
    length: float
    vgs: float
    vds: float
    ad: float
    pd: float


def devices(sizing, tables):
    """The unit's finger of each type, which must be the finger the tables were swept at."""
    found = {}
    for kind, name in (("nfet", "unit_n"), ("pfet", "unit_p")):
        device = sizing.devices[name]
        swept = tables.device(kind).finger_width
        if abs(device.width - swept) > 1e-9:
            raise TableError(f"the sizing draws {kind} fingers of {device.width:g} um, the "
                             f"{tables.header['corner']} tables hold {swept:g} um")
        found[kind] = device
    return found


def predict(sizing, tables):
    """Bias points and table figures: the unit at its trip point, and the switch to in passing it."""
    units = devices(sizing, tables)
    unit_n, unit_p = units["nfet"], units["pfet"]
    vdd = tables.vdd
    trip = lookup.trip_point(tables, unit_n.total_width, unit_p.total_width, unit_n.length)
    switch_n, switch_p = sizing.devices["switch_in_n"], sizing.devices["switch_in_p"]
    if switch_n.length != switch_p.length:
        raise TableError("the switch to in has nfet and pfet of different lengths")
    ohms = lookup.switch_ohms(tables, trip, switch_n.total_width, switch_p.total_width, switch_n.length)

    biases, predicted = {}, {"switch_ohm": ohms.gate, "trip_v": trip}
    for kind, device, volts in (("nfet", unit_n, trip), ("pfet", unit_p, vdd - trip)):
        junction = Mos(device.model, device.width, device.length, 1).junction()
        biases[kind] = Bias(kind, device.model, device.width, device.length, volts, volts, junction["ad"],
                            junction["pd"])
        for figure, quantity in TABLE_QUANTITY.items():
            predicted[f"{figure}_{kind}"] = tables.device(kind).at(quantity, device.length, volts, volts, 0.0)
    return biases, predicted


def deck(corner, models, vdd, biases, predicted, sizing):
    fingers = {"nfet": sizing.devices["switch_in_n"].fingers, "pfet": sizing.devices["switch_in_p"].fingers}
    unit = {"nfet": sizing.devices["unit_n"].fingers, "pfet": sizing.devices["unit_p"].fingers}
    return render("table_check.sp.j2", corner=corner, models=models, vdd=vdd, nfet=biases["nfet"],
                  pfet=biases["pfet"], trip=predicted["trip_v"], switch=fingers, unit=unit, frequency=f"{FREQUENCY:g}")


def kind_of(figure):
    """gm_nfet and gm_pfet are both of kind gm."""
    return figure if figure in UNITS else figure.rsplit("_", 1)[0]


def compare(corner, predicted, simulated):
    rows = []
    for name, table in predicted.items():
        if name not in simulated:
            raise TableError(f"{corner}: the check run gives no {name}")
        if name == "trip_v":
            rows.append(Row(corner, name, table, simulated[name], TRIP_LIMIT, absolute=True))
        else:
            rows.append(Row(corner, name, table, simulated[name], LIMITS[kind_of(name)]))
    return rows


def worst(rows):
    return summary.worst(rows, TableError)


def report(rows):
    def cells(row):
        if row.absolute:
            deviation, limit = f"{row.deviation * 1e3:.2f} mV", f"{row.limit * 1e3:g} mV"
        else:
            deviation, limit = f"{100 * row.deviation:.2f} %", f"{100 * row.limit:g} %"
        return [row.corner, row.figure, UNITS[kind_of(row.figure)], f"{row.table:.5g}", f"{row.simulated:.5g}",
                deviation, limit]

    return summary.report(rows, TableError, "the table",
                          ("corner", "figure", "unit", "table", "ngspice", "deviation", "limit"), cells)


# RUN
def check_corner(corner, sizing, tables_folder, folder):
    tables = lookup.for_corner(tables_folder, corner)
    biases, predicted = predict(sizing, tables)
    models = pdk.corner_models(corner.process, corner.res, corner.cap, corner.temp, {})
    run = spice.prepare(Path(folder) / corner.name, deck(corner.name, models, corner.vdd, biases, predicted, sizing))
    log = spice.run(run)
    return compare(corner.name, predicted, spice.figures(log, list(predicted), run / "run.log"))


def unit_bias(corners, sizing, tables_folder):
    """The unit's devices at their trip point, read from the tables alone."""
    lines = ["| corner | device | VGS = VDS (V) | ID/W (uA/um) | gm/ID (1/V) | gm/gds | fT (GHz) | Cgg/W (fF/um) "
             "| switch to in (Ohm) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        tables = lookup.load(tables_folder, corner.name)
        biases, predicted = predict(sizing, tables)
        for kind, bias in biases.items():
            device = tables.device(kind)
            figure = {name: device.at(name, bias.length, bias.vgs, bias.vds) for name in
                      ("id_w", "gm_id", "gm_gds", "ft", "cgg_w")}
            lines.append(f"| {corner.name} | {kind} | {bias.vgs:.3f} | {1e6 * figure['id_w']:.2f} | "
                         f"{figure['gm_id']:.2f} | {figure['gm_gds']:.1f} | {1e-9 * figure['ft']:.1f} | "
                         f"{1e15 * figure['cgg_w']:.3f} | {predicted['switch_ohm']:.0f} |")
    return "\n".join(lines) + "\n"


def check(spec, sizing, tables_folder, folder, jobs=None):
    """Rows of every corner of the specification and the report, also written to folder/report.md."""
    corners = list(spec.corners)
    jobs = jobs or len(corners)
    if jobs < 1:
        raise TableError(f"--jobs must be at least 1, not {jobs}")
    found = spice.each(lambda corner: check_corner(corner, sizing, tables_folder, folder), corners, jobs,
                       (TableError, spice.SpiceError))
    rows = [row for corner_rows in found for row in corner_rows]
    text = report(rows) + "\nThe unit at its trip point, from the tables:\n\n" + unit_bias(corners, sizing,
                                                                                        tables_folder)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "report.md").write_text(text)
    return rows, text
