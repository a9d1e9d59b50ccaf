import argparse
import os
import sys
from pathlib import Path

from . import cost, lookup, model, netlist, optimise, parasitics, pdk, sizing, spec, spice, tables, tone, tone_study
from .checks import montecarlo, ring, ringdraw

ROOT = Path.cwd()
SPEC_HELP = "specification file, specs/NAME.toml"


def _design(arguments):
    specification = spec.load(arguments.spec)
    sized = sizing.load(Path("designs", specification.name, "sizing.json"))
    if sized.design != specification.name:
        raise sizing.SizingError(f"sizing.json is for {sized.design}, not {specification.name}")
    return specification, sized


def command_check(arguments):
    specification, _ = _design(arguments)
    print(f"{arguments.spec}: {specification.name} reads cleanly")


def command_netlist(arguments):
    specification, sized = _design(arguments)
    for path in netlist.write(specification, sized, Path("build", specification.name)):
        print(f"wrote {path}")


def command_layout(arguments):
    specification, sized = _design(arguments)
    from .layout import amplifier

    path = Path("build", specification.name, "gds", f"{specification.cell}.gds")
    amplifier.write(specification, sized, path)
    print(f"wrote {path}")


def command_parasitics(arguments):
    specification = spec.load(arguments.spec)
    corner = specification.corner(arguments.corner)
    models = specification.bench_models(corner.name)
    build = Path("build", specification.name)
    rc = arguments.netlist or Path("build", "extracted", f"{specification.cell}.spice")
    nets = [net.strip() for net in arguments.nets.split(",") if net.strip()] if arguments.nets is not None else None
    if nets == []:
        raise parasitics.StudyError("--nets names no net")
    text = parasitics.study(specification, corner.name, models, build / f"{specification.cell}.spice", rc,
                            [build / "benches" / f"{bench}.sp" for bench in ("ac", "noise")],
                            build / "parasitics" / corner.name, nets, arguments.jobs)
    print(text, end="")


def command_tables(arguments):
    specification = spec.load(arguments.spec)
    for place in tables.build(specification, jobs=arguments.jobs, names=arguments.corner):
        print(f"wrote {place}")


def own_check(arguments, check, name):
    specification, sized = _design(arguments)
    folder = Path("build", specification.name, name)
    rows, text = check(specification, sized, tables.FOLDER, folder, arguments.jobs)
    print(text, end="")
    print(f"wrote {folder / 'report.md'}")
    return 0 if all(row.passed for row in rows) else 1


def command_table_check(arguments):
    from .checks import tables as table_check

    return own_check(arguments, table_check.check, "table-check")


def command_tables_benchmark(arguments):
    specification = spec.load(arguments.spec)
    found = tables.benchmark(specification.corner(arguments.corner), arguments.samples)
    print(f"{found['corner']}: {found['points']} bias points in one run took {1e3 * found['batch_s']:.3f} ms of CPU "
          f"a point, and {found['samples']} points with a model load each took {1e3 * found['single_s']:.0f} ms a "
          f"point, a ratio of {found['ratio']:.0f}")


def command_size(arguments):
    specification = spec.load(arguments.spec)
    corners = optimise.load_corners(specification, arguments.tables)
    evaluation = optimise.size(specification, corners, model.LAYOUT, arguments.jobs or os.cpu_count() or 1)
    folder = arguments.out or Path("designs", specification.name)
    for path in optimise.write(specification, evaluation, model.LAYOUT, corners, folder):
        print(f"wrote {path}")
    (row, corner), (_, share) = evaluation.smallest
    print(f"smallest margin: {row} at {corner}, {share:.2f} times its target")


def command_model_check(arguments):
    from .checks import model as model_check

    return own_check(arguments, model_check.check, "model-check")


def command_bench_check(arguments):
    from .checks import bench as bench_check

    specification = spec.load(arguments.spec)
    folder = Path("build", specification.name, "bench-check")
    rows, text = bench_check.check(specification, folder, arguments.jobs)
    print(text, end="")
    print(f"wrote {folder / 'report.md'}")
    return 0 if all(row.passed for row in rows) else 1


def command_tone_figures(arguments):
    specification = spec.load(arguments.spec)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise tone.ToneError("no run folder: give --folder or set SIGNOFF_DIR")
    plan = tone.Plan.of(specification)
    print(tone.report(plan, folder), end="")


