import numpy as np
import pytest

from benches.tuning import band_lists
from sim import bands
from sim.bands import (BandError, figures_at, fit_pump_table, kvco_at, nearest_band, pump_points,
                       pump_target)

CONTROLS = (0.15, 0.35, 0.55)


def geometric_bands(fastest_mid=10.0, step=1.06, lower_slope=2.0, upper_slope=3.0):
    """Sixteen bands a fixed ratio apart, with different slopes below and above mid-window in GHz/V."""
    mid = fastest_mid / step ** np.arange(16)
    low = mid - lower_slope * (CONTROLS[1] - CONTROLS[0])
    high = mid + upper_slope * (CONTROLS[2] - CONTROLS[1])
    return low, mid, high


# BANDS

def test_nearest_band_by_ratio():
    low, mid, high = geometric_bands()
    assert nearest_band(mid[4], mid) == 4
    assert nearest_band(mid[4] * 1.02, mid) == 4
    assert nearest_band(mid[4] / 1.04, mid) == 5


def test_kvco_takes_the_half_that_holds_the_frequency():
    low, mid, high = geometric_bands()
    assert kvco_at(mid[4] - 0.1, 4, CONTROLS, low, mid, high) == pytest.approx(2.0)
    assert kvco_at(mid[4] + 0.1, 4, CONTROLS, low, mid, high) == pytest.approx(3.0)


def test_figures_at_eight_gigahertz():
    low, mid, high = geometric_bands(fastest_mid=8.0 * 1.06 ** 4)
    results = figures_at(8.0, CONTROLS, low, mid, high)

    assert results["band_8g"] == 4
    assert results["band_step_8g_pct"] == pytest.approx(6.0)
    assert results["kvco_8g_ghz_per_v"] in (pytest.approx(2.0), pytest.approx(3.0))


@pytest.mark.parametrize("case", ["short", "ragged", "nan", "controls"])
def test_garbled_bands_fail(case):
    low, mid, high = geometric_bands()
    controls = CONTROLS
    if case == "short":
        low, mid, high = low[:1], mid[:1], high[:1]
    elif case == "ragged":
        high = high[:-1]
    elif case == "nan":
        mid = mid.copy()
        mid[3] = np.nan
    else:
        controls = (0.55, 0.35, 0.15)
    with pytest.raises(BandError):
        figures_at(8.0, controls, low, mid, high)


# PUMP TABLE

def test_exact_gain_takes_its_code():
    # 80 uA is code 12
    gain = pump_target() / 80e-6
    table, worst = fit_pump_table([(2, gain)])

    assert table[2] == 12
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert table == [12] * 16


@pytest.mark.parametrize("order", [1, -1])
def test_spread_gains_take_the_middle_code(order):
    # 64 and 100 uA would each be exact; 76 uA is 24% off the second, 72 uA 28% and 80 uA 25% off one
    target = pump_target()
    points = [(7, target / 64e-6), (7, target / 100e-6)][::order]
    table, worst = fit_pump_table(points)

    assert table[7] == 11
    assert worst == pytest.approx(24.0)


def test_unused_bands_take_the_nearest_code():
    target = pump_target()
    table, _ = fit_pump_table([(3, target / 32e-6), (9, target / 152e-6)])

    assert table[3] == 0 and table[9] == 15
    assert table[0] == 0 and table[5] == 0 and table[7] == 15 and table[15] == 15


def test_no_points_fail():
    with pytest.raises(BandError):
        fit_pump_table([])


def test_pump_points_use_the_band_and_ratio():
    low, mid, high = geometric_bands(fastest_mid=8.0 * 1.06 ** 4)
    points = pump_points({"tt": (CONTROLS, low, mid, high)}, ratios=[32])

    assert points == [(4, pytest.approx(3.0e9 / 32))] or points == [(4, pytest.approx(2.0e9 / 32))]


def test_pump_points_reject_a_falling_band():
    low, mid, high = geometric_bands(fastest_mid=8.0 * 1.06 ** 4)
    with pytest.raises(BandError):
        pump_points({"tt": (CONTROLS, high, mid, low)}, ratios=[32])


# TUNING DECK OUTPUT

def printed_bands():
    printed = {}
    for band in range(16):
        for index, point in enumerate(("low", "mid", "high")):
            printed[f"f_{band}_{point}_ghz"] = 10.0 - band * 0.3 + index * 0.5
    return printed


def test_band_lists_in_order():
    low, mid, high = band_lists(printed_bands())
    assert low[0] == 10.0 and mid[0] == 10.5 and high[15] == pytest.approx(6.5)


def test_failed_measure_fails_the_bench():
    printed = printed_bands()
    printed["measure_failed_0_low"] = 1.0
    with pytest.raises(ValueError):
        band_lists(printed)


