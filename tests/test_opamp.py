import math
import re
from pathlib import Path

import pytest

from benchrun import COMBINED, PDK_ROOT, header, run_bench
from launchcells.bias import BIAS_PORTS, bias_schematic
from launchcells.magic import LayoutError
from launchcells.opamp import OPAMP_PORTS, OpampSizes, Size, opamp_schematic
from test_netlist import read_spice

LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_pr/spice"


# schematics

def test_opamp_netlist():
    ports, elements = read_spice(opamp_schematic().spice())
    assert ports == list(OPAMP_PORTS)
    assert all(one.model.startswith("sky130_fd_pr__") for one in elements)

    # two split capacitors, each its own MiM from a cascode source to OUT
    capacitors = {one.name: one for one in elements if one.model.endswith("cap_mim_m3_1")}
    assert set(capacitors) == {"Xcc1", "Xcc2"}
    assert capacitors["Xcc1"].nets == ("fb", "OUT")
    assert capacitors["Xcc2"].nets == ("sb", "OUT")

    # the class-AB output and the devices that the PD switches hold off
    by_name = {one.name: one for one in elements}
    assert by_name["Xmop"].nets == ("OUT", "gp", "AVDD", "AVDD")
    assert by_name["Xmon"].nets == ("OUT", "gn", "VSS", "VSS")
    pulled = {one.nets[0] for one in elements if re.fullmatch(r"Xmpd\d", one.name)}
    assert pulled == {"IBIAS", "vbpc", "vfp", "vbn", "vbnc", "vfn", "gp", "gn"}


def test_opamp_multiplier_refused():
    with pytest.raises(LayoutError, match="multiplier"):
        opamp_schematic(OpampSizes(out_n=Size(5, 0.15, 6, m=0)))


def test_opamp_off_grid_refused():
    with pytest.raises(LayoutError, match="grid"):
        opamp_schematic(OpampSizes(cc1=12.005))


def test_bias_netlist():
    ports, elements = read_spice(bias_schematic().spice())
    assert ports == list(BIAS_PORTS)
    assert all(one.model.startswith("sky130_fd_pr__") for one in elements)
    by_name = {one.name: one for one in elements}

    # four degenerated devices against one diode, the resistor in their sources
    degenerated = [one for one in elements if one.name.startswith("Xmn2_")]
    assert len(degenerated) == 4
    assert {one.nets for one in degenerated} == {("pbias", "nbias", "rs", "VSS")}
    assert by_name["Xrs"].nets == ("rs", "VSS", "VSS")

    # the start-up injector pulls pbias down, and PD holds its drive low
    assert by_name["Xmsu3"].nets == ("pbias", "kick", "VSS", "VSS")
    assert by_name["Xmpd3"].nets == ("kick", "PD", "VSS", "VSS")


# the step bench with an ideal one-pole op amp, against a first-order hand calculation

IDEAL_OPAMP = """
.subckt lc_opamp INP INM OUT IBIAS PD AVDD VSS
Gin 0 x INP INM 1m
Rx x 0 10meg
Cx x 0 53f
Eout OUT 0 x 0 1
Xcc1 OUT c1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
Rc1 c1 0 1meg
Xcc2 OUT c2 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
Rc2 c2 0 1meg
Rb IBIAS 0 1meg
.ends lc_opamp
"""


def model_parameter(path, name):
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.e]+)", Path(path).read_text())
    if not found:
        raise AssertionError(f"{name} is not in {path}")
    return float(found.group(1))


def first_order_settling(tau, ramp):
    # a first-order response to a ramp of length tr leaves (tau/tr)(e^(tr/tau) - 1)·e^(-t/tau) of the step
    # at t after the ramp starts; the bench counts from the ramp's midpoint
    return tau * math.log(1000 * tau / ramp * (math.exp(ramp / tau) - 1)) - ramp / 2


def run_ideal_step(tmp_path, changes=None):
    # KLU stops with "out of memory" in the AC runs of the stand-in's behavioural sources once the node set
    # starts its operating point, so the stand-in runs without it
    changes = {".options klu\n": "", **(changes or {})}
    return run_bench(tmp_path, "opamp_step.sp", IDEAL_OPAMP, changes, "settling_ns")


