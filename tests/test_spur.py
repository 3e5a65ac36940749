import math

import numpy as np
import pytest

from sim import spur
from sim.spur import SpurError

PERIOD = 4e-9


def pulse(start, width, height, stop=3 * PERIOD, step=0.5e-12):
    time = np.arange(0.0, stop, step)
    edges = start + PERIOD * np.arange(3)
    current = np.zeros_like(time)
    for edge in edges:
        current[(time >= edge) & (time < edge + width)] = height
    return time, current


# HARMONICS
def test_rectangular_pulse_by_hand():
    time, current = pulse(1e-9, 100e-12, 50e-6)
    phasors, charge = spur.harmonics(time, current, 0.5e-9 + PERIOD, PERIOD, 3)
    assert charge == pytest.approx(50e-6 * 100e-12, rel=0.01)
    for order in (1, 2, 3):
        expected = 2 * 50e-6 * 100e-12 / PERIOD * abs(np.sinc(order * 100e-12 / PERIOD))
        assert abs(phasors[order - 1]) == pytest.approx(expected, rel=0.01)


def test_sinking_pulse_has_negative_charge():
    time, current = pulse(1e-9, 100e-12, -50e-6)
    _, charge = spur.harmonics(time, current, 0.5e-9 + PERIOD, PERIOD, 1)
    assert charge == pytest.approx(-50e-6 * 100e-12, rel=0.01)


def test_sinusoid_gives_its_amplitude_and_phase():
    time = np.linspace(0, 2 * PERIOD, 4001)
    current = 3e-6 * np.cos(2 * math.pi * time / PERIOD + 0.7)
    phasors, charge = spur.harmonics(time, current, 0.0, PERIOD, 2)
    assert phasors[0] == pytest.approx(3e-6 * np.exp(0.7j), abs=1e-9)
    assert abs(phasors[1]) < 1e-9
    assert abs(charge) < 1e-18


@pytest.mark.parametrize("time, current, start", [
    ([0, 1e-9], [0.0], 0.0),
    ([0, 1e-9, 2e-9], [0.0, math.nan, 0.0], 0.0),
    ([0, 2e-9, 1e-9], [0.0, 0.0, 0.0], 0.0),
    (np.linspace(0, 5e-9, 11), np.zeros(11), 2e-9),
])
def test_garbled_waveform_fails(time, current, start):
    with pytest.raises(SpurError):
        spur.harmonics(time, current, start, PERIOD, 1)


# LOCK
# A detector cycle from coincident edges: both currents on for the reset pulse. Locked by hand, fb early runs the
# down current alone before the edge; fb late runs the up current alone after it and the pulse follows later.
UP, DOWN, RESET, EDGE = 60e-6, 40e-6, 60e-12, 1e-9
STEP = 0.25e-12


def cycle(pieces):
    time = np.arange(0.0, 3 * PERIOD, STEP)
    current = np.zeros_like(time)
    for begin, end, height in pieces:
        for turn in range(3):
            current[round((begin + turn * PERIOD) / STEP):round((end + turn * PERIOD) / STEP)] += height
    return time, current


def window(time, current):
    return spur.harmonics(time, current, 0.5e-9 + PERIOD, PERIOD, 4)


def test_fb_early_when_up_is_stronger():
    phasors, charge = window(*cycle([(EDGE, EDGE + RESET, UP - DOWN)]))
    offset = (UP - DOWN) * RESET / DOWN
    expected, _ = window(*cycle([(EDGE - offset, EDGE, -DOWN), (EDGE, EDGE + RESET, UP - DOWN)]))
    result, found = spur.locked(phasors, charge, PERIOD, EDGE - 0.5e-9, UP, DOWN)
    assert found == pytest.approx(offset, rel=0.02)
    assert np.abs(result - expected) == pytest.approx(np.zeros(4), abs=0.02 * abs(expected[0]))


