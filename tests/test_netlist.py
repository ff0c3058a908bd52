import subprocess
import sys
from collections import Counter, namedtuple
from pathlib import Path

import pytest

from launchcells.cells import CELLS, SCHEMATICS
from launchcells.magic import LayoutError
from launchcells.mirror import MirrorSizes, mirror_schematic
from launchcells.netlist import Subckt
from launchcells.pair import PairSizes, pair_schematic

ROOT = Path(__file__).resolve().parents[1]

Element = namedtuple("Element", "name nets model params")


def read_spice(text):
    """The subcircuit's ports and its elements, read from SPICE text."""
    ports, elements = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            # nets run up to the model name, parameters follow it
            at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            params = {key: float(value) for key, value in (word.split("=") for word in words[at + 1:])}
            elements.append(Element(words[0], tuple(words[1:at]), words[at], params))
    return ports, elements


# differential pair

@pytest.mark.parametrize("sizes", [PairSizes(), PairSizes(w=5, nf=2, resistor_l=9)], ids=["default", "resized"])
def test_pair_netlist(sizes):
    ports, elements = read_spice(pair_schematic(sizes).spice())
    transistors = [one for one in elements if len(one.nets) == 4]
    resistors = [one for one in elements if len(one.nets) == 3]

    assert ports == ["GA", "GB", "SA", "SB", "DA", "DB", "WELL"]
    assert len(transistors) + len(resistors) == len(elements)
    assert {one.model for one in transistors} == {"sky130_fd_pr__pfet_01v8"}

    # four of each half and four dummies tied off to the well
    assert Counter(one.nets for one in transistors) == {
        ("DA", "GA", "SA", "WELL"): 4,
        ("DB", "GB", "SB", "WELL"): 4,
        ("WELL", "WELL", "WELL", "WELL"): 4,
    }
    for one in transistors:
        assert one.params["W"] == pytest.approx(sizes.w * sizes.nf)
        assert one.params["L"] == pytest.approx(sizes.l)
        assert one.params["nf"] == sizes.nf

    # R_D between the two sources
    assert len(resistors) == 1
    assert resistors[0].model == "sky130_fd_pr__res_high_po_2p85"
    assert resistors[0].nets == ("SA", "SB", "WELL")
    assert resistors[0].params["L"] == pytest.approx(sizes.resistor_l)


def test_pair_netlist_follows_its_sizes():
    _ports, elements = read_spice(pair_schematic(PairSizes(w=5, nf=2, resistor_l=9)).spice())
    transistor = next(one for one in elements if one.nets == ("DA", "GA", "SA", "WELL"))
    resistor = next(one for one in elements if one.name == "Xrd")

    assert (transistor.params["W"], transistor.params["L"], transistor.params["nf"]) == (10, 0.15, 2)
    assert resistor.params["L"] == 9


# current mirror

@pytest.mark.parametrize("sizes", [MirrorSizes(), MirrorSizes(device="nfet_g5v0d10v5", w=10, l=1, nf=4)],
                         ids=["default", "resized"])
def test_mirror_netlist(sizes):
    ports, elements = read_spice(mirror_schematic(sizes).spice())

    assert ports == ["IN", "OUT", "VSS"]
    assert {one.model for one in elements} == {f"sky130_fd_pr__{sizes.device}"}

    # one diode-connected input, ten outputs, two dummies
    assert Counter(one.nets for one in elements) == {
        ("IN", "IN", "VSS", "VSS"): 1,
        ("OUT", "IN", "VSS", "VSS"): 10,
        ("VSS", "VSS", "VSS", "VSS"): 2,
    }
    for one in elements:
        assert one.params["W"] == pytest.approx(sizes.w * sizes.nf)
        assert one.params["L"] == pytest.approx(sizes.l)
        assert one.params["nf"] == sizes.nf


def test_mirror_netlist_follows_its_sizes():
    _ports, elements = read_spice(mirror_schematic(MirrorSizes(device="nfet_g5v0d10v5", w=10, l=1, nf=4)).spice())

    assert {(one.model, one.params["W"], one.params["L"], one.params["nf"]) for one in elements} == {
        ("sky130_fd_pr__nfet_g5v0d10v5", 40, 1, 4)}


# committed netlists

@pytest.mark.parametrize("name", sorted([*CELLS, *SCHEMATICS]))
def test_committed_netlist_is_current(name, tmp_path):
    written = tmp_path / f"{name}.spice"
    subprocess.run([sys.executable, "-m", "launchcells", "netlist", name, str(written)], cwd=ROOT, check=True)

    assert written.read_text() == (ROOT / "netlists" / f"{name}.spice").read_text()


# refusals

def test_unconnected_port_is_refused(tmp_path):
    circuit = Subckt("x", ("A", "B", "C"))
    circuit.mosfet("m1", "nfet_01v8", "A", "B", "A", "A", 1, 0.15)

    with pytest.raises(LayoutError, match="ports C connect to nothing"):
        circuit.spice()
    with pytest.raises(LayoutError, match="ports C connect to nothing"):
        circuit.write(tmp_path / "x.spice", "test")


def test_resistor_given_as_transistor_is_refused():
    with pytest.raises(LayoutError, match="res_high_po_2p85 is not a transistor"):
        Subckt("x", ("A",)).mosfet("m1", "res_high_po_2p85", "A", "A", "A", "A", 1, 1)


def test_transistor_given_as_resistor_is_refused():
    with pytest.raises(LayoutError, match="pfet_01v8 is not a resistor"):
        Subckt("x", ("A",)).resistor("r1", "pfet_01v8", "A", "A", "A", 1)
