from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import pytest

from launchcells.gm import GmSizes, GM_PORTS, gm_schematic
from launchcells.gm_layout import gm_layout, sink_rows, source_rows, strings
from launchcells.magic import DeviceCache, LayoutError, device

ROOT = Path(__file__).resolve().parents[1]
DUMMIES = ("ds", "dk", "dm", "dc", "dr")


@pytest.fixture(scope="module")
def cache():
    return DeviceCache(ROOT / "build" / "devices")


@pytest.fixture(scope="module")
def cell(cache):
    return gm_layout(GmSizes(), cache)


def listed(circuit, prefix=""):
    """Total width of each (model, L) and count of each resistor (model, L), the pair's devices included."""
    total = defaultdict(float)
    for one in circuit.elements:
        if one.cell is not None:
            for key, value in listed(one.cell).items():
                total[key] += value
            continue
        model = one.model.removeprefix("sky130_fd_pr__")
        if "W" in one.params:
            total[(model, float(one.params["L"]))] += float(one.params["W"]) * one.params["m"]
        else:
            total[(model, float(one.params["L"]))] += one.params["mult"]
    return total


def drawn(cell):
    total = defaultdict(float)
    for one in cell.instances:
        if one.name.startswith(DUMMIES):
            continue
        if device(one.device).kind == "resistor":
            total[(one.device, float(one.params["l"]))] += 1
        else:
            total[(one.device, float(one.params["l"]))] += float(one.params["w"]) * int(one.params["nf"])
    return total


def test_layout_holds_the_schematics_devices(cell):
    expected, found = listed(gm_schematic()), drawn(cell)
    assert set(found) == set(expected)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value), key


def test_ports_and_probed_nets_are_labelled(cell):
    assert {name for name, _layer, _box in cell.ports} == set(GM_PORTS)
    assert {name for name, _layer, _box in cell.labels} == {"sa", "sb", "da", "db", "xa", "vbn", "vbnc", "vbpc"}


def test_every_transistor_lies_in_a_ring_of_its_kind(cell):
    for one in cell.instances:
        if device(one.device).kind != "mosfet":
            continue
        kind = "n" if one.device.startswith("p") else "p"
        assert any(ring == kind and inner.contains(one.terminals("diffusion")[0]) for ring, inner, _ in cell.rings), \
            one.name


def centroid(parts):
    return sum(index * part.size.nf for index, part in parts) / sum(part.size.nf for _index, part in parts)


def test_sources_are_common_centroid_over_their_two_rows():
    # by part position in each row, both halves of I_SF have the same centre over the two rows
    rows = source_rows(GmSizes())
    for side, other in (("msa", "msb"), ("msb", "msa")):
        mine = [(index, part) for row in rows for index, part in enumerate(row) if part.name.startswith(side)]
        theirs = [(index, part) for row in rows for index, part in enumerate(row) if part.name.startswith(other)]
        assert centroid(mine) == pytest.approx(centroid(theirs))
    assert sum(part.size.nf for row in rows for part in row if part.name.startswith("msa")) == GmSizes().sources


def test_sink_rows_are_mirror_images_between_dummies():
    for row in sink_rows(GmSizes()):
        roles = [part.drain for part in row[:5]]
        assert roles == roles[::-1]
        assert row[0].dummy and row[4].dummy
    sinks = [part for row in sink_rows(GmSizes()) for part in row if part.owner in ("xmna", "xmnb")]
    assert sum(part.size.nf for part in sinks if part.owner == "xmna") == GmSizes().sinks
    assert sum(part.size.nf for part in sinks if part.owner == "xmnb") == GmSizes().sinks


def test_resistor_row_ends():
    # dummies at both ends; every VSS end high, every other net's end low, and the two strings fold at alternate ends
    strips = strings(GmSizes())
    assert strips[0] is None and strips[-1] is None
    active = strips[1:-1]
    assert all(high == "VSS" or low != "VSS" for _name, low, high in active)
    assert sum(1 for _name, low, high in active if high == "VSS") == 2 * GmSizes().strips + 1 + 2
    for prefix in ("rbc", "rbs"):
        chain = [strip for strip in active if strip[0].startswith(prefix)]
        assert len(chain) == GmSizes().bias_strips
        assert chain[0 if prefix == "rbc" else -1][1] == prefix


@pytest.mark.parametrize("sizes, message", [
    (replace(GmSizes(), sources=40), None),
    (replace(GmSizes(), sources=45), "do not split into 10 parts"),
    (replace(GmSizes(), strips=5, bias_strips=9, sinks=45, sources=40), None),
    (replace(GmSizes(), strips=4, bias_strips=11, sinks=44, sources=40), "do not split into 5 parts"),
    (replace(GmSizes(), source=replace(GmSizes().source, nf=2)), "one finger"),
    (replace(GmSizes(), bias_cap=replace(GmSizes().bias_cap, nf=2)), "one finger"),
    (replace(GmSizes(), bypass=replace(GmSizes().bypass, m=10)), None),
    (replace(GmSizes(), bypass=replace(GmSizes().bypass, m=11)), "do not split into two rows"),
], ids=["sources-40", "sources-45", "sinks-45", "sinks-44", "source-fingers", "capacitor-fingers", "bypass-10",
        "bypass-11"])
def test_sizes_the_layout_can_and_cannot_draw(cache, sizes, message):
    if message is None:
        gm_layout(sizes, cache)
    else:
        with pytest.raises(LayoutError, match=message):
            gm_layout(sizes, cache)
