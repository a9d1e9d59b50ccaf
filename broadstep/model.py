import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .lookup import TableError, trip_point

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REFERENCE = 1e6  # Hz, where the bandwidth is measured from
FLAT_POINTS = 7  # across the band, for flatness
DECAP_TABLE_LENGTH = 1.0  # um, the longest table length, scaled up to the decap's own


class ModelError(Exception):
    pass


# NODES
IN, OUT, VB = 0, 1, 2


def gate(unit):
    return 3 + unit


@dataclass(frozen=True)
class Layout:
    """Wiring the schematic does not hold, added to the nodes of the drawn block."""
    out_farads: float = 0.0
    in_farads: float = 0.0
    gate_farads: float = 0.0  # on each unit's gate net
    gate_ohms: float = 0.0  # in series with each unit's gate, between the switches and the devices
    source_ohms: float = 0.0  # in series with the source of each unit device, from its supply
    in_gate_farads: float = 0.0  # strap coupling from in to each unit's gate net, across its switch
    out_dummies: tuple = (0, 0)  # nfet and pfet dummy fingers shorted to out
    gate_dummies: tuple = (0, 0)  # on each unit's gate net


SCHEMATIC = Layout()

# Wiring of the drawn block at the sizing of commit 710952b. The capacitance of in and of each gate net is the sum
# of Magic's coupling capacitors on the net (signoff extract), and the dummy fingers are those whose gate and
# diffusion sit on the net. The other three are fitted so that the model meets that run's extracted tt noise and
# the code 3 gain at every corner (signoff run, all within 0.15 dB). Magic's capacitors on out add up to 53 fF only,
# so about half of the out figure stands for loss at 698 MHz that this model does not place. The coupling from in
# to a gate net is the strap capacitance across the switch (design review, row E1).
LAYOUT = Layout(out_farads=100e-15, in_farads=60e-15, gate_farads=22e-15, gate_ohms=85.0, source_ohms=18.0,
                in_gate_farads=1.3e-15, out_dummies=(8, 0), gate_dummies=(4, 2))


@dataclass
class Network:
    """Small-signal admittances and noise current sources between numbered nodes, 0 being `in`."""
    size: int
    conductance: list = field(default_factory=list)  # (a, b, siemens), b = None for ground
    capacitance: list = field(default_factory=list)  # (a, b, farads)
    transconductance: list = field(default_factory=list)  # (out, control, siemens), current out of `out`
    noise: list = field(default_factory=list)  # (a, b, A^2/Hz, group)

    def matrix(self, frequency):
        conductance, capacitance = self.stamped()
        return conductance + (2j * math.pi * frequency) * capacitance

    def stamped(self):
        """Real conductance (with the transconductances) and capacitance matrices, built once per element count."""
        key = (len(self.conductance), len(self.capacitance), len(self.transconductance))
        if getattr(self, "_stamped", (None,))[0] != key:
            matrices = []
            for elements in (self.conductance, self.capacitance):
                matrix = np.zeros((self.size, self.size))
                for a, b, value in elements:
                    matrix[a, a] += value
                    if b is not None:
                        matrix[b, b] += value
                        matrix[a, b] -= value
                        matrix[b, a] -= value
                matrices.append(matrix)
            for out, control, value in self.transconductance:
                matrices[0][out, control] += value
            self._stamped = (key, matrices[0], matrices[1])
        return self._stamped[1], self._stamped[2]


def stamp_resistor(network, a, b, ohms, temp):
    network.conductance.append((a, b, 1 / ohms))
    network.noise.append((a, b, 4 * BOLTZMANN * temp / ohms, "resistors"))


# DEVICES
@dataclass(frozen=True)
class Bias:
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdd: float
    current: float
    noise: float  # drain current noise, A^2/Hz


def device(table, length, width, vgs, vds):
    """A transistor of `width` um at one bias point, with the pfet's voltages as magnitudes."""
    def at(name):
        return table.at(name, length, vgs, vds) * width

    return Bias(gm=at("gm_w"), gds=at("gds_w"), cgg=at("cgg_w"), cgd=at("cgd_w"), cdd=at("cdd_w"),
                current=at("id_w"), noise=table.noise(length, vgs) * width)


@dataclass(frozen=True)
class Switch:
    conductance: float
    side: float  # capacitance to ground at each end, F


def dummy(tables, node, counts, length):
    """Capacitance to the body of shorted dummy fingers whose gate and diffusion sit on `node`.

    Magic gives a dummy one drain junction and no source junction.
    """
    vdd = tables.vdd
    farads = 0.0
    for table, count, vsb in ((tables.nfet, counts[0], node), (tables.pfet, counts[1], vdd - node)):
        if count:
            width = table.finger_width * count
            to_body = table.at("cgg_w", length, 0.0, 0.0, vsb) - table.at("cgs_w", length, 0.0, 0.0, vsb) \
                - table.at("cgd_w", length, 0.0, 0.0, vsb)
            farads += (to_body + table.at("cbd_w", length, 0.0, 0.0, vsb)) * width
    return farads


