import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from launchcells import metal
from launchcells.magic import Box, Cell, DeviceCache, LayoutError, cuts
from launchcells.sink import OUT_BUS, SinkSizes, sink_layout, sink_schematic
from test_netlist import read_spice

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

HEADER = "# nokit_cell: wires of a test case\n"


def check(tmp_path, capsys, wires, currents):
    (tmp_path / "wires.txt").write_text(HEADER + wires)
    (tmp_path / "currents.txt").write_text(currents)
    status = metal.main([str(tmp_path / "wires.txt"), str(tmp_path / "currents.txt")])
    return status, capsys.readouterr().out


def worst(output):
    """The worst margin in % and the line number of its wire, from the final line."""
    figure, line = re.search(r"^worst margin: (\S+) % with .*\(\S+:(\d+)\)", output, re.M).groups()
    return float(figure), int(line)


# the limits, each layer at and just past its figure

LIMITS = [("wire", layer, 1000, limit) for layer, limit in metal.WIDTH_LIMITS.items()]
LIMITS += [("cuts", layer, 4, 4 * limit) for layer, limit in metal.CUT_LIMITS.items()]


@pytest.mark.parametrize("kind, layer, size, limit", LIMITS, ids=[f"{one[0]}-{one[1]}" for one in LIMITS])
@pytest.mark.parametrize("past, status", [(1.0, 0), (1.000001, 1)], ids=["at", "past"])
def test_limit_of_each_layer(tmp_path, capsys, kind, layer, size, limit, past, status):
    code, out = check(tmp_path, capsys, f"{kind} OUT {layer} {size} 1 xmon\n", f"xmon {limit * past * 1e-3!r}\n")
    assert code == status
    assert out.count("over: ") == status
    assert f"limit {limit:.5g} mA" in out


@pytest.mark.parametrize("current, status", [("0.644e-3", 0), ("0.6441e-3", 1)], ids=["at", "past"])
def test_limit_of_a_strap(tmp_path, capsys, current, status):
    # one of five straps of a device on a 3.22 mA net: 644 uA in 0.23 um of metal1 is 2.8 mA/um
    wires = "wire OUT m1 230 0.2 xmon\nwire OUT m2 2000 1 xmon\n"
    code, out = check(tmp_path, capsys, wires, f"xmon {float(current) * 5!r}\n")
    assert code == status
    assert ("over: 0.6441 mA in wire OUT m1 0.23 um wide" in out) == (status == 1)


@pytest.mark.parametrize("current, status", [("0.58e-3", 0), ("0.5801e-3", 1)], ids=["at", "past"])
def test_limit_of_a_cut_array(tmp_path, capsys, current, status):
    # two via1 cuts of 0.29 mA, carrying a share of 0.5 of a 1.16 mA device
    code, out = check(tmp_path, capsys, "cuts OUT via1 2 0.5 xmon\n", f"xmon {float(current) * 2!r}\n")
    assert code == status
    assert ("over: 0.5801 mA in cuts OUT via1, 2 cuts" in out) == (status == 1)


# which nets are judged

@pytest.mark.parametrize("current, judged", [("1e-3", False), ("1.001e-3", True)], ids=["at", "past"])
def test_nets_above_one_milliampere_are_judged(tmp_path, capsys, current, judged):
    # a single via1 cut is over its 0.29 mA at either current, but only a net above 1 mA is held
    code, out = check(tmp_path, capsys, "cuts OUT via1 1 1 xmon\n", f"xmon {current}\n")
    assert code == (1 if judged else 0)
    assert ("judged, more than 1 mA: OUT 1.001 mA" in out) == judged
    assert ("not judged, 1 mA or less: OUT 1 mA" in out) != judged
    assert ("no net carries more than 1 mA, so no wire is held" in out) != judged


