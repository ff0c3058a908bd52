from .bias import BiasSizes, bias_schematic
from .magic import GRID_NM, Box, Cell, LayoutError, bounding, device, generator_params, um
from .opamp import THIN
from .res_array import SEGMENT_GAP, end_contact
from .rings import RING_CLEARANCE, TAP_BAND, WELL_OVERLAP, draw_ring
from .route import JUMPER, TRACK, Channel
from .rows import (BUS_SPACING, RAIL, RAIL_CLEARANCE, STUB, UNIT_GAP, bus, drop, frame_unit, place_row,
                   stack_buses, stub)
from .shifter import end_of, stripes_and_nets, tie_to_ring

BUS = 400
STRIPE_MARGIN = 200
GATE_GAP = 600
CHANNEL_GAP = 800
PIN_INSET = 200
# a unit's fingers carry the reference row's five buses
W_LEAST = 5 * BUS + 4 * BUS_SPACING + 2 * STRIPE_MARGIN

# between the frames of the small start-up and power-down devices, and left of the n-channel ones for the
# riser that ties their sources' track to the ring
DEVICE_GAP = 700
TIE_ROOM = 3000
# a short device's gate bar lies 0.16 um from its diffusion stripes, too near for a via's metal1 pad
GATE_STUB = 400

# At L = 0.15 um the stripes of a device lie 0.44 um apart, too near for the usual via pads and risers. These
# are no wider than NARROW, so that neighbouring ones keep 0.14 um apart on metal1 and metal2.
NARROW = 280
PAD = 320
CUT_VIA1 = 260
CUT_VIA2 = 280
VIA2_PAD = 370
VIA2_TOP = 500

SPINE_PITCH = 1000
SPINE_GAP = 1500
PORT = 500
SPINES = ("nbias", "pbias", "kick", "pdb")


def check(sizes):
    for key in ("diode", "mirror", "output", "startup_pullup", "startup_sense", "startup_inject",
                "switch_p", "switch_n"):
        size = getattr(sizes, key)
        if size.m != 1:
            raise LayoutError(f"{key}: the layout draws one device of each size, so m must be 1, not {size.m}")
    if sizes.output != sizes.diode:
        raise LayoutError("the output sinks are drawn as units of the diode's size, so output must equal diode")
    if sizes.diode.w < W_LEAST / 1000 - 1e-9:
        raise LayoutError(f"the reference row's fingers must be at least {um(W_LEAST)} um wide for its five "
                          f"buses, not {sizes.diode.w} um")
    for whole, key in ((sizes.ratio, "ratio"), (sizes.gm_units, "gm_units")):
        if int(whole) != whole or whole < 1:
            raise LayoutError(f"{key} must be a whole number of at least 1, not {whole}")
    for polarity, size in (("n", sizes.diode), ("p", sizes.mirror), ("p", sizes.startup_pullup),
                           ("n", sizes.startup_sense), ("n", sizes.startup_inject), ("p", sizes.switch_p),
                           ("n", sizes.switch_n)):
        generator_params(size.device or THIN[polarity], w=size.w, l=size.l, nf=size.nf)
    if device(sizes.resistor).kind != "resistor":
        raise LayoutError(f"RS must be a res_high_po segment, not {sizes.resistor}")
    generator_params(sizes.resistor, l=sizes.resistor_l)


def reference_roles(sizes):
    half = sizes.ratio // 2
    return ["D", "PA"] + ["N2"] * half + ["N1"] + ["N2"] * (sizes.ratio - half) + ["PB", "D"]


def output_roles(sizes):
    pattern = ("A", "B", "B", "A")
    return ["D"] + [pattern[index % 4] for index in range(2 * sizes.gm_units)] + ["D"]


