import json
import shutil
import threading
from dataclasses import asdict, dataclass
from pathlib import Path

from . import netlist, spice, tone

GRID_PERIODS = 13  # beat periods in 5 us, a whole period of every tone on the 200 kHz grid


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    netlist: str  # schematic or rc
    corner: str
    step: float  # s, the largest time step
    method: str  # trap or gear
    tolerance: str  # default or tight
    periods: int  # beat periods in the record
    analysis: str  # fit or dft

    @property
    def label(self):
        return (f"{self.netlist}-{self.corner}-{round(self.step * 1e12)}ps-{self.method}-{self.tolerance}"
                f"-{self.periods}p-{self.analysis}")

    def options(self):
        if self.tolerance not in tone.TOLERANCES:
            raise StudyError(f"tolerance {self.tolerance!r} is none of {', '.join(tone.TOLERANCES)}")
        return " ".join(filter(None, [f"method={self.method}", tone.TOLERANCES[self.tolerance]]))


# SETS
def reference_settings(corners=("tt", "ss_hot")):
    """The fine references: a 5 us record with the DFT on the schematic, and a 20 ps step on the RC netlist."""
    found = []
    for corner in corners:
        for tolerance in ("default", "tight"):
            found.append(Setting("schematic", corner, 10e-12, "trap", tolerance, GRID_PERIODS, "dft"))
            found.append(Setting("rc", corner, 20e-12, "trap", tolerance, 1, "fit"))
    return found


def candidate_settings(corners, steps=(200e-12, 150e-12, 100e-12, 50e-12), tolerances=("default", "converged")):
    """Candidate testbench settings on the RC netlist at every corner."""
    return [Setting("rc", corner, step, "trap", tolerance, 1, "fit")
            for corner in corners for step in steps for tolerance in tolerances]


# RUNS
def deck(spec, setting, level, models, cell):
    tone_setting = {**netlist.TONE, "step": setting.step, "periods": setting.periods, "options": setting.options()}
    return spice.deck(f"{spec.cell} tone study, {setting.label}, level {level}", models, cell,
                      netlist.bench("tone", spec, tone=tone_setting, levels=[level]))


def prepare(spec, setting, netlists, folder):
    """Run folders of both levels of one setting."""
    models = spec.bench_models(setting.corner)
    cell = Path(netlists[setting.netlist]).resolve()
    if not cell.is_file():
        raise StudyError(f"{cell}: no such netlist")
    folder = Path(folder) / setting.label
    if folder.exists():
        shutil.rmtree(folder)
    return [spice.prepare(folder / f"level{level}", deck(spec, setting, level, models, cell))
            for level in range(len(spec.tone_levels))]


