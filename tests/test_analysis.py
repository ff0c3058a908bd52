import math
import shutil
from pathlib import Path

import pytest

from launchcells import analysis
from launchcells.analysis import (AGREEMENT, LOOP_LEAST_DB, AnalysisError, Amplifier, Half, analyse, read_log,
                                  read_loop, read_noise)

CASES = Path(__file__).parent / "cases" / "analysis"
TEMPS = {"tt": 27, "ss_hot": 85}

# one half of a transconductor near the tt operating point
HALF = dict(g=5.5e-3, gmb=0.67e-3, gds=0.75e-3, source_gds=34e-6, cascode_gm=0.98e-3, cascode_gmb=0.16e-3,
            cascode_gds=13e-6, fold_current=52e-6, sink_gm=5.2e-3, sink_gmb=1.1e-3, sink_gds=47e-6,
            sink_current=533e-6, sink_resistor_v=0.25, mirror_gm=0.37e-3)


def half_lines(values):
    return [f"{name} = {value:.10e}" for name, value in values.items()]


def resistor_lines(kind, value, tc1=0.0, tc2=0.0, tnom=30.0):
    # a head of a fifth and a body of four fifths of the value at tnom
    return [f"{kind}_head = {value / 5:.10e}", f"{kind}_body = {4 * value / 5:.10e}", f"{kind}_tc1 = {tc1:.6e}",
            f"{kind}_tc2 = {tc2:.6e}", f"{kind}_tnom = {tnom:.6e}"]


PATHS = {"p": "xdut.xgmp", "n": "xdut.xgmn", "alone": "xalone"}


def level_text(level, simulated, halves=None, rd=1000.0, segment=950.0, back=500.0, pass_gds=0.018, alone_gm=1.06e-3):
    halves = halves or {}
    lines = [f"input level {level} V"]
    lines += [f"simulated_{setting} = {simulated[setting]:.10e}" for setting in (3, 4, 5)]
    lines += [f"simulated_gm = {alone_gm:.10e}"]
    lines += ["pass gates", f"pass_vin_gds = {pass_gds:.6e}", f"pass_voff_gds = {pass_gds:.6e}"]
    for side, path in PATHS.items():
        for half in "ab":
            lines += [f"half {path} {half}", *half_lines({**HALF, **halves.get((side, half), {})})]
        lines += [f"resistors {path}", *resistor_lines("rd", rd)]
    for side in "pn":
        lines += [f"segments {side}", *resistor_lines("rf", segment) * 5, *resistor_lines("bt", back) * 10]
    return "\n".join(lines) + "\n"


def noise_text(values=(95.0, 93.0, 92.0)):
    return "".join(f"gain setting {setting}\nnoise_uv = {value:.6e}\n" for setting, value in zip((3, 4, 5), values))


def loop_text(decibels=60.0, degrees=-3.0, changes=None):
    """A loop run's figures, every mode and setting at the same loop gain unless changes names one."""
    changes = changes or {}
    lines = []
    for mode in ("dm", "cm"):
        for setting in (3, 4, 5):
            db, deg = changes.get((mode, setting), (decibels, degrees))
            lines += [f"loop_{mode}_db_{setting} = {db:.10e}", f"loop_{mode}_deg_{setting} = {deg:.10e}"]
    return "\n".join(lines) + "\n"


def hand_gains(text, tmp_path, loop=loop_text()):
    (tmp_path / "probe.log").write_text(text)
    (tmp_path / "probe_loop.log").write_text(loop)
    level = read_log(tmp_path / "probe.log", 27)[0]
    loops = read_loop(tmp_path / "probe_loop.log")
    return {setting: level.gain(setting, loop=loops["dm", setting]) for setting in (3, 4, 5)}


def write_runs(tmp_path, corners):
    """gm_op, noise and loop run folders, one subfolder a corner, from {corner: (log text, noise text)} or
    {corner: (log text, noise text, loop text)}."""
    for corner, texts in corners.items():
        gm_text, noise, loop = (*texts, loop_text())[:3]
        for bench, text in (("gm_op", gm_text), ("noise", noise), ("loop", loop)):
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(text)
    return tmp_path / "gm_op", tmp_path / "noise", tmp_path / "loop"


def matching_text(tmp_path, error, **changes):
    """A level whose simulated gains lie the given fraction below the hand analysis."""
    hand = hand_gains(level_text(0.4, {3: 1, 4: 1, 5: 1}, **changes), tmp_path)
    return level_text(0.4, {setting: value / (1 + error) for setting, value in hand.items()}, **changes)


# the formula

