import dataclasses
import math
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from benches import logic, model
from sim import (block_decks, calibration, closed_loop, decks, detector, divider, loop_analysis, noise_budget,
                 oscillator, pump)
from sim.loop_analysis import Loop, LoopError
from sim.noise_budget import NoiseError
from sim.spice import SimulationError

CASES = Path(__file__).parent / "cases"

# Type-II loop without C2: |G| = Icp Kvco sqrt(1 + (w R C1)^2) / (w^2 C1 N), margin atan(w R C1)
R, C1, RATIO, PUMP = 10e3, 10e-12, 32, 100e-6


def type_two(unity_hz, **extra):
    omega = 2 * math.pi * unity_hz
    kvco = omega ** 2 * C1 * RATIO / (PUMP * math.sqrt(1 + (omega * R * C1) ** 2))
    return Loop(pump_a=PUMP, kvco_hz_per_v=kvco, ratio=RATIO, r_ohm=R, c1_f=C1, c2_f=0.0, **extra)


# LOOP ANALYSIS
def test_type_two_loop_by_hand():
    unity, margin = loop_analysis.crossover(type_two(10e6))
    assert unity == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi)), rel=0.01)


def test_delay_takes_its_phase_at_crossover():
    unity, margin = loop_analysis.crossover(type_two(10e6, delay_s=2e-9))
    assert unity == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi)) - 360 * 10e6 * 2e-9, rel=0.01)


def test_capacitor_and_divider_pole_cost_margin():
    plain = loop_analysis.crossover(type_two(10e6))[1]
    loaded = loop_analysis.crossover(type_two(10e6, divider_pole_hz=100e6))[1]
    assert plain - loaded == pytest.approx(math.degrees(math.atan(0.1)), rel=0.05)


def test_gain_scales_unity_frequency():
    low = loop_analysis.crossover(type_two(5e6))[0]
    high = loop_analysis.crossover(type_two(20e6))[0]
    assert (low, high) == (pytest.approx(5e6, rel=0.01), pytest.approx(20e6, rel=0.01))


def test_pump_of_the_wrong_sign_loses_180_degrees():
    right = loop_analysis.crossover(type_two(10e6))
    wrong = loop_analysis.crossover(dataclasses.replace(type_two(10e6), pump_a=-PUMP))
    assert wrong[0] == pytest.approx(right[0], rel=1e-6)
    assert wrong[1] == pytest.approx(math.degrees(math.atan(2 * math.pi)) - 180, rel=0.01)


def test_reversed_down_current_gives_a_negative_margin():
    # Up 100 uA into vctrl; down reversed, 120 uA into vctrl too, at every code and control voltage
    currents = {(3, index): (100e-6, -120e-6) for index in range(3)}
    current = model.fitted_pump(currents, [0.15, 0.35, 0.55, 0.34])(3, 0.34)
    assert current == pytest.approx(-10e-6)
    loop = Loop(pump_a=current, kvco_hz_per_v=5e9, ratio=32, r_ohm=10e3, c1_f=10e-12, c2_f=0.17e-12,
                delay_s=2e-9, divider_pole_hz=300e6)
    unity, margin = loop_analysis.crossover(loop)
    right = loop_analysis.crossover(dataclasses.replace(loop, pump_a=-current))
    assert margin < 0
    assert margin == pytest.approx(right[1] - 180, abs=0.01)
    assert unity == pytest.approx(right[0], rel=1e-6)


def test_fitted_pump_is_the_window_quadratic():
    # Mean current 50 + 100 (v - 0.35)^2 uA
    voltages = [0.15, 0.35, 0.55, 0.34]
    currents = {(1, index): (mean + 2e-6, mean - 2e-6)
                for index, mean in enumerate(50e-6 + 100e-6 * (np.array(voltages[:3]) - 0.35) ** 2)}
    assert model.fitted_pump(currents, voltages)(1, 0.45) == pytest.approx(51e-6)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_up_down_worst_in_either_order(order):
    seeds = {1: {"currents": {(3, 0): (50e-6, 49e-6), (3, 1): (50e-6, 55e-6)}},
             2: {"currents": {(3, 0): (60e-6, 40e-6), (3, 1): (50e-6, 50e-6)}}}
    value, place = model.up_down_worst({seed: seeds[seed] for seed in order}, [0.15, 0.35, 0.55])
    assert value == pytest.approx(0.4)
    assert place == (2, 3, 0.15)


def test_up_down_worst_keeps_the_sign():
    seeds = {1: {"currents": {(3, 0): (40e-6, 60e-6)}}, 2: {"currents": {(3, 0): (51e-6, 50e-6)}}}
    assert model.up_down_worst(seeds, [0.15])[0] == pytest.approx(-0.4)


def test_no_seed_currents_fail():
    with pytest.raises(block_decks.ModelError):
        model.up_down_worst({}, [0.15])


@pytest.mark.parametrize("rows", [
    [("a", 8e6, 70.0), ("b", 12e6, 60.0), ("c", 10e6, 65.0)],
    [("c", 10e6, 65.0), ("b", 12e6, 60.0), ("a", 8e6, 70.0)],
])
def test_worst_picked_in_either_order(rows):
    worst = loop_analysis.worst_case(rows)
    assert worst["lowest"][0] == "a"
    assert worst["highest"][0] == "b"
    assert worst["margin"][0] == "b"


@pytest.mark.parametrize("change", [{"pump_a": 0.0}, {"pump_a": float("inf")}, {"kvco_hz_per_v": float("nan")},
                                    {"ratio": 0}, {"c2_f": -1e-15}, {"r_ohm": "10k"}, {"divider_pole_hz": 0.0}])
def test_garbled_loop_fails(change):
    values = dict(pump_a=PUMP, kvco_hz_per_v=4e9, ratio=RATIO, r_ohm=R, c1_f=C1, c2_f=0.17e-12)
    values.update(change)
    with pytest.raises(LoopError):
        Loop(**values)


