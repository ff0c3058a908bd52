import re
from pathlib import Path

import pytest

from launchcells.cells import CELLS
from launchcells.magic import VIAS, Box, Cell, DeviceCache, LayoutError, generator_params
from launchcells.mim_array import METAL4_SPACING, MimArraySizes, TRACK_SPACING, mim_array_layout, mim_array_schematic
from launchcells.mirror import MirrorSizes, mirror_layout, mirror_schematic
from launchcells.pair import PairSizes, pair_layout, pair_schematic
from launchcells.res_array import ResArraySizes, res_array_layout, res_array_schematic
from launchcells.opamp import Size
from launchcells.rings import (CUT, CUT_PITCH, RingSizes, chain, check_hole, reach, ring_layout, ring_schematic, spread,
                              tap_distance)
from launchcells.shifter import ShifterSizes, shifter_layout, shifter_schematic

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cache():
    return DeviceCache(ROOT / "build" / "devices")


def both(layout, schematic, sizes, cache):
    return layout(sizes, cache), schematic(sizes)


def refused_by_both(layout, schematic, sizes, cache, message):
    for build in (lambda: layout(sizes, cache), lambda: schematic(sizes)):
        with pytest.raises(LayoutError, match=re.escape(message)):
            build()


def agree(cell, circuit):
    """The layout holds one generated device for each element of the netlist, and the same ports."""
    assert len(cell.instances) == len(circuit.elements)
    assert {name for name, _layer, _box in cell.ports} == set(circuit.ports)


def shapes(cell, layer):
    return [box for name, box in cell.shapes if name == layer]


# off the generators' 0.01 um grid

@pytest.mark.parametrize("layout, schematic, sizes, message", [
    (pair_layout, pair_schematic,
     PairSizes(w=4.07, l=0.175, nf=4, resistor="res_high_po_1p41", resistor_l=16.09),
     "pfet_01v8: l = 0.175 um is off the generator's 0.01 um grid and would be drawn as 0.18 um"),
    (pair_layout, pair_schematic,
     PairSizes(w=7.08, l=0.305, nf=6, resistor="res_high_po_1p41", resistor_l=4.825),
     "pfet_01v8: l = 0.305 um is off the generator's 0.01 um grid and would be drawn as 0.31 um"),
    (pair_layout, pair_schematic,
     PairSizes(w=7.08, l=0.31, nf=6, resistor="res_high_po_1p41", resistor_l=4.825),
     "res_high_po_1p41: l = 4.825 um is off the generator's 0.01 um grid and would be drawn as 4.83 um"),
    (mirror_layout, mirror_schematic, MirrorSizes(device="nfet_01v8", w=6.445, l=0.185, nf=2),
     "nfet_01v8: w = 6.445 um is off the generator's 0.01 um grid and would be drawn as 6.45 um"),
    (mirror_layout, mirror_schematic, MirrorSizes(device="nfet_01v8", w=6.45, l=0.185, nf=2),
     "nfet_01v8: l = 0.185 um is off the generator's 0.01 um grid and would be drawn as 0.19 um"),
    (mirror_layout, mirror_schematic, MirrorSizes(device="nfet_g5v0d10v5", w=5, l=2.215, nf=2),
     "nfet_g5v0d10v5: l = 2.215 um is off the generator's 0.01 um grid and would be drawn as 2.22 um"),
])
def test_off_grid_transistor_sizes_are_refused(cache, layout, schematic, sizes, message):
    refused_by_both(layout, schematic, sizes, cache, message)


@pytest.mark.parametrize("sizes, message", [
    (MimArraySizes(w=5.11, l=2.135, rows=3, columns=3, a_units=2), "l = 2.135 um"),
    (MimArraySizes(w=11.26, l=2.395, rows=3, columns=5, a_units=14), "l = 2.395 um"),
    (MimArraySizes(w=17.405, l=2.175, rows=1, columns=5, a_units=2), "w = 17.405 um"),
])
def test_off_grid_mim_units_are_refused(cache, sizes, message):
    refused_by_both(mim_array_layout, mim_array_schematic, sizes, cache, f"cap_mim_m3_1: {message} is off")


