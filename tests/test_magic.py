import re

import pytest

from launchcells.magic import Box, Cell, Geometry, LayoutError, nm


# every device comes back as a 2 um by 3 um block, so that the writer's tests need no Magic
class FixedCache:
    def get(self, name, params):
        return Geometry(name, params, Box(0, 0, 2000, 3000), {})


def new_cell(name="two"):
    return Cell(name, cache=FixedCache())


def lines_of(cell, gds="out/two.gds"):
    return [line.strip() for line in cell.tcl(gds).splitlines()]


def in_sequence(lines, *expected):
    size = len(expected)
    return any(tuple(lines[i:i + size]) == expected for i in range(len(lines) - size + 1))


# script text

def test_two_device_cell_script():
    cell = new_cell()
    cell.device("mp", "pfet_01v8", 0, 0, w=1, l=0.15, nf=2)
    cell.device("mn", "nfet_01v8", 5.5, -4.25, w=0.42, l=0.15)
    cell.wire("m1", 0, 3.5, 7.5, 4)
    cell.port("OUT", "m1", Box.um(7, 3.5, 7.5, 4))
    lines = lines_of(cell)

    assert in_sequence(lines, "box 0um 0um 0um 0um",
                       "magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp w 1 l 0.15 nf 2 guard 0")
    assert in_sequence(lines, "box 5.5um -4.25um 5.5um -4.25um",
                       "magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn w 0.42 l 0.15 nf 1 guard 0")
    assert in_sequence(lines, "box 0um 3.5um 7.5um 4um", "paint metal1")
    assert in_sequence(lines, "box 7um 3.5um 7.5um 4um", "label OUT c metal1", "port make 1")
    assert "gds write out/two.gds" in lines

    # devices, then wiring, then ports, then the stream file
    last_device = max(i for i, line in enumerate(lines) if line.startswith("magic::gencell"))
    wiring, port, gds = (lines.index(line) for line in ("paint metal1", "label OUT c metal1", "gds write out/two.gds"))
    assert last_device < wiring < port < gds


def test_ports_are_numbered_in_order():
    cell = new_cell()
    cell.wire("m2", 0, 0, 10, 1)
    cell.port("A", "m2", Box.um(0, 0, 1, 1))
    cell.port("B", "m2", Box.um(9, 0, 10, 1))
    lines = lines_of(cell)

    assert in_sequence(lines, "label A c metal2", "port make 1")
    assert in_sequence(lines, "label B c metal2", "port make 2")


def test_coordinates_beyond_a_millimetre_keep_every_grid_step():
    cell = new_cell()
    cell.wire("m2", 1000.005, 0, 1234.565, 0.5)

    assert [line for line in lines_of(cell) if line.startswith("box")] == ["box 1000.005um 0um 1234.565um 0.5um"]


def test_tcl_error_stops_magic_with_a_failing_status():
    text = new_cell().tcl("out/two.gds")

    assert text.startswith("if {[catch {")
    assert "exit 1" in text
    assert text.rstrip().endswith("quit -noprompt")


# refusals

@pytest.mark.parametrize("x", [0.0025, 1.0001])
def test_off_grid_coordinate_is_refused(x):
    with pytest.raises(LayoutError, match=re.escape(f"{x} um is off the 0.005 um grid")):
        new_cell().device("mn", "nfet_01v8", x, 0, w=0.42, l=0.15)


def test_coordinate_on_the_grid_is_accepted():
    instance = new_cell().device("mn", "nfet_01v8", 1.005, -0.005, w=0.42, l=0.15)

    assert (instance.x, instance.y) == (1005, -5)


def test_off_grid_wire_is_refused():
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        new_cell().wire("m1", 0, 0, 1.0001, 1)


def test_unknown_device_is_refused():
    with pytest.raises(LayoutError, match="unknown device 'nfet_01v9'"):
        new_cell().device("mn", "nfet_01v9", 0, 0, w=1, l=0.15)