def test_no_crossover_fails():
    with pytest.raises(LoopError):
        loop_analysis.crossover(Loop(pump_a=1e-12, kvco_hz_per_v=1.0, ratio=RATIO, r_ohm=R, c1_f=C1, c2_f=0.0))


@pytest.mark.parametrize("rows", [[], [("a", float("nan"), 60.0)]])
def test_worst_of_nothing_fails(rows):
    with pytest.raises(LoopError):
        loop_analysis.worst_case(rows)


# INTEGRATION AND JITTER
GRID = np.logspace(3, 9, 61)


def test_integral_of_power_laws():
    assert noise_budget.integrate(GRID, np.full(GRID.size, 1e-12)) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-9)
    assert noise_budget.integrate(GRID, 1e-2 / GRID ** 2) == pytest.approx(1e-2 * (1e-4 - 1e-8), rel=1e-9)
    assert noise_budget.integrate(GRID, 1e-6 / GRID) == pytest.approx(1e-6 * math.log(1e4), rel=1e-9)


def test_band_between_grid_points():
    coarse = np.array([1e3, 3e5, 2e9])
    assert noise_budget.integrate(coarse, 1.0 / coarse ** 2) == pytest.approx(1e-4 - 1e-8, rel=1e-9)


def test_flat_phase_noise_to_jitter():
    # L = -100 dBc/Hz, S_phi = 2e-10 rad^2/Hz over 1e4 to 1e8: 0.1414 rad at 8 GHz is 2.813 ps
    density = noise_budget.phase_psd_from_dbc(np.full(GRID.size, -100.0))
    jitter = noise_budget.jitter_seconds(GRID, density, 8e9)
    assert jitter == pytest.approx(math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * 8e9), rel=1e-6)
    assert jitter * 1e12 == pytest.approx(2.813, abs=0.001)


