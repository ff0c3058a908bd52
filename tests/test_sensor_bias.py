import re
from collections import Counter
from pathlib import Path

import pytest

from benchrun import header, run_bench, run_deck
from launchcells.magic import Box, Cell, DeviceCache, LayoutError
from launchcells.opamp import Size
from launchcells.rings import check_latchup
from launchcells.shifter import SHIFTER_PORTS, ShifterSizes, shifter_layout, shifter_schematic
from launchcells.sink import SINK_PORTS, SinkSizes, sink_layout, sink_schematic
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


@pytest.mark.parametrize("layout, schematic, sizes", [
    (shifter_layout, shifter_schematic, ShifterSizes()),
    (sink_layout, sink_schematic, SinkSizes()),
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


@pytest.mark.parametrize("sizes, message", [
    (SinkSizes(reference=Size(12.5, 4, 8, m=3)), "so m must be even, not 3"),
    (SinkSizes(outputs=0), "the mirror needs a whole number of output units, at least 1, not 0"),
    (SinkSizes(mirror=Size(25.01, 1.5, 4, m=8)), "above the 100 um that the kit's models cover"),
])
def test_sink_sizes_past_the_limits_are_refused(sizes, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        sink_schematic(sizes)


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
