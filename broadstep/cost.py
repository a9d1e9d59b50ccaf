from pathlib import Path

from . import netlist, spice

SAMPLED = ("ac",)  # the testbenches that the mismatch rows read, so sign-off runs them on every sample too


class CostError(Exception):
    pass


def measure(spec, corner_name, cell, folder, jobs):
    """CPU seconds of one run of every testbench on one netlist at one corner, one thread each."""
    models = spec.bench_models(corner_name)
    cell = Path(cell).resolve()
    if not cell.is_file():
        raise CostError(f"{cell}: no such netlist (signoff extract writes it)")
    places = [spice.prepare(Path(folder) / bench,
                            spice.deck(f"{spec.cell} {bench} testbench at {corner_name}", models, cell,
                                       netlist.bench(bench, spec)))
              for bench in netlist.BENCHES]
    usage = spice.each(spice.timed, places, jobs, spice.SpiceError)
    return {bench: seconds for bench, (_, seconds) in zip(netlist.BENCHES, usage)}


def table(spec, corner_name, cell, found):
    runs = {bench: len(spec.corners) + (spec.samples if bench in SAMPLED else 0) for bench in found}
    lines = [f"CPU time of one run of each testbench on {cell} at {corner_name}, one thread a run.", "",
             "| testbench | CPU a run (s) | runs in sign-off | CPU in sign-off (s) |", "|---|---|---|---|"]
    for bench, seconds in found.items():
        lines.append(f"| {bench} | {seconds:.1f} | {runs[bench]} | {seconds * runs[bench]:.0f} |")
    total = sum(seconds * runs[bench] for bench, seconds in found.items())
    lines.append(f"| all | | {sum(runs.values())} | {total:.0f} |")
    return "\n".join(lines) + "\n"
