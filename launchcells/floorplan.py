from dataclasses import dataclass, field

from .magic import Box, LayoutError, bounding, cuts
from .rings import RING_CLEARANCE, TAP_BAND, draw_ring
from .rows import frame_unit

# risers beside each unit: sources on the left, drain and gate on the right
RISER = 320
HEAVY_RISER = 1400
RISER_GAP = 200
# a drop is a column of via1 cuts at 0.32 um pitch, with metal 0.055 um beyond the cut across the stripe
# and 0.085 um along it, so that it fits between stripes 0.48 um apart
DROP = 260
CUT_PITCH = 320
STRIPE_MARGIN = 80
BUS = 400
NARROW_BUS = 320
BUS_SPACING = 140
# channels of metal3 tracks below each row, joined across rows by metal4 jumpers
TRACK = 500
TRACK_SPACING = 500
CHANNEL_GAP = 600
# the least metal4 width, to keep the signal nets' capacitance down
JUMPER = 300
JUMPER_PITCH = 1000


@dataclass(frozen=True)
class Part:
    """One drawn device: name in the layout, kit device, Size and the nets of drain, gate and source.

    owner is the schematic's instance that the part belongs to. A heavy part carries the output current, so
    its buses, drops and risers are drawn wide.
    """

    name: str
    device: str
    size: object
    drain: str
    gate: str
    source: str
    owner: str = ""
    heavy: bool = False
    # the part's share of its owner's current, where the owner is split into several parts
    share: float = 1.0

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


@dataclass
class Riser:
    net: str
    x: int
    top: int
    width: int
    part: Part


@dataclass
class Row:
    parts: list
    units: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    zone: Box = None
    inner: Box = None
    sides: list = None


def drop(cell, x, y, count):
    """A column of count via1 cuts from a stripe at x up to a bus, centred on y."""
    height = DROP + (count - 1) * CUT_PITCH
    cell.paint("m1", Box.centred(x, y, DROP, height + 60))
    cell.paint("m2", Box.centred(x, y, DROP, height + 60))
    cell.paint("via1", Box.centred(x, y, DROP, height))