def test_fb_late_when_down_is_stronger():
    phasors, charge = window(*cycle([(EDGE, EDGE + RESET, DOWN - UP)]))
    delay = (UP - DOWN) * RESET / DOWN
    expected, _ = window(*cycle([(EDGE, EDGE + delay, DOWN), (EDGE + delay, EDGE + delay + RESET, DOWN - UP)]))
    result, found = spur.locked(phasors, charge, PERIOD, EDGE - 0.5e-9, DOWN, UP)
    assert found == pytest.approx(-delay, rel=0.02)
    assert np.abs(result - expected) == pytest.approx(np.zeros(4), abs=0.02 * abs(expected[0]))


def test_lock_leaves_less_ripple_than_the_net_charge():
    phasors, charge = window(*cycle([(EDGE, EDGE + RESET, UP - DOWN)]))
    result, _ = spur.locked(phasors, charge, PERIOD, EDGE - 0.5e-9, UP, DOWN)
    assert np.all(np.abs(result) < np.abs(phasors))


def test_lock_needs_both_currents():
    with pytest.raises(SpurError):
        spur.locked(np.ones(2), 1e-15, PERIOD, 0.5e-9, UP, 0.0)


# SIDEBANDS
@pytest.mark.parametrize("index", [1e-3, 0.05])
def test_sideband_matches_a_modulated_carrier(index):
    # The complex envelope of a carrier whose phase swings by the index at the ripple's rate: bin 1 over bin 0
    # is J1 over J0, the sideband against the carrier
    kvco, offset = 6e9, 250e6
    ripple = index * offset / kvco
    phase = np.arange(256) / 256 * 2 * math.pi
    spectrum = np.fft.fft(np.exp(1j * index * np.sin(phase)))
    measured = 20 * math.log10(abs(spectrum[1]) / abs(spectrum[0]))
    assert spur.spur_dbc(ripple, kvco, offset) == pytest.approx(measured, abs=0.1)


def test_sideband_by_hand():
    # 10 uV at 250 MHz with 5 GHz/V: an index of 2e-4, -80 dBc
    assert spur.spur_dbc(10e-6, 5e9, 250e6) == pytest.approx(-80.0, abs=0.01)
    assert spur.spur_dbc(20e-6, 5e9, 250e6) - spur.spur_dbc(10e-6, 5e9, 250e6) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(10e-6, 5e9, 500e6) < spur.spur_dbc(10e-6, 5e9, 250e6)


@pytest.mark.parametrize("ripple, kvco, offset", [(0.0, 5e9, 250e6), (1e-6, -5e9, 250e6), (1e-6, 5e9, 0.0)])
def test_sideband_needs_positive_inputs(ripple, kvco, offset):
    with pytest.raises(SpurError):
        spur.spur_dbc(ripple, kvco, offset)


def test_worst_in_either_order():
    assert spur.worst([-70.0, -50.0, -60.0]) == (-50.0, 1)
    assert spur.worst([-60.0, -50.0, -70.0][::-1]) == (-50.0, 1)
    assert spur.worst([-50.0, -70.0]) == (-50.0, 0)
    assert spur.worst([-70.0, -50.0]) == (-50.0, 1)


@pytest.mark.parametrize("values", [[], [-50.0, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(SpurError):
        spur.worst(values)


def test_worst_magnitude_in_either_order():
    assert spur.worst_magnitude([0.5, -3.0, 2.0]) == (-3.0, 1)
    assert spur.worst_magnitude([2.0, -3.0, 0.5]) == (-3.0, 1)
    assert spur.worst_magnitude([-1.0, 2.0]) == (2.0, 1)
    assert spur.worst_magnitude([2.0, -1.0]) == (2.0, 0)


@pytest.mark.parametrize("values", [[], [1.0, math.inf]])
def test_worst_magnitude_of_nothing_fails(values):
    with pytest.raises(SpurError):
        spur.worst_magnitude(values)