@pytest.mark.parametrize("sizes, message", [
    (ResArraySizes(resistor="res_high_po_0p35", l=15.845, count=11, connection="parallel", dummies=2), "15.845"),
    (ResArraySizes(resistor="res_high_po_0p35", l=28.175, count=9, connection="series", dummies=2), "28.175"),
])
def test_off_grid_resistor_lengths_are_refused(cache, sizes, message):
    refused_by_both(res_array_layout, res_array_schematic, sizes, cache, f"res_high_po_0p35: l = {message} um is off")


@pytest.mark.parametrize("device_name, sizes", [
    ("nfet_01v8", {"w": 0.42, "l": 0.18}),
    ("nfet_01v8", {"w": 6.45, "l": 0.19}),
    ("res_high_po_0p35", {"l": 15.85}),
    ("cap_mim_m3_1", {"w": 17.41, "l": 2.14}),
])
def test_sizes_on_the_grid_are_accepted(device_name, sizes):
    params = generator_params(device_name, **sizes)

    assert all(params[key] == f"{value:g}" for key, value in sizes.items())


@pytest.mark.parametrize("device_name, sizes", [
    ("nfet_01v8", {"w": 0.425, "l": 0.18}),
    ("nfet_01v8", {"w": 0.42, "l": 0.185}),
    ("res_high_po_0p35", {"l": 0.515}),
    ("cap_mim_m3_1", {"w": 2.005, "l": 2.0}),
    ("cap_mim_m3_1", {"w": 2.0, "l": 2.005}),
])
def test_one_grid_step_off_is_refused(device_name, sizes):
    with pytest.raises(LayoutError, match="off the generator's 0.01 um grid"):
        generator_params(device_name, **sizes)


# ranges of the kit's models

@pytest.mark.parametrize("device_name, sizes", [
    ("nfet_g5v0d10v5", {"w": 10, "l": 0.5, "nf": 10}),
    ("nfet_g5v0d10v5", {"w": 60, "l": 0.5, "nf": 1}),
    ("pfet_01v8", {"w": 100, "l": 20.19, "nf": 1}),
])
def test_sizes_inside_the_models_are_accepted(device_name, sizes):
    assert generator_params(device_name, **sizes)["l"] == f"{sizes['l']:g}"


@pytest.mark.parametrize("device_name, sizes, message", [
    ("nfet_g5v0d10v5", {"w": 10.1, "l": 0.5, "nf": 10}, "the total width w·nf = 101 um is above the 100 um"),
    ("nfet_g5v0d10v5", {"w": 10, "l": 0.5, "nf": 12}, "the total width w·nf = 120 um is above the 100 um"),
    ("nfet_g5v0d10v5", {"w": 100.01, "l": 0.5, "nf": 1}, "the total width w·nf = 100.01 um is above the 100 um"),
    ("pfet_01v8", {"w": 5, "l": 20.2, "nf": 1}, "l = 20.2 um is above the 20.19 um"),
])
def test_sizes_past_the_models_are_refused(device_name, sizes, message):
    with pytest.raises(LayoutError, match=re.escape(f"{device_name}: {message}")):
        generator_params(device_name, **sizes)


def test_netlist_writer_refuses_what_the_generator_refuses():
    with pytest.raises(LayoutError, match="is above the 100 um"):
        mirror_schematic(MirrorSizes(device="nfet_g5v0d10v5", w=60, l=1, nf=2))


# lc_mim_array with units near 2.2 um long

SHORT_UNITS = [
    MimArraySizes(w=5.11, l=2.14, rows=3, columns=3, a_units=2),
    MimArraySizes(w=11.26, l=2.4, rows=3, columns=5, a_units=14),
    MimArraySizes(w=17.41, l=2.18, rows=1, columns=5, a_units=2),
    MimArraySizes(w=2, l=2, rows=2, columns=2, a_units=2),
    MimArraySizes(w=2, l=30, rows=2, columns=3, a_units=2),
    MimArraySizes(w=30, l=30, rows=1, columns=3, a_units=1),
    MimArraySizes(),
]


