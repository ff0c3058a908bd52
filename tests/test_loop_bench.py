import cmath
import math

import pytest

from benchrun import run_bench

# stand-in op amp: 1 mS into 10 Mohm and 1.6 pF, then a second pole at 200 MHz behind an ideal buffer, and 100 fF
# at INM, which the gain network's 1 kohm drives
GM, RX, CX = 1e-3, 10e6, 1.6e-12
R2, C2 = 1e3, 1 / (2 * math.pi * 1e3 * 200e6)
RG, CIN = 1e3, 100e-15

# the gain network's feedback to INMP as a*OP + b*ON, chosen by the gain setting. a + b = 1 keeps the outputs at
# VOCM, and a - b is the differential mode's feedback factor: larger than the common mode's at setting 3, smaller
# at settings 4 and 5
FEEDBACK = {3: (1.25, -0.25), 4: (0.75, 0.25), 5: (0.875, 0.125)}


def feedback(plus, minus):
    terms = " + ".join(f"v(G{setting})*({a:g}*v({plus}) + {b:g}*v({minus}))" for setting, (a, b) in FEEDBACK.items())
    return f"({terms})/v(DVDD)"


MODELS = f"""
.subckt lc_opamp INP INM OUT IBIAS PD AVDD VSS
Gin 0 x INP INM {GM:g}
Rx x 0 {RX:g}
Cx x 0 {CX:g}
E1 y 0 x 0 1
R1 y z {R2:g}
C1 z 0 {C2:g}
Eout OUT 0 z 0 1
Cin INM 0 {CIN:g}
Rb IBIAS 0 1meg
.ends lc_opamp

.subckt lc_gain OP ON BP BN INMP INMN G3 G4 G5 DVDD VDDIO VSS
Bp fp VSS V={feedback("OP", "ON")}
Bn fn VSS V={feedback("ON", "OP")}
Rp fp INMP {RG:g}
Rn fn INMN {RG:g}
Rbp BP VSS 1meg
Rbn BN VSS 1meg
.ends lc_gain

.subckt lc_protect VIN VOFF VIN_I VOFF_I AVDD VSS
Rin VIN VIN_I 1
Roff VOFF VOFF_I 1
.ends lc_protect

.subckt lc_gm INP INN OUT IBIAS PD AVDD VSS
Rout OUT VSS 1meg
Rb IBIAS VSS 1meg
.ends lc_gm

.subckt lc_res_array A B SUB
R1 A B 50
.ends lc_res_array

.subckt lc_bias IOPA IOPB IGMA IGMB PD AVDD VSS
Ra IOPA VSS 1meg
Rb IOPB VSS 1meg
Rc IGMA VSS 1meg
Rd IGMB VSS 1meg
.ends lc_bias
"""


def hand_loop(beta, frequency):
    s = 2j * math.pi * frequency
    return GM * RX * beta / ((1 + s * RX * CX) * (1 + s * R2 * C2) * (1 + s * RG * CIN))


def hand_figures(beta):
    """Crossover (Hz), phase margin (degrees) and loop gain at 100 kHz (dB) of the stand-in's loop."""
    low, high = 1e6, 1e10
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand_loop(beta, middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(hand_loop(beta, low))), 20 * math.log10(abs(hand_loop(beta, 1e5)))


def run_loop(tmp_path, changes=None):
    # KLU stops with "out of memory" on behavioural sources, so the stand-ins run without it
    return run_bench(tmp_path, "loop.sp", MODELS, {".options klu\n": "", **(changes or {})}, "margin_deg")


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run_loop(tmp_path_factory.mktemp("loop"))


@pytest.mark.parametrize("setting", [3, 4, 5])
def test_both_modes_against_hand(loop, setting):
    a, b = FEEDBACK[setting]
    for mode, beta in (("dm", a - b), ("cm", a + b)):
        ugf, margin, low_db = hand_figures(beta)
        assert loop[f"ugf_{mode}_{setting}_mhz"] == pytest.approx(1e-6 * ugf, rel=0.002)
        assert loop[f"pm_{mode}_{setting}"] == pytest.approx(margin, abs=0.05)
        assert loop[f"loop_{mode}_db_{setting}"] == pytest.approx(low_db, abs=0.001)
        phase = math.degrees(cmath.phase(hand_loop(beta, 1e5)))
        assert loop[f"loop_{mode}_deg_{setting}"] == pytest.approx(phase, abs=0.01)


def test_least_of_modes_and_settings(loop):
    # the differential mode has the least margin at setting 3 and the common mode at setting 4, and the loop gain
    # the other way round
    assert loop["pm_dm_3"] < loop["pm_cm_3"] and loop["pm_cm_4"] < loop["pm_dm_4"]
    assert loop["loop_cm_db_3"] < loop["loop_dm_db_3"] and loop["loop_dm_db_4"] < loop["loop_cm_db_4"]
    for setting in (3, 4, 5):
        assert loop[f"loop_db_{setting}"] == min(loop[f"loop_dm_db_{setting}"], loop[f"loop_cm_db_{setting}"])
    margins = [loop[f"pm_{mode}_{setting}"] for mode in ("dm", "cm") for setting in (3, 4, 5)]
    assert loop["margin_deg"] == min(margins) == loop["pm_dm_3"]
    assert loop["loop_db"] == min(loop[f"loop_db_{setting}"] for setting in (3, 4, 5))


@pytest.mark.parametrize("old, new", [("Xopp VOCM inm_opp op iopp PD AVDD VSS lc_opamp",
                                       "Xopp VOCM inm_opp op iopp PD AVDD VSS nokit_opamp"),
                                      ("Vxp inm_opp inmp dc 0 ac 0", "Vxq inm_opp inmp dc 0 ac 0")],
                         ids=["unknown_cell", "probe_missing"])
def test_garbled_bench_fails(tmp_path, old, new):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_loop(tmp_path, {old: new})
