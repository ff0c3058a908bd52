from dataclasses import dataclass

from .magic import GRID_NM, Box, Cell, bounding
from .netlist import Subckt
from .opamp import Size
from .rings import RING_CLEARANCE, draw_ring
from .route import TRACK, Channel, jumper, riser

THICK = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}


@dataclass(frozen=True)
class ShifterSizes:
    # the inverter is thick oxide too, so that the whole cell lies in one thick-oxide region
    inverter_n: Size = Size(1, 0.5)
    inverter_p: Size = Size(3, 0.5)

    # pull-downs four times as wide as the loads: at fs, -40 C, DVDD 1.62 V and VDDIO 3.6 V, 2.4 times is
    # too slow
    pulldown: Size = Size(6, 0.5)
    load: Size = Size(1.5, 0.5)


SHIFTER_PORTS = ("A", "Y", "YB", "DVDD", "VDDIO", "VSS")

# device rows and wells, in nm above the block's lower edge
NMOS_Y = 4300
WELL_GAP = 2500
# between the outlines of neighbouring n-channel devices, and of the two loads
DEVICE_SPACING = 1920
LOAD_SPACING = 3000
WELL_SPACING = 3000
PIN_INSET = 200
# between two gate risers on A's track: the via2 pads on metal2 and their spacing
RISER_CLEARANCE = 600
CHANNEL_GAP = 800


def add_shifter(circuit, prefix, a, y, yb, dvdd, vddio, vss, sizes=ShifterSizes()):
    """The shifter's transistors in circuit, their names and inner net starting with prefix."""
    ab = f"{prefix}AB" if prefix else "AB"
    for name, polarity, drain, gate, source, body, size in (
            ("mi1", "n", ab, a, vss, vss, sizes.inverter_n),
            ("mi2", "p", ab, a, dvdd, dvdd, sizes.inverter_p),
            ("mn1", "n", yb, a, vss, vss, sizes.pulldown),
            ("mn2", "n", y, ab, vss, vss, sizes.pulldown),
            ("mp1", "p", yb, y, vddio, vddio, sizes.load),
            ("mp2", "p", y, yb, vddio, vddio, sizes.load)):
        circuit.mosfet(prefix + name, THICK[polarity], drain, gate, source, body, size.w, size.l, size.nf, size.m)


def shifter_schematic(sizes=ShifterSizes(), name="lc_level_shifter"):
    circuit = Subckt(name, SHIFTER_PORTS)
    add_shifter(circuit, "", "A", "Y", "YB", "DVDD", "VDDIO", "VSS", sizes)
    return circuit


def place(cell, name, polarity, size, x, y):
    return cell.place(name, THICK[polarity], x, y, w=size.w, l=size.l, nf=size.nf)


def stripes_and_nets(instance, source, drain):
    """Each diffusion stripe of a device with the net it joins: sources and drains alternate from the left."""
    return [(stripe, drain if index % 2 else source) for index, stripe in enumerate(instance.terminals("stripes"))]