def command_mc_report(arguments):
    specification = spec.load(arguments.spec)
    config = arguments.config or Path("signoff", f"{specification.name}.toml")
    folder = Path("build", specification.name, "mc")
    print(montecarlo.write(specification, arguments.values, config, folder, arguments.sim), end="")
    print(f"wrote {folder / 'report.md'}")


def command_tone_study(arguments):
    specification = spec.load(arguments.spec)
    folder = Path("build", specification.name, "tone-study")
    corners = arguments.corner or [corner.name for corner in specification.corners]
    if arguments.set == "reference":
        settings = tone_study.reference_settings([name for name in ("tt", "ss_hot") if name in corners] or corners)
    else:
        settings = tone_study.candidate_settings(corners)
    netlists = {"schematic": Path("build", specification.name, f"{specification.cell}.spice"),
                "rc": arguments.netlist or Path("build", "extracted", f"{specification.cell}.spice")}
    if arguments.analyse:
        tone_study.reanalyse(specification, settings, folder)
        failures = []
    else:
        _, failures = tone_study.study(specification, settings, netlists, folder, arguments.jobs)
    text = tone_study.table(tone_study.collect(folder))
    (folder / "table.md").write_text(text)
    print(text, end="")
    for failure in failures:
        print(f"did not finish: {failure}", file=sys.stderr)
    print(f"wrote {folder / 'table.md'}")
    return 1 if failures else 0


def command_bench_cost(arguments):
    specification = spec.load(arguments.spec)
    folder = Path("build", specification.name, "bench-cost", arguments.corner)
    cell = arguments.netlist or Path("build", "extracted", f"{specification.cell}.spice")
    found = cost.measure(specification, arguments.corner, cell, folder, arguments.jobs)
    text = cost.table(specification, arguments.corner, cell, found)
    (folder / "table.md").write_text(text)
    print(text, end="")
    print(f"wrote {folder / 'table.md'}")


def command_check_ring(arguments):
    found = ring.check(arguments.gds)
    for line in found.lines():
        print(line)
    return 0 if found.passed else 1


def command_ring_draw(arguments):
    results = ringdraw.score(arguments.gds, arguments.seed, arguments.count)
    text = ringdraw.report(arguments.gds, arguments.seed, results)
    folder = arguments.gds.parent.parent / "ring-draw"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"seed_{arguments.seed}.md").write_text(text)
    print(text, end="")
    print(f"wrote {folder / f'seed_{arguments.seed}.md'}")


COMMANDS = {"check": command_check, "netlist": command_netlist, "layout": command_layout,
            "parasitics": command_parasitics, "tables": command_tables, "table-check": command_table_check,
            "tables-benchmark": command_tables_benchmark, "size": command_size, "model-check": command_model_check,
            "tone-figures": command_tone_figures, "tone-study": command_tone_study, "bench-cost": command_bench_cost,
            "mc-report": command_mc_report, "bench-check": command_bench_check,
            "check-ring": command_check_ring, "ring-draw": command_ring_draw}


# LEF
def command_lef(arguments):
    from .views import lef

    specification = spec.load(arguments.spec)
    build = Path("build", specification.name)
    try:
        path = lef.write(specification, build / "gds" / f"{specification.cell}.gds", build / "lef")
    except lef.LefError as error:
        print(f"broadstep: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")


COMMANDS["lef"] = command_lef


# VERILOG-A
def _run(arguments, specification):
    return arguments.run or Path("build", "signoff", specification.name)


def command_veriloga(arguments):
    from .views import veriloga

    specification = spec.load(arguments.spec)
    for path in veriloga.write(specification, _run(arguments, specification),
                               Path("build", specification.name, "veriloga")):
        print(f"wrote {path}")


def command_va_check(arguments):
    from .checks import veriloga as va_check

    specification = spec.load(arguments.spec)
    folder = Path("build", specification.name, "veriloga")
    if arguments.model:
        folder = folder / "given"
    rows, text = va_check.check(specification, _run(arguments, specification), folder, arguments.jobs, arguments.model)
    print(text, end="")
    print(f"wrote {folder / 'check.md'}")
    return 0 if all(row.passed for row in rows) else 1


