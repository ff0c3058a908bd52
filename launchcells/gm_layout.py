from dataclasses import replace

from .floorplan import (CHANNEL_GAP, HEAVY_RISER, JUMPER, JUMPER_PITCH, RISER, TRACK, TRACK_SPACING, Channel, Part,
                        Riser, Row, draw_row, jumper, label_tracks, nets_of, packed_jumpers, ring_rows,
                        spans_of)
from .gm import GmSizes, check as check_schematic
from .magic import Box, Cell, LayoutError, bounding
from .opamp import Size
from .opamp_layout import model
from .pair import RISER as PAIR_RISER, pair_layout
from .res_array import SEGMENT_GAP, end_contact
from .rings import RING_CLEARANCE, TAP_BAND

POWER = ("AVDD", "VSS")
# The fold current is the sink current less I_SF, a tenth of either, so a few ohms of wiring in series with
# the sinks' degeneration shift it by several per cent and G_m with it. These nets are drawn wide.
DEGENERATED = ("ra", "rb")
WIDE = 1600
ROW_GAP = 400
# I_SF of each half in parts of this many units, five in each of the two source rows
SOURCE_PARTS = 10
# fold sinks of each half in parts of this many units
SINK_PARTS = 5
PAIR_PORTS = {"GA": "INN", "GB": "INP", "SA": "sa", "SB": "sb", "DA": "da", "DB": "db"}
# metal1 of a resistor's contact head reaches this far beyond its via1 area
HEAD = 2000


def check(sizes):
    check_schematic(sizes)
    for key in ("source", "sink", "bias_cap"):
        size = getattr(sizes, key)
        if size.nf != 1 or (key != "bias_cap" and size.m != 1):
            raise LayoutError(f"{key}: the layout joins single-finger units into multi-finger parts, so each unit "
                              f"must have one finger and no multiplier, not nf = {size.nf} and m = {size.m}")
    if sizes.sources % SOURCE_PARTS:
        raise LayoutError(f"the {sizes.sources} source units of each half do not split into {SOURCE_PARTS} parts")
    if sizes.sinks % SINK_PARTS:
        raise LayoutError(f"the {sizes.sinks} sink units of each half do not split into {SINK_PARTS} parts")
    if sizes.bypass.m % 2:
        raise LayoutError(f"the {sizes.bypass.m} parts of the IBIAS capacitor do not split into two rows")


