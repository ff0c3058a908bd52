import re
from collections import Counter
from pathlib import Path

import pytest

from benchrun import header, run_bench, run_deck
from launchcells.magic import Box, Cell, DeviceCache, LayoutError
from launchcells.opamp import Size
from launchcells.rings import check_latchup, draw_ring
from launchcells.shifter import (RISER_CLEARANCE, SHIFTER_PORTS, ShifterSizes, gate_pad, shifter_layout,
                                 shifter_schematic)
from launchcells.sink import SINK_PORTS, SinkSizes, reference_top, sink_layout, sink_schematic
from test_netlist import read_spice

ROOT = Path(__file__).resolve().parents[1]
SS_HOT = header("ss", 85, rescap="res_high__cap_high")


@pytest.fixture(scope="module")
def cache():
    return DeviceCache(ROOT / "build" / "devices")


def parameters(element):
    return {key: float(value) for key, value in element.params.items()}


def total_width(elements):
    return sum(parameters(one)["W"] * parameters(one)["m"] for one in elements)


# schematics

def test_shifter_netlist():
    ports, elements = read_spice(shifter_schematic().spice())
    assert ports == list(SHIFTER_PORTS)
    assert all(re.search(r"_g5v0d10v5$", one.model) for one in elements)
    nets = {one.name: one.nets for one in elements}

    # cross-coupled loads on VDDIO, pull-downs driven from A and its inverse
    assert nets["Xmp1"] == ("YB", "Y", "VDDIO", "VDDIO")
    assert nets["Xmp2"] == ("Y", "YB", "VDDIO", "VDDIO")
    assert nets["Xmn1"] == ("YB", "A", "VSS", "VSS")
    assert nets["Xmn2"] == ("Y", "AB", "VSS", "VSS")
    assert nets["Xmi2"] == ("AB", "A", "DVDD", "DVDD")


def test_sink_netlist():
    ports, elements = read_spice(sink_schematic().spice())
    assert ports == list(SINK_PORTS)
    by_name = {one.name: one for one in elements}

    # 1:1 reference from the switched VDDIO, 1:10 mirror into ISNK
    assert by_name["Xmpa"].nets == ("ISET", "ISET", "sw", "VDDIO")
    assert by_name["Xmpb"].nets == ("gn", "ISET", "sw", "VDDIO")
    assert total_width([by_name["Xmpa"]]) == total_width([by_name["Xmpb"]])
    outputs = [one for one in elements if one.nets[:2] == ("ISNK", "gn")]
    assert total_width(outputs) == pytest.approx(10 * total_width([by_name["Xmni"]]))

    # the shifter's YB turns the switch off and holds the mirror's gates low
    assert by_name["Xsmn1"].nets[0] == "off"
    assert by_name["Xmps"].nets[:3] == ("sw", "off", "VDDIO")
    assert by_name["Xmnoff"].nets[:3] == ("gn", "off", "VSS")


FINGERS = ShifterSizes(inverter_n=Size(0.42, 0.5, 2), inverter_p=Size(0.42, 0.5, 3), pulldown=Size(0.42, 0.5, 4),
                       load=Size(0.42, 0.5, 2))
# the inverter's gate riser lands within the clearance of an n-channel one at the well's first place
CROWDED = ShifterSizes(Size(2.32, 1.1, 2), Size(4.31, 1.19, 1), Size(12.75, 0.81, 1), Size(2.63, 1.02, 3))


@pytest.mark.parametrize("layout, schematic, sizes", [
    (shifter_layout, shifter_schematic, ShifterSizes()),
    (shifter_layout, shifter_schematic, FINGERS),
    (shifter_layout, shifter_schematic, ShifterSizes(pulldown=Size(26.51, 20.19, 3))),
    (sink_layout, sink_schematic, SinkSizes()),
    (sink_layout, sink_schematic, SinkSizes(shifter=FINGERS)),
])
def test_layout_holds_the_netlists_devices(cache, layout, schematic, sizes):
    cell, circuit = layout(sizes, cache), schematic(sizes)
    drawn = Counter((one.device, one.params["w"], one.params["l"], one.params["nf"]) for one in cell.instances)
    listed = Counter()
    for one in circuit.elements:
        values = parameters(one)
        nf = int(values["nf"])
        key = (one.model.removeprefix("sky130_fd_pr__"), f"{values['W'] / nf:g}", f"{values['L']:g}", str(nf))
        listed[key] += int(values["m"])
    assert drawn == listed
    assert {name for name, _layer, _box in cell.ports} == set(circuit.ports)


# multi-finger devices of the shifter

def vias_on(cell, box):
    return [via for layer, via in cell.shapes if layer == "via1" and box.contains(via)]


def test_every_finger_is_wired(cache):
    cell = shifter_layout(FINGERS, cache)
    for one in cell.instances:
        stripes = one.terminals("stripes")
        assert len(stripes) == int(one.params["nf"]) + 1
        for stripe in stripes:
            assert len(vias_on(cell, stripe.grown(60, 0))) >= 1, (one.name, stripe)


def test_gate_contacts_of_every_finger_are_joined(cache):
    cell = shifter_layout(FINGERS, cache)
    metal1 = [box for layer, box in cell.shapes if layer == "m1"]
    for one in cell.instances:
        pads = one.terminals("gates")
        low, high = [pad for pad in pads if pad.cy <= one.box.cy], [pad for pad in pads if pad.cy > one.box.cy]
        side = high if one.name in ("smi1", "smn1", "smn2") else low
        joined = Box(min(pad.x1 for pad in side), side[0].y1, max(pad.x2 for pad in side), side[0].y2)
        assert any(box.contains(joined) for box in metal1), one.name


