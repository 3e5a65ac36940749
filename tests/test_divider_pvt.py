import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sim import divider, divider_pvt
from sim.divider_pvt import ReportError, chirp_figures, parse_point, point_rows, read_point, worst

CASES = Path(__file__).parent / "cases" / "divider_pvt"
ROOT = Path(__file__).resolve().parent.parent


def chirp_record(free_hz, low_hz, high_hz):
    """Rising edges of a divider that tracks half the chirp between the edges and runs free outside them."""
    time = np.arange(0, divider.CHIRP_SETTLE + divider.CHIRP_SWEEP, 0.2e-12)
    injected = divider.chirp_frequency(time, free_hz)
    rate = np.where((injected >= low_hz) & (injected <= high_hz), injected / 2, free_hz / 2)
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def row(offset, half_range, place=("tt", 0.7, 25)):
    return (*place, 32, {"offset_pct": offset, "half_range_pct": half_range}, "")


# MEASUREMENT
@pytest.mark.parametrize("free_hz, low_hz, high_hz, offset", [
    (9.2e9, 8.7e9, 9.7e9, 15.0),
    (7.8e9, 7.4e9, 8.2e9, -2.5),
])
def test_chirp_record_gives_known_centre_and_offset(free_hz, low_hz, high_hz, offset):
    edges = divider.locking_edges(chirp_record(free_hz, low_hz, high_hz), free_hz)
    figures = chirp_figures(8e9, free_hz, edges["lock_low_hz"], edges["lock_high_hz"])
    assert figures["lock_low_ghz"] == pytest.approx(low_hz / 1e9, abs=0.005)
    assert figures["lock_high_ghz"] == pytest.approx(high_hz / 1e9, abs=0.005)
    assert figures["offset_pct"] == pytest.approx(offset, abs=0.1)


def test_figures_keep_sign_and_scale():
    fast = chirp_figures(8e9, 9.28e9, 8.7e9, 9.7e9)
    assert fast["centre_ghz"] == pytest.approx(9.2)
    assert fast["offset_pct"] == pytest.approx(15.0)
    assert fast["free_ghz"] == pytest.approx(4.64)
    assert fast["free_offset_pct"] == pytest.approx(16.0)
    assert fast["half_range_pct"] == pytest.approx(100 * 0.5 / 9.2)
    slow = chirp_figures(8e9, 7.2e9, 7.0e9, 7.4e9)
    assert slow["offset_pct"] == pytest.approx(-10.0)
    assert slow["free_offset_pct"] == pytest.approx(-10.0)


@pytest.mark.parametrize("values", [
    (8e9, 8e9, 8.4e9, 8.2e9),
    (8e9, 8e9, 8.2e9, 8.2e9),
    (8e9, float("nan"), 7.8e9, 8.2e9),
    (0.0, 8e9, 7.8e9, 8.2e9),
])
def test_figures_refuse_bad_edges(values):
    with pytest.raises(ReportError):
        chirp_figures(*values)


