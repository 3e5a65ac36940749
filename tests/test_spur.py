import math
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import spur as bench
from sim import spur, waveform
from sim.spur import SpurError
from sim.waveform import WaveformError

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


# UNLOCKED LOOP
def test_uncancelled_adds_the_steady_part_to_each_harmonic():
    phasors = np.array([3e-6 + 4e-6j, -1e-6])
    current = spur.uncancelled(phasors, -2e-15, PERIOD)
    assert current == pytest.approx([5e-6 + 1e-6, 1e-6 + 1e-6], rel=1e-9)
    assert spur.uncancelled(phasors, 2e-15, PERIOD) == pytest.approx(current, rel=1e-9)


def test_uncancelled_bounds_any_placement_of_the_cancelling_pulse():
    phasors, charge = window(*cycle([(EDGE, EDGE + RESET, UP - DOWN)]))
    bound = spur.uncancelled(phasors, charge, PERIOD)
    for begin in np.linspace(0, PERIOD, 17)[:-1]:
        placed = phasors + spur.pulse_phasors(-charge / 30e-12, begin, 30e-12, PERIOD, 4)
        assert np.all(np.abs(placed) <= bound * (1 + 1e-9))


@pytest.mark.parametrize("phasors, charge, period", [
    ([], 1e-15, PERIOD), ([1e-6, math.nan], 1e-15, PERIOD), ([1e-6], math.inf, PERIOD), ([1e-6], 1e-15, 0.0)])
def test_uncancelled_of_garbled_input_fails(phasors, charge, period):
    with pytest.raises(SpurError):
        spur.uncancelled(np.array(phasors, dtype=complex), charge, period)


@pytest.mark.parametrize("sidebands, expected", [
    ([-40.0, -30.0], (0.0, 1)), ([-30.0, -40.0], (0.0, 0)),
    ([6.4, 0.9], (6.4, 0)), ([0.9, 6.4], (6.4, 1))])
def test_unlocked_figure_is_never_below_the_carrier(sidebands, expected):
    assert spur.UNLOCKED_FLOOR_DBC == 0.0
    assert spur.unlocked_dbc(sidebands) == expected


@pytest.mark.parametrize("sidebands", [[], [-3.0, math.nan]])
def test_unlocked_figure_of_nothing_fails(sidebands):
    with pytest.raises(SpurError):
        spur.unlocked_dbc(sidebands)


# SEEDS ON HAND-MADE PUMPS
# The seed's runs with the pump points and ngspice replaced: each detector run writes a current record, from a
# case file or a pump model, at 0.5 ps as ngspice would.
CASES = Path(__file__).parent / "cases"
IMPEDANCE = np.array([3500.0, 1840.0, 1240.0, 930.0, 750.0])
KVCO = 5e9
VDD = 0.7
SAMPLE = 0.5e-12


def case_record(name):
    def record(delay):
        table = waveform.read_table(CASES / name)
        return table["time"], table["v(ref)"], table["i(vctrl)"]
    return record


def model_pump(up, down, steady, reset=60e-12):
    """A pump that the detector drives: up from the reference edge and dn from fb's, both until the later edge
    plus the reset, and a steady current on vctrl. The edges cross half the supply 15 ps after 1 ns and every
    period after."""
    def record(delay):
        time = np.arange(0.0, bench.STOP + SAMPLE, SAMPLE)
        reference = 1.015e-9 + PERIOD * np.arange(3)
        current = np.full(time.size, steady)
        for edge in reference:
            end = max(edge, edge + delay) + reset
            current += up * ((time >= edge) & (time < end)) - down * ((time >= edge + delay) & (time < end))
        corners = [(edge + shift, high) for edge in reference
                   for shift, high in ((-15e-12, 0), (15e-12, 1), (1.985e-9, 1), (2.015e-9, 0))]
        level = VDD * np.interp(time, *zip(*corners))
        return time, level, current
    return record


