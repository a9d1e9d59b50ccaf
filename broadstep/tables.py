import json
import math
import resource
import shutil
from pathlib import Path

import numpy as np

from . import pdk, spice
from .lookup import DEVICES, HEADER, NOISE, QUANTITIES, RATIOS, TableError
from .render import render
from .sizing import Mos

LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)  # um
STEPS = {"vgs": 0.025, "vds": 0.05, "vsb": 0.1}  # V, the widest step of each axis
MODELS = {"nfet": pdk.NFET, "pfet": pdk.PFET}
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vgs", "vds", "cgg", "cgs", "cgd", "cdd", "cds", "cgso", "cgdo", "cgbo",
         "capbd")
SERIES_SPREAD = 1e-3  # relative, the kit's source and drain resistance must not move with bias
CONDUCTING = 1e-6  # A/um, currents that drop enough across the series resistance to measure it
FOLDER = Path("build", "tables")
NOISE_LOAD = 1.0  # Ohm, noiseless, where the drain's AC current returns to ground
LOAD_SHARE = 1e-2  # largest drain admittance times NOISE_LOAD, so the load takes all of the noise current
NOISE_CEILING = 1e-18  # A^2/Hz of one finger, thousands of times the largest figure of the tables
RESISTOR_LENGTHS = (2.0, 10.0)  # um of the netlist's l, the two points of each line
RESISTOR_VOLTS = 0.1  # V across a section, where the xhigh_po voltage coefficient moves it by 1.7e-4 at most
RESISTOR_FREQUENCY = 1e6  # Hz


def axis(vdd, step):
    """0 to vdd in equal steps no wider than `step`."""
    count = math.ceil(round(vdd / step, 9))
    return [round(vdd * index / count, 9) for index in range(count + 1)]


def devices():
    found = []
    for kind in DEVICES:
        width = pdk.FINGER_WIDTH[kind]
        junction = Mos(MODELS[kind], width, LENGTHS[0], 1).junction()
        for index, length in enumerate(LENGTHS):
            found.append({"kind": kind, "instance": f"x{kind[0]}{index}", "model": MODELS[kind], "width": width,
                          "length": length, "ad": junction["ad"], "pd": junction["pd"]})
    return found


def noise_axis(vdd):
    return axis(vdd, STEPS["vgs"])[1:]


def resistor_sections():
    """One section of each poly resistor kind, width and length, for both the DC and the AC run.

    The xhigh_po body is a behavioural resistor, and each one costs about three transistors at every point of the
    DC sweeps, so each section is placed once.
    """
    found = []
    for kind in pdk.RESISTOR_SHEET:
        for position, width in enumerate(pdk.RESISTOR_WIDTHS):
            for index, length in enumerate(RESISTOR_LENGTHS):
                found.append({"kind": kind, "width": width, "length": length, "model": pdk.resistor_model(kind, width),
                              "tag": f"{kind}_{position}_{index}"})
    return found


def figure_names(vdd):
    """Every figure the noise and resistor runs print, as 'name = value'."""
    names = [f"noise_{device['instance']}_{point}" for device in devices() for point in range(len(noise_axis(vdd)))]
    for section in resistor_sections():
        names += [f"ohms_{section['tag']}", f"farads_{section['tag']}"]
    return names


def vector(device, name):
    return f"@m.{device['instance']}.m{device['model']}[{name}]"


def sweep(values):
    return {"start": values[0], "stop": values[-1], "step": values[1] - values[0] if len(values) > 1 else STEPS["vgs"]}


def deck(corner, models, vgs=None, vds=None, vsb=None, noise_frequency=None):
    """The corner's whole grid, or the points given. With a noise frequency, the noise and resistor runs follow."""
    vgs = vgs or axis(corner.vdd, STEPS["vgs"])
    vds = vds or axis(corner.vdd, STEPS["vds"])
    vsb = vsb or axis(corner.vdd, STEPS["vsb"])
    noise, resistors = None, None
    if noise_frequency is not None:
        noise = {"vgs": noise_axis(corner.vdd), "frequency": f"{noise_frequency:.10g}"}
        resistors = {"sections": resistor_sections(), "volts": f"{RESISTOR_VOLTS:g}",
                     "frequency": f"{RESISTOR_FREQUENCY:g}"}
    return render("tables.sp.j2", corner=corner.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                  models=models, devices=devices(), saved=SAVED, vgs=sweep(vgs), vds=sweep(vds), vsb_axis=vsb,
                  load=f"{NOISE_LOAD:g}", noise=noise, resistors=resistors)


