import pytest

from launchcells.nodeset import NodesetError, kept, main, read_voltages

DUMP = """avdd = 1.800000e+00
xdut.vin_i = 4.000000e-01
xdut.xopp.fb = 1.430470e+00
xdut.xgmp.xpair.sa = 1.300000e+00
xdut.xgain.sel4 = 3.300000e+00
m.xdut.xopp.xm1.msky130_fd_pr__nfet_01v8#body = 2.48e-08
vdd#branch = -4.000000e-03
"""


def test_voltages_and_the_nodes_kept(tmp_path):
    path = tmp_path / "voltages.txt"
    path.write_text(DUMP)
    voltages = read_voltages(path)
    assert voltages == {"avdd": 1.8, "xdut.vin_i": 0.4, "xdut.xopp.fb": 1.43047, "xdut.xgmp.xpair.sa": 1.3,
                        "xdut.xgain.sel4": 3.3}

    # a net inside a subcircuit of a drawn cell takes a flat name in its extraction, and a switch gate changes
    # with the gain setting
    assert set(kept(voltages)) == {"avdd", "xdut.vin_i", "xdut.xopp.fb"}


def test_written_file(tmp_path):
    (tmp_path / "voltages.txt").write_text(DUMP)
    assert main([str(tmp_path / "voltages.txt"), str(tmp_path / "nodeset.spice")]) == 0
    lines = (tmp_path / "nodeset.spice").read_text().splitlines()
    assert lines[1:] == [".nodeset v(avdd)=1.8", ".nodeset v(xdut.vin_i)=0.4", ".nodeset v(xdut.xopp.fb)=1.43047"]


@pytest.mark.parametrize("text, message", [
    ("avdd = 1.8\nthis is no voltage\n", "not a voltage"),
    ("avdd = high\n", "not a number"),
    ("avdd = nan\n", "is nan"),
    ("avdd = 1e9\n", "is 1e9"),
    ("vdd#branch = 1\n", "no node voltage"),
], ids=["garbled", "word", "nan", "huge", "none"])
def test_bad_dumps_fail(tmp_path, text, message):
    path = tmp_path / "voltages.txt"
    path.write_text(text)
    with pytest.raises(NodesetError, match=message):
        read_voltages(path)


def test_missing_dump_fails(tmp_path, capsys):
    assert main([str(tmp_path / "voltages.txt"), str(tmp_path / "nodeset.spice")]) == 1
    assert "cannot be read" in capsys.readouterr().err