def analyse(spec, setting, places, usage):
    records = [tone.read_one(place / f"tone_{level}.raw") for level, place in enumerate(places)]
    plan = tone.Plan.of(spec)
    method = tone.project if setting.analysis == "dft" else tone.fit
    found, inside = tone.figures(plan, records, method)
    result = {**asdict(setting), "label": setting.label, "record_ns": 1e9 * setting.periods * plan.beat,
              "figures": found, "inside": inside, "cpu_s": usage}
    (places[0].parent / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def settle(spec, setting, places, usage):
    """The result of one setting once both its runs have ended, written to result.json, or its failure."""
    errors = [seconds for seconds in usage if isinstance(seconds, Exception)]
    if not errors:
        try:
            return analyse(spec, setting, places, usage), None
        except tone.ToneError as error:
            errors = [error]
    failed = {**asdict(setting), "label": setting.label, "failed": str(errors[0])}
    (places[0].parent / "result.json").write_text(json.dumps(failed, indent=1) + "\n")
    return None, f"{setting.label}: {errors[0]}"


def study(spec, settings, netlists, folder, jobs):
    """Every level of every setting, `jobs` ngspice runs at a time. Each setting's result is written as soon as its
    runs end, so a long study can be read while it goes on. A failed run is reported and the rest go on."""
    prepared = {setting: prepare(spec, setting, netlists, folder) for setting in settings}
    usage = {}
    lock = threading.Lock()
    results, failures = [], []

    def attempt(item):
        setting, place = item
        try:
            seconds = spice.timed(place)[1]
        except spice.SpiceError as error:
            seconds = error
        with lock:
            usage[place] = seconds
            if not all(other in usage for other in prepared[setting]):
                return
            result, failure = settle(spec, setting, prepared[setting], [usage[other] for other in prepared[setting]])
            if result:
                results.append(result)
            else:
                failures.append(failure)

    spice.each(attempt, [(setting, place) for setting, listed in prepared.items() for place in listed], jobs, ())
    labels = [setting.label for setting in prepared]
    results.sort(key=lambda result: labels.index(result["label"]))
    return results, failures


def reanalyse(spec, settings, folder):
    """Figures of finished settings again from their records, keeping the CPU time of their runs."""
    results = []
    for setting in settings:
        place = Path(folder) / setting.label
        try:
            earlier = json.loads((place / "result.json").read_text())
        except (FileNotFoundError, json.JSONDecodeError, UnicodeDecodeError):
            raise StudyError(f"{place}: holds no readable result to analyse again") from None
        if "cpu_s" not in earlier:
            raise StudyError(f"{place}: did not finish, so there is nothing to analyse again")
        places = [place / f"level{level}" for level in range(len(spec.tone_levels))]
        results.append(analyse(spec, setting, places, earlier["cpu_s"]))
    return results


# TABLE
def table(results):
    lines = ["| netlist | corner | step (ps) | method | tolerances | record (ns) | analysis | IIP3 (dBm) | "
             "IIP3 at each level (dBm) | IM3 slope | tone gain (dB) | CPU (s) |", "|" + "---|" * 12]
    for result in results:
        if "failed" in result:
            lines.append(f"| {result['netlist']} | {result['corner']} | {round(result['step'] * 1e12)} | "
                         f"{result['method']} | {result['tolerance']} | | {result['analysis']} | did not finish: "
                         f"{result['failed'][-80:]} | | | | |")
            continue
        figures = result["figures"]
        lines.append(
            f"| {result['netlist']} | {result['corner']} | {round(result['step'] * 1e12)} | {result['method']} | "
            f"{result['tolerance']} | {result['record_ns']:.1f} | {result['analysis']} | {figures['iip3_dbm']:.2f} | "
            f"{figures['iip3_l0_dbm']:.2f}, {figures['iip3_l1_dbm']:.2f} | {figures['im3_slope']:.3f} | "
            f"{figures['tone_gain_l0_db']:.2f} | {sum(result['cpu_s']):.0f} |")
    return "\n".join(lines) + "\n"


FIELDS = {"netlist", "corner", "step", "method", "tolerance", "periods", "analysis", "label"}
FINISHED = {"record_ns", "figures", "inside", "cpu_s"}
FIGURES = {"iip3_dbm", "iip3_l0_dbm", "iip3_l1_dbm", "im3_slope", "tone_gain_l0_db"}


def collect(folder):
    results = []
    for path in sorted(Path(folder).glob("*/result.json")):
        try:
            result = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise StudyError(f"{path}: not readable ({error})") from None
        missing = None
        if not isinstance(result, dict):
            missing = "every field"
        else:
            wanted = FIELDS | ({"failed"} if "failed" in result else FINISHED)
            absent = sorted(wanted - set(result))
            if not absent and "failed" not in result:
                absent = sorted(FIGURES - set(result["figures"]) if isinstance(result["figures"], dict) else FIGURES)
            missing = ", ".join(absent) or None
        if missing:
            raise StudyError(f"{path}: not readable (no {missing})")
        results.append(result)
    if not results:
        raise StudyError(f"{folder}: holds no study result")
    return results