# CONVERSION
def series(raw, axes, width):
    """Source and drain resistance of each length, from the drop between the bias and the model's own VGS and VDS.

    The kit's models put the diffusion resistance outside the BSIM4 core, so the model's gm, gds and gmb are
    those of the core and must be brought to the terminals.
    """
    vgs = np.array(axes["vgs"])[:, None, None]
    vds = np.array(axes["vds"])[None, :, None]
    source, drain = [], []
    for index, length in enumerate(axes["length"]):
        current = raw["id"][index]
        conducting = current / width > CONDUCTING
        if not conducting.any():
            raise TableError(f"L = {length:g} um: no point carries {CONDUCTING:g} A/um, so the series "
                             f"resistance can't be measured")
        found = []
        for applied, inside in ((vgs, raw["vgs"][index]), (vds, raw["vds"][index])):
            ohms = ((applied - inside)[conducting]) / current[conducting]
            middle = float(np.median(ohms))
            if np.abs(ohms - middle).max() > SERIES_SPREAD * abs(middle) + 1e-3:
                raise TableError(f"L = {length:g} um: the series resistance moves with bias "
                                 f"({ohms.min():.4g} to {ohms.max():.4g} Ohm)")
            found.append(middle)
        source.append(found[0])
        drain.append(found[1] - found[0])
    return np.array(source), np.array(drain)


def quantities(raw, width, source, drain):
    """Table quantities at the terminals at low frequency, with textbook signs and totals.

    BSIM4 reports a pfet's current and threshold as magnitudes already, like the nfet's. ngspice gives the
    intrinsic charge derivatives dQi/dVj of the core and the overlap and junction capacitances apart.
    """
    rs, rd = source[:, None, None, None], drain[:, None, None, None]
    gm, gds, gmb = raw["gm"], raw["gds"], raw["gmbs"]
    divisor = 1 + (gm + gmb) * rs + gds * (rs + rd)
    gm_t, gds_t, gmb_t = gm / divisor, gds / divisor, gmb / divisor

    # CHARGE DERIVATIVES OF THE CORE
    gate_gate = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    gate_drain = raw["cgd"] - raw["cgdo"]
    gate_source = raw["cgs"] - raw["cgso"]
    drain_drain = raw["cdd"] + raw["cgdo"] + raw["capbd"]
    drain_source = raw["cds"]

    # TERMINAL CAPACITANCES, each terminal driven in turn
    cgg = gate_gate - gate_drain * rd * gm_t + gate_source * rs * gm_t
    cgd = -(gate_drain * (1 - rd * gds_t) + gate_source * rs * gds_t)
    cdd = drain_drain * (1 - rd * gds_t) + drain_source * rs * gds_t
    pulled = (gm + gds + gmb) / divisor
    cgs = -(gate_source * (1 - rs * pulled) + gate_drain * rd * pulled)

    found = {
        "id_w": raw["id"] / width,
        "gm_w": gm_t / width,
        "gds_w": gds_t / width,
        "gmb_w": gmb_t / width,
        "vth": raw["vth"],
        "cgg_w": cgg / width,
        "cgs_w": cgs / width,
        "cgd_w": cgd / width,
        "cdd_w": cdd / width,
        "cbd_w": raw["capbd"] / width,
        "ft": gm_t / (2 * math.pi * cgg),
    }
    saturated = slice(None), slice(None), slice(1, None), slice(None)
    found["gm_id"] = gm_t[saturated] / raw["id"][saturated]
    found["gm_gds"] = gm[saturated] / gds[saturated]
    return found