def test_net_current_counts_each_device_once(tmp_path, capsys):
    # 0.6 mA in each of two devices: the trunk and both straps name them, and the net carries 1.2 mA
    wires = "wire VSS m2 1000 1 xma xmb\nwire VSS m1 230 0.5 xma\nwire VSS m1 230 0.5 xmb\n"
    code, out = check(tmp_path, capsys, wires, "xma 0.6e-3\nxmb 0.6e-3\n")
    assert code == 0
    assert "judged, more than 1 mA: VSS 1.2 mA" in out
    assert "0 of 3 wires over" in out


def test_nets_are_read_without_case(tmp_path, capsys):
    # each 0.2 um strap is over its 0.56 mA, which is found only when out and OUT are one net of 1.2 mA
    code, out = check(tmp_path, capsys, "wire out m1 200 1 xma\nwire OUT m1 200 1 XMB\n", "xma 0.6e-3\nxmb 0.6e-3\n")
    assert code == 1
    assert "judged, more than 1 mA: out 1.2 mA" in out
    assert "2 of 2 wires over" in out


def test_cell_without_a_net_above_one_milliampere_says_so(tmp_path, capsys):
    wires = "wire IOPA m1 230 1 xmo_iopa\nwire VSS m1 230 1 xmo_iopa xmn1\n"
    code, out = check(tmp_path, capsys, wires, "xmo_iopa 10.5e-6\nxmn1 10e-6\n")
    assert code == 0
    assert out.splitlines() == ["not judged, 1 mA or less: IOPA 0.0105 mA, VSS 0.0205 mA",
                                "no net carries more than 1 mA, so no wire is held"]


# the worst of several

@pytest.mark.parametrize("wires_reversed", [False, True], ids=["wires-wide-first", "wires-narrow-first"])
@pytest.mark.parametrize("currents_reversed", [False, True], ids=["currents-a-first", "currents-b-first"])
def test_worse_of_two_nets(tmp_path, capsys, wires_reversed, currents_reversed):
    # 2 mA in 1 um of metal2 leaves 28.6 % of 2.8 mA; 3 mA in 0.5 um of metal3 leaves 11.8 % of 3.4 mA
    wires = ["wire OUTA m2 1000 1 xma", "wire OUTB m3 500 1 xmb"]
    currents = ["xma 2e-3", "xmb 3e-3"]
    if wires_reversed:
        wires.reverse()
    if currents_reversed:
        currents.reverse()
    code, out = check(tmp_path, capsys, "\n".join(wires) + "\n", "\n".join(currents) + "\n")
    assert code == 0
    figure, line = worst(out)
    assert figure == pytest.approx(100 * (1 - 3 / 3.4), abs=0.005)
    assert line == (2 if wires_reversed else 3)
    assert "judged, more than 1 mA: OUTA 2 mA, OUTB 3 mA" in out


@pytest.mark.parametrize("wires_reversed", [False, True], ids=["wires-less-first", "wires-more-first"])
def test_wires_over_are_listed_worst_first(tmp_path, capsys, wires_reversed):
    wires = ["wire OUT m1 300 1 xma", "wire OUT m1 200 1 xma"]
    if wires_reversed:
        wires.reverse()
    code, out = check(tmp_path, capsys, "\n".join(wires) + "\n", "xma 1.2e-3\n")
    assert code == 1
    assert re.findall(r"^over: \S+ mA in wire OUT m1 (\S+) um wide", out, re.M) == ["0.2", "0.3"]
    assert "2 of 2 wires over" in out


def test_largest_reading_of_a_device_is_taken(tmp_path, capsys):
    code, out = check(tmp_path, capsys, "wire OUT m1 1000 1 xmon\n", "xmon 1.5e-4\nXMON -3e-3\nxmon 2.9e-3\n")
    assert code == 1
    assert "over: 3 mA in wire OUT m1 1 um wide" in out


# hand calculations

