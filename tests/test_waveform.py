from pathlib import Path

import numpy as np
import pytest

from sim.waveform import (WaveformError, average_power, band_overlap_pct, crossings, cycles_per_interval, frequency,
                          holds_ratio, phase_errors, phase_wander, read_table, tuning_figures)

CASES = Path(__file__).parent / "cases"
PS = 1e-12

# 250 MHz reference, divide by 32 to an 8 GHz VCO
REFERENCE_PERIOD = 4000 * PS
RATIO = 32


# TABLES

def test_read_table_ngspice_format():
    table = read_table(CASES / "wrdata_pulse.txt")

    assert list(table) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert table["time"].size == 33
    assert crossings(table["time"], table["v(a)"], 0.5) == pytest.approx([125 * PS], abs=1e-3 * PS)


@pytest.mark.parametrize("text", [
    None,
    "",
    "time v(a)\n0 0\n1e-12 0.1 0.2\n",
    "time v(a)\n0 0\n1e-12 0.1x\n",
    "time v(a)\n0 0\n2e-12 0.1\n1e-12 0.2\n",
], ids=["missing", "empty", "ragged", "text", "backwards"])
def test_read_table_rejects(tmp_path, text):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError):
        read_table(path)


# EDGES

def test_frequency_after_start():
    time = np.arange(0, 5000 * PS, 1 * PS)
    phase = 2 * np.pi * np.where(time < 2000 * PS, 6e9 * time, 6e9 * 2000 * PS + 8e9 * (time - 2000 * PS))
    value = 0.5 + 0.4 * np.sin(phase)

    assert frequency(time, value, 0.5, start=2000 * PS) == pytest.approx(8.0e9, rel=1e-3)
    assert frequency(time, value, 0.5) < 7.5e9


def test_square_wave_edges():
    # 1 GHz, 30 % duty, 10 ps ramps centred on 100 ps and 400 ps
    corners = np.array([0, 95, 105, 395, 405, 1000]) * PS
    levels = [0, 0, 1, 1, 0, 0]
    time = np.arange(0, 3000 * PS, 1 * PS)
    value = np.interp(time % (1000 * PS), corners, levels)

    assert crossings(time, value, 0.5, "rise") == pytest.approx(np.array([100, 1100, 2100]) * PS, abs=1e-3 * PS)
    assert crossings(time, value, 0.5, "fall") == pytest.approx(np.array([400, 1400, 2400]) * PS, abs=1e-3 * PS)


def test_unknown_edge_raises():
    with pytest.raises(WaveformError):
        crossings([0, 1], [0, 1], 0.5, "both")


def test_too_few_crossings_raises():
    time = np.arange(0, 250 * PS, 1 * PS)
    with pytest.raises(WaveformError):
        frequency(time, np.sin(2 * np.pi * 8e9 * time), 0.0)


# LOOP

@pytest.mark.parametrize("delay", [37 * PS, -37 * PS])
def test_phase_errors_sign(delay):
    reference = np.arange(20) * REFERENCE_PERIOD
    assert phase_errors(reference, reference + delay) == pytest.approx(np.full(20, delay), abs=1e-6 * PS)


def test_phase_errors_unpaired_raises():
    reference = np.arange(20) * REFERENCE_PERIOD
    with pytest.raises(WaveformError):
        phase_errors(reference, reference[-1] + np.arange(1, 5) * REFERENCE_PERIOD)


def test_phase_wander_empty_raises():
    with pytest.raises(WaveformError):
        phase_wander([])


def whole_edge_counts(reference, vco):
    """VCO edges in each reference interval, the count that a VCO edge on a reference edge upsets."""
    return np.diff(np.searchsorted(vco, reference, side="left"))


@pytest.mark.parametrize("ratio", [RATIO, RATIO // 2])
def test_cycles_per_interval_on_a_vco_edge(ratio):
    # reference edges a hair either side of a VCO edge, where a whole-edge count reads ratio - 1 and ratio + 1
    vco = np.arange(5 * ratio + 2) * REFERENCE_PERIOD / ratio
    reference = np.arange(1, 5) * REFERENCE_PERIOD + np.array([0.1, -0.1, 0.1, -0.1]) * PS
    assert list(whole_edge_counts(reference, vco)) == [ratio - 1, ratio + 1, ratio - 1]
    assert cycles_per_interval(reference, vco) == pytest.approx(np.full(3, ratio), abs=0.01)


def test_cycles_per_interval_counts_a_slow_vco():
    vco = np.arange(200) * REFERENCE_PERIOD / (RATIO - 0.5)
    reference = np.arange(1, 5) * REFERENCE_PERIOD + 7 * PS
    assert cycles_per_interval(reference, vco) == pytest.approx(np.full(3, RATIO - 0.5), rel=1e-9)


@pytest.mark.parametrize("reference", [[-1.0, 1.0], [1.0, 300.0]], ids=["before", "after"])
def test_cycles_per_interval_outside_the_vco_edges_raises(reference):
    with pytest.raises(WaveformError):
        cycles_per_interval(np.array(reference) * REFERENCE_PERIOD, np.arange(200) * REFERENCE_PERIOD / RATIO)


# POWER

def test_average_power_of_load():
    time = np.array([0, 1, 3, 7, 10]) * 1e-9
    assert average_power(time, np.full(5, -2e-3), 0.7) == pytest.approx(1.4e-3, rel=1e-9)


# TUNING

@pytest.mark.parametrize("low, high", [
    ([7.6, 7.0, 6.4], [8.4, 7.7, 7.2]),
    ([7.6, 7.0, 6.4], [8.4, 7.8, 7.1]),
], ids=["worst first", "worst last"])
def test_band_overlap_worst_pair(low, high):
    assert band_overlap_pct(low, [8.0, 7.4, 6.8], high) == pytest.approx(100 * 0.1 / 0.6, rel=1e-9)


@pytest.mark.parametrize("low, mid, high", [
    ([7.6, 7.0], [8.0, 7.4, 6.8], [8.4, 7.8, 7.2]),
    ([7.6], [8.0], [8.4]),
    ([7.0, 7.6, 6.4], [7.4, 8.0, 6.8], [7.8, 8.4, 7.2]),
], ids=["lengths", "one band", "out of order"])
def test_band_overlap_rejects(low, mid, high):
    with pytest.raises(WaveformError):
        band_overlap_pct(low, mid, high)


@pytest.mark.parametrize("low, high, low_ghz, high_ghz", [
    ([7.6, 7.0, 6.0], [8.4, 7.8, 7.2], 6.0, 8.4),
    ([6.0, 7.0, 7.6], [7.2, 7.8, 8.4], 6.0, 8.4),
], ids=["extremes at ends", "extremes swapped"])
def test_tuning_figures_extremes(low, high, low_ghz, high_ghz):
    mid = [8.0, 7.4, 6.8]
    figures = tuning_figures(low, mid, high)
    assert figures["low_ghz"] == pytest.approx(low_ghz)
    assert figures["high_ghz"] == pytest.approx(high_ghz)


@pytest.mark.parametrize("cycles", [[32.0, 32.3], [32.3, 32.0], [31.7, 32.0]])
def test_holds_ratio_judges_every_interval(cycles):
    assert not holds_ratio(cycles, RATIO)
    assert holds_ratio(cycles, RATIO, tolerance=0.35)


def test_holds_ratio_of_nothing_fails():
    with pytest.raises(WaveformError):
        holds_ratio([], RATIO)