def collect(folder, corner):
    """Operating point of every device on the (length, vgs, vds, vsb) grid from the run's raw files."""
    vgs_axis, vds_axis, vsb_axis = (axis(corner.vdd, STEPS[name]) for name in ("vgs", "vds", "vsb"))
    shape = (len(vgs_axis), len(vds_axis))
    raw = {kind: {name: np.empty((len(LENGTHS), *shape, len(vsb_axis))) for name in SAVED} for kind in DEVICES}
    for index, vsb in enumerate(vsb_axis):
        path = folder / f"vsb{index}.raw"
        vectors = spice.read_raw(path)
        for node in ("v(gn)", "v(dn)", "v(bn)"):
            if node not in vectors:
                raise TableError(f"{path}: holds no {node}")
            if vectors[node].size != shape[0] * shape[1]:
                raise TableError(f"{path}: holds {vectors[node].size} points, the grid has {shape[0] * shape[1]}")
        # vgs is the inner loop of the sweep
        grid = {node: vectors[node].reshape(shape[1], shape[0]).T for node in ("v(gn)", "v(dn)", "v(bn)")}
        if (np.abs(grid["v(gn)"] - np.array(vgs_axis)[:, None]).max() > 1e-6
                or np.abs(grid["v(dn)"] - np.array(vds_axis)[None, :]).max() > 1e-6
                or np.abs(grid["v(bn)"] + vsb).max() > 1e-6):
            raise TableError(f"{path}: the swept voltages are not the table's grid")
        for device in devices():
            position = LENGTHS.index(device["length"])
            for name in SAVED:
                key = vector(device, name)
                if key not in vectors:
                    raise TableError(f"{path}: holds no {key}")
                raw[device["kind"]][name][position, :, :, index] = vectors[key].reshape(shape[1], shape[0]).T
    return raw, {"length": list(LENGTHS), "vgs": vgs_axis, "vds": vds_axis, "vsb": vsb_axis}


def channel_noise(printed, vdd):
    """Drain current noise of each type, in A^2/Hz of one finger, by (length, VGS = VDS)."""
    points = len(noise_axis(vdd))
    noise = {kind: np.empty((len(LENGTHS), points)) for kind in DEVICES}
    for device in devices():
        row = LENGTHS.index(device["length"])
        for point in range(points):
            name = f"noise_{device['instance']}_{point}"
            if not printed[name] < NOISE_CEILING:
                raise TableError(f"{name} is {printed[name]:.6g} A^2/Hz, above the {NOISE_CEILING:g} that no finger "
                                 f"reaches, so the printed figure is broken")
            noise[device["kind"]][row, point] = printed[name]
    return noise


def load_share(found, axes, width, frequency):
    """Largest drain admittance times the noise load, read from the tables at VDS = VGS and VSB = 0."""
    vds = np.array(axes["vds"])
    worst = 0.0
    for row in range(len(axes["length"])):
        for point, volts in enumerate(axes["vgs"][1:], start=1):
            gds = np.interp(volts, vds, found["gds_w"][row, point, :, 0])
            cdd = np.interp(volts, vds, found["cdd_w"][row, point, :, 0])
            worst = max(worst, abs(complex(gds, 2 * math.pi * frequency * cdd)) * width * NOISE_LOAD)
    return worst


def resistor_lines(printed):
    """Intercept and slope against the netlist's l of one section's ohms and farads, by kind and width."""
    short, long = RESISTOR_LENGTHS
    lines = {}
    for kind in pdk.RESISTOR_SHEET:
        lines[kind] = {}
        for position, width in enumerate(pdk.RESISTOR_WIDTHS):
            entry = {}
            for quantity in ("ohms", "farads"):
                low, high = (printed[f"{quantity}_{kind}_{position}_{index}"] for index in (0, 1))
                if not 0 < low < high:
                    raise TableError(f"{kind} {width:g} um: {quantity} of {low:.4g} at l = {short:g} um and {high:.4g} "
                                     f"at l = {long:g} um do not rise from above 0")
                slope = (high - low) / (long - short)
                entry[quantity] = [low - slope * short, slope]
            lines[kind][f"{width:g}"] = entry
    return lines