def test_op_amp_output_strap_by_hand(tmp_path, capsys):
    # benches/density/opamp.sp at tt: MON sinks 2.52511 mA with 2.5 mA held into the output. With six fingers,
    # a drain strap between two fingers carries 2/6 of it, 0.84170 mA, in 0.23 um of metal1, whose limit is
    # 2.8 * 0.23 = 0.644 mA; the margin is 1 - 0.84170 / 0.644 = -30.70 %. With ten fingers, 2/10 of it,
    # 0.50502 mA, leaves 21.58 %.
    for fingers, status, margin in ((6, 1, -30.70), (10, 0, 21.58)):
        code, out = check(tmp_path, capsys, f"wire OUT m1 230 {2 / fingers!r} xmon\n", "xmon 0.00252511\n")
        assert code == status
        assert worst(out)[0] == pytest.approx(margin, abs=0.005)
    assert "0.5050" in out


def test_sink_output_bus_by_hand(tmp_path, capsys):
    # benches/density/sensor_sink.sp at tt with ISNK at 3.3 V: each of the ten output devices carries
    # 0.311449 mA, 3.11449 mA in all, on the 9 um metal2 bus, 0.34605 mA/um against 2.8 mA/um, a margin of
    # 1 - 3.11449 / 25.2 = 87.64 %
    devices = [f"xmno{index}" for index in range(1, 11)]
    wires = f"wire ISNK m2 {OUT_BUS} 1 {' '.join(devices)}\n"
    code, out = check(tmp_path, capsys, wires, "".join(f"{one} 0.000311449\n" for one in devices))
    assert code == 0
    assert worst(out)[0] == pytest.approx(87.64, abs=0.005)
    assert "3.1145 mA in wire ISNK m2 9 um wide" in out


# wrong inputs

@pytest.mark.parametrize("which", ["wires", "currents"])
def test_missing_file_fails(tmp_path, capsys, which):
    wires, currents = tmp_path / "wires.txt", tmp_path / "currents.txt"
    wires.write_text("wire OUT m1 1000 1 xmon\n")
    currents.write_text("xmon 2e-3\n")
    (wires if which == "wires" else currents).unlink()
    assert metal.main([str(wires), str(currents)]) == 1
    out = capsys.readouterr().out
    assert "cannot read the" in out
    assert "worst" not in out


ONE_WIRE = "wire OUT m1 1000 1 xmon\n"


@pytest.mark.parametrize("wires, currents, message", [
    ("", "xmon 2e-3\n", "no wire"),
    ("wire OUT m1 1000 1\n", "xmon 2e-3\n", "is not KIND NET LAYER SIZE SHARE DEVICE"),
    ("strap OUT m1 1000 1 xmon\n", "xmon 2e-3\n", "strap is neither wire nor cuts"),
    ("wire OUT li 1000 1 xmon\n", "xmon 2e-3\n", "li is no layer for wire"),
    ("wire OUT via1 1000 1 xmon\n", "xmon 2e-3\n", "via1 is no layer for wire"),
    ("cuts OUT m1 4 1 xmon\n", "xmon 2e-3\n", "m1 is no layer for cuts"),
    ("wire OUT m1 1000.5 1 xmon\n", "xmon 2e-3\n", "1000.5 is not a whole positive number of nm"),
    ("cuts OUT via1 0 1 xmon\n", "xmon 2e-3\n", "0 is not a whole positive number of cuts"),
    ("wire OUT m1 1000 0 xmon\n", "xmon 2e-3\n", "the share 0 is not"),
    ("wire OUT m1 1000 1.0001 xmon\n", "xmon 2e-3\n", "the share 1.0001 is not"),
    ("wire OUT m1 1000 1/3 xmon\n", "xmon 2e-3\n", "the share 1/3 is not"),
    ("wire OUT m1 1000 1 xmon XMON\n", "xmon 2e-3\n", "a device is named twice"),
    (ONE_WIRE, "xmon 2m\n", "not a finite number"),
    (ONE_WIRE, "xmon nan\n", "not a finite number"),
    (ONE_WIRE, "xmon 1e999\n", "not a finite number"),
    (ONE_WIRE, "xmon\n", "not PATH CURRENT"),
    (ONE_WIRE, "xmon 2e-3 A\n", "not PATH CURRENT"),
    (ONE_WIRE, "# no reading\n", "the device xmon has no current"),
    (ONE_WIRE, "xmon 2e-3\nxmop 2e-3\n", "a current is given for xmop, which no wire names"),
], ids=["empty", "no-device", "unknown-kind", "li", "wire-on-a-via", "cuts-on-a-metal", "fractional-width",
        "no-cuts", "zero-share", "share-above-one", "share-as-fraction", "device-twice", "unit-suffix", "nan",
        "overflow", "no-current-word", "three-words", "device-without-current", "current-without-device"])
