import csv
import hashlib
import io
import json
import math
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import netlist, spice
from ..render import render

CORNERS = ("tt", "ss_hot", "ff_cold")
SPAN = (300e6, 1e9)  # Hz, the gain sweep around the band, up to the band ceiling
FINEST = 2e6  # Hz, the grid step is the largest divisor of the edges' common step at or under this
MOST_POINTS = 2001
BENCHES = ("ac", "noise")
MANIFEST = "sweep.json"


class SweepError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Grid:
    start: int  # Hz
    stop: int
    step: int
    low: int  # band edges, on the grid
    high: int

    @property
    def points(self):
        return (self.stop - self.start) // self.step + 1

    @property
    def band_points(self):
        return (self.high - self.low) // self.step + 1

    def frequencies(self):
        return self.start + self.step * np.arange(self.points)


@dataclass(frozen=True)
class Swept:
    corner: str
    frequency: np.ndarray  # Hz, the whole span
    gain_db: dict  # code: over the span
    band: np.ndarray  # Hz, the band on the same grid
    cin_ff: dict  # code: over the band
    noise_nv: dict  # code: over the band, the noise codes only

    def gain_at(self, code, hertz):
        found = np.flatnonzero(self.frequency == round(hertz))
        if not found.size:
            raise SweepError(f"{self.corner}: {hertz / 1e6:g} MHz is not a point of the sweep")
        return float(self.gain_db[code][found[0]])


def grid(spec):
    edges = [round(value) for value in (*SPAN, *spec.band)]
    start, stop, low, high = edges
    if not start <= low < high <= stop:
        raise SweepError(f"the band, {low / 1e6:g} to {high / 1e6:g} MHz, does not lie inside the sweep from "
                         f"{start / 1e6:g} to {stop / 1e6:g} MHz")
    common = math.gcd(*edges)
    parts = math.ceil(common / FINEST)
    while common % parts:
        parts += 1
    found = Grid(start, stop, common // parts, low, high)
    if found.points > MOST_POINTS:
        raise SweepError(f"the band edges put the sweep on a {found.step:g} Hz grid, {found.points} points, more "
                         f"than the {MOST_POINTS} allowed")
    return found


def noise_codes(spec):
    return (0, spec.codes - 1)


# DECKS
def deck(name, spec):
    step = grid(spec)
    return render(f"sweep_{name}.sp.j2", cell=spec.cell, bits=spec.codes - 1,
                  dut_nets=["0" if port == "vss" else port for port in netlist.ports(spec)],
                  codes=netlist.codes(spec), start=f"{step.start:.10g}", stop=f"{step.stop:.10g}",
                  start_mhz=f"{step.start / 1e6:g}", stop_mhz=f"{step.stop / 1e6:g}", points=step.points,
                  low=f"{step.low:.10g}", high=f"{step.high:.10g}", band_points=step.band_points,
                  noise_codes=noise_codes(spec))


# RECORDS
def read_record(path, names, expected):
    """Columns of a wrdata file with one scale: the frequency and the named vectors, at the expected points."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such record, so the run wrote no data") from None
    header = ["frequency", *names]
    if not lines or lines[0].split() != header:
        raise SweepError(f"{path}: garbled, the first line is not {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path} line {number}: garbled, not {len(header)} numbers") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path} line {number}: garbled, not {len(header)} finite numbers")
        rows.append(values)
    table = np.array(rows).reshape(-1, len(header))
    if len(table) != len(expected) or not np.allclose(table[:, 0], expected, rtol=1e-9, atol=0):
        raise SweepError(f"{path}: holds {len(table)} points, not the {len(expected)} of the grid from "
                         f"{expected[0] / 1e6:g} to {expected[-1] / 1e6:g} MHz")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def collect(spec, corner, folder):
    step = grid(spec)
    span, band = step.frequencies(), step.low + step.step * np.arange(step.band_points)
    inside = (span >= step.low) & (span <= step.high)
    gain, cin, noise = {}, {}, {}
    for code in range(spec.codes):
        found = read_record(folder / "ac" / f"ac_c{code}.txt", [f"gain_c{code}_db", f"cin_c{code}_ff"], span)
        gain[code], cin[code] = found[f"gain_c{code}_db"], found[f"cin_c{code}_ff"][inside]
    for code in noise_codes(spec):
        noise[code] = read_record(folder / "noise" / f"noise_c{code}.txt", [f"noise_c{code}_nv"], band)[f"noise_c{code}_nv"]
    return Swept(corner, span, gain, band, cin, noise)


# TABLES
def columns(spec):
    return (["frequency_mhz"] + [f"gain_c{code}_db" for code in range(spec.codes)]
            + [f"cin_c{code}_ff" for code in range(spec.codes)] + [f"noise_c{code}_nv" for code in noise_codes(spec)])


def table(spec, swept, netlist_path):
    lines = io.StringIO()
    lines.write(f"# Generated by broadstep sweep from {netlist_path} at {swept.corner}. Do not edit.\n")
    writer = csv.writer(lines, lineterminator="\n")
    writer.writerow(columns(spec))
    band = {int(hertz): index for index, hertz in enumerate(swept.band)}
    for index, hertz in enumerate(swept.frequency):
        where = band.get(int(hertz))
        row = [f"{hertz / 1e6:.10g}"] + [f"{swept.gain_db[code][index]:.7g}" for code in range(spec.codes)]
        row += ["" if where is None else f"{swept.cin_ff[code][where]:.7g}" for code in range(spec.codes)]
        row += ["" if where is None else f"{swept.noise_nv[code][where]:.7g}" for code in noise_codes(spec)]
        writer.writerow(row)
    return lines.getvalue()


def read_table(spec, path, corner):
    """One corner's CSV as the sweep wrote it. The band's rows need every column, the rest the gains alone."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such sweep table (broadstep sweep writes it)") from None
    except UnicodeDecodeError:
        raise SweepError(f"{path}: garbled, not text") from None
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    names = columns(spec)
    if not rows or rows[0] != names:
        raise SweepError(f"{path}: garbled, the header is not {','.join(names)}")
    low, high = (round(edge) for edge in spec.band)
    gains, cins, noises = [], [], []
    for number, fields in enumerate(rows[1:], 2):
        where = f"{path} row {number}"
        if len(fields) != len(names):
            raise SweepError(f"{where}: garbled, {len(fields)} fields in place of {len(names)}")
        try:
            values = [float(field) if field else math.nan for field in fields]
        except ValueError:
            raise SweepError(f"{where}: garbled, {fields} holds a field that is not a number") from None
        hertz = round(values[0] * 1e6)
        inside = low <= hertz <= high
        gain = values[1:1 + spec.codes]
        rest = values[1 + spec.codes:]
        if not all(math.isfinite(value) for value in [values[0], *gain]):
            raise SweepError(f"{where}: a frequency or gain is missing")
        if inside and not all(math.isfinite(value) for value in rest):
            raise SweepError(f"{where}: {hertz / 1e6:g} MHz lies in the band and has no Cin or noise")
        gains.append([hertz, *gain])
        if inside:
            cins.append([hertz, *rest[:spec.codes]])
            noises.append([hertz, *rest[spec.codes:]])
    if not gains:
        raise SweepError(f"{path}: holds no frequency")
    span = np.array([row[0] for row in gains])
    if np.any(np.diff(span) <= 0):
        raise SweepError(f"{path}: the frequencies do not rise")
    band = np.array([row[0] for row in cins])
    if not band.size or band[0] != low or band[-1] != high:
        raise SweepError(f"{path}: the band, {low / 1e6:g} to {high / 1e6:g} MHz, is not covered from edge to edge")
    gain = np.array([row[1:] for row in gains])
    cin = np.array([row[1:] for row in cins])
    noise = np.array([row[1:] for row in noises])
    return Swept(corner, span, {code: gain[:, code] for code in range(spec.codes)}, band,
                 {code: cin[:, code] for code in range(spec.codes)},
                 {code: noise[:, index] for index, code in enumerate(noise_codes(spec))})


