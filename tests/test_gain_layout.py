import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from launchcells.gain import GAIN_PORTS, GAINS, GainSizes, gain_schematic
from launchcells.gain_layout import STRIPE_LEAST, check, gain_layout
from launchcells.magic import Box, DeviceCache, LayoutError, device
from launchcells.opamp import Size
from launchcells.rings import TAP_BAND
from launchcells.shifter import THICK, ShifterSizes

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lc_gain.gds"
DUMMY = re.compile(r"D\d+$")
HVI = (75, 20)
DIFF = (65, 20)
SIDE_PART = re.compile(r"^(rf|cf|msw)p")


@pytest.fixture(scope="module")
def cell():
    return gain_layout(GainSizes(), DeviceCache(ROOT / "build" / "devices"))


@pytest.fixture(scope="module")
def gds():
    layout = db.Layout()
    layout.read(str(GDS))
    return layout


def flat(circuit):
    for one in circuit.elements:
        if one.cell is None:
            yield one
        else:
            yield from flat(one.cell)


def column(cell):
    """The inner box of the ring around the three shifters."""
    bodies = [one.terminals("diffusion")[0] for one in cell.instances if one.name.startswith("ls")]
    return next(inner for _kind, inner, _judged in cell.rings if all(inner.contains(body) for body in bodies))


def reflection(cell):
    axis = column(cell).cx
    return lambda box: Box(2 * axis - box.x2, box.y1, 2 * axis - box.x1, box.y2)


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layer))).merged()


def drawn(layout, box):
    scale = 1 / (1000 * layout.dbu)
    return db.Region(db.Box(*(round(value * scale) for value in box.as_list())))


def connected(shapes, seeds):
    """The shapes that touch the seeds, directly or through one another."""
    found, frontier, rest = [], list(seeds), list(shapes)
    while frontier:
        box = frontier.pop()
        touching = [other for other in rest if other.touches(box)]
        rest = [other for other in rest if not other.touches(box)]
        found += touching
        frontier += touching
    return found


# devices and rings

def test_layout_holds_the_netlists_devices(cell):
    drawn_devices = Counter((one.device, one.params.get("w"), one.params["l"], one.params.get("nf"))
                            for one in cell.instances if not DUMMY.search(one.name))
    listed = Counter()
    for one in flat(gain_schematic(GainSizes())):
        values = {key: float(value) for key, value in one.params.items()}
        model = one.model.removeprefix("sky130_fd_pr__")
        if "nf" in values:
            nf = int(values["nf"])
            listed[(model, f"{values['W'] / nf:g}", f"{values['L']:g}", str(nf))] += int(values["m"])
        elif "mult" in values:
            listed[(model, None, f"{values['L']:g}", None)] += int(values["mult"])
        else:
            listed[(model, f"{values['W']:g}", f"{values['L']:g}", None)] += int(values["MF"])
    assert drawn_devices == listed


def test_every_device_lies_in_a_ring_of_its_kind(cell):
    for one in cell.instances:
        if device(one.device).kind == "mosfet":
            # a p+ ring taps the n-channel devices, an n-well ring the p-channel ones
            kind = "n" if one.device.startswith("p") else "p"
            body = one.terminals("diffusion")[0]
        else:
            kind, body = "p", one.box
        assert any(drawn_kind == kind and inner.contains(body) for drawn_kind, inner, _judged in cell.rings), one.name
    # each shifter's row ring and two wells, the shifters' column ring, and each side's switch and string rings
    assert Counter(kind for kind, _inner, _judged in cell.rings) == {"p": 8, "n": 6}