def test_wrong_input_fails(tmp_path, capsys, wires, currents, message):
    code, out = check(tmp_path, capsys, wires, currents)
    assert code == 1
    assert message in out
    assert "worst" not in out


def test_every_device_without_current_is_named(tmp_path, capsys):
    wires = "wire OUT m1 230 0.5 xmon\nwire OUT m1 230 0.5 xmon\nwire VSS m2 1000 1 xmon xmt\n"
    code, out = check(tmp_path, capsys, wires, "# none\n")
    assert code == 1
    assert "wires.txt:2: the device xmon has no current (named by 3 wires)" in out
    assert "wires.txt:4: the device xmt has no current" in out


def test_limits_are_the_kit_lef_figures():
    figures = {}
    for block in re.split(r"^LAYER ", (PDK_ROOT / metal.LEF).read_text(), flags=re.M)[1:]:
        found = re.search(r"^\s*DCCURRENTDENSITY AVERAGE ([\d.]+) ;", block, re.M)
        if found:
            figures[block.split()[0]] = float(found.group(1))
    lef_names = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5",
                 "mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3", "via4": "via4"}
    assert {layer: figures[lef_names[layer]] for layer in lef_names} == metal.WIDTH_LIMITS | metal.CUT_LIMITS


# recording

def test_carry_paints_nothing():
    plain, carried = Cell("nokit_cell"), Cell("nokit_cell")
    for cell in (plain, carried):
        cell.wire("m1", 0, 0, 1, 1)
    carried.carry("wire", "OUT", "m1", 1000, ["XmOn"], 0.5)
    carried.carry("cuts", "OUT", "via1", 2, "xmon")

    assert carried.tcl("x.gds") == plain.tcl("x.gds")
    assert carried.wires == [("wire", "OUT", "m1", 1000, ("xmon",), 0.5), ("cuts", "OUT", "via1", 2, ("xmon",), 1.0)]


@pytest.mark.parametrize("arguments, message", [
    (("strap", "OUT", "m1", 230, "xmon"), "of kind wire or cuts"),
    (("wire", "OUT", "li", 230, "xmon"), "wire of OUT on li"),
    (("cuts", "OUT", "m1", 2, "xmon"), "cuts of OUT on m1"),
    (("wire", "OUT", "m1", 230.0, "xmon"), "whole positive size"),
    (("cuts", "OUT", "via1", 0, "xmon"), "whole positive size"),
    (("wire", "OUT", "m1", 230, "xmon", 0), "share of 0"),
    (("wire", "OUT", "m1", 230, "xmon", 1.5), "share of 1.5"),
    (("wire", "OUT", "m1", 230, []), "needs distinct devices"),
    (("wire", "OUT", "m1", 230, ["xmon", "XMON"]), "needs distinct devices"),
])
def test_carry_refuses_a_wrong_record(arguments, message):
    with pytest.raises(LayoutError, match=message):
        Cell("nokit_cell").carry(*arguments)


@pytest.mark.parametrize("kind, width, height, count", [
    ("via1", 260, 260, 1), ("via1", 260, 8800, 27), ("via1", 260, 11200, 35), ("via1", 260, 11800, 37),
    ("via2", 280, 280, 1), ("via2", 755120, 8600, 39648), ("via2", 772300, 11600, 55999),
])
def test_cut_count_is_what_magic_writes(kind, width, height, count):
    # the contact areas of lc_sensor_sink and the cuts inside each, counted in the GDS that Magic wrote
    assert cuts(kind, Box(0, 0, width, height)) == count


