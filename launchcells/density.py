import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# SkyWater SKY130 device details, P+ poly precision resistors: currents up to 500 uA per um of width,
# with at most 100 uA per um preferred; the preferred figure is held.
LIMIT = 100.0

GENERIC = "sky130_fd_pr__res_high_po"
FIXED_WIDTHS = {
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}
FAMILY = "res_high_po"
KIT_PREFIX = "sky130_"

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WORD = re.compile(r"[^\s=]+=(?:\{[^}]*\}|'[^']*'|\S*)|\S+")
INLINE_COMMENT = re.compile(r"\s\$|;")

# 573 uA in a 5.73 um segment is exactly the limit, but the division may land a hair above it
ROUNDING = 1e-9

HELP = f"""\
Checks that no res_high_po segment of NETLIST carries more than {LIMIT:g} uA per um of its width.

NETLIST is one SPICE file; .include and .lib are not followed. Every X line that names
{GENERIC}_0p35, _0p69, _1p41, _2p85 or _5p73, or {GENERIC} with W= in um,
is a segment. Names are read without case. A segment's path is the lower-case names of the
instances down to it, joined by dots: XrS1 inside a subcircuit placed as Xdut is xdut.xrs1. Paths
start at the file's top level; a file that holds only subcircuit definitions is read from inside
the one subcircuit that no other places, so the segment XrS1 of such a cell is xrs1. A title
line is read like any other line.

A segment with mult=m is m segments in parallel, each carrying 1/m of the current given for it.
m= is not read on a segment nor on any instance above one, and is refused.

CURRENTS holds one line per reading of a segment:

    PATH CURRENT

PATH as above, CURRENT in amperes as a plain decimal number with an optional exponent (5.731e-4,
no unit suffix). Blank lines and lines starting with # are skipped. A segment may have several
lines, one per time point or corner; the largest absolute value is taken. Every segment needs at
least one line and every line must name a segment.

Each segment over the limit is printed, then the worst density. The exit status is 1 when a
segment is over the limit or an input is wrong, and 0 otherwise."""


class DensityError(Exception):
    """One or more problems with the inputs; each argument is one problem."""


# an element's path is its own name until expand() puts the instances above it in front
@dataclass
class Segment:
    path: str
    model: str
    width: float
    parallel: int
    where: str


@dataclass
class Instance:
    path: str
    model: str
    multiplier: str
    where: str


@dataclass
class Reading:
    segment: Segment
    current: float

    @property
    def share(self):
        """The current of one of the segment's parallel segments, in amperes."""
        return self.current / self.segment.parallel

    @property
    def density(self):
        return self.share * 1e6 / self.segment.width

    def over(self):
        return self.density > LIMIT * (1 + ROUNDING)

    def describe(self):
        segment = self.segment
        if segment.parallel == 1:
            current = f"{micro(self.current)} uA"
        else:
            current = (f"{micro(self.current)} uA shared by {segment.parallel} parallel segments (mult), "
                       f"{micro(self.share)} uA each")
        return f"{self.density:.5g} uA/um in {segment.path}, {segment.model} {segment.width:g} um wide, {current}"


def micro(current):
    return f"{current * 1e6:.5g}"


def read_text(path, role):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise DensityError(f"cannot read the {role} {path}: {reason}") from None


def plain_number(text):
    return float(text) if NUMBER.fullmatch(text) else None


# netlist

