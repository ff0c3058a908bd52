from dataclasses import dataclass

from .gain import GAINS, SIDES, GainSizes, check as check_schematic, feedback_groups, plates, taps
from .magic import CONTACT_MARGIN, VIAS, Box, Cell, LayoutError, bounding, device, generator_params, nm, snap, um
from .res_array import SEGMENT_GAP, end_contact
from .rings import LATCHUP_REACH, RING_CLEARANCE, TAP_BAND, band, draw_ring, tap_distance
from .route import JUMPER, TRACK, TRACK_PITCH
from .shifter import THICK, shifter_block

# sel tracks below the rings, the shifters stacked on the axis above them
TRACK_GAP = 1000
BLOCK_GAP = 1000
# each sel line rises from its tracks on a pair of metal4 jumpers this far either side of the axis
SEL_OFFSETS = {3: 1000, 4: 2000, 5: 3000}
SPINE_PITCH = 800
SPINE_INSET = 350
PORT = 500
PORT_REACH = 1000
METAL4_SPACING = 300

# each side: the switches' thick-oxide ring, and above it the string and C_F's capacitors in one ring
SIDE_GAP = 2000
RING_GAP = 2000
SWITCH_GAP = 1000
CAPACITOR_GAP = 1500
STACK_GAP = 2000

# C_F's capacitors are stacked above the string, the one from the output to the setting-3 tap lowest. The tap of
# setting 4 and the bottom end rise to the upper two on metal4 spines in a channel outside the stack, this far from
# it; a metal3 stub from each spine enters its bottom plate.
CHANNEL_GAP = 300
CHANNEL_PITCH = 900

# joints: a metal1 bridge carries the string's current across the outer part of two contact heads; the tap
# leaves a head on metal2 from its part nearest the body, away from the bridge
BRIDGE = 1000
BRIDGE_OVERLAP = 300
TAP = 300
TAP_INSET = 250
JOG_FIRST = 400
JOG_PITCH = 600
CURRENT_INSET = 100
CUT_VIA1 = VIAS["via1"][2][0]
PAD_VIA1 = VIAS["via1"][3][0]
METAL2_SPACING = 140

# switch wiring: a metal1 stub below the lower gate contact to its via, the INM bus across the sources' feet
GATE_STUB = 400
INM_BUS = 400
WIRE = 500

# The generator draws a one-finger nfet_g5v0d10v5 0.58 um wider than L and 0.88 um taller than W, with its
# diffusion across the full width from 0.44 um up, and its lower gate contact from 0.05 um up.
SWITCH_MARGIN_X = 580
SWITCH_MARGIN_Y = 880
SWITCH_DIFFUSION_Y = 440
SWITCH_GATE_Y = 50

# a stripe carries the INM via at its foot and the tap's via at its top, their metal2 apart
STRIPE_LEAST = TAP_INSET + INM_BUS // 2 + METAL2_SPACING + TAP_INSET + PAD_VIA1 // 2
# a contact head carries the current's via1 column at one edge and the tap's via at the other; the generator
# draws the head 0.1 um narrower than the segment
HEAD_EDGE = 100
HEAD_LEAST = CURRENT_INSET + CUT_VIA1 + CONTACT_MARGIN + METAL2_SPACING + TAP_INSET + PAD_VIA1 // 2


