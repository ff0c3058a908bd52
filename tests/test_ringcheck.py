import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from launchcells import ringcheck
from launchcells.cells import CELLS
from launchcells.magic import run_magic
from launchcells.ringcheck import CAPM, DIFF, LI1, LICON, MCON, METAL1, POLY, RPM, TAP
from launchcells.rings import CONTACT_INSET, TAP_BAND, RingSizes, ring_layout

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
BUILT_CELLS = sorted(CELLS)

# the ring as draw_ring paints it, in nm
CUT = 170
PITCH = {LICON: 340, MCON: 360}
SIDES = ("bottom", "top", "left", "right")
INNER = (0, 0, 10000, 10000)


def band(inner, near, far):
    x1, y1, x2, y2 = inner
    a = (x1 - near, y1 - near, x2 + near, y2 + near)
    b = (x1 - far, y1 - far, x2 + far, y2 + far)
    return dict(zip(SIDES, [(b[0], b[1], b[2], a[1]), (b[0], a[3], b[2], b[3]),
                            (b[0], a[1], a[0], a[3]), (a[2], a[1], b[2], a[3])]))


def row(box, pitch):
    """Cuts centred along the long direction of a contact band."""
    x1, y1, x2, y2 = box
    along, across = (x2 - x1, y2 - y1) if x2 - x1 >= y2 - y1 else (y2 - y1, x2 - x1)
    count = (along - CUT) // pitch + 1
    # half the slack at each end, on the 5 nm grid
    start = (along - (count - 1) * pitch - CUT) // 10 * 5
    side = (across - CUT) // 2
    cuts = []
    for i in range(count):
        offset = start + i * pitch
        if x2 - x1 >= y2 - y1:
            cuts.append((x1 + offset, y1 + side, x1 + offset + CUT, y1 + side + CUT))
        else:
            cuts.append((x1 + side, y1 + offset, x1 + side + CUT, y1 + offset + CUT))
    return cuts


def ring(inner=INNER, leave_out=()):
    """Shapes by layer of a closed ring just outside inner, less the sides named in leave_out."""
    shapes = {layer: [] for layer in (TAP, LI1, METAL1, LICON, MCON)}
    for name, side in band(inner, 0, TAP_BAND).items():
        if name not in leave_out:
            for layer in (TAP, LI1, METAL1):
                shapes[layer].append(side)
    for name, side in band(inner, CONTACT_INSET, TAP_BAND - CONTACT_INSET).items():
        if name not in leave_out:
            for layer in (LICON, MCON):
                shapes[layer] += row(side, PITCH[layer])
    return shapes


def slit(boxes, x, y):
    """The boxes with a vertical cut one grid step wide at x through the box that holds (x, y)."""
    pieces = []
    for x1, y1, x2, y2 in boxes:
        if x1 < x < x2 and y1 < y < y2:
            pieces += [(x1, y1, x, y2), (x + 5, y1, x2, y2)]
        else:
            pieces.append((x1, y1, x2, y2))
    return pieces


def gate(x1, y1, x2, y2):
    return {POLY: [(x1, y1 - 500, x2, y2 + 500)], DIFF: [(x1 - 500, y1, x2 + 500, y2)]}


def combined(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def write(folder, shapes, name="ring_cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    path = Path(folder, f"{name}.gds")
    layout.write(str(path))
    return path


def run(capsys, *paths):
    status = ringcheck.main([str(path) for path in paths])
    return status, capsys.readouterr().out


INSIDE = gate(4000, 2000, 4500, 8000)


# closed rings

def test_closed_ring_with_gate_passes(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path, combined(ring(), INSIDE)))
    assert status == 0
    assert out == "ring_cell: 1 closed ring, 1 MOS gate, 0 resistor bodies and 0 MiM capacitors inside it\n"


def test_gate_flush_with_the_inner_edge_passes(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path, combined(ring(), gate(4000, 0, 4500, 3000))))
    assert status == 0, out


