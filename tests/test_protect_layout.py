import math
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from launchcells.magic import DeviceCache, LayoutError, bounding
from launchcells.opamp import Size
from launchcells.protect import PROTECT_PORTS, ProtectSizes, protect_schematic
from launchcells.protect_layout import MARKER_GROWTH, MARKER_SPACING, check, mirrored, protect_layout
from launchcells.shifter import THICK

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lc_protect.gds"
# the longest fingers that the ring's taps reach across; at two fingers the models would allow longer ones
TALLEST = ProtectSizes(pass_gate=Size(21.53, 0.5, 2, m=2))
# sky130 GDS layers
HVI, DIFF, POLY = (75, 20), (65, 20), (66, 20)


@pytest.fixture(scope="module")
def cache():
    return DeviceCache(ROOT / "build" / "devices")


@pytest.fixture(scope="module")
def cell(cache):
    return protect_layout(ProtectSizes(), cache)


def pass_gates(cell):
    return [one for one in cell.instances if one.device == THICK["n"]]


def bleeders(cell):
    return [one for one in cell.instances if one.device != THICK["n"]]


def distance(a, b):
    dx = max(0, a.x1 - b.x2, b.x1 - a.x2)
    dy = max(0, a.y1 - b.y2, b.y1 - a.y2)
    return math.hypot(dx, dy)


# devices

@pytest.mark.parametrize("sizes", [ProtectSizes(), TALLEST], ids=["default", "tallest"])
def test_layout_holds_the_netlists_devices(cache, sizes):
    cell, circuit = protect_layout(sizes, cache), protect_schematic(sizes)
    drawn = Counter((one.device, one.params["w"], one.params["l"], one.params["nf"]) for one in cell.instances)
    listed = Counter()
    for one in circuit.elements:
        values = {key: float(value) for key, value in one.params.items()}
        nf = int(values["nf"])
        listed[(one.model.removeprefix("sky130_fd_pr__"), f"{values['W'] / nf:g}", f"{values['L']:g}",
                str(nf))] += int(values["m"])
    assert drawn == listed


def test_every_transistor_lies_in_the_one_ring(cell):
    assert len(cell.rings) == 1
    kind, inner, judged = cell.rings[0]
    assert kind == "p"
    assert judged == {one.name for one in cell.instances}
    for one in cell.instances:
        assert inner.contains(one.terminals("diffusion")[0]), one.name


def test_stripe_records_carry_each_device_once(cell):
    shares = defaultdict(float)
    for _kind, net, _layer, _size, devices, share in cell.wires:
        shares[(devices, net)] += share
    assert shares == pytest.approx({key: 1.0 for key in shares})
    assert len(shares) == 8


# thick oxide

def test_pass_gates_lie_in_one_marker_and_the_bleeders_outside_it(cell):
    markers = sorted((one.terminals("diffusion")[0].grown(MARKER_GROWTH) for one in pass_gates(cell)),
                     key=lambda box: box.x1)
    assert len(markers) == 4
    for left, right in zip(markers, markers[1:]):
        assert left.overlaps(right)
    marker = bounding(markers)
    assert all(box.y1 == marker.y1 and box.y2 == marker.y2 for box in markers)

    # thin diffusion and the ring's taps keep the kit's spacing from it
    for one in bleeders(cell):
        assert distance(one.terminals("diffusion")[0], marker) >= MARKER_SPACING, one.name
    inner = cell.rings[0][1]
    assert inner.grown(-MARKER_SPACING).contains(marker)


def test_the_written_marker_is_one_region_over_the_pass_gates():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()
    marker, diffusion, poly = region(HVI), region(DIFF), region(POLY)
    assert marker.count() == 1
    gates = (poly & diffusion).merged()
    thick = gates.inside(marker)
    assert thick.count() == 4 * 6
    thin = diffusion.not_interacting(marker)
    assert thin.count() == 2
    assert (marker.sized(round(MARKER_SPACING / 1000 / layout.dbu)) & thin).is_empty()


# matching