def run_split(tmp_path, models, changes=None):
    return run_bench(tmp_path, "opamp_split.sp", models, changes, "settling_ns_without_c2")


@pytest.fixture(scope="module")
def ideal_step(tmp_path_factory):
    return run_ideal_step(tmp_path_factory.mktemp("ideal_step"))


@pytest.fixture(scope="module")
def ideal_split(tmp_path_factory):
    return run_split(tmp_path_factory.mktemp("ideal_split"), IDEAL_OPAMP)


def test_feedback_network_against_model_card(ideal_step):
    # R_F = rcon + L·rsheet and C_F = camimc·W·L + cpmimc·2(W + L), as the kit's model cards give them
    resistor = LIBRARY / "sky130_fd_pr__res_high_po_1p41.model.spice"
    capacitance = COMBINED / "rescap/res_typical__cap_typical__lin.spice"
    rf = model_parameter(resistor, "rcon") + 14.5 * model_parameter(resistor, "rsheet")
    cf = model_parameter(capacitance, "camimc") * 12.5 ** 2 + model_parameter(capacitance, "cpmimc") * 4 * 12.5
    assert ideal_step["rf_kohm"] * 1e3 == pytest.approx(rf, rel=0.05)
    assert ideal_step["cf_ff"] * 1e-15 == pytest.approx(cf, rel=0.05)
    assert ideal_step["rf_cf_ns"] * 1e-9 == pytest.approx(rf * cf, rel=0.08)


def test_settling_against_first_order(ideal_step):
    expected = first_order_settling(ideal_step["rf_cf_ns"], 0.5)
    assert ideal_step["settling_rise_ns"] == pytest.approx(expected, rel=0.1)
    assert ideal_step["settling_fall_ns"] == pytest.approx(expected, rel=0.1)
    assert ideal_step["settling_ns"] == max(ideal_step["settling_rise_ns"], ideal_step["settling_fall_ns"])


# C_F made larger. The final value is read at the end of the window, so a first-order tail counts as the
# whole window only while it still moves by more than the band in the window's last nanosecond, which
# takes a time constant above about 8 ns. These two give time constants near 4.6 ns and 18 ns.
@pytest.mark.parametrize("side, past", [(25, False), (50, True)], ids=["inside", "past"])
def test_unsettled_edge_counts_as_window(tmp_path, side, past):
    figures = run_ideal_step(tmp_path, {"XCa na oa sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1":
                                        f"XCa na oa sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1",
                                        "XCb nb ob sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1":
                                        f"XCb nb ob sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1"})
    expected = first_order_settling(figures["rf_cf_ns"], 0.5)
    if past:
        assert expected > 100
        assert figures["settling_rise_ns"] == figures["settling_fall_ns"] == figures["settling_ns"] == 40
    else:
        assert expected < 38
        assert figures["settling_ns"] == pytest.approx(expected, rel=0.1)


# one edge made slower by a 3 ns ramp, in both orders. The ramp starts where the 0.5 ns one does, so that
# the rising edge's window ends before the falling ramp starts, and the bench's count from the nominal
# 50 % point runs 1.25 ns past the ramp's own.
SLOW_FALL = {"pulse(-55u 55u 4.75n 0.5n 0.5n 39.5n 400n)": "pulse(-55u 55u 4.75n 0.5n 3n 39.5n 400n)",
             "pulse(55u -55u 4.75n 0.5n 0.5n 39.5n 400n)": "pulse(55u -55u 4.75n 0.5n 3n 39.5n 400n)"}
SLOW_RISE = {"pulse(-55u 55u 4.75n 0.5n 0.5n 39.5n 400n)": "pulse(-55u 55u 4.75n 3n 0.5n 37n 400n)",
             "pulse(55u -55u 4.75n 0.5n 0.5n 39.5n 400n)": "pulse(55u -55u 4.75n 3n 0.5n 37n 400n)"}