def test_missing_figure_fails_the_bench():
    printed = printed_bands()
    del printed["f_15_high_ghz"]
    with pytest.raises(KeyError):
        band_lists(printed)


# MODEL BENCH POINTS
MODEL_LOG = """f_0_mid_ghz = 10.2
loop N = 24 band 9: vctrl 0.3409 V, Kvco 3.705 GHz/V, Icp 51.1 uA, fc 12.34 MHz, margin 63.8 deg
loop N = 32 band 4: vctrl 0.3098 V, Kvco 4.491 GHz/V, Icp 67.9 uA, fc 14.80 MHz, margin 62.0 deg
"""


def test_model_loops_read_icp_and_fc():
    assert bands.model_loops(MODEL_LOG) == [(24, 9, pytest.approx(51.1e-6), pytest.approx(12.34e6)),
                                            (32, 4, pytest.approx(67.9e-6), pytest.approx(14.80e6))]


@pytest.mark.parametrize("log", ["f_0_mid_ghz = 10.2\n", "loop N = 24 band 9: Kvco 3.7 GHz/V\n",
                                 "loop N = 24 band 9: vctrl 0.34 V, Kvco 3.7 GHz/V, Icp -51.1 uA, fc 12.34 MHz, "
                                 "margin 63.8 deg\n"],
                         ids=["none", "garbled", "negative"])
def test_model_loops_refuse_bad_logs(log):
    with pytest.raises(bands.BandError):
        bands.model_loops(log)


# TABLE FROM MODEL BENCH LOOPS

def bench_log(loops, base=32.0, step=8.0):
    """A model bench log with codes 0 and 15 at mid-window and loop lines of (ratio, band, Icp uA, fc MHz)."""
    lines = [f"icp{code}_{side}_mid_ua = {base + step * code}" for code in (0, 15) for side in ("up", "down")]
    for ratio, band, current, unity in loops:
        lines.append(f"loop N = {ratio} band {band}: vctrl 0.3400 V, Kvco 4.000 GHz/V, Icp {current:.1f} uA, "
                     f"fc {unity:.2f} MHz, margin 62.0 deg")
    return "\n".join(lines) + "\n"


def test_model_pump_takes_the_mean_of_up_and_down():
    log = bench_log([]).replace("icp15_down_mid_ua = 152.0", "icp15_down_mid_ua = 148.0")
    base, step = bands.model_pump(log)

    assert base == pytest.approx(32e-6)
    assert step == pytest.approx((150e-6 - 32e-6) / 15)


@pytest.mark.parametrize("case", ["missing", "falling"])
def test_model_pump_refuses_bad_currents(case):
    log = bench_log([])
    if case == "missing":
        log = log.replace("icp15_up_mid_ua", "icp14_up_mid_ua")
    else:
        log = log.replace("icp15_up_mid_ua = 152.0", "icp15_up_mid_ua = 20.0").replace(
            "icp15_down_mid_ua = 152.0", "icp15_down_mid_ua = 20.0")
    with pytest.raises(BandError):
        bands.model_pump(log)


def test_scaled_loops_find_the_run_code(monkeypatch):
    monkeypatch.setattr(bands, "UNITY_POWER", 1.0)
    # 49.5 uA is nearest code 2, 48 uA
    (band, unity), = bands.scaled_loops(bench_log([(28, 6, 49.5, 12.0)]))

    assert band == 6
    assert unity[2] == pytest.approx(12e6)
    assert unity[0] == pytest.approx(12e6 * 32 / 48)
    assert unity[5] == pytest.approx(12e6 * 72 / 48)


@pytest.mark.parametrize("order", [1, -1])
def test_bandwidth_table_centres_the_worst_loops(monkeypatch, order):
    monkeypatch.setattr(bands, "UNITY_POWER", 1.0)
    # At code 0, 5 and 7 MHz: code 2 gives 7.5 and 10.5 MHz (margins 1.25 and 1.33), code 3 gives 8.75 and
    # 12.25 MHz (1.46 and 1.14), so code 2 is best; band 9 sits at 13 MHz on code 0 in a second log
    slow = bench_log([(24, 3, 32.0, 5.0), (32, 3, 32.0, 7.0)][::order])
    fast = bench_log([(24, 9, 32.0, 13.0)], base=40.0)
    table, lowest, highest = bands.fit_bandwidth_table([slow, fast][::order])

    assert table[3] == 2 and table[9] == 0
    assert table[0] == 2 and table[6] == 2 and table[7] == 0 and table[15] == 0
    assert lowest == pytest.approx(7.5e6)
    assert highest == pytest.approx(13e6)
