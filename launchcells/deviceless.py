import argparse
import sys
import tempfile
from pathlib import Path

from .magic import LayoutError, run_magic

# Magic names the substrate VSUBS where nothing labelled taps it
IMPLICIT_SUBSTRATE = "VSUBS"


def extract(gds, cell):
    """The lines of the .ext file that Magic extracts from cell in gds."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise LayoutError(f"there is no GDS file {gds}")
    script = (f"gds read {gds}\nload {cell}\nselect top cell\nextract do local\n"
              "extract no all\nextract all\nquit -noprompt\n")
    with tempfile.TemporaryDirectory() as folder:
        result = run_magic(script, folder, Path(folder, "magic.log"))
        ext = Path(folder, f"{cell}.ext")
        if result.returncode or not ext.is_file():
            raise LayoutError(f"Magic extracted nothing of {cell} from {gds}")
        return ext.read_text().splitlines()


def problems(lines, ports):
    """What keeps an extracted cell from being only the nets of ports, with no device."""
    found, nets, kept = [], set(), []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] in ("device", "fet"):
            found.append(f"a device: {' '.join(words[:3])}")
        elif words[0] == "use":
            found.append(f"a subcell: {words[1]}")
        elif words[0] == "port":
            kept.append(words[1].strip('"'))
        elif words[0] in ("node", "substrate"):
            nets.add(words[1].strip('"'))
    nets.discard(IMPLICIT_SUBSTRATE)
    if sorted(kept) != sorted(ports):
        found.append(f"ports {', '.join(sorted(kept)) or 'none'}, where {', '.join(sorted(ports))} are wanted")
    for net in sorted(nets - set(ports)):
        found.append(f"a net that is no port: {net}")
    if not lines or not any(line.startswith("tech ") for line in lines):
        found.append("the extracted file is empty or unreadable")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.deviceless",
                                     description="A cell without devices must extract to its ports' nets alone.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("ports", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        found = problems(extract(arguments.gds, arguments.cell), arguments.ports)
    except LayoutError as error:
        found = [str(error)]
    for problem in found:
        print(f"{arguments.cell}: {problem}")
    if found:
        return 1
    print(f"{arguments.cell}: the nets {', '.join(arguments.ports)} and no device")
    return 0


if __name__ == "__main__":
    sys.exit(main())