def veriloga_parsers(commands):
    for name, about in (("veriloga", "Verilog-A model of the figures of a sign-off run, compiled with OpenVAF"),
                        ("va-check", "the compiled Verilog-A model against the transistor figures of its run at tt")):
        parsed = commands.add_parser(name, help=about)
        parsed.add_argument("spec", help=SPEC_HELP)
        parsed.add_argument("--run", type=Path, help="sign-off run folder, build/signoff/NAME by default")
        if name == "va-check":
            parsed.add_argument("--jobs", type=int, help="parallel ngspice runs, three by default")
            parsed.add_argument("--model", type=Path, help="check this Verilog-A file, such as the committed one, "
                                                           "instead of the one broadstep veriloga built")


COMMANDS.update({"veriloga": command_veriloga, "va-check": command_va_check})


# SYMBOL
def command_symbol(arguments):
    from .views import symbol

    specification = spec.load(arguments.spec)
    print(f"wrote {symbol.write(specification, Path('build', specification.name, 'symbol'))}")


def symbol_parser(commands):
    drawn = commands.add_parser("symbol", help="xschem symbol of the cell, with its ports in the subcircuit's order")
    drawn.add_argument("spec", help=SPEC_HELP)


COMMANDS["symbol"] = command_symbol


# DATASHEET
def command_sweep(arguments):
    from .views import sweep

    specification = spec.load(arguments.spec)
    cell = arguments.netlist or Path("build", "extracted", f"{specification.cell}.spice")
    folder = Path("build", specification.name, "sweep")
    found = sweep.run(specification, cell, folder, arguments.corner or sweep.CORNERS, arguments.jobs)
    print(f"{len(found['cpu_s'])} ngspice runs on {cell}, {found['jobs']} at a time, took {found['wall_s']:.1f} s "
          f"of wall time and {sum(found['cpu_s'].values()):.1f} s of CPU")
    for corner in found["corners"]:
        print(f"wrote {folder / f'{corner}.csv'}")


def command_datasheet(arguments):
    from .views import datasheet

    specification, sized = _design(arguments)
    build = Path("build", specification.name)
    try:
        paths = datasheet.write(specification, sized, arguments.spec, _run(arguments, specification),
                                arguments.sweep or build / "sweep", build / "gds" / f"{specification.cell}.gds",
                                arguments.out or Path("views", specification.name), datasheet.commit())
    except datasheet.DatasheetError as error:
        print(f"broadstep: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")


def datasheet_parsers(commands):
    swept = commands.add_parser("sweep", help="gain, Cin and noise of the RC netlist over frequency at three corners")
    swept.add_argument("spec", help="specification file, such as specs/NAME.toml")
    swept.add_argument("--netlist", type=Path, help="RC netlist, build/extracted/CELL.spice by default")
    swept.add_argument("--corner", action="append", help="this corner only, may be given again")
    swept.add_argument("--jobs", type=int, help="parallel ngspice runs, one a run up to the number of cores by default")
    sheet = commands.add_parser("datasheet", help="views/NAME/datasheet.md and its plots from a sign-off run and the sweep")
    sheet.add_argument("spec", help="specification file, such as specs/NAME.toml")
    sheet.add_argument("--run", type=Path, help="sign-off run folder, build/signoff/NAME by default")
    sheet.add_argument("--sweep", type=Path, help="sweep folder, build/NAME/sweep by default")
    sheet.add_argument("--out", type=Path, help="folder for the datasheet, views/NAME by default")


