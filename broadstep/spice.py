import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# ng_nomodcheck keeps BSIM4's parameter warnings out of the log. At ff_cold they came several times a run, and the
# line that ngspice was printing just then lost its end (a noise figure of 6.93e-24 read as 6.93).
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\nset ng_nomodcheck\n"
FIGURE = re.compile(r"\s*(\w+) = (\S+)\s*")
ERROR = re.compile(r"^\s*(error|fatal)\b|unknown subckt|could not find|unable to find|no such file|singular matrix|"
                   r"timestep too small|aborted|is not a valid", re.IGNORECASE)


class SpiceError(Exception):
    pass


def deck(title, models, cell, bench):
    """A testbench behind the lines that signoff puts ahead of it: the models, KLU and the cell's netlist."""
    body = bench.split("\n", 1)[1] if "\n" in bench else ""
    header = [f"* {title}", *models, ".option seed=1 klu", f".include {cell}"]
    return "\n".join(header) + "\n" + body


def prepare(folder, deck):
    """Empty run folder holding the deck as run.sp and a one-thread .spiceinit."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    return folder


def run(folder):
    """Run run.sp in its folder, keep the log as run.log and return it."""
    return timed(folder)[0]


def timed(folder):
    """run(), and the CPU seconds that ngspice took."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    # The two streams go to files of their own and are joined after the run. One shared file lets a line of stderr
    # land inside a printed figure and cut its exponent off.
    with open(folder / "run.out", "w") as output, open(folder / "run.err", "w") as errors_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=errors_file,
                                   text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = "".join((folder / name).read_text(errors="replace") for name in ("run.out", "run.err"))
    (folder / "run.log").write_text(log)
    for name in ("run.out", "run.err"):
        (folder / name).unlink()
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if process.returncode:
        raise SpiceError(f"{folder / 'run.log'}: ngspice ended with status {process.returncode}"
                         + (f" ({errors[0]})" if errors else ""))
    if errors:
        raise SpiceError(f"{folder / 'run.log'}: ngspice reports {errors[0]!r}")
    return log, usage.ru_utime + usage.ru_stime


def each(work, items, jobs, errors):
    """work(item) for every item, `jobs` at a time, in order. After an error of the given kinds no new item starts."""
    failed = threading.Event()

    def guarded(item):
        if failed.is_set():
            return None
        try:
            return work(item)
        except errors:
            failed.set()
            raise

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(guarded, items))


def figures(log, wanted, where):
    """Figures printed as 'name = value', each once and finite."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SpiceError(f"{where}: ngspice reports {errors[0]!r}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        if match[1] in found:
            raise SpiceError(f"{where}: {match[1]} is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            found[match[1]] = math.nan
    for name in wanted:
        if name not in found:
            raise SpiceError(f"{where}: the bench printed no {name}")
        if not math.isfinite(found[name]):
            raise SpiceError(f"{where}: {name} is not a finite number")
    return found


# RAW FILES
def read_raw(path):
    """Vectors of a binary ngspice raw file with real data, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: no such raw file") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise SpiceError(f"{path}: unreadable variable line {line!r}")
            name = words[1]
            # ngspice writes a device's current or voltage parameter as i(@...) or v(@...)
            if name[:3] in ("i(@", "v(@") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header gives no variable or point count") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: holds {fields.get('Flags')!r} data, only real data is read")
    if len(names) != count:
        raise SpiceError(f"{path}: lists {len(names)} variables, the header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: holds {len(body)} bytes of data, {count} variables at {points} points need "
                         f"{8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