@pytest.mark.parametrize("sizes", SHORT_UNITS, ids=lambda sizes: f"{sizes.w}x{sizes.l}")
def test_mim_units_reach_their_own_track_beside_the_plate(cache, sizes):
    cell, circuit = both(mim_array_layout, mim_array_schematic, sizes, cache)
    agree(cell, circuit)

    metal4, metal5, vias = shapes(cell, "m4"), shapes(cell, "m5"), shapes(cell, "via4")
    spines = {name: box for name, _layer, box in cell.ports if name in ("TA", "TB")}
    tracks = {net: [box for box in metal5 if box.touches(spine) and box != spine] for net, spine in spines.items()}
    tops = [one.terminals("top")[0] for one in cell.instances]
    assert not any(via.overlaps(top) for via in vias for top in tops)

    for one in cell.instances:
        if one.name.startswith("cD"):
            continue
        top = one.terminals("top")[0]
        net = "TA" if one.name.startswith("cA") else "TB"
        reached = [via for via in vias if top.x1 <= via.cx <= top.x2 and top.y1 - 2000 < via.cy < top.y2 + 2000
                   and any(box.contains(Box(via.cx, min(via.cy, top.cy), via.cx + 5, max(via.cy, top.cy)))
                           for box in metal4)]
        assert len(reached) == 1, f"{one.name}: {len(reached)} vias joined to its plate"
        assert any(box.contains(reached[0]) for box in tracks[net]), f"{one.name}: via off the {net} tracks"

    for a in tracks["TA"]:
        for b in tracks["TB"]:
            assert max(b.y1 - a.y2, a.y1 - b.y2) >= TRACK_SPACING

    pads = [Box.centred(via.cx, via.cy, VIAS["via4"][3][0], VIAS["via4"][3][1]) for via in vias]
    for pad in pads:
        for top in tops:
            if not top.x1 <= pad.cx <= top.x2:
                continue
            gap = max(pad.y1 - top.y2, top.y1 - pad.y2)
            assert gap >= METAL4_SPACING


# lc_res_array of res_high_po_0p35 segments

NARROW = [
    ResArraySizes(resistor="res_high_po_0p35", l=13.37, count=10, connection="parallel", dummies=0),
    ResArraySizes(resistor="res_high_po_0p35", l=17.66, count=10, connection="parallel", dummies=2),
    ResArraySizes(resistor="res_high_po_0p35", l=15.85, count=11, connection="parallel", dummies=2),
    ResArraySizes(resistor="res_high_po_0p35", l=28.18, count=9, connection="series", dummies=2),
]


@pytest.mark.parametrize("sizes", NARROW, ids=lambda sizes: f"{sizes.connection}-{sizes.count}-{sizes.l}")
def test_every_narrow_segment_end_holds_a_cut(cache, sizes):
    cell, circuit = both(res_array_layout, res_array_schematic, sizes, cache)
    agree(cell, circuit)

    cut_width, cut_height = VIAS["via1"][2]
    areas = shapes(cell, "via1")
    for one in cell.instances:
        if one.name.startswith("rD"):
            continue
        for end in one.terminals("ends"):
            assert any(area.overlaps(end) and area.width >= cut_width and area.height >= cut_height
                       for area in areas), f"{one.name}: an end without a via1 cut"


def test_contact_area_of_one_cut_is_accepted():
    cell = Cell("lc_test")

    assert cell.contact("via1", Box(0, 0, 260, 260)) == Box(0, 0, 260, 260)


@pytest.mark.parametrize("box", [Box(0, 0, 255, 900), Box(0, 0, 900, 255)])
def test_contact_area_smaller_than_a_cut_is_refused(box):
    with pytest.raises(LayoutError, match="holds no cut of 0.26 by 0.26 um"):
        Cell("lc_test").contact("via1", box)


# accepted ranges of the primitives