def gate_pad(pads, middle, top):
    """The contact on one side of a device's gates that its riser lands on: the middle finger's.

    Between two fingers the riser's metal1 pad would come too near the diffusion stripe below it.
    """
    side = sorted((pad for pad in pads if (pad.cy > middle) == top), key=lambda pad: pad.x1)
    return side[len(side) // 2], side


def join_gates(cell, instance, top):
    """The gate contacts on one side of a device, joined across its fingers in metal1; the riser's contact."""
    pad, side = gate_pad(instance.terminals("gates"), instance.box.cy, top)
    if len(side) > 1:
        cell.paint("m1", bounding(side))
    return pad


def clear_of(geometry, x, taken):
    """The least x from x up at which a p-channel device's gate riser keeps clear of the risers at taken."""
    pad, _side = gate_pad(geometry.terminals["gates"], geometry.box.cy, top=False)
    while any(abs(x + pad.cx - one) < RISER_CLEARANCE for one in taken):
        x += GRID_NM
    return x


def shifter_block(cell, x, y, sizes=ShifterSizes(), prefix="s", top_above=0):
    """The shifter's devices, wells and wiring from (x, y) nm up and to the right; its three channels.

    The channels are left open so that the cell around the block can add pins to them before finishing them. The
    top channel's tracks lie above top_above nm, so that the cell around can reach them from below.
    """
    bottom = Channel(cell, ("VSS", "AB", "YB", "Y"), y + TRACK // 2)
    nmos_y = y + NMOS_Y
    inverter_n = place(cell, f"{prefix}mi1", "n", sizes.inverter_n, x + 1000, nmos_y)
    pulldown_1 = place(cell, f"{prefix}mn1", "n", sizes.pulldown, inverter_n.box.x2 + DEVICE_SPACING, nmos_y)
    pulldown_2 = place(cell, f"{prefix}mn2", "n", sizes.pulldown, pulldown_1.box.x2 + DEVICE_SPACING, nmos_y)
    nmos = (inverter_n, pulldown_1, pulldown_2)
    nmos_top = max(one.box.y2 for one in nmos)

    # a substrate ring of the row's own keeps every n-channel diffusion within the taps' latch-up reach
    row_ring = draw_ring(cell, bounding(one.box for one in nmos).grown(RING_CLEARANCE), "p", thick=True)
    # AB's track lies below A's, so that an n-channel gate's riser, which reaches A or AB, stays below every
    # p-channel gate's riser, which reaches A, Y or YB, where the two meet at one x
    middle = Channel(cell, ("AB", "A", "Y", "YB"), nmos_top + CHANNEL_GAP + TRACK // 2)

    # p-channel devices, their bottoms level, in a DVDD well and a VDDIO well; the inverter's gate riser meets
    # the n-channel ones on A's track, so the well moves right until the two are apart
    pmos_y = nmos_top + WELL_GAP + 2 * RING_CLEARANCE
    taken = [gate_pad(one.terminals("gates"), one.box.cy, top=True)[0].cx for one in (inverter_n, pulldown_1)]
    inverter_geometry = cell.geometry(THICK["p"], w=sizes.inverter_p.w, l=sizes.inverter_p.l, nf=sizes.inverter_p.nf)
    inverter_x = clear_of(inverter_geometry, x + 1000 + RING_CLEARANCE + 600, taken)
    inverter_p = place(cell, f"{prefix}mi2", "p", sizes.inverter_p, inverter_x, pmos_y)
    dvdd_inner = inverter_p.box.grown(RING_CLEARANCE)
    load_x = dvdd_inner.x2 + 2 * 1000 + WELL_SPACING + RING_CLEARANCE
    load_1 = place(cell, f"{prefix}mp1", "p", sizes.load, load_x, pmos_y)
    load_2 = place(cell, f"{prefix}mp2", "p", sizes.load, load_1.box.x2 + LOAD_SPACING, pmos_y)
    vddio_inner = bounding([load_1.box, load_2.box]).grown(RING_CLEARANCE)
    dvdd_ring = draw_ring(cell, dvdd_inner, "n", thick=True)
    vddio_ring = draw_ring(cell, vddio_inner, "n", thick=True)
    well_top = max(dvdd_inner.y2, vddio_inner.y2) + 1000
    top = Channel(cell, ("DVDD", "VDDIO", "AB", "YB", "Y"), max(well_top + CHANNEL_GAP, top_above) + TRACK // 2)

    # n-channel sources and drains down to the bottom channel, gates up to the middle one
    for instance, drain_net, gate_net in ((inverter_n, "AB", "A"), (pulldown_1, "YB", "A"),
                                          (pulldown_2, "Y", "AB")):
        for stripe, net in stripes_and_nets(instance, "VSS", drain_net):
            bottom.pin(net, stripe.cx, stripe.y1 + PIN_INSET)
        pad = join_gates(cell, instance, top=True)
        middle.pin(gate_net, pad.cx, pad.cy)

    # the row's ring to VSS where the inverter's first source riser crosses it
    source = inverter_n.terminals("stripes")[0]
    cell.via("via1", source.cx, row_ring[0].cy)

    # p-channel sources and drains up to the top channel, gates down to the middle one
    for instance, supply, drain_net, gate_net in ((inverter_p, "DVDD", "AB", "A"), (load_1, "VDDIO", "YB", "Y"),
                                                  (load_2, "VDDIO", "Y", "YB")):
        for stripe, net in stripes_and_nets(instance, supply, drain_net):
            top.pin(net, stripe.cx, stripe.y2 - PIN_INSET)
        pad = join_gates(cell, instance, top=False)
        middle.pin(gate_net, pad.cx, pad.cy)

    # well taps to their supplies
    for ring, supply in ((dvdd_ring, "DVDD"), (vddio_ring, "VDDIO")):
        side = ring[1]
        top.pin(supply, side.x2 - 500, side.cy)

    # the three nets that cross between channels
    right = max(vddio_inner.x2 + 1600, pulldown_2.box.x2 + 1000)
    for index, net in enumerate(("AB", "YB", "Y")):
        jumper(cell, net, (bottom, middle, top), right + index * 1000)
    return bottom, middle, top


def shifter_layout(sizes=ShifterSizes(), cache=None, name="lc_level_shifter"):
    cell = Cell(name, **({"cache": cache} if cache else {}))
    bottom, middle, top = shifter_block(cell, 0, 0, sizes)

    # the substrate ring, tied to VSS from below
    tie_x = bottom.reach["VSS"][0] - 800
    bottom.reach_to("VSS", tie_x)
    tracks = {name: channel.finish() for name, channel in (("bottom", bottom), ("middle", middle), ("top", top))}
    inner = cell.extent().grown(RING_CLEARANCE)
    sides = draw_ring(cell, inner, "p", thick=True)
    tie_to_ring(cell, bottom, "VSS", tie_x, sides[0])

    cell.port("A", "m3", end_of(tracks["middle"]["A"]))
    cell.port("DVDD", "m3", end_of(tracks["top"]["DVDD"]))
    cell.port("VDDIO", "m3", end_of(tracks["top"]["VDDIO"]))
    cell.port("VSS", "m3", end_of(tracks["bottom"]["VSS"]))
    cell.port("Y", "m3", end_of(tracks["top"]["Y"], right=True))
    cell.port("YB", "m3", end_of(tracks["top"]["YB"], right=True))
    return cell


def tie_to_ring(cell, channel, net, x, side):
    """A riser from a ring's metal1 side to the net's finished track."""
    track = channel.track_y(net)
    cell.via("via1", x, side.cy)
    riser(cell, x, side.cy, track)
    cell.via("via2", x, track)


def end_of(track, right=False):
    if right:
        return Box(track.x2 - 500, track.y1, track.x2, track.y2)
    return Box(track.x1, track.y1, track.x1 + 500, track.y2)