def source_rows(sizes):
    """I_SF of both halves and the bias sources, common-centroid over two rows, each between dummies."""
    unit = sizes.source
    part = replace(unit, nf=sizes.sources // SOURCE_PARTS)
    share = 1 / SOURCE_PARTS
    count = {"a": 0, "b": 0}

    def half(side):
        count[side] += 1
        return Part(f"ms{side}{count[side]}", model(unit, "p"), part, f"s{side}", "IBIAS", "AVDD", f"xms{side}",
                    share=share)

    dummy = Part("dsl", model(unit, "p"), replace(unit, nf=2), "AVDD", "AVDD", "AVDD")
    lower = [replace(dummy, name="ds1"), *(half(side) for side in "abbaa"),
             Part("mb0", model(unit, "p"), replace(unit, nf=sizes.bias_units), "IBIAS", "IBIAS", "AVDD", "xmb0"),
             *(half(side) for side in "bbaab"), replace(dummy, name="ds2")]
    upper = [replace(dummy, name="ds3"), *(half(side) for side in "baabb"),
             Part("mb1", model(unit, "p"), replace(unit, nf=sizes.bias_strips), "vbn", "IBIAS", "AVDD", "xmb1"),
             *(half(side) for side in "aabba"),
             Part("mb2", model(unit, "p"), unit, "vbnc", "IBIAS", "AVDD", "xmb2"), replace(dummy, name="ds4")]
    return lower, upper


def sink_rows(sizes):
    """The fold sinks of both halves interleaved over four rows with the sink bias diode in the middle.

    The third row, whose middle unit is a single finger, also holds the fold cascodes, their bias and the
    n-channel power-down switches.
    """
    unit = sizes.sink
    part = replace(unit, nf=sizes.sinks // SINK_PARTS)
    count = {"a": 0, "b": 0}

    def half(side):
        count[side] += 1
        return Part(f"mn{side}{count[side]}", model(unit, "n"), part, f"d{side}", "vbn", f"r{side}", f"xmn{side}",
                    heavy=True, share=1 / SINK_PARTS)

    def dummy(name):
        return Part(name, model(unit, "n"), replace(unit, nf=2), "VSS", "VSS", "VSS")

    diode = Part("mbn", model(unit, "n"), replace(unit, nf=sizes.bias_strips), "vbn", "vbn", "rbn", "xmbn")
    shifted = Part("mbs", model(unit, "n"), unit, "vbpc", "vbn", "rbs", "xmbs")
    return [[dummy("dk1"), half("a"), half("b"), half("a"), dummy("dk2")],
            [dummy("dk3"), half("b"), diode, half("b"), dummy("dk4")],
            [dummy("dk5"), half("a"), shifted, half("a"), dummy("dk6"), *cascode_parts(sizes)],
            [dummy("dk7"), half("b"), half("a"), half("b"), dummy("dk8")]]


def cascode_parts(sizes):
    n = "n"
    cascode = sizes.cascode
    return [Part("dc1", model(cascode, n), replace(cascode, nf=2), "VSS", "VSS", "VSS"),
            Part("mca", model(cascode, n), cascode, "xa", "vbnc", "da", "xmca"),
            Part("mcb", model(cascode, n), cascode, "OUT", "vbnc", "db", "xmcb"),
            Part("dc2", model(cascode, n), replace(cascode, nf=2), "VSS", "VSS", "VSS"),
            Part("mbc", model(sizes.cascode_bias, n), sizes.cascode_bias, "vbnc", "vbnc", "rbc", "xmbc"),
            Part("mndi", model(sizes.switch_n, n), sizes.switch_n, "pdb", "PD", "VSS", "xmndi"),
            Part("mpd4", model(sizes.switch_n, n), sizes.switch_n, "vbn", "PD", "VSS", "xmpd4"),
            Part("mpd5", model(sizes.switch_n, n), sizes.switch_n, "vbnc", "PD", "VSS", "xmpd5")]


def mirror_row(sizes):
    p = "p"
    mirror, cascode = sizes.mirror, sizes.pcascode
    return [Part("dm1", model(mirror, p), mirror, "AVDD", "AVDD", "AVDD"),
            Part("mma", model(mirror, p), mirror, "ya", "xa", "AVDD", "xmma"),
            Part("mmb", model(mirror, p), mirror, "yb", "xa", "AVDD", "xmmb"),
            Part("dm2", model(mirror, p), mirror, "AVDD", "AVDD", "AVDD"),
            Part("mpa", model(cascode, p), cascode, "xa", "vbpc", "ya", "xmpa"),
            Part("mpb", model(cascode, p), cascode, "OUT", "vbpc", "yb", "xmpb"),
            Part("mbp", model(sizes.pcascode_bias, p), sizes.pcascode_bias, "vbpc", "vbpc", "AVDD", "xmbp"),
            Part("mpdi", model(sizes.switch_p, p), sizes.switch_p, "pdb", "PD", "AVDD", "xmpdi"),
            Part("mpd1", model(sizes.switch_p, p), sizes.switch_p, "IBIAS", "pdb", "AVDD", "xmpd1"),
            Part("mpd2", model(sizes.switch_p, p), sizes.switch_p, "vbpc", "pdb", "AVDD", "xmpd2"),
            Part("mpd3", model(sizes.switch_p, p), sizes.switch_p, "xa", "pdb", "AVDD", "xmpd3")]


def capacitor_row(sizes):
    cap = replace(sizes.bias_cap, nf=sizes.bias_cap.m, m=1)
    return [Part("mcn", model(cap, "n"), cap, "VSS", "vbn", "VSS", "xmcn"),
            Part("mcc", model(cap, "n"), cap, "VSS", "vbnc", "VSS", "xmcc")]


def bypass_rows(sizes):
    """The MOS capacitor on IBIAS in two rows of equal parts, each in a ring of its own for the latch-up reach."""
    part = replace(sizes.bypass, m=1)
    parts = [Part(f"mci{index}", model(part, "p"), part, "AVDD", "IBIAS", "AVDD", "xmci", share=1 / sizes.bypass.m)
             for index in range(1, sizes.bypass.m + 1)]
    half = len(parts) // 2
    return [parts[:half], parts[half:]]


def strings(sizes):
    """Resistor strips from left to right, each (name, net at its lower end, net at its upper end), None for a dummy.

    The sinks' parallel strips interleave around the sink diode's strip. The two series strings of the bias lie
    outside them, each folded at alternate ends with its VSS end high and next to the parallel block, so that
    every VSS end is high and every other net's end low.
    """
    def series(prefix):
        nets = [prefix] + [f"{prefix}_{index}" for index in range(1, sizes.bias_strips)] + ["VSS"]
        strips = []
        for index in range(1, sizes.bias_strips + 1):
            upper, lower = nets[index - 1], nets[index]
            strips.append((f"{prefix}{index}", upper, lower) if index % 2 else (f"{prefix}{index}", lower, upper))
        return strips

    count = {"a": 0, "b": 0}

    def parallel(side):
        count[side] += 1
        return (f"rs{side}{count[side]}", f"r{side}", "VSS")

    sides = [("a", "b")[index % 2] for index in range(2 * sizes.strips)]
    middle = len(sides) // 2
    block = [parallel(side) for side in sides[:middle]]
    block.append(("rbn1", "rbn", "VSS"))
    block += [parallel(side) for side in reversed(sides[middle:])]
    return [None, *series("rbc"), *block, *reversed(series("rbs")), None]


def resistor_row(cell, sizes, x, y):
    """The strips standing on y nm, the links of the two strings, and a metal1 bar over the high VSS ends.

    Returns the row, whose risers reach the channel below it, and the dummy strips, which the ring ties.
    """
    geometry = cell.geometry(sizes.strip, l=sizes.strip_l)
    pitch = geometry.box.width + SEGMENT_GAP
    row = Row([])
    ends, dummies = {}, []
    for index, strip in enumerate(strings(sizes)):
        if strip is None:
            dummies.append(cell.place(f"dr{index}", sizes.strip, x + index * pitch, y, l=sizes.strip_l))
            continue
        name, low_net, high_net = strip
        one = cell.place(f"{name}", sizes.strip, x + index * pitch, y, l=sizes.strip_l)
        low, high = one.terminals("ends")
        for end, net in ((low, low_net), (high, high_net)):
            cell.contact("via1", end_contact(end))
            ends.setdefault(net, []).append(end)

    # links inside the strings, and the bar over the high VSS ends
    bar = None
    for net, boxes in ends.items():
        if net == "VSS":
            bar = cell.paint("m1", bounding(boxes))
            if len({box.cy for box in boxes}) != 1:
                raise LayoutError(f"{cell.name}: the VSS ends of the resistor row lie at two heights")
        elif len(boxes) == 2:
            cell.paint("m1", bounding(boxes))

    # every net's lower end down to the channel; VSS from the bar down between the parallel strips
    owners = ["xmna", "xmnb", "xmbn", "xmbs", "xmbc"]
    for net, boxes in ends.items():
        if net == "VSS" or len(boxes) == 2:
            continue
        width = HEAVY_RISER if net in DEGENERATED else RISER
        for box in boxes:
            row.risers.append(Riser(net, box.cx, box.cy + RISER // 2, width, None))
    gaps = [box.x2 + (pitch - box.width) // 2 for box in ends["VSS"][1:-2:2]]
    for gap in gaps:
        cell.via("via1", gap, bar.cy)
        row.risers.append(Riser("VSS", gap, bar.cy + RISER // 2, RISER, None))
        cell.carry("wire", "VSS", "m2", RISER, owners, 1 / len(gaps))
        cell.carry("cuts", "VSS", "via1", 1, owners, 1 / len(gaps))
    cell.carry("wire", "VSS", "m1", bar.height, owners)
    row.zone = bounding([one.box for one in cell.instances if one.device == sizes.strip])
    return row, dummies


def shielded(nets):
    """The source rows' tracks with AVDD between the followers' sources and IBIAS.

    A step at one input moves the two sources together, and what they couple into IBIAS, the gate of every I_SF
    unit, decays slowly: in the first drawing 47 fF each stretched the transconductor's settling to 0.1 % from
    5.7 ns to 19.8 ns at tt.
    """
    sources = [net for net in nets if net in ("sa", "sb")]
    return sources + ["AVDD"] + [net for net in nets if net not in (*sources, "AVDD")]


def absorb(cell, other, dx, dy, prefix):
    """Another cell's devices, wiring and rings moved by (dx, dy) nm into cell; its ports by name."""
    for one in other.instances:
        if any(mine.name == prefix + one.name for mine in cell.instances):
            raise LayoutError(f"{cell.name}: instance name {prefix + one.name} is used twice")
        cell.instances.append(replace(one, name=prefix + one.name, x=one.x + dx, y=one.y + dy))
    cell.shapes += [(layer, box.moved(dx, dy)) for layer, box in other.shapes]
    cell.rings += [(kind, inner.moved(dx, dy), {prefix + name for name in judged})
                   for kind, inner, judged in other.rings]
    return {name: (layer, box.moved(dx, dy)) for name, layer, box in other.ports}


def gm_layout(sizes=GmSizes(), cache=None, name="lc_gm"):
    check(sizes)
    cell = Cell(name, **({"cache": cache} if cache else {}))
    widths = {net: WIDE for net in (*POWER, *DEGENERATED)}
    channels, rows = [], []
    y = 0

    def channel_under(nets):
        channel = Channel(cell, nets, y + sum(widths.get(net, TRACK) + TRACK_SPACING for net in nets), widths)
        channels.append(channel)
        return channel.y[nets[0]] + widths.get(nets[0], TRACK) // 2

    def ring_of(kind, rail, parts_of_rows, order=lambda nets: nets):
        nonlocal y
        drawn = []
        for index, parts in enumerate(parts_of_rows):
            top = channel_under(order(nets_of(parts, rail)))
            lift = CHANNEL_GAP + (TAP_BAND + RING_CLEARANCE if index == 0 else 0)
            row = draw_row(cell, parts, 0, top + lift, rail)
            drawn.append(row)
            y = row.zone.y2 + ROW_GAP
        sides = ring_rows(cell, drawn, kind, rail)
        rows.extend(drawn)
        y = sides[1].y2 + ROW_GAP + RING_CLEARANCE
        return drawn, sides

    # resistors below the bias capacitors, in one ring
    nets = ["VSS", "ra", "rb", "rbn", "rbc", "rbs"]
    top = channel_under(nets)
    strip_row, dummies = resistor_row(cell, sizes, 0, top + CHANNEL_GAP + TAP_BAND + RING_CLEARANCE)
    y = strip_row.zone.y2 + ROW_GAP
    capacitors = capacitor_row(sizes)
    top = channel_under(nets_of(capacitors, "VSS"))
    capacitor = draw_row(cell, capacitors, 0, top + CHANNEL_GAP, "VSS")
    sides = ring_rows(cell, [strip_row, capacitor], "p", "VSS")
    rows += [strip_row, capacitor]
    inner = strip_row.inner
    for dummy in dummies:
        for end in dummy.terminals("ends"):
            edge = inner.x1 if end.cx < inner.cx else inner.x2
            cell.paint("m1", Box(min(edge, end.x1), end.y1, max(edge, end.x2), end.y2))
    y = sides[1].y2 + ROW_GAP + RING_CLEARANCE

    # fold sinks with the cascodes and their bias
    sinks = sink_rows(sizes)
    ring_of("p", "VSS", sinks[:2])
    ring_of("p", "VSS", sinks[2:])

    # the degenerated pair with its risers on the jumper grid, and right of it the output mirror, both over one
    # channel; the pair's well is tied from its lower side
    pair = pair_layout(sizes.pair, cell.cache)
    pair_box = pair.extent()
    mirror = mirror_row(sizes)
    top = channel_under(nets_of(mirror, "AVDD"))
    riser_x = min(box.x1 for _name, layer, box in pair.ports if layer == "m3")
    dx = -((riser_x + PAIR_RISER // 2) % JUMPER_PITCH)
    dy = top + CHANNEL_GAP - pair_box.y1
    ports = absorb(cell, pair, dx, dy, "xpair_")
    well = cell.rings[-1][1]
    tie_x = well.x1 + 2 * RISER
    cell.via("via1", tie_x, well.y1 - TAP_BAND // 2)
    pair_zone = pair_box.moved(dx, dy)
    mirror_x = pair_zone.x2 + RING_CLEARANCE + TAP_BAND + 2 * JUMPER_PITCH
    output = draw_row(cell, mirror, mirror_x, top + CHANNEL_GAP + TAP_BAND + RING_CLEARANCE, "AVDD")
    sides = ring_rows(cell, [output], "n", "AVDD")
    rows.append(Row([], risers=[Riser("AVDD", tie_x, well.y1 - TAP_BAND // 2 + RISER // 2, RISER, None),
                                *output.risers], zone=bounding([pair_zone, output.zone])))
    y = max(pair_zone.y2, sides[1].y2) + ROW_GAP + RING_CLEARANCE

    ring_of("n", "AVDD", source_rows(sizes), shielded)
    for row in bypass_rows(sizes):
        ring_of("n", "AVDD", [row])

    for row, channel in zip(rows, channels):
        for riser in row.risers:
            channel.land(riser, riser.width > RISER)

    # jumpers: the pair's nets on its risers' columns, every other net at the middle of its risers, the supplies
    # in wide columns right of those
    spans = spans_of(channels)
    columns, jumpers = {}, {}
    for port, net in PAIR_PORTS.items():
        box = ports[port][1]
        y1, y2 = spans.get(net, (box.cy, box.cy))
        high = 10 ** 9 if net in ("INP", "INN") else max(y2, box.y2)
        columns.setdefault(box.cx, []).append((min(y1, box.y1), high))
        cell.via("via3", box.cx, box.y2 - 250)
        jumpers[net] = jumper(cell, net, channels, box.cx, JUMPER) if net in spans else None

    packed = sorted((net for net in spans if net not in (*POWER, *DEGENERATED, *PAIR_PORTS.values())
                     and (net in ("IBIAS", "PD", "OUT") or spans[net][0] != spans[net][1])),
                    key=lambda net: spans[net][0] - spans[net][1])
    jumpers.update(packed_jumpers(cell, packed, spans, channels, columns))
    rings = [inner for _kind, inner, _judged in cell.rings]
    x = max(max(columns), max(ring.x2 for ring in rings)) + 2 * JUMPER_PITCH
    for net in (*DEGENERATED, *POWER):
        jumpers[net] = jumper(cell, net, channels, x, WIDE)
        x += 2 * JUMPER_PITCH + WIDE
    tracks = [channel.finish() for channel in channels]

    # the pair's jumpers reach its risers; the inputs run up to the cell's top edge
    extent = cell.extent()
    for port, net in PAIR_PORTS.items():
        box, line = ports[port][1], jumpers[net]
        y1 = min(box.y2 - 500, line.y1 if line else box.y2 - 500)
        y2 = extent.y2 if net in ("INP", "INN") else max(box.y2, line.y2 if line else box.y2)
        jumpers[net] = cell.paint("m4", Box(box.cx - JUMPER // 2, y1, box.cx + JUMPER // 2, y2))

    for net in ("INP", "INN", "OUT", "IBIAS", "PD", "AVDD", "VSS"):
        line = jumpers[net]
        cell.port(net, "m4", Box(line.x1, max(line.y1, line.y2 - 500), line.x2, line.y2))
    label_tracks(cell, ("sa", "sb", "da", "db", "xa", "vbn", "vbnc", "vbpc"), tracks)
    return cell