# COLLECTOR
def test_point_figures_and_failures_read():
    tt = read_point("tt_0.70_25", CASES)
    assert tt.figures[24]["offset_pct"] == pytest.approx(9.0)
    assert tt.figures[32]["band"] == 4
    assert tt.seconds == 700
    ff = read_point("ff_0.70_-40", CASES)
    assert 24 not in ff.figures
    assert ff.reasons[24] == "the locking range reaches an end of the chirp"
    unfinished = read_point("ss_0.665_-40", CASES)
    rows = point_rows([ff, unfinished])
    assert [(item[3], item[5]) for item in rows] == [
        (24, "the locking range reaches an end of the chirp"), (32, ""),
        (24, "run unfinished"), (32, "run unfinished")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_either_order(order):
    rows = [row(15.0, 4.0, ("ff", 0.7, -40)), row(-6.0, 3.0, ("ss", 0.665, 125)), row(9.0, 5.0)][::order]
    assert worst(rows, "offset_pct")[:3] == ("ff", 0.7, -40)
    assert worst(rows, "offset_pct", largest=False)[:3] == ("ss", 0.665, 125)
    assert worst(rows, "half_range_pct", largest=False)[:3] == ("ss", 0.665, 125)


def test_worst_skips_failed_rows():
    failed = ("ff", 0.7, -40, 24, None, "run unfinished")
    assert worst([failed, row(-3.0, 4.0)], "offset_pct")[4]["offset_pct"] == -3.0
    assert worst([failed], "offset_pct") is None


def test_crash_gives_its_last_line():
    point = parse_point("ss_0.70_25", "Traceback (most recent call last):\nKeyError: 'vdd'\nexit 1 after 3 s\n")
    assert point_rows([point])[0][5] == "exit 1 without figures, last printed 'KeyError: 'vdd''"


def test_garbled_figure_fails():
    with pytest.raises(ReportError, match="not a number"):
        read_point("ss_0.70_25", CASES)


def test_partial_ratio_fails():
    text = (CASES / "tt_0.70_25.txt").read_text()
    with pytest.raises(ReportError, match="lacks"):
        parse_point("tt_0.70_25", text.replace("n32_offset_pct = 5.00000\n", ""))


def test_missing_output_and_bad_name_fail(tmp_path):
    with pytest.raises(ReportError, match="has not run"):
        read_point("tt_0.70_125", CASES)
    with pytest.raises(ReportError):
        point_rows([parse_point("nokit_0.70_25", "")])


def test_document_written_between_markers(tmp_path):
    document = tmp_path / "divider.md"
    shutil.copyfile(CASES / "document.md", document)
    points = ["tt_0.70_25", "ff_0.70_-40", "ss_0.665_-40"]
    assert divider_pvt.main([*points, "--outputs", str(CASES), "--document", str(document)]) == 0
    text = document.read_text()
    assert text.startswith("# Divider bench") and text.rstrip().endswith("## Limits")
    table = [line for line in text.splitlines() if re.match(r"\| (tt|ss|ff) \|", line)]
    assert len(table) == 6
    assert "| ff | 0.70 | -40 | 24 | failed: the locking range reaches an end of the chirp |" in text
    assert "| ff | 0.70 | -40 | 32 | 6 | 0.330 | 8.000 | 4.640 | +16.0 | 8.700 | 9.700 | 9.200 | +15.0 | 5.4 |" in text
    assert "N = 32: the divider runs fastest against the ring at (ff, 0.70 V, -40 C), +15.0%" in text
    assert "N = 24: the divider runs fastest against the ring at (tt, 0.70 V, 25 C), +9.0%" in text
    assert divider_pvt.main([*points, "--outputs", str(CASES), "--document", str(document)]) == 0
    assert document.read_text() == text


def test_collector_refuses_garbled_or_missing(tmp_path):
    document = tmp_path / "divider.md"
    shutil.copyfile(CASES / "document.md", document)
    before = document.read_text()
    assert divider_pvt.main(["tt_0.70_25", "ss_0.70_25", "--outputs", str(CASES), "--document", str(document)]) == 1
    assert divider_pvt.main(["tt_0.70_25", "tt_0.70_125", "--outputs", str(CASES),
                             "--document", str(document)]) == 1
    assert document.read_text() == before
    document.write_text(before.replace(divider_pvt.END, ""))
    assert divider_pvt.main(["tt_0.70_25", "--outputs", str(CASES), "--document", str(document)]) == 1


def test_makefile_points_agree():
    text = (ROOT / "Makefile").read_text()
    for name, values in (("PVT_PROCESSES", divider_pvt.PROCESSES), ("PVT_SUPPLIES", divider_pvt.SUPPLIES),
                         ("PVT_TEMPERATURES", divider_pvt.TEMPERATURES)):
        assert re.search(rf"^{name} \?= (.*)$", text, re.MULTILINE).group(1).split() == list(values)


# LAG OF THE ONE-WAY CHIRP
@pytest.mark.parametrize("centre_hz, half_share", [
    (8.4e9, 0.035), (8.4e9, 0.05), (6.5e9, 0.035), (8.7e9, 0.07), (6.6e9, 0.085), (9.2e9, 0.075),
])
def test_adler_chirp_reads_centre_high(centre_hz, half_share):
    chirp = SimpleNamespace(stop=divider.CHIRP_SETTLE + divider.CHIRP_SWEEP,
                            frequency=lambda time: divider.chirp_frequency(time, centre_hz),
                            phase=lambda time: divider.chirp_phase(time, centre_hz))
    edges = divider.adler_edges(chirp, centre_hz, centre_hz * half_share)
    read = divider.locking_edges(edges, centre_hz)
    figures = chirp_figures(centre_hz, centre_hz, read["lock_low_hz"], read["lock_high_hz"])
    assert 0.1 < figures["offset_pct"] < 3.0
    assert 0.95 < figures["half_range_pct"] / (100 * half_share) < 1.35


# SPREAD
def spread_offsets(order):
    offsets = {("ff", 0.665, -40.0, 24): 19.0, ("ff", 0.735, 125.0, 32): 9.0,
               ("ss", 0.665, -40.0, 24): 7.0, ("ss", 0.665, 125.0, 32): 2.0}
    keys = list(offsets) if order else list(reversed(offsets))
    return {key: offsets[key] for key in keys}


@pytest.mark.parametrize("order", [True, False])
def test_spread_terms_give_known_ends_and_terms(order):
    terms = divider_pvt.spread_terms(spread_offsets(order))
    assert terms["fastest"] == ("ff", 0.665, -40.0, 24)
    assert terms["slowest"] == ("ss", 0.665, 125.0, 32)
    assert terms["spread"] == pytest.approx(17.0)
    assert terms["process"] == pytest.approx(14.0 - 4.5)
    assert terms["temperature"] == pytest.approx(13.0 - 5.5)
    assert terms["ratio"] == pytest.approx(13.0 - 5.5)


def test_spread_term_without_one_end_is_none():
    terms = divider_pvt.spread_terms({("tt", 0.7, 25.0, 24): 10.0, ("tt", 0.7, 25.0, 32): 8.0})
    assert terms["process"] is None and terms["temperature"] is None
    assert terms["ratio"] == pytest.approx(2.0)
    assert "process_term_pct = none" in divider_pvt.spread_lines({("tt", 0.7, 25.0, 24): 10.0})


@pytest.mark.parametrize("offsets", [{}, {("tt", 0.7, 25.0, 24): float("nan")}, {("tt", 0.7, 24): 1.0},
                                     {("tt", 0.7, 25.0, 24): "10"}])
def test_spread_terms_refuse_missing_or_garbled_offsets(offsets):
    with pytest.raises(ReportError):
        divider_pvt.spread_terms(offsets)


def test_free_frequency_counts_rising_edges_in_input_frequency():
    edges = divider.CHIRP_SETTLE + np.arange(1, 20) / 4.2e9
    assert divider.free_frequency(edges) == pytest.approx(8.4e9)
    early = np.concatenate([np.arange(1, 5) / 1e9, edges])
    assert divider.free_frequency(early) == pytest.approx(8.4e9)


@pytest.mark.parametrize("edges", [[], [6e-9, 6.1e-9, 6.2e-9], [6e-9, 6.2e-9, 6.1e-9, 6.3e-9, 6.4e-9],
                                   [6e-9, 6.1e-9, float("nan"), 6.3e-9, 6.4e-9]])
def test_free_frequency_refuses_too_few_or_garbled_edges(edges):
    with pytest.raises(divider.DividerError):
        divider.free_frequency(edges)