def test_the_two_inputs_are_mirror_images(cell):
    centre = cell.extent().cx
    shapes = Counter(cell.shapes)
    assert Counter((layer, mirrored(box, centre)) for layer, box in cell.shapes) == shapes

    by_name = {one.name: one for one in cell.instances}
    for one in cell.instances:
        if "_vin" in one.name:
            twin = by_name[one.name.replace("_vin", "_voff")]
            assert twin.params == one.params
            assert twin.box == mirrored(one.box, centre)

    ports = {name: box for name, _layer, box in cell.ports}
    assert ports["VOFF"] == mirrored(ports["VIN"], centre)
    assert ports["VOFF_I"] == mirrored(ports["VIN_I"], centre)


# ports

def test_ports_are_on_metal3_at_the_edges(cell):
    edge = cell.extent()
    ports = {name: box for name, _layer, box in cell.ports}
    assert sorted(ports) == sorted(PROTECT_PORTS)
    assert {layer for _name, layer, _box in cell.ports} == {"m3"}
    assert ports["VIN"].y1 == ports["VOFF"].y1 == edge.y1
    assert ports["VIN_I"].y2 == ports["VOFF_I"].y2 == edge.y2
    assert ports["AVDD"].x1 == edge.x1
    assert ports["VSS"].x2 == edge.x2
    assert ports["VIN"].cx < edge.cx < ports["VOFF"].cx
    assert ports["VIN_I"].cx < edge.cx < ports["VOFF_I"].cx


# refusals: the last size accepted and the first refused

def test_the_tallest_fingers_are_drawn_and_taller_ones_refused(cache):
    cell = protect_layout(TALLEST, cache)
    assert cell.rings[0][2] == {one.name for one in cell.instances}
    with pytest.raises(LayoutError, match="LU.2 and LU.3"):
        check(ProtectSizes(pass_gate=Size(21.54, 0.5, 2, m=2)))


@pytest.mark.parametrize("accepted, refused, message", [
    (Size(10, 0.5, 2, m=2), Size(10, 0.5, 3, m=2), "even number of fingers"),
    (Size(10, 0.5, 6, m=1), Size(10, 0.5, 6, m=0), "whole number of devices"),
    (Size(16.66, 0.5, 6, m=2), Size(16.67, 0.5, 6, m=2), "above the 100 um"),
    (Size(10, 0.5, 6, m=2), Size(10, 0.49, 6, m=2), "below the kit minimum"),
], ids=["fingers", "devices", "width", "length"])
def test_pass_gate_limits(accepted, refused, message):
    check(ProtectSizes(pass_gate=accepted))
    with pytest.raises(LayoutError, match=message):
        check(ProtectSizes(pass_gate=refused))


@pytest.mark.parametrize("accepted, refused, message", [
    (Size(0.5, 20, nf=1), Size(0.5, 20, nf=2), "one device of one finger"),
    (Size(0.5, 20, m=1), Size(0.5, 20, m=2), "one device of one finger"),
    (Size(0.5, 20.19), Size(0.5, 20.2), "above the 20.19 um"),
    (Size(0.42, 20), Size(0.41, 20), "below the kit minimum"),
    (Size(0.5, 20, device="nfet_01v8"), Size(0.5, 20, device="nfet_g5v0d10v5"), "thin-oxide"),
], ids=["fingers", "devices", "length", "width", "oxide"])
def test_bleeder_limits(accepted, refused, message):
    check(ProtectSizes(bleeder=accepted))
    with pytest.raises(LayoutError, match=message):
        check(ProtectSizes(bleeder=refused))


def test_a_pass_gate_of_another_kind_is_refused():
    with pytest.raises(LayoutError, match="pass gates are nfet_g5v0d10v5"):
        check(ProtectSizes(pass_gate=Size(10, 0.5, 6, m=2, device="nfet_nokit")))


def test_refusal_comes_before_magic_runs(tmp_path):
    cache = DeviceCache(tmp_path)
    with pytest.raises(LayoutError, match="even number of fingers"):
        protect_layout(ProtectSizes(pass_gate=Size(10, 0.5, 5, m=2)), cache)
    assert cache.runs == 0
    assert not any(tmp_path.iterdir())