def test_resistor_and_capacitor_inside_pass(tmp_path, capsys):
    inside = {POLY: [(1000, 1000, 2000, 8000)], RPM: [(900, 900, 2100, 8100)], CAPM: [(4000, 2000, 8000, 6000)]}
    status, out = run(capsys, write(tmp_path, combined(ring(), inside)))
    assert status == 0
    assert "1 resistor body and 1 MiM capacitor" in out


# open rings

def test_missing_side_is_located(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path, combined(ring(leave_out=("left",)), INSIDE)))
    assert status == 1
    for layer in ("tap", "li1", "metal1"):
        assert f"ring_cell: open ring: {layer} broken at (-0.6, 0) to (0, 10) um" in out
    assert "open ring: licon chain broken at (-0.6, " in out
    assert "open ring: mcon chain broken at (-0.6, " in out


def test_tap_slit_of_one_grid_step_fails(tmp_path, capsys):
    shapes = ring()
    shapes[TAP] = slit(shapes[TAP], 5000, -300)
    status, out = run(capsys, write(tmp_path, combined(shapes, INSIDE)))
    assert status == 1
    assert out.splitlines()[0] == "ring_cell: open ring: tap broken at (5, -0.6) to (5.005, 0) um"
    assert "li1 broken" not in out and "metal1 broken" not in out and "chain" not in out


def test_metal1_slit_alone_fails(tmp_path, capsys):
    shapes = ring()
    shapes[METAL1] = slit(shapes[METAL1], 5000, 10300)
    status, out = run(capsys, write(tmp_path, combined(shapes, INSIDE)))
    assert status == 1
    assert out.splitlines()[0] == "ring_cell: open ring: metal1 broken at (5, 10) to (5.005, 10.6) um"
    assert "tap broken" not in out and "li1 broken" not in out


@pytest.mark.parametrize("layers", [(LICON,), (MCON,), (LICON, MCON)], ids=["licon", "mcon", "both"])
def test_contacts_stopping_along_a_side_fail(tmp_path, capsys, layers):
    shapes = ring()
    for layer in layers:
        shapes[layer] = [box for box in shapes[layer] if not (box[0] > 10000 and box[1] > 5000)]
    status, out = run(capsys, write(tmp_path, combined(shapes, INSIDE)))
    assert status == 1
    breaks = {LICON: "licon chain broken at (10, 5.165) to (10.6, 10) um",
              MCON: "mcon chain broken at (10, 5.335) to (10.6, 10) um"}
    for layer in layers:
        assert f"ring_cell: open ring: {breaks[layer]}" in out
    assert "tap broken" not in out and "metal1 broken" not in out


def test_one_missing_cut_fails(tmp_path, capsys):
    shapes = ring()
    shapes[LICON].remove(sorted(box for box in shapes[LICON] if box[1] < 0)[15])
    status, out = run(capsys, write(tmp_path, combined(shapes, INSIDE)))
    assert status == 1
    assert "open ring: licon chain broken at" in out


@pytest.mark.parametrize("tap, what", [
    ([(0, 0, 5000, 5000)], "tap around no hole within (0, 0) to (5, 5) um"),
    ([(0, 0, 5000, 600), (0, 4400, 5000, 5000), (0, 0, 600, 5000), (4400, 0, 5000, 5000), (2200, 0, 2800, 5000)],
     "tap with 2 holes, not one, within (0, 0) to (5, 5) um"),
], ids=["solid", "two holes"])
def test_tap_that_is_no_loop_fails(tmp_path, capsys, tap, what):
    status, out = run(capsys, write(tmp_path, {TAP: tap}))
    assert status == 1
    assert out == f"ring_cell: open ring: {what}\n"


# devices

