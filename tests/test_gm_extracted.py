from dataclasses import replace

import pytest

from launchcells.analysis import AGREEMENT, AnalysisError, read_log
from launchcells.gm_extracted import compare, read_netlist, read_transconductance, series_resistance
from test_analysis import level_text

TEMPS = {"tt": 27}
RD = "X9 sa__end sb__end AVDD sky130_fd_pr__res_high_po_2p85 l=7.52"


def follower(name, source, gate, width):
    return f"{name} d__{name} {gate} {source} AVDD sky130_fd_pr__pfet_01v8 w={width} l=0.15"


def netlist(tmp_path, lines):
    path = tmp_path / "lc_gm.spice"
    path.write_text("\n".join([".subckt lc_gm INP INN OUT IBIAS PD AVDD VSS", *lines, ".ends lc_gm"]) + "\n")
    return read_netlist(path)


# one side's two followers, of widths 1 and 3, 10 and 20 ohm from R_D's end: a unit current split a quarter
# and three quarters drops 2.5 and 15 V on the two, whose mean weighted alike is 11.875 V
@pytest.mark.parametrize("widths, expected", [((1, 3), 0.25 * 2.5 + 0.75 * 15), ((3, 1), 0.75 * 7.5 + 0.25 * 5)],
                         ids=["narrow-near", "wide-near"])
def test_series_resistance_by_hand(tmp_path, widths, expected):
    resistors, devices = netlist(tmp_path, [
        RD, "R1 sa__end sa__one 10", "R2 sa__end sa__two 20",
        follower("X1", "sa__one", "INN", widths[0]), follower("X2", "sa__two", "INN", widths[1]),
        # a device of the other half, an I_SF source and a dummy, which carry no signal current of this side
        follower("X3", "sa__one", "INP", 50), follower("X4", "sa__two", "IBIAS", 50), follower("X5", "AVDD", "AVDD", 9)])
    assert series_resistance(resistors, devices, "sa") == pytest.approx(expected, rel=1e-9)


def test_two_resistors_in_series_and_parallel(tmp_path):
    # 10 ohm, then 20 and 20 in parallel to the one source
    resistors, devices = netlist(tmp_path, [RD, "R1 sa__end sa__mid 10", "R2 sa__mid sa__one 20",
                                            "R3 sa__mid sa__one 20", follower("X1", "sa__one", "INN", 1)])
    assert series_resistance(resistors, devices, "sa") == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("lines, message", [
    ([follower("X1", "sa__end", "INN", 1)], "0 ends of R_D"),
    ([RD, RD.replace("X9", "X8"), follower("X1", "sa__end", "INN", 1)], "2 ends of R_D"),
    ([RD, "R1 sa__end sa__one 10"], "no follower"),
    ([RD, follower("X1", "sa__one", "INN", 1)], "not wired to R_D's end"),
    ([RD, "R1 sa__end VSS__one 10", follower("X1", "sa__end", "INN", 1)], "another net"),
    ([RD, "R1 sa__end sa__one 0", follower("X1", "sa__one", "INN", 1)], "parasitic resistor of 0"),
], ids=["no-end", "two-ends", "no-follower", "apart", "other-net", "zero-ohm"])
def test_bad_netlists_fail(tmp_path, lines, message):
    resistors, devices = netlist(tmp_path, lines)
    with pytest.raises(AnalysisError, match=message):
        series_resistance(resistors, devices, "sa")


def test_garbled_and_missing_netlists_fail(tmp_path):
    with pytest.raises(AnalysisError, match="not a number"):
        netlist(tmp_path, [RD, "R1 sa__end sa__one ten"])
    with pytest.raises(AnalysisError, match="no devices"):
        netlist(tmp_path, ["R1 sa__end sa__one 10"])
    with pytest.raises(AnalysisError, match="cannot be read"):
        read_netlist(tmp_path / "missing.spice")


# the extracted runs