@pytest.fixture
def stubbed_seed(tmp_path, monkeypatch):
    state = {"pump": {"up_a": 40e-6, "down_a": 40e-6, "leakage_a": 1e-11}, "record": None, "delays": []}
    monkeypatch.setattr(bench.pump, "seed_netlist", lambda folder, text, seed, sigma: f"blocks_seed{seed}.spice")
    monkeypatch.setattr(bench.pump, "seed_pump_run", lambda *args: dict(state["pump"]))
    monkeypatch.setattr(bench.detector, "detector_lines", lambda *args, fb_delay=0.0: [fb_delay])

    def transient(folder, name, lines):
        state["delays"].append(lines[0])
        time, reference, current = state["record"](lines[0])
        grid = np.arange(0.0, min(time[-1], bench.STOP), SAMPLE)
        rows = np.column_stack([grid, np.interp(grid, time, reference), np.interp(grid, time, current)])
        np.savetxt(Path(folder) / f"{name}.txt", rows, header="time v(ref) i(vctrl)", comments="")

    monkeypatch.setattr(bench, "transient", transient)

    def run():
        return bench.seed_run(tmp_path, "", 1, 0.02, VDD, 25.0, 3, 0.34, IMPEDANCE, KVCO, None)
    state["run"] = run
    return state


def by_hand(current_a):
    """First sideband of a first harmonic current through the first |Z|, as spur_dbc has it."""
    return 20 * math.log10(KVCO * current_a * IMPEDANCE[0] / bench.REFERENCE_HZ / 2)


