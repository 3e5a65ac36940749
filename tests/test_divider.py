import math
from pathlib import Path

import numpy as np
import pytest

from benches import divider as bench
from sim import divider
from sim.divider import DividerError, PastSpan, RatioFail

CASES = Path(__file__).parent / "cases"
UP = divider.edge_chirp(8e9, 0.12, 1e-9, 0.025e9, 0.5e-9)
DOWN = divider.edge_chirp(8e9, -0.12, 1e-9, 0.025e9, 0.5e-9)
CHIRP = divider.Chirp((0.0, 1.5e-9, 13.5e-9, 25.5e-9, 26.5e-9), (6.8e9, 6.8e9, 9.2e9, 6.8e9, 6.8e9))


def output_edges(chirp, output_hz, step=0.5e-12):
    """Rising output edges of a divider whose output frequency is output_hz(time, input_hz)."""
    time = np.arange(0.0, chirp.stop, step)
    frequency = output_hz(time, chirp.frequency(time))
    phase = np.concatenate([[0.3], 0.3 + np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    whole = np.floor(phase)
    index = np.flatnonzero(np.diff(whole) > 0)
    return time[index] + (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index]) * step


def hard_lock(low, high, free):
    """Locked to half the input between low and high, free-running outside."""
    return lambda time, input_hz: np.where((input_hz >= low) & (input_hz <= high), input_hz / 2, free)


# CHIRP
def test_chirp_phase_integrates_its_frequency():
    time = np.linspace(0, CHIRP.stop, 20001)
    slope = np.gradient(CHIRP.phase(time), time)
    assert slope[100:-100] == pytest.approx(CHIRP.frequency(time)[100:-100], rel=1e-4)
    assert CHIRP.phase(CHIRP.times[1]) == pytest.approx(6.8e9 * 1.5e-9)


def test_chirp_expression_follows_the_phase():
    expression = CHIRP.spice_phase()
    for time in np.linspace(0, CHIRP.stop, 37):
        value = eval(_ternary(expression), {"time": time})
        assert value == pytest.approx(float(CHIRP.phase(time)), abs=1e-6)


def _ternary(expression):
    """ngspice's nested (c ? a : b) as Python, for the nesting that spice_phase writes."""
    text = expression
    while "?" in text:
        start = text.rindex("(time <")
        depth, end = 0, start
        for end in range(start, len(text)):
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            if depth == 0:
                break
        inner = text[start + 1:end]
        condition, rest = inner.split("?", 1)
        first, second = _split_colon(rest)
        text = text[:start] + f"(({first}) if {condition.strip()} else ({second}))" + text[end + 1:]
    return text


def _split_colon(text):
    depth = 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ":" and depth == 0:
            return text[:index], text[index + 1:]
    raise ValueError(text)


def test_chirp_knots_must_rise():
    with pytest.raises(DividerError):
        divider.Chirp((0.0, 2e-9, 1e-9), (8e9, 8e9, 9e9))
    with pytest.raises(DividerError):
        divider.Chirp((0.0, 1e-9), (8e9, -1.0))


# LOCKING EDGES
def test_edge_chirps_sweep_from_the_centre():
    assert UP.hz == (8e9, 8e9, 8.96e9, 8.96e9) and DOWN.hz == (8e9, 8e9, 7.04e9, 7.04e9)
    assert UP.times[2] - UP.times[1] == pytest.approx(4.8e-9)
    wide = divider.wider(DOWN, 1.6)
    assert wide.hz[2] == pytest.approx(8e9 * (1 - 0.192))
    assert wide.times[2] - wide.times[1] == pytest.approx(1.6 * 4.8e-9)


def test_edges_from_a_known_record():
    locked = hard_lock(7.5e9, 8.7e9, 4.05e9)
    assert divider.read_exit(output_edges(DOWN, locked), DOWN) == pytest.approx(7.5e9, abs=50e6)
    assert divider.read_exit(output_edges(UP, locked), UP) == pytest.approx(8.7e9, abs=50e6)


def test_adler_lag_is_removed():
    low_edges, high_edges = divider.adler_edges(DOWN, 8.1e9, 0.4e9), divider.adler_edges(UP, 8.1e9, 0.4e9)
    low_read, high_read = divider.read_exit(low_edges, DOWN), divider.read_exit(high_edges, UP)
    low, high, errors = divider.corrected_edges(low_edges, DOWN, high_edges, UP)
    assert high_read - 8.5e9 > 0.1 * 0.4e9 and 7.7e9 - low_read > 0.1 * 0.4e9
    assert low == pytest.approx(7.7e9, abs=0.02 * 0.4e9)
    assert high == pytest.approx(8.5e9, abs=0.02 * 0.4e9)
    assert errors[0] < 0 < errors[1]


@pytest.mark.parametrize("half_pct, tracking_pct", [
    (3.1, -2.1), (3.1, 0.0), (3.5, -2.1), (3.5, 2.1), (4.0, -3.7), (4.0, 3.7), (5.0, -2.1), (5.0, 2.1),
    (5.7, -3.7), (5.7, 3.7),
])
def test_lag_correction_within_its_documented_error(half_pct, tracking_pct):
    centre = 8e9 / (1 + tracking_pct / 100)
    half = centre * half_pct / 100
    runs = []
    for sign in (-1, 1):
        for span in (bench.EDGE_SPAN, bench.WIDE_SPAN):
            chirp = divider.edge_chirp(8e9, sign * span, bench.EDGE_HOLD, bench.EDGE_RATE, bench.EDGE_TAIL)
            edges = divider.adler_edges(chirp, centre, half)
            try:
                divider.read_exit(edges, chirp)
            except PastSpan:
                continue
            runs += [edges, chirp]
            break
    low, high, _ = divider.corrected_edges(*runs)
    assert low == pytest.approx(centre - half, abs=0.015 * half)
    assert high == pytest.approx(centre + half, abs=0.015 * half)


def end_chirp(vco, half, sign, past=0.6):
    start = vco - sign * 0.5 * half
    return divider.edge_chirp(start, (vco + sign * past * half) / start - 1, bench.EDGE_HOLD, bench.EDGE_RATE,
                              bench.EDGE_TAIL)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.9, 1.1])