@pytest.mark.parametrize("frequency, density", [
    (GRID[::-1], np.ones(GRID.size)),
    (GRID, -np.ones(GRID.size)),
    (GRID, np.full(GRID.size, np.nan)),
    (GRID[:10], np.ones(10)),
    (GRID, np.ones(5)),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        noise_budget.jitter_seconds(frequency, density, 8e9)


# IMPULSE SENSITIVITY
def test_kick_shifts_and_phases():
    period = 125e-12
    edges = 1e-9 + np.arange(200) * period
    kicks = 1.5e-9 + np.arange(5) * 7 * period + np.array([0.1, 0.3, 0.5, 0.7, 0.9]) * period
    shifts = np.array([0.2, -0.1, 0.3, 0.0, -0.25]) * 1e-12
    moved = edges + np.array([shifts[kicks < edge].sum() for edge in edges])
    phases, found, fitted = noise_budget.kick_response(moved, kicks, settle_cycles=2)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-17)
    # A kick lands earlier in a cycle whose edges the kicks before it have delayed
    before = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    assert phases == pytest.approx(np.array([0.1, 0.3, 0.5, 0.7, 0.9]) - before / period, abs=1e-6)


def test_kicks_too_close_fail():
    edges = np.arange(100) * 1e-10
    with pytest.raises(NoiseError):
        noise_budget.kick_response(edges, np.array([1e-9, 1.2e-9]))


def test_phase_gap_wraps_around_the_cycle():
    assert noise_budget.phase_gap([0.1, 0.3, 0.9]) == pytest.approx(0.6)
    assert noise_budget.phase_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    assert noise_budget.phase_gap(np.arange(20) / 20) == pytest.approx(0.05)


def test_fourier_fit_refuses_bunched_phases():
    spread = (np.arange(32) * 0.381966) % 1
    values = np.sin(2 * np.pi * spread)
    coefficients = noise_budget.fourier_fit(spread, values)
    assert coefficients[2] == pytest.approx(1.0, abs=1e-9)
    bunched = np.concatenate([0.29 + np.arange(11) * 0.002, 0.62 + np.arange(10) * 0.002,
                              0.95 + np.arange(11) * 0.002])
    with pytest.raises(NoiseError, match="gap"):
        noise_budget.fourier_fit(bunched, np.sin(2 * np.pi * bunched))


def test_oscillator_noise_of_constant_sensitivity():
    # h = 1e3 s/C on S = 1e-22 A^2/Hz: S_phi = f0^2 h^2 S / f^2 a node
    density = noise_budget.oscillator_noise(np.array([1e6]), 8e9, np.full(8, 1e3), np.full(8, 1e-22), [], nodes=6)
    assert density[0] == pytest.approx(6 * 64e18 * 1e6 * 1e-22 / 1e12, rel=1e-9)


def test_flicker_of_an_odd_sensitivity_cancels():
    phases = np.arange(16) / 16
    density = noise_budget.oscillator_noise(np.array([1e4]), 8e9, np.sin(2 * np.pi * phases), np.zeros(16),
                                            [np.full(16, 1e-15)])
    assert density[0] == pytest.approx(0.0, abs=1e-30)


def test_white_and_flicker_split():
    frequency = np.logspace(4, 9, 26)
    white, flicker = oscillator.white_and_flicker(frequency, 2e-22 + 3e-16 / frequency)
    assert (white, flicker) == (pytest.approx(2e-22, rel=1e-6), pytest.approx(3e-16, rel=1e-6))


def test_loop_shapes_input_and_vco():
    loop = type_two(10e6)
    frequency = np.array([1e3, 1e9])
    shaped = noise_budget.output_phase_noise(loop, frequency, {"in": ("input", 1.0), "vco": ("vco", 1.0)})
    assert shaped["in"][0] == pytest.approx(RATIO ** 2, rel=1e-3)
    assert shaped["vco"][1] == pytest.approx(1.0, rel=1e-3)
    assert shaped["vco"][0] < 1e-6
    with pytest.raises(NoiseError):
        noise_budget.output_phase_noise(loop, frequency, {"x": ("unknown", 1.0)})


# DIVIDER CHIRP
def synthetic_divider(centre, low, high, free, step=0.25e-12):
    """Output edges of a divider that runs at half the input between low and high, else at free."""
    time = np.arange(0, divider.CHIRP_SETTLE + divider.CHIRP_SWEEP, step)
    input_hz = divider.chirp_frequency(time, centre)
    locked = (input_hz >= low) & (input_hz <= high)
    rate = np.where(locked, input_hz / 2, free)
    phase = np.concatenate(([0.0], np.cumsum(rate[:-1] * step)))
    whole = np.flatnonzero(np.floor(phase[1:]) > np.floor(phase[:-1]))
    return time[whole + 1]


def test_locking_edges_of_a_known_divider():
    edges = synthetic_divider(8e9, 6.4e9, 8.05e9, free=3.6e9)
    found = divider.locking_edges(edges, 8e9)
    assert found["lock_high_hz"] == pytest.approx(8.05e9, rel=0.005)
    assert found["lock_low_hz"] == pytest.approx(6.4e9, rel=0.005)
    assert found["half_range"] == pytest.approx(0.825 / 7.225, rel=0.03)


def test_range_past_the_chirp_fails():
    with pytest.raises(divider.DividerError):
        divider.locking_edges(synthetic_divider(8e9, 5.0e9, 8.05e9, free=3.0e9), 8e9)


def test_divider_never_locked_fails():
    with pytest.raises(divider.DividerError):
        divider.locking_edges(synthetic_divider(8e9, 11.0e9, 11.5e9, free=2.7e9), 8e9)


# BANDS, FILTER AND MODEL RESULTS
def test_bracketing_bands():
    middle = [10e9, 9e9, 8.2e9, 7.6e9, 7e9]
    assert oscillator.bracketing_bands(middle, 8e9) == [2, 3]
    assert oscillator.bracketing_bands(middle, 11e9) == [0]
    assert oscillator.bracketing_bands(middle, 6e9) == [4]
    with pytest.raises(block_decks.ModelError):
        oscillator.bracketing_bands([7e9, 8e9], 7.5e9)


def test_filter_values_with_spread():
    netlist = (CASES / "model_lpf.sp").read_text()
    values = block_decks.filter_values(netlist, {"rspread": 1.2, "cspread": 0.8})
    assert values == {"r": pytest.approx(12e3), "c1": pytest.approx(8e-12), "c2": pytest.approx(0.136e-12)}


def test_garbled_filter_fails():
    netlist = (CASES / "model_lpf.sp").read_text().replace("{10p*cspread}", "10p")
    with pytest.raises(block_decks.ModelError):
        block_decks.filter_values(netlist, {"rspread": 1.0, "cspread": 1.0})


@pytest.mark.parametrize("order", [(24, 32), (32, 24)])
def test_worst_times_in_either_order(order):
    runs = {24: (0, {"cold_start_us": 1.6, "relock_ns": 40.0}), 32: (0, {"cold_start_us": 1.5, "relock_ns": 90.0})}
    worst = model.worst_times({ratio: runs[ratio] for ratio in order})
    assert worst == {"cold_start_us": (1.6, (24, 0)), "relock_ns": (90.0, (32, 0))}


def test_failed_ratio_gives_a_time_past_the_limits():
    wait_us = model.LOCK_WAIT_CYCLES * decks.REFERENCE_PERIOD * 1e6
    runs = {24: (1, {"cold_start_us": 1.6, "cold_start_watch_us": 2.0, "relock_ns": 40.0, "relock_watch_ns": 1250.0}),
            32: (0, {"cold_start_us": 1.5, "cold_start_watch_us": 2.7, "relock_ns": 90.0, "relock_watch_ns": 1300.0})}
    worst = model.worst_times(runs)
    assert worst == {"cold_start_us": (pytest.approx(2.0 + wait_us), (24, 0)),
                     "relock_ns": (pytest.approx(1250.0 + wait_us * 1e3), (24, 0))}


@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_relock_is_the_worst_restart_in_either_order(order):
    runs = {24: (0, {"cold_start_us": 1.6, "relock_ns": 46.0}), 32: (0, {"cold_start_us": 1.5, "relock_ns": 46.0})}
    restarts = {(32, 1): (0, {"cold_start_us": 2.9, "relock_ns": 58.0}),
                (24, 5): (0, {"cold_start_us": 2.8, "relock_ns": 150.0})}
    keys = sorted(restarts, key=lambda key: order.index(key[1]))
    worst = model.worst_times(runs, {key: restarts[key] for key in keys})
    assert worst == {"cold_start_us": (1.6, (24, 0)), "relock_ns": (150.0, (24, 5))}


def test_failed_restart_gives_a_relock_past_the_limit():
    wait_ns = model.LOCK_WAIT_CYCLES * decks.REFERENCE_PERIOD * 1e9
    runs = {24: (0, {"cold_start_us": 1.6, "relock_ns": 46.0})}
    restarts = {(24, 3): (1, {"cold_start_us": 1.6, "relock_watch_ns": 1200.0})}
    assert model.worst_times(runs, restarts)["relock_ns"] == (pytest.approx(1200.0 + wait_ns), (24, 3))


def test_restart_phases_step_an_eighth_of_the_divider_input():
    # One divm input cycle is two VCO cycles
    assert len(model.RESTART_CYCLES) == 8 and model.RESTART_CYCLES[0] == 0.0
    assert np.diff(model.RESTART_CYCLES) == pytest.approx(np.full(7, 2.0 / 8))


def run_record(name):
    return logic.parse_case("model_m0", (CASES / name).read_text())


def test_record_that_never_locked_starts_past_3_us():
    failures, figures = run_record("model_unlocked.log")
    assert failures > 0 and "cold_start_us" not in figures
    worst = model.worst_times({24: (failures, figures)})
    assert worst["cold_start_us"][0] > 3.0
    assert worst["relock_ns"][0] > 300.0


def test_locked_record_gives_its_times():
    worst = model.worst_times({24: run_record("model_locked.log")})
    assert worst == {"cold_start_us": (1.71, (24, 0)), "relock_ns": (46.0, (24, 0))}


def test_record_without_a_watch_fails():
    with pytest.raises(block_decks.ModelError):
        model.worst_times({24: (1, {"band": 4.0})})


@pytest.mark.parametrize("name", ["model_garbled.log", "model_missing.log"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(logic.LogicError):
        run_record(name)


def test_printed_values_reject_repeats_and_text():
    assert block_decks.printed_values("iup_2_0_ua = 56.1\nother = 3\n") == {"iup_2_0_ua": 56.1}
    with pytest.raises(block_decks.ModelError):
        block_decks.printed_values("iup_2_0_ua = 56.1\niup_2_0_ua = 55.0\n")
    with pytest.raises(block_decks.ModelError):
        block_decks.printed_values("leak_0_na = nan(x)\n")


@pytest.mark.parametrize("text", [None, "", "time v(a)\n0 1\n1 2\n", "frequency onoise_spectrum\n1e3 x\n",
                                  "frequency onoise_spectrum\n1e3 1e-9\n1e4\n"],
                         ids=["missing", "empty", "header", "text", "ragged"])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NoiseError):
        noise_budget.read_spectrum(path)


def test_noise_file_gives_squared_density():
    frequency, density = noise_budget.read_spectrum(CASES / "model_noise.txt")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([4e-24, 1e-24, 1e-24])


def test_counted_bands_keep_the_fast_ones():
    assert oscillator.counted_bands([9e9, 8e9, math.nan, math.nan]) == [9e9, 8e9]
    assert oscillator.counted_bands([9e9, 8e9]) == [9e9, 8e9]
    with pytest.raises(block_decks.ModelError):
        oscillator.counted_bands([math.nan, 8e9])
    assert oscillator.counted_bands([9e9, math.nan, 7e9]) == [9e9]


def vco_split_runs(tmp_path, monkeypatch, workers, failing=None):
    """vco_runs on seven points with a stand-in for ngspice that writes a ring at (index + 2) GHz for each point
    its deck names; failing names a deck that stops instead."""
    decks_run = {}

    def stand_in(folder, name, lines):
        if name == failing:
            raise SimulationError(f"{name} stopped")
        indices = [int(line.split()[1].removeprefix("ring_").removesuffix(".txt")) for line in lines
                   if line.startswith("wrdata ")]
        decks_run[name] = indices
        time = np.arange(0, 3e-9, 1e-12)
        for index in indices:
            wave = 0.35 + 0.35 * np.sin(2 * math.pi * (index + 2) * 1e9 * time)
            rows = [f"{t:.6e} {v:.6f} 0.4 0.3 -1e-5 -2e-5" for t, v in zip(time, wave)]
            (Path(folder) / f"ring_{index}.txt").write_text(
                "time v(op) v(vring) v(vdiv) i(vring_sense) i(vcore)\n" + "\n".join(rows) + "\n")

    monkeypatch.setattr(oscillator, "simulate", stand_in)
    points = [(band, 0.35) for band in range(7)]
    results = oscillator.vco_runs(tmp_path, "ring", points, 0.7, [3e-9] * 7, workers=workers)
    return results, decks_run


@pytest.mark.parametrize("workers", [1, 3, 9])
def test_vco_runs_split_keeps_each_point(tmp_path, monkeypatch, workers):
    results, decks_run = vco_split_runs(tmp_path, monkeypatch, workers)
    assert [point["band"] for point in results] == list(range(7))
    assert [point["hz"] for point in results] == pytest.approx([(index + 2) * 1e9 for index in range(7)], rel=1e-3)
    assert sorted(index for indices in decks_run.values() for index in indices) == list(range(7))
    assert len(decks_run) == min(workers, 7)
    if workers == 3:
        assert decks_run == {"ring_part1": [0, 3, 6], "ring_part2": [1, 4], "ring_part3": [2, 5]}


def test_vco_runs_split_deck_that_stops_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        vco_split_runs(tmp_path, monkeypatch, 3, failing="ring_part2")


def detector_table(width=45e-12, charge=0.35e-15, vdd=0.7):
    """Ramps at 9 ns on ref and fb drawing a known charge, and up and dn pulses of a known width."""
    time = np.arange(8e-9, 10e-9, 0.5e-12)
    ramp = np.clip((time - 9e-9) / 30e-12, 0, 1) * vdd
    pulse = np.where((time > 9.01e-9) & (time < 9.01e-9 + width), vdd, 0.0)
    current = np.where((time >= 9e-9) & (time < 9.03e-9), -charge / 30e-12, 0.0)
    return {"time": time, "v(ref)": ramp, "v(fb)": ramp, "v(up)": pulse, "v(dn)": pulse,
            "i(vref)": current, "i(vfb)": current}


def test_detector_pulse_and_edges():
    figures = detector.detector_figures(detector_table(), 0.7, 9e-9)
    assert figures["up_width_s"] == pytest.approx(45e-12, abs=1e-12)
    assert figures["dn_width_s"] == pytest.approx(45e-12, abs=1e-12)
    assert figures["ref_capacitance_f"] == pytest.approx(0.5e-15, rel=0.03)
    assert figures["fb_slope_v_per_s"] == pytest.approx(0.7 / 30e-12, rel=0.01)


def test_detector_without_pulse_fails():
    table = detector_table()
    table["v(up)"] = np.zeros_like(table["time"])
    with pytest.raises(block_decks.ModelError):
        detector.detector_figures(table, 0.7, 9e-9)


# RING RESISTANCE
def band_points(ring_slope, current_slope):
    return [{"band": 4, "vctrl": voltage, "hz": 8e9 + 4e9 * (voltage - 0.35), "vring": 0.40 + ring_slope * voltage,
             "vdiv": 0.42, "current": 1.2e-3 + current_slope * voltage,
             "ring_current": 0.8e-3 + current_slope * voltage}
            for voltage in (0.55, 0.15, 0.35, 0.25)]


def test_ring_resistance_is_small_signal():
    curve = oscillator.BandCurve(band_points(0.08, 0.8e-3))
    # 100 ohm from the slopes, where the mean vring over the mean current is 396 ohm
    assert curve.ring_resistance(0.35) == pytest.approx(100.0, rel=1e-6)
    assert curve.ring_gain(0.35) == pytest.approx(4e9 / 0.08, rel=1e-6)


def test_ring_current_falling_with_vring_fails():
    curve = oscillator.BandCurve(band_points(0.08, -0.8e-3))
    with pytest.raises(block_decks.ModelError):
        curve.ring_resistance(0.35)


def test_point_without_ring_current_fails():
    points = band_points(0.08, 0.8e-3)
    del points[2]["ring_current"]
    with pytest.raises(KeyError):
        oscillator.BandCurve(points)


# PUMP OPERATING POINTS
@pytest.mark.parametrize("temperature, command", [(25, "op"), (-40, "dc temp 25 -40 -5"),
                                                  (125, "dc temp 25 125 5"), (20, "dc temp 25 20 -5")])
def test_operating_point_sweeps_from_25_c(temperature, command):
    assert pump.operating_point(temperature) == command


def test_sweep_off_the_corner_fails():
    with pytest.raises(block_decks.ModelError):
        pump.operating_point(-37)


def test_parked_start_takes_the_last_row():
    line = detector.parked_start(CASES / "pump_parked.txt")
    assert line == ".ic v(ibias)=0.358 v(xbias.gate)=0.237 v(xcp.bias_n)=0.285 v(xcp.dummy)=0.2998"


@pytest.mark.parametrize("text", ["", "temp-sweep xcp.dummy\n", "temp-sweep xcp.dummy\n-40 nan\n",
                                  "temp-sweep xcp.dummy\n-40\n", "temp-sweep hold\n-40 0.3\n",
                                  "temp-sweep xcp.dummy\n-40 x\n"])
def test_garbled_parked_point_fails(tmp_path, text):
    path = tmp_path / "pump_parked.txt"
    path.write_text(text)
    with pytest.raises(block_decks.ModelError):
        detector.parked_start(path)


def test_missing_parked_point_fails(tmp_path):
    with pytest.raises(block_decks.ModelError):
        detector.parked_start(tmp_path / "pump_parked.txt")


def test_last_solution_leaves_out_the_scale():
    path = CASES / "pump_parked.txt"
    assert block_decks.last_solution(path, lambda name: "#" not in name) == {
        "hold": 0.3, "ibias": 0.358, "xbias.gate": 0.237, "xcp.bias_n": 0.285, "xcp.dummy": 0.2998}


def test_value_at_the_operating_point():
    assert pump.last("i(vhold)", "op") == "i(vhold)"
    assert pump.last("i(vhold)", "dc temp 25 -40 -5") == "i(vhold)[length(i(vhold)) - 1]"


# SERVO HOLD
def test_servo_level_holds_the_parked_value():
    lines = pump.servo_level("dc temp 25 -40 -5")
    assert lines[0] == "let servo_value = v(xcp.hold)[length(v(xcp.hold)) - 1]"
    assert lines[-2:] == ["alter Vservo dc = $servo_level", "alter Rservo = 1m"]


def test_steered_points_follow_a_parked_point():
    lines = pump.pump_points("op", "3_0", 0.7)
    free = lines.index("alter Rservo = 1e15")
    shut = lines.index("alter Rservo = 1m")
    up = lines.index("alter Vup dc = 0.7")
    assert lines[:4] == pump.steer(False, False, 0.7)
    assert free < lines.index("op") < shut < up
    assert lines.count("op") == 3


def test_held_level_reads_the_servo_node(tmp_path):
    path = tmp_path / "pump_parked.txt"
    path.write_text("temp-sweep xcp.dummy xcp.hold\n-35 0.30 0.41\n-40 0.31 0.42\n")
    assert pump.held_level(path) == pytest.approx(0.42)


def test_held_level_without_the_servo_node_fails():
    with pytest.raises(block_decks.ModelError):
        pump.held_level(CASES / "pump_parked.txt")


# CORNER
def test_corner_refused_under_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["model", "--corner", "slow_hot"])
    assert model.main() == 1
    assert "outside signoff" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["model", "--corner", "nokit"])
    assert model.main() == 1
    assert "no corner or crossing nokit" in capsys.readouterr().err