def switch(tables, node, nfet_width, pfet_width, length, on):
    """Transmission gate passing `node` volts, gates at the rails, bodies at the rails.

    An on device's channel ties its two ends, so each end takes half its gate charge and its own junction. An off
    device has no channel, and each end is its drain capacitance with the other terminals still. The tables hold no
    negative VGS, so an off device is read at VGS = 0, where the channel charge is already negligible.
    """
    vdd = tables.vdd
    conductance, side = 0.0, 0.0
    for table, width, vgs, vsb in ((tables.nfet, nfet_width, vdd - node, node),
                                   (tables.pfet, pfet_width, node, vdd - node)):
        if width <= 0:
            continue
        if on:
            conductance += table.at("gds_w", length, vgs, 0.0, vsb) * width
            side += (table.at("cgg_w", length, vgs, 0.0, vsb) / 2 + table.at("cbd_w", length, vgs, 0.0, vsb)) * width
        else:
            conductance += table.at("gds_w", length, 0.0, 0.0, vsb) * width
            side += table.at("cdd_w", length, 0.0, 0.0, vsb) * width
    return Switch(conductance, side)


# DC
def widths(sized):
    return {name: mos.width * mos.fingers for name, mos in sized.devices.items()}


def resistances(tables, sized):
    found = {}
    for name, resistor in sized.resistors.items():
        table = tables.resistor(resistor.kind, resistor.width)
        found[name] = (table.ohms(resistor.length) / resistor.sections, table.farads(resistor.length) * resistor.sections)
    return found


def replica_point(tables, sized, width):
    return trip_point(tables, width["replica_n"], width["replica_p"], sized.devices["replica_n"].length)


def output_point(tables, sized, width, ohms, enabled, vb):
    """DC level of `out` (and `in`, since Rf carries no current) with `enabled` units on `in`, the rest on vb."""
    vdd = tables.vdd
    length_n, length_p = sized.devices["unit_n"].length, sized.devices["unit_p"].length
    disabled = len(enabled) - sum(enabled)
    on = sum(enabled)
    up, down = ohms["load_up"][0], ohms["load_down"][0]

    def excess(volts):
        sink = on * tables.nfet.at("id_w", length_n, volts, volts) * width["unit_n"]
        source = on * tables.pfet.at("id_w", length_p, vdd - volts, vdd - volts) * width["unit_p"]
        if disabled:
            sink += disabled * tables.nfet.at("id_w", length_n, vb, volts) * width["unit_n"]
            source += disabled * tables.pfet.at("id_w", length_p, vdd - vb, vdd - volts) * width["unit_p"]
        return sink - source + volts / down - (vdd - volts) / up

    low, high = tables.nfet.axes["vds"][1], vdd - tables.pfet.axes["vds"][1]
    if not excess(low) < 0 < excess(high):
        raise ModelError(f"{tables.header['corner']}: no DC level of out between {low:g} and {high:g} V")
    return brentq(excess, low, high, xtol=1e-12)