def test_one_edge_read_across_the_vco(sign, offset):
    vco, half = 8e9, 0.8e9
    centre = vco - sign * offset * half
    chirp = end_chirp(vco, half, sign)
    edges = divider.adler_edges(chirp, centre, half)
    edge, error = divider.corrected_edge(edges, chirp, half)
    assert edge == pytest.approx(centre + sign * half, abs=0.015 * half)
    assert sign * error > 0
    assert divider.holds_vco(edges, chirp, vco, half) == (offset < 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_range_past_the_sweep_holds_the_vco(sign):
    vco, half = 8e9, 0.8e9
    chirp = end_chirp(vco, half, sign)
    edges = divider.adler_edges(chirp, vco - sign * 0.3 * half, half)
    with pytest.raises(PastSpan):
        divider.read_exit(edges, chirp)
    assert divider.holds_vco(edges, chirp, vco, half)
    with pytest.raises(DividerError, match="too near"):
        short = end_chirp(vco, half, sign, past=0.05)
        divider.holds_vco(divider.adler_edges(short, vco - sign * 0.3 * half, half), short, vco, half)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_range_that_misses_the_start_does_not_hold_the_vco(sign):
    vco, half = 8e9, 0.8e9
    chirp = end_chirp(vco, half, sign)
    edges = divider.adler_edges(chirp, vco - sign * 2.2 * half, half)
    assert not divider.holds_vco(edges, chirp, vco, half)


def test_a_chirp_that_misses_the_vco_judges_nothing():
    chirp = end_chirp(8e9, 0.8e9, 1)
    edges = divider.adler_edges(chirp, 7.5e9, 0.8e9)
    with pytest.raises(DividerError, match="across"):
        divider.holds_vco(edges, chirp, 9e9, 0.8e9)


def test_one_edge_needs_a_half_range():
    chirp = divider.edge_chirp(7.2e9, 0.15, bench.EDGE_HOLD, bench.EDGE_RATE, bench.EDGE_TAIL)
    edges = divider.adler_edges(chirp, 7.4e9, 0.8e9)
    with pytest.raises(DividerError, match="half range"):
        divider.corrected_edge(edges, chirp, 0.0)


def test_longest_run_takes_the_earlier_of_equal_runs():
    assert divider.longest_run([0, 1, 1, 0, 1, 1, 0, 0]) == (1, 2)
    assert divider.longest_run([0, 1, 0, 1, 1, 1, 0, 0]) == (3, 3)
    assert divider.longest_run([0] * 8) == (0, 0)


def test_narrow_range_far_off_centre_is_not_read():
    centre = 8e9 / 1.021
    half = 0.031 * centre
    with pytest.raises(DividerError, match="lag"):
        divider.corrected_edges(divider.adler_edges(DOWN, centre, half), DOWN, divider.adler_edges(UP, centre, half), UP)


def test_swapped_chirps_fail():
    low_edges, high_edges = divider.adler_edges(DOWN, 8.1e9, 0.4e9), divider.adler_edges(UP, 8.1e9, 0.4e9)
    with pytest.raises(DividerError):
        divider.corrected_edges(high_edges, UP, low_edges, DOWN)


def test_lag_beyond_the_range_fails():
    low_edges, high_edges = divider.adler_edges(DOWN, 8e9, 0.2e9), divider.adler_edges(UP, 8e9, 0.2e9)
    with pytest.raises(DividerError, match="lag"):
        divider.corrected_edges(low_edges, DOWN, high_edges, UP)


@pytest.mark.parametrize("chirp", [UP, DOWN])
def test_no_lock_fails(chirp):
    edges = output_edges(chirp, lambda time, input_hz: np.full_like(time, 3.5e9))
    with pytest.raises(DividerError, match="no lock"):
        divider.read_exit(edges, chirp)


def test_lock_past_the_span_fails():
    edges = output_edges(DOWN, hard_lock(6.9e9, 8.5e9, 4.05e9))
    with pytest.raises(PastSpan, match="end of the chirp"):
        divider.read_exit(edges, DOWN)


def test_range_off_the_centre_fails():
    edges = output_edges(DOWN, hard_lock(8.2e9, 8.7e9, 4.6e9))
    with pytest.raises(DividerError, match="no lock|before the sweep"):
        divider.read_exit(edges, DOWN)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_garbled_record_fails(edges):
    with pytest.raises(DividerError):
        divider.read_exit(edges, UP)


# RATIO
def test_ratio_from_known_edges():
    assert divider.lock_ratio(7.6e9, 8.4e9, 8.1e9) == pytest.approx(4.0)
    assert divider.lock_ratio(7.6e9, 8.4e9, 7.7e9) == pytest.approx(4.0 / 3.0)
    assert divider.lock_ratio(7.6e9, 8.4e9, 8.0e9) == math.inf


@pytest.mark.parametrize("values", [(8.4e9, 7.6e9, 8.0e9), (7.6e9, float("nan"), 8.0e9), (7.6e9, 8.4e9, 0.0)])
def test_ratio_refuses_bad_edges(values):
    with pytest.raises(DividerError):
        divider.lock_ratio(*values)


@pytest.mark.parametrize("cases", [[(3.1, "a"), (1.7, "b"), (2.5, "c")], [(2.5, "c"), (1.7, "b"), (3.1, "a")]])
def test_worst_in_either_order(cases):
    assert divider.worst_case(cases) == (1.7, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(DividerError):
        divider.worst_case([])
    with pytest.raises(DividerError):
        divider.worst_case([(float("nan"), "a"), (2.0, "b")])


# TRIM
@pytest.mark.parametrize("locks, code", [
    ([1, 1, 1, 0, 0, 0, 0, 0], 1),
    ([0, 0, 0, 0, 0, 1, 1, 1], 6),
    ([0, 1, 1, 1, 1, 0, 0, 0], 2),
    ([1, 1, 1, 1, 1, 1, 1, 0], 3),
    ([0, 1, 1, 1, 1, 1, 1, 1], 4),
    ([1, 1, 1, 0, 1, 1, 1, 0], 1),
    ([1, 1, 0, 1, 1, 1, 0, 0], 4),
    ([1] * 8, 3),
])
def test_middle_code(locks, code):
    assert divider.trim_code(locks) == code


@pytest.mark.parametrize("locks", [[0] * 8, [0, 0, 1, 1, 0, 0, 1, 0]])
def test_trim_fails_as_the_logic_does(locks):
    with pytest.raises(RatioFail):
        divider.trim_code(locks)


def test_trim_needs_eight_codes():
    with pytest.raises(DividerError):
        divider.trim_code([1, 1, 1])


def test_coherent_codes_from_a_known_record():
    start, hold = 0.5e-9, 2e-9
    locked = (2, 3, 4, 5, 7)

    def output(time, input_hz):
        code = np.clip(((time - start) // hold).astype(int), 0, 7)
        return np.where(np.isin(code, locked), input_hz / 2, 3.7e9 + 0.02e9 * code)

    chirp = divider.Chirp((0.0, start + 8 * hold), (8e9, 8e9))
    edges = output_edges(chirp, output)
    assert divider.trim_locks(edges, 8e9, start, hold, 0.75e-9) == [c in locked for c in range(8)]
    expected = [4e9 if code in locked else 3.7e9 + 0.02e9 * code for code in range(8)]
    assert divider.code_frequencies(edges, start, hold, 0.75e-9) == pytest.approx(expected, rel=2e-3)


def test_two_edges_of_a_slow_output_judge_a_code():
    start, hold, settle = 0.5e-9, 1.75e-9, 0.75e-9
    chirp = divider.Chirp((0.0, start + 8 * hold), (6e9, 6e9))
    locked = divider.trim_locks(output_edges(chirp, lambda time, input_hz: input_hz / 2), 6e9, start, hold, settle)
    slipping = divider.trim_locks(output_edges(chirp, lambda time, input_hz: np.full_like(time, 2.85e9)), 6e9,
                                  start, hold, settle)
    assert locked == [True] * 8 and slipping == [False] * 8


def test_coherence_refuses_a_garbled_record():
    with pytest.raises(DividerError):
        divider.trim_locks([3e-9, 2e-9, 4e-9, 5e-9], 8e9, 0.5e-9, 2e-9, 0.75e-9)


def locking_at(lock_at, free_hz):
    """Free-running at free_hz until lock_at, then at half the input."""
    return lambda time, input_hz: np.where(time >= lock_at, input_hz / 2, free_hz)


@pytest.mark.parametrize("beat_hz, locked", [(0.07e9, True), (-0.07e9, True), (0.14e9, False), (-0.14e9, False)])
def test_coherence_of_one_window(beat_hz, locked):
    chirp = divider.Chirp((0.0, 4e-9), (8e9, 8e9))
    edges = output_edges(chirp, lambda time, input_hz: input_hz / 2 + beat_hz)
    assert divider.window_locks(edges, 8e9, 2.5e-9, 3.5e-9) is locked


def test_coherence_window_must_be_ordered_and_fed():
    edges = output_edges(divider.Chirp((0.0, 4e-9), (8e9, 8e9)), lambda time, input_hz: input_hz / 2)
    with pytest.raises(DividerError):
        divider.window_locks(edges, 8e9, 3.5e-9, 2.5e-9)
    with pytest.raises(DividerError):
        divider.window_locks(edges[::-1], 8e9, 2.5e-9, 3.5e-9)
    with pytest.raises(DividerError):
        divider.window_locks([], 8e9, 2.5e-9, 3.5e-9)


@pytest.mark.parametrize("free_hz", [3.0e9, 5.0e9])
def test_lock_time_of_a_known_record(free_hz):
    chirp = divider.Chirp((0.0, 6e-9), (8e9, 8e9))
    edges = output_edges(chirp, locking_at(2e-9, free_hz))
    # A beat of one output cycle a nanosecond leaves a window coherent once under 0.1 ns of it falls before 2 ns
    assert divider.lock_time(edges, 8e9, 0.0, 6e-9, 1e-9) == pytest.approx(1.9e-9, abs=0.3e-9)
    assert divider.lock_time(edges, 8e9, 1e-9, 6e-9, 1e-9) == pytest.approx(0.9e-9, abs=0.3e-9)
    assert divider.lock_time(edges, 8e9, 3e-9, 6e-9, 1e-9) == 0.0


def test_lock_time_of_a_divider_that_never_locks():
    edges = output_edges(divider.Chirp((0.0, 6e-9), (8e9, 8e9)), locking_at(7e-9, 3.7e9))
    assert divider.lock_time(edges, 8e9, 0.0, 6e-9, 1e-9) is None


def test_lock_time_needs_a_span_and_edges():
    edges = output_edges(divider.Chirp((0.0, 6e-9), (8e9, 8e9)), locking_at(2e-9, 3e9))
    with pytest.raises(DividerError):
        divider.lock_time(edges, 8e9, 6e-9, 0.0, 1e-9)
    with pytest.raises(DividerError):
        divider.lock_time(edges, 8e9, 0.0, 0.5e-9, 1e-9)
    with pytest.raises(DividerError):
        divider.lock_time(edges[:2], 8e9, 0.0, 6e-9, 1e-9)


@pytest.mark.parametrize("locks, done, codes", [
    ([0, 1, 0, 1, 1, 1, 0, 0], (), [0, 2, 6]),
    ([0, 1, 0, 1, 1, 1, 0, 0], (0, 2), [6]),
    ([1, 1, 1, 1, 0, 0, 0, 0], (), [4]),
    ([0, 0, 0, 0, 0, 1, 1, 1], (), [4]),
    ([1, 1, 0, 0, 1, 1, 1, 0], (), [2, 3, 7]),
    ([0] * 8, (), []),
    ([1] * 8, (), []),
])
def test_codes_to_run_again(locks, done, codes):
    assert divider.rerun_codes(locks, done) == codes


def test_codes_to_run_again_need_eight_results():
    with pytest.raises(DividerError):
        divider.rerun_codes([0, 1, 1, 1, 0])


def test_reruns_go_on_while_they_grow_the_run(monkeypatch, capsys):
    held = {3: True, 4: True, 5: False, 0: False}
    asked = []

    def fake_held_run(runs, name, band, point, code):
        asked.append(code)
        return held[code], 1.0 + code / 100, 0.4 + code / 1000, 1.2e-9 if held[code] else None

    monkeypatch.setattr(bench, "held_run", fake_held_run)
    locks, shares, levels = bench.rerun_trim(None, "held_b6", 6, {}, [0, 1, 1, 0, 0, 0, 0, 0], [0.9] * 8, [0.41] * 8)
    assert asked == [0, 3, 4, 5]
    assert locks == [False, True, True, True, True, False, False, False]
    assert shares[4] == pytest.approx(1.04) and shares[1] == 0.9
    assert levels[3] == pytest.approx(0.403) and levels[6] == 0.41
    assert "held_b6 code 4 run again from rest" in capsys.readouterr().err


def test_logic_reads_the_ends_of_the_run_until_both_hold(monkeypatch, capsys):
    holds = {0: False, 1: True, 5: True}
    asked = []

    def fake_end_run(runs, name, band, point, code, sign, vdiv, half_hz):
        asked.append((code, sign, vdiv))
        return holds[code]

    monkeypatch.setattr(bench, "end_run", fake_end_run)
    locks = bench.logic_locks(None, "end_b8", 8, {}, [1, 1, 1, 1, 1, 1, 0, 0], [0.40 + code / 100 for code in range(8)],
                              2, 0.3e9)
    assert locks == [False, True, True, True, True, True, False, False]
    assert asked == [(0, 1, pytest.approx(0.40)), (5, -1, pytest.approx(0.45)), (1, 1, pytest.approx(0.41))]
    assert divider.trim_code(locks) == 3
    assert "end_b8 code 0: its high edge does not hold f_vco" in capsys.readouterr().err


def test_logic_may_cut_the_run_below_three(monkeypatch):
    monkeypatch.setattr(bench, "end_run", lambda runs, name, band, point, code, *rest: code == 4)
    locks = bench.logic_locks(None, "end_b8", 8, {}, [0, 0, 1, 1, 1, 1, 0, 0], [0.4] * 8, 4, 0.3e9)
    assert locks == [False] * 4 + [True] + [False] * 3
    with pytest.raises(RatioFail):
        divider.trim_code(locks)


def test_rows_keep_their_order_on_workers(tmp_path):
    for name in (".spiceinit", "header.spice", "blocks.spice"):
        (tmp_path / name).write_text(name)
    tasks = [lambda place, index=index: (index, place.name, (place / "header.spice").read_text())
             for index in range(7)]
    rows = bench.run_rows(tmp_path, tasks, 3, ["blocks.spice"])
    assert [row[0] for row in rows] == list(range(7))
    assert {row[1] for row in rows} <= {"worker1", "worker2", "worker3"}
    assert all(row[2] == "header.spice" for row in rows)
    assert [row[1] for row in bench.run_rows(tmp_path, tasks[:2], 1, [])] == [tmp_path.name] * 2


def test_workers_need_the_run_folder_files(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    with pytest.raises(OSError):
        bench.run_rows(tmp_path, [lambda place: place], 2, ["blocks.spice"])


def test_trim_source_steps_through_the_codes():
    vdd, start, hold = 0.7, 0.5e-9, 2e-9
    for bit in (2, 1, 0):
        line = divider.trim_pwl(f"trim{bit}", bit, start, hold, vdd)
        values = [float(word) for word in line[line.index("(") + 1:-1].split()]
        times, levels = values[0::2], values[1::2]
        for code in range(8):
            middle = start + (code + 0.5) * hold
            assert np.interp(middle, times, levels) == pytest.approx(vdd * (code >> bit & 1))


# MISMATCH
def test_mismatch_on_the_divider_and_its_pass_devices():
    text = (CASES / "divider_devices.sp").read_text()
    drawn, count = divider.mismatch_text(text, 4, 0.02, {"ilfd": "N", "vreg": "Npass_div"})
    lines = {line.split()[0]: line for line in drawn.splitlines() if line and line[0] in "NRC"}
    expected = np.random.default_rng(4).normal(0.0, 0.02, 4)
    drawn_values = [float(lines[name].split("delvtrand=")[1].split()[0])
                    for name in ("Npass_div0", "Npass_div1", "Nmain", "Ntail")]
    assert count == 4
    assert drawn_values == pytest.approx(expected, abs=1e-6)
    for name in ("Nreplica", "Npass_vco0", "Nring", "Rsense", "Ctrim"):
        assert "delvtrand" not in lines[name]
    assert lines["Ntail"].endswith("$ sized for the test")
    assert divider.mismatch_text(text, 4, 0.02, {"ilfd": "N"})[0] != divider.mismatch_text(text, 5, 0.02,
                                                                                         {"ilfd": "N"})[0]


def test_mismatch_needs_its_subcircuits():
    text = (CASES / "divider_devices.sp").read_text()
    with pytest.raises(DividerError):
        divider.mismatch_text(text, 1, 0.02, {"ilfd": "N", "pump": "N"})


# DIVIDER SUPPLY
def test_supply_standin_takes_the_vdiv_devices():
    text, gate, count = divider.supply_standin((CASES / "vreg_supply.sp").read_text())
    lines = text.splitlines()
    assert (gate, count) == ("gate", 3)
    assert lines[0] == ".subckt vdiv_supply gate vdiv vdd vss" and lines[-1] == ".ends vdiv_supply"
    assert [line.split()[0] for line in lines[1:-1]] == ["Npass_div0", "Npass_div1", "Npass_div2", "Cdecouple_div"]
    assert "nfin=1" in lines[2] and "delvtrand=0.012" in lines[3]


@pytest.mark.parametrize("old, new, message", [
    ("Npass_div2 vdiv gate", "Npass_div2 vdiv other", "gates"),
    ("Rsense sense vss", "Rsense vdiv vss", "neither"),
    ("Npass_div1 vdiv gate vdd vdd", "Npass_div1 vdiv gate vss vss", "not from vdd"),
    ("Nreplica replica gate vdd", "Nreplica replica gate vdiv", "other than by its drain"),
    (".subckt vreg vctrl en ibias_vco vring vdiv vdd vss", ".subckt vreg vctrl en ibias_vco vring vdd vss", "port"),
    (".subckt vreg", ".subckt regulator", "no subcircuit"),
    ("vctrl en ibias_vco vring vdiv vdd vss", "vctrl en ibias_vco vring vdiv vdd vss gate", "is a port"),
])
def test_supply_standin_refuses_what_it_cannot_copy(old, new, message):
    text = (CASES / "vreg_supply.sp").read_text()
    assert old in text
    with pytest.raises(DividerError, match=message):
        divider.supply_standin(text.replace(old, new, 1))


STACKED = """Npass_div0_top pass_leg0 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div0_bottom vdiv gate pass_leg0 vdd pmos_lvt l=40n nfin=1"""


def test_supply_standin_follows_a_stack_to_vdd():
    text = (CASES / "vreg_supply.sp").read_text()
    text = text.replace("Npass_div0 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 $ sized for the test", STACKED)
    standin, gate, count = divider.supply_standin(text)
    names = [line.split()[0] for line in standin.splitlines()[1:-1]]
    assert (gate, count) == ("gate", 4)
    assert names == ["Npass_div0_top", "Npass_div0_bottom", "Npass_div1", "Npass_div2", "Cdecouple_div"]


@pytest.mark.parametrize("old, new, message", [
    ("Npass_div0_top pass_leg0 gate vdd vdd", "Npass_div0_top pass_leg0 gate vss vdd", "not from vdd"),
    ("Npass_div0_top pass_leg0 gate", "Npass_div0_top pass_leg0 other", "gates"),
    ("Rsense sense vss", "Rsense pass_leg0 vss", "neither"),
    ("Nreplica replica gate vdd", "Nreplica replica gate pass_leg0", "inside the pass devices' stack"),
])
def test_supply_standin_refuses_a_stack_it_cannot_copy(old, new, message):
    text = (CASES / "vreg_supply.sp").read_text()
    text = text.replace("Npass_div0 vdiv gate vdd vdd pmos_lvt l=40n nfin=1 $ sized for the test", STACKED)
    assert old in text
    with pytest.raises(DividerError, match=message):
        divider.supply_standin(text.replace(old, new, 1))


def test_supply_standin_needs_a_device_on_vdiv():
    text = (CASES / "vreg_supply.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("Npass_div", "+")))
    with pytest.raises(DividerError, match="no device"):
        divider.supply_standin(text)


# BANDS
MIDS = {band: 10.4e9 / 1.06 ** band for band in range(16)}


def test_bracketing_bands_pick_the_nearest():
    targets = [6.0e9, 8.0e9]
    measured = {band: MIDS[band] for band in (4, 5, 8, 9, 10)}
    nearest = bench.bracketed(targets, measured)
    assert nearest[8.0e9] == 4 + int(abs(math.log(MIDS[5] / 8e9)) < abs(math.log(MIDS[4] / 8e9)))
    assert nearest[6.0e9] == min((8, 9, 10), key=lambda band: abs(math.log(MIDS[band] / 6e9)))
    assert bench.bracketed(targets, {4: MIDS[4], 8: MIDS[8]}) == {6.0e9: None, 8.0e9: None}


def test_next_bands_from_a_fit():
    wanted = bench.next_bands([8.0e9], {4: MIDS[4], 8: MIDS[8]})
    assert wanted == [5]
    with pytest.raises(bench.BenchError):
        bench.next_bands([8.0e9], {4: MIDS[4]})


# SIDEBAND TRANSFER
def test_sideband_gain_of_a_known_low_pass():
    pole, input_hz = 300e6, 8e9
    tones = [(100e6, 0.02), (310e6, 0.02), (730e6, 0.02)]
    time = np.arange(0, 30e-9, 0.5e-12)
    output = input_hz / 2 * time + 0.25
    for frequency, amplitude in tones:
        response = 1 / (1 + 1j * frequency / pole)
        output += amplitude / 2 * abs(response) * np.sin(2 * np.pi * frequency * time + np.angle(response))
    whole = np.floor(output)
    index = np.flatnonzero(np.diff(whole) > 0)
    edges = time[index] + (whole[index + 1] - output[index]) / (output[index + 1] - output[index]) * 0.5e-12
    measured = divider.sideband_gains(edges, input_hz, tones, 2e-9)
    for (frequency, _), (gain, shift) in zip(tones, measured):
        response = 1 / (1 + 1j * frequency / pole)
        assert gain == pytest.approx(abs(response), rel=0.02)
        assert shift == pytest.approx(math.degrees(np.angle(response)), abs=2)
    assert divider.adler_pole([tone[0] for tone in tones], [gain for gain, _ in measured]) == pytest.approx(
        pole, rel=0.03)


def test_pole_needs_falling_gains():
    with pytest.raises(DividerError):
        divider.adler_pole([100e6, 200e6], [1.2, 1.3])
    with pytest.raises(DividerError):
        divider.adler_pole([100e6], [0.9])
    with pytest.raises(DividerError, match="slips"):
        divider.adler_pole([60e6, 170e6, 410e6], [0.98, 10.4, 0.6])


# REPORT
def bench_results(failures=()):
    figures = {"ratio": 2.6, "half_range_pct": 7.0, "tracking_error_pct": -1.3, "vco_hz": 8.1e9, "low": 7.6e9,
               "high": 8.7e9, "lag_pct": 45.0}
    worse = dict(figures, ratio=1.4)
    return {"bands": [4, 5], "seed_band": 4, "mismatch_devices": 143, "failures": list(failures),
            "rows": [("b4", [0, 0, 1, 1, 1, 1, 0, 0], 3, {0: figures, 1: figures, 2: worse}),
                     ("seed1", [0, 1, 1, 1, 0, 0, 0, 0], 2, {1: figures})],
            "cases": [(2.6, (4, "low", 3, 0)), (2.6, (4, "mid", 3, 0)), (1.4, (4, "high", 3, 0)),
                      (2.6, (4, "mid", 2, 1))]}


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_report_names_the_worst_case(capsys):
    bench.report(bench_results())
    values = printed(capsys)
    assert values["lock_ratio"] == pytest.approx(1.4)
    assert (values["worst_band"], values["worst_point"], values["worst_code"], values["worst_seed"]) == (4, 2, 3, 0)
    assert values["trim_map_b4"] == 0b00111100
    assert values["trim_seed1"] == 2
    assert values["half_range_pct_b4_high"] == pytest.approx(7.0)


def test_report_without_every_figure_gives_no_ratio(capsys):
    bench.report(bench_results(["b5: ratio_fail, no trim code locks"]))
    assert "lock_ratio" not in printed(capsys)


@pytest.mark.parametrize("locks, code", [([0] * 8, None), ([0, 0, 0, 0, 0, 0, 1, 1], 6), ([1] * 8, 3)])
def test_longest_run_middle_ignores_the_length_rules(locks, code):
    assert divider.longest_run_middle(locks) == code


# EDGE SPANS
LOW, MID, HIGH = 0.15, 0.35, 0.55


def test_span_follows_the_farthest_reading_of_its_band_and_side():
    reach = bench.Reach()
    assert reach.span(4, 1, LOW) == bench.EDGE_SPAN
    reach.add(4, 1, LOW, 0.1)
    reach.add(4, 1, MID, 0.087)
    assert reach.span(4, 1, HIGH) == pytest.approx(0.13)
    assert reach.span(4, -1, LOW) == bench.EDGE_SPAN
    reach.add(4, -1, LOW, 0.071)
    assert reach.span(4, -1, MID) == pytest.approx(0.105)
    reach.add(4, 1, HIGH, 0.121)
    assert reach.span(4, 1, LOW) == pytest.approx(0.155)


def test_first_run_of_a_band_takes_the_same_control_point():
    reach = bench.Reach()
    for vctrl, offset in ((LOW, 0.1), (MID, 0.087), (HIGH, 0.077)):
        reach.add(4, 1, vctrl, offset)
    assert reach.span(5, 1, LOW) == pytest.approx(0.13)
    assert reach.span(5, 1, MID) == pytest.approx(0.12)
    assert reach.span(5, 1, 0.25) == pytest.approx(0.11)
    reach.add(5, 1, LOW, 0.02)
    assert reach.span(5, 1, MID) == bench.SPAN_FLOOR
    reach.add(6, 1, LOW, 0.28)
    assert reach.span(6, 1, MID) == bench.WIDE_SPAN
    assert reach.span(4, 1, MID) == pytest.approx(0.13)


@pytest.mark.parametrize("offset", [float("nan"), -0.05, 0.0, 1.5, None])
def test_span_refuses_a_garbled_reading(offset):
    with pytest.raises(DividerError):
        bench.Reach().add(4, 1, LOW, offset)


def test_short_chirp_reads_as_the_wide_one():
    centre, half = 8e9 * 1.005, 0.05 * 8e9 * 1.005
    chirps = {}
    for span in (0.1, bench.EDGE_SPAN, bench.WIDE_SPAN):
        chirps[span] = [divider.edge_chirp(8e9, sign * span, bench.EDGE_HOLD, bench.EDGE_RATE, bench.EDGE_TAIL)
                        for sign in (-1, 1)]
    readings = {span: [divider.read_exit(divider.adler_edges(chirp, centre, half), chirp) for chirp in pair]
                for span, pair in chirps.items()}
    corrected = {span: divider.corrected_edges(*(item for chirp in pair
                                                 for item in (divider.adler_edges(chirp, centre, half), chirp)))
                 for span, pair in chirps.items()}

    # The record past the sweep's end enters the lock window's last rate, by under 0.1% of the half range
    for span in (0.1, bench.EDGE_SPAN):
        assert readings[span] == pytest.approx(readings[bench.WIDE_SPAN], abs=1e-3 * half)
        assert corrected[span][:2] == pytest.approx(corrected[bench.WIDE_SPAN][:2], abs=1e-3 * half)
    assert readings[0.1][1] - readings[0.1][0] > 2.2 * half
    assert corrected[0.1][0] == pytest.approx(centre - half, abs=0.015 * half)
    assert corrected[0.1][1] == pytest.approx(centre + half, abs=0.015 * half)


def test_edge_run_again_over_the_wide_span(monkeypatch, tmp_path, capsys):
    centre, half = 8e9 * 0.985, 0.07 * 8e9 * 0.985
    spans = []

    def fake_divider_edges(folder, name, lines, vdd, phase):
        chirp = phase.__self__
        spans.append(round(abs(chirp.hz[2] / chirp.hz[0] - 1), 4))
        return divider.adler_edges(chirp, centre, half), None

    monkeypatch.setattr(bench, "divider_edges", fake_divider_edges)
    runs = bench.Runs(tmp_path, 0.7, 0.7, "blocks.spice", "blocks_supply.spice")
    runs.reach.add(4, 1, LOW, 0.06)
    point = {"hz": 8e9, "gate": 0.3, "vctrl": LOW}
    edges, chirp = bench.edge_run(runs, "chirp_b4_low_up", 4, point, 2, 1, 0.45, runs.reach)
    assert spans == [0.09, bench.WIDE_SPAN] and runs.reach.again == 1
    reading = runs.reach.readings[(4, 1)][-1]
    assert 0.09 - 0.015 < reading < bench.WIDE_SPAN
    assert "reaches past 9.0%, run again over 30%" in capsys.readouterr().err
    bench.edge_run(runs, "chirp_b4_mid_up", 4, point, 2, 1, 0.45, runs.reach)
    assert spans[-1] == pytest.approx(min(bench.WIDE_SPAN, math.ceil((reading + 0.03) * 200) / 200))
    assert runs.reach.again == 1


# RUN PROFILE
def test_profile_sums_runs_by_kind():
    ledger = [("vco_mid0", 3.2e-9, 6.0), ("trim_b4", 14.6e-9, 18.0), ("chirp_b4_low_down", 6.3e-9, 9.0),
              ("held_b4_c5", 4e-9, 3.0), ("chirp_b4_low_up", 8.7e-9, 12.0), ("trim_seed1", 14.6e-9, 24.0)]
    kinds = bench.profile(ledger)
    assert kinds["trim"] == (2, pytest.approx(29.2), pytest.approx(0.7))
    assert kinds["chirp"] == (2, pytest.approx(15.0), pytest.approx(0.35))
    assert kinds["vco"] == (1, pytest.approx(3.2), pytest.approx(0.1))
    assert kinds == bench.profile(ledger[::-1])


@pytest.mark.parametrize("record", [("trim_b4", -1e-9, 2.0), ("trim_b4", 1e-9, float("nan")), ("edge_b4", 1e-9, 2.0),
                                    ("chirp_b4_up", 0.0, 1.0)])
def test_profile_refuses_a_garbled_run(record):
    with pytest.raises(bench.BenchError):
        bench.profile([("trim_b5", 14.6e-9, 20.0), record])


# TRIM STEP
def test_trim_step_is_the_mean_step_about_the_middle_code():
    # 7 steps of 5% of a 4 GHz middle code
    assert divider.trim_step(3.3e9, 4.0e9, 3.3e9 + 7 * 0.2e9) == pytest.approx(0.05)
    assert divider.trim_step(3.9e9, 4.0e9, 4.1e9) == pytest.approx(0.2 / 28)


@pytest.mark.parametrize("low, middle, high", [(4.1e9, 4.0e9, 3.9e9), (3.9e9, 4.2e9, 4.1e9), (0.0, 4.0e9, 4.1e9)])
def test_trim_step_refuses_a_trim_that_does_not_rise(low, middle, high):
    with pytest.raises(DividerError):
        divider.trim_step(low, middle, high)


# EDGE RUNS THAT STOP
def edge_lines(shunt=True):
    lines = ["Divider edge", ".include header.spice", ".include blocks_seed1.spice", "tran 1p 1.0e-09 0 2.5e-12",
             "wrdata run.txt v(i) v(phase) v(vdiv)", ".end"]
    return lines[:2] + [f".option rshunt={bench.RSHUNT:g}"] + lines[2:] if shunt else lines


def stopping_simulator(stops, decks):
    """A stand-in for ngspice that stops with the time step too small on its first stops runs, then writes a
    record whose output rises every 100 ps against a phase of 4e9 t."""
    def simulate(folder, name, lines, length):
        decks.append(list(lines))
        if len(decks) <= stops:
            (Path(folder) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise bench.SimulationError(f"{name}: ngspice exited 1")
        time = np.arange(0.0, 1e-9, 1e-12)
        output = np.where((time % 100e-12) < 50e-12, 0.7, 0.0)
        rows = "\n".join(f"{t:.6e} {o:.3f} {4e9 * t:.6e} 0.5" for t, o in zip(time, output))
        (Path(folder) / f"{name}.txt").write_text("time v(i) v(phase) v(vdiv)\n" + rows + "\n")
    return simulate


def test_an_edge_run_that_stops_twice_runs_with_stronger_shunts(tmp_path, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(bench, "simulate", stopping_simulator(2, decks))
    edges, _ = bench.divider_edges(tmp_path, "run", edge_lines(), 0.7, lambda time: 4e9 * time)
    assert len(decks) == 3
    assert "tran 1p 1.0e-09 0 1e-12" in decks[1] and f".option rshunt={bench.RSHUNT:g}" in decks[1]
    assert "tran 1p 1.0e-09 0 1e-12" in decks[2] and ".option rshunt=1e+09" in decks[2]
    assert "1 nS to ground" in capsys.readouterr().err
    assert np.diff(edges) == pytest.approx(100e-12, rel=0.02)


def test_an_edge_run_that_stops_on_every_retry_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench, "simulate", stopping_simulator(10, decks))
    with pytest.raises(bench.SimulationError):
        bench.divider_edges(tmp_path, "run", edge_lines(), 0.7, lambda time: 4e9 * time)
    assert len(decks) == 3


def test_an_edge_deck_without_its_shunt_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", stopping_simulator(0, []))
    with pytest.raises(bench.BenchError, match="rshunt"):
        bench.divider_edges(tmp_path, "run", edge_lines(shunt=False), 0.7, lambda time: 4e9 * time)