@pytest.fixture(scope="module")
def sink_wires():
    return sink_layout(SinkSizes(), DeviceCache(ROOT / "build" / "devices")).wires


def test_sink_straps_share_each_device_whole(sink_wires):
    # the m1 straps and via1 columns of every mirror device add up to the device's whole current on each net
    shares = defaultdict(float)
    for kind, net, layer, _size, devices, share in sink_wires:
        if layer in ("m1", "via1"):
            assert len(devices) == 1
            shares[kind, net, devices[0]] += share
    expected = {(kind, "VSS", device) for kind in ("wire", "cuts")
                for device in ["xmni", *(f"xmno{index}" for index in range(1, 11))]}
    expected |= {(kind, "ISNK", f"xmno{index}") for kind in ("wire", "cuts") for index in range(1, 11)}
    assert set(shares) == expected
    assert all(total == pytest.approx(1) for total in shares.values())


def test_sink_names_every_device_of_its_schematic(sink_wires):
    named = {device for *_rest, devices, _share in sink_wires for device in devices}
    assert named == {f"x{one.name.lower()}" for one in sink_schematic().elements}


def test_sink_straps_are_the_generated_stripes(sink_wires):
    # a thick-oxide stripe is 0.23 um of metal1, and each via1 column holds 27 cuts on OUT and 37 on VSS
    straps = {(net, layer, size) for kind, net, layer, size, _devices, _share in sink_wires if layer in ("m1", "via1")}
    assert straps == {("ISNK", "m1", 230), ("VSS", "m1", 230), ("ISNK", "via1", 27), ("VSS", "via1", 37)}


def test_wires_command_writes_what_the_check_reads(tmp_path):
    wires = tmp_path / "wires.txt"
    result = subprocess.run([sys.executable, "-m", "launchcells", "wires", "lc_sensor_sink", str(wires)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = wires.read_text().splitlines()
    assert lines[0] == "# lc_sensor_sink: wires recorded by launchcells.sink.sink_layout"
    assert "wire ISNK m1 230 0.0625 xmno1" in lines
    assert "cuts ISNK via1 27 0.0625 xmno1" in lines

    # 0.15 mA in every device: every line must read
    devices = {word for line in lines[1:] for word in line.split()[5:]}
    currents = tmp_path / "currents.txt"
    currents.write_text("".join(f"{device} 0.15e-3\n" for device in sorted(devices)))
    result = subprocess.run([sys.executable, "-m", "launchcells.metal", str(wires), str(currents)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert re.search(r"^worst margin: .* 0 of \d+ wires over$", result.stdout, re.M)


def test_wires_command_refuses_a_cell_that_records_none(tmp_path):
    result = subprocess.run([sys.executable, "-m", "launchcells", "wires", "lc_ring_p", str(tmp_path / "w.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "records no wires" in result.stderr
    assert not (tmp_path / "w.txt").exists()


# benches

BENCH_NETLISTS = {"sensor_sink": "lc_sensor_sink", "opamp": "lc_opamp", "bias": "lc_bias"}


@pytest.mark.parametrize("bench, cell", BENCH_NETLISTS.items())
def test_bench_reads_every_transistor_of_its_netlist(bench, cell):
    # each foreach list reads one model's devices, so a device added to the netlist must be added here
    text = (ROOT / "benches" / "density" / f"{bench}.sp").read_text()
    loop = r"^\s*foreach device ([^\n]+)\n\s*let current = @m\.xdut\.\{\$device\}\.m(\S+)\[id\]"
    loops = re.findall(loop, text, re.M)
    read = {name: model for names, model in loops for name in names.split()}
    _ports, elements = read_spice((ROOT / "netlists" / f"{cell}.spice").read_text())
    transistors = {one.name.lower(): one.model for one in elements if len(one.nets) == 4}
    assert read == transistors
    for resistor in (one.name.lower() for one in elements if len(one.nets) == 3):
        assert f"let current = @r.xdut.{resistor}.x0.rbody[i]\necho \"{resistor} $&current\"" in text
