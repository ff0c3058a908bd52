import argparse
import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class MixedError(ValueError):
    pass


def blocks(text, where):
    """Each subcircuit of a netlist as (name, ports, lines), and the lines outside any subcircuit."""
    found, outside, current = [], [], None
    for line in text.splitlines():
        opening = SUBCKT.match(line.strip())
        if opening:
            if current is not None:
                raise MixedError(f"{where}: .subckt {opening.group(1)} opens inside {current[0]}")
            current = (opening.group(1), opening.group(2).split(), [line])
            continue
        if current is None:
            if ENDS.match(line.strip()):
                raise MixedError(f"{where}: .ends without a .subckt")
            outside.append(line)
            continue
        current[2].append(line)
        if ENDS.match(line.strip()):
            found.append(current)
            current = None
    if current is not None:
        raise MixedError(f"{where}: .subckt {current[0]} has no .ends")
    return found, outside


def mix(schematic, extracted):
    """The schematic's netlist with the subcircuit of each drawn cell replaced by its extraction.

    extracted maps a cell's name to the text of its extracted netlist, which must hold that one subcircuit with
    the schematic's ports in the same order.
    """
    cells, outside = blocks(schematic, "schematic")
    names = [name for name, _ports, _lines in cells]
    replaced = {}
    for cell, text in extracted.items():
        if cell not in names:
            raise MixedError(f"the schematic has no subcircuit {cell}")
        found, _outside = blocks(text, f"extracted {cell}")
        if [name for name, _ports, _lines in found] != [cell]:
            raise MixedError(f"extracted {cell}: holds {[name for name, _ports, _lines in found]}, not {cell} alone")
        ports = next(ports for name, ports, _lines in cells if name == cell)
        if found[0][1] != ports:
            raise MixedError(f"extracted {cell}: ports {' '.join(found[0][1])}, the schematic's {' '.join(ports)}")
        replaced[cell] = found[0][2]
    lines = list(outside)
    for name, _ports, body in cells:
        lines += replaced.get(name, body)
    return "\n".join(lines) + "\n"


def configuration(source, schematic):
    """A characterisation configuration with source's limits and benches, whose lc_channel is the mixed netlist."""
    include = re.search(r'^include\s*=\s*"([^"]+)"', source, re.MULTILINE)
    start = source.find("[[bench]]")
    if include is None or start < 0:
        raise MixedError("the configuration has no include or no [[bench]]")
    return "\n".join([
        f'include = "{include.group(1)}"',
        'name = "mixed"',
        "",
        "[library]",
        'cells = ["lc_channel"]',
        'layout = ""',
        f'schematic = "{schematic}"',
        "",
        "[[cell]]",
        'name = "lc_sensor_sink"',
        'schematic = "netlists/lc_sensor_sink.spice"',
        "",
        source[start:]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.mixed")
    parser.add_argument("schematic", help="the channel's schematic netlist")
    parser.add_argument("output", help="the mixed netlist to write")
    parser.add_argument("extracted", nargs="+", help="extracted netlists, one cell each, as signoff extract writes")
    parser.add_argument("--config", nargs=2, metavar=("SOURCE", "OUT"),
                        help="also write OUT, a configuration with SOURCE's limits and benches on the mixed netlist")
    arguments = parser.parse_args(argv)
    try:
        texts = {}
        for path in arguments.extracted:
            try:
                texts[Path(path).stem] = Path(path).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise MixedError(f"{path}: cannot be read ({error})") from None
        try:
            schematic = Path(arguments.schematic).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MixedError(f"{arguments.schematic}: cannot be read ({error})") from None
        text = mix(schematic, texts)
        if arguments.config:
            try:
                source = Path(arguments.config[0]).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise MixedError(f"{arguments.config[0]}: cannot be read ({error})") from None
            settings = configuration(source, str(Path(arguments.output).with_name("{cell}.spice")))
    except MixedError as error:
        print(f"mixed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(f"* written by python -m launchcells.mixed: {arguments.schematic} with "
                                      f"{', '.join(sorted(texts))} extracted\n" + text)
    if arguments.config:
        Path(arguments.config[1]).write_text(f"# written by python -m launchcells.mixed from {arguments.config[0]}\n"
                                             + settings)
    return 0


if __name__ == "__main__":
    sys.exit(main())