@pytest.mark.parametrize("pulses, slow", [(SLOW_FALL, "fall"), (SLOW_RISE, "rise")], ids=["fall", "rise"])
def test_settling_takes_the_slower_edge(tmp_path, pulses, slow):
    figures = run_ideal_step(tmp_path, pulses)
    fast = "rise" if slow == "fall" else "fall"
    tau = figures["rf_cf_ns"]
    assert figures[f"settling_{slow}_ns"] == pytest.approx(first_order_settling(tau, 3) + 1.25, rel=0.1)
    assert figures[f"settling_{fast}_ns"] == pytest.approx(first_order_settling(tau, 0.5), rel=0.1)
    assert figures["settling_ns"] == figures[f"settling_{slow}_ns"]


def test_missing_opamp_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_ideal_step(tmp_path, {"Xa vocm ia oa iba pd avdd vss lc_opamp": "Xa vocm ia oa iba pd avdd vss nokit_opamp"})


# the split bench, with the ideal op amp and with one whose dominant pole is Xcc2

def test_split_intact_agrees_with_step(ideal_step, ideal_split):
    # the step bench's 40 ns windows and coarser maximum step against the split bench's 98 ns windows
    assert ideal_split["settling_ns"] == pytest.approx(ideal_step["settling_ns"], abs=0.05)


def test_split_without_unused_capacitors(ideal_split):
    # the ideal op amp has no split capacitors in its loop, so removing them changes nothing
    assert ideal_split["settling_ns_without_c1"] == pytest.approx(ideal_split["settling_ns"], rel=0.02)
    assert ideal_split["settling_ns_without_c2"] == pytest.approx(ideal_split["settling_ns"], rel=0.02)


# one split capacitor holds the dominant pole at x against two poles near 1 GHz, and the other hangs from
# OUT; without the first the loop oscillates, and the output's tanh limit keeps the oscillation bounded
def dominant_pole_opamp(dominant, other):
    return f"""
.subckt lc_opamp INP INM OUT IBIAS PD AVDD VSS
Gin 0 x INP INM 1m
Rx x 0 10meg
Cx x 0 50f
{dominant} x 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
E1 y1 0 x 0 1
R1 y1 y2 160
C1 y2 0 1p
E2 y3 0 y2 0 1
R2 y3 y4 160
C2 y4 0 1p
Bout OUT 0 V=0.9+0.9*tanh((v(y4)-0.9)/0.9)
{other} OUT c1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
Rc1 c1 0 1meg
Rb IBIAS 0 1meg
.ends lc_opamp
"""


@pytest.mark.parametrize("dominant, other", [("c2", "c1"), ("c1", "c2")])
def test_split_without_dominant_capacitor(tmp_path, dominant, other):
    figures = run_split(tmp_path, dominant_pole_opamp(f"Xc{dominant}", f"Xc{other}"))
    assert figures["settling_ns"] < 20
    assert figures[f"settling_ns_without_{other}"] == pytest.approx(figures["settling_ns"], rel=0.02)
    assert figures[f"settling_ns_without_{dominant}"] == 98


def test_split_missing_opamp_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_split(tmp_path, IDEAL_OPAMP, {"Xb vocm nb ob ibb pd avdd vss lc_opamp": "Xb vocm nb ob ibb pd avdd vss"})


# the start-up bench with behavioural stand-ins whose recoveries are single time constants