def test_equal_halves_with_a_stiff_fold_give_the_plan_formula():
    # a fold node of negligible impedance, no I_SF output conductance and a 1:1 mirror leave the plan's
    # k·2g/((g + g_mb + g_ds)·R_D + 2)
    stiff = Half(**{**HALF, "cascode_gm": 1e3, "source_gds": 0.0})
    amplifier = Amplifier(stiff, stiff, 1000.0, [1.0] * 5, [1.0] * 10)
    g, total = HALF["g"], HALF["g"] + HALF["gmb"] + HALF["gds"]
    assert amplifier.transconductance() == pytest.approx(2 * g / (total * 1000 + 2), rel=1e-6)
    assert amplifier.transconductance() == pytest.approx(amplifier.plan_formula(), rel=1e-6)


def test_drain_feedback_by_hand():
    # z = 1/(g_in + G_s) with G_s = g_ds/(1 + (g_m + g_mb + g_ds)·R_s); both halves equal and no I_SF
    # conductance, so G_m = k·2ĝ/(ĝ'·R_D + 2) with ĝ = g/(1 + g_ds·z)
    half = Half(**{**HALF, "source_gds": 0.0})
    resistance = HALF["sink_resistor_v"] / HALF["sink_current"]
    sink = HALF["sink_gds"] / (1 + (HALF["sink_gm"] + HALF["sink_gmb"] + HALF["sink_gds"]) * resistance)
    fold = HALF["cascode_gm"] + HALF["cascode_gmb"] + HALF["cascode_gds"]
    scale = 1 + HALF["gds"] * (1 / (fold + sink))
    g, total = HALF["g"] / scale, (HALF["g"] + HALF["gmb"] + HALF["gds"]) / scale
    expected = fold / (fold + sink) * 2 * g / (total * 1000 + 2)
    assert Amplifier(half, half, 1000.0, [1.0] * 5, [1.0] * 10).transconductance() == pytest.approx(expected, rel=1e-9)

    # the term lowers G_m by about an eighth at these values, more than the 5 % that the analysis must hold
    assert expected < 0.9 * Amplifier(half, half, 1000.0, [1.0] * 5, [1.0] * 10).plan_formula()


def test_far_end_gain_by_hand(tmp_path):
    # 2·G_m·R_F over the back-terminations into 100 ohm, R_F being the segments above the tap
    text = level_text(0.4, {3: 1, 4: 1, 5: 1}, segment=900.0, back=520.0)
    gains = hand_gains(text, tmp_path, loop=loop_text(decibels=400.0, degrees=0.0))
    gm = read_log(tmp_path / "probe.log", 27)[0].amplifiers["p"].transconductance()
    for setting in (3, 4, 5):
        assert gains[setting] == pytest.approx(2 * gm * 900 * setting * 100 / (100 + 2 * 52), rel=1e-9)


def test_output_sense_follows_inp():
    # INP drives half B: raising it draws more current from OUT
    amplifier = Amplifier(Half(**HALF), Half(**HALF), 1000.0, [1.0] * 5, [1.0] * 10)
    assert amplifier.transconductance() > 0


# the 5 % agreement, judged at every corner

@pytest.mark.parametrize("error, fails", [(AGREEMENT * 0.98, False), (AGREEMENT * 1.02, True),
                                          (-AGREEMENT * 0.98, False), (-AGREEMENT * 1.02, True)],
                         ids=["inside-high", "past-high", "inside-low", "past-low"])
def test_agreement_limit(tmp_path, error, fails):
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {
        "tt": (matching_text(tmp_path, 0.01), noise_text()),
        "ss_hot": (matching_text(tmp_path, error), noise_text())})
    results, failures = analyse(gm_runs, noise_runs, loop_runs, TEMPS, 150, out=lambda *_: None)

    assert bool(failures) == fails
    assert results[1].worst_error == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")], ids=["worse-last", "worse-first"])
def test_worse_corner_is_reported_in_either_order(tmp_path, order):
    errors = {"tt": 0.02, "ss_hot": -0.04}
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {corner: (matching_text(tmp_path, errors[corner]), noise_text())
                                                for corner in order})
    printed = []
    temps = {corner: TEMPS[corner] for corner in order}
    results, failures = analyse(gm_runs, noise_runs, loop_runs, temps, 150, out=printed.append)

    assert not failures
    assert max(results, key=lambda one: abs(one.worst_error)).corner == "ss_hot"
    assert printed[-1].startswith("worst agreement: -4.00 % at ss_hot")


def test_worse_level_and_setting_within_a_corner(tmp_path):
    # two levels whose simulated gains miss by different amounts; the larger miss is the corner's figure
    first = matching_text(tmp_path, 0.01)
    second = matching_text(tmp_path, 0.03).replace("input level 0.4 V", "input level 0.5 V")
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (second + first, noise_text())})
    results, _failures = analyse(gm_runs, noise_runs, loop_runs, {"tt": 27}, 150, out=lambda *_: None)
    assert results[0].worst_error == pytest.approx(0.03, rel=1e-6)
    assert results[0].worst_at.startswith("0.50 V")