def draw_row(cell, parts, x, y, rail):
    """Parts side by side from (x, y) nm; the risers that each part needs below it."""
    row = Row(parts)
    cursor = x
    for part in parts:
        geometry = cell.geometry(part.device, w=part.size.w, l=part.size.l, nf=part.size.nf)
        stripes = geometry.terminals["stripes"]
        width = HEAVY_RISER if part.heavy else RISER
        left = 0 if part.dummy else width + RISER_GAP
        frame_left = cursor + left
        instance = cell.place(part.name, part.device, frame_left + 400 - stripes[0].x1, y,
                              w=part.size.w, l=part.size.l, nf=part.size.nf)
        unit = frame_unit(cell, "D" if part.dummy else "X", instance)
        row.units.append((part, unit))
        if part.dummy:
            cursor = unit.frame.x2 + RISER_GAP * 2
            continue
        row.risers += wire_part(cell, part, unit, width)
        cursor = max(riser.x + riser.width // 2 for riser in row.risers) + RISER_GAP + RISER_GAP

    zones = [unit.frame for _part, unit in row.units] + [Box(r.x - r.width // 2, r.top - 10, r.x + r.width // 2, r.top)
                                                       for r in row.risers]
    row.zone = bounding(zones)

    # dummies, covered whole in metal1, down to the rail's track
    for part, unit in row.units:
        if part.dummy:
            y = unit.frame.y1 + RISER
            cell.via("via1", unit.frame.cx, y)
            row.risers.append(Riser(rail, unit.frame.cx, y + RISER // 2, RISER, None))
    return row


def ring_rows(cell, rows, kind, rail):
    """One ring around rows stacked with their channels between them, tied to its rail in the lowest channel.

    Each row touches the ring's upper or lower side, so the latch-up reach is a row's height and not the stack's.
    """
    inner = bounding(row.zone for row in rows).grown(RING_CLEARANCE)
    sides = draw_ring(cell, inner, kind)
    tie_x = inner.x1 - TAP_BAND // 2
    cell.via("via1", tie_x, sides[0].cy)
    rows[0].risers.append(Riser(rail, tie_x, sides[0].cy + RISER // 2, RISER, None))
    for row in rows:
        row.inner, row.sides = inner, sides
    return sides


def wire_part(cell, part, unit, width):
    """Buses over the fingers or drops on a single finger, the gate bar carried out to the right; the risers."""
    stripes = unit.stripes
    sources, drains = stripes[0::2], stripes[1::2]
    frame = unit.frame
    source_x = frame.x1 - RISER_GAP - width // 2
    drain_x = frame.x2 + RISER_GAP + width // 2
    gate_x = drain_x + width // 2 + RISER_GAP + RISER // 2
    risers = []

    # an end stripe serves one finger and an inner stripe two, so a strap carries its fingers over nf
    owner = [part.owner]
    nf = part.size.nf
    served = {id(stripe): (1 if index in (0, nf) else 2) / nf for index, stripe in enumerate(stripes)}
    for net, group in ((part.source, sources), (part.drain, drains)):
        for stripe in group:
            cell.carry("wire", net, "m1", stripe.width, owner, part.share * served[id(stripe)])

    if part.size.nf == 1 and not part.heavy:
        # one via on each stripe at its middle, carried out sideways
        y = stripes[0].cy
        for stripe in (sources[0], drains[0]):
            drop(cell, stripe.cx, y, 1)
        cell.paint("m2", Box(source_x - width // 2, y - 160, sources[0].cx + DROP // 2, y + 160))
        cell.paint("m2", Box(drains[0].cx - DROP // 2, y - 160, drain_x + width // 2, y + 160))
        for net in (part.source, part.drain):
            cell.carry("cuts", net, "via1", 1, owner, part.share)
            cell.carry("wire", net, "m2", RISER, owner, part.share)
        risers += [Riser(part.source, source_x, y + 160, width, part), Riser(part.drain, drain_x, y + 160, width, part)]
    else:
        height = 1000 if part.heavy else BUS if part.size.w >= 1.5 else NARROW_BUS
        count = 2 if part.heavy else 1
        # the source bus at the top of the fingers and the drain bus at their foot, as far apart as the
        # fingers allow, to keep down the coupling between the two nets
        stripe = stripes[0]
        top, foot = stripe.y2 - STRIPE_MARGIN, stripe.y1 + STRIPE_MARGIN
        if top - foot < 2 * height + BUS_SPACING:
            raise LayoutError(f"{cell.name}: the fingers of {part.name} are too short for its two buses")
        source_bus = cell.paint("m2", Box(source_x - width // 2, top - height, sources[-1].x2, top))
        drain_bus = cell.paint("m2", Box(drains[0].x1, foot, drain_x + width // 2, foot + height))
        for net, group, bus in ((part.source, sources, source_bus), (part.drain, drains, drain_bus)):
            for one in group:
                drop(cell, one.cx, bus.cy, count)
                cell.carry("cuts", net, "via1", count, owner, part.share * served[id(one)])
            cell.carry("wire", net, "m2", height, owner, part.share)
        risers += [Riser(part.source, source_x, source_bus.y2, width, part),
                   Riser(part.drain, drain_x, drain_bus.y2, width, part)]

    bar = unit.top or unit.bottom
    cell.paint("m1", Box(bar.x2 - 10, bar.y1, gate_x + RISER // 2, bar.y2))
    cell.via("via1", gate_x, bar.cy)
    risers.append(Riser(part.gate, gate_x, bar.cy + RISER // 2, RISER, part))
    return risers


class Channel:
    """Metal3 tracks below a row, one for each net, stacked down from top; widths by net."""

    def __init__(self, cell, nets, top, widths):
        self.cell = cell
        self.y, self.width = {}, {}
        y = top
        for net in nets:
            width = widths.get(net, TRACK)
            self.y[net] = y - width // 2
            self.width[net] = width
            y -= width + TRACK_SPACING
        self.reach = {net: [] for net in nets}
        self.owners = {}

    def land(self, riser, heavy):
        """A riser from its top down to its net's track, with its via2."""
        track = self.y[riser.net]
        half = riser.width // 2
        self.cell.paint("m2", Box(riser.x - half, track - max(half, 185), riser.x + half, riser.top))
        count = 1
        if heavy:
            area = min(riser.width, self.width[riser.net]) - 120
            self.cell.contact("via2", Box.centred(riser.x, track, area, area))
            count = cuts("via2", Box.centred(riser.x, track, area, area))
        else:
            self.cell.via("via2", riser.x, track)
        self.reach[riser.net].append(riser.x)

        # a riser that carries a device's current: a gate's or a tie's carries none
        part = riser.part
        if part is not None and riser.net in (part.source, part.drain):
            self.cell.carry("wire", riser.net, "m2", riser.width, [part.owner], part.share)
            self.cell.carry("cuts", riser.net, "via2", count, [part.owner], part.share)
            self.owners.setdefault(riser.net, set()).add(part.owner)

    def finish(self):
        tracks = {}
        for net, xs in self.reach.items():
            if xs:
                width = self.width[net]
                tracks[net] = self.cell.paint("m3", Box(min(xs) - 400, self.y[net] - width // 2, max(xs) + 400,
                                                        self.y[net] - width // 2 + width))
                if net in self.owners:
                    self.cell.carry("wire", net, "m3", width, sorted(self.owners[net]))
        return tracks


def jumper(cell, net, channels, x, width):
    """A metal4 jumper at x joining the net's tracks in each channel that holds it."""
    ys, owners = [], set()
    for channel in channels:
        if net in channel.reach and channel.reach[net]:
            y = channel.y[net]
            ys.append(y)
            channel.reach[net].append(x)
            count = 1
            if width > JUMPER:
                area = min(width, channel.width[net]) - 120
                cell.contact("via3", Box.centred(x, y, area, area))
                count = cuts("via3", Box.centred(x, y, area, area))
            else:
                cell.via("via3", x, y)
            if net in channel.owners:
                cell.carry("cuts", net, "via3", count, sorted(channel.owners[net]))
                owners |= channel.owners[net]
    if not ys:
        raise LayoutError(f"{cell.name}: no channel holds a track of {net}")
    if owners:
        cell.carry("wire", net, "m4", width, sorted(owners))
    return cell.paint("m4", Box(x - width // 2, min(ys) - width // 2, x - width // 2 + width, max(ys) + width // 2))


def nets_of(parts, rail):
    """The nets of a row's tracks: its rail first, then each net in the order that its parts first use it."""
    nets = [rail]
    for part in parts:
        if part.dummy:
            continue
        for net in (part.source, part.drain, part.gate):
            if net not in nets:
                nets.append(net)
    return nets


def spans_of(channels):
    """The lowest and highest track of each net that a riser reaches."""
    spans = {}
    for channel in channels:
        for net, xs in channel.reach.items():
            if xs:
                y1, y2 = spans.get(net, (channel.y[net], channel.y[net]))
                spans[net] = (min(y1, channel.y[net]), max(y2, channel.y[net]))
    return spans


def middle_of(net, channels):
    """The median x of a net's risers, where its jumper keeps its tracks shortest."""
    xs = sorted(x for channel in channels for x in channel.reach.get(net, []))
    return xs[len(xs) // 2]


def near(x):
    """Columns on the jumper grid, from the nearest to x outwards."""
    column = round(x / JUMPER_PITCH) * JUMPER_PITCH
    yield column
    for step in range(1, 200):
        yield column + step * JUMPER_PITCH
        yield column - step * JUMPER_PITCH


def packed_jumpers(cell, nets, spans, channels, columns):
    """A narrow jumper for each net, on the free column nearest the middle of its risers.

    columns maps each column taken to the spans of its jumpers, and gains the ones placed here.
    """
    jumpers = {}
    for net in nets:
        y1, y2 = spans[net]
        for x in near(middle_of(net, channels)):
            if not any(low < y2 + JUMPER_PITCH and y1 - JUMPER_PITCH < high for low, high in columns.get(x, [])):
                break
        else:
            raise LayoutError(f"{cell.name}: no free column for the jumper of {net}")
        columns.setdefault(x, []).append((y1, y2))
        jumpers[net] = jumper(cell, net, channels, x, JUMPER)
    return jumpers


def label_tracks(cell, nets, tracks):
    """A label on the first track of each net, so that extraction keeps its name and a bench can probe it."""
    for net in nets:
        for found in tracks:
            if net in found:
                track = found[net]
                cell.label(net, "m3", Box(track.x1, track.y1, track.x1 + 500, track.y2))
                break
