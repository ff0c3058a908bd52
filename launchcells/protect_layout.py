from dataclasses import dataclass

from .magic import Box, Cell, LayoutError, generator_params, nm, um
from .opamp import THIN
from .protect import INPUTS, ProtectSizes
from .rings import LATCHUP_REACH, RING_CLEARANCE, TAP_BAND, draw_ring, tap_distance
from .shifter import THICK, stripes_and_nets

# Magic writes the thick-oxide marker (HVI) 0.185 um around thick-oxide diffusion, and the kit keeps thin
# diffusion and taps 0.18 um clear of it (diff/tap.23, hvdifftap.23 in the KLayout deck)
MARKER_GROWTH = 185
MARKER_SPACING = 180

# Between neighbouring pass gates, also across the centre line: under twice MARKER_GROWTH, so that their
# markers overlap into one region, and above the 0.3 um that thick-oxide diffusion needs (diff/tap.15a).
PASS_GAP = 350
# the generator's gate contact row and poly above and below a transistor's diffusion
ROW_MARGIN = 440

# wiring, in nm
STRAP = 380
CUT = 260
VIA2_CUT = 280
BUS = 1200
BUS_GAP = 300
BLEEDER_GAP = 600
BLEEDER_SPACING = 2000
SPINE = 400
SPINE_GAP = 600
STUB = 1000
PORT = 500
PAD = 1000
METAL3_SPACING = 300
# the least metal1 area, in nm²
METAL1_AREA = 83000


@dataclass(frozen=True)
class Stack:
    """Heights in nm above the ring's inner lower edge."""

    vin_bus: int
    pass_y: int
    inner_bus: int
    bleeder_y: int
    top: int


def stack(pass_height, bleeder_height):
    vin_bus = RING_CLEARANCE
    pass_y = vin_bus + BUS + BUS_GAP
    inner_bus = pass_y + pass_height + BUS_GAP
    bleeder_y = inner_bus + BUS + BLEEDER_GAP
    return Stack(vin_bus, pass_y, inner_bus, bleeder_y, bleeder_y + bleeder_height + RING_CLEARANCE)