def save(place, corner, raw, axes, models, printed, frequency):
    resistance, shares = {}, {}
    noise = channel_noise(printed, corner.vdd)
    for kind in DEVICES:
        width = pdk.FINGER_WIDTH[kind]
        try:
            source, drain = series(raw[kind], axes, width)
        except TableError as error:
            raise TableError(f"{corner.name} {kind}: {error}") from None
        resistance[kind] = {"source": [round(float(value), 4) for value in source],
                            "drain": [round(float(value), 4) for value in drain]}
        if not np.all(raw[kind]["id"][:, :, 1:, :] > 0):
            raise TableError(f"{corner.name} {kind}: the drain current has the wrong sign at some points")
        found = quantities(raw[kind], width, source, drain)
        for name, values in found.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{corner.name} {kind}: {name} is not finite at some points")

        # CHANNEL NOISE
        shares[kind] = load_share(found, axes, width, frequency)
        if shares[kind] > LOAD_SHARE:
            raise TableError(f"{corner.name} {kind}: the drain admittance times the {NOISE_LOAD:g} Ohm noise load "
                             f"reaches {shares[kind]:.3g}, so the load does not take all of the noise current")
        density = noise[kind] / width
        if not np.all(np.isfinite(density)) or not np.all(density > 0):
            raise TableError(f"{corner.name} {kind}: the drain current noise is not a positive number at some points")

        (place / kind).mkdir(parents=True, exist_ok=True)
        for name, values in found.items():
            np.save(place / kind / f"{name}.npy", values)
        np.save(place / kind / f"{NOISE}.npy", density)
    try:
        lines = resistor_lines(printed)
    except TableError as error:
        raise TableError(f"{corner.name} {error}") from None
    header = {
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "vdd": corner.vdd,
        "res": corner.res,
        "cap": corner.cap,
        "models": [line.split(None, 1)[1] for line in models if line.startswith(".include")],
        "finger_width_um": dict(pdk.FINGER_WIDTH),
        "series_ohm": resistance,  # of one finger, at each length
        "axes": axes,
        "noise_frequency": frequency,
        "noise_vgs": noise_axis(corner.vdd),
        "noise_load_share": {kind: float(f"{share:.4g}") for kind, share in shares.items()},
        "resistors": lines,
        "resistor_bench": {"lengths_um": list(RESISTOR_LENGTHS), "volts": RESISTOR_VOLTS,
                           "frequency": RESISTOR_FREQUENCY},
        "units": {**QUANTITIES, NOISE: "A^2/Hz/um", "length": "um", "vgs": "V", "vds": "V", "vsb": "V",
                  "noise_frequency": "Hz", "noise_vgs": "V",
                  "resistors": "Ohm and F of one section, [intercept, slope per um of l]"},
        "ratios_start_at_vds": axes["vds"][1],
        "ratios": list(RATIOS),
        "magnitudes": "pfet voltages, currents and threshold are magnitudes",
        "generator": "broadstep tables",
    }
    # the header goes last, so an unfinished corner has none and reads as missing
    (place / HEADER).write_text(json.dumps(header, indent=1) + "\n")


# BUILD
def build_corner(corner, frequency, folder=FOLDER):
    place = Path(folder) / corner.name
    if place.exists():
        shutil.rmtree(place)
    models = pdk.corner_models(corner.process, corner.res, corner.cap, corner.temp, {})
    run = spice.prepare(place / "run", deck(corner, models, noise_frequency=frequency))
    log = spice.run(run)
    raw, axes = collect(run, corner)
    printed = spice.figures(log, figure_names(corner.vdd), run / "run.log")
    save(place, corner, raw, axes, models, printed, frequency)
    for path in run.glob("vsb*.raw"):
        path.unlink()
    return place


def build(spec, folder=FOLDER, jobs=None, names=None):
    """Tables of every corner of the specification, one ngspice run per corner."""
    corners = [corner for corner in spec.corners if names is None or corner.name in names]
    unknown = sorted(set(names or ()) - {corner.name for corner in spec.corners})
    if unknown:
        raise TableError(f"no corner named {unknown[0]!r}, the corners are "
                         f"{', '.join(corner.name for corner in spec.corners)}")
    jobs = jobs or len(corners)
    if jobs < 1:
        raise TableError(f"--jobs must be at least 1, not {jobs}")
    frequency = spec.band[0]
    return spice.each(lambda corner: build_corner(corner, frequency, folder), corners, jobs,
                      (TableError, spice.SpiceError))


# BENCHMARK
def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def benchmark(corner, samples, folder=FOLDER):
    """CPU seconds per bias point with one model load for the corner, and with one load per point."""
    if samples < 1:
        raise TableError(f"--samples must be at least 1, not {samples}")
    models = pdk.corner_models(corner.process, corner.res, corner.cap, corner.temp, {})
    place = Path(folder) / "benchmark" / corner.name
    vgs, vds, vsb = (axis(corner.vdd, STEPS[name]) for name in ("vgs", "vds", "vsb"))
    points = len(vgs) * len(vds) * len(vsb)

    run = spice.prepare(place / "batch", deck(corner, models))
    started = child_seconds()
    spice.run(run)
    batch = (child_seconds() - started) / points

    # evenly spread sample of the grid, the same every time
    single = 0.0
    for index in range(samples):
        flat = (index * points) // samples
        point = (vgs[flat % len(vgs)], vds[(flat // len(vgs)) % len(vds)], vsb[flat // (len(vgs) * len(vds))])
        run = spice.prepare(place / f"point{index}", deck(corner, models, [point[0]], [point[1]], [point[2]]))
        started = child_seconds()
        spice.run(run)
        single += child_seconds() - started
    single /= samples
    return {"corner": corner.name, "points": points, "samples": samples, "batch_s": batch, "single_s": single,
            "ratio": single / batch}
