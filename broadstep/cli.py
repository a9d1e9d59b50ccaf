import argparse
import sys
from pathlib import Path

from . import netlist, pdk, sizing, spec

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


COMMANDS = {"check": command_check, "netlist": command_netlist, "layout": command_layout}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="broadstep")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("spec", help="specification file, such as specs/tvws-rf-amp.toml")
    arguments = parser.parse_args(argv)
    try:
        COMMANDS[arguments.command](arguments)
    except (spec.SpecError, sizing.SizingError, pdk.KitError) as error:
        print(f"broadstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
