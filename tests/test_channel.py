from collections import Counter
from dataclasses import replace

import pytest

from launchcells.channel import CHANNEL_PORTS, channel_pair_schematic, channel_schematic
from launchcells.gain import GAIN_PORTS, GainSizes, gain_schematic
from launchcells.gm import GM_PORTS, GmSizes, gm_schematic
from launchcells.magic import LayoutError
from launchcells.netlist import Subckt
from launchcells.opamp import Size
from launchcells.protect import PROTECT_PORTS, protect_schematic


def subcircuits(text):
    """Each subcircuit of a netlist file: its ports and its element lines split into words."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        else:
            found[name][1].append(words)
    return found


def element(cell, name):
    return next(words for words in cell[1] if words[0] == name)


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


# transconductor

def test_gm_netlist():
    cells = subcircuits(gm_schematic().spice())
    assert list(cells) == ["lc_pair", "lc_gm"]
    gm = cells["lc_gm"]
    assert gm[0] == list(GM_PORTS)

    # INN drives half A, whose fold current the mirror returns, and INP half B
    assert element(gm, "Xpair")[1:] == ["INN", "INP", "sa", "sb", "da", "db", "AVDD", "lc_pair"]
    assert element(gm, "Xmca")[1:5] == ["xa", "vbnc", "da", "VSS"]
    assert element(gm, "Xmcb")[1:5] == ["OUT", "vbnc", "db", "VSS"]
    assert element(gm, "Xmpb")[1:5] == ["OUT", "vbpc", "yb", "AVDD"]

    # the sources and sinks are the ratios of their units
    sizes = GmSizes()
    assert params(element(gm, "Xmsa"))["m"] == str(sizes.sources)
    assert params(element(gm, "Xmna"))["m"] == str(sizes.sinks)


def test_sink_resistors_keep_the_unit_ratio():
    # five strips in parallel under the 55 units of each sink, one strip under the 11 units of its bias
    # diode, which its feed copies from 11 I_SF units
    sizes = GmSizes()
    gm = subcircuits(gm_schematic().spice())["lc_gm"]
    strips = [words for words in gm[1] if "sky130_fd_pr__res_high_po_1p41" in words]
    under_sink = Counter(words[1] for words in strips if words[2] == "VSS")
    assert under_sink["ra"] == 5 and under_sink["rb"] == 5
    assert [words[1:3] for words in strips if words[0].startswith("Xrbn")] == [["rbn", "VSS"]]
    assert element(gm, "Xmbn")[1:5] == ["vbn", "vbn", "rbn", "VSS"]
    assert params(element(gm, "Xmbn"))["m"] == params(element(gm, "Xmb1"))["m"] == str(sizes.bias_strips)
    assert sizes.sinks * 1 == sizes.strips * sizes.bias_strips
    assert len({params(words)["L"] for words in strips}) == 1


def test_sink_count_must_match_the_strips():
    with pytest.raises(LayoutError, match="strips times bias_strips"):
        gm_schematic(replace(GmSizes(), sinks=56))


def test_sinks_must_outnumber_the_sources():
    with pytest.raises(LayoutError, match="no current"):
        gm_schematic(replace(GmSizes(), sources=60, sinks=55))


# channel

def test_channel_netlist():
    cells = subcircuits(channel_schematic().spice())
    assert list(cells)[-1] == "lc_channel"
    assert set(cells) == {"lc_pair", "lc_gm", "lc_opamp", "lc_res_array", "lc_bias", "lc_level_shifter",
                          "lc_protect", "lc_gain", "lc_channel"}
    channel = cells["lc_channel"]
    assert channel[0] == list(CHANNEL_PORTS)

    # complementary amplifiers: OUTP's transconductor takes VIN on INP, OUTN's on INN
    assert element(channel, "Xgmp")[1:4] == ["vin_i", "voff_i", "tp5"]
    assert element(channel, "Xgmn")[1:4] == ["voff_i", "vin_i", "tn5"]
    assert element(channel, "Xbtp")[1:4] == ["op", "OUTP", "VSS"]
    assert element(channel, "Xbtn")[1:4] == ["on", "OUTN", "VSS"]
    assert element(channel, "Xprotect")[1:-1] == ["VIN", "VOFF", "vin_i", "voff_i", "AVDD", "VSS"]
    assert element(channel, "Xgain")[1:7] == ["op", "on", "tp5", "tn5", "inmp", "inmn"]

    # the inner nodes carry the protection and the followers' gates alone
    users = Counter(net for words in channel[1] for net in words[1:-1] if "=" not in net)
    assert users["vin_i"] == users["voff_i"] == 3


def test_protection():
    protect = subcircuits(protect_schematic().spice())["lc_protect"]
    assert protect[0] == list(PROTECT_PORTS)

    # both inputs see the same pass gate and bleeder
    for port, inner in (("VIN", "VIN_I"), ("VOFF", "VOFF_I")):
        gate = element(protect, f"Xmpass_{port.lower()}")
        assert gate[1:6] == [port, "AVDD", inner, "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]
        assert float(params(gate)["W"]) == 60 and params(gate)["m"] == "2"
        assert element(protect, f"Xmbleed_{port.lower()}")[1:6] == [inner, "AVDD", "VSS", "VSS",
                                                                    "sky130_fd_pr__nfet_01v8"]


def test_gain_string_and_switches():
    cells = subcircuits(gain_schematic().spice())
    gain = cells["lc_gain"]
    assert gain[0] == list(GAIN_PORTS)
    for side in "pn":
        top, bottom, inm = f"O{side.upper()}", f"B{side.upper()}", f"INM{side.upper()}"

        # five equal segments from the op amp's output down to the transconductor
        segments = [element(gain, f"Xrf{side}{index}") for index in range(1, 6)]
        nets = [top] + [f"t{side}{index}" for index in range(1, 5)] + [bottom]
        assert [words[1:3] for words in segments] == [[upper, lower] for upper, lower in zip(nets, nets[1:])]
        assert len({params(words)["L"] for words in segments}) == 1

        # C_F split across the groups of segments between taps, top plate first, the bottom plate on the output end
        # or on the group's lower end; each group's segments times its capacitance (the kit's MiM, W and L grown by
        # 0.15 um at the nominal corner) are equal, so that the string is a compensated divider
        plates = {3: [nets[3], top], 4: [nets[3], nets[4]], 5: [nets[4], bottom]}
        counts = {3: 3, 4: 1, 5: 1}
        constants = []
        for setting in (3, 4, 5):
            capacitor = element(gain, f"Xcf{side}{setting}")
            assert capacitor[1:3] == plates[setting]
            w, l = float(params(capacitor)["W"]), float(params(capacitor)["L"])
            constants.append(counts[setting] * (w + 0.15) * (l + 0.15))
        assert max(constants) == pytest.approx(min(constants), rel=2e-3)

        # the tap of gain setting G is G segments below the output
        for setting in (3, 4, 5):
            switch = element(gain, f"Xmsw{side}{setting}")
            assert switch[1:6] == [nets[setting], f"sel{setting}", inm, "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]
            assert float(params(switch)["L"]) >= 2
    for setting in (3, 4, 5):
        assert element(gain, f"Xls{setting}")[1:3] == [f"G{setting}", f"sel{setting}"]


def test_short_gain_switch_is_refused():
    with pytest.raises(LayoutError, match="at least 2 um"):
        gain_schematic(replace(GainSizes(), switch=Size(20, 1.5)))


@pytest.mark.parametrize("caps", [(17.26, 30), (17.26, 30, 30, 30)], ids=["two", "four"])
def test_feedback_caps_other_than_one_a_group_are_refused(caps):
    with pytest.raises(LayoutError, match="one capacitor for each of the 3 groups"):
        gain_schematic(replace(GainSizes(), feedback_caps=caps))


def test_channel_pair_shares_all_but_the_signal_ports():
    cells = subcircuits(channel_pair_schematic().spice())
    pair = cells["lc_channel_pair"]
    first, second = element(pair, "Xch1"), element(pair, "Xch2")
    ports = cells["lc_channel"][0]
    for port, one, two in zip(ports, first[1:-1], second[1:-1]):
        if port in ("VIN", "VOFF", "OUTP", "OUTN"):
            assert (one, two) == (f"{port}1", f"{port}2")
        else:
            assert one == two == port


# subcircuit instances

def test_instance_port_errors():
    child = Subckt("lc_child", ("A", "B"))
    child.mosfet("m1", "nfet_01v8", "A", "B", "A", "A", 1, 0.15)
    parent = Subckt("lc_parent", ("X",))
    with pytest.raises(LayoutError, match="leaves lc_child's ports B unconnected"):
        parent.instance("c1", child, {"A": "X"})
    with pytest.raises(LayoutError, match="has no port C"):
        parent.instance("c1", child, {"A": "X", "B": "X", "C": "X"})


def test_two_different_children_of_one_name_are_refused():
    first, second = Subckt("lc_child", ("A",)), Subckt("lc_child", ("A",))
    first.mosfet("m1", "nfet_01v8", "A", "A", "A", "A", 1, 0.15)
    second.mosfet("m1", "nfet_01v8", "A", "A", "A", "A", 2, 0.15)
    parent = Subckt("lc_parent", ("X",))
    parent.instance("c1", first, {"A": "X"})
    parent.instance("c2", second, {"A": "X"})
    with pytest.raises(LayoutError, match="two different subcircuits are named lc_child"):
        parent.spice()


def test_a_child_used_twice_is_written_once():
    child = Subckt("lc_child", ("A",))
    child.mosfet("m1", "nfet_01v8", "A", "A", "A", "A", 1, 0.15)
    parent = Subckt("lc_parent", ("X", "Y"))
    parent.instance("c1", child, {"A": "X"})
    parent.instance("c2", child, {"A": "Y"})
    text = parent.spice()
    assert text.count(".subckt lc_child") == 1
    assert text.index(".subckt lc_child") < text.index(".subckt lc_parent")