def test_switches_and_shifters_lie_inside_thick_oxide_markers(cell, gds):
    markers = region(gds, HVI)
    assert all(one.device in THICK.values() for one in cell.instances if device(one.device).kind == "mosfet")
    for one in cell.instances:
        body = drawn(gds, one.terminals("diffusion")[0] if device(one.device).kind == "mosfet" else one.box)
        if device(one.device).kind == "mosfet":
            assert (body - markers).is_empty(), one.name
        else:
            # a thin-oxide device under the marker would extract as thick oxide
            assert (body & markers).is_empty(), one.name

    # one marker holds each side's three switches, and no marker edge crosses a diffusion
    for side in "pn":
        bodies = [drawn(gds, one.terminals("diffusion")[0]) for one in cell.instances
                  if one.name.startswith(f"msw{side}")]
        assert len(bodies) == len(GAINS)
        assert any(all((body - db.Region(marker)).is_empty() for body in bodies) for marker in markers.each())
    assert (region(gds, DIFF) - markers).is_empty()


# symmetry

def test_the_sides_are_mirror_images(cell):
    reflect = reflection(cell)
    named = {one.name: one for one in cell.instances}
    pairs = [(one, named[SIDE_PART.sub(r"\1n", one.name)]) for one in cell.instances if SIDE_PART.match(one.name)]
    assert len(pairs) == 7 + 2 * len(GAINS)
    for p, n in pairs:
        # a MiM capacitor is mirrored about its top plate
        key = (lambda one: one.terminals("top")[0]) if p.device == "cap_mim_m3_1" else (lambda one: one.box)
        assert key(n) == reflect(key(p)), p.name

    # every shape outside the shifters' column
    ring = column(cell).grown(TAP_BAND)
    outside = [(layer, box) for layer, box in cell.shapes if not (ring.x1 <= box.x1 and box.x2 <= ring.x2)]
    left = Counter((layer, reflect(box)) for layer, box in outside if box.x2 <= ring.cx)
    right = Counter((layer, box) for layer, box in outside if box.x1 >= ring.cx)
    assert left and left == right
    assert sum(left.values()) + sum(right.values()) == len(outside)

    ports = {name: (layer, box) for name, layer, box in cell.ports}
    for p, n in (("OP", "ON"), ("BP", "BN"), ("INMP", "INMN")):
        assert ports[n] == (ports[p][0], reflect(ports[p][1]))
    labels = Counter((name.replace("tp", "tn"), layer, reflect(box)) for name, layer, box in cell.labels
                     if box.x2 <= ring.cx)
    assert labels == Counter((name, layer, box) for name, layer, box in cell.labels if box.x1 >= ring.cx)


def test_each_sel_line_rises_on_jumpers_either_side_of_the_axis(cell):
    axis = column(cell).cx
    tracks = [box for name, layer, box in cell.labels if name.startswith("sel")]
    assert Counter(name for name, _layer, _box in cell.labels if name.startswith("sel")) == {
        f"sel{gain}": 2 for gain in GAINS}
    # metal4 wires that come down into the tracks, not the vias' pads
    jumpers = [box for layer, box in cell.shapes
               if layer == "m4" and box.y1 < max(track.y2 for track in tracks) and box.height > box.width]
    offsets = sorted(box.cx - axis for box in jumpers)
    assert len(set(offsets)) == 2 * len(GAINS) and offsets == [-offset for offset in reversed(offsets)]


# Kelvin taps

def test_each_tap_leaves_its_joint_apart_from_the_current(cell):
    metal1 = [box for layer, box in cell.shapes if layer == "m1"]
    metal2 = [box for layer, box in cell.shapes if layer == "m2"]
    cuts = [box for layer, box in cell.shapes if layer == "via1"]
    named = {one.name: one for one in cell.instances}
    for side in "pn":
        heads = {index: named[f"rf{side}{index}"].terminals("ends") for index in range(1, GAINS[-1] + 1)}
        every = [head for ends in heads.values() for head in ends]
        # a joint's current crosses in metal1 from one segment's head to the next one's
        bridges = [box for box in metal1 if sum(box.overlaps(head) for head in every) == 2]
        assert len(bridges) == GAINS[-1] - 1

        for gain in GAINS:
            stripes = named[f"msw{side}{gain}"].terminals("stripes")
            landing = next(cut for cut in cuts for stripe in stripes if cut.overlaps(stripe) and cut.cy > stripe.cy)
            wire = connected(metal2, [landing])
            starts = [(cut, head) for cut in cuts for head in every
                      if head.contains(cut) and any(box.contains(cut) for box in wire)]
            assert len(starts) == 1, (side, gain)
            cut, head = starts[0]
            if gain == GAINS[-1]:
                assert head == heads[gain][0]
            else:
                end = 0 if gain % 2 else 1
                assert head in (heads[gain][end], heads[gain + 1][end])
            assert not any(box.overlaps(bridge) for box in wire for bridge in bridges)