# the op amp's loop gain in place

def test_loop_gain_lowers_the_gain_by_hand(tmp_path):
    # T = 100 at 0 degrees leaves 100/101 of the transresistance
    text = level_text(0.4, {3: 1, 4: 1, 5: 1})
    ideal = hand_gains(text, tmp_path, loop=loop_text(decibels=400.0, degrees=0.0))
    finite = hand_gains(text, tmp_path, loop=loop_text(decibels=40.0, degrees=0.0))
    for setting in (3, 4, 5):
        assert finite[setting] / ideal[setting] == pytest.approx(100 / 101, rel=1e-9)


def test_loop_gain_phase_counts(tmp_path):
    # T = 10 at -90 degrees: |T / (1 + T)| = 10 / sqrt(101)
    text = level_text(0.4, {3: 1, 4: 1, 5: 1})
    ideal = hand_gains(text, tmp_path, loop=loop_text(decibels=400.0, degrees=0.0))
    finite = hand_gains(text, tmp_path, loop=loop_text(decibels=20.0, degrees=-90.0))
    assert finite[4] / ideal[4] == pytest.approx(10 / math.sqrt(101), rel=1e-9)


@pytest.mark.parametrize("decibels, fails", [(LOOP_LEAST_DB + 0.01, False), (LOOP_LEAST_DB - 0.01, True)],
                         ids=["inside", "past"])
@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_loop_gain_limit(tmp_path, decibels, fails, mode):
    loop = loop_text(changes={(mode, 3): (decibels, -2.0)})
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (matching_text(tmp_path, 0.0), noise_text(), loop)})
    results, failures = analyse(gm_runs, noise_runs, loop_runs, {"tt": 27}, 150, out=lambda *_: None)
    assert results[0].loop_db == pytest.approx(decibels, abs=1e-9)
    assert any("loop gain in place" in one for one in failures) == fails


@pytest.mark.parametrize("order", [((40.5, 45.0), "differential mode, gain setting 5"),
                                   ((45.0, 40.5), "common mode, gain setting 3")], ids=["dm-least", "cm-least"])
def test_least_loop_gain_is_reported_in_either_order(tmp_path, order):
    (dm, cm), where = order
    loop = loop_text(changes={("dm", 5): (dm, -2.0), ("cm", 3): (cm, -2.0)})
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (matching_text(tmp_path, 0.0), noise_text(), loop)})
    results, failures = analyse(gm_runs, noise_runs, loop_runs, {"tt": 27}, 150, out=lambda *_: None)
    assert not failures
    assert results[0].loop_db == pytest.approx(40.5, abs=1e-9)
    assert results[0].loop_at == where


@pytest.mark.parametrize("change", [lambda text: text.replace("loop_dm_db_4", "loop_xx_db_4"),
                                    lambda text: text.replace("loop_cm_deg_5 = ", "loop_cm_deg_5 = nan"),
                                    lambda text: text + "loop_dm_db_3 = 50\n",
                                    lambda text: text + "Error: no convergence\n",
                                    lambda text: ""],
                         ids=["missing", "not-a-number", "twice", "ngspice-error", "empty"])
def test_garbled_loop_log_fails(tmp_path, change):
    (tmp_path / "run.log").write_text(change(loop_text()))
    with pytest.raises(AnalysisError):
        read_loop(tmp_path / "run.log")


def test_missing_loop_run_fails(tmp_path):
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (matching_text(tmp_path, 0.0), noise_text())})
    (loop_runs / "tt" / "run.log").unlink()
    with pytest.raises(AnalysisError, match="cannot be read"):
        analyse(gm_runs, noise_runs, loop_runs, {"tt": 27}, 150, out=lambda *_: None)


# noise with the pass gates' 4kT/g_ds

def test_pass_gate_noise_by_hand():
    # two gates of 50 ohm at 300.15 K over 10 kHz to 100 MHz
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 100 * (100e6 - 10e3)) * 1e6
    assert analysis.pass_gate_noise_uv((0.02, 0.02), 27) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(12.9, abs=0.1)


@pytest.mark.parametrize("simulated, fails", [(149.0, False), (149.5, True)], ids=["inside", "past"])
def test_noise_limit_holds_with_the_pass_gates(tmp_path, simulated, fails):
    # 50 ohm gates add about 12.9 uV, which takes 149.5 uV past 150 uV and leaves 149.0 uV at 149.56
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (matching_text(tmp_path, 0.0, pass_gds=0.02),
                                                       noise_text((simulated, 100.0, 90.0)))})
    results, failures = analyse(gm_runs, noise_runs, loop_runs, {"tt": 27}, 150, out=lambda *_: None)
    assert bool(failures) == fails
    assert results[0].noise_uv == simulated