# NETWORK
def network(spec, tables, sized, code, layout=SCHEMATIC, narrowed=(), vb=None):
    """The block at one code as admittances and noise sources, with its DC point and supply current.

    `narrowed` holds (unit, device, factor) for a device drawn narrower in one unit only. Its shift of the DC
    point is left out.
    """
    temp = tables.header["temp"] + KELVIN
    vdd = tables.vdd
    width = widths(sized)
    ohms = resistances(tables, sized)
    enabled = [unit["enabled"][code] for unit in units(spec)]
    if vb is None:
        vb = replica_point(tables, sized, width)
    vout = output_point(tables, sized, width, ohms, enabled, vb)
    length = {name: mos.length for name, mos in sized.devices.items()}
    count = len(enabled)
    internal = 3 + count
    series = layout.gate_ohms > 0
    net = Network(internal + (count if series else 0))

    # FEEDBACK AND LOAD
    feedback, feedback_c = ohms["feedback"]
    stamp_resistor(net, IN, OUT, feedback, temp)
    net.capacitance += [(IN, None, feedback_c / 2), (OUT, None, feedback_c / 2)]
    for name in ("load_up", "load_down"):
        resistor, farads = ohms[name]
        stamp_resistor(net, OUT, None, resistor, temp)
        net.capacitance.append((OUT, None, farads / 2))
    net.capacitance += [(OUT, None, spec.cload + layout.out_farads), (IN, None, layout.in_farads)]
    net.capacitance.append((OUT, None, dummy(tables, vout, layout.out_dummies, sized.devices["unit_n"].length)))

    # UNITS
    current = 0.0
    states = {}
    for on in (True, False):
        volts = vout if on else vb
        states[on] = (device(tables.nfet, length["unit_n"], width["unit_n"], volts, vout),
                      device(tables.pfet, length["unit_p"], width["unit_p"], vdd - volts, vdd - vout),
                      switch(tables, vout, width["switch_in_n"], width["switch_in_p"], length["switch_in_n"], on),
                      switch(tables, vb, width["switch_vb_n"], width["switch_vb_p"], length["switch_vb_n"], not on))
    gate_dummies = {on: dummy(tables, vout if on else vb, layout.gate_dummies, length["switch_in_n"])
                    for on in (True, False)}
    for unit, on in enumerate(enabled):
        nfet, pfet, to_in, to_vb = states[on]
        volts = vout if on else vb
        for index, name, factor in narrowed:
            if index == unit and name == "unit_n":
                nfet = device(tables.nfet, length["unit_n"], width["unit_n"] * factor, volts, vout)
            elif index == unit and name == "unit_p":
                pfet = device(tables.pfet, length["unit_p"], width["unit_p"] * factor, vdd - volts, vdd - vout)
        node = gate(unit)
        if series:
            inner = internal + unit
            net.conductance.append((node, inner, 1 / layout.gate_ohms))
            net.noise.append((node, inner, 4 * BOLTZMANN * temp / layout.gate_ohms, "wiring"))
        else:
            inner = node
        for mos in (nfet, pfet):
            # source resistance degenerates the device and adds its own noise through the device's gm
            kept = 1 / (1 + (mos.gm + mos.gds) * layout.source_ohms)
            net.transconductance.append((OUT, inner, mos.gm * kept))
            net.conductance.append((OUT, None, mos.gds * kept))
            net.capacitance += [(inner, None, mos.cgg - mos.cgd), (inner, OUT, mos.cgd), (OUT, None, mos.cdd - mos.cgd)]
            net.noise.append((OUT, None, mos.noise * kept ** 2, "units enabled" if on else "units disabled"))
            if layout.source_ohms:
                net.noise.append((OUT, None, 4 * BOLTZMANN * temp * layout.source_ohms * (mos.gm * kept) ** 2,
                                  "wiring"))
        current += pfet.current
        net.capacitance.append((node, IN, layout.in_gate_farads))
        net.capacitance.append((node, None, layout.gate_farads + gate_dummies[on]))
        for far, sw, group in ((IN, to_in, "switches to in"), (VB, to_vb, "switches to vb")):
            net.conductance.append((node, far, sw.conductance))
            net.noise.append((node, far, 4 * BOLTZMANN * temp * sw.conductance, group))
            net.capacitance += [(node, None, sw.side), (far, None, sw.side)]

    # REPLICA AND DECOUPLING
    replica_n = device(tables.nfet, length["replica_n"], width["replica_n"], vb, vb)
    replica_p = device(tables.pfet, length["replica_p"], width["replica_p"], vdd - vb, vdd - vb)
    for mos in (replica_n, replica_p):
        net.conductance.append((VB, None, mos.gm + mos.gds))
        net.capacitance.append((VB, None, mos.cgg + mos.cdd - 2 * mos.cgd))
        net.noise.append((VB, None, mos.noise, "replica"))
    current += replica_p.current
    decap = sized.decap
    decap_cgg = tables.nfet.at("cgg_w", min(decap.length, DECAP_TABLE_LENGTH), vb, 0.0)
    net.capacitance.append((VB, None, decap_cgg * decap.width * decap.fingers * max(decap.length / DECAP_TABLE_LENGTH, 1)))

    current += (vdd - vout) / ohms["load_up"][0]
    return net, {"vout": vout, "vb": vb, "current": current}


def units(spec):
    """Every unit with the codes that put its gate on `in`."""
    found = []
    for index, count in enumerate(spec.slice_units):
        found += [{"slice": index, "enabled": [spec.enabled(index, code) for code in range(spec.codes)]}] * count
    return found


# ANALYSES
def solve(net, frequency):
    """Node voltages for 1 V on `in`, with the block's own admittance seen from `in`."""
    matrix = net.matrix(frequency)
    rest = matrix[1:, 1:]
    voltages = np.linalg.solve(rest, -matrix[1:, IN])
    admittance = matrix[IN, IN] + matrix[IN, 1:] @ voltages
    return np.concatenate(([1.0], voltages)), admittance


def output_noise(net, frequency):
    """Noise at `out` with `in` held at AC ground, in V^2/Hz, and its share by group."""
    matrix = net.matrix(frequency)[1:, 1:]
    impedance = np.linalg.inv(matrix)[OUT - 1]
    total, groups = 0.0, {}
    for a, b, density, group in net.noise:
        transfer = (impedance[a - 1] if a != IN else 0) - (impedance[b - 1] if b not in (None, IN) else 0)
        share = abs(transfer) ** 2 * density
        total += share
        groups[group] = groups.get(group, 0.0) + share
    return total, groups