# REACH CHECK AND GAIN CLASS
class LineCurve:
    """8.0 GHz at 0.35 V, 4 GHz/V."""

    @staticmethod
    def frequency(voltage):
        return 8.0e9 + 4.0e9 * (voltage - 0.35)


def test_reach_counts_at_the_presets():
    low, high = oscillator.reach_counts(LineCurve, 0.7)
    assert low == pytest.approx(236.8)
    assert high == pytest.approx(275.2)


@pytest.mark.parametrize("counts, passes", [((236.8, 275.2), True), ((256.5, 290.0), True), ((257.2, 290.0), False),
                                            ((200.0, 255.3), True), ((200.0, 254.9), False)])
def test_reach_check_reads_either_way(counts, passes):
    assert oscillator.reach_passes(counts, 256) is passes


def test_classes_a_difference_can_read():
    readable, nominal = oscillator.readable_classes((236.8, 275.2), 4)
    assert readable == [4, 5]
    assert nominal == 4


def test_classes_scale_with_the_ratio():
    assert oscillator.readable_classes((236.8, 275.2), 0)[1] == 7


def test_no_difference_is_cal_fail():
    with pytest.raises(calibration.CalibrationFail):
        oscillator.readable_classes((250.2, 250.4), 4)


# SEED PUMP OVER THE WINDOW
def test_seed_pump_reads_every_code_and_voltage(tmp_path, monkeypatch):
    decks_run = []

    def simulate(folder, name, lines):
        decks_run.append(lines)
        text = "\n".join(f"iup_{code}_{index}_ua = {40 + code + index}\nidn_{code}_{index}_ua = {41 + code - index}"
                         for code in (1, 3) for index in range(3))
        return text + "\niup_seed_ua = 50.0\nidn_seed_ua = 52.0\nleak_seed_na = -0.02\n"

    monkeypatch.setattr(pump, "simulate", simulate)
    figures = pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.7, 25.0, 3, 0.34,
                                 grid=([1, 3], [0.15, 0.35, 0.55]))
    assert len(decks_run) == 1
    assert figures["currents"][(3, 2)] == (pytest.approx(45e-6), pytest.approx(42e-6))
    assert figures["currents"][(1, 0)] == (pytest.approx(41e-6), pytest.approx(42e-6))
    assert (figures["up_a"], figures["down_a"]) == (pytest.approx(50e-6), pytest.approx(52e-6))
    assert sum("alter Vhold dc = 0.55000" in line for line in decks_run[0]) == 2


