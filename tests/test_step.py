import math

import numpy as np
import pytest

from conftest import square
from sim import closed_loop, decks, loop_analysis
from sim.closed_loop import Step
from sim.decks import REFERENCE_PERIOD
from sim.loop_analysis import Loop, LoopError
from sim.waveform import WaveformError

VDD = 0.7
PERIOD = REFERENCE_PERIOD
STEP = Step(edge=2, size=100e-12)
RATIO = 32


def second_order(natural_hz, damping, c2_f=1e-18):
    """A type-two loop whose C2 is too small to matter: its error after a reference step is
    -step exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)."""
    c1 = 10e-12
    omega = 2 * math.pi * natural_hz
    gain = omega ** 2 * RATIO * c1
    pump, kvco = 40e-6, gain / 40e-6
    resistor = 2 * damping * omega * RATIO / (pump * kvco)
    return Loop(pump_a=pump, kvco_hz_per_v=kvco, ratio=RATIO, r_ohm=resistor, c1_f=c1, c2_f=c2_f)


def second_order_error(natural_hz, damping, times, step):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    return -step * np.exp(-damping * omega * times) * (np.cos(damped * times)
                                                       - damping * omega / damped * np.sin(damped * times))


# MODEL
def test_sampled_loop_follows_a_slow_second_order_loop():
    samples = 200
    model = loop_analysis.sampled_step_response(second_order(1e6, 0.7), PERIOD, STEP.size, samples)
    known = second_order_error(1e6, 0.7, np.arange(samples) * PERIOD, STEP.size)
    assert model[0] == pytest.approx(-STEP.size)
    assert closed_loop.step_error_pct(known, model, STEP.size) < 3


def test_sampled_loop_ends_without_error():
    model = loop_analysis.sampled_step_response(second_order(2e6, 1.0, c2_f=0.17e-12), PERIOD, STEP.size, 400)
    assert abs(model[-1]) < 1e-3 * STEP.size


def test_sampled_loop_without_gain_keeps_the_step():
    loop = Loop(pump_a=1e-15, kvco_hz_per_v=1.0, ratio=RATIO, r_ohm=1e4, c1_f=1e-11, c2_f=1e-13)
    model = loop_analysis.sampled_step_response(loop, PERIOD, STEP.size, 10)
    assert model == pytest.approx(np.full(10, -STEP.size))


def test_divider_pole_slows_the_response():
    fast = loop_analysis.sampled_step_response(second_order(2e6, 0.7), PERIOD, STEP.size, 20)
    slow = loop_analysis.sampled_step_response(
        Loop(**{**second_order(2e6, 0.7).__dict__, "divider_pole_hz": 20e6}), PERIOD, STEP.size, 20)
    assert np.all(slow[1:10] < fast[1:10] - 2e-12)


@pytest.mark.parametrize("arguments", [(0.0, 100e-12, 10), (PERIOD, 100e-12, 0), (PERIOD, 100e-12, 2.5)])
def test_sampled_loop_garbled_settings_fail(arguments):
    with pytest.raises(LoopError):
        loop_analysis.sampled_step_response(second_order(1e6, 0.7), *arguments)


def test_sampled_loop_needs_c2():
    with pytest.raises(LoopError):
        loop_analysis.sampled_step_response(second_order(1e6, 0.7, c2_f=0.0), PERIOD, STEP.size, 10)


# AGREEMENT
@pytest.fixture
def known():
    return second_order_error(8e6, 0.7, np.arange(18) * PERIOD, STEP.size)


def test_known_difference_gives_its_share(known):
    transistor = known.copy()
    transistor[5] += 7e-12
    assert closed_loop.step_error_pct(transistor, known, STEP.size) == pytest.approx(7.0)
    assert closed_loop.step_error_pct(known, transistor, STEP.size) == pytest.approx(7.0)


@pytest.mark.parametrize("scale", [-1.0, 2.0], ids=["wrong sign", "twice the size"])
def test_wrong_response_fails_the_bar(known, scale):
    assert closed_loop.step_error_pct(scale * known, known, STEP.size) > 20


@pytest.mark.parametrize("transistor", [np.zeros(17), np.zeros(0), np.full(18, np.nan)],
                         ids=["short", "empty", "nan"])
