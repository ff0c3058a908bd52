from dataclasses import dataclass

from .magic import CONTACT_MARGIN, Box, Cell, LayoutError, bounding, cuts, generator_params
from .netlist import Subckt
from .opamp import Size
from .rings import RING_CLEARANCE, TAP_BAND, WELL_OVERLAP_THICK, draw_ring
from .route import RISER, riser
from .rows import UNIT_GAP, bus, drop, place_row, stack_buses, stub
from .shifter import THICK, ShifterSizes, add_shifter, end_of, shifter_block, tie_to_ring


@dataclass(frozen=True)
class SinkSizes:
    # VDDIO switch, then the ISET diode and its 1:1 copy, each of m devices interleaved
    switch: Size = Size(12.5, 0.5, 8)
    reference: Size = Size(12.5, 4, 8, m=2)

    # 1:outputs mirror, each unit of m devices; the input's devices are spread along the row
    mirror: Size = Size(25, 1.5, 4, m=8)
    outputs: int = 10

    # holds the mirror's gates at VSS while the sink is off
    disable: Size = Size(1, 0.5)
    shifter: ShifterSizes = ShifterSizes()


SINK_PORTS = ("ISET", "ISNK", "SINK_EN", "DVDD", "VDDIO", "VSS")

BLOCK_GAP = 3000
PMOS_Y = 3000
BUS = 1000
GATE_BUS = 500
NMOS_GATE_BUS = 400
STRIPE_MARGIN = 200
# thick-oxide n-channel diffusion kept this far from the reference's well
WELL_CLEARANCE = 2500
JOG_GAP = 1500
# the n-channel row's source and output buses, wide for 3 mA and for a small drop along the row
IN_BUS = 1000
OUT_BUS = 9000
VSS_BUS = 12000
STRAP_INSET = 200
COLUMN_SHIFT = 30


def check(sizes):
    if sizes.reference.m % 2:
        raise LayoutError(f"the reference's diode and copy are interleaved in pairs, so m must be even, "
                          f"not {sizes.reference.m}")
    if int(sizes.outputs) != sizes.outputs or sizes.outputs < 1:
        raise LayoutError(f"the mirror needs a whole number of output units, at least 1, not {sizes.outputs}")
    for polarity, size in (("p", sizes.switch), ("p", sizes.reference), ("n", sizes.mirror), ("n", sizes.disable)):
        generator_params(THICK[polarity], w=size.w, l=size.l, nf=size.nf)


