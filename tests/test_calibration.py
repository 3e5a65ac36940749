import math
import re

import pytest

from sim import calibration
from sim.spice import ROOT, SimulationError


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


def test_pump_table_covers_every_band():
    assert len(calibration.PUMP_TABLE) == 16
    assert all(0 <= code <= 15 for code in calibration.PUMP_TABLE)


def rtl_pump_table(path):
    """The logic's table, written band 15 first as a concatenation of 4-bit codes."""
    text = (ROOT / path).read_text()
    body = re.search(r"PUMP_TABLE = \{([^}]*)\}", text).group(1)
    return [int(code) for code in re.findall(r"4'd(\d+)", body)][::-1]


@pytest.mark.parametrize("path", ["rtl/pll_ctrl.sv", "benches/logic_tb.sv"])
def test_logic_pump_table_matches_the_benches(path):
    assert rtl_pump_table(path) == calibration.PUMP_TABLE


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