@pytest.mark.parametrize("device_name, sizes, message", [
    ("pfet_01v8", {"w": 0.415, "l": 0.15}, "w = 0.415 um is below the kit minimum of 0.42 um"),
    ("pfet_01v8", {"w": 0.42, "l": 0.145}, "l = 0.145 um is below the kit minimum of 0.15 um"),
    ("nfet_g5v0d10v5", {"w": 0.42, "l": 0.495}, "l = 0.495 um is below the kit minimum of 0.5 um"),
    ("res_high_po_2p85", {"l": 0.505}, "l = 0.505 um is below the least that is drawn clean of P+poly.1a, 0.51 um"),
    ("res_high_po_0p35", {"l": 0.5}, "l = 0.5 um is below the least that is drawn clean of P+poly.1a, 0.51 um"),
])
def test_size_below_the_kit_minimum_is_refused(device_name, sizes, message):
    with pytest.raises(LayoutError, match=re.escape(f"{device_name}: {message}")):
        new_cell().device("m1", device_name, 0, 0, **sizes)


@pytest.mark.parametrize("device_name, sizes, params", [
    ("pfet_01v8", {"w": 0.42, "l": 0.15}, {"w": "0.42", "l": "0.15", "nf": "1", "guard": "0"}),
    ("nfet_g5v0d10v5", {"w": 0.42, "l": 0.5}, {"w": "0.42", "l": "0.5", "nf": "1", "guard": "0"}),
    ("res_high_po_2p85", {"l": 0.51}, {"l": "0.51", "guard": "0"}),
])
def test_size_at_the_kit_minimum_is_accepted(device_name, sizes, params):
    instance = new_cell().device("m1", device_name, 0, 0, **sizes)

    assert instance.params == params


@pytest.mark.parametrize("nf", [1.5, 0])
def test_bad_finger_count_is_refused(nf):
    with pytest.raises(LayoutError, match=re.escape(f"nf = {nf} must be a whole number of at least 1")):
        new_cell().device("mn", "nfet_01v8", 0, 0, w=1, l=0.15, nf=nf)


def test_other_kit_is_refused():
    with pytest.raises(LayoutError, match="kit 'nokit' is not supported"):
        Cell("x", kit="nokit")


def test_port_off_metal_is_refused():
    cell = new_cell()
    cell.wire("li", 0, 0, 1, 1)

    with pytest.raises(LayoutError, match="must be labelled on metal, not li"):
        cell.port("A", "li", Box.um(0, 0, 1, 1))


@pytest.mark.parametrize("layer, x2", [(None, 1), ("m2", 1), ("m1", 0.5)], ids=["bare", "other metal", "half covered"])
def test_port_without_metal_under_it_is_refused(layer, x2):
    cell = new_cell()
    if layer:
        cell.wire(layer, 0, 0, x2, 1)

    with pytest.raises(LayoutError, match="port A is not on drawn m1"):
        cell.port("A", "m1", Box.um(0, 0, 1, 1))
    assert cell.ports == []


# units and boxes

def test_nm_converts_on_grid_values():
    assert nm(1.005) == 1005
    assert nm(-0.005) == -5
    assert nm(0) == 0
    assert nm(0.42) == 420


@pytest.mark.parametrize("value", [0.0025, 1.0001, 0.001])
def test_nm_refuses_off_grid_values(value):
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        nm(value)


def test_negative_size_box_is_refused():
    with pytest.raises(LayoutError, match="negative size"):
        Box(100, 0, 50, 50)
    with pytest.raises(LayoutError, match="negative size"):
        Box(0, 0, 100, 100).grown(-60)


def test_off_grid_box_is_refused():
    with pytest.raises(LayoutError, match="3 nm is off the 0.005 um grid"):
        Box(0, 0, 3, 5)


def test_box_from_um_orders_its_corners():
    assert Box.um(2, 2, 1, 1.5) == Box(1000, 1500, 2000, 2000)


def test_box_grown_and_moved():
    box = Box(0, 0, 100, 200)

    assert box.grown(50) == Box(-50, -50, 150, 250)
    assert box.grown(50, 0) == Box(-50, 0, 150, 200)
    assert box.moved(15, -5) == Box(15, -5, 115, 195)
    assert (box.width, box.height) == (100, 200)


def test_box_union():
    assert Box(0, 0, 10, 10).union(Box(50, -20, 60, 5)) == Box(0, -20, 60, 10)


def test_box_contains():
    outer = Box(0, 0, 100, 100)

    assert outer.contains(Box(10, 10, 90, 90))
    assert outer.contains(outer)
    assert not outer.contains(Box(50, 50, 150, 90))
    assert not Box(10, 10, 90, 90).contains(outer)