def check(sizes):
    check_schematic(sizes)
    if device(sizes.segment).kind != "resistor":
        raise LayoutError(f"R_F must be made of res_high_po segments, not {sizes.segment}")
    generator_params(sizes.segment, l=sizes.segment_l)
    head = nm(device(sizes.segment).width) - HEAD_EDGE
    if head < HEAD_LEAST:
        raise LayoutError(f"the contact heads of {sizes.segment} are {um(head)} um wide, and a Kelvin tap beside "
                          f"the string's current needs {um(HEAD_LEAST)} um")
    for cap in sizes.feedback_caps:
        generator_params("cap_mim_m3_1", w=cap, l=cap)

    switch = sizes.switch
    if switch.m != 1 or switch.nf != 1:
        raise LayoutError(f"each gain switch is drawn as one device of one finger, not nf = {switch.nf}, "
                          f"m = {switch.m}")
    generator_params(THICK["n"], w=switch.w, l=switch.l, nf=1)
    if nm(switch.w) < STRIPE_LEAST:
        raise LayoutError(f"the gain switches need W of at least {um(STRIPE_LEAST)} um for the INM bus and the tap "
                          f"on each stripe, not {switch.w} um")
    reach = switch_reach(switch)
    if reach >= LATCHUP_REACH:
        raise LayoutError(f"the gain switches' diffusion would lie {reach / 1000:g} um from their ring's taps, and LU.2 "
                          f"and LU.3 need less than {um(LATCHUP_REACH)} um; shorter or narrower switches are needed")
    for name in ("inverter_n", "inverter_p", "pulldown", "load"):
        size = getattr(sizes.shifter, name)
        generator_params(THICK["n" if name in ("inverter_n", "pulldown") else "p"], w=size.w, l=size.l, nf=size.nf)