def gate_riser_x(cell, name, top):
    one = next(instance for instance in cell.instances if instance.name == name)
    return gate_pad(one.terminals("gates"), one.box.cy, top)[0].cx


@pytest.mark.parametrize("sizes", [ShifterSizes(), CROWDED])
def test_inverter_gate_riser_keeps_clear_of_the_n_channel_ones(cache, sizes):
    cell = shifter_layout(sizes, cache)
    inverter = gate_riser_x(cell, "smi2", top=False)
    for name in ("smi1", "smn1"):
        assert abs(inverter - gate_riser_x(cell, name, top=True)) >= RISER_CLEARANCE


def test_inverter_well_moves_only_where_the_risers_meet(cache):
    first = {one.name: one.x for one in shifter_layout(ShifterSizes(), cache).instances}["smi2"]
    moved = {one.name: one.x for one in shifter_layout(CROWDED, cache).instances}["smi2"]
    assert first == 2600
    assert moved > first


@pytest.mark.parametrize("sizes, message", [
    (SinkSizes(reference=Size(12.5, 4, 8, m=3)), "so m must be even, not 3"),
    (SinkSizes(outputs=0), "the mirror needs a whole number of output units, at least 1, not 0"),
    (SinkSizes(mirror=Size(25.01, 1.5, 4, m=8)), "above the 100 um that the kit's models cover"),
])
def test_sink_sizes_past_the_limits_are_refused(sizes, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        sink_schematic(sizes)


# the sink's substrate ring grows with the shifter, and its mirror fingers reach the ring's taps only at the
# default shifter's height or below

def test_sink_refuses_a_shifter_taller_than_the_default(cache):
    sink_layout(SinkSizes(shifter=FINGERS), cache)

    with pytest.raises(LayoutError, match="diffusion of nD1 lies 15.043 um from the ring's tap contacts"):
        sink_layout(SinkSizes(shifter=ShifterSizes(pulldown=Size(6.5, 0.5))), cache)


@pytest.mark.parametrize("sizes", [SinkSizes(), SinkSizes(shifter=FINGERS)])
def test_sink_top_channel_lies_above_the_reference_well(cache, sizes):
    cell = sink_layout(sizes, cache)
    port = next(box for name, _layer, box in cell.ports if name == "DVDD")
    assert port.y1 >= reference_top(cell, sizes)


def test_sink_with_one_output_builds(cache):
    cell = sink_layout(SinkSizes(outputs=1), cache)
    assert sum(one.name.startswith("nO") for one in cell.instances) == 8


# a ring taps only the devices of the other polarity

def test_latchup_reach_counts_the_ring_of_each_polarity(cache):
    cell = Cell("reach", cache=cache)
    cell.place("far", "pfet_g5v0d10v5", 20000, 20000, w=1.5, l=0.5, nf=1)
    inner = Box(0, 0, 45000, 45000)
    check_latchup(cell, inner, "p")
    with pytest.raises(LayoutError, match="LU.2 and LU.3"):
        check_latchup(cell, inner, "n")


def test_latchup_reach_is_judged_by_the_nearer_ring_of_the_same_kind(cache):
    cell = Cell("reach", cache=cache)
    cell.place("far", "nfet_g5v0d10v5", 20000, 20000, w=1.5, l=0.5, nf=1)
    draw_ring(cell, Box(19000, 19000, 22500, 23000), "p", thick=True)
    check_latchup(cell, Box(0, 0, 45000, 45000), "p")

    # a device placed inside the nearer ring after that ring was drawn was never judged by it
    late = Cell("reach", cache=cache)
    draw_ring(late, Box(19000, 19000, 22500, 23000), "p", thick=True)
    late.place("far", "nfet_g5v0d10v5", 20000, 20000, w=1.5, l=0.5, nf=1)
    with pytest.raises(LayoutError, match="LU.2 and LU.3"):
        check_latchup(late, Box(0, 0, 45000, 45000), "p")

    other = Cell("reach", cache=cache)
    other.place("far", "nfet_g5v0d10v5", 20000, 20000, w=1.5, l=0.5, nf=1)
    draw_ring(other, Box(19000, 19000, 22500, 23000), "n", thick=True)
    with pytest.raises(LayoutError, match="LU.2 and LU.3"):
        check_latchup(other, Box(0, 0, 45000, 45000), "p")


# the shifter's static current against the leakage of its off devices, in a second simulation

OFF_DEVICES = """off devices of the level shifter with A high
{header}
Vy y 0 3.3
Xn y 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wn} L={ln} nf=1
Xp 0 y y y sky130_fd_pr__pfet_g5v0d10v5 W={wp} L={lp} nf=1
.control
op
let leakage = -1e9*i(Vy)
echo "leakage_na = $&leakage"
.endc
.end
"""


def test_shifter_static_current_is_the_off_devices_leakage(tmp_path):
    sizes = ShifterSizes()
    deck = OFF_DEVICES.format(header=SS_HOT, wn=sizes.pulldown.w, ln=sizes.pulldown.l, wp=sizes.load.w,
                              lp=sizes.load.l)
    (tmp_path / "devices").mkdir()
    figures, result = run_deck(tmp_path / "devices", "off.sp", deck)
    assert result.returncode == 0 and "leakage_na" in figures, result.stderr[-2000:]
    leakage = figures["leakage_na"]

    (tmp_path / "bench").mkdir()
    bench = run_bench(tmp_path / "bench", "shifter.sp", shifter_schematic().spice(), None, "static_na", SS_HOT)
    assert leakage > 0
    assert bench["static_high_na"] == pytest.approx(leakage, rel=0.2)
    assert bench["static_low_na"] == pytest.approx(leakage, rel=0.2)