@pytest.mark.parametrize("values", [(80.0, 95.0, 90.0), (95.0, 80.0, 90.0)], ids=["middle", "first"])
def test_noise_takes_the_largest_setting(tmp_path, values):
    (tmp_path / "run.log").write_text(noise_text(values))
    assert read_noise(tmp_path / "run.log") == 95.0


# inputs that must fail

def test_missing_log_fails(tmp_path):
    with pytest.raises(AnalysisError, match="cannot be read"):
        read_log(tmp_path / "absent.log", 27)


@pytest.mark.parametrize("change, message", [
    (("g = 5.5", "g = nan5.5"), "not a number"),
    (("sink_gds = 4.7", "sink_gds = nan and 4.7"), "not a number"),
    (("half xdut.xgmp b\n", "half xdut.xgmp b\nError: no such device\n"), "ngspice reported"),
    (("simulated_4 = ", "simulated_9 = "), "simulated_4 is missing"),
    (("rd_body = ", "rx_body = "), "0 rd_body"),
    (("input level 0.4 V\n", "input levl 0.4 V\n"), "comes before any input level"),
], ids=["garbled-number", "garbled-tail", "ngspice-error", "missing-gain", "missing-rd", "no-level"])
def test_garbled_log_fails(tmp_path, change, message):
    text = level_text(0.4, {3: 3.0, 4: 4.0, 5: 5.0})
    assert change[0] in text
    (tmp_path / "run.log").write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(AnalysisError, match=message):
        read_log(tmp_path / "run.log", 27)


def test_nan_figure_fails(tmp_path):
    text = level_text(0.4, {3: 3.0, 4: 4.0, 5: 5.0}).replace("simulated_4 = 4.0000000000e+00", "simulated_4 = nan")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(AnalysisError, match="simulated_4 is nan"):
        read_log(tmp_path / "run.log", 27)


def test_short_segment_list_fails(tmp_path):
    text = level_text(0.4, {3: 3.0, 4: 4.0, 5: 5.0})
    (tmp_path / "run.log").write_text(text.replace(resistor_lines("rf", 950.0)[1] + "\n", "", 1))
    with pytest.raises(AnalysisError, match="4 rf_body"):
        read_log(tmp_path / "run.log", 27)


def test_resistor_temperature_by_hand():
    # the body follows 1 + tc1·dT + tc2·dT² from tnom, the head stays; the kit's res_high_po at 85 C
    resistor = analysis.Resistor(head=247.0, body=833.0, tc1=0.514e-3, tc2=1.22e-6, tnom=30.0)
    assert resistor.at(85) == pytest.approx(247 + 833 * (1 + 0.514e-3 * 55 + 1.22e-6 * 55 ** 2), rel=1e-12)
    assert resistor.at(30) == 247 + 833
    assert resistor.at(-40) < resistor.at(30) < resistor.at(85)


@pytest.mark.parametrize("text", ["noise_uv = 95.0\n", noise_text() + "Error: noise failed\n", ""],
                         ids=["one-setting", "ngspice-error", "empty"])
def test_garbled_noise_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(AnalysisError):
        read_noise(tmp_path / "run.log")


def test_missing_corner_run_fails(tmp_path):
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (matching_text(tmp_path, 0.0), noise_text())})
    with pytest.raises(AnalysisError, match="cannot be read"):
        analyse(gm_runs, noise_runs, loop_runs, TEMPS, 150, out=lambda *_: None)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    gm_runs, noise_runs, loop_runs = write_runs(tmp_path, {"tt": (matching_text(tmp_path, 0.0), noise_text())})
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\ntemp = 27\n[[corner]]\nname = "ss_hot"\ntemp = 85\n'
                      '[[spec]]\nname = "noise"\nmax = 150\n')
    code = analysis.main(["--gm-runs", str(gm_runs), "--noise-runs", str(noise_runs), "--loop-runs", str(loop_runs),
                          "--limits", str(limits)])
    assert code == 1
    assert "ss_hot" in capsys.readouterr().err


def test_limits_without_a_noise_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(AnalysisError, match="noise row"):
        analysis.limits(limits)


# a log written by the gm_op bench at tt, kept as it was run

def test_recorded_run_at_tt(tmp_path):
    folder = tmp_path / "gm_op" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "gm_op_tt.txt", folder / "run.log")
    levels = read_log(folder / "run.log", 27)

    assert [one.level for one in levels] == [0.3, 0.4, 0.5]
    for level in levels:
        for setting in (3, 4, 5):
            assert abs(level.gain(setting) / level.simulated[setting] - 1) < AGREEMENT

        # the transconductor run alone agrees more closely, as the op amp's loop gain is not in it
        assert abs(level.alone.transconductance() / level.simulated_gm - 1) < 0.02
