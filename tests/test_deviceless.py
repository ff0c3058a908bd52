from pathlib import Path

import pytest

from launchcells import deviceless
from launchcells.magic import Box, DeviceCache, run_magic
from launchcells.rings import RingSizes, ring_layout


def build(cell, folder):
    gds = Path(folder, f"{cell.name}.gds")
    script = cell.tcl(str(gds))
    result = run_magic(script, folder, Path(folder, "magic.log"))
    assert result.returncode == 0 and gds.is_file()
    return gds


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return DeviceCache(tmp_path_factory.mktemp("devices"))


def test_ring_is_its_port_alone(tmp_path):
    gds = build(ring_layout("p", RingSizes(4, 3)), tmp_path)
    assert deviceless.main([str(gds), "lc_ring_p", "SUB"]) == 0


def test_wrong_port_name_fails(tmp_path, capsys):
    gds = build(ring_layout("n", RingSizes(4, 3)), tmp_path)
    assert deviceless.main([str(gds), "lc_ring_n", "VDD"]) == 1
    assert "where VDD are wanted" in capsys.readouterr().out


def test_stray_net_fails(tmp_path, capsys):
    cell = ring_layout("p", RingSizes(4, 3))
    cell.paint("m1", Box.um(1, 1, 2, 2))
    gds = build(cell, tmp_path)
    assert deviceless.main([str(gds), "lc_ring_p", "SUB"]) == 1
    assert "a net that is no port" in capsys.readouterr().out


def test_device_inside_fails(tmp_path, cache, capsys):
    cell = ring_layout("p", RingSizes(6, 6), cache)
    cell.device("m1", "nfet_01v8", 2, 2, w=1, l=0.5)
    gds = build(cell, tmp_path)
    assert deviceless.main([str(gds), "lc_ring_p", "SUB"]) == 1
    assert "a subcell" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path, capsys):
    assert deviceless.main([str(tmp_path / "absent.gds"), "lc_ring_p", "SUB"]) == 1
    assert "there is no GDS file" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    assert deviceless.main([str(garbled), "lc_ring_p", "SUB"]) == 1
    assert "extracted nothing" in capsys.readouterr().out


def test_empty_extraction_fails():
    assert deviceless.problems([], []) == ["the extracted file is empty or unreadable"]


def test_device_line_fails():
    lines = ["tech sky130A", 'port "SUB" 1 0 0 1 1 m1', "device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1"]
    assert deviceless.problems(lines, ["SUB"]) == ["a device: device msubckt sky130_fd_pr__nfet_01v8"]