@pytest.mark.parametrize("box, where", [
    ((6000, -5, 6500, 1000), "(6, -0.005) to (6.5, 1) um"),
    ((10605, 4000, 11105, 6000), "(10.605, 4) to (11.105, 6) um"),
], ids=["over the ring", "beyond the ring"])
def test_gate_one_grid_step_out_fails(tmp_path, capsys, box, where):
    status, out = run(capsys, write(tmp_path, combined(ring(), INSIDE, gate(*box))))
    assert status == 1
    assert out == f"ring_cell: device outside a ring: MOS gate at {where}\n"


@pytest.mark.parametrize("shapes, kind", [
    ({POLY: [(10605, 1000, 11605, 8000)], RPM: [(10505, 900, 11705, 8100)]}, "resistor body"),
    ({CAPM: [(10605, 1000, 14605, 5000)]}, "MiM capacitor"),
], ids=["resistor", "capacitor"])
def test_resistor_and_capacitor_outside_fail(tmp_path, capsys, shapes, kind):
    status, out = run(capsys, write(tmp_path, combined(ring(), INSIDE, shapes)))
    assert status == 1
    assert out.startswith(f"ring_cell: device outside a ring: {kind} at (10.605, 1) to (")


def test_device_without_ring_fails(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path, INSIDE))
    assert status == 1
    assert out.splitlines() == ["ring_cell: no ring",
                                "ring_cell: device outside a ring: MOS gate at (4, 2) to (4.5, 8) um"]


@pytest.mark.parametrize("open_first", [True, False], ids=["open first", "closed first"])
def test_open_ring_beside_a_closed_one_is_reported(tmp_path, capsys, open_first):
    places = [(0, 0, 10000, 10000), (20000, 0, 30000, 10000)]
    open_inner, closed_inner = places if open_first else places[::-1]
    opened = ring(open_inner)
    opened[TAP] = slit(opened[TAP], open_inner[0] + 5000, -300)
    parts = [combined(opened, gate(open_inner[0] + 4000, 2000, open_inner[0] + 4500, 8000)),
             combined(ring(closed_inner), gate(closed_inner[0] + 4000, 2000, closed_inner[0] + 4500, 8000))]
    status, out = run(capsys, write(tmp_path, combined(*(parts if open_first else parts[::-1]))))
    assert status == 1
    x = open_inner[0] // 1000 + 5
    assert out.splitlines() == [
        f"ring_cell: open ring: tap broken at ({x}, -0.6) to ({x}.005, 0) um",
        f"ring_cell: device outside a ring: MOS gate at ({x - 1}, 2) to ({x - 1}.5, 8) um (the ring around it is open)",
    ]


# files that cannot be checked

def test_missing_gds_fails(tmp_path, capsys):
    status, out = run(capsys, tmp_path / "absent.gds")
    assert status == 1
    assert "absent.gds: there is no such GDS file" in out


def test_random_bytes_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(130).randbytes(4096))
    status, out = run(capsys, garbled)
    assert status == 1
    assert "garbled.gds: not a GDS file" in out


def test_garbled_gds_after_its_header_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(ringcheck.GDS_HEADER + random.Random(130).randbytes(4096))
    status, out = run(capsys, garbled)
    assert status == 1
    assert "garbled.gds: unreadable GDS" in out