def pmos_roles(sizes):
    return ["D"] + ["A", "B", "B", "A"] * (sizes.reference.m // 2) + ["D"]


def nmos_roles(sizes):
    half = sizes.outputs // 2
    return ["D"] + (["O"] * half + ["I"] + ["O"] * (sizes.outputs - half)) * sizes.mirror.m + ["D"]


def sink_schematic(sizes=SinkSizes(), name="lc_sensor_sink"):
    check(sizes)
    circuit = Subckt(name, SINK_PORTS)
    add_shifter(circuit, "s", "SINK_EN", "on", "off", "DVDD", "VDDIO", "VSS", sizes.shifter)

    def mos(device_name, polarity, drain, gate, source, size, m=None):
        body = "VDDIO" if polarity == "p" else "VSS"
        circuit.mosfet(device_name, THICK[polarity], drain, gate, source, body, size.w, size.l, size.nf,
                       size.m if m is None else m)

    # switched reference from VDDIO
    mos("mps", "p", "sw", "off", "VDDIO", sizes.switch)
    mos("mpa", "p", "ISET", "ISET", "sw", sizes.reference)
    mos("mpb", "p", "gn", "ISET", "sw", sizes.reference)
    for index in (1, 2):
        mos(f"mpd{index}", "p", "VDDIO", "VDDIO", "VDDIO", sizes.reference, 1)

    # mirror
    mos("mnoff", "n", "gn", "off", "VSS", sizes.disable)
    mos("mni", "n", "gn", "gn", "VSS", sizes.mirror)
    for index in range(1, sizes.outputs + 1):
        mos(f"mno{index}", "n", "ISNK", "gn", "VSS", sizes.mirror)
    for index in (1, 2):
        mos(f"mnd{index}", "n", "VSS", "VSS", "VSS", sizes.mirror, 1)
    return circuit


def sink_layout(sizes=SinkSizes(), cache=None, name="lc_sensor_sink"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    schematic = sink_schematic(sizes, name)
    bottom, middle, top = shifter_block(cell, 0, 0, sizes.shifter, top_above=reference_top(cell, sizes))
    x = cell.extent().x2 + BLOCK_GAP

    # reference row: the switch, then the diode and copy between dummies
    switch_size, reference = sizes.switch, sizes.reference
    vddio_x = x + 250
    switch = place_row(cell, "ps", ["S"], THICK["p"], switch_size.w, switch_size.l, switch_size.nf,
                       x + 1000, PMOS_Y)[0]
    units = place_row(cell, "pm", pmos_roles(sizes), THICK["p"], reference.w, reference.l, reference.nf,
                      switch.frame.x2 + UNIT_GAP, PMOS_Y)
    active = [unit for unit in units if unit.role != "D"]
    stripe = active[0].stripes[0]
    rows = stack_buses(stripe.y2 - STRIPE_MARGIN, ("ISET", "SW", "GN", "VDDIO"), (BUS,) * 4,
                       stripe.y1 + STRIPE_MARGIN)
    joint_x = units[-1].frame.x2 + 600
    lines = {
        "ISET": bus(cell, rows["ISET"], BUS, active[0].frame.x1, joint_x + 250),
        "SW": bus(cell, rows["SW"], BUS, switch.frame.x1, active[-1].frame.x2),
        "VDDIO": bus(cell, rows["VDDIO"], BUS, vddio_x - 250, switch.frame.x2),
    }
    switched = drained_into(schematic, "sw")
    cell.carry("wire", "VDDIO", "m2", lines["VDDIO"].height, switched)
    cell.carry("wire", "sw", "m2", lines["SW"].height, fed_by(schematic, "sw"))
    for source in switch.sources:
        drop(cell, source, lines["VDDIO"])
    for drain in switch.drains:
        drop(cell, drain, lines["SW"])
    for unit in active:
        for source in unit.sources:
            drop(cell, source, lines["SW"])

    # gates: the diode's and the copy's on ISET, the switch's on the shifter's YB
    top_bar = max(unit.frame.y2 for unit in units + [switch])
    gate_y = top_bar + 600 + GATE_BUS // 2
    iset_gate = bus(cell, gate_y, GATE_BUS, active[0].frame.x1, joint_x + 250)
    off_gate = bus(cell, gate_y, GATE_BUS, switch.frame.x1, switch.frame.x2)
    for unit in active:
        stub(cell, unit.top, iset_gate)
    stub(cell, switch.top, off_gate)
    joint = cell.paint("m2", Box(joint_x - 250, lines["ISET"].y1, joint_x + 250, iset_gate.y2))

    # the reference's well and ring; the dummies are tied to it from below
    inner = bounding([unit.frame for unit in units] + [switch.frame, *lines.values(), iset_gate, joint]).grown(
        RING_CLEARANCE)
    well_sides = draw_ring(cell, inner, "n", thick=True)
    for unit in (units[0], units[-1]):
        cell.paint("m1", Box(unit.frame.x1, inner.y1 - TAP_BAND // 2, unit.frame.x2, unit.frame.y1))
    well_right = inner.x2 + TAP_BAND + WELL_OVERLAP_THICK

    # disable switch right of the well, under the GN bus
    disable = place_row(cell, "noff", ["X"], THICK["n"], sizes.disable.w, sizes.disable.l, sizes.disable.nf,
                        well_right + WELL_CLEARANCE, PMOS_Y)[0]
    jog_x = disable.frame.x2 + JOG_GAP
    lines["GN"] = bus(cell, rows["GN"], BUS, active[0].frame.x1, jog_x + 250)
    for unit in active:
        for drain in unit.drains:
            drop(cell, drain, lines["ISET" if unit.role == "A" else "GN"])
    disable_drain, disable_source = disable.drains[0], disable.sources[0]
    cell.via("via1", disable_drain.cx, disable_drain.y2 - STRIPE_MARGIN)
    riser(cell, disable_drain.cx, disable_drain.y2 - STRIPE_MARGIN, lines["GN"].cy)

    # mirror row
    mirror = sizes.mirror
    nmos_x = jog_x + JOG_GAP
    row = place_row(cell, "n", nmos_roles(sizes), THICK["n"], mirror.w, mirror.l, mirror.nf, nmos_x, 0)
    working = [unit for unit in row if unit.role != "D"]
    stripe = working[0].stripes[0]
    centres = stack_buses(stripe.y2 - STRIPE_MARGIN, ("IN", "OUT", "VSS"), (IN_BUS, OUT_BUS, VSS_BUS),
                          stripe.y1 + STRIPE_MARGIN)
    nmos_gate_y = max(unit.frame.y2 for unit in row) + 600 + NMOS_GATE_BUS // 2
    right = row[-1].frame.x2
    mirror_lines = {
        "IN": bus(cell, centres["IN"], IN_BUS, jog_x - 250, working[-1].frame.x2),
        "OUT": bus(cell, centres["OUT"], OUT_BUS, working[0].frame.x1, working[-1].frame.x2),
        "VSS": bus(cell, centres["VSS"], VSS_BUS, row[0].frame.x1, right),
    }
    nmos_gate = bus(cell, nmos_gate_y, NMOS_GATE_BUS, jog_x - 250, working[-1].frame.x2)
    cell.paint("m2", Box(jog_x - 250, lines["GN"].y1, jog_x + 250, nmos_gate.y2))
    output = 0
    for unit in working:
        # each of the m groups holds one unit of every output device, numbered as in the schematic
        if unit.role == "O":
            output = output % sizes.outputs + 1
        device = "xmni" if unit.role == "I" else f"xmno{output}"
        for source in unit.sources:
            strap(cell, "VSS", device, sizes.mirror, unit, source, column(cell, unit, source, mirror_lines["VSS"]))
        for drain in unit.drains:
            if unit.role == "I":
                drop(cell, drain, mirror_lines["IN"])
            else:
                strap(cell, "ISNK", device, sizes.mirror, unit, drain,
                      column(cell, unit, drain, mirror_lines["OUT"]))
        stub(cell, unit.top, nmos_gate)
    for unit in (row[0], row[-1]):
        cell.contact("via1", Box(unit.frame.cx - 130, mirror_lines["VSS"].y1 + 400, unit.frame.cx + 130,
                                 mirror_lines["VSS"].y2 - 400))
    straps = {net: cell.contact("via2", mirror_lines[net].grown(-STRAP_INSET)) for net in ("OUT", "VSS")}
    carried = {"OUT": ("ISNK", drained_into(schematic, "ISNK")), "VSS": ("VSS", fed_by(schematic, "VSS"))}
    for line, (net, devices) in carried.items():
        cell.carry("wire", net, "m2", mirror_lines[line].height, devices)
        cell.carry("cuts", net, "via2", cuts("via2", straps[line]), devices)
        cell.carry("wire", net, "m3", straps[line].height + 2 * CONTACT_MARGIN, devices)

    # risers to the shifter's top channel: VDDIO ties the reference's well on its way
    top.pin("VDDIO", vddio_x, lines["VDDIO"].cy, layer="m2")
    cell.carry("wire", "VDDIO", "m2", RISER, switched)

    # the reference's 0.6 mA crosses to the track in two via2 cuts, because one is rated at 0.48 mA
    track = top.track_y("VDDIO")
    crossing = cell.contact("via2", Box(vddio_x - 340, track - 140, vddio_x + 340, track + 140))
    cell.carry("cuts", "VDDIO", "via2", cuts("via2", crossing), switched)
    cell.via("via1", vddio_x, well_sides[1].cy)
    top.pin("YB", off_gate.cx, off_gate.cy, layer="m2")
    gate_x = disable.top.x1 + 160
    cell.via("via1", gate_x, disable.top.cy)
    cell.via("via2", gate_x, disable.top.cy)
    cell.paint("m3", Box(gate_x - 250, disable.top.cy - 250, gate_x + 250, top.track_y("YB") + 250))
    top.reach_to("YB", gate_x)

    # substrate ring around it all, tied to VSS by the shifter, the disable switch and the right dummy
    tie_x = bottom.reach["VSS"][0] - 800
    bottom.reach_to("VSS", tie_x)
    tracks = {name: channel.finish() for name, channel in (("bottom", bottom), ("middle", middle), ("top", top))}
    for net in ("DVDD", "VDDIO"):
        cell.carry("wire", net, "m3", tracks["top"][net].height, fed_by(schematic, net))
    ring = cell.extent().grown(RING_CLEARANCE)
    sides = draw_ring(cell, ring, "p", thick=True)
    tie_to_ring(cell, bottom, "VSS", tie_x, sides[0])
    cell.via("via1", disable_source.cx, disable_source.y1 + STRIPE_MARGIN)
    riser(cell, disable_source.cx, disable_source.y1 + STRIPE_MARGIN, sides[0].cy)
    cell.via("via1", disable_source.cx, sides[0].cy)
    last = row[-1].frame
    cell.paint("m1", Box(last.x1, last.y1, ring.x2, last.y2))

    middle_x = (working[0].frame.x1 + working[-1].frame.x2) // 2
    cell.port("ISET", "m2", joint)
    cell.port("ISNK", "m3", Box(middle_x - 1000, straps["OUT"].y1, middle_x + 1000, straps["OUT"].y2))
    cell.port("SINK_EN", "m3", end_of(tracks["middle"]["A"]))
    cell.port("DVDD", "m3", end_of(tracks["top"]["DVDD"]))
    cell.port("VDDIO", "m3", end_of(tracks["top"]["VDDIO"]))
    cell.port("VSS", "m3", Box(middle_x - 1000, straps["VSS"].y1, middle_x + 1000, straps["VSS"].y2))
    return cell


def reference_top(cell, sizes):
    """The top of the reference's well ring, in nm, found from its devices' gate contacts before they are placed.

    The VDDIO riser ties the well on its way up to the shifter's top channel, and the YB riser comes down to
    the switch's gate bus, so that channel must lie above the ring.
    """
    pads = [pad for size in (sizes.switch, sizes.reference)
            for pad in cell.geometry(THICK["p"], w=size.w, l=size.l, nf=size.nf).terminals["gates"]]
    return PMOS_Y + max(pad.y2 for pad in pads) + 600 + GATE_BUS + RING_CLEARANCE + TAP_BAND + WELL_OVERLAP_THICK


def column(cell, unit, stripe, line):
    """A column of via1 cuts where a diffusion stripe crosses a wide bus.

    The column's metal1 is wider than the stripe, so it is moved towards the unit's middle to keep its spacing
    to the frame's rail.
    """
    x = stripe.cx + (COLUMN_SHIFT if stripe.cx < unit.frame.cx else -COLUMN_SHIFT)
    return cell.contact("via1", Box(x - 130, line.y1 + 100, x + 130, line.y2 - 100))


def strap(cell, net, device, size, unit, stripe, column_box):
    """Record a finger stripe of a mirror unit and its via1 column, each carrying the stripe's share of device.

    A stripe inside the unit serves the two fingers beside it and an end stripe one, so the share is the fingers
    served over all fingers of the device's m units.
    """
    served = 1 if stripe in (unit.stripes[0], unit.stripes[-1]) else 2
    share = served / (size.nf * size.m)
    cell.carry("wire", net, "m1", stripe.width, device, share)
    cell.carry("cuts", net, "via1", cuts("via1", column_box), device, share)


def fed_by(schematic, net):
    """The instance names of the transistors whose sources are on net."""
    return [f"x{one.name.lower()}" for one in schematic.elements if one.nets[2] == net]


def drained_into(schematic, net):
    """The instance names of the transistors whose drains are on net."""
    return [f"x{one.name.lower()}" for one in schematic.elements if one.nets[0] == net]