def isolation(net, frequency, ohms=50.0):
    """v(out)/v(in) with `out` driven through `ohms` and `in` terminated in `ohms`."""
    matrix = net.matrix(frequency)
    matrix[IN, IN] += 1 / ohms
    matrix[OUT, OUT] += 1 / ohms
    drive = np.zeros(net.size, dtype=complex)
    drive[OUT] = 1 / ohms
    voltages = np.linalg.solve(matrix, drive)
    return abs(voltages[OUT]) / max(abs(voltages[IN]), 1e-30)


def bandwidth(net):
    """Frequency where the gain has fallen 3 dB below its value at REFERENCE."""
    reference = abs(solve(net, REFERENCE)[0][OUT])

    def excess(logf):
        return abs(solve(net, 10 ** logf)[0][OUT]) - reference / math.sqrt(2)

    low, high = math.log10(REFERENCE), 11.0
    if excess(high) > 0:
        return math.inf
    return 10 ** brentq(excess, low, high, xtol=1e-4)


def db(value):
    return 20 * math.log10(max(value, 1e-9))


@dataclass
class CodeFigures:
    gain_db: dict
    noise_nv: dict
    noise_groups: dict
    cin_ff: dict
    iso_db: dict
    flat_db: float
    bandwidth_hz: float
    idd_ma: float
    vout: float
    vb: float


def code_figures(spec, tables, sized, code, layout=SCHEMATIC, full=True, narrowed=(), vb=None):
    net, dc = network(spec, tables, sized, code, layout, narrowed, vb)
    low, high = spec.band
    edges = {round(low / 1e6): low, round(high / 1e6): high}
    gain, noise, groups, cin, iso = {}, {}, {}, {}, {}
    for mhz, frequency in edges.items():
        voltages, admittance = solve(net, frequency)
        gain[mhz] = db(abs(voltages[OUT]))
        total, shares = output_noise(net, frequency)
        gain_abs = max(abs(voltages[OUT]), 1e-9)
        noise[mhz] = 1e9 * math.sqrt(total) / gain_abs
        groups[mhz] = {group: 1e18 * share / gain_abs ** 2 for group, share in shares.items()}  # nV^2/Hz at in
        cin[mhz] = 1e15 * admittance.imag / (2 * math.pi * frequency)
        iso[mhz] = db(isolation(net, frequency, spec.reference))
    sweep = [db(abs(solve(net, frequency)[0][OUT])) for frequency in np.linspace(low, high, FLAT_POINTS)]
    return CodeFigures(gain_db=gain, noise_nv=noise, noise_groups=groups, cin_ff=cin, iso_db=iso,
                       flat_db=max(sweep) - min(sweep), bandwidth_hz=bandwidth(net) if full else math.nan, idd_ma=1e3 * dc["current"],
                       vout=dc["vout"], vb=dc["vb"])


def corner_figures(spec, tables, sized, layout=SCHEMATIC, full=True, narrowed=(), vb_offset=0.0):
    """Figures of every code at one corner, with the steps between neighbouring codes.

    `vb_offset` moves vb off the replica's trip point, as mismatch between the replica and the units does.
    """
    try:
        vb = replica_point(tables, sized, widths(sized)) + vb_offset
        codes = [code_figures(spec, tables, sized, code, layout, full, narrowed, vb) for code in range(spec.codes)]
    except TableError as error:
        raise ModelError(f"{tables.header['corner']}: {error}") from None
    steps = {}
    for code in range(1, spec.codes):
        for mhz in codes[code].gain_db:
            steps[(code, mhz)] = codes[code].gain_db[mhz] - codes[code - 1].gain_db[mhz]
    return {"codes": codes, "steps": steps}


# ROWS
def rows(spec, figures):
    """Predicted figure of every specification row at one corner, by the row names of the limits file, in SI."""
    codes, steps = figures["codes"], figures["steps"]
    top = codes[-1]
    found = {}
    for mhz in top.gain_db:
        found[f"gain_max_{mhz}"] = top.gain_db[mhz]
        found[f"noise_{mhz}"] = 1e-9 * top.noise_nv[mhz]
    for (code, mhz), value in steps.items():
        found[f"step{code}_{mhz}"] = value
    for code, figure in enumerate(codes):
        for mhz, value in figure.iso_db.items():
            found[f"isolation_c{code}_{mhz}"] = value
        found[f"supply_current_c{code}"] = 1e-3 * figure.idd_ma
        found[f"flatness_c{code}"] = figure.flat_db
    return found