def switch_reach(switch):
    """The latch-up distance of the middle switch from its ring's tap contacts, in nm, from the generator's outline.

    The ring is nearest across the row or along the fingers, whichever is shorter.
    """
    width = nm(switch.l) + SWITCH_MARGIN_X
    across = (len(GAINS) * width + (len(GAINS) - 1) * SWITCH_GAP) // 2 + RING_CLEARANCE
    below = SWITCH_DIFFUSION_Y - SWITCH_GATE_Y + GATE_STUB + PAD_VIA1 // 2 + RING_CLEARANCE
    above = SWITCH_MARGIN_Y - SWITCH_DIFFUSION_Y + RING_CLEARANCE
    along = (below + nm(switch.w) + above) // 2
    return tap_distance(min(across, along) + TAP_BAND // 2)


class Side:
    """One side's painter: local x grows from the outer edge towards the axis, the n side mirrored about the axis."""

    def __init__(self, cell, name, axis, dx):
        self.cell, self.name, self.axis, self.dx = cell, name, axis, dx

    def box(self, box):
        box = box.moved(self.dx, 0)
        if self.name == "n":
            return Box(2 * self.axis - box.x2, box.y1, 2 * self.axis - box.x1, box.y2)
        return box

    def paint(self, layer, box):
        self.cell.paint(layer, self.box(box))
        return box

    def via(self, kind, x, y):
        below, above, cut, pad_below, pad_above = VIAS[kind]
        self.paint(below, Box.centred(x, y, *pad_below))
        self.paint(above, Box.centred(x, y, *pad_above))
        self.paint(kind, Box.centred(x, y, *cut))

    def contact(self, kind, box):
        self.cell.contact(kind, self.box(box))
        return box

    def place(self, name, device_name, x, y, **sizes):
        """A device with its outline at local (x, y) on the p side; the n side's is mirrored about its centre part.

        A MiM capacitor is mirrored about its top plate, so that the capacitor itself is the mirror image and only the
        generator's bottom-plate strip stays on the right.
        """
        geometry = self.cell.geometry(device_name, **sizes)
        if self.name == "n":
            middle = geometry.terminals["top"][0] if device(device_name).kind == "capacitor" else geometry.box
            x = 2 * self.axis - (x + self.dx) - middle.x1 - middle.x2
        else:
            x += self.dx
        self.cell.place(name, device_name, x, y, **sizes)
        return geometry

    def ring(self, inner, kind, thick=False):
        draw_ring(self.cell, self.box(inner), kind, thick)
        return band(inner, 0, TAP_BAND)

    def port(self, name, layer, box):
        self.cell.port(name, layer, self.box(box))

    def label(self, name, layer, box):
        self.cell.label(name, layer, self.box(box))


@dataclass
class Stacked:
    """One of C_F's capacitors placed on the p side, with the n side's bottom plate seen from the p side."""
    x: int
    y: int
    cap: float
    top_net: str
    bottom_net: str
    bottom: Box
    ghost: Box
    top: Box

    @property
    def common(self):
        """The part of the bottom plate that both sides share."""
        return Box(max(self.bottom.x1, self.ghost.x1), self.bottom.y1, min(self.bottom.x2, self.ghost.x2),
                   self.bottom.y2)


def stacked(geometry, x, y, cap, top_net, bottom_net):
    plate = geometry.terminals["top"][0]
    bottom = geometry.box.moved(x, y)
    # the n side's capacitor is mirrored about its top plate
    middle = x + plate.x1 + x + plate.x2
    ghost = Box(middle - bottom.x2, bottom.y1, middle - bottom.x1, bottom.y2)
    return Stacked(x, y, cap, top_net, bottom_net, bottom, ghost, plate.moved(x, y))


@dataclass
class Column:
    axis: int
    ring: Box
    # the y of each shifter's Y track, where its sel jumpers start
    outputs: dict


def at(geometry, key, x, y):
    return [box.moved(x, y) for box in geometry.terminals[key]]


def wire(side, layer, x1, y1, x2, y2, width):
    """A straight wire of width between two points on one line, its ends squared off half a width beyond them."""
    half = width // 2
    if y1 == y2:
        return side.paint(layer, Box(min(x1, x2) - half, y1 - half, max(x1, x2) - half + width, y1 - half + width))
    return side.paint(layer, Box(x1 - half, min(y1, y2) - half, x1 - half + width, max(y1, y2) - half + width))


def sel_y(gain):
    return GAINS.index(gain) * TRACK_PITCH + TRACK // 2


def draw_column(cell, sizes, floor, sides_top):
    """The three shifters stacked on the axis with their inputs and supplies on metal4 spines up to the top edge.

    The top edge lies above the column's ring and above sides_top, the top of the sides' highest ring.
    """
    blocks, y = {}, floor + TAP_BAND + RING_CLEARANCE
    for gain in GAINS:
        blocks[gain] = shifter_block(cell, 0, y, sizes.shifter, prefix=f"ls{gain}")
        top = blocks[gain][2]
        y = max(top.y.values()) + TRACK // 2 + BLOCK_GAP
    whole = cell.extent()
    axis = snap((whole.x1 + whole.x2) // 2)

    # the Y track of each shifter reaches its jumpers on both sides of the axis
    for gain, (bottom, _middle, _top) in blocks.items():
        for x in (axis - SEL_OFFSETS[gain], axis + SEL_OFFSETS[gain]):
            bottom.reach_to("Y", x)

    # spines: VSS, the inputs and the supplies, left of the shifters' gates
    spines = ["VSS", *[f"G{gain}" for gain in GAINS], "DVDD", "VDDIO"]
    xs = {net: whole.x1 + SPINE_INSET + index * SPINE_PITCH for index, net in enumerate(spines)}
    if xs[spines[-1]] + JUMPER // 2 + METAL4_SPACING + JUMPER // 2 > axis - max(SEL_OFFSETS.values()):
        raise LayoutError(f"{cell.name}: the spines left of the shifters run into the sel jumpers")
    landings = {net: [] for net in spines}
    for gain, (bottom, middle, top) in blocks.items():
        for channel, net in ((bottom, "VSS"), (middle, f"G{gain}"), (top, "DVDD"), (top, "VDDIO")):
            track = "A" if net.startswith("G") else net
            channel.reach_to(track, xs[net])
            landings[net].append(channel.track_y(track))
    for channels in blocks.values():
        for channel in channels:
            channel.finish()

    # a thick-oxide ring around the stack, symmetric about the axis
    shifters = cell.extent()
    half = max(axis - shifters.x1, shifters.x2 - axis) + RING_CLEARANCE
    inner = Box(axis - half, shifters.y1 - RING_CLEARANCE, axis + half, shifters.y2 + RING_CLEARANCE)
    jumpers = [box for layer, box in cell.shapes if layer == "m4"]
    for x in (axis + sign * offset for offset in SEL_OFFSETS.values() for sign in (-1, 1)):
        if any(box.x1 < x + JUMPER // 2 + METAL4_SPACING and x - JUMPER // 2 - METAL4_SPACING < box.x2
               for box in jumpers):
            raise LayoutError(f"{cell.name}: a sel jumper at {um(x)} um runs into the shifters' own metal4")
    sides = draw_ring(cell, inner, "p", thick=True)

    # spines up to the top edge; VSS also ties the ring at both ends
    top_edge = max(sides[1].y2, sides_top) + PORT_REACH
    for net in spines:
        x = xs[net]
        for y in landings[net]:
            cell.via("via3", x, y)
        if net == "VSS":
            for ring_side in (sides[0], sides[1]):
                for kind in ("via1", "via2", "via3"):
                    cell.via(kind, x, ring_side.cy)
                landings[net].append(ring_side.cy)
        spine = cell.paint("m4", Box(x - JUMPER // 2, min(landings[net]) - JUMPER // 2, x + JUMPER // 2, top_edge))
        cell.port(net, "m4", Box(spine.x1, top_edge - PORT, spine.x2, top_edge))

    outputs = {gain: blocks[gain][0].track_y("Y") for gain in GAINS}
    return Column(axis, inner, outputs)


def draw_side(cell, sizes, side, floor, column=None):
    """One side's switches, string and C_F, wired and ringed, and its ports on the outer edge; the rings' bands.

    With a column, the sel lines are drawn from the switches' gates to the shifters' outputs and the rings are tied
    to the column's ring.
    """
    s = side.name
    nets = taps(s)
    count = len(nets) - 1

    # switch and string geometry, from the bottom up
    switch = cell.geometry(THICK["n"], w=sizes.switch.w, l=sizes.switch.l, nf=1)
    gate = min(switch.terminals["gates"], key=lambda box: box.y1)
    pad_low = gate.y1 - GATE_STUB - PAD_VIA1 // 2
    switch_y = floor + TAP_BAND + RING_CLEARANCE - pad_low
    switch_top = switch_y + switch.box.height + RING_CLEARANCE
    gap_top = switch_top + TAP_BAND + RING_GAP
    string_y = gap_top + TAP_BAND + RING_CLEARANCE

    resistor = cell.geometry(sizes.segment, l=sizes.segment_l)
    pitch = resistor.box.width + SEGMENT_GAP

    # C_F's capacitors, each top plate starting above the string's outer end
    capacitors, y = {}, string_y + resistor.box.height + CAPACITOR_GAP
    for upper, gain, cap in feedback_groups(sizes):
        geometry = cell.geometry("cap_mim_m3_1", w=cap, l=cap)
        capacitors[gain] = stacked(geometry, -geometry.terminals["top"][0].x1, y, cap, *plates(s, upper, gain))
        y = capacitors[gain].bottom.y2 + STACK_GAP
    stack = bounding(box for one in capacitors.values() for box in (one.bottom, one.ghost))
    # a spine that jogs under a top plate on metal4 lies nearer the stack than one that only has metal3 stubs
    climbing = sorted((nets[GAINS[-2]], nets[-1]),
                      key=lambda net: not any(one.top_net == net for one in capacitors.values()))
    spines = {net: stack.x1 - CHANNEL_GAP - JUMPER // 2 - index * CHANNEL_PITCH for index, net in enumerate(climbing)}
    channel = Box(min(spines.values()) - JUMPER // 2, stack.y1, stack.x1, stack.y2)

    # string: the output end innermost, the transconductor's end outermost, a dummy at each end
    placed = {}
    for position in range(count + 2):
        x = position * pitch
        if position in (0, count + 1):
            name = f"rf{s}D{1 if position == 0 else 2}"
        else:
            name = f"rf{s}{count + 1 - position}"
        side.place(name, sizes.segment, x, string_y, l=sizes.segment_l)
        placed[position] = resistor.box.moved(x, string_y), sorted(at(resistor, "ends", x, string_y),
                                                                      key=lambda box: box.y1)
    segments = {count + 1 - position: placed[position] for position in range(1, count + 1)}
    string_box = bounding(box for box, _ends in placed.values())
    string_inner = bounding([string_box, stack, channel]).grown(RING_CLEARANCE)
    edge = string_inner.x1 - TAP_BAND

    for gain, one in capacitors.items():
        side.place(f"cf{s}{gain}", "cap_mim_m3_1", one.x, one.y, w=one.cap, l=one.cap)

    # switches left to right in the order of their taps, each drain below its tap as nearly as can be
    def heads(index, end):
        return segments[index][1][end]

    starts = {}
    for gain in GAINS:
        if gain == count:
            head = heads(count, 0)
            starts[gain] = (head.x2 - TAP_INSET, head.y2 - TAP_INSET, None)
        elif gain % 2:
            head = heads(gain + 1, 0)
            starts[gain] = (head.x1 + TAP_INSET, head.y2 - TAP_INSET, None)
        else:
            outer, inner = heads(gain + 1, 1), heads(gain, 1)
            starts[gain] = ((outer.x2 + inner.x1) // 2, inner.y1 + TAP_INSET, inner.x1 + TAP_INSET)
    order = sorted(GAINS, key=lambda gain: starts[gain][0])
    stripes, bars = {}, {}
    for index, gain in enumerate(order):
        x = string_inner.x1 + RING_CLEARANCE + index * (switch.box.width + SWITCH_GAP)
        side.place(f"msw{s}{gain}", THICK["n"], x, switch_y, w=sizes.switch.w, l=sizes.switch.l, nf=1)
        # every other switch turned round, so that sources face sources and drains face drains: INM then runs
        # beside no tap along the fingers
        pair = at(switch, "stripes", x, switch_y)
        stripes[gain] = pair if index % 2 == 0 else pair[::-1]
        bars[gain] = min(at(switch, "gates", x, switch_y), key=lambda box: box.y1)
    last = x + switch.box.width
    switch_inner = Box(string_inner.x1, floor + TAP_BAND, last + RING_CLEARANCE, switch_top)

    # rings
    switch_bands = side.ring(switch_inner, "p", thick=True)
    string_bands = side.ring(string_inner, "p")

    # joints: bridges across the outer part of the heads, bottom joints at odd j and top joints at even j
    for j in range(1, count):
        end = 0 if j % 2 else 1
        outer, inner = heads(j + 1, end), heads(j, end)
        y1, y2 = (outer.y1, outer.y1 + BRIDGE) if end == 0 else (outer.y2 - BRIDGE, outer.y2)
        side.paint("m1", Box(outer.x2 - BRIDGE_OVERLAP, y1, inner.x1 + BRIDGE_OVERLAP, y2))

    # dummies to the ring's sides
    for position, toward in ((0, string_inner.x1), (count + 1, string_inner.x2)):
        for end in placed[position][1]:
            side.paint("m1", Box(min(toward, end.x1), end.y1, max(toward, end.x2), end.y2))

    # OP: the output end's head up to the lowest capacitor's bottom plate, and out to the edge across the plate.
    # Metal3 outside a plate must not face a MiM from within 1.34 um (capm.11), so any jog runs at the head's level
    # and the riser goes straight up into the plate.
    head = heads(1, 1)
    side.contact("via1", end_contact(head))
    side.via("via2", head.cx, head.cy)
    lowest = capacitors[GAINS[0]]
    riser_x = min(max(head.cx, lowest.common.x1 + WIRE // 2), lowest.common.x2 - WIRE // 2)
    wire(side, "m3", head.cx, head.cy, riser_x, head.cy, WIRE)
    wire(side, "m3", riser_x, head.cy, riser_x, lowest.common.y1 + WIRE, WIRE)
    output = side.paint("m3", Box(edge, lowest.common.cy - WIRE, lowest.common.x1 + WIRE, lowest.common.cy + WIRE))
    side.port(f"O{s.upper()}", "m3", Box(edge, output.y1, edge + PORT, output.y2))

    # BP: the bottom end's head out to the edge on metal3, and up its spine
    head = heads(count, 0)
    current = Box(head.x1 + CURRENT_INSET, head.y1 + CURRENT_INSET, head.x1 + CURRENT_INSET + CUT_VIA1,
                  head.y2 - CURRENT_INSET)
    side.contact("via1", current)
    side.via("via2", current.cx, head.cy)
    wire(side, "m3", edge + WIRE // 2, head.cy, current.cx, head.cy, WIRE)
    side.via("via3", spines[nets[-1]], head.cy)
    side.port(f"B{s.upper()}", "m3", Box(edge, head.cy - WIRE // 2, edge + PORT, head.cy + WIRE // 2))
    origins = {nets[-1]: head.cy}

    # the taps of settings 3 and 4: a via stack on the middle of each joint's bridge, out to a spine on metal3 under
    # the other spine, or else straight up on metal4 over the capacitors whose top plate it is
    for gain in GAINS[:-1]:
        end = 0 if gain % 2 else 1
        outer, inner = heads(gain + 1, end), heads(gain, end)
        x = (outer.x2 + inner.x1) // 2
        y = outer.y1 + BRIDGE // 2 if end == 0 else outer.y2 - BRIDGE // 2
        side.via("via1", x, y)
        side.via("via2", x, y)
        if nets[gain] in spines:
            wire(side, "m3", x, y, spines[nets[gain]], y, WIRE)
            side.via("via3", spines[nets[gain]], y)
            origins[nets[gain]] = y
        else:
            owned = [one for one in capacitors.values() if one.top_net == nets[gain]]
            if any(not one.top.x1 + WIRE // 2 <= x <= one.top.x2 - WIRE // 2 for one in owned):
                raise LayoutError(f"{cell.name}: a top plate on {nets[gain]} is too narrow to lie over its tap")
            side.via("via3", x, y)
            wire(side, "m4", x, y, x, max(one.top.y1 for one in owned) + WIRE, WIRE)

    # the spines, each with a metal3 stub into the bottom plates on its net and a metal4 jog under the top plates
    for net, x in spines.items():
        ends = [origins[net]]
        for one in capacitors.values():
            if one.bottom_net == net:
                side.via("via3", x, one.common.cy)
                wire(side, "m3", x, one.common.cy, one.common.x1 + WIRE, one.common.cy, WIRE)
                ends.append(one.common.cy)
            if one.top_net == net:
                jog = one.bottom.y1 - STACK_GAP // 2
                wire(side, "m4", x, jog, one.top.x1 + WIRE, jog, WIRE)
                wire(side, "m4", one.top.x1 + WIRE, jog, one.top.x1 + WIRE, one.top.y1 + WIRE, WIRE)
                ends.append(jog)
        wire(side, "m4", x, min(ends), x, max(ends), JUMPER)

    # Kelvin taps: down from their heads, across the gap between the rings at a level each, down to the drains;
    # left-going taps jog higher the further left they start, right-going ones the further right
    leftwards = sorted((gain for gain in GAINS if stripes[gain][1].cx <= starts[gain][0]), key=lambda g: starts[g][0])
    rightwards = sorted((gain for gain in GAINS if gain not in leftwards), key=lambda g: -starts[g][0])
    for level, gain in enumerate(leftwards + rightwards):
        x, y, via_x = starts[gain]
        jog = gap_top - JOG_FIRST - level * JOG_PITCH
        drain = stripes[gain][1]
        landing = drain.y2 - TAP_INSET
        side.via("via1", via_x if via_x is not None else x, y)
        if via_x is not None:
            wire(side, "m2", via_x, y, x, y, TAP)
        down = wire(side, "m2", x, y, x, jog, TAP)
        wire(side, "m2", x, jog, drain.cx, jog, TAP)
        wire(side, "m2", drain.cx, jog, drain.cx, landing, TAP)
        side.via("via1", drain.cx, landing)
        if gain != count:
            side.label(f"t{s}{gain}", "m2", Box(down.x1, gap_top + TAP_BAND, down.x2, gap_top + TAP_BAND + TAP))

    # INM: the sources' feet on one bus out to the edge
    feet = [stripes[gain][0] for gain in GAINS]
    bus_y = feet[0].y1 + TAP_INSET
    for foot in feet:
        side.via("via1", foot.cx, bus_y)
    wire(side, "m2", edge + WIRE // 2, bus_y, max(foot.cx for foot in feet), bus_y, INM_BUS)
    side.via("via2", edge + WIRE // 2, bus_y)
    side.port(f"INM{s.upper()}", "m3", Box(edge, bus_y - WIRE // 2, edge + PORT, bus_y + WIRE // 2))

    # gates: a stub below each lower gate contact to its via
    gates = {}
    for gain, bar in bars.items():
        via_y = bar.y1 - GATE_STUB
        side.paint("m1", Box(bar.cx - TAP // 2, via_y - PAD_VIA1 // 2, bar.cx + TAP // 2, bar.y2))
        side.via("via1", bar.cx, via_y)
        gates[gain] = bar.cx, via_y

    if column is not None:
        local_axis = column.axis - side.dx
        column_x1 = column.ring.x1 - TAP_BAND - side.dx

        # sel lines: each gate down to its track, the track to the jumper that rises to its shifter's Y
        for gain, (x, y) in gates.items():
            track = sel_y(gain)
            wire(side, "m2", x, y, x, track, PAD_VIA1)
            side.via("via2", x, track)
        for gain in GAINS:
            track, x = sel_y(gain), local_axis - SEL_OFFSETS[gain]
            line = wire(side, "m3", gates[gain][0], track, x, track, TRACK)
            side.via("via3", x, track)
            side.via("via3", x, column.outputs[gain])
            wire(side, "m4", x, track, x, column.outputs[gain], JUMPER)
            side.label(f"sel{gain}", "m3", Box(line.x1, line.y1, line.x1 + PORT, line.y2))

        # both rings tied to the column's ring in metal1
        for bands in (switch_bands, string_bands):
            right = bands[3]
            y = right.cy
            side.paint("m1", Box(right.x1, y - TAP_BAND // 2, column_x1 + TAP_BAND // 2, y + TAP_BAND // 2))
    return switch_bands, string_bands


def gain_layout(sizes=GainSizes(), cache=None, name="lc_gain"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    floor = len(GAINS) * TRACK_PITCH + TRACK_GAP

    # the p side's extent from a trial drawing, so that its rings keep SIDE_GAP from the column's and the column's
    # spines reach above them
    trial = Cell(f"{name}_side", cache=cell.cache)
    bands = draw_side(trial, sizes, Side(trial, "p", 0, 0), floor)
    right = max(band_list[3].x2 for band_list in bands)
    top = max(band_list[1].y2 for band_list in bands)
    column = draw_column(cell, sizes, floor, top)
    dx = column.ring.x1 - TAP_BAND - SIDE_GAP - right
    for side in SIDES:
        draw_side(cell, sizes, Side(cell, side, column.axis, dx), floor, column)
    return cell