def startup_models(iref_tau_us, out_tau_us, injector_needed=True, current_ua=10, output_scale=1):
    # Xmsu3 stands where the bench finds the start-up injector; with its multiplier at 1e-9 the
    # stand-in's drive drops below a part in a thousand and the current never returns. It is fed from
    # its own source, so that the AVDD current in power-down stays that of the stand-ins alone.
    injector = "min(1, i(Vm)*1e6)" if injector_needed else "1"
    return f"""
.subckt lc_bias IOPA IOPB IGMA IGMB PD AVDD VSS
Bfeed feed VSS V=v(AVDD)
Vm feed m 0
Xmsu3 m m VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
Bdrive x0 VSS V=v(AVDD)/1.8*(1-v(PD)/1.8)*{injector}
Rx x0 x 1k
Cx x VSS {iref_tau_us * 1e-9:g}
Bsink IOPA VSS I={current_ua:g}u*v(x)
.ends lc_bias

.subckt lc_opamp INP INM OUT IBIAS PD AVDD VSS
Rb AVDD IBIAS 10k
Bdrive y0 VSS V=v(AVDD)/1.8*(1-v(PD)/1.8)
Ry y0 y 1k
Cy y VSS {out_tau_us * 1e-9:g}
Bout OUT VSS V={output_scale:g}*(v(INP)-0.2*v(y))
.ends lc_opamp
"""


def run_startup(tmp_path, iref_tau_us, out_tau_us, changes=None, **levels):
    return run_bench(tmp_path, "bias_startup.sp", startup_models(iref_tau_us, out_tau_us, **levels), changes,
                     "recover_us")


@pytest.mark.parametrize("iref_tau, out_tau", [(0.2, 0.05), (0.05, 0.2)], ids=["current", "output"])
def test_recovery_takes_the_slower_signal(tmp_path, iref_tau, out_tau):
    figures = run_startup(tmp_path, iref_tau, out_tau)

    # after PD falls the current must come within 1 % of 10 uA, and the output within 1 % of 0.7 V
    # from a 0.2 V step
    after_pd = max(iref_tau * math.log(100), out_tau * math.log(0.2 / 0.007))
    assert figures["recover_pd_us"] == pytest.approx(after_pd, rel=0.05)

    # after a 1 us ramp a lag of tau is (tau / 1 us)(1 - e^(-1 us / tau)) of the final value behind
    def after_ramp(tau, band):
        return tau * math.log((tau / 1.0) * (1 - math.exp(-1.0 / tau)) / band)
    expected_ramp = max(after_ramp(iref_tau, 0.01), after_ramp(out_tau, 0.007 / 0.2))
    assert figures["recover_ramp_us"] == pytest.approx(max(expected_ramp, 0), rel=0.1, abs=0.02)
    assert figures["recover_us"] == max(figures["recover_pd_us"], figures["recover_ramp_us"])
    assert figures["pd_current_ua"] == pytest.approx(0, abs=0.01)


# an op amp that never starts rests in its own 1 % band, so a bias current under 1 uA or an output under
# 20 mV counts as not recovered

@pytest.mark.parametrize("levels, recovered", [
    ({"current_ua": 0.9}, False), ({"current_ua": 1.1}, True),
    ({"output_scale": 0.025}, False), ({"output_scale": 0.032}, True),
])
def test_startup_that_rests_near_zero_never_recovers(tmp_path, levels, recovered):
    figures = run_startup(tmp_path, 0.2, 0.05, **levels)
    assert (figures["recover_us"] < 99) == recovered


def test_startup_bench_with_garbled_cell_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_startup(tmp_path, 0.2, 0.05, {"Xop vocm inm out ib pd avdd vss lc_opamp": "Xop vocm inm out ib pd avdd"})


# the bench without the start-up injector, against the intact run's final values

def run_removed(tmp_path, injector_needed, changes=None):
    return run_bench(tmp_path, "bias_startup_removed.sp", startup_models(0.2, 0.05, injector_needed), changes,
                     "recover_us_without_startup")


def test_removed_injector_never_recovers(tmp_path):
    assert run_removed(tmp_path, True)["recover_us_without_startup"] == 99


def test_removed_injector_that_is_not_needed(tmp_path):
    # a stand-in that starts without its injector recovers as the intact one does, after PD falls
    figures = run_removed(tmp_path, False)
    assert figures["recover_us_without_startup"] == pytest.approx(0.2 * math.log(100), rel=0.05)


def test_removed_bench_with_garbled_cell_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_removed(tmp_path, True, {"Xbias iopa iopb igma igmb pd avdd vss lc_bias": "Xbias iopa iopb pd avdd vss lc_bias"})