@pytest.mark.parametrize("layout, schematic, inside, past, message", [
    (pair_layout, pair_schematic, PairSizes(w=3.5, nf=1), PairSizes(w=3.49, nf=1),
     "the pair's fingers must be at least 3.5 um wide"),
    (mirror_layout, mirror_schematic, MirrorSizes(w=3.4, nf=1), MirrorSizes(w=3.39, nf=1),
     "the mirror's fingers must be at least 3.4 um wide"),
    (mirror_layout, mirror_schematic, MirrorSizes(outputs=1), MirrorSizes(outputs=0),
     "the mirror needs a whole number of output units, at least 1, not 0"),
])
def test_primitive_limits(cache, layout, schematic, inside, past, message):
    agree(*both(layout, schematic, inside, cache))
    refused_by_both(layout, schematic, past, cache, message)


@pytest.mark.parametrize("layout, schematic, inside, past", [
    (pair_layout, pair_schematic, PairSizes(w=9.81, nf=4), PairSizes(w=9.82, nf=4)),
    (pair_layout, pair_schematic, PairSizes(w=9.81, nf=4), PairSizes(w=25, nf=4)),
    (mirror_layout, mirror_schematic, MirrorSizes(device="nfet_g5v0d10v5", w=25.56, l=0.5, nf=2),
     MirrorSizes(device="nfet_g5v0d10v5", w=25.57, l=0.5, nf=2)),
    (mirror_layout, mirror_schematic, MirrorSizes(device="nfet_g5v0d10v5", w=25.56, l=0.5, nf=2),
     MirrorSizes(device="nfet_g5v0d10v5", w=50, l=0.5, nf=2)),
])
def test_fingers_past_the_taps_reach_are_refused(cache, layout, schematic, inside, past):
    agree(*both(layout, schematic, inside, cache))

    with pytest.raises(LayoutError, match="LU.2 and LU.3 need less than 15 um"):
        layout(past, cache)


@pytest.mark.parametrize("inside, past, message", [
    (ShifterSizes(pulldown=Size(0.42, 0.5, 4)), ShifterSizes(pulldown=Size(0.41, 0.5, 4)),
     "nfet_g5v0d10v5: w = 0.41 um is below the kit minimum of 0.42 um"),
    (ShifterSizes(load=Size(1.5, 0.5, 2)), ShifterSizes(load=Size(1.5, 0.49, 2)),
     "pfet_g5v0d10v5: l = 0.49 um is below the kit minimum of 0.5 um"),
    (ShifterSizes(inverter_n=Size(1, 20.19, 2)), ShifterSizes(inverter_n=Size(1, 20.2, 2)),
     "nfet_g5v0d10v5: l = 20.2 um is above the 20.19 um that the kit's models cover"),
    (ShifterSizes(pulldown=Size(100, 0.5, 1)), ShifterSizes(pulldown=Size(100.01, 0.5, 1)),
     "the total width w·nf = 100.01 um is above the 100 um"),
    (ShifterSizes(pulldown=Size(25, 0.5, 4)), ShifterSizes(pulldown=Size(25.01, 0.5, 4)),
     "the total width w·nf = 100.04 um is above the 100 um"),
])
def test_shifter_limits(cache, inside, past, message):
    agree(*both(shifter_layout, shifter_schematic, inside, cache))
    refused_by_both(shifter_layout, shifter_schematic, past, cache, message)


@pytest.mark.parametrize("inside, past, device", [
    (ShifterSizes(pulldown=Size(26.51, 20.19, 3)), ShifterSizes(pulldown=Size(26.52, 20.19, 3)), "smn1"),
    (ShifterSizes(inverter_n=Size(26.51, 20.19, 3)), ShifterSizes(inverter_n=Size(26.52, 20.19, 3)), "smi1"),
    (ShifterSizes(inverter_p=Size(26.39, 20.19, 2)), ShifterSizes(inverter_p=Size(26.4, 20.19, 2)), "smi2"),
    (ShifterSizes(load=Size(26.39, 20.19, 2)), ShifterSizes(load=Size(26.4, 20.19, 2)), "smp1"),
])
def test_shifter_fingers_past_the_taps_reach_are_refused(cache, inside, past, device):
    agree(*both(shifter_layout, shifter_schematic, inside, cache))
    shifter_schematic(past)

    with pytest.raises(LayoutError, match=f"diffusion of {device} lies 15.003 um from the ring's tap contacts"):
        shifter_layout(past, cache)


