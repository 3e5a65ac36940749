import math

import pytest

from sim import calibration
from sim.spice import SimulationError


def test_window_count_reads_twice_the_ratio():
    assert calibration.window_count(8.0e9) == 64
    assert calibration.window_count(6.0e9) == 48


def test_fit_and_control_recover_a_known_curve():
    curve = {"vzero": 0.35, "fzero": 8.2e9, "gain": 3.0e9, "curve": 2.0e9}
    voltage = calibration.control_for(curve, 8.0e9)
    offset = voltage - 0.35
    assert 8.2e9 + 3.0e9 * offset + 2.0e9 * offset ** 2 == pytest.approx(8.0e9, rel=1e-9)
    assert voltage < 0.35


def test_control_for_a_falling_curve_fails():
    with pytest.raises(SimulationError):
        calibration.control_for({"vzero": 0.35, "fzero": 8.2e9, "gain": -3.0e9, "curve": 0.0}, 8.0e9)


# REACH CHECK AND GAIN CLASS
def test_reach_target_is_the_output_count():
    assert calibration.reach_target(4) == 256
    assert calibration.window_count(8.0e9, cycles=calibration.REACH_WINDOW) == 256
    assert calibration.reach_target(0) == calibration.window_count(6.0e9, cycles=calibration.REACH_WINDOW)


@pytest.mark.parametrize("difference, m, expected", [(2, 4, 0), (22, 4, 0), (23, 4, 1), (49, 4, 6), (50, 4, 7),
                                                     (17, 0, 0), (18, 0, 1), (38, 0, 7), (37, 0, 6)])
def test_gain_class_scales_with_the_ratio(difference, m, expected):
    assert calibration.gain_class(difference, m) == expected


@pytest.mark.parametrize("difference", [1, 0, -3])
def test_no_gain_raises_cal_fail(difference):
    with pytest.raises(calibration.CalibrationFail):
        calibration.gain_class(difference, 4)


def test_pump_table_falls_with_the_gain():
    assert len(calibration.PUMP_TABLE) == 16
    for row in calibration.PUMP_TABLE:
        assert len(row) == len(calibration.GAIN_THRESHOLDS) + 1
        assert all(0 <= code <= 15 for code in row)
        assert list(row) == sorted(row, reverse=True) and row[0] > row[-1]


def presets_of(bands):
    """A preset run that gives each band's (low, mid, high) frequency in GHz."""
    def run(folder, codes, preset):
        return {"vco_hz": bands[codes.band][preset - 1] * 1e9, "vctrl": 0.2 * preset}
    return run


def test_reach_check_keeps_a_band_that_reaches(monkeypatch):
    monkeypatch.setattr(calibration, "preset_run", presets_of({4: (7.6, 8.0, 8.4)}))
    codes, low, high = calibration.reach_check(None, calibration.Codes(band=4))
    assert (codes.band, low, high) == (4, 243, 268)


@pytest.mark.parametrize("band, expected", [(4, 5), (6, 5)])
def test_reach_check_steps_towards_the_target(monkeypatch, band, expected):
    bands = {4: (8.1, 8.5, 8.9), 5: (7.7, 8.0, 8.3), 6: (7.2, 7.5, 7.9)}
    monkeypatch.setattr(calibration, "preset_run", presets_of(bands))
    codes, _, _ = calibration.reach_check(None, calibration.Codes(band=band))
    assert codes.band == expected


def test_reach_check_steps_once(monkeypatch):
    monkeypatch.setattr(calibration, "preset_run", presets_of({4: (8.5, 8.9, 9.3), 5: (8.1, 8.5, 8.9)}))
    with pytest.raises(calibration.CalibrationFail):
        calibration.reach_check(None, calibration.Codes(band=4))


# DIVIDER LOCK
@pytest.mark.parametrize("divider_hz", [4.0e9, 4.0e9 * (1 + 0.9e-3), 4.0e9 * (1 - 0.9e-3)])
def test_divider_at_half_the_vco_is_locked(divider_hz):
    assert calibration.divider_locked({"vco_hz": 8.0e9, "divider_hz": divider_hz})


@pytest.mark.parametrize("divider_hz", [4.0e9 * 1.002, 4.0e9 * 0.998, 8.0e9, 2.0e9])
def test_divider_off_half_the_vco_is_not_locked(divider_hz):
    assert not calibration.divider_locked({"vco_hz": 8.0e9, "divider_hz": divider_hz})


def test_divider_lock_needs_the_divider_count():
    with pytest.raises(KeyError):
        calibration.divider_locked({"vco_hz": 8.0e9})


# INJECTED DIVIDER
def pulling_divider(folder, name, *_args, **_kwargs):
    """A VCO at 8 GHz and a divider at half of it whose phase pulls in by 1.5 cycles with a 0.9 ns time
    constant: 0.14% off half the VCO from 4 ns and 0.07% from 5 ns."""
    time = [index * 1e-12 for index in range(7001)]
    vco = [0.35 + 0.3 * math.sin(2 * math.pi * 8.0e9 * t) for t in time]
    lag = [1.5 * math.exp(-t / 0.9e-9) for t in time]
    divider = [0.35 + 0.3 * math.sin(2 * math.pi * (4.0e9 * t + phase)) for t, phase in zip(time, lag)]
    rows = [f"{t:.6e} {v:.6f} 0.3 {d:.6f}" for t, v, d in zip(time, vco, divider)]
    (folder / f"{name}.txt").write_text(" time v(xpll.op) v(vctrl) v(xpll.i)\n" + "\n".join(rows) + "\n")


def test_injected_divider_is_judged_after_its_pull_in(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "simulate", lambda folder, name, *_: pulling_divider(tmp_path, name))
    monkeypatch.setattr(calibration, "supply", lambda: 0.7)
    codes = calibration.Codes(band=4, trim=1)
    injected = calibration.counting_run(tmp_path, codes, 2, 0.34, True, True, "held")
    free = calibration.counting_run(tmp_path, codes, 2, 0.34, False, True, "free")
    assert calibration.divider_locked(injected)
    assert not calibration.divider_locked(free)


def test_count_differences_read_each_count_either_way():
    assert list(calibration.count_differences(236.8, 275.2)) == [38, 39, 40]
    assert list(calibration.count_differences(250.0, 260.0)) == [10]


def test_true_count_keeps_the_fraction():
    assert calibration.true_count(7.4e9, cycles=calibration.REACH_WINDOW) == pytest.approx(236.8)
    assert calibration.window_count(7.4e9, cycles=calibration.REACH_WINDOW) == 236