def test_seed_pump_without_a_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "simulate", lambda *args: "iup_seed_ua = 50.0\nidn_seed_ua = 52.0\nleak_seed_na = 0.1\n")
    with pytest.raises(KeyError):
        pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.7, 25.0, 3, 0.34,
                           grid=([3], [0.15, 0.35, 0.55]))


SEED_LOG = "iup_seed_ua = 50.0\nidn_seed_ua = 52.0\nleak_seed_na = -0.02\n"


# Each seed deck without a grid: the seed point's parked, up and down points, standby, and the parked solution
def analyses(lines):
    return [line for line in lines if line == "op" or line.startswith("dc temp")]


def test_seed_pump_takes_a_plain_op_at_the_corner_first(tmp_path, monkeypatch, capsys):
    decks_run = []

    def simulate(folder, name, lines):
        decks_run.append(lines)
        return SEED_LOG

    monkeypatch.setattr(pump, "simulate", simulate)
    figures = pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.665, -40.0, 3, 0.34,
                                 CASES / "pump_parked.txt")
    assert len(decks_run) == 1
    assert analyses(decks_run[0]) == ["op"] * 5
    assert decks_run[0][decks_run[0].index(".control") + 1] == "optran 1 0 0 0 0 0"
    assert ".nodeset v(hold)=0.3 v(ibias)=0.358 v(xbias.gate)=0.237 v(xcp.bias_n)=0.285 v(xcp.dummy)=0.2998" in \
        decks_run[0]
    assert figures["leakage_a"] == pytest.approx(-0.02e-9)
    assert capsys.readouterr().err == ""