def test_seed_with_the_down_pair_swapped(stubbed_seed, capsys):
    # -30 uA whenever dn is low, +40 uA in the 60 ps reset pulse: a net -115.8 fC, the pulse's 70 uA at the first
    # harmonic 2.1 uA, and the steady part 57.9 uA
    stubbed_seed.update(record=case_record("spur_down_swapped.txt"), pump={"up_a": 10e-6, "down_a": 0.0,
                                                                         "leakage_a": 1e-11})
    figures = stubbed_seed["run"]()
    harmonic = 2 * 70e-6 * 60e-12 / PERIOD * np.sinc(60e-12 / PERIOD)
    assert figures["charge_fc"] == pytest.approx(-115.8, abs=0.05)
    assert figures["spur_1_dbc"] == pytest.approx(by_hand(harmonic + 2 * 115.8e-15 / PERIOD), abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(6.44, abs=0.01)
    assert (figures["locked"], figures["runs"], figures["spur_harmonic"]) == (0, 1, 1)
    assert "offset_ps" not in figures
    assert "a pump current is not positive" in capsys.readouterr().err


def test_seed_whose_net_charge_never_moves(stubbed_seed, capsys):
    # -4 uA steady and +24 uA in the reset pulse, whatever fb does: -14.56 fC, 364 ps of offset at 40 uA, and the
    # second run moves nothing. Its sideband of -11 dBc is held at the carrier.
    stubbed_seed["record"] = case_record("spur_steady_sink.txt")
    figures = stubbed_seed["run"]()
    assert stubbed_seed["delays"] == pytest.approx([0.0, 14.56e-15 / 40e-6], abs=0.1e-12)
    harmonic = 2 * 24e-6 * 60e-12 / PERIOD * np.sinc(60e-12 / PERIOD)
    assert figures["spur_1_dbc"] == pytest.approx(by_hand(harmonic + 2 * 14.56e-15 / PERIOD), abs=0.01)
    assert figures["spur_1_dbc"] == pytest.approx(-11.06, abs=0.01)
    assert figures["spur_dbc"] == 0.0
    assert (figures["locked"], figures["runs"]) == (0, 2)
    assert "not towards zero" in capsys.readouterr().err


def test_seed_beyond_a_quarter_period(stubbed_seed, capsys):
    # -16 fC of steady sink against an up current of 10 uA puts fb 1.6 ns late
    stubbed_seed.update(record=model_pump(40e-6, 40e-6, -4e-6), pump={"up_a": 10e-6, "down_a": 40e-6,
                                                                       "leakage_a": 1e-11})
    figures = stubbed_seed["run"]()
    assert (figures["locked"], figures["runs"]) == (0, 1)
    assert figures["spur_dbc"] >= 0.0
    assert "quarter of the reference period" in capsys.readouterr().err


def test_seed_locks_in_one_run_near_coincidence(stubbed_seed):
    # up 10% over down in the reset pulse: 0.24 fC, fb 6 ps early, as spur.locked has it
    stubbed_seed["record"] = model_pump(44e-6, 40e-6, 0.0)
    figures = stubbed_seed["run"]()
    assert (figures["locked"], figures["runs"]) == (1, 1)
    assert figures["offset_ps"] == pytest.approx(0.24e-15 / 40e-6 * 1e12, abs=0.1)


@pytest.mark.parametrize("effective, expected", [(44e-6, 400e-12 - 1.6e-15 / 40e-6), (50e-6, 16e-15 / 50e-6),
                                                 (34e-6, 16e-15 / 34e-6)])
def test_seed_locks_in_two_runs_where_the_charge_is_linear(stubbed_seed, effective, expected):
    # A 4 uA steady sink, -16 fC, with pump currents 10% and 25% over, and 15% under, the measured 40 uA. The
    # second run, 400 ps late, leaves +1.6, +4.0 and -2.4 fC. The first is 40 ps of the measured current, within
    # the pulse model's reach; the others take the two runs' line to where the charge is zero.
    stubbed_seed["record"] = model_pump(effective, effective, -4e-6)
    figures = stubbed_seed["run"]()
    assert (figures["locked"], figures["runs"]) == (1, 2)
    assert stubbed_seed["delays"][1] == pytest.approx(400e-12, abs=0.1e-12)
    assert figures["offset_ps"] == pytest.approx(-expected * 1e12, abs=0.5)

    # the same pump run once where its charge is zero
    time, reference, current = model_pump(effective, effective, -4e-6)(16e-15 / effective)
    phasors, charge = spur.harmonics(time, current, bench.WINDOW, PERIOD, 5)
    assert abs(charge) < 0.02e-15
    assert figures["spur_dbc"] == pytest.approx(spur.worst(spur.spur_dbc(np.abs(phasors) * IMPEDANCE, KVCO,
                                                                         250e6 * np.arange(1, 6)))[0], abs=0.1)


def test_seed_with_a_missing_record_fails(stubbed_seed, monkeypatch):
    monkeypatch.setattr(bench, "transient", lambda folder, name, lines: None)
    with pytest.raises(WaveformError):
        stubbed_seed["run"]()


def test_seed_with_a_garbled_record_fails(stubbed_seed, monkeypatch):
    def transient(folder, name, lines):
        (Path(folder) / f"{name}.txt").write_text((CASES / "spur_garbled.txt").read_text())

    monkeypatch.setattr(bench, "transient", transient)
    with pytest.raises(WaveformError):
        stubbed_seed["run"]()


# BENCH FIGURES
def seed_figures(spur_dbc, locked, up=40e-6, down=40e-6):
    figures = {"up_a": up, "down_a": down, "leakage_a": 2e-11, "locked": locked, "spur_dbc": spur_dbc,
               "runs": 1}
    if locked:
        figures["offset_ps"] = -12.0
    return figures


@pytest.fixture
def stubbed_bench(tmp_path, monkeypatch):
    from types import SimpleNamespace

    curve = SimpleNamespace(gain=lambda voltage: KVCO)
    found = SimpleNamespace(choices={(32, 4): 0.34}, curves={4: curve}, classes={(32, 4): (None, 5)})
    (tmp_path / "blocks.spice").write_text("")
    monkeypatch.setattr(bench.decks, "open_bench", lambda *args, **kwargs: ("tt", tmp_path))
    monkeypatch.setattr(bench.block_decks, "header_parameters",
                        lambda folder: {"vdd": VDD, "mmsamples": 2, "vthsigma": 0.02, "temp": 25.0})
    monkeypatch.setattr(bench.oscillator, "loop_choices", lambda *args, **kwargs: found)
    monkeypatch.setattr(bench.oscillator, "kept_band", lambda *args: 4)
    monkeypatch.setattr(bench.pump, "seed_pump_run", lambda *args: None)
    monkeypatch.setattr(bench, "filter_impedance", lambda folder, vdd: IMPEDANCE)
    monkeypatch.setattr(sys, "argv", ["spur"])
    seeds = {}
    monkeypatch.setattr(bench, "seed_run", lambda folder, text, seed, *args: dict(seeds[seed]))
    return seeds


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_bench_takes_the_unlocked_seed_as_worst_in_either_order(stubbed_bench, capsys, order):
    cases = {1: seed_figures(-55.0, 1), 2: seed_figures(0.0, 0, up=10e-6, down=-10e-6)}
    stubbed_bench.update({seed: cases[place] for seed, place in zip((1, 2), order)})
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    unlocked = order.index(2) + 1
    assert figures["spur_dbc"] == 0.0
    assert figures["spur_worst_seed"] == unlocked
    assert figures["unlocked_seeds"] == 1
    assert figures["offset_worst_seed"] == 3 - unlocked
    assert figures["mismatch_worst_seed"] == 3 - unlocked
    assert f"seed{unlocked}_mismatch_pct" not in figures
