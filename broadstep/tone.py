import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate, signal

from . import spice

MILLIWATT = 1e-3
IIP3_FLOOR = -100.0  # dBm, printed when the IM3 or tone slope leaves its band
TONE_SLOPE = (0.9, 1.1)  # dB/dB of the output at the first tone
IM3_SLOPE = (2.6, 3.2)  # dB/dB of the lower IM3 product, the reference runs widened by about 0.1
FLOOR = 1e-15  # V, amplitudes are floored before the logarithm

# TOLERANCES
TOLERANCES = {
    "default": "",
    "tight": "reltol=1e-5 vntol=1e-7 abstol=1e-14",
    # Newton converges a hundred times tighter while trtol keeps the truncation error allowance, so the step stays
    # at its largest and even. A tight reltol alone lets the step follow the beat, which makes IM3 of its own.
    "converged": "reltol=1e-5 trtol=700",
}
CONDITION = 1e3  # largest condition number of the weighted fit
SPAN_TOLERANCE = 1e-3  # a record may fall this share short of the period of the closest two frequencies


class ToneError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    first: float  # Hz
    second: float  # Hz
    levels: tuple  # dBm per tone, at the input
    reference: float  # Ohm

    @classmethod
    def of(cls, spec):
        return cls(*spec.tones, spec.tone_levels, spec.reference)

    @property
    def im3_low(self):
        return 2 * self.first - self.second

    @property
    def beat(self):
        return 1 / (self.second - self.first)

    def amplitude(self, level):
        """Peak source voltage of one tone of this power on the reference resistance."""
        return math.sqrt(2 * self.reference * MILLIWATT * 10 ** (level / 10))

    def frequencies(self):
        """Every tone the fit models: the tones, IM3 and IM5 products, the beat, and the second and third orders."""
        first, second = self.first, self.second
        listed = [first, second, 2 * first - second, 2 * second - first, 3 * first - 2 * second,
                  3 * second - 2 * first, second - first, 2 * (second - first),
                  2 * first, 2 * second, first + second, 3 * first, 3 * second, 2 * first + second,
                  first + 2 * second]
        return sorted(set(listed))