def failing(decks_run, name="pump_seed1"):
    """An ngspice stand-in that records each deck and fails it."""
    def simulate(folder, deck_name, lines):
        decks_run.append(lines)
        raise SimulationError(f"{name}.cir: ngspice reported 'Error: no convergence'")
    return simulate


def test_seed_pump_at_25_c_keeps_its_one_op(tmp_path, monkeypatch):
    decks_run = []
    monkeypatch.setattr(pump, "simulate", failing(decks_run))
    with pytest.raises(SimulationError):
        pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.7, 25.0, 3, 0.34,
                           CASES / "pump_parked.txt")
    assert len(decks_run) == 1
    assert analyses(decks_run[0]) == ["op"] * 5
    assert not any(line.startswith("optran") for line in decks_run[0])


def test_seed_pump_falls_back_to_the_sweep_as_a_whole(tmp_path, monkeypatch, capsys):
    decks_run = []

    def simulate(folder, name, lines):
        decks_run.append(lines)
        if "op" in analyses(lines):
            raise SimulationError("pump_seed1.cir: ngspice reported 'Error: no convergence'")
        return "iup_seed_ua = 48.0\nidn_seed_ua = 47.0\nleak_seed_na = 0.5\n"

    monkeypatch.setattr(pump, "simulate", simulate)
    figures = pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.735, 125.0, 3, 0.34,
                                 CASES / "pump_parked.txt")
    assert len(decks_run) == 2
    assert analyses(decks_run[1]) == ["dc temp 25 125 5"] * 5
    assert not any(line.startswith("optran") for line in decks_run[1])
    assert (figures["up_a"], figures["down_a"]) == (pytest.approx(48e-6), pytest.approx(47e-6))
    assert capsys.readouterr().err == ("pump_seed1: the plain op at 125 C stopped; the temperature sweep from 25 C "
                                       "follows\n")


def test_seed_pump_steps_where_the_sweep_stops(tmp_path, monkeypatch, capsys):
    decks_run = []

    def simulate(folder, name, lines):
        decks_run.append(lines)
        if len(decks_run) < 3:
            raise SimulationError("pump_seed1.cir: ngspice reported 'Error: no convergence'")
        return SEED_LOG

    monkeypatch.setattr(pump, "simulate", simulate)
    figures = pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.735, 125.0, 3, 0.34,
                                 CASES / "pump_parked.txt")
    assert len(decks_run) == 3
    assert analyses(decks_run[2]) == ["op"] * 5
    assert not any(line.startswith("optran") for line in decks_run[2])
    assert figures["up_a"] == pytest.approx(50e-6)
    assert capsys.readouterr().err.splitlines()[1] == ("pump_seed1: the temperature sweep from 25 C stopped; the op "
                                                       "at 125 C with gmin and source stepping follows")


def test_seed_pump_fails_when_every_way_fails(tmp_path, monkeypatch):
    decks_run = []
    monkeypatch.setattr(pump, "simulate", failing(decks_run))
    with pytest.raises(SimulationError):
        pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.665, -40.0, 3, 0.34,
                           CASES / "pump_parked.txt")
    assert len(decks_run) == 3