def logical_lines(path):
    """Element and dot lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(read_text(path, "netlist").splitlines(), 1):
        text = INLINE_COMMENT.split(raw, 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise DensityError(f"{path}:{number}: a continuation line with no line to continue")
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([number, text])
    return joined


def element(words, where):
    """A segment or an instance, from the words of an X line."""
    name = words[0].lower()
    params = [word for word in words if "=" in word]
    positional = words[:len(words) - len(params)]
    if any("=" in word for word in positional) or len(positional) < 2:
        raise DensityError(f"{where}: the X line does not read as nets, a model and parameters")
    values = {}
    for word in params:
        key, value = word.split("=", 1)
        if not value:
            raise DensityError(f"{where}: the parameter {key} has no value")
        values[key.lower()] = value
    model = positional[-1].lower()

    if model != GENERIC and model not in FIXED_WIDTHS:
        if any(FAMILY in word.lower() for word in words):
            raise DensityError(f"{where}: the line names a {FAMILY} model but does not read as a segment of one")
        return Instance(name, model, values.get("m", "1"), where)

    if len(positional) != 5:
        raise DensityError(f"{where}: a {FAMILY} segment needs two terminals and a body, "
                           f"{len(positional) - 2} nets are given")
    if "m" in values:
        raise DensityError(f"{where}: m= on a segment is not read; the kit's resistors take mult=")
    parallel = plain_number(values.get("mult", "1"))
    if parallel is None or parallel < 1 or parallel != int(parallel):
        raise DensityError(f"{where}: mult={values['mult']} is not a whole number of parallel segments")

    width = FIXED_WIDTHS.get(model)
    given = values.get("w")
    if given is not None:
        number = plain_number(given)
        if number is None or number <= 0:
            raise DensityError(f"{where}: W={given} is not a plain positive number of um")
        if width is not None and not math.isclose(number, width):
            raise DensityError(f"{where}: W={given} contradicts the {width:g} um of {model}")
        width = number
    if width is None:
        raise DensityError(f"{where}: {model} needs its width as W=")
    return Segment(name, model, width, int(parallel), where)


def read_cells(path):
    """The top-level elements and the elements of each subcircuit defined in the file."""
    top, cells = [], {}
    inside, control = None, False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = WORD.findall(re.sub(r"\s*=\s*", "=", text))
        keyword = words[0].lower()

        # simulator commands
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
            continue
        if keyword == ".end":
            break

        # subcircuit definitions
        if keyword == ".subckt":
            if inside is not None:
                raise DensityError(f"{where}: a subcircuit defined inside {inside} is not read")
            if len(words) < 2:
                raise DensityError(f"{where}: .subckt without a name")
            inside = words[1].lower()
            if inside in cells:
                raise DensityError(f"{where}: the subcircuit {inside} is defined twice")
            cells[inside] = []
        elif keyword == ".ends":
            if inside is None:
                raise DensityError(f"{where}: .ends outside a subcircuit")
            inside = None
        elif keyword.startswith("x"):
            scope = top if inside is None else cells[inside]
            one = element(words, where)
            if any(other.path == one.path for other in scope):
                raise DensityError(f"{where}: a second element named {one.path} in "
                                   f"{inside or 'the top level'}")
            scope.append(one)
    if inside is not None:
        raise DensityError(f"{path}: the subcircuit {inside} has no .ends")
    return top, cells


def expand(elements, cells, prefix, above):
    """The segments under elements with their whole paths; above is the chain of subcircuits entered."""
    found = []
    for one in elements:
        path = prefix + one.path
        if isinstance(one, Segment):
            found.append(replace(one, path=path))
        elif one.model in cells:
            if one.model in above:
                raise DensityError(f"{one.where}: the subcircuit {one.model} places itself")
            inner = expand(cells[one.model], cells, path + ".", above + (one.model,))
            if inner and plain_number(one.multiplier) != 1:
                raise DensityError(f"{one.where}: m={one.multiplier} on {path}, which holds {FAMILY} "
                                   "segments, is not read")
            found += inner
        elif not one.model.startswith(KIT_PREFIX):
            raise DensityError(f"{one.where}: the subcircuit {one.model} is not defined in the file")
    return found


def read_netlist(path):
    top, cells = read_cells(path)

    # a file of definitions alone is read from inside its outermost subcircuit
    if not top:
        placed = {one.model for elements in cells.values() for one in elements if isinstance(one, Instance)}
        outermost = sorted(set(cells) - placed)
        if len(outermost) > 1:
            raise DensityError(f"{path}: no instance at the top level and several outermost subcircuits: "
                               f"{', '.join(outermost)}")
        top = cells[outermost[0]] if outermost else []

    segments = expand(top, cells, "", ())
    if not segments:
        raise DensityError(f"{path}: no {FAMILY} segment")
    return segments


# currents

def read_currents(path):
    """The largest absolute current given for each path, in amperes."""
    largest = {}
    for number, raw in enumerate(read_text(path, "current file").splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 2:
            raise DensityError(f"{path}:{number}: the line is not PATH CURRENT")
        current = plain_number(words[1])
        if current is None or not math.isfinite(current):
            raise DensityError(f"{path}:{number}: {words[1]} is not a finite number of amperes")
        key = words[0].lower()
        largest[key] = max(largest.get(key, 0.0), abs(current))
    return largest


def readings(segments, currents):
    known = {segment.path for segment in segments}
    problems = [f"{segment.where}: the segment {segment.path} has no current"
                for segment in segments if segment.path not in currents]
    problems += [f"a current is given for {path}, which is no {FAMILY} segment of the netlist"
                 for path in sorted(currents) if path not in known]
    if problems:
        raise DensityError(*problems)
    return [Reading(segment, currents[segment.path]) for segment in segments]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.density", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", help="SPICE file")
    parser.add_argument("currents", help="current of each segment, PATH CURRENT per line")
    arguments = parser.parse_args(argv)
    try:
        found = readings(read_netlist(arguments.netlist), read_currents(arguments.currents))
    except DensityError as error:
        for problem in error.args:
            print(f"error: {problem}")
        return 1

    over = sorted((one for one in found if one.over()), key=lambda one: -one.density)
    for one in over:
        print(f"over: {one.describe()}")
    worst = max(found, key=lambda one: one.density)
    print(f"worst: {worst.describe()}; limit {LIMIT:g} uA/um; {len(over)} of {len(found)} segments over")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