# FIT
def record(time, values):
    """Time and values as arrays, after checking that they make a record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ToneError("the record needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ToneError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ToneError("the record's time does not rise")
    return time, values


def fit(time, values, frequencies):
    """Amplitude of each frequency in a record, by least squares weighted by the time each point stands for.

    The columns are a constant, a ramp for slow drift, and a cosine and a sine at every frequency."""
    time, values = record(time, values)
    length = time[-1] - time[0]
    spacing = min(np.diff(sorted({0.0, *frequencies})))
    if length * spacing < 1 - SPAN_TOLERANCE:
        raise ToneError(f"a record of {length * 1e9:.4g} ns can't separate the modelled frequencies, which lie "
                        f"{spacing / 1e6:.6g} MHz apart and need {1e9 / spacing:.6g} ns")
    highest = max(frequencies)
    if np.max(np.diff(time)) * 2 * highest >= 1:
        raise ToneError(f"the record's largest step, {np.max(np.diff(time)):.3g} s, does not resolve "
                        f"{highest / 1e6:.6g} MHz")

    edges = np.concatenate(([time[0]], (time[1:] + time[:-1]) / 2, [time[-1]]))
    weight = np.sqrt(np.diff(edges) / length)
    middle = (time - (time[0] + time[-1]) / 2) / length
    columns = [np.ones_like(time), middle]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns) * weight[:, None]
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] <= 0 or singular[0] / singular[-1] > CONDITION:
        raise ToneError(f"a record of {length * 1e9:.4g} ns can't separate the modelled frequencies "
                        f"(condition number {singular[0] / max(singular[-1], 1e-300):.3g})")
    solution, *_ = np.linalg.lstsq(matrix, values * weight, rcond=None)
    pairs = solution[2:].reshape(-1, 2)
    return {frequency: float(np.hypot(*pair)) for frequency, pair in zip(frequencies, pairs)}


def project(time, values, frequencies):
    """Amplitude of each frequency by a DFT of the record, resampled onto a uniform grid.

    This is the analysis of the reference runs, whose record is a whole period of every frequency. A cubic spline
    takes the simulator's uneven steps onto the grid, because a Fourier sum over the uneven points themselves lets the
    tones leak into the IM3 bins. The record is windowed (Blackman-Harris) because the input DC block settles over
    tens of microseconds, and with a plain DFT that slow drift leaks into the IM3 bins by several dB."""
    time, values = record(time, values)
    length = time[-1] - time[0]
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
            raise ToneError(f"a record of {length * 1e9:.6g} ns holds no whole period of {frequency / 1e6:.6g} MHz")
    count = int(math.ceil(length / np.median(np.diff(time))))
    grid = time[0] + length * np.arange(count) / count
    window = signal.get_window("blackmanharris", count, fftbins=True)
    spectrum = np.fft.rfft(interpolate.CubicSpline(time, values)(grid) * window) * 2 / window.sum()
    return {frequency: float(abs(spectrum[round(frequency * length)])) for frequency in frequencies}


def db(amplitude):
    return 20 * math.log10(max(amplitude, FLOOR))


def iip3(level, fundamental, product):
    """Input IIP3 in dBm from the tone level and the output amplitudes at the first tone and its IM3 product."""
    return level + (db(fundamental) - db(product)) / 2


# FIGURES
def figures(plan, records, method=None):
    """Figures of the tone testbench from one (time, v(out)) record per input level."""
    method = method or fit
    if len(plan.levels) != 2 or len(records) != 2:
        raise ToneError("the tone testbench needs exactly two input levels and a record of each")
    if plan.levels[0] == plan.levels[1]:
        raise ToneError("the two input levels are equal, so no slope can be read")
    frequencies = plan.frequencies()
    found = {}
    tones, products, intercepts = [], [], []
    for index, (level, (time, values)) in enumerate(zip(plan.levels, records)):
        amplitudes = method(time, values, frequencies)
        tones.append(db(amplitudes[plan.first]))
        products.append(db(amplitudes[plan.im3_low]))
        intercepts.append(iip3(level, amplitudes[plan.first], amplitudes[plan.im3_low]))
        found[f"iip3_l{index}_dbm"] = intercepts[-1]
        found[f"tone_gain_l{index}_db"] = tones[-1] - db(plan.amplitude(level))
    span = plan.levels[1] - plan.levels[0]
    found["tone_slope"] = (tones[1] - tones[0]) / span
    found["im3_slope"] = (products[1] - products[0]) / span
    inside = (TONE_SLOPE[0] <= found["tone_slope"] <= TONE_SLOPE[1]
              and IM3_SLOPE[0] <= found["im3_slope"] <= IM3_SLOPE[1])
    found["iip3_dbm"] = min(intercepts) if inside else IIP3_FLOOR
    return found, inside


def read_one(path):
    try:
        vectors = spice.read_raw(path)
    except spice.SpiceError as error:
        raise ToneError(str(error)) from None
    if "time" not in vectors or "v(out)" not in vectors:
        raise ToneError(f"{path}: holds no time or v(out) vector")
    return vectors["time"], vectors["v(out)"]


def read(folder, count=2):
    return [read_one(Path(folder) / f"tone_{index}.raw") for index in range(count)]


def report(plan, folder):
    found, inside = figures(plan, read(folder))
    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    if not inside:
        lines.insert(0, f"* IM3 slope {found['im3_slope']:.3f} or tone slope {found['tone_slope']:.3f} lies outside "
                        f"{IM3_SLOPE} or {TONE_SLOPE}, so iip3_dbm is printed as {IIP3_FLOOR:g}")
    return "\n".join(lines) + "\n"