def pass_reach(sizes):
    """How far the middle of a pass gate's diffusion lies from the ring's upper or lower taps, in nm.

    The pass gates nearest the centre line lie far from the ring's sides, so only the ring's upper and lower
    sides reach them.
    """
    width, bleeder = nm(sizes.pass_gate.w), nm(sizes.bleeder.w)
    rows = stack(width + 2 * ROW_MARGIN, bleeder + 2 * ROW_MARGIN)
    low = rows.pass_y + ROW_MARGIN
    middle = min(max(rows.top / 2, low), low + width)
    return tap_distance(min(middle, rows.top - middle) + TAP_BAND // 2)


def check(sizes):
    gate, bleeder = sizes.pass_gate, sizes.bleeder
    if gate.device not in ("", THICK["n"]):
        raise LayoutError(f"the pass gates are {THICK['n']} transistors, not {gate.device}")
    if bleeder.device not in ("", THIN["n"]):
        raise LayoutError(f"the bleeders are thin-oxide {THIN['n']} transistors outside the thick-oxide marker, "
                          f"not {bleeder.device}")
    generator_params(THICK["n"], w=gate.w, l=gate.l, nf=gate.nf)
    generator_params(THIN["n"], w=bleeder.w, l=bleeder.l, nf=bleeder.nf)
    if gate.nf % 2:
        raise LayoutError(f"the pass gate needs an even number of fingers, so that the inner node lies on inner "
                          f"stripes only, not {gate.nf}")
    if int(gate.m) != gate.m or gate.m < 1:
        raise LayoutError(f"the pass gate needs a whole number of devices, at least 1, not {gate.m}")
    if bleeder.nf != 1 or bleeder.m != 1:
        raise LayoutError(f"the bleeder is drawn as one device of one finger, not nf = {bleeder.nf} and "
                          f"m = {bleeder.m}")
    distance = pass_reach(sizes)
    if distance >= LATCHUP_REACH:
        raise LayoutError(f"fingers of {gate.w} um put the pass gates' diffusion {distance / 1000:g} um from the "
                          f"ring's taps, and LU.2 and LU.3 need less than {um(LATCHUP_REACH)} um")


def mirrored(box, centre):
    return Box(2 * centre - box.x2, box.y1, 2 * centre - box.x1, box.y2)


class Halves:
    """Paints the VIN network on the left and its mirror image, the VOFF network, on the right."""

    def __init__(self, cell, centre):
        self.cell = cell
        self.centre = centre

    def paint(self, layer, box):
        self.cell.paint(layer, box)
        self.cell.paint(layer, mirrored(box, self.centre))
        return box

    def contact(self, kind, box):
        self.cell.contact(kind, box)
        self.cell.contact(kind, mirrored(box, self.centre))

    def via(self, kind, x, y):
        self.cell.via(kind, x, y)
        self.cell.via(kind, 2 * self.centre - x, y)

    def place(self, names, device_name, x, y, size):
        """A device on the left with its outline's lower left corner at (x, y) nm, and its mirror image."""
        left = self.cell.place(names[0], device_name, x, y, w=size.w, l=size.l, nf=size.nf)
        right = mirrored(left.box, self.centre)
        self.cell.place(names[1], device_name, right.x1, y, w=size.w, l=size.l, nf=size.nf)
        return left


def protect_layout(sizes=ProtectSizes(), cache=None, name="lc_protect"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    gate, bleeder = sizes.pass_gate, sizes.bleeder
    pass_shape = cell.geometry(THICK["n"], w=gate.w, l=gate.l, nf=gate.nf)
    bleeder_shape = cell.geometry(THIN["n"], w=bleeder.w, l=bleeder.l, nf=bleeder.nf)
    rows = stack(pass_shape.box.height, bleeder_shape.box.height)

    # widths on the left of the centre line: pass gates, the AVDD spine beyond them, and the bleeder
    pass_width = pass_shape.box.width
    half_row = PASS_GAP // 2 + gate.m * pass_width + (gate.m - 1) * PASS_GAP
    spine_out = half_row + SPINE_GAP + SPINE // 2
    content = max(spine_out + SPINE // 2, BLEEDER_SPACING // 2 + bleeder_shape.box.width)
    inner_x1 = TAP_BAND
    centre = inner_x1 + RING_CLEARANCE + content
    inner = Box(inner_x1, TAP_BAND, 2 * centre - inner_x1, TAP_BAND + rows.top)
    halves = Halves(cell, centre)
    (vin, inner_net), (voff, inner_off) = INPUTS

    # pass gates from the centre line outwards, the bleeder above them
    y = inner.y1 + rows.pass_y
    gates = []
    for index in range(gate.m):
        x = centre - PASS_GAP // 2 - index * (pass_width + PASS_GAP) - pass_width
        names = (f"mpass_{vin.lower()}{index + 1}", f"mpass_{voff.lower()}{index + 1}")
        gates.append(halves.place(names, THICK["n"], x, y, gate))
    bleeder_x = centre - BLEEDER_SPACING // 2 - bleeder_shape.box.width
    drain_device = halves.place((f"mbleed_{vin.lower()}", f"mbleed_{voff.lower()}"), THIN["n"], bleeder_x,
                                inner.y1 + rows.bleeder_y, bleeder)

    # every stripe strapped in metal2 over its whole length through its own column of via1 cuts: VIN's straps
    # run down to VIN's buses, VIN_I's up to VIN_I's, to keep the resistance in series with the input low
    buses = {vin: Box(0, inner.y1 + rows.vin_bus, 0, inner.y1 + rows.vin_bus + BUS),
             inner_net: Box(0, inner.y1 + rows.inner_bus, 0, inner.y1 + rows.inner_bus + BUS)}
    landings = {vin: [], inner_net: []}
    for one in gates:
        for stripe, net in stripes_and_nets(one, vin, inner_net):
            bus = buses[net]
            halves.contact("via1", Box(stripe.cx - CUT // 2, stripe.y1 + 60, stripe.cx + CUT // 2, stripe.y2 - 60))
            halves.paint("m2", Box(stripe.cx - STRAP // 2, min(stripe.y1, bus.y1), stripe.cx + STRAP // 2,
                                   max(stripe.y2, bus.y2)))
            landings[net].append(stripe.cx)

    # the bleeder's drain at the inner end, under VIN_I's stub to the upper edge; its source to the ring
    drain = drain_device.terminals("stripes")[-1]
    source = drain_device.terminals("stripes")[0]
    halves.via("via1", drain.cx, drain.cy)
    halves.via("via2", drain.cx, drain.cy)
    halves.paint("m1", Box(inner.x1 - TAP_BAND // 2, source.y1, source.x2, source.y2))

    # each net's straps joined in metal2 and metal3; the metal3 bus stops short of the centre line, where the
    # innermost straps of VIN and VOFF lie too near for two metal3 pads
    reach = (VIA2_CUT + 120) // 2
    lines = {}
    for net, bus in buses.items():
        xs = landings[net]
        halves.paint("m2", Box(min(xs) - STRAP // 2, bus.y1, max(xs) + STRAP // 2, bus.y2))
        x1, x2 = min(xs) - reach, min(max(xs) + reach, centre - METAL3_SPACING // 2)
        if net == inner_net:
            x1, x2 = min(x1, drain.cx - STUB // 2), max(x2, drain.cx + STUB // 2)
        lines[net] = halves.paint("m3", Box(x1, bus.y1, x2, bus.y2))
        for x in xs:
            if x + reach <= x2:
                halves.contact("via2", Box(x - VIA2_CUT // 2, bus.y1 + 60, x + VIA2_CUT // 2, bus.y2 - 60))

    # gates on AVDD: bars across the row's contacts, joined by a spine beyond each end, which also reaches the
    # bleeder's lower contact
    spine_x = centre - spine_out
    bars = []
    for top in (False, True):
        pads = [pad for pad in gates[0].terminals("gates") if (pad.cy > gates[0].box.cy) == top]
        bars.append(cell.paint("m1", Box(spine_x - SPINE // 2, min(pad.y1 for pad in pads), 2 * centre - spine_x
                                         + SPINE // 2, max(pad.y2 for pad in pads))))
    contact, other = sorted(drain_device.terminals("gates"), key=lambda pad: pad.y1)
    spine = halves.paint("m1", Box(spine_x - SPINE // 2, bars[0].y1, spine_x + SPINE // 2, contact.y2))
    halves.paint("m1", Box(min(spine.x1, contact.cx), contact.y1, max(spine.x2, contact.cx), contact.y2))

    # The bleeder's upper gate contact is joined to nothing in metal1, and below L = 0.41 um it is smaller than
    # the least metal1 area (m1.6), so it is lengthened.
    length = max(other.width, -(-METAL1_AREA // other.height))
    halves.paint("m1", Box.centred(other.cx, other.cy, -(-length // 10) * 10, other.height))

    # one substrate ring, the only substrate tie, around both inputs
    draw_ring(cell, inner, "p")
    outer = inner.grown(TAP_BAND)

    # stubs and pads out to the edges: the pins below, the inner nodes above, the supplies at the sides
    vin_line, inner_line = lines[vin], lines[inner_net]
    pin = halves.paint("m3", Box(vin_line.cx - STUB // 2, outer.y1, vin_line.cx + STUB // 2, vin_line.y2))
    stub = halves.paint("m3", Box(drain.cx - STUB // 2, inner_line.y1, drain.cx + STUB // 2, outer.y2))
    avdd_y = bars[0].cy + (bars[1].cy - bars[0].cy) // 2
    halves.via("via1", spine_x, avdd_y)
    halves.via("via2", spine_x, avdd_y)
    avdd = halves.paint("m3", Box(outer.x1, avdd_y - PAD // 2, spine_x + 250, avdd_y + PAD // 2))
    tap_x = outer.x1 + TAP_BAND // 2
    halves.via("via1", tap_x, vin_line.cy)
    halves.via("via2", tap_x, vin_line.cy)
    vss = halves.paint("m3", Box(outer.x1, vin_line.cy - PAD // 2, tap_x + 250, vin_line.cy + PAD // 2))

    bottom = lambda box: Box(box.x1, box.y1, box.x2, box.y1 + PORT)
    upper = lambda box: Box(box.x1, box.y2 - PORT, box.x2, box.y2)
    cell.port(vin, "m3", bottom(pin))
    cell.port(voff, "m3", bottom(mirrored(pin, centre)))
    cell.port(inner_net, "m3", upper(stub))
    cell.port(inner_off, "m3", upper(mirrored(stub, centre)))
    cell.port("AVDD", "m3", Box(avdd.x1, avdd.y1, avdd.x1 + PORT, avdd.y2))
    right_vss = mirrored(vss, centre)
    cell.port("VSS", "m3", Box(right_vss.x2 - PORT, right_vss.y1, right_vss.x2, right_vss.y2))
    record_stripes(cell, sizes, centre)
    return cell


def record_stripes(cell, sizes, centre):
    """Every transistor's stripes for the metal width check, each carrying the share of its device's fingers.

    Only the bleeders' few microamperes flow, so the check judges none of them; the record keeps every device named.
    """
    for one in cell.instances:
        owner = one.name.rstrip("0123456789")
        port = owner.split("_")[1].upper()
        inner = dict(INPUTS)[port]
        stripes = one.terminals("stripes")
        fingers = len(stripes) - 1
        if owner.startswith("mpass"):
            devices = sizes.pass_gate.m
            nets = stripes_and_nets(one, port, inner)
        else:
            devices = 1
            # the bleeder's drain is its stripe nearer the centre line
            nearer = stripes[-1] if one.box.cx < centre else stripes[0]
            nets = [(stripe, inner if stripe is nearer else "VSS") for stripe in stripes]
        for index, (stripe, net) in enumerate(nets):
            served = (1 if index in (0, fingers) else 2) / (fingers * devices)
            cell.carry("wire", net, "m1", stripe.width, [f"x{owner}"], served)