@pytest.mark.parametrize("box, expected", [
    (Box(4000, 1000, 6000, 2500), 2500),
    (Box(4000, 8000, 6000, 9000), 2000),
    (Box(1000, 4000, 2500, 6000), 2500),
    (Box(8000, 4000, 9000, 6000), 2000),
    (Box(1000, 6000, 9000, 8000), 4000),
    (Box(3000, 3000, 7000, 7000), 5000),
])
def test_reach_is_the_farthest_point_from_the_nearest_side(box, expected):
    assert reach(Box(0, 0, 10000, 10000), box) == expected


@pytest.mark.parametrize("span", [1805, 2405, 2400, 600, 5])
def test_cuts_spread_at_most_a_pitch_apart(span):
    centres = spread(1000, 1000 + span)
    steps = [b - a for a, b in zip(centres, centres[1:])]
    assert centres[0] == 1000 and centres[-1] == 1000 + span
    assert max(steps) <= CUT_PITCH
    assert all(centre % 5 == 0 for centre in centres)


@pytest.mark.parametrize("first, last", [(1000, 1000), (1000, 995)])
def test_cuts_over_no_length_are_refused(first, last):
    with pytest.raises(LayoutError, match="has no length"):
        spread(first, last)


@pytest.mark.parametrize("width, height, single", [(1270, 1270, True), (1265, 1270, False), (1270, 1265, False),
                                                   (10000, 1265, False), (1265, 10000, False)])
def test_single_cuts_need_both_sides_long(width, height, single):
    areas = chain(Box(0, 0, width, height))
    if single:
        assert all(min(area.width, area.height) == CUT for area in areas)
        assert len(areas) > 4
    else:
        assert len(areas) == 4 and all(max(area.width, area.height) > CUT for area in areas)


def test_latchup_distance_counts_the_half_pitch_to_the_nearest_cut():
    assert tap_distance(14996) < 15000 <= tap_distance(14997)
    assert tap_distance(0) == CUT_PITCH // 2


def test_thick_oxide_pair_is_refused(cache):
    refused_by_both(pair_layout, pair_schematic, PairSizes(device="pfet_g5v0d10v5", w=5, l=0.5, nf=2), cache,
                    "the pair's followers must be pfet_01v8 or pfet_01v8_lvt, not pfet_g5v0d10v5")


@pytest.mark.parametrize("width, height", [(0.27, 0.52), (0.52, 0.27), (0.38, 0.38)])
def test_ring_hole_inside_the_rules_is_accepted(width, height):
    cell = ring_layout("p", RingSizes(width=width, height=height))

    assert [name for name, _layer, _box in cell.ports] == ["SUB"]
    assert ring_schematic("p", RingSizes(width=width, height=height)).ports == ("SUB",)


@pytest.mark.parametrize("width, height, rule", [
    (0.265, 2.0, "difftap.3"), (2.0, 0.265, "difftap.3"),
    (0.27, 0.515, "m1.7"), (0.515, 0.27, "m1.7"),
    (0, 1, "difftap.3"),
])
def test_ring_hole_past_the_rules_is_refused(width, height, rule):
    for build in (ring_layout, ring_schematic):
        with pytest.raises(LayoutError, match=f"breaks {rule}"):
            build("n", RingSizes(width=width, height=height))


def test_hole_check_holds_every_ring():
    with pytest.raises(LayoutError, match="breaks difftap.3"):
        check_hole(100, 5000)


# the cells that make builds and signoff judges

def test_every_cell_is_built_and_signed_off():
    makefile = (ROOT / "Makefile").read_text()
    listed = ""
    for config in ("primitives", "sensor_bias"):
        text = (ROOT / "signoff" / f"{config}.toml").read_text()
        listed += re.search(r"cells = \[(.*?)\]", text, re.S).group(1)
    channel = (ROOT / "signoff" / "channel.toml").read_text()
    listed += " ".join(f'"{name}"' for name in re.findall(r'\[\[cell\]\]\nname = "(\w+)"\nparasitics = "rc"', channel))

    for name in CELLS:
        assert re.search(rf"\b{name}\b", makefile), name
        assert f'"{name}"' in listed, name