def gm_log(values):
    return "".join(f"input level {level} V\ngm_ms = {value:.10e}\n" for level, value in values.items())


def test_transconductance_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(gm_log({0.3: 1.0, 0.4: 1.1, 0.5: 1.2}))
    assert read_transconductance(path) == pytest.approx({0.3: 1.0e-3, 0.4: 1.1e-3, 0.5: 1.2e-3})


@pytest.mark.parametrize("text, message", [
    (gm_log({0.3: 1.0, 0.4: 1.1}), "not \\[0.3, 0.4, 0.5\\]"),
    (gm_log({0.3: 1.0, 0.4: 1.1, 0.5: 1.2}).replace("1.2000000000e+00", "nan"), "nan"),
    (gm_log({0.3: 1.0, 0.4: 1.1, 0.5: 1.2}).replace("1.2000000000e+00", "x"), "not a number"),
    ("gm_ms = 1\n" + gm_log({0.3: 1.0, 0.4: 1.1, 0.5: 1.2}), "without an input level"),
    (gm_log({0.3: 1.0, 0.4: 1.1, 0.5: 1.2}) + "Error: no such vector\n", "ngspice reported"),
], ids=["level-missing", "nan", "garbled", "no-level", "ngspice-error"])
def test_bad_transconductance_logs_fail(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(AnalysisError, match=message):
        read_transconductance(path)


def test_missing_transconductance_log_fails(tmp_path):
    with pytest.raises(AnalysisError, match="cannot be read"):
        read_transconductance(tmp_path / "run.log")


# the 5 % agreement

def runs(tmp_path, error, wiring):
    """gm_op and gm_alone runs at tt whose extracted G_m lies the given fraction below the hand G_m with wiring."""
    schematic = "".join(level_text(level, {3: 1, 4: 1, 5: 1}) for level in (0.3, 0.4, 0.5))
    (tmp_path / "gm_op" / "tt").mkdir(parents=True)
    (tmp_path / "gm_op" / "tt" / "run.log").write_text(schematic)
    levels = read_log(tmp_path / "gm_op" / "tt" / "run.log", 27)
    wired = {level.level: 1e3 * replace(level.alone, rd=level.alone.rd + 2 * wiring).transconductance() / (1 + error)
             for level in levels}
    (tmp_path / "gm_alone" / "tt").mkdir(parents=True)
    (tmp_path / "gm_alone" / "tt" / "run.log").write_text(gm_log(wired))
    resistors = [RD, f"R1 sa__end sa__one {wiring}", f"R2 sb__end sb__one {wiring}",
                 follower("X1", "sa__one", "INN", 1), follower("X2", "sb__one", "INP", 1)]
    path = tmp_path / "lc_gm.spice"
    path.write_text("\n".join([".subckt lc_gm INP INN OUT IBIAS PD AVDD VSS", *resistors, ".ends lc_gm"]) + "\n")
    return tmp_path / "gm_op", tmp_path / "gm_alone", path


@pytest.mark.parametrize("error, fails", [(AGREEMENT * 0.98, False), (AGREEMENT * 1.02, True),
                                          (-AGREEMENT * 0.98, False), (-AGREEMENT * 1.02, True)],
                         ids=["inside-high", "past-high", "inside-low", "past-low"])
def test_agreement_limit(tmp_path, error, fails):
    schematic, extracted, path = runs(tmp_path, error, 25.0)
    failures = compare(schematic, extracted, path, TEMPS, out=lambda line: None)
    assert bool(failures) == fails


def test_wiring_is_added_to_r_d(tmp_path):
    # without the 50 ohm of wiring, the hand G_m would be some 3 % higher; with it the runs agree exactly
    schematic, extracted, path = runs(tmp_path, 0.0, 25.0)
    lines = []
    assert compare(schematic, extracted, path, TEMPS, out=lines.append) == []
    assert "25.00 ohm on sa, 25.00 ohm on sb" in lines[0]
    assert lines[-1].startswith("worst agreement: +0.00 %")