def read_manifest(folder):
    path = Path(folder) / MANIFEST
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file, so the folder holds no finished sweep") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SweepError(f"{path}: garbled, not JSON ({error})") from None
    for key in ("netlist", "sha256", "corners"):
        if not isinstance(found, dict) or key not in found:
            raise SweepError(f"{path}: garbled, no {key}")
    return found


def load(spec, folder):
    """The manifest and every corner of a finished sweep."""
    folder = Path(folder)
    manifest = read_manifest(folder)
    return manifest, {corner: read_table(spec, folder / f"{corner}.csv", corner) for corner in manifest["corners"]}


# RUNS
def run(spec, cell, folder, corners=CORNERS, jobs=None):
    """Run the sweep on one netlist at each corner, every bench in its own folder on one thread, and write one CSV
    a corner and the manifest. Returns the manifest."""
    cell = Path(cell)
    if not cell.is_file():
        raise SweepError(f"{cell}: no such netlist (signoff extract writes it)")
    for name in corners:
        spec.corner(name)
    folder = Path(folder)
    (folder / MANIFEST).unlink(missing_ok=True)
    texts = {bench: deck(bench, spec) for bench in BENCHES}
    places = []
    for name in corners:
        models = spec.bench_models(name)
        for bench in BENCHES:
            title = f"{spec.cell} {bench} sweep at {name}"
            places.append(spice.prepare(folder / name / bench,
                                        spice.deck(title, models, cell.resolve(), texts[bench])))
    jobs = jobs or min(len(places), os.cpu_count() or 1)
    started = time.perf_counter()
    usage = spice.each(spice.timed, places, jobs, spice.SpiceError)
    wall = time.perf_counter() - started

    names = [f"points_c{code}" for code in range(spec.codes)]
    for place, (log, _) in zip(places, usage):
        wanted = names if place.name == "ac" else [f"points_noise_c{code}" for code in noise_codes(spec)]
        spice.figures(log, wanted, place / "run.log")
    for name in corners:
        swept = collect(spec, name, folder / name)
        (folder / f"{name}.csv").write_text(table(spec, swept, cell))
    manifest = {"generated_by": "broadstep sweep", "netlist": str(cell),
                "sha256": hashlib.sha256(cell.read_bytes()).hexdigest(), "corners": list(corners),
                "cpu_s": {f"{place.parent.name}/{place.name}": round(seconds, 2)
                          for place, (_, seconds) in zip(places, usage)},
                "jobs": jobs, "wall_s": round(wall, 2)}
    (folder / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest
