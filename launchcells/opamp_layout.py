from dataclasses import replace

from .floorplan import (CHANNEL_GAP, JUMPER, JUMPER_PITCH, RISER, TRACK, TRACK_SPACING, Channel, Part, draw_row, jumper,
                        label_tracks, nets_of, packed_jumpers, ring_rows, spans_of)
from .magic import Box, Cell, LayoutError, bounding, snap
from .opamp import THIN, OpampSizes, Size
from .rings import RING_CLEARANCE, TAP_BAND, draw_ring

POWER = ("AVDD", "VSS", "OUT")
PLATES = ("fb", "sb", "OUT")
WIDE = 1600
# the plates' jumpers keep room for the via4 pads that land on them
PLATE_PITCH = 2500
CAPACITOR_GAP = 3000
# the two top plates' metal5 links, each 1.6 um wide, keep 1.6 um apart (met5.1, met5.2)
LINK_SPACING = 3200
ROW_GAP = 400


def model(size, polarity):
    return size.device or THIN[polarity]


def units(prefix, size, count):
    """A device of size split into count equal parts, for interleaving."""
    if size.nf % count:
        raise ValueError(f"{prefix}: {size.nf} fingers do not split into {count} parts")
    return replace(size, nf=size.nf // count)


def groups_of(sizes):
    """Pairs of rows from the bottom up, each pair in one ring: (ring kind, rail, parts of each row)."""
    n, p = "n", "p"
    switch_n, switch_p = Size(0.5, 0.15), Size(1, 0.15)

    def part(name, polarity, size, drain, gate, source, heavy=False, owner=None, share=1.0):
        return Part(name, model(size, polarity), size, drain, gate, source, owner or f"x{name}", heavy, share)

    def dummy(name, polarity, size, rail):
        return Part(name, model(size, polarity), replace(size, nf=min(size.nf, 2)), rail, rail, rail)

    pair, cascode_n, cascode_p, tail = (units("m1", sizes.pair, 2), units("m11", sizes.ncascode, 2),
                                        units("m7", sizes.pcascode, 2), units("mt", sizes.tail, 2))
    # top sources of two devices each are drawn as four parts, common-centroid
    source = replace(sizes.source, m=1)
    if sizes.source.m == 1:
        sources = [part("m5", p, source, "fa", "IBIAS", "AVDD"), part("m6", p, source, "fb", "IBIAS", "AVDD")]
    elif sizes.source.m == 2:
        sources = [part("m5a", p, source, "fa", "IBIAS", "AVDD", owner="xm5", share=0.5),
                   part("m6a", p, source, "fb", "IBIAS", "AVDD", owner="xm6", share=0.5),
                   part("m6b", p, source, "fb", "IBIAS", "AVDD", owner="xm6", share=0.5),
                   part("m5b", p, source, "fa", "IBIAS", "AVDD", owner="xm5", share=0.5)]
    else:
        raise LayoutError(f"source: m = {sizes.source.m}, and the top sources are drawn as one or two devices")

    rows = [
        ("p", "VSS", [
            dummy("dn1", n, sizes.bias_n, "VSS"),
            part("mb2", n, sizes.bias_n, "vbn", "vbn", "VSS"),
            part("mb3", n, sizes.bias_n_branch, "vbpc", "vbn", "VSS"),
            part("mr3", n, sizes.bias_n_branch, "vfp", "vbn", "VSS"),
            dummy("dn2", n, sizes.bias_n, "VSS"),
            part("mb6", n, sizes.bias_ncascode, "vbnc", "vbnc", "VSS"),
            part("mndi", n, switch_n, "pdb", "PD", "VSS"),
            part("mpd4", n, switch_n, "vbn", "PD", "VSS"),
            part("mpd5", n, switch_n, "vbnc", "PD", "VSS"),
            part("mpd6", n, switch_n, "vfn", "PD", "VSS"),
        ]),
        ("p", "VSS", [
            dummy("dt1", n, tail, "VSS"),
            part("mta", n, tail, "tail", "vbn", "VSS", owner="xmt", share=0.5),
            part("mtb", n, tail, "tail", "vbn", "VSS", owner="xmt", share=0.5),
            dummy("dt2", n, tail, "VSS"),
        ]),
        ("p", "VSS", [
            dummy("dm1", n, sizes.sink, "VSS"),
            part("m9", n, sizes.sink, "sa", "da", "VSS"),
            part("m10", n, sizes.sink, "sb", "da", "VSS"),
            dummy("dm2", n, sizes.sink, "VSS"),
        ]),
        ("p", "VSS", [
            dummy("dc1", n, cascode_n, "VSS"),
            part("m11a", n, cascode_n, "da", "vbnc", "sa", owner="xm11", share=0.5),
            part("m12a", n, cascode_n, "gn", "vbnc", "sb", owner="xm12", share=0.5),
            part("m12b", n, cascode_n, "gn", "vbnc", "sb", owner="xm12", share=0.5),
            part("m11b", n, cascode_n, "da", "vbnc", "sa", owner="xm11", share=0.5),
            dummy("dc2", n, cascode_n, "VSS"),
        ]),
        ("p", "VSS", [
            dummy("dp1", n, pair, "VSS"),
            part("m1a", n, pair, "fa", "INM", "tail", owner="xm1", share=0.5),
            part("m2a", n, pair, "fb", "INP", "tail", owner="xm2", share=0.5),
            part("m2b", n, pair, "fb", "INP", "tail", owner="xm2", share=0.5),
            part("m1b", n, pair, "fa", "INM", "tail", owner="xm1", share=0.5),
            dummy("dp2", n, pair, "VSS"),
        ]),
        ("p", "VSS", [
            part("mr6", n, sizes.replica_out_n, "rn", "rn", "VSS"),
            part("mr5", n, sizes.replica_float_n, "vfn", "vfn", "rn"),
            part("mon", n, sizes.out_n, "OUT", "gn", "VSS", heavy=True),
            part("mfn", n, sizes.float_n, "ca", "vfn", "da"),
            part("mabn", n, sizes.float_n, "gp", "vfn", "gn"),
            part("mpd8", n, switch_n, "gn", "PD", "VSS"),
        ]),
        ("n", "AVDD", [
            part("mr1", p, sizes.replica_out_p, "rp", "rp", "AVDD"),
            part("mr2", p, sizes.replica_float_p, "vfp", "vfp", "rp"),
            part("mfp", p, sizes.float_p, "da", "vfp", "ca"),
            part("mabp", p, sizes.float_p, "gn", "vfp", "gp"),
            part("mop", p, sizes.out_p, "OUT", "gp", "AVDD", heavy=True),
            part("mpd7", p, switch_p, "gp", "pdb", "AVDD"),
        ]),
        ("n", "AVDD", [
            dummy("dq1", p, cascode_p, "AVDD"),
            part("m7a", p, cascode_p, "ca", "vbpc", "fa", owner="xm7", share=0.5),
            part("m8a", p, cascode_p, "gp", "vbpc", "fb", owner="xm8", share=0.5),
            part("m8b", p, cascode_p, "gp", "vbpc", "fb", owner="xm8", share=0.5),
            part("m7b", p, cascode_p, "ca", "vbpc", "fa", owner="xm7", share=0.5),
            dummy("dq2", p, cascode_p, "AVDD"),
        ]),
        ("n", "AVDD", [dummy("ds1", p, source, "AVDD"), *sources, dummy("ds2", p, source, "AVDD")]),
        ("n", "AVDD", [
            dummy("db1", p, sizes.bias_p, "AVDD"),
            part("mb0", p, sizes.bias_p, "IBIAS", "IBIAS", "AVDD"),
            part("mb1", p, sizes.bias_p, "vbn", "IBIAS", "AVDD"),
            part("mb5", p, sizes.bias_p_branch, "vbnc", "IBIAS", "AVDD"),
            part("mr4", p, sizes.bias_p_branch, "vfn", "IBIAS", "AVDD"),
            dummy("db2", p, sizes.bias_p, "AVDD"),
            part("mb4", p, sizes.bias_pcascode, "vbpc", "vbpc", "AVDD"),
            part("mpdi", p, switch_p, "pdb", "PD", "AVDD"),
            part("mpd1", p, switch_p, "IBIAS", "pdb", "AVDD"),
            part("mpd2", p, switch_p, "vbpc", "pdb", "AVDD"),
            part("mpd3", p, switch_p, "vfp", "pdb", "AVDD"),
        ]),
    ]
    return [(rows[k][0], rows[k][1], [rows[k][2], rows[k + 1][2]]) for k in range(0, len(rows), 2)]


def opamp_layout(sizes=OpampSizes(), cache=None, name="lc_opamp"):
    cell = Cell(name, **({"cache": cache} if cache else {}))
    widths = {net: WIDE for net in POWER}

    # pairs of rows from the bottom up, each row above the channel that its risers reach
    channels, rows = [], []
    y = 0
    for kind, rail, group in groups_of(sizes):
        pair = []
        for index, parts in enumerate(group):
            nets = nets_of(parts, rail)
            channel = Channel(cell, nets, y + sum(widths.get(net, TRACK) + TRACK_SPACING for net in nets), widths)
            top = channel.y[nets[0]] + widths.get(nets[0], TRACK) // 2
            lift = CHANNEL_GAP + (TAP_BAND + RING_CLEARANCE if index == 0 else 0)
            row = draw_row(cell, parts, 0, top + lift, rail)
            channels.append(channel)
            pair.append(row)
            y = row.zone.y2 + ROW_GAP
        sides = ring_rows(cell, pair, kind, rail)
        rows += pair
        y = sides[1].y2 + ROW_GAP + RING_CLEARANCE
    for row, channel in zip(rows, channels):
        for riser in row.risers:
            channel.land(riser, riser.width > RISER)

    # jumpers: the plates' nets and OUT left of the rows beside the capacitors, every other net over the rows
    # at the middle of its risers, which keeps its tracks short, and the supplies in one column right of those
    spans = spans_of(channels)
    rings = {id(row.inner): row.inner for row in rows}.values()
    jumpers = {}
    x = min(ring.x1 for ring in rings) - TAP_BAND - 1500
    for net in PLATES:
        jumpers[net] = jumper(cell, net, channels, x, WIDE if net == "OUT" else JUMPER)
        x -= PLATE_PITCH
    # the inputs are labelled on their one track, which then ends at the pair's gate risers
    ports = ("IBIAS", "PD")
    packed = sorted((net for net in spans if net not in (*PLATES, "AVDD", "VSS")
                     and (net in ports or spans[net][0] != spans[net][1])),
                    key=lambda net: spans[net][0] - spans[net][1])
    columns = {}
    jumpers.update(packed_jumpers(cell, packed, spans, channels, columns))
    x = max(columns, default=max(ring.x2 for ring in rings)) + 2 * JUMPER_PITCH
    for net in ("AVDD", "VSS"):
        jumpers[net] = jumper(cell, net, channels, x, WIDE)
    tracks = [channel.finish() for channel in channels]

    # split compensation left of the plates' jumpers, level with the input pair and the NMOS output row, so
    # that the links run where there are no tracks: bottom plates on OUT through metal3, top plates through
    # metal5 to their jumpers
    pair_row, output_row = rows[4], rows[5]
    geometry = {size: cell.geometry("cap_mim_m3_1", w=size, l=size).box for size in (sizes.cc1, sizes.cc2)}
    right = jumpers["OUT"].x1 - CAPACITOR_GAP
    small_box, big_box = geometry[sizes.cc1], geometry[sizes.cc2]
    small_y = output_row.zone.cy - small_box.height // 2
    big_y = min(pair_row.zone.cy, output_row.zone.cy - LINK_SPACING) - big_box.height // 2
    small = cell.place("cc1", "cap_mim_m3_1", right - small_box.width, small_y, w=sizes.cc1, l=sizes.cc1)
    big = cell.place("cc2", "cap_mim_m3_1", small.box.x1 - CAPACITOR_GAP - big_box.width, big_y,
                     w=sizes.cc2, l=sizes.cc2)
    out = jumpers["OUT"]
    reach = []
    for capacitor, net in ((small, "fb"), (big, "sb")):
        plate = capacitor.terminals("bottom")[0]
        cell.contact("via3", Box.centred(out.cx, plate.cy, WIDE - 120, WIDE - 120))
        cell.paint("m3", Box(plate.x2 - 500, plate.cy - WIDE // 2, out.x2, plate.cy + WIDE // 2))
        reach.append(plate.cy)
        top = capacitor.terminals("top")[0]
        link = jumpers[net]
        cell.via("via4", top.cx, top.cy)
        cell.via("via4", link.cx, top.cy)
        cell.paint("m5", Box(top.cx - 800, top.cy - 800, link.cx + 800, top.cy + 800))
        cell.paint("m4", Box(link.x1, min(link.y1, top.cy - 600), link.x2, max(link.y2, top.cy + 600)))
    cell.paint("m4", Box(out.x1, min(out.y1, min(reach) - WIDE // 2), out.x2, max(out.y2, max(reach) + WIDE // 2)))

    # a ring around the capacitors, tied in metal1 to the ring of the pair's rows
    inner = bounding([big.box, small.box]).grown(RING_CLEARANCE)
    sides = draw_ring(cell, inner, "p")
    row_ring = pair_row.inner
    tie = snap((max(inner.y1, row_ring.y1) + min(inner.y2, row_ring.y2)) // 2)
    cell.paint("m1", Box(sides[3].x1, tie - TAP_BAND // 2, row_ring.x1 - TAP_BAND // 2, tie + TAP_BAND // 2))

    # ports at the top of their jumpers, and the inner nets that benches probe
    for net in ("OUT", "IBIAS", "PD", "AVDD", "VSS"):
        line = jumpers[net]
        cell.port(net, "m4", Box(line.x1, max(line.y1, line.y2 - 500), line.x2, line.y2))
    for net in ("INP", "INM"):
        track = next(found[net] for found in tracks if net in found)
        cell.port(net, "m3", Box(track.x2 - 500, track.y1, track.x2, track.y2))
    label_tracks(cell, ("fb", "sb", "gp", "gn", "vbn", "tail"), tracks)
    return cell
