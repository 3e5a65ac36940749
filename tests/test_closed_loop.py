import numpy as np
import pytest

from conftest import RECOVERY, RELEASE, wake_table
from sim import closed_loop, waveform
from sim.decks import FILTER_NODE, REFERENCE_PERIOD
from sim.block_decks import ModelError
from sim.spice import SimulationError
from sim.waveform import WaveformError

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
    figures = closed_loop.loop_figures(loop_table(0, wander_step=2e-12, follow=True), 32, VDD, after=0.5 * PERIOD)
    assert figures["wander_ps"] == pytest.approx(20, abs=0.5)
    assert figures["counts_held"] == 1


def test_loop_figures_put_a_miscounted_cycle_in_the_wander(loop_table):
    # one VCO cycle over the count moves the grid by one VCO period, 125 ps
    figures = closed_loop.loop_figures(loop_table(0, extra_cycle=8), 32, VDD, after=0.5 * PERIOD)
    assert figures["wander_ps"] == pytest.approx(125, abs=0.5)
    assert figures["cycles_max"] == 33
    assert figures["counts_held"] == 0


def test_loop_figures_fail_a_divider_held_at_two_over(loop_table):
    # fb stays 10 ps behind the reference while the VCO runs 34 cycles in each: the grid falls two VCO
    # periods, 250 ps, behind each cycle, 2.5 ns over ten
    figures = closed_loop.loop_figures(loop_table(10e-12, ratio=34, follow=True), 32, VDD, after=0.5 * PERIOD)
    assert figures["final_error_ps"] == pytest.approx(10, abs=0.5)
    assert figures["cycles_min"] == figures["cycles_max"] == 34
    assert figures["counts_held"] == 0
    assert figures["wander_ps"] == pytest.approx(2500, abs=1)


def test_loop_figures_need_fb(loop_table):
    table = loop_table(0)
    del table["v(fb)"]
    with pytest.raises(KeyError):
        closed_loop.loop_figures(table, 32, VDD, after=0.5 * PERIOD)


# COUNT GRID
RATIO = 32
VCO_PERIOD = PERIOD / RATIO


def divided(delays, counts, lead=12e-12):
    """Reference edges, fb edges that lag them by delays, and VCO edges that run counts[k] cycles from fb edge k
    to the next and lead each fb edge by lead."""
    reference = (1 + np.arange(len(delays))) * PERIOD
    feedback = reference + np.asarray(delays)
    marks = np.concatenate([[0.0], np.cumsum(counts)])
    last = int(marks[-1]) + 2 * RATIO
    whole = np.arange(-counts[0], last + 1)
    times = np.concatenate([[feedback[0] - PERIOD], feedback, [feedback[-1] + PERIOD]])
    places = np.concatenate([[-counts[0]], marks, [marks[-1] + counts[-1]]])
    vco = np.interp(whole, places, times) - lead
    return reference, feedback, vco[(vco > 0.1 * PERIOD) & (vco < feedback[-1] + 0.9 * PERIOD)]


def test_grid_errors_of_a_clean_record_are_fb_errors():
    delays = (37 + 1.5 * np.sin(np.arange(11) * np.pi / 2)) * 1e-12
    reference, feedback, vco = divided(delays, np.full(10, RATIO))
    errors = closed_loop.grid_errors(reference, feedback, vco, RATIO)
    # the grid's VCO period is the nominal one, so the errors move with fb's wander by a few hundredths of a ps
    assert errors == pytest.approx(delays, abs=0.05e-12)
    assert waveform.phase_wander(errors) == pytest.approx(3e-12, abs=0.05e-12)


@pytest.mark.parametrize("extra", [2, -2])
def test_grid_errors_of_a_slip_every_cycle(extra):
    # fb 20 ps behind every reference edge, and ratio + extra VCO cycles between fb edges
    reference, feedback, vco = divided(np.full(11, 20e-12), np.full(10, RATIO + extra))
    errors = closed_loop.grid_errors(reference, feedback, vco, RATIO)
    assert errors[0] == pytest.approx(20e-12, abs=0.01e-12)
    assert np.diff(errors) == pytest.approx(np.full(10, -extra * VCO_PERIOD), abs=0.01e-12)
    assert waveform.phase_wander(errors) == pytest.approx(2500e-12, abs=0.1e-12)


def test_grid_errors_of_one_slip_in_either_place():
    counts = np.full(10, RATIO)
    early, late = counts.copy(), counts.copy()
    early[1], late[8] = RATIO + 1, RATIO + 1
    for counted in (early, late):
        errors = closed_loop.grid_errors(*divided(np.full(11, 5e-12), counted), RATIO)
        assert waveform.phase_wander(errors) == pytest.approx(VCO_PERIOD, abs=0.01e-12)


@pytest.mark.parametrize("change", ["nan fb", "empty fb", "unsorted reference", "one reference edge",
                                    "reference past the vco", "zero ratio"])
def test_grid_errors_of_garbled_edges_fail(change):
    reference, feedback, vco = divided(np.full(11, 5e-12), np.full(10, RATIO))
    ratio = RATIO
    if change == "nan fb":
        feedback[3] = np.nan
    elif change == "empty fb":
        feedback = feedback[:0]
    elif change == "unsorted reference":
        reference[[2, 3]] = reference[[3, 2]]
    elif change == "one reference edge":
        reference = reference[:1]
    elif change == "reference past the vco":
        reference = np.append(reference, vco[-1] + PERIOD)
    else:
        ratio = 0
    with pytest.raises(WaveformError):
        closed_loop.grid_errors(reference, feedback, vco, ratio)