COMMANDS.update({"sweep": command_sweep, "datasheet": command_datasheet})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="broadstep")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("check", "netlist", "layout"):
        commands.add_parser(name).add_argument("spec", help=SPEC_HELP)
    study = commands.add_parser("parasitics", help="noise, gain and current lost to the wire resistance of each net")
    study.add_argument("spec", help=SPEC_HELP)
    study.add_argument("--corner", default="tt")
    study.add_argument("--netlist", type=Path, help="RC netlist, build/extracted/CELL.spice by default")
    study.add_argument("--nets", help="comma-separated nets, every net with wire resistors by default")
    study.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    table = commands.add_parser("tables", help="gm/ID, gain and capacitance tables at every corner")
    table.add_argument("spec", help="specification file whose corners are swept")
    table.add_argument("--corner", action="append", help="build this corner only, may be given again")
    table.add_argument("--jobs", type=int, help="parallel ngspice runs, one a corner by default")
    checked = commands.add_parser("table-check", help="tables against a separate ngspice run at the unit's bias")
    checked.add_argument("spec", help=SPEC_HELP)
    checked.add_argument("--jobs", type=int, help="parallel ngspice runs, one a corner by default")
    timed = commands.add_parser("tables-benchmark", help="CPU time of one model load a corner against one a point")
    timed.add_argument("spec", help=SPEC_HELP)
    timed.add_argument("--corner", default="tt")
    timed.add_argument("--samples", type=int, default=20, help="bias points run one by one")
    sized = commands.add_parser("size", help="size the block against every row at every corner")
    sized.add_argument("spec", help=SPEC_HELP)
    sized.add_argument("--out", type=Path, help="folder for sizing.json and sizing.md, designs/NAME by default")
    sized.add_argument("--tables", type=Path, default=tables.FOLDER, help="device tables, build/tables by default")
    sized.add_argument("--jobs", type=int, help="processes that score candidates, the number of cores by default")
    checked = commands.add_parser("model-check", help="design equations against ngspice at tt and ss_hot")
    checked.add_argument("spec", help=SPEC_HELP)
    checked.add_argument("--jobs", type=int, help="parallel ngspice runs, one a corner by default")
    benched = commands.add_parser("bench-check", help="the testbenches on stand-ins of known answer at tt")
    benched.add_argument("spec", help=SPEC_HELP)
    benched.add_argument("--jobs", type=int, help="parallel ngspice runs, two by default")
    figured = commands.add_parser("tone-figures", help="IIP3 and slopes from the records of a tone testbench run")
    figured.add_argument("spec", help=SPEC_HELP)
    figured.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    spread = commands.add_parser("mc-report", help="spread of the gain steps over the mismatch samples of a sim")
    spread.add_argument("spec", help=SPEC_HELP)
    spread.add_argument("--values", type=Path, required=True, help="spec/values.csv of a signoff sim run")
    spread.add_argument("--config", type=Path, help="signoff configuration, signoff/NAME.toml by default")
    spread.add_argument("--sim", help="the signoff sim command that wrote the values, for the report")
    studied = commands.add_parser("tone-study", help="IIP3 of the tone testbench at fine and candidate time steps")
    studied.add_argument("spec", help=SPEC_HELP)
    studied.add_argument("--set", choices=("reference", "candidates"), required=True)
    studied.add_argument("--corner", action="append", help="this corner only, may be given again")
    studied.add_argument("--netlist", type=Path, help="RC netlist, build/extracted/CELL.spice by default")
    studied.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    studied.add_argument("--analyse", action="store_true", help="analyse the records of finished runs again")
    costed = commands.add_parser("bench-cost", help="CPU time of one run of every testbench on the RC netlist")
    costed.add_argument("spec", help=SPEC_HELP)
    costed.add_argument("--corner", default="tt")
    costed.add_argument("--netlist", type=Path, help="RC netlist, build/extracted/CELL.spice by default")
    costed.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs, one by default so none shares a core")
    ringed = commands.add_parser("check-ring", help="the p+ tap guard ring of a layout: closed, enclosing, contacted, on vss")
    ringed.add_argument("gds", type=Path, help="layout, such as build/NAME/gds/CELL.gds")
    drawn = commands.add_parser("ring-draw", help="score of the guard-ring check on random cuts, narrowings and shifts")
    drawn.add_argument("gds", type=Path, help="layout, such as build/NAME/gds/CELL.gds")
    drawn.add_argument("--seed", type=int, required=True)
    drawn.add_argument("--count", type=int, required=True, help="number of mutants")
    abstract = commands.add_parser("lef", help="LEF abstract of the built layout, written by Magic")
    abstract.add_argument("spec", help=SPEC_HELP)
    veriloga_parsers(commands)
    symbol_parser(commands)
    datasheet_parsers(commands)
    arguments = parser.parse_args(argv)
    try:
        status = COMMANDS[arguments.command](arguments)
    except (spec.SpecError, sizing.SizingError, pdk.KitError, parasitics.StudyError, spice.SpiceError,
            lookup.TableError, model.ModelError, optimise.SizingFailed, tone.ToneError,
            tone_study.StudyError, montecarlo.MonteCarloError, cost.CostError, ring.RingError) as error:
        print(f"broadstep: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
