import re
import subprocess
import sys
from pathlib import Path

import pytest

from launchcells import density

ROOT = Path(__file__).resolve().parents[1]

ONE_SEGMENT = "* one segment\nXrS1 a b 0 sky130_fd_pr__res_high_po_5p73 L=20 mult=1\n"


def check(tmp_path, capsys, netlist, currents):
    (tmp_path / "cell.spice").write_text(netlist)
    (tmp_path / "currents.txt").write_text(currents)
    status = density.main([str(tmp_path / "cell.spice"), str(tmp_path / "currents.txt")])
    return status, capsys.readouterr().out


def worst(output):
    """The worst density and its path, from the final line."""
    figure, path = re.search(r"^worst: (\S+) uA/um in ([^,]+),", output, re.M).groups()
    return float(figure), path


# the limit

@pytest.mark.parametrize("current, status", [("573.1e-6", 1), ("572.9e-6", 0)], ids=["over", "under"])
def test_limit_of_a_wide_segment(tmp_path, capsys, current, status):
    code, out = check(tmp_path, capsys, ONE_SEGMENT, f"xrs1 {current}\n")
    assert code == status
    assert ("over: 100.02 uA/um in xrs1" in out) == (status == 1)
    assert "limit 100 uA/um" in out


@pytest.mark.parametrize("netlist_reversed", [False, True], ids=["netlist-wide-first", "netlist-narrow-first"])
@pytest.mark.parametrize("currents_reversed", [False, True], ids=["currents-wide-first", "currents-narrow-first"])
def test_worse_of_two_segments(tmp_path, capsys, netlist_reversed, currents_reversed):
    # 700 uA in 5.73 um is 122.2 uA/um, 100 uA in 0.69 um is 144.9 uA/um
    segments = ["XrS1 a n1 SUB sky130_fd_pr__res_high_po_5p73 L=20 mult=1",
                "XrS2 n1 b SUB sky130_fd_pr__res_high_po_0p69 L=20 mult=1"]
    currents = ["xdut.xrs1 700e-6", "xdut.xrs2 100e-6"]
    if netlist_reversed:
        segments.reverse()
    if currents_reversed:
        currents.reverse()
    netlist = "\n".join(["* two unequal segments", ".subckt nokit_array a b SUB", *segments,
                         ".ends nokit_array", "Xdut a b 0 nokit_array", ""])

    code, out = check(tmp_path, capsys, netlist, "\n".join(currents) + "\n")
    assert code == 1
    assert worst(out) == (pytest.approx(100 / 0.69, rel=1e-3), "xdut.xrs2")
    assert re.findall(r"^over: \S+ uA/um in ([^,]+),", out, re.M) == ["xdut.xrs2", "xdut.xrs1"]


# mult

@pytest.mark.parametrize("parallel, status", [(10, 0), (1, 1)])
def test_mult_shares_the_current(tmp_path, capsys, parallel, status):
    netlist = f"* parallel segments\nXrP a b 0 sky130_fd_pr__res_high_po_5p73 L=20 mult={parallel}\n"
    code, out = check(tmp_path, capsys, netlist, "xrp 5e-3\n")
    assert code == status
    assert ("shared by 10 parallel segments" in out) == (parallel == 10)


def test_ten_parallel_segments_by_hand(tmp_path, capsys):
    # 5 mA in ten parallel 5.73 um segments is 0.5 mA each, 500 / 5.73 = 87.26 uA/um
    netlist = "* ten in parallel\nXrP a b 0 sky130_fd_pr__res_high_po_5p73 L=20 mult=10\n"
    _code, out = check(tmp_path, capsys, netlist, "xrp 5e-3\n")
    figure, path = worst(out)
    assert path == "xrp"
    assert figure == pytest.approx(87.26, rel=1e-3)


# reading

def test_continuations_comments_and_case(tmp_path, capsys):
    netlist = """\
* generic segment written over three lines
.SUBCKT nokit_cell P N SUB
XRG P N SUB  $ the generic model
* a comment between the continuations
+ SKY130_FD_PR__RES_HIGH_PO
+ W = 2 L=10 MULT=1
.ENDS nokit_cell
XDUT p n 0 NOKIT_CELL
"""
    code, out = check(tmp_path, capsys, netlist, "xdut.xrg -2.1e-4\nXDUT.XRG 1e-4\n")
    assert code == 1
    assert "over: 105 uA/um in xdut.xrg, sky130_fd_pr__res_high_po 2 um wide, 210 uA" in out


def test_pair_netlist_from_the_command_line(tmp_path):
    currents = tmp_path / "currents.txt"
    currents.write_text("xrd 1e-4\n")
    result = subprocess.run([sys.executable, "-m", "launchcells.density", "netlists/lc_pair.spice", str(currents)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("worst: 35.088 uA/um in xrd,")


# wrong inputs

@pytest.mark.parametrize("which", ["netlist", "currents"])
def test_missing_file_fails(tmp_path, capsys, which):
    netlist, currents = tmp_path / "cell.spice", tmp_path / "currents.txt"
    netlist.write_text(ONE_SEGMENT)
    currents.write_text("xrs1 1e-4\n")
    (netlist if which == "netlist" else currents).unlink()
    assert density.main([str(netlist), str(currents)]) == 1
    assert "cannot read the" in capsys.readouterr().out


@pytest.mark.parametrize("netlist, currents, message", [
    ("XrS1 a 0 sky130_fd_pr__res_high_po_5p73 L=20\n", "xrs1 1e-4\n", "two terminals and a body"),
    ("XrS1 a b 0 sky130_fd_pr__res_high_po_5p73 L=20 mult=two\n", "xrs1 1e-4\n", "mult=two is not"),
    ("XrS1 a b 0 sky130_fd_pr__res_high_po_5p73 L=20 m=2\n", "xrs1 1e-4\n", "m= on a segment"),
    ("XrS1 a b 0 sky130_fd_pr__res_high_po L=20\n", "xrs1 1e-4\n", "needs its width"),
    ("XrS1 a b 0 sky130_fd_pr__res_high_po_4p00 L=20\n", "xrs1 1e-4\n", "does not read as a segment"),
    ("Xdut a b 0 nokit_array\n", "xdut.xrs1 1e-4\n", "nokit_array is not defined"),
    ("XmA1 d g s w sky130_fd_pr__pfet_01v8 W=1 L=0.15\n", "", "no res_high_po segment"),
    (ONE_SEGMENT, "xrs1 0.5m\n", "not a finite number"),
    (ONE_SEGMENT, "xrs1 nan\n", "not a finite number"),
    (ONE_SEGMENT, "xrs1 1e999\n", "not a finite number"),
    (ONE_SEGMENT, "xrs1\n", "not PATH CURRENT"),
    (ONE_SEGMENT, "# no reading\n", "xrs1 has no current"),
    (ONE_SEGMENT, "xrs1 1e-4\nxrs9 1e-4\n", "given for xrs9"),
], ids=["two-nets", "bad-mult", "m", "generic-without-width", "unknown-width", "undefined-subcircuit", "no-segment",
        "unit-suffix", "nan", "overflow", "no-current-word", "segment-without-current", "current-without-segment"])
def test_wrong_input_fails(tmp_path, capsys, netlist, currents, message):
    code, out = check(tmp_path, capsys, netlist, currents)
    assert code == 1
    assert message in out
    assert "worst:" not in out
