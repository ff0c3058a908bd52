import re
from collections import Counter
from pathlib import Path

import pytest

from launchcells.bias import BIAS_PORTS, BiasSizes, bias_schematic
from launchcells.bias_layout import W_LEAST, bias_layout, check
from launchcells.magic import DeviceCache, LayoutError, device
from launchcells.opamp import Size

ROOT = Path(__file__).resolve().parents[1]
DUMMY = re.compile(r"D\d+$")
# the reference row wider than the output row, and a single unit of each kind
RESHAPED = BiasSizes(ratio=6, gm_units=2)
SMALLEST = BiasSizes(ratio=1, gm_units=1)


@pytest.fixture(scope="module")
def cache():
    return DeviceCache(ROOT / "build" / "devices")


@pytest.fixture(scope="module")
def cell(cache):
    return bias_layout(BiasSizes(), cache)


def instances(cell, prefix):
    return sorted((one for one in cell.instances if one.name.startswith(prefix)), key=lambda one: one.x)


def vias_on(cell, box):
    return {via.cy for layer, via in cell.shapes if layer == "via1" and box.grown(60, 0).contains(via)}


# devices

@pytest.mark.parametrize("sizes", [BiasSizes(), RESHAPED, SMALLEST])
def test_layout_holds_the_netlists_devices(cache, sizes):
    cell, circuit = bias_layout(sizes, cache), bias_schematic(sizes)
    drawn = Counter((one.device, one.params.get("w"), one.params["l"], one.params.get("nf"))
                    for one in cell.instances if not DUMMY.search(one.name))
    listed = Counter()
    for one in circuit.elements:
        values = {key: float(value) for key, value in one.params.items()}
        model = one.model.removeprefix("sky130_fd_pr__")
        if "nf" in values:
            nf = int(values["nf"])
            listed[(model, f"{values['W'] / nf:g}", f"{values['L']:g}", str(nf))] += int(values["m"])
        else:
            listed[(model, None, f"{values['L']:g}", None)] += int(values["mult"])
    assert drawn == listed


def test_every_device_lies_in_a_ring_of_its_kind(cell):
    for one in cell.instances:
        if device(one.device).kind == "mosfet":
            # a p+ ring taps the n-channel devices, an n-well ring the p-channel ones
            kind = "n" if one.device.startswith("p") else "p"
            body = one.terminals("diffusion")[0]
        else:
            kind, body = "p", one.box
        assert any(drawn == kind and inner.contains(body) for drawn, inner, _judged in cell.rings), one.name
    assert sorted(kind for kind, _inner, _judged in cell.rings) == ["n", "p", "p"]


def test_rs_is_one_segment_between_dummies(cell):
    segments = instances(cell, "rs")
    assert [one.name for one in segments] == ["rsD1", "rs", "rsD2"]
    assert len({(one.y, one.params["l"]) for one in segments}) == 1


# matched units

def test_matched_units_share_size_and_orientation(cell):
    reference, outputs = instances(cell, "ref"), instances(cell, "out")
    units = reference + outputs
    assert len({(one.device, tuple(sorted(one.params.items()))) for one in units}) == 1
    assert all(one.geometry == units[0].geometry for one in units)

    # the output row is the next one up, with nothing between the two rows
    assert len({one.y for one in reference}) == 1 and len({one.y for one in outputs}) == 1
    low, high = reference[0], outputs[0]
    assert high.y > low.y
    between = [one for one in cell.instances if low.box.y2 < one.box.y1 < high.box.y1]
    assert between == []

    # every active unit has its sources on its left stripe and its drain on its right one
    for row in (reference, outputs):
        active = [one for one in row if not DUMMY.search(one.name)]
        left = set().union(*(vias_on(cell, one.terminals("stripes")[0]) for one in active))
        right = set().union(*(vias_on(cell, one.terminals("stripes")[1]) for one in active))
        assert left and right and not left & right


def test_the_reference_row_interleaves_mn1_with_mn2(cell):
    roles = [one.name[3:-1] for one in instances(cell, "ref")]
    assert roles == ["D", "PA", "N2", "N2", "N1", "N2", "N2", "PB", "D"]


@pytest.mark.parametrize("prefix", ["ref", "out", "mir"])
def test_dummies_end_every_matched_row(cell, prefix):
    row = instances(cell, prefix)
    names = [one.name for one in row]
    assert DUMMY.search(names[0]) and DUMMY.search(names[-1])
    assert not any(DUMMY.search(name) for name in names[1:-1])


def test_mp1_and_mp2_are_matched(cell):
    row = instances(cell, "mir")
    assert [one.name for one in row] == ["mirD1", "mirP11", "mirP21", "mirD2"]
    assert len({(one.y, tuple(sorted(one.params.items()))) for one in row}) == 1


def test_output_sinks_take_their_units(cell):
    counts = Counter(one.name[3] for one in instances(cell, "out"))
    assert counts == {"A": 5, "B": 5, "D": 2}


# ports and probed nets

def test_ports_and_inner_labels_are_on_drawn_metal(cell):
    assert [name for name, _layer, _box in cell.ports] == ["IOPA", "IOPB", "IGMA", "IGMB", "PD", "AVDD", "VSS"]
    assert {name for name, _layer, _box in cell.ports} == set(BIAS_PORTS)
    assert sorted(name for name, _layer, _box in cell.labels) == ["nbias", "pbias"]
    for name, layer, box in cell.ports + cell.labels:
        assert layer.startswith("m")
        assert any(shape == layer and drawn.contains(box) for shape, drawn in cell.shapes), name


def test_labels_reach_the_written_script(cell, tmp_path):
    script = cell.tcl(str(tmp_path / "lc_bias.gds"))
    for name in ("nbias", "pbias"):
        assert re.search(rf"label {name} c metal3\n", script)
        assert not re.search(rf"label {name} c metal3\n\s*port make", script)


# refusals

def test_outputs_of_another_size_are_refused():
    with pytest.raises(LayoutError, match="output must equal diode"):
        check(BiasSizes(output=Size(4, 1)))


def test_fingers_too_narrow_for_the_buses_are_refused():
    least = W_LEAST / 1000
    check(BiasSizes(diode=Size(least, 2), output=Size(least, 2)))
    with pytest.raises(LayoutError, match="five buses"):
        check(BiasSizes(diode=Size(least - 0.01, 2), output=Size(least - 0.01, 2)))


@pytest.mark.parametrize("sizes, message", [
    (BiasSizes(mirror=Size(4, 2, m=2)), "mirror: the layout draws one device"),
    (BiasSizes(ratio=0), "ratio must be a whole number"),
    (BiasSizes(gm_units=2.5), "gm_units must be a whole number"),
    (BiasSizes(resistor="nfet_01v8"), "RS must be a res_high_po segment"),
    (BiasSizes(resistor="res_high_po_nokit"), "unknown device"),
    (BiasSizes(startup_pullup=Size(0.42, 20.2)), "above the 20.19 um"),
])
def test_sizes_that_cannot_be_drawn_are_refused(sizes, message):
    with pytest.raises(LayoutError, match=message):
        bias_layout(sizes)
