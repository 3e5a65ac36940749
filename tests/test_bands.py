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
    # 80 uA is code 5
    gain = pump_target() / 80e-6
    table, worst = fit_pump_table([(2, gain)])

    assert table[2] == 5
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert table == [5] * 16


@pytest.mark.parametrize("order", [1, -1])
def test_spread_gains_take_the_middle_code(order):
    # 64 and 100 uA would each be exact; 80 uA is 25% off one, 72 uA 28% off the other
    target = pump_target()
    points = [(7, target / 64e-6), (7, target / 100e-6)][::order]
    table, worst = fit_pump_table(points)

    assert table[7] == 5
    assert worst == pytest.approx(25.0)


def test_unused_bands_take_the_nearest_code():
    target = pump_target()
    table, _ = fit_pump_table([(3, target / 40e-6), (9, target / 160e-6)])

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


def test_model_points_take_kvco_over_n():
    assert bands.model_points(MODEL_LOG) == [(9, pytest.approx(3.705e9 / 24)), (4, pytest.approx(4.491e9 / 32))]


@pytest.mark.parametrize("log", ["f_0_mid_ghz = 10.2\n", "loop N = 24 band 9: Kvco 3.7 GHz/V\n",
                                 "loop N = 24 band 9: vctrl 0.34 V, Kvco -3.7 GHz/V, Icp 51 uA\n"],
                         ids=["none", "garbled", "falling"])
def test_model_points_refuse_bad_logs(log):
    with pytest.raises(bands.BandError):
        bands.model_points(log)
