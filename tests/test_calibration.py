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