def narrow_pin(cell, channel, net, x, y):
    """A metal1 point joined to the net's track, with pads and riser no wider than NARROW."""
    track = channel.track_y(net)
    cell.paint("m1", Box.centred(x, y, NARROW, PAD))
    cell.paint("via1", Box.centred(x, y, CUT_VIA1, CUT_VIA1))
    cell.paint("m2", Box(x - NARROW // 2, min(y, track) - VIA2_PAD // 2, x + NARROW // 2,
                         max(y, track) + VIA2_PAD // 2))
    cell.paint("via2", Box.centred(x, track, CUT_VIA2, CUT_VIA2))
    cell.paint("m3", Box.centred(x, track, VIA2_TOP, VIA2_TOP))
    channel.reach_to(net, x)


def place_small(cell, devices, x, y):
    """Small devices side by side from x nm, each framed like a unit, the lower edges of their frames at y nm."""
    placed = []
    for name, polarity, size, drain, gate in devices:
        kind = size.device or THIN[polarity]
        shape = cell.geometry(kind, w=size.w, l=size.l, nf=size.nf)
        one = cell.place(name, kind, x + RAIL_CLEARANCE + RAIL - shape.terminals["stripes"][0].x1,
                         y - min(pad.y1 for pad in shape.terminals["gates"]), w=size.w, l=size.l, nf=size.nf)
        placed.append((frame_unit(cell, "S", one), drain, gate))
        x = placed[-1][0].frame.x2 + DEVICE_GAP
    return placed


def gate_point(cell, bar, top):
    """The point GATE_STUB beyond a gate bar, joined to it by a metal1 stub."""
    y = bar.y2 + GATE_STUB if top else bar.y1 - GATE_STUB
    cell.paint("m1", Box(bar.cx - STUB // 2, min(bar.y1, y - PAD // 2), bar.cx + STUB // 2,
                         max(bar.y2, y + PAD // 2)))
    return bar.cx, y


def spine(cell, x, tracks, lines):
    """A metal4 spine at x joining a net's channel tracks and its metal2 buses."""
    ys = []
    for channel, net in tracks:
        y = channel.track_y(net)
        cell.via("via3", x, y)
        channel.reach_to(net, x)
        ys.append(y)
    for line in lines:
        cell.via("via2", x, line.cy)
        cell.via("via3", x, line.cy)
        ys.append(line.cy)
    return cell.paint("m4", Box(x - JUMPER // 2, min(ys) - JUMPER // 2, x + JUMPER // 2, max(ys) + JUMPER // 2))


def bias_layout(sizes=BiasSizes(), cache=None, name="lc_bias"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    unit = sizes.diode
    nfet = unit.device or THIN["n"]

    # matched n-channel rows: the reference row below, the output sinks above, one gate bus between them
    pads = cell.geometry(nfet, w=unit.w, l=unit.l, nf=unit.nf).terminals["gates"]
    gate_y = max(pad.y2 for pad in pads) + GATE_GAP + BUS // 2
    upper = place_row(cell, "out", output_roles(sizes), nfet, unit.w, unit.l, unit.nf, 0,
                      gate_y + BUS // 2 + GATE_GAP - min(pad.y1 for pad in pads))
    roles = reference_roles(sizes)
    offset = (len(upper) - len(roles)) * (upper[1].frame.x1 - upper[0].frame.x1) // 2
    lower = place_row(cell, "ref", roles, nfet, unit.w, unit.l, unit.nf, offset - offset % GRID_NM, 0)
    lower_active = [u for u in lower if u.role != "D"]
    upper_active = [u for u in upper if u.role != "D"]
    rows_box = bounding(u.frame for u in lower + upper)

    # start-up sense and injector and the n-channel switches above the rows: sources and drains down to the
    # bottom channel, gates up
    bottom = Channel(cell, ("VSS", "nbias", "pbias", "kick", "pdb"), rows_box.y2 + CHANNEL_GAP + TRACK // 2)
    n_devices = place_small(cell, (("msu2", "n", sizes.startup_sense, "kick", "nbias"),
                                   ("msu3", "n", sizes.startup_inject, "pbias", "kick"),
                                   ("mndi", "n", sizes.switch_n, "pdb", "PD"),
                                   ("mpd2", "n", sizes.switch_n, "nbias", "PD"),
                                   ("mpd3", "n", sizes.switch_n, "kick", "PD")),
                            rows_box.x1 + TIE_ROOM, bottom.track_y("pdb") + TRACK // 2 + CHANNEL_GAP)
    for one, drain, _gate in n_devices:
        for stripe, net in stripes_and_nets(one.instance, "VSS", drain):
            narrow_pin(cell, bottom, net, stripe.cx, stripe.cy)
    n_gates = [gate_point(cell, one.top, top=True) for one, _drain, _gate in n_devices]

    # a substrate ring of the n-channel devices' own keeps them within the taps' latch-up reach
    right_x = max(rows_box.x2, max(one.frame.x2 for one, _drain, _gate in n_devices))
    inner = Box(rows_box.x1, rows_box.y1, right_x, max(y for _x, y in n_gates) + PAD // 2).grown(RING_CLEARANCE)
    row_ring = draw_ring(cell, inner, "p")
    ring_left = inner.x1 - TAP_BAND
    for u, side in ((upper[0], inner.x1), (upper[-1], inner.x2)):
        cell.paint("m1", Box(min(side, u.frame.x1), u.frame.y1, max(side, u.frame.x2), u.frame.y2))

    # gates of the small n-channel devices up, and of the p-channel devices down, to the middle channel
    middle = Channel(cell, ("nbias", "kick", "PD", "pbias", "pdb"), inner.y2 + TAP_BAND + CHANNEL_GAP + TRACK // 2)
    for (_one, _drain, gate), (x, y) in zip(n_devices, n_gates):
        middle.pin(gate, x, y)

    # p-channel devices in one well: MP1 and MP2 between dummies, then the start-up pull-up and the switches,
    # the lower edges of their frames level
    mirror = sizes.mirror
    pfet = mirror.device or THIN["p"]
    level = (middle.track_y("pdb") + TRACK // 2 + CHANNEL_GAP + WELL_OVERLAP + TAP_BAND + RING_CLEARANCE
             + GATE_STUB + PAD // 2)
    mirror_pads = cell.geometry(pfet, w=mirror.w, l=mirror.l, nf=mirror.nf).terminals["gates"]
    mirror_row = place_row(cell, "mir", ["D", "P1", "P2", "D"], pfet, mirror.w, mirror.l, mirror.nf, rows_box.x1,
                           level - min(pad.y1 for pad in mirror_pads))
    p_devices = place_small(cell, (("msu1", "p", sizes.startup_pullup, "kick", "PD"),
                                   ("mpdi", "p", sizes.switch_p, "pdb", "PD"),
                                   ("mpd1", "p", sizes.switch_p, "pbias", "pdb")),
                            mirror_row[-1].frame.x2 + UNIT_GAP, level)
    p_gates = [gate_point(cell, one.bottom, top=False) for one, _drain, _gate in p_devices]
    p_units = mirror_row + [one for one, _drain, _gate in p_devices]
    well_box = bounding([u.frame for u in p_units] + [u.instance.box for u in p_units])
    well_inner = Box(well_box.x1, min(y for _x, y in p_gates) - PAD // 2, well_box.x2,
                     well_box.y2).grown(RING_CLEARANCE)
    well = draw_ring(cell, well_inner, "n")

    # p-channel sources and drains up to the top channel
    top = Channel(cell, ("AVDD", "nbias", "pbias", "kick", "pdb"),
                  well_inner.y2 + TAP_BAND + WELL_OVERLAP + CHANNEL_GAP + TRACK // 2)
    for u in mirror_row:
        if u.role == "D":
            top.pin("AVDD", u.frame.cx, u.stripes[0].y2 - PIN_INSET)
            continue
        for stripe, net in stripes_and_nets(u.instance, "AVDD", "nbias" if u.role == "P1" else "pbias"):
            top.pin(net, stripe.cx, stripe.y2 - PIN_INSET)
        middle.pin("pbias", u.bottom.cx, u.bottom.cy)
    for (one, drain, gate), (x, y) in zip(p_devices, p_gates):
        for stripe, net in stripes_and_nets(one.instance, "AVDD", drain):
            narrow_pin(cell, top, net, stripe.cx, stripe.cy)
        middle.pin(gate, x, y)
    top.pin("AVDD", well[1].x2 - 500, well[1].cy)

    # reference row buses: the outputs leave at both ends, nbias and pbias reach their spines on the right
    spines_x = max(inner.x2 + TAP_BAND, well_inner.x2 + TAP_BAND + WELL_OVERLAP) + SPINE_GAP
    spines = {net: spines_x + index * SPINE_PITCH for index, net in enumerate(SPINES)}
    right = spines_x + len(SPINES) * SPINE_PITCH + PORT
    left = ring_left - SPINE_GAP - PORT
    stripe = lower_active[0].stripes[0]
    levels = stack_buses(stripe.y2 - STRIPE_MARGIN, ("nbias", "pbias", "IOP", "rs", "VSS"), (BUS,) * 5,
                         stripe.y1 + STRIPE_MARGIN)
    reference = {role: [u for u in lower_active if u.role == role] for role in ("PA", "PB", "N1", "N2")}
    lines = {
        "nbias": bus(cell, levels["nbias"], BUS, reference["N1"][0].drains[0].cx - 250, spines["nbias"] + 250),
        "pbias": bus(cell, levels["pbias"], BUS, reference["N2"][0].drains[0].cx - 250, spines["pbias"] + 250),
        "IOPA": bus(cell, levels["IOP"], BUS, left, reference["PA"][0].drains[-1].cx + 250),
        "IOPB": bus(cell, levels["IOP"], BUS, reference["PB"][0].drains[0].cx - 250, right),
        "VSS": bus(cell, levels["VSS"], BUS, ring_left, lower[-1].frame.x2),
    }
    drains = {"N1": "nbias", "N2": "pbias", "PA": "IOPA", "PB": "IOPB"}
    for u in lower_active:
        for stripe in u.drains:
            drop(cell, stripe, lines[drains[u.role]])
        if u.role != "N2":
            for stripe in u.sources:
                drop(cell, stripe, lines["VSS"])
    for u in (lower[0], lower[-1]):
        cell.via("via1", u.frame.cx, lines["VSS"].cy)
    cell.via("via1", ring_left + TAP_BAND // 2, lines["VSS"].cy)

    # output row buses
    stripe = upper_active[0].stripes[0]
    output_levels = stack_buses(stripe.y2 - STRIPE_MARGIN, ("IGMA", "IGMB", "VSS"), (BUS,) * 3,
                                stripe.y1 + STRIPE_MARGIN)
    sinks = {role: [u for u in upper_active if u.role == role] for role in ("A", "B")}
    outputs = {
        "IGMA": bus(cell, output_levels["IGMA"], BUS, left, sinks["A"][-1].drains[-1].cx + 250),
        "IGMB": bus(cell, output_levels["IGMB"], BUS, sinks["B"][0].drains[0].cx - 250, right),
        "VSS": bus(cell, output_levels["VSS"], BUS, upper[0].frame.x1, upper[-1].frame.x2),
    }
    for u in upper_active:
        for stripe in u.drains:
            drop(cell, stripe, outputs["IGM" + u.role])
        for stripe in u.sources:
            drop(cell, stripe, outputs["VSS"])
    for u in (upper[0], upper[-1]):
        cell.via("via1", u.frame.cx, outputs["VSS"].cy)

    # gate bus between the rows
    gate = bus(cell, gate_y, BUS, min(u.frame.x1 for u in lower_active + upper_active), spines["nbias"] + 250)
    for u in lower_active:
        stub(cell, u.top, gate)
    for u in upper_active:
        stub(cell, u.bottom, gate)

    # spines, and the small devices' sources tied to the row ring
    tie_x = bottom.reach["VSS"][0] - TIE_ROOM // 2
    bottom.reach_to("VSS", tie_x)
    spine(cell, spines["nbias"], [(bottom, "nbias"), (middle, "nbias"), (top, "nbias")], [lines["nbias"], gate])
    spine(cell, spines["pbias"], [(bottom, "pbias"), (middle, "pbias"), (top, "pbias")], [lines["pbias"]])
    for net in ("kick", "pdb"):
        spine(cell, spines[net], [(bottom, net), (middle, net), (top, net)], [])
    tracks = {key: channel.finish() for key, channel in (("bottom", bottom), ("middle", middle), ("top", top))}
    tie_to_ring(cell, bottom, "VSS", tie_x, row_ring[1])

    # RS between dummy segments left of the rows, its lower end level with the rs bus
    resistor = cell.geometry(sizes.resistor, l=sizes.resistor_l)
    segment_x = left - SEGMENT_GAP - 3 * resistor.box.width - 2 * SEGMENT_GAP
    segment_y = levels["rs"] - resistor.terminals["ends"][0].cy
    segments = [cell.place(one, sizes.resistor, segment_x + index * (resistor.box.width + SEGMENT_GAP), segment_y,
                           l=sizes.resistor_l) for index, one in enumerate(("rsD1", "rs", "rsD2"))]
    rs_low, rs_high = segments[1].terminals("ends")
    cell.contact("via1", end_contact(rs_low))
    bus(cell, levels["rs"], BUS, rs_low.cx, reference["N2"][-1].sources[-1].cx + 250)
    for u in reference["N2"]:
        for stripe in u.sources:
            cell.via("via1", stripe.cx, levels["rs"])

    # outer substrate ring, tied to the row ring, to RS's VSS end and to the dummy segments
    outer = cell.extent().grown(RING_CLEARANCE)
    draw_ring(cell, outer, "p")
    bridge_x = inner.x1 + 2000
    cell.paint("m1", Box(bridge_x, outer.y1, bridge_x + 1000, inner.y1 - TAP_BAND))
    cell.paint("m1", Box(rs_high.x1, rs_high.y1, rs_high.x2, outer.y2))
    for one in (segments[0], segments[2]):
        low, high = one.terminals("ends")
        cell.paint("m1", Box(low.x1, outer.y1, low.x2, low.y2))
        cell.paint("m1", Box(high.x1, high.y1, high.x2, outer.y2))

    # ports and probed nets
    cell.port("IOPA", "m2", end_of(lines["IOPA"]))
    cell.port("IOPB", "m2", end_of(lines["IOPB"], right=True))
    cell.port("IGMA", "m2", end_of(outputs["IGMA"]))
    cell.port("IGMB", "m2", end_of(outputs["IGMB"], right=True))
    cell.port("PD", "m3", end_of(tracks["middle"]["PD"]))
    cell.port("AVDD", "m3", end_of(tracks["top"]["AVDD"]))
    cell.port("VSS", "m3", end_of(tracks["bottom"]["VSS"]))
    cell.label("nbias", "m3", end_of(tracks["middle"]["nbias"]))
    cell.label("pbias", "m3", end_of(tracks["middle"]["pbias"]))
    record_straps(cell, sizes)
    return cell


# the schematic's instance of each drawn part, and the part's share of its current
OWNERS = {"refPA": "xmo_iopa", "refPB": "xmo_iopb", "refN1": "xmn1", "mirP1": "xmp1", "mirP2": "xmp2"}


def owner_of(name, sizes):
    for prefix, owner in OWNERS.items():
        if name.startswith(prefix):
            return owner, 1.0
    if name.startswith("refN2"):
        return f"xmn2_{name[len('refN2'):]}", 1.0
    if name.startswith(("outA", "outB")):
        return f"xmo_igm{name[3].lower()}", 1 / sizes.gm_units
    return f"x{name}", 1.0


def record_straps(cell, sizes):
    """Every transistor's stripes and RS's ends for the metal width check, which names each device's current.

    No net of the bias carries 1 mA, so the check judges none of them; the record keeps every device named.
    """
    nets = {f"x{one.name.lower()}": one.nets for one in bias_schematic(sizes).elements}
    for one in cell.instances:
        if one.name.startswith(("outD", "refD", "mirD", "rsD")):
            continue
        owner, share = owner_of(one.name, sizes)
        if one.device.startswith("res_"):
            first, second = nets[owner][:2]
            for end, net in zip(one.terminals("ends"), (first, second)):
                cell.carry("wire", net, "m1", end.width, [owner])
            continue
        drain, _gate, source = nets[owner][:3]
        stripes = one.terminals("stripes")
        fingers = len(stripes) - 1
        for index, stripe in enumerate(stripes):
            served = (1 if index in (0, fingers) else 2) / fingers
            cell.carry("wire", drain if index % 2 else source, "m1", stripe.width, [owner], share * served)
