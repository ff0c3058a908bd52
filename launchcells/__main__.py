import argparse
import sys
from pathlib import Path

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
    wires = steps.add_parser("wires", help="write the wires that a cell's layout records for the metal width check")
    wires.add_argument("cell")
    wires.add_argument("file")
    wires.add_argument("--cache", default="build/devices")
    arguments = parser.parse_args(argv)
    try:
        name = known(arguments.cell)
        if arguments.step == "tcl":
            if name in SCHEMATICS:
                raise LayoutError(f"{name} has a schematic only and no layout yet")
            CELLS[name].build(name, DeviceCache(arguments.cache)).write(arguments.script, arguments.gds)
        elif arguments.step == "wires":
            write_wires(name, arguments.file, arguments.cache)
        else:
            schematic_of(name).write(arguments.spice, "python -m launchcells netlist")
    except LayoutError as error:
        print(f"launchcells: {error}", file=sys.stderr)
        return 1
    return 0


def write_wires(name, path, cache):
    if name in SCHEMATICS:
        raise LayoutError(f"{name} has a schematic only and no layout yet")
    layout = CELLS[name].layout
    generator = getattr(layout, "func", layout)
    cell = CELLS[name].build(name, DeviceCache(cache))
    if not cell.wires:
        raise LayoutError(f"{name}: {generator.__module__}.{generator.__qualname__} records no wires")
    lines = [f"# {name}: wires recorded by {generator.__module__}.{generator.__qualname__}"]
    lines += [f"{kind} {net} {layer} {size} {float(share)!r} {' '.join(devices)}"
              for kind, net, layer, size, devices, share in cell.wires]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
