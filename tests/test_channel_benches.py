import math

import pytest

from benchrun import run_bench


def lag_settling(tau, ramp, band):
    # a first-order lag of a ramp of length tr is (tau/tr)(1 - e^(-tr/tau))·e^(-t/tau) of the step behind
    # at t after the ramp ends
    return tau * math.log(tau / ramp * (1 - math.exp(-ramp / tau)) / band)


# the settle bench with a stand-in whose output lags through one time constant per edge

def settle_models(rise_ns, fall_ns):
    # Cx is 1 pF, so a conductance of 1 mS per ns of tau; the edge picks it by the sign of the error
    return f"""
.subckt lc_channel VIN VOFF VOCM OUTP OUTN G3 G4 G5 PD AVDD DVDD VDDIO VSS
Btarget t VSS V=4*(v(VIN)-v(VOFF))
Bcharge VSS x I=(v(t)-v(x))*(v(t) > v(x) ? {1e-3 / rise_ns:g} : {1e-3 / fall_ns:g})
Cx x VSS 1p
Boutp OUTP VSS V=v(VOCM)+v(x)/2
Boutn OUTN VSS V=v(VOCM)-v(x)/2
.ends lc_channel
"""


def run_settle(tmp_path, rise_ns, fall_ns, changes=None):
    # KLU stops with "out of memory" on the stand-in's behavioural sources, so the stand-in runs without it
    changes = {".options klu\n": "", **(changes or {})}
    return run_bench(tmp_path, "settle.sp", settle_models(rise_ns, fall_ns), changes, "settling_ns")


def edge_settling(tau):
    # the bench counts from the 50 % point of the 0.5 ns edge, and a 0.1 % band
    return min(lag_settling(tau, 0.5, 1e-3) + 0.25, 40)


@pytest.mark.parametrize("rise_ns, fall_ns", [(2, 1), (1, 2)], ids=["slow_rise", "slow_fall"])
def test_settling_against_first_order(tmp_path, rise_ns, fall_ns):
    figures = run_settle(tmp_path, rise_ns, fall_ns)
    assert figures["settling_rise_ns"] == pytest.approx(edge_settling(rise_ns), rel=0.02)
    assert figures["settling_fall_ns"] == pytest.approx(edge_settling(fall_ns), rel=0.02)
    assert figures["settling_ns"] == max(figures["settling_rise_ns"], figures["settling_fall_ns"])
    assert figures["settling_ns"] == pytest.approx(edge_settling(max(rise_ns, fall_ns)), rel=0.02)
    assert figures["step_mv"] == pytest.approx(400, rel=1e-4)


# tau 5.7 ns settles about 0.6 ns inside the 40 ns window, and 5.9 ns about 0.8 ns past it
@pytest.mark.parametrize("edge, slow_ns", [("rise", 5.7), ("rise", 5.9), ("fall", 5.7), ("fall", 5.9)],
                         ids=["rise_inside", "rise_past", "fall_inside", "fall_past"])
def test_settling_window_limit(tmp_path, edge, slow_ns):
    fast = "fall" if edge == "rise" else "rise"
    expected = edge_settling(slow_ns)
    assert abs(lag_settling(slow_ns, 0.5, 1e-3) + 0.25 - 40) > 0.5

    figures = run_settle(tmp_path, *((slow_ns, 1) if edge == "rise" else (1, slow_ns)))
    assert figures[f"settling_{edge}_ns"] == pytest.approx(expected, abs=0.2)
    assert figures[f"settling_{fast}_ns"] == pytest.approx(edge_settling(1), rel=0.02)
    assert figures["settling_ns"] == figures[f"settling_{edge}_ns"]


@pytest.mark.parametrize("instance", ["Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss nokit_channel",
                                      "Xdut vin voff vocm outp outn pd avdd dvdd vddio vss lc_channel"],
                         ids=["unknown_cell", "ports_dropped"])
def test_settle_with_garbled_cell_fails(tmp_path, instance):
    changes = {"Xdut vin voff vocm outp outn g3 g4 g5 pd avdd dvdd vddio vss lc_channel": instance}
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_settle(tmp_path, 1, 1, changes)


# the start-up bench with stand-ins whose reference and output recover through single time constants

