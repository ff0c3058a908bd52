import argparse
import re
import sys
from pathlib import Path


VOLTAGE = re.compile(r"^(\S+)\s*=\s*(\S+)$")


class NodesetError(ValueError):
    pass


def read_voltages(path):
    """Node voltages that ngspice's `print all` wrote, without devices' inner nodes and branch currents."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NodesetError(f"{path}: cannot be read ({error})") from None
    voltages = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        found = VOLTAGE.match(line.strip())
        if not found:
            raise NodesetError(f"{path}:{number}: not a voltage: {line.strip()}")
        name, text = found.groups()
        if "#" in name or name.startswith(("@", "i(")):
            continue
        try:
            value = float(text)
        except ValueError:
            raise NodesetError(f"{path}:{number}: {name} is not a number: {text}") from None
        if value != value or abs(value) > 100:
            raise NodesetError(f"{path}:{number}: {name} is {text}")
        voltages[name] = value
    if not voltages:
        raise NodesetError(f"{path}: no node voltage")
    return voltages


def kept(voltages, depth=3, varying=("sel",)):
    """The voltages of nodes at most depth names deep, counting the bench's own nets as one, less those that vary.

    signoff extract names each net of a drawn cell as its schematic does, so xdut.xopp.fb exists whether or not
    lc_opamp is replaced by its extraction, but the nets of a subcircuit inside a drawn cell take flat names there.
    Nets whose last name starts with one of varying change with the gain setting: held to one setting's levels,
    they stop the other settings' operating points from converging.
    """
    return {name: value for name, value in voltages.items()
            if len(name.split(".")) <= depth and not name.split(".")[-1].startswith(varying)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.nodeset")
    parser.add_argument("voltages", help="the operating point that `print all` wrote")
    parser.add_argument("output", help="the .nodeset file to write")
    arguments = parser.parse_args(argv)
    try:
        chosen = kept(read_voltages(arguments.voltages))
    except NodesetError as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    lines = [f"* written by python -m launchcells.nodeset from {arguments.voltages}: the nodes that the drawn "
             "stages' extractions keep"]
    lines += [f".nodeset v({name})={value:.6g}" for name, value in chosen.items()]
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