def test_seed_pump_without_a_start_sweeps_alone(tmp_path, monkeypatch):
    decks_run = []
    monkeypatch.setattr(pump, "simulate", failing(decks_run, "pump_nominal"))
    with pytest.raises(SimulationError):
        pump.seed_pump_run(tmp_path, "pump_nominal", "blocks.spice", 0.665, -40.0, 3, 0.34)
    assert len(decks_run) == 1
    assert set(analyses(decks_run[0])) == {"dc temp 25 -40 -5"}


def test_seed_pump_with_a_garbled_start_fails(tmp_path, monkeypatch):
    start = tmp_path / "pump_parked.txt"
    start.write_text("temp-sweep xcp.dummy\n-40 x\n")
    monkeypatch.setattr(pump, "simulate", lambda *args: SEED_LOG)
    with pytest.raises(block_decks.ModelError):
        pump.seed_pump_run(tmp_path, "pump_seed1", "blocks_seed1.spice", 0.665, -40.0, 3, 0.34, start)


# SEEDS IN A POOL
def test_pool_keeps_the_items_order():
    # Later items finish first
    def run(item):
        time.sleep(0.02 * (5 - item))
        return item * item

    assert block_decks.in_order(run, range(1, 6), 2) == [1, 4, 9, 16, 25]
    assert block_decks.in_order(run, [5, 4, 3, 2, 1], 3) == [25, 16, 9, 4, 1]
    assert block_decks.in_order(run, [3], 2) == [9]
    assert block_decks.in_order(run, [], 2) == []


