import argparse
import re
import sys
from dataclasses import dataclass

from .density import DensityError as MetalError, plain_number, read_currents, read_text

# DCCURRENTDENSITY AVERAGE of the kit's technology LEF, Iavg_max at Tj = 90 C, from
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (the __min and __max files
# give the same figures): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um, met5 10.17 mA/um; mcon 0.36 mA,
# via 0.29 mA, via2 and via3 0.48 mA, via4 2.49 mA a cut. The LEF's via is via1 here.
WIDTH_LIMITS = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}
CUT_LIMITS = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# a net is judged when the devices on its wires carry more than this, in mA
THRESHOLD = 1.0

KINDS = {"wire": WIDTH_LIMITS, "cuts": CUT_LIMITS}
WHOLE = re.compile(r"\d+")

# 644 uA in a 0.23 um strap of metal1 is exactly the limit, but the product may land a hair below it
ROUNDING = 1e-9

HELP = f"""\
Checks that every wire of a net that carries more than {THRESHOLD:g} mA is no narrower than the kit's
DC current density for its layer, and that every contact or via array has cuts enough for its current.

WIRES holds one line per wire or contact array, as `python -m launchcells wires` writes them:

    wire NET LAYER WIDTH SHARE DEVICE...
    cuts NET LAYER CUTS SHARE DEVICE...

LAYER is m1 to m5 for a wire and mcon or via1 to via4 for an array. WIDTH is the wire's width across
the current in whole nm, CUTS the whole number of cuts of one array. The wire carries SHARE, above 0
and at most 1, of the sum of the currents of the DEVICEs: 1 for a trunk, and the fingers a strap
serves over its device's fingers for a finger strap. DEVICEs are the schematic's instance names, read
without case. Limits at Tj = 90 C, from the kit's technology LEF
$PDK_ROOT/{LEF}:
{", ".join(f"{layer} {limit:g} mA/um" for layer, limit in WIDTH_LIMITS.items())};
{", ".join(f"{layer} {limit:g} mA" for layer, limit in CUT_LIMITS.items())} a cut.

A net's current is the sum of the currents of the devices named on its wires. Nets of more than
{THRESHOLD:g} mA are judged, and the others are listed as not judged.

CURRENTS holds one line per reading of a device:

    PATH CURRENT

PATH is the device's name as the wires give it, CURRENT in amperes as a plain decimal number with an
optional exponent (2.5e-3, no unit suffix). Blank lines and lines starting with # are skipped. A device
may have several lines, one per operating point; the largest absolute value is taken. Every device
named by a wire needs at least one line, and every line must name a device of some wire.

Each wire over its limit is printed, then the nets judged and not judged, then the worst margin, the
limit less the current over the limit. The exit status is 1 when a wire is over its limit or an input
is wrong, and 0 otherwise, also when no net carries more than {THRESHOLD:g} mA, which is said."""


@dataclass
class Wire:
    kind: str
    net: str
    layer: str
    size: int
    share: float
    devices: tuple
    where: str

    @property
    def limit(self):
        """The largest current allowed, in mA."""
        if self.kind == "wire":
            return WIDTH_LIMITS[self.layer] * self.size / 1000
        return CUT_LIMITS[self.layer] * self.size

    def shape(self):
        if self.kind == "wire":
            return f"wire {self.net} {self.layer} {self.size / 1000:g} um wide"
        return f"cuts {self.net} {self.layer}, {self.size} cuts"


@dataclass
class Reading:
    wire: Wire
    total: float

    @property
    def current(self):
        """The wire's current in mA."""
        return self.wire.share * self.total

    @property
    def margin(self):
        return 1 - self.current / self.wire.limit

    def over(self):
        return self.current > self.wire.limit * (1 + ROUNDING)

    def describe(self):
        wire = self.wire
        if len(wire.devices) <= 3:
            devices = " + ".join(wire.devices)
        else:
            devices = f"{len(wire.devices)} devices"
        if wire.share == 1:
            carried = f"from {devices}"
        else:
            carried = f"{wire.share:.5g} of {devices} at {milli(self.total)} mA"
        return f"{milli(self.current)} mA in {wire.shape()} ({wire.where}), {carried}; limit {milli(wire.limit)} mA"


