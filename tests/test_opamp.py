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


def run_ideal_step(tmp_path, pulses=None):
    return run_bench(tmp_path, "opamp_step.sp", IDEAL_OPAMP, pulses, "settling_ns")


@pytest.fixture(scope="module")
def ideal_step(tmp_path_factory):
    return run_ideal_step(tmp_path_factory.mktemp("ideal_step"))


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

    # the ideal op amp has no split capacitors in its loop, so removing them changes nothing
    assert ideal_step["settling_ns_without_c1"] == pytest.approx(ideal_step["settling_ns"], rel=0.02)
    assert ideal_step["settling_ns_without_c2"] == pytest.approx(ideal_step["settling_ns"], rel=0.02)


# one edge made slower by a longer ramp, with its 50 % point kept, in both orders
SLOW_FALL = {"pulse(-55u 55u 19.75n 0.5n 0.5n 99.5n 400n)": "pulse(-55u 55u 19.75n 0.5n 3n 98.25n 400n)",
             "pulse(55u -55u 19.75n 0.5n 0.5n 99.5n 400n)": "pulse(55u -55u 19.75n 0.5n 3n 98.25n 400n)"}
SLOW_RISE = {"pulse(-55u 55u 19.75n 0.5n 0.5n 99.5n 400n)": "pulse(-55u 55u 18.5n 3n 0.5n 98.25n 400n)",
             "pulse(55u -55u 19.75n 0.5n 0.5n 99.5n 400n)": "pulse(55u -55u 18.5n 3n 0.5n 98.25n 400n)"}


@pytest.mark.parametrize("pulses, slow", [(SLOW_FALL, "fall"), (SLOW_RISE, "rise")], ids=["fall", "rise"])
def test_settling_takes_the_slower_edge(tmp_path, pulses, slow):
    figures = run_ideal_step(tmp_path, pulses)
    fast = "rise" if slow == "fall" else "fall"
    tau = figures["rf_cf_ns"]
    assert figures[f"settling_{slow}_ns"] == pytest.approx(first_order_settling(tau, 3), rel=0.1)
    assert figures[f"settling_{fast}_ns"] == pytest.approx(first_order_settling(tau, 0.5), rel=0.1)
    assert figures["settling_ns"] == figures[f"settling_{slow}_ns"]


def test_missing_opamp_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_ideal_step(tmp_path, {"Xa vocm ia oa iba pd avdd vss lc_opamp": "Xa vocm ia oa iba pd avdd vss nokit_opamp"})


# the start-up bench with behavioural stand-ins whose recoveries are single time constants

def startup_models(iref_tau_us, out_tau_us):
    # Xmsu3 stands where the bench finds the start-up injector; with its multiplier at 1e-9 the
    # stand-in's drive drops below a part in a thousand and the current never returns. It is fed from
    # its own source, so that the AVDD current in power-down stays that of the stand-ins alone.
    return f"""
.subckt lc_bias IOPA IOPB IGMA IGMB PD AVDD VSS
Bfeed feed VSS V=v(AVDD)
Vm feed m 0
Xmsu3 m m VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
Bdrive x0 VSS V=v(AVDD)/1.8*(1-v(PD)/1.8)*min(1, i(Vm)*1e6)
Rx x0 x 1k
Cx x VSS {iref_tau_us * 1e-9:g}
Bsink IOPA VSS I=10u*v(x)
.ends lc_bias

.subckt lc_opamp INP INM OUT IBIAS PD AVDD VSS
Rb AVDD IBIAS 10k
Bdrive y0 VSS V=v(AVDD)/1.8*(1-v(PD)/1.8)
Ry y0 y 1k
Cy y VSS {out_tau_us * 1e-9:g}
Bout OUT VSS V=v(INP)-0.2*v(y)
.ends lc_opamp
"""


def run_startup(tmp_path, iref_tau_us, out_tau_us, changes=None):
    return run_bench(tmp_path, "bias_startup.sp", startup_models(iref_tau_us, out_tau_us), changes, "recover_us")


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
    assert figures["recover_us_without_startup"] == 99
    assert figures["pd_current_ua"] == pytest.approx(0, abs=0.01)


def test_startup_bench_with_garbled_cell_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_startup(tmp_path, 0.2, 0.05, {"Xop vocm inm out ib pd avdd vss lc_opamp": "Xop vocm inm out ib pd avdd"})
