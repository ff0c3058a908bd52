from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from launchcells.magic import DeviceCache, LayoutError, cuts
from launchcells.opamp import OPAMP_PORTS, OpampSizes, Size, opamp_schematic
from launchcells.opamp_layout import opamp_layout
from test_netlist import read_spice

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lc_opamp.gds"


@pytest.fixture(scope="module")
def cell():
    return opamp_layout(OpampSizes(), DeviceCache(ROOT / "build" / "devices"))


def widths_by_device(elements):
    total = defaultdict(float)
    for one in elements:
        values = {key: float(value) for key, value in one.params.items()}
        if one.model.endswith("cap_mim_m3_1"):
            total[(one.model.removeprefix("sky130_fd_pr__"), values["W"])] += values["L"]
        else:
            total[(one.model.removeprefix("sky130_fd_pr__"), values["L"])] += values["W"] * values["m"]
    return total


def test_layout_holds_the_schematics_devices(cell):
    _ports, elements = read_spice(opamp_schematic().spice())
    listed = widths_by_device(elements)

    drawn = defaultdict(float)
    for one in cell.instances:
        params = one.params
        if one.device == "cap_mim_m3_1":
            drawn[(one.device, float(params["w"]))] += float(params["l"])
            continue
        # dummies carry one net on every terminal and are not in the schematic
        if one.name.startswith("d"):
            continue
        drawn[(one.device, float(params["l"]))] += float(params["w"]) * int(params["nf"])

    assert set(drawn) == set(listed)
    for key, width in listed.items():
        assert drawn[key] == pytest.approx(width), key


def test_ports_and_probed_nets_are_labelled(cell):
    assert {name for name, _layer, _box in cell.ports} == set(OPAMP_PORTS)
    assert {name for name, _layer, _box in cell.labels} == {"fb", "sb", "gp", "gn", "vbn", "tail"}


def test_input_pair_is_common_centroid_between_dummies(cell):
    row = sorted((one for one in cell.instances if one.name in ("dp1", "m1a", "m2a", "m2b", "m1b", "dp2")),
                 key=lambda one: one.x)
    assert [one.name for one in row] == ["dp1", "m1a", "m2a", "m2b", "m1b", "dp2"]
    assert len({(one.params["w"], one.params["l"], one.params["nf"]) for one in row[1:-1]}) == 1
    centre = lambda names: sum(one.box.cx for one in row if one.name in names) / 2
    assert centre(("m1a", "m1b")) == pytest.approx(centre(("m2a", "m2b")), abs=5)


def straps(cell, net):
    by_device = defaultdict(list)
    for kind, wire_net, layer, _size, devices, share in cell.wires:
        if kind == "wire" and wire_net == net and layer == "m1":
            by_device[devices].append(share)
    return by_device


def test_output_drain_straps_carry_a_fifth_of_the_device(cell):
    drains = straps(cell, "OUT")
    assert drains == {("xmon",): [0.2] * 5, ("xmop",): [0.2] * 5}


def test_supply_straps_carry_the_fingers_they_serve(cell):
    sources = straps(cell, "VSS")[("xmon",)]
    assert sources == pytest.approx([0.1, 0.2, 0.2, 0.2, 0.2, 0.1])
    assert sum(sources) == pytest.approx(1)


# the cut counts that the layout records for the metal width check, against the cuts that Magic drew

@pytest.mark.parametrize("kind, number, width, height", [
    ("via1", 68, 260, 580), ("via2", 69, 1280, 1280), ("via3", 70, 1480, 1480),
])
def test_recorded_cuts_match_the_drawn_gds(cell, kind, number, width, height):
    area = next(box for layer, box in cell.shapes if layer == kind and (box.width, box.height) == (width, height))
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    drawn = db.Region(top.begin_shapes_rec(layout.find_layer(number, 44)))
    scale = 1 / (1000 * layout.dbu)
    inside = drawn & db.Region(db.Box(*(round(value * scale) for value in area.as_list())))

    assert inside.count() == cuts(kind, area)


# top sources of two devices each, common-centroid; three are refused

def test_top_sources_of_two_devices_are_common_centroid():
    sizes = replace(OpampSizes(), source=Size(12.5, 0.5, 5, m=2))
    cell = opamp_layout(sizes, DeviceCache(ROOT / "build" / "devices"))
    row = sorted((one for one in cell.instances if one.name in ("ds1", "m5a", "m6a", "m6b", "m5b", "ds2")),
                 key=lambda one: one.x)
    assert [one.name for one in row] == ["ds1", "m5a", "m6a", "m6b", "m5b", "ds2"]
    centre = lambda names: sum(one.box.cx for one in row if one.name in names) / 2
    assert centre(("m5a", "m5b")) == pytest.approx(centre(("m6a", "m6b")), abs=5)


def test_top_sources_of_three_devices_refused():
    with pytest.raises(LayoutError, match="one or two devices"):
        opamp_layout(replace(OpampSizes(), source=Size(12.5, 0.5, 3, m=3)), DeviceCache(ROOT / "build" / "devices"))