# WAKE FROM STANDBY
def test_wake_figures_give_the_first_error_against_the_first_edge_after_the_release():
    found = closed_loop.wake_figures(wake_table(RECOVERY), VDD, RELEASE)
    assert found["first_error"] == pytest.approx(-735e-12, abs=0.5e-12)
    assert found["errors"] == pytest.approx(RECOVERY, abs=0.5e-12)
    assert list(found["edges"]) == list(range(1, RECOVERY.size + 1))


def test_wake_figures_count_the_cycles_until_the_error_stays_within_bound():
    assert closed_loop.wake_figures(wake_table(RECOVERY), VDD, RELEASE)["settle_cycles"] == 6


@pytest.mark.parametrize("errors", [np.append(RECOVERY[:-1], 25e-12),
                                    np.array([-735, -400, -200, -90, -40, -30, -25, -21, 3, 2, 1]) * 1e-12,
                                    30e-12 * (-1.0) ** np.arange(11)],
                         ids=["leaves at the end", "enters in the last edges", "rings"])
def test_wake_figures_of_errors_that_do_not_settle(errors):
    assert closed_loop.wake_figures(wake_table(errors), VDD, RELEASE)["settle_cycles"] is None


def test_detector_loses_a_second_edge_on_the_waiting_input():
    reference = np.array([1.0, 2.0, 3.0]) * PERIOD
    feedback = np.array([0.8, 0.9, 2.1, 3.1]) * PERIOD
    pairs = closed_loop.detector_pairs(reference, feedback)
    assert [index for index, _ in pairs] == [0, 1, 2]
    assert [error / PERIOD for _, error in pairs] == pytest.approx([-0.2, 0.1, 0.1])


@pytest.mark.parametrize("change", ["no fb", "nan ref", "flat fb", "time backwards", "short fb",
                                    "released before the reference"])
def test_wake_figures_of_a_garbled_table_fail(change):
    table = wake_table(RECOVERY)
    release = RELEASE
    if change == "no fb":
        del table["v(fb)"]
    elif change == "nan ref":
        table["v(ref)"][100] = np.nan
    elif change == "flat fb":
        table["v(fb)"] = np.zeros(table["time"].size)
    elif change == "time backwards":
        table["time"][[10, 11]] = table["time"][[11, 10]]
    elif change == "short fb":
        table["v(fb)"] = table["v(fb)"][:-1]
    else:
        release = 0.5 * PERIOD
    with pytest.raises(WaveformError):
        closed_loop.wake_figures(table, VDD, release)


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


# PUMP START
def test_pump_start_sets_the_pump_nodes(tmp_path):
    path = tmp_path / "pump_start.txt"
    path.write_text("v-sweep vctrl xcp.hold xcp.bias_p n.xcp.nref1#di\n0 0.35 0.41234 0.3368 0.1\n")
    assert closed_loop.pump_start(path) == [".ic v(xpll.xcp.hold)=0.41234 v(xpll.xcp.bias_p)=0.3368"]
    assert closed_loop.pump_start(path, prefix="") == [".ic v(xcp.hold)=0.41234 v(xcp.bias_p)=0.3368"]


def test_no_parked_solution_leaves_the_start_alone():
    assert closed_loop.pump_start(None) == []


def test_pump_start_without_pump_nodes_fails(tmp_path):
    path = tmp_path / "pump_start.txt"
    path.write_text("v-sweep vctrl\n0 0.35\n")
    with pytest.raises(ModelError):
        closed_loop.pump_start(path)


# STEP LIMITS
VANISHED = "doAnalyses: TRAN:  Timestep too small; time = 9.5925e-09, timestep = 6.25e-24: trouble with node \"ref\"\n"
FORCED = "doAnalyses: TRAN:  Timestep too small; time = 9.5925e-09, timestep = 1e-18: trouble with node \"ref\"\n"


def fake_simulate(tmp_path, outcomes, runs):
    """ngspice stand-in: each run takes the next log of its name from outcomes, failing where one is given."""
    def simulate(folder, name, text):
        runs.append((name, text.split("tran ")[1].split()[0]))
        log = outcomes[name].pop(0)
        (tmp_path / f"{name}.log").write_text(log or "")
        if log:
            raise SimulationError(f"{name} stopped")
    return simulate


def test_a_vanished_step_runs_again_at_the_next_limit(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(closed_loop, "simulate", fake_simulate(tmp_path, {"settle": [VANISHED, None]}, runs))
    closed_loop.run_at_limits(tmp_path, lambda limit: {"settle": f"tran {limit} 1n"}, ("5p", "4p"))
    assert runs == [("settle", "5p"), ("settle", "4p")]


def test_a_pair_runs_again_together(tmp_path, monkeypatch):
    runs = []
    outcomes = {"loop": [None, None], "loop_step": [VANISHED, None]}
    monkeypatch.setattr(closed_loop, "simulate", fake_simulate(tmp_path, outcomes, runs))
    closed_loop.run_at_limits(tmp_path, lambda limit: {"loop": f"tran {limit} 1n", "loop_step": f"tran {limit} 1n"},
                              ("2.5p", "2p"))
    assert sorted(runs) == [("loop", "2.5p"), ("loop", "2p"), ("loop_step", "2.5p"), ("loop_step", "2p")]


@pytest.mark.parametrize("outcomes", [[FORCED, None], [VANISHED, VANISHED]])
def test_a_forced_or_last_step_fails(tmp_path, monkeypatch, outcomes):
    monkeypatch.setattr(closed_loop, "simulate", fake_simulate(tmp_path, {"settle": outcomes}, []))
    with pytest.raises(SimulationError):
        closed_loop.run_at_limits(tmp_path, lambda limit: {"settle": f"tran {limit} 1n"}, ("5p", "4p"))
