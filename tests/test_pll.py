import numpy as np
import pytest

from benches.loop import settling_figures
from sim import pll
from sim.spice import SimulationError

VDD = 0.7
PERIOD = pll.REFERENCE_PERIOD


def square(time, edges, width):
    """A full-swing square wave with 1 ps ramps, high for width after each edge."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 1e-12, 0, 1) * np.clip((edge + width - time) / 1e-12, 0, 1)
    return VDD * np.clip(value, 0, 1)


def loop_table(error, wander_step=0.0, ratio=32, extra_cycle=None):
    """Reference, fb and a VCO at ratio cycles a reference period; fb lags by error plus a ramp."""
    cycles = 14
    time = np.arange(0, cycles * PERIOD, 0.5e-12)
    reference = np.arange(1, cycles) * PERIOD
    feedback = reference + error + wander_step * np.arange(reference.size)
    vco_edges = list(np.arange(0, cycles * PERIOD, PERIOD / ratio) + 1e-12)
    if extra_cycle is not None:
        vco_edges.append(reference[extra_cycle] + PERIOD / (2 * ratio))
        vco_edges.sort()
    vco_edges = np.array(vco_edges)
    return {"time": time, "v(ref)": square(time, reference, PERIOD / 2),
            "v(fb)": square(time, feedback, PERIOD / 2),
            "v(xpll.op)": square(time, vco_edges, PERIOD / (3 * ratio)),
            "v(vctrl)": np.linspace(0.30, 0.31, time.size),
            f"v(xpll.{pll.FILTER_NODE})": np.linspace(0.30, 0.30 + 0.01 * np.sign(error), time.size)}


def test_thermometer_counts_from_the_fastest_band():
    assert pll.thermometer(0) == [0] * 15
    assert pll.thermometer(15) == [1] * 15
    assert pll.thermometer(1) == [0] * 14 + [1]


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        pll.thermometer(16)
    with pytest.raises(ValueError):
        pll.bits(8, 3)


def test_bits_are_most_significant_first():
    assert pll.bits(4, 3) == [1, 0, 0]
    assert pll.bits(1, 3) == [0, 0, 1]


def test_window_count_reads_twice_the_ratio():
    assert pll.window_count(8.0e9) == 64
    assert pll.window_count(6.0e9) == 48


def test_fit_and_control_recover_a_known_curve():
    curve = {"vzero": 0.35, "fzero": 8.2e9, "gain": 3.0e9, "curve": 2.0e9}
    voltage = pll.control_for(curve, 8.0e9)
    offset = voltage - 0.35
    assert 8.2e9 + 3.0e9 * offset + 2.0e9 * offset ** 2 == pytest.approx(8.0e9, rel=1e-9)
    assert voltage < 0.35


def test_control_for_a_falling_curve_fails():
    with pytest.raises(SimulationError):
        pll.control_for({"vzero": 0.35, "fzero": 8.2e9, "gain": -3.0e9, "curve": 0.0}, 8.0e9)


@pytest.mark.parametrize("error", [37e-12, -37e-12])
def test_loop_figures_give_the_error_with_its_sign(error):
    figures = pll.loop_figures(loop_table(error), 32, VDD, after=0.5 * PERIOD)
    assert figures["initial_error_ps"] == pytest.approx(error * 1e12, abs=0.5)
    assert figures["cycles_min"] == figures["cycles_max"] == 32
    assert figures["wander_ps"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("error", [37e-12, -37e-12])
def test_correction_follows_the_error(error):
    table = loop_table(error)
    assert pll.loop_figures(table, 32, VDD, after=0.5 * PERIOD)["correction_ok"] == 1
    table[f"v(xpll.{pll.FILTER_NODE})"] = table[f"v(xpll.{pll.FILTER_NODE})"][::-1]
    assert pll.loop_figures(table, 32, VDD, after=0.5 * PERIOD)["correction_ok"] == 0


def test_correction_window_holds_a_pulse_that_precedes_the_reference():
    reference = np.arange(1, 13) * PERIOD
    feedback = reference - 37e-12
    time = np.arange(0, 13 * PERIOD, 1e-12)
    charge = -np.searchsorted(feedback + 20e-12, time).astype(float)
    assert pll.correction(reference, feedback, time, charge) == (12, 12)


def test_correction_needs_an_error_above_the_threshold():
    figures = pll.loop_figures(loop_table(2e-12), 32, VDD, after=0.5 * PERIOD)
    assert figures["correction_cycles"] == 0
    assert figures["correction_ok"] == 0


def test_loop_figures_measure_a_ramp_as_wander():
    figures = pll.loop_figures(loop_table(0, wander_step=2e-12), 32, VDD, after=0.5 * PERIOD)
    assert figures["wander_ps"] == pytest.approx(20, abs=0.5)


def test_loop_figures_withhold_wander_when_a_cycle_miscounts():
    figures = pll.loop_figures(loop_table(0, extra_cycle=8), 32, VDD, after=0.5 * PERIOD)
    assert "wander_ps" not in figures
    assert figures["cycles_max"] == 33


def test_settling_figures_count_whole_cycles_of_the_phase():
    table = loop_table(-20e-12)
    table["v(phase)"] = table["time"] * 32 / PERIOD
    table[f"v({pll.FILTER_NODE})"] = table["v(vctrl)"]
    figures = settling_figures(table, 32, VDD, after=0.5 * PERIOD)
    assert figures["settle_initial_error_ps"] == pytest.approx(-20, abs=0.5)
    assert figures["settle_wander_ps"] == pytest.approx(0, abs=0.5)


def test_settling_figures_fail_at_the_wrong_ratio():
    table = loop_table(0)
    table["v(phase)"] = table["time"] * 31 / PERIOD
    table[f"v({pll.FILTER_NODE})"] = table["v(vctrl)"]
    with pytest.raises(SimulationError):
        settling_figures(table, 32, VDD, after=0.5 * PERIOD)