def startup_models(iref_tau_us, out_tau_us, iref_ua=10, out_gain=4, pd_ua=3):
    # Xmn1 is the diode the bench reads, fed by a current that lags AVDD and drops with PD. Rx and Ry are
    # 1 kohm, so 1 nF per us of tau. Only Bpd draws from AVDD.
    return f"""
.subckt nokit_bias PD AVDD VSS
Bdrive x0 VSS V=v(AVDD)/1.8*(1-v(PD)/1.8)
Rx x0 x 1k
Cx x VSS {iref_tau_us * 1e-9:g}
Bref VSS d I={iref_ua:g}u*v(x)
Xmn1 d d VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
.ends nokit_bias

.subckt lc_channel VIN VOFF VOCM OUTP OUTN G3 G4 G5 PD AVDD DVDD VDDIO VSS
Xbias PD AVDD VSS nokit_bias
Bdrive y0 VSS V=v(AVDD)/1.8*(1-v(PD)/1.8)
Ry y0 y 1k
Cy y VSS {out_tau_us * 1e-9:g}
Boutp OUTP VSS V=v(VOCM)+{out_gain / 2:g}*(v(VIN)-v(VOFF))*v(y)
Boutn OUTN VSS V=v(VOCM)-{out_gain / 2:g}*(v(VIN)-v(VOFF))*v(y)
Bpd AVDD VSS I={pd_ua:g}u*v(PD)/1.8
.ends lc_channel
"""


def run_startup(tmp_path, models, changes=None):
    return run_bench(tmp_path, "startup.sp", models, changes, "recover_us")


@pytest.mark.parametrize("iref_tau, out_tau", [(0.2, 0.05), (0.05, 0.2)], ids=["current", "output"])
def test_recovery_takes_the_slower_signal(tmp_path, iref_tau, out_tau):
    figures = run_startup(tmp_path, startup_models(iref_tau, out_tau))
    assert figures["iref_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(200, rel=1e-3)

    # both signals come from zero to within 1 % of their own final value, after PD's 10 ns fall
    after_pd = max(lag_settling(tau, 0.01, 0.01) for tau in (iref_tau, out_tau))
    assert after_pd == pytest.approx(max(iref_tau, out_tau) * math.log(100), rel=0.01)
    assert figures["recover_pd_us"] == pytest.approx(after_pd, rel=0.03)

    after_ramp = max(lag_settling(tau, 1.0, 0.01) for tau in (iref_tau, out_tau))
    assert figures["recover_ramp_us"] == pytest.approx(after_ramp, rel=0.03)
    assert figures["recover_us"] == max(figures["recover_pd_us"], figures["recover_ramp_us"])
    assert figures["pd_current_ua"] == pytest.approx(3, rel=0.02)


def test_channel_that_never_starts(tmp_path):
    figures = run_startup(tmp_path, startup_models(0.2, 0.05, iref_ua=0, out_gain=0))
    assert figures["iref_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["out_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["recover_us"] == 99


@pytest.mark.parametrize("iref_ua, out_gain, recovers", [(0.95, 4, False), (1.05, 4, True),
                                                         (10, 0.38, False), (10, 0.42, True)],
                         ids=["current_under", "current_over", "output_under", "output_over"])
def test_recovery_floor(tmp_path, iref_ua, out_gain, recovers):
    figures = run_startup(tmp_path, startup_models(0.2, 0.05, iref_ua=iref_ua, out_gain=out_gain))
    assert figures["iref_ua"] == pytest.approx(iref_ua, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(50 * out_gain, rel=1e-3)
    if recovers:
        assert figures["recover_us"] == pytest.approx(lag_settling(0.2, 0.01, 0.01), rel=0.03)
    else:
        assert figures["recover_us"] == 99


@pytest.mark.parametrize("old, new", [("G3 G4 G5 PD AVDD DVDD VDDIO VSS", "G3 G4 G5 PD AVDD VSS"),
                                      ("Xmn1 d d VSS VSS", "Xmn2 d d VSS VSS")],
                         ids=["ports_dropped", "no_reference_device"])
def test_startup_with_garbled_cell_fails(tmp_path, old, new):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_startup(tmp_path, startup_models(0.2, 0.05).replace(old, new))
