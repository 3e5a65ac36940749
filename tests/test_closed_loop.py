import numpy as np
import pytest

from sim import closed_loop, waveform
from sim.decks import FILTER_NODE, REFERENCE_PERIOD
from sim.spice import SimulationError

VDD = 0.7
PERIOD = REFERENCE_PERIOD
FILTER = f"v(xpll.{FILTER_NODE})"


# LOOP FIGURES
@pytest.mark.parametrize("error", [37e-12, -37e-12])
def test_loop_figures_give_the_error_with_its_sign(loop_table, error):
    figures = closed_loop.loop_figures(loop_table(error), 32, VDD, after=0.5 * PERIOD)
    assert figures["initial_error_ps"] == pytest.approx(error * 1e12, abs=0.5)
    assert figures["cycles_min"] == figures["cycles_max"] == 32
    assert figures["wander_ps"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("error", [37e-12, -37e-12])
def test_correction_follows_the_error(loop_table, error):
    table = loop_table(error)
    assert closed_loop.loop_figures(table, 32, VDD, after=0.5 * PERIOD)["correction_ok"] == 1
    table[FILTER] = table[FILTER][::-1]
    assert closed_loop.loop_figures(table, 32, VDD, after=0.5 * PERIOD)["correction_ok"] == 0


def test_correction_window_holds_a_pulse_that_precedes_the_reference():
    reference = np.arange(1, 13) * PERIOD
    feedback = reference - 37e-12
    time = np.arange(0, 13 * PERIOD, 1e-12)
    charge = -np.searchsorted(feedback + 20e-12, time).astype(float)
    assert closed_loop.correction(reference, feedback, time, charge) == (12, 12)


def test_correction_needs_an_error_above_the_threshold(loop_table):
    figures = closed_loop.loop_figures(loop_table(2e-12), 32, VDD, after=0.5 * PERIOD)
    assert figures["correction_cycles"] == 0
    assert figures["correction_ok"] == 0


def test_loop_figures_measure_a_ramp_as_wander(loop_table):
    figures = closed_loop.loop_figures(loop_table(0, wander_step=2e-12), 32, VDD, after=0.5 * PERIOD)
    assert figures["wander_ps"] == pytest.approx(20, abs=0.5)


def test_loop_figures_withhold_wander_when_a_cycle_miscounts(loop_table):
    figures = closed_loop.loop_figures(loop_table(0, extra_cycle=8), 32, VDD, after=0.5 * PERIOD)
    assert "wander_ps" not in figures
    assert figures["cycles_max"] == 33


# LOCKED POWER
def supply_current(table, before, after, step_at):
    """A supply current that steps from before to after at step_at."""
    return np.where(table["time"] < step_at, before, after)


@pytest.mark.parametrize("early, late", [(-4e-3, -2e-3), (-2e-3, -4e-3)])
def test_locked_power_averages_the_last_whole_cycles(loop_table, early, late):
    table = loop_table(0)
    table["i(vdd)"] = supply_current(table, early, late, 9.5 * PERIOD)
    assert closed_loop.locked_power(table, 32, VDD, cycles=4) == pytest.approx(-late * VDD, rel=1e-6)


def test_locked_power_fails_when_a_cycle_miscounts(loop_table):
    table = loop_table(0, extra_cycle=11)
    table["i(vdd)"] = np.full(table["time"].size, -2e-3)
    with pytest.raises(SimulationError):
        closed_loop.locked_power(table, 32, VDD, cycles=4)


def test_locked_power_holds_a_vco_edge_on_a_reference_edge(loop_table):
    table = loop_table(0, vco_offset=0.0, jitter=0.2e-12)
    reference = waveform.crossings(table["time"], table["v(ref)"], VDD / 2)
    vco = waveform.crossings(table["time"], table["v(xpll.op)"], VDD / 2)
    whole_edges = np.diff(np.searchsorted(vco, reference[-4:]))
    assert set(whole_edges) == {31, 33}
    table["i(vdd)"] = np.full(table["time"].size, -2e-3)
    assert closed_loop.locked_power(table, 32, VDD, cycles=4) == pytest.approx(1.4e-3, rel=1e-6)


def test_locked_power_fails_at_the_wrong_ratio(loop_table):
    table = loop_table(0)
    table["i(vdd)"] = np.full(table["time"].size, -2e-3)
    with pytest.raises(SimulationError):
        closed_loop.locked_power(table, 16, VDD, cycles=4)


def test_locked_power_needs_the_supply_current(loop_table):
    with pytest.raises(KeyError):
        closed_loop.locked_power(loop_table(0), 32, VDD, cycles=4)
