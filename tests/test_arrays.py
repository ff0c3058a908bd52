import pytest

from launchcells.magic import LayoutError, generator_params
from launchcells.mim_array import MimArraySizes, mim_array_schematic, pattern
from launchcells.netlist import Subckt
from launchcells.res_array import ResArraySizes, res_array_schematic


def centroid(roles, wanted):
    places = [(r, c) for r, row in enumerate(roles) for c, role in enumerate(row) if role == wanted]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


def elements(circuit):
    return [line.split() for line in circuit.spice().splitlines() if line.startswith("X")]


# common-centroid pattern

@pytest.mark.parametrize("rows, columns, a_units", [(3, 4, 4), (4, 4, 8), (3, 3, 3), (3, 3, 4), (2, 2, 2), (1, 6, 2)])
def test_pattern_shares_one_centroid(rows, columns, a_units):
    roles = pattern(MimArraySizes(rows=rows, columns=columns, a_units=a_units))
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    assert sum(row.count("A") for row in roles) == a_units
    assert sum(row.count("B") for row in roles) == rows * columns - a_units
    assert centroid(roles, "A") == pytest.approx(centre)
    assert centroid(roles, "B") == pytest.approx(centre)


def test_default_pattern_spreads_a_over_every_row_and_half_the_columns():
    roles = pattern(MimArraySizes())

    assert all("A" in row for row in roles)
    assert len({c for row in roles for c, role in enumerate(row) if role == "A"}) == 4


@pytest.mark.parametrize("rows, columns, a_units", [(3, 4, 3), (2, 2, 0), (2, 2, 4), (0, 3, 1)])
def test_pattern_refuses_what_cannot_be_centred(rows, columns, a_units):
    with pytest.raises(LayoutError):
        pattern(MimArraySizes(rows=rows, columns=columns, a_units=a_units))


# array netlists

def test_mim_array_netlist_counts_units_and_dummies():
    sizes = MimArraySizes(w=4, l=5, rows=3, columns=4, a_units=4)
    found = elements(mim_array_schematic(sizes))
    tops = [words[1] for words in found]

    assert len(found) == 5 * 6
    assert tops.count("TA") == 4 and tops.count("TB") == 8 and tops.count("BOT") == 18
    assert all(words[2] == "BOT" and words[3] == "sky130_fd_pr__cap_mim_m3_1" for words in found)
    assert all("W=4" in words and "L=5" in words for words in found)


def test_default_resistor_array_suits_the_back_termination():
    sizes = ResArraySizes()
    segments = [words for words in elements(res_array_schematic(sizes)) if words[0].startswith("XrS")]

    assert sizes.connection == "parallel"
    assert len(segments) * sizes.width >= 50
    assert all(words[1:4] == ["A", "B", "SUB"] for words in segments)


def test_series_array_is_one_chain():
    sizes = ResArraySizes(resistor="res_high_po_1p41", l=20, count=4, connection="series", dummies=2)
    found = elements(res_array_schematic(sizes))
    segments = [words[1:3] for words in found if words[0].startswith("XrS")]
    dummies = [words for words in found if words[0].startswith("XrD")]

    assert segments == [["A", "n1"], ["n1", "n2"], ["n2", "n3"], ["n3", "B"]]
    assert len(dummies) == 4 and all(words[1:4] == ["SUB", "SUB", "SUB"] for words in dummies)
    assert all("L=20" in words and words[4] == "sky130_fd_pr__res_high_po_1p41" for words in found)


@pytest.mark.parametrize("change", [{"connection": "ladder"}, {"resistor": "nfet_01v8"}, {"count": 0}])
def test_resistor_array_refuses_bad_sizes(change):
    with pytest.raises(LayoutError):
        res_array_schematic(ResArraySizes(**change))


def test_only_a_named_port_may_stay_unconnected():
    circuit = Subckt("lc_mim_array", ("TA", "BOT", "SUB"), unconnected=("SUB",))
    circuit.capacitor("c1", "cap_mim_m3_1", "TA", "BOT", 2, 2)
    assert ".subckt lc_mim_array TA BOT SUB" in circuit.spice()

    circuit = Subckt("lc_mim_array", ("TA", "BOT", "SUB"))
    circuit.capacitor("c1", "cap_mim_m3_1", "TA", "BOT", 2, 2)
    with pytest.raises(LayoutError, match="SUB connect to nothing"):
        circuit.spice()


def test_mim_unit_above_the_generators_largest_is_refused():
    with pytest.raises(LayoutError, match="above the generator's largest"):
        generator_params("cap_mim_m3_1", w=30.005, l=6)
    assert generator_params("cap_mim_m3_1", w=30, l=6)["w"] == "30"
