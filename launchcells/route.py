from .magic import Box, LayoutError

# metal2 risers from device terminals to metal3 tracks; metal4 jumpers join a net's tracks in several channels
RISER = 320
TRACK = 500
TRACK_PITCH = 1000
TRACK_END = 250
JUMPER = 500


class Channel:
    """Horizontal metal3 tracks, one for each net, the first centred on y."""

    def __init__(self, cell, nets, y):
        self.cell = cell
        self.y = {net: y + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.tracks = {}

    def track_y(self, net):
        if net not in self.y:
            raise LayoutError(f"{self.cell.name}: the channel has no track for {net}")
        return self.y[net]

    def pin(self, net, x, y, layer="m1"):
        """A metal1 or metal2 point at (x, y) joined by a riser to the net's track."""
        track = self.track_y(net)
        if layer == "m1":
            self.cell.via("via1", x, y)
        elif layer != "m2":
            raise LayoutError(f"{self.cell.name}: a riser starts on metal1 or metal2, not {layer}")
        riser(self.cell, x, y, track)
        self.cell.via("via2", x, track)
        self.reach[net].append(x)

    def reach_to(self, net, x):
        self.track_y(net)
        self.reach[net].append(x)

    def finish(self):
        for net, xs in self.reach.items():
            if xs:
                y = self.y[net]
                self.tracks[net] = self.cell.paint("m3", Box(min(xs) - TRACK_END, y - TRACK // 2,
                                                             max(xs) + TRACK_END, y - TRACK // 2 + TRACK))
        return self.tracks


def riser(cell, x, y1, y2):
    """A vertical metal2 riser at x from y1 to y2, wide enough for the via pads at its ends."""
    return cell.paint("m2", Box(x - RISER // 2, min(y1, y2) - RISER // 2, x - RISER // 2 + RISER,
                                max(y1, y2) + RISER // 2))


def jumper(cell, net, channels, x):
    """A metal4 jumper at x joining the net's track in each channel."""
    ys = [channel.track_y(net) for channel in channels]
    for channel, y in zip(channels, ys):
        cell.via("via3", x, y)
        channel.reach_to(net, x)
    return cell.paint("m4", Box(x - JUMPER // 2, min(ys) - JUMPER // 2, x - JUMPER // 2 + JUMPER,
                                max(ys) + JUMPER // 2))