def test_empty_file_fails(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    status, out = run(capsys, empty)
    assert status == 1
    assert "empty.gds: the file is empty" in out


def test_gds_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    status, out = run(capsys, path)
    assert status == 1
    assert "nothing.gds: the GDS holds no top cell" in out


def test_gds_without_shapes_fails(tmp_path, capsys):
    status, out = run(capsys, write(tmp_path, {}))
    assert status == 1
    assert out == "ring_cell: no ring\n"


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = write(tmp_path, combined(ring(), INSIDE), "good")
    status, out = run(capsys, good, tmp_path / "absent.gds")
    assert status == 1
    assert "good: 1 closed ring" in out


def test_module_exits_non_zero_on_an_open_ring(tmp_path):
    path = write(tmp_path, combined(ring(leave_out=("top",)), INSIDE))
    result = subprocess.run([sys.executable, "-m", "launchcells.ringcheck", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "ring_cell: open ring: tap broken at" in result.stdout


# rings drawn by Magic

def magic_ring(tmp_path, width, height):
    gds = tmp_path / "lc_ring_p.gds"
    result = run_magic(ring_layout("p", RingSizes(width, height)).tcl(str(gds)), tmp_path, tmp_path / "magic.log")
    assert result.returncode == 0 and gds.is_file()
    return gds


# The top and bottom sides of a ring 4.67 um wide hold single cuts exactly 0.6 um apart, with gaps of
# 0.43 um. A ring too narrow for single cuts keeps Magic's runs, and of a sweep of small rings the one of
# 0.965 by 6.555 um leaves its mcon cuts furthest apart at a corner, 0.435 um.
@pytest.mark.parametrize("width, height, tighter, name", [(4.67, 4.925, 0.42, "licon"), (0.965, 6.555, 0.43, "mcon")],
                         ids=["single cuts", "continuous band"])
def test_widest_gap_that_a_ring_draws_passes(tmp_path, capsys, monkeypatch, width, height, tighter, name):
    gds = magic_ring(tmp_path, width, height)
    assert run(capsys, gds)[0] == 0

    monkeypatch.setattr(ringcheck, "MAX_CUT_GAP_UM", tighter)
    status, out = run(capsys, gds)
    assert status == 1
    assert f"lc_ring_p: open ring: {name} chain broken at" in out


@pytest.mark.parametrize("layer, name", [(LICON, "licon"), (MCON, "mcon")])
def test_single_cut_left_out_of_a_side_is_caught(tmp_path, capsys, layer, name):
    gds = magic_ring(tmp_path, 10, 10)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*layer)
    # the left side's cut nearest the middle of its height
    cuts = [shape for shape in top.shapes(index).each() if shape.box.right < 0]
    middle = min(cuts, key=lambda shape: abs(shape.box.center().y - 5000 / layout.dbu / 1000))
    top.shapes(index).erase(middle)
    layout.write(str(gds))

    status, out = run(capsys, gds)
    assert status == 1
    assert f"lc_ring_p: open ring: {name} chain broken at" in out


# A corner cut left out leaves its neighbours 0.53 um apart diagonally, which the check, growing cuts as
# squares, still joins. This is a listed miss, N3 of the design review.
@pytest.mark.xfail(strict=True, reason="a corner cut left out is not caught")
def test_corner_cut_left_out_is_caught(tmp_path, capsys):
    gds = magic_ring(tmp_path, 10, 10)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for layer in (LICON, MCON):
        index = layout.find_layer(*layer)
        corner = min(top.shapes(index).each(), key=lambda shape: shape.box.left + shape.box.bottom)
        top.shapes(index).erase(corner)
    layout.write(str(gds))

    status, out = run(capsys, gds)
    assert status == 1
    assert "chain broken at" in out


# built cells

# closed rings of the cells with more than one: the shifter's outer substrate ring, its n-channel row ring and
# a well ring for each supply; the sink's reference well besides; a ring for each pair of the op amp's rows
# and one around its capacitors; the bias's outer ring, n-channel ring and well ring
RINGS = {name: 4 for name in CELLS if name.startswith("lc_level_shifter")} | {"lc_sensor_sink": 5, "lc_opamp": 6, "lc_bias": 3,
                                                                              "lc_gm": 8, "lc_protect": 1, "lc_gain": 14}


# these read what make built, so make unit runs make first
@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_built_cell_passes(capsys, cell):
    status, out = run(capsys, BUILT / f"{cell}.gds")
    assert status == 0, out
    rings = RINGS.get(cell, 1)
    assert out.startswith(f"{cell}: {rings} closed ring{'s' if rings > 1 else ''}, ")