def test_pool_runs_at_most_its_workers():
    running, most = [0], [0]
    lock = threading.Lock()

    def run(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return item

    block_decks.in_order(run, range(8), 2)
    assert most[0] == 2
    block_decks.in_order(run, range(4), 1)
    assert most[0] == 2


def test_pool_raises_the_first_failure_in_order():
    # Item 4 fails first in time; item 2 comes first in order
    def run(item):
        time.sleep(0.05 if item == 2 else 0.0)
        if item in (2, 4):
            raise SimulationError(f"pump_seed{item}.cir failed")
        return item

    with pytest.raises(SimulationError, match="pump_seed2"):
        block_decks.in_order(run, range(1, 7), 2)


def test_pool_drops_the_items_not_started():
    started = []

    def run(item):
        started.append(item)
        if item == 1:
            raise SimulationError("pump_seed1.cir failed")
        time.sleep(0.05)
        return item

    # A worker may take the next item before the failure is seen
    with pytest.raises(SimulationError):
        block_decks.in_order(run, range(1, 11), 2)
    assert 1 in started and len(started) <= 3


@pytest.mark.parametrize("workers", [0, -2, 1.5, None])
def test_pool_without_a_worker_fails(workers):
    with pytest.raises(block_decks.ModelError):
        block_decks.in_order(lambda item: item, [1, 2], workers)


def test_seeds_gathered_in_seed_order(tmp_path, monkeypatch):
    def seed_pump_run(folder, name, netlist, vdd, temperature, code, voltage, start, grid):
        seed = int(name.removeprefix("pump_seed"))
        time.sleep(0.01 * (4 - seed))
        return {"seed": seed, "netlist": netlist, "grid": grid}

    monkeypatch.setattr(pump, "seed_pump_run", seed_pump_run)
    monkeypatch.setattr(pump, "seed_netlist", lambda folder, text, seed, sigma: f"blocks_seed{seed}.spice")
    parameters = {"mmsamples": 4.0, "vthsigma": 0.02, "vdd": 0.7, "temp": 25.0}
    found = model.seed_pumps(tmp_path, "", parameters, 3, 0.34, [1, 3], [0.15, 0.35, 0.55, 0.34], 2)
    assert list(found) == [1, 2, 3, 4]
    assert [figures["seed"] for figures in found.values()] == [1, 2, 3, 4]
    assert found[3] == {"seed": 3, "netlist": "blocks_seed3.spice", "grid": ([1, 3], [0.15, 0.35, 0.55])}


# FORCED BAND STEP
def test_step_reason_names_the_missing_band():
    failed = ["check failed: no band near band 1 misses the target next to one that reaches it"]
    assert model.step_reason(failed) == "no band to move to"


def test_step_reason_gives_the_range_left():
    failed = ["ERROR: model/vco.sv:60: vco: vctrl 0.049 V outside the fitted range",
              "ERROR: model/vco.sv:60: vco: vctrl 0.012 V outside the fitted range",
              "check failed: 2 model assertions failed"]
    assert model.step_reason(failed) == ("vctrl went from 0.012 to 0.049 V, outside the VCO model's fitted range, "
                                         "after the step")


def test_step_reason_without_failures():
    assert model.step_reason([]) == "the run printed no figure"


def test_up_down_of_a_reversed_down_current():
    seeds = {1: {"currents": {(3, 0): (50e-6, -50e-6)}}}
    assert model.up_down_worst(seeds, [0.15])[0] == pytest.approx(2.0)


# VCO MODEL FIT
def quadratic_band(band, voltages, gain=0.5, curvature=0.3):
    hz = 10e9 / 1.06 ** band
    return [{"band": band, "vctrl": voltage,
             "hz": hz * (1 + gain * (voltage - 0.35) + curvature * (voltage - 0.35) ** 2), "vring": 0.40 + 0.1 * voltage, "vdiv": 0.42, "current": 1.2e-3 + 1e-3 * voltage,
             "ring_current": 0.8e-3 + 1e-3 * voltage} for voltage in voltages]


@pytest.mark.parametrize("past", [False, True])
def test_vco_fit_reaches_the_points_past_the_window_it_holds_at(past):
    used = [4, 5]
    middle_hz = [10e9 / 1.06 ** band for band in range(8)]
    curves = {band: oscillator.BandCurve(quadratic_band(band, (0.15, 0.25, 0.35, 0.55))) for band in used}
    outside = {band: quadratic_band(band, (0.05, 0.65)) for band in used} if past else None
    settings, error, past_error = oscillator.vco_model_fit(middle_hz, curves, 0.7, used, outside)
    assert settings["vco_gain_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert settings["vco_curvature_per_v2"] == pytest.approx(0.3, rel=1e-6)
    assert settings["vco_band_step"] == pytest.approx(0.06, rel=1e-6)
    assert error < 1e-9
    assert past_error < 1e-9 if past else math.isnan(past_error)
    assert settings["window_low_v"] == pytest.approx(0.05 if past else 0.15)
    assert settings["window_high_margin_v"] == pytest.approx(0.05 if past else 0.15)


@pytest.mark.parametrize("miss", [0.05, 0.07])
def test_vco_fit_keeps_the_window_where_it_misses_by_a_band_step(miss):
    # 0.06 band step; the points past the window sit miss above the fit
    used = [4]
    middle_hz = [10e9 / 1.06 ** band for band in range(8)]
    curves = {4: oscillator.BandCurve(quadratic_band(4, (0.15, 0.25, 0.35, 0.55)))}
    outside = {4: [dict(point, hz=point["hz"] / (1 + miss)) for point in quadratic_band(4, (0.05, 0.65))]}
    settings, error, past_error = oscillator.vco_model_fit(middle_hz, curves, 0.7, used, outside)
    assert settings["vco_gain_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert past_error == pytest.approx(miss)
    assert settings["window_low_v"] == pytest.approx(0.05 if miss < 0.06 else 0.15)


# KICK RUN AGAIN
VANISHED = "doAnalyses: TRAN:  Timestep too small; time = 1.11422e-08, timestep = 1.25e-24: trouble\n"
FORCED = "doAnalyses: TRAN:  Timestep too small; time = 1.11422e-08, timestep = 3e-18: trouble\n"


def kick_stand_in(tmp_path, monkeypatch, logs):
    limits = []

    def stand_in(folder, name, text):
        limits.append(next(line.split()[-1] for line in text.splitlines() if line.startswith("tran ")))
        log = logs[len(limits) - 1]
        if log is not None:
            (Path(folder) / "isf.log").write_text(log)
            raise SimulationError(f"{name}: ngspice exited 1")
        (Path(folder) / "isf.txt").write_text("time v(xvco.a1)\n0 0.1\n1e-12 0.2\n")

    monkeypatch.setattr(closed_loop, "simulate", stand_in)
    return limits


def test_kick_run_again_where_the_step_vanished(tmp_path, monkeypatch):
    limits = kick_stand_in(tmp_path, monkeypatch, [VANISHED, None])
    table = oscillator.kick_run(tmp_path, 0.7, 4, 0.45, 125e-12, 1e-16, np.array([1.5e-9, 2.3e-9]), ["a1"])
    assert limits == ["1e-12", "8e-13"]
    assert list(table["v(xvco.a1)"]) == [0.1, 0.2]


def test_kick_run_stopped_by_the_circuit_fails(tmp_path, monkeypatch):
    limits = kick_stand_in(tmp_path, monkeypatch, [FORCED, None])
    with pytest.raises(SimulationError):
        oscillator.kick_run(tmp_path, 0.7, 4, 0.45, 125e-12, 1e-16, np.array([1.5e-9]), ["a1"])
    assert limits == ["1e-12"]


def test_kick_run_that_vanishes_at_every_limit_fails(tmp_path, monkeypatch):
    limits = kick_stand_in(tmp_path, monkeypatch, [VANISHED, VANISHED])
    with pytest.raises(SimulationError):
        oscillator.kick_run(tmp_path, 0.7, 4, 0.45, 125e-12, 1e-16, np.array([1.5e-9]), ["a1"])
    assert limits == ["1e-12", "8e-13"]


# DIVIDE-BY-M START
def divm_figures(counts=(12, 13, 14, 15, 16), delays=(40.0, 42.0, 44.0, 46.0, 48.0)):
    found = {}
    for ratio, count, delay in zip(range(12, 17), counts, delays):
        found[f"start_m{ratio}_edges"] = count
        found[f"start_m{ratio}_delay_ps"] = delay
    return found


def test_divm_start_takes_each_count_and_the_mean_delay():
    settings = model.divm_start(divm_figures(counts=(10, 11, 12, 13, 13)))
    assert [settings[f"divm_first_m{m}"] for m in range(5)] == [10, 11, 12, 13, 13]
    assert settings["divm_delay_ps"] == pytest.approx(44.0)


def test_divm_start_without_a_count_fails():
    found = divm_figures()
    del found["start_m14_edges"]
    with pytest.raises(block_decks.ModelError, match="M = 14"):
        model.divm_start(found)


@pytest.mark.parametrize("count, delay", [(12.5, 40.0), (0, 40.0), (12, -3.0), (12, 260.0)])
def test_divm_start_garbled_fails(count, delay):
    found = divm_figures()
    found["start_m12_edges"], found["start_m12_delay_ps"] = count, delay
    with pytest.raises(block_decks.ModelError, match="M = 12"):
        model.divm_start(found)


def test_divm_deck_prints_every_start_and_points_at_the_cells():
    text = model.DIVM_DECK.read_text()
    assert model.DIVM_INCLUDE in text
    for ratio in range(12, 17):
        assert f'echo "start_m{ratio}_edges = ' in text and f'echo "start_m{ratio}_delay_ps = ' in text


def test_divm_deck_without_its_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "divm.sp"
    deck.write_text(model.DIVM_DECK.read_text().replace(model.DIVM_INCLUDE, ".include elsewhere.sp"))
    monkeypatch.setattr(model, "DIVM_DECK", deck)
    with pytest.raises(block_decks.ModelError, match="include"):
        model.divm_start_run(tmp_path)