# ports

def test_ports_are_labelled_at_the_edges(cell):
    assert sorted(name for name, _layer, _box in cell.ports) == sorted(GAIN_PORTS)
    extent = cell.extent()
    ports = {name: (layer, box) for name, layer, box in cell.ports}
    for name, (layer, box) in ports.items():
        assert layer in ("m3", "m4")
        assert any(shape == layer and inside.contains(box) for shape, inside in cell.shapes), name
    assert all(ports[name][1].x1 == extent.x1 for name in ("OP", "BP", "INMP"))
    assert all(ports[name][1].x2 == extent.x2 for name in ("ON", "BN", "INMN"))
    assert all(ports[name][1].y2 == extent.y2 for name in ("G3", "G4", "G5", "DVDD", "VDDIO", "VSS"))
    assert sorted({name for name, _layer, _box in cell.labels}) == ["sel3", "sel4", "sel5", "tn3", "tn4", "tp3", "tp4"]


# limits

@pytest.mark.parametrize("sizes", [
    GainSizes(switch=Size(20, 2)),
    GainSizes(switch=Size(STRIPE_LEAST / 1000, 2)),
    # the widest switches that keep the middle one within the ring's latch-up reach, across and along the fingers
    GainSizes(switch=Size(40, 7.88)),
    GainSizes(switch=Size(26, 20)),
    GainSizes(segment="res_high_po_1p41"),
    GainSizes(feedback_caps=(30, 30, 30)),
])
def test_sizes_at_the_limits_are_accepted(sizes):
    check(sizes)


# the tap of setting 3 rises on metal4 over the two top plates on its net, so the lowest must reach over it
@pytest.mark.parametrize("lowest, drawn", [(7.37, True), (7.36, False)], ids=["reaches", "short"])
def test_lowest_top_plate_must_lie_over_its_tap(lowest, drawn):
    sizes = GainSizes(feedback_caps=(lowest, 30, 30))
    cache = DeviceCache(ROOT / "build" / "devices")
    if drawn:
        gain_layout(sizes, cache)
    else:
        with pytest.raises(LayoutError, match="too narrow to lie over its tap"):
            gain_layout(sizes, cache)


@pytest.mark.parametrize("sizes, message", [
    (GainSizes(switch=Size(20, 1.99)), "L of at least 2 um"),
    (GainSizes(switch=Size(STRIPE_LEAST / 1000 - 0.01, 2)), "W of at least"),
    (GainSizes(switch=Size(40, 7.89)), "LU.2 and LU.3"),
    (GainSizes(switch=Size(26.01, 20)), "LU.2 and LU.3"),
    (GainSizes(switch=Size(10, 2, nf=2)), "one finger"),
    (GainSizes(switch=Size(20, 2, m=2)), "one finger"),
    (GainSizes(segment="res_high_po_0p69"), "contact heads"),
    (GainSizes(segment="nfet_01v8"), "res_high_po segments"),
    (GainSizes(segment="res_high_po_nokit"), "unknown device"),
    (GainSizes(feedback_caps=(17.26, 30, 30.01)), "largest"),
    (GainSizes(shifter=ShifterSizes(load=Size(1.5, 0.49))), "kit minimum"),
])
def test_sizes_that_cannot_be_drawn_are_refused_before_magic_runs(tmp_path, sizes, message):
    cache = DeviceCache(tmp_path)
    with pytest.raises(LayoutError, match=message):
        gain_layout(sizes, cache)
    assert cache.runs == 0