def milli(current):
    return f"{current:.5g}"


# wires

def wire(words, where):
    if len(words) < 6:
        raise MetalError(f"{where}: the line is not KIND NET LAYER SIZE SHARE DEVICE...")
    kind, net, layer, size, share = words[:5]
    if kind not in KINDS:
        raise MetalError(f"{where}: {kind} is neither wire nor cuts")
    limits = KINDS[kind]
    if layer not in limits:
        raise MetalError(f"{where}: {layer} is no layer for {kind}; known: {', '.join(limits)}")
    if not WHOLE.fullmatch(size) or int(size) == 0:
        unit = "nm of width" if kind == "wire" else "cuts"
        raise MetalError(f"{where}: {size} is not a whole positive number of {unit}")
    fraction = plain_number(share)
    if fraction is None or not 0 < fraction <= 1:
        raise MetalError(f"{where}: the share {share} is not a number above 0 and at most 1")
    devices = tuple(name.lower() for name in words[5:])
    if len(set(devices)) != len(devices):
        raise MetalError(f"{where}: a device is named twice")
    return Wire(kind, net, layer, int(size), fraction, devices, where)


def read_wires(path):
    wires, spelling = [], {}
    for number, raw in enumerate(read_text(path, "wires file").splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        one = wire(text.split(), f"{path}:{number}")

        # net names are read without case, and shown as first written
        one.net = spelling.setdefault(one.net.lower(), one.net)
        wires.append(one)
    if not wires:
        raise MetalError(f"{path}: no wire")
    return wires


def readings(wires, currents):
    named = {}
    for one in wires:
        for device in one.devices:
            named.setdefault(device, []).append(one)
    problems = [f"{users[0].where}: the device {device} has no current"
                + (f" (named by {len(users)} wires)" if len(users) > 1 else "")
                for device, users in named.items() if device not in currents]
    problems += [f"a current is given for {device}, which no wire names"
                 for device in sorted(currents) if device not in named]
    if problems:
        raise MetalError(*problems)
    milliamperes = {device: 1000 * current for device, current in currents.items()}
    return [Reading(one, sum(milliamperes[device] for device in one.devices)) for one in wires], milliamperes


def net_currents(wires, milliamperes):
    """Each net's current in mA: the sum of the currents of the devices named on its wires."""
    devices = {}
    for one in wires:
        devices.setdefault(one.net, set()).update(one.devices)
    return {net: sum(milliamperes[device] for device in names) for net, names in devices.items()}


def listing(nets):
    return ", ".join(f"{net} {milli(current)} mA" for net, current in sorted(nets.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchcells.metal", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("wires", help="wires and contact arrays, as python -m launchcells wires writes them")
    parser.add_argument("currents", help="current of each device, PATH CURRENT per line")
    arguments = parser.parse_args(argv)
    try:
        wires = read_wires(arguments.wires)
        found, milliamperes = readings(wires, read_currents(arguments.currents))
    except MetalError as error:
        for problem in error.args:
            print(f"error: {problem}")
        return 1

    nets = net_currents(wires, milliamperes)
    judged = {net: current for net, current in nets.items() if current > THRESHOLD}
    held = [one for one in found if one.wire.net in judged]
    over = sorted((one for one in held if one.over()), key=lambda one: one.margin)
    for one in over:
        print(f"over: {one.describe()}")
    if judged:
        print(f"judged, more than {THRESHOLD:g} mA: {listing(judged)}")
    quiet = {net: current for net, current in nets.items() if net not in judged}
    if quiet:
        print(f"not judged, {THRESHOLD:g} mA or less: {listing(quiet)}")
    if not judged:
        print(f"no net carries more than {THRESHOLD:g} mA, so no wire is held")
        return 0
    worst = min(held, key=lambda one: one.margin)
    print(f"worst margin: {100 * worst.margin:.2f} % with {worst.describe()}; {len(over)} of {len(held)} wires over")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
