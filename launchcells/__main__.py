import argparse
import sys

from .cells import CELLS, SCHEMATICS, known, netlist as schematic_of
from .magic import DeviceCache, LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells")
    steps = parser.add_subparsers(dest="step", required=True)
    tcl = steps.add_parser("tcl", help="write a cell's Magic script")
    tcl.add_argument("cell")
    tcl.add_argument("script")
    tcl.add_argument("gds")
    tcl.add_argument("--cache", default="build/devices")
    netlist = steps.add_parser("netlist", help="write a cell's SPICE subcircuit")
    netlist.add_argument("cell")
    netlist.add_argument("spice")
    arguments = parser.parse_args(argv)
    try:
        name = known(arguments.cell)
        if arguments.step == "tcl":
            if name in SCHEMATICS:
                raise LayoutError(f"{name} has a schematic only and no layout yet")
            CELLS[name].build(name, DeviceCache(arguments.cache)).write(arguments.script, arguments.gds)
        else:
            schematic_of(name).write(arguments.spice, "python -m launchcells netlist")
    except LayoutError as error:
        print(f"launchcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
