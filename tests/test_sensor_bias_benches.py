import pytest

from benchrun import run_bench

SETTINGS_MA = (1, 2, 3)
SINK_MV = (250, 600, 1800, 3300)


# the sink bench with a stand-in mirror whose error follows V(ISNK)

def sink_models(errors, ratio=10, scales=(1, 1, 1)):
    # ISET is 1.4 V below VDDIO behind 100 ohm, so the bench finds a diode drop near 1.4 V at every setting.
    # The error in percent is interpolated in V(ISNK) between the bench's four points, and scaled per setting
    # by the ISET current, which is the setting to within a part in a million.
    by_volts = ", ".join(f"{mv / 1000:g},{error / 100:g}" for mv, error in zip(SINK_MV, errors))
    by_setting = ", ".join(f"{ma / 10:g}m,{scale:g}" for ma, scale in zip(SETTINGS_MA, scales))
    return f"""
.subckt lc_sensor_sink ISET ISNK SINK_EN DVDD VDDIO VSS
Vdiode VDDIO d 1.4
Rdiode d ISET 100
Bsink ISNK VSS I={ratio}*i(Vdiode)*(1+pwl(v(ISNK), {by_volts})*pwl(i(Vdiode), {by_setting}))
.ends lc_sensor_sink
"""


def run_sink(tmp_path, models, changes=None):
    return run_bench(tmp_path, "sink.sp", models, changes, "sink_error_pct")


@pytest.mark.parametrize("errors, worst", [((-8, -5, -2, 3), -8), ((-3, 2, 5, 8), 8)], ids=["negative", "positive"])
def test_sink_worst_error_keeps_its_sign(tmp_path, errors, worst):
    figures = run_sink(tmp_path, sink_models(errors))
    for ma in SETTINGS_MA:
        for mv, error in zip(SINK_MV, errors):
            assert figures[f"error_{ma}ma_{mv}mv"] == pytest.approx(error, abs=0.01)
    assert figures["sink_error_pct"] == pytest.approx(worst, abs=0.01)


def test_sink_worst_error_across_settings(tmp_path):
    # 2 mA carries the worst error, positive, between two settings of the other sign
    figures = run_sink(tmp_path, sink_models((-8, -5, -2, 3), scales=(0.5, -1.2, 1)))
    assert figures["error_2ma_250mv"] == pytest.approx(9.6, abs=0.01)
    assert figures["error_3ma_250mv"] == pytest.approx(-8, abs=0.01)
    assert figures["sink_error_pct"] == pytest.approx(9.6, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_sink_error_past_limit_is_reported(tmp_path, sign):
    figures = run_sink(tmp_path, sink_models([sign * error for error in (2, 4, 10.5, 6)]))
    assert figures["sink_error_pct"] == pytest.approx(sign * 10.5, abs=0.01)
    assert abs(figures["sink_error_pct"]) > 10


# ngspice prints an exact mirror's error of a few 1e-12 with an upper-case exponent
@pytest.mark.parametrize("ratio, error", [pytest.param(10, 0, id="exact"),
                                          pytest.param(5, -50, id="half")])
def test_sink_mirror_ratio(tmp_path, ratio, error):
    figures = run_sink(tmp_path, sink_models((0, 0, 0, 0), ratio=ratio))
    assert figures["sink_error_pct"] == pytest.approx(error, abs=0.1)


def test_sink_with_missing_port_fails(tmp_path):
    models = sink_models((0, 0, 0, 0)).replace("ISET ISNK SINK_EN DVDD", "ISET ISNK DVDD")
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_sink(tmp_path, models)


def test_sink_without_figure_line_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_sink(tmp_path, sink_models((0, 0, 0, 0)), {'echo "sink_error_pct = $worst"': ""})


# the shifter bench with a stand-in whose output is A delayed, one delay per edge

# a 0.2 ns edge of A passes from its 50 % to its 90 % point in 0.08 ns, and so does Y's copy of it
BAND_NS = 0.08


def shifter_models(rise_ns, fall_ns, high_na=30, low_na=70):
    # A is delayed by two ideal lines, each matched at its far end. The smaller of the two copies rises with
    # the later and falls with the earlier; the larger does the reverse.
    pick = "min" if rise_ns >= fall_ns else "max"
    first, second = max(rise_ns, fall_ns), min(rise_ns, fall_ns)
    return f"""
.subckt lc_level_shifter A Y YB DVDD VDDIO VSS
Bin in VSS V=v(A)/v(DVDD)
Tfirst in VSS first VSS Z0=50 TD={first:g}n
Rfirst first VSS 50
Tsecond in VSS second VSS Z0=50 TD={second:g}n
Rsecond second VSS 50
By Y VSS V=v(VDDIO)*{pick}(v(first), v(second))
Byb YB VSS V=v(VDDIO)-v(Y)
Bstatic VDDIO VSS I={low_na:g}n+({high_na:g}n-{low_na:g}n)*v(A)/v(DVDD)
.ends lc_level_shifter
"""


def run_shifter(tmp_path, models, changes=None):
    return run_bench(tmp_path, "shifter.sp", models, changes, "flipped")


def test_shifter_flips_with_short_delays(tmp_path):
    assert run_shifter(tmp_path, shifter_models(1, 1))["flipped"] == 1


@pytest.mark.parametrize("rise_ns, fall_ns", [(11, 1), (1, 11)], ids=["slow_rise", "slow_fall"])
def test_shifter_slow_edge_does_not_flip(tmp_path, rise_ns, fall_ns):
    assert run_shifter(tmp_path, shifter_models(rise_ns, fall_ns))["flipped"] == 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("to_band_ns, flipped", [(9.95, 1), (10.05, 0)], ids=["under", "over"])
def test_shifter_flip_limit(tmp_path, edge, to_band_ns, flipped):
    slow = to_band_ns - BAND_NS
    delays = (slow, 1) if edge == "rise" else (1, slow)
    assert run_shifter(tmp_path, shifter_models(*delays))["flipped"] == flipped


@pytest.mark.parametrize("high_na, low_na", [(30, 70), (70, 30)], ids=["low_larger", "high_larger"])
def test_shifter_static_takes_the_larger_state(tmp_path, high_na, low_na):
    figures = run_shifter(tmp_path, shifter_models(1, 1, high_na, low_na))
    assert figures["static_high_na"] == pytest.approx(high_na, rel=0.01)
    assert figures["static_low_na"] == pytest.approx(low_na, rel=0.01)
    assert figures["static_na"] == pytest.approx(max(high_na, low_na), rel=0.01)


def test_shifter_with_unknown_element_fails(tmp_path):
    models = shifter_models(1, 1).replace("Byb YB VSS", "Qyb YB VSS")
    with pytest.raises(pytest.fail.Exception, match="did not run"):
        run_shifter(tmp_path, models)