def test_garbled_response_fails(known, transistor):
    with pytest.raises(WaveformError):
        closed_loop.step_error_pct(transistor, known, STEP.size)


# TRANSISTOR RESPONSE
def run_table(errors, step=0.0, cycles=20, start=3 * PERIOD):
    """ref and fb of one run: fb lags each reference edge by its error, and the reference edges from the step
    edge on move late by step."""
    time = np.arange(0, (cycles + 4) * PERIOD, 1e-12)
    reference = start + np.arange(cycles + 1) * PERIOD
    reference[STEP.edge:] += step
    feedback = reference + errors
    return {"time": time, "v(ref)": square(time, reference, PERIOD / 2),
            "v(fb)": square(time, feedback, PERIOD / 2)}


@pytest.fixture
def runs():
    cycles = 20
    start_errors = 12e-12 * np.exp(-np.arange(cycles + 1) / 5)
    response = np.zeros(cycles + 1)
    response[STEP.edge:] = second_order_error(8e6, 0.7, np.arange(cycles + 1 - STEP.edge) * PERIOD, STEP.size)
    return start_errors, response, cycles


def test_step_response_cancels_the_start(runs):
    start_errors, response, cycles = runs
    measured = closed_loop.step_response(run_table(start_errors), run_table(start_errors + response, STEP.size),
                                         VDD, 3 * PERIOD, STEP)
    assert measured.size == cycles + 1 - STEP.edge
    assert measured == pytest.approx(response[STEP.edge:], abs=0.3e-12)
    assert measured[0] == pytest.approx(-STEP.size, abs=0.3e-12)


def test_step_response_of_unequal_runs_fails(runs):
    start_errors, response, cycles = runs
    short = run_table(start_errors[:-1] + response[:-1], STEP.size, cycles=cycles - 1)
    with pytest.raises(WaveformError):
        closed_loop.step_response(run_table(start_errors), short, VDD, 3 * PERIOD, STEP)
    with pytest.raises(WaveformError):
        closed_loop.step_response(short, run_table(start_errors), VDD, 3 * PERIOD, STEP)


def test_step_response_with_a_missing_edge_fails(runs):
    start_errors, response, _ = runs
    stepped = run_table(start_errors + response, STEP.size)
    stepped["v(fb)"] = np.where(np.abs(stepped["time"] - 10.5 * PERIOD) < PERIOD, 0.0, stepped["v(fb)"])
    with pytest.raises(WaveformError):
        closed_loop.step_response(run_table(start_errors), stepped, VDD, 3 * PERIOD, STEP)


def test_step_response_needs_the_step_in_the_second_run(runs):
    start_errors, response, _ = runs
    with pytest.raises(WaveformError):
        closed_loop.step_response(run_table(start_errors), run_table(start_errors + response), VDD, 3 * PERIOD,
                                  STEP)


def test_step_response_needs_a_shared_start(runs):
    start_errors, response, _ = runs
    moved = start_errors + response
    moved[0] += 3e-12
    with pytest.raises(WaveformError):
        closed_loop.step_response(run_table(start_errors), run_table(moved, STEP.size), VDD, 3 * PERIOD, STEP)


# REFERENCE SOURCE
def pwl_points(lines):
    text = " ".join(line.lstrip("+").replace("pwl(", "").replace(")", "") for line in lines[:-1])
    return np.array([float(value) for value in text.split()[3:]]).reshape(-1, 2)


def rising_edges(points):
    rising = (points[:-1, 1] == 0) & (points[1:, 1] > 0)
    return points[:-1][rising][:, 0]


def test_reference_steps_late_from_its_edge():
    plain = pwl_points(decks.reference_pwl(VDD, 11.3e-9, 40e-9, 18e-9))
    stepped = pwl_points(decks.reference_pwl(VDD, 11.3e-9, 40e-9, 18e-9, 100e-12))
    edges, late = rising_edges(plain), rising_edges(stepped)
    assert edges == pytest.approx(11.3e-9 + np.arange(-2, 8) * PERIOD, abs=1e-15)
    assert late - edges == pytest.approx(np.where(edges >= 18e-9, 100e-12, 0.0), abs=1e-15)
    shared = plain[:, 0] < 18e-9
    assert np.array_equal(plain[shared], stepped[shared])
