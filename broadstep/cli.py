import argparse
import os
import sys
from pathlib import Path

from . import netlist, parasitics, pdk, sizing, spec

ROOT = Path.cwd()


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
    corners = {corner.name: corner for corner in specification.corners}
    if arguments.corner not in corners:
        raise spec.SpecError(f"{arguments.spec}: no corner named {arguments.corner!r}, "
                             f"the corners are {', '.join(corners)}")
    corner = corners[arguments.corner]
    models = pdk.corner_models(corner.process, corner.res, corner.cap, corner.temp,
                               {"vdd": corner.vdd, "cload": specification.cload})
    build = Path("build", specification.name)
    rc = arguments.netlist or Path("build", "extracted", f"{specification.cell}.spice")
    nets = [net.strip() for net in arguments.nets.split(",") if net.strip()] if arguments.nets is not None else None
    if nets == []:
        raise parasitics.StudyError("--nets names no net")
    text = parasitics.study(specification, corner.name, models, build / f"{specification.cell}.spice", rc,
                            build / "benches" / "ac.sp", build / "parasitics" / corner.name, nets, arguments.jobs)
    print(text, end="")


COMMANDS = {"check": command_check, "netlist": command_netlist, "layout": command_layout,
            "parasitics": command_parasitics}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="broadstep")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("check", "netlist", "layout"):
        commands.add_parser(name).add_argument("spec", help="specification file, such as specs/tvws-rf-amp.toml")
    study = commands.add_parser("parasitics", help="noise, gain and current lost to the wire resistance of each net")
    study.add_argument("spec", help="specification file, such as specs/tvws-rf-amp.toml")
    study.add_argument("--corner", default="tt")
    study.add_argument("--netlist", type=Path, help="RC netlist, build/extracted/CELL.spice by default")
    study.add_argument("--nets", help="comma-separated nets, every net with wire resistors by default")
    study.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    arguments = parser.parse_args(argv)
    try:
        COMMANDS[arguments.command](arguments)
    except (spec.SpecError, sizing.SizingError, pdk.KitError, parasitics.StudyError) as error:
        print(f"broadstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
