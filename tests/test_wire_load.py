import re
import shutil
from pathlib import Path

import pytest

from sim import wire_load
from sim.wire_load import (FAILED, GARBLED, NOT_PRINTED, NOT_RUN, UNFINISHED, ReportError, build_report,
                           judge, lookup, parse_output, read_output, split_document)

CASES = Path(__file__).parent / "cases" / "wire_load"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    folder.mkdir()
    for path in CASES.glob("*.*.*.txt"):
        shutil.copyfile(path, folder / path.name)
    return folder


@pytest.fixture
def document(tmp_path):
    path = tmp_path / "wire_load.md"
    shutil.copyfile(CASES / "document.md", path)
    return path


def generate(runs, document, *extra):
    return wire_load.main(["--limits", str(CASES / "limits.toml"), "--outputs", str(runs),
                           "--document", str(document), *extra])


def table_line(text, name, corner="tt"):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` | {corner} |")]
    assert len(lines) == 1, name
    return [part.strip() for part in lines[0].strip("|").split("|")]


# PARSER
def test_parser_reads_figures_command_and_ending():
    output = parse_output((CASES / "model.tt.0.15.txt").read_text())

    assert output.command.startswith("signoff sim signoff/pll.toml model --out")
    assert output.values["bandwidth_mhz"] == [9.0, 11.9]
    assert output.values["jitter_ps"] == [2.9]
    assert (output.status, output.seconds) == (0, 350)
    assert not output.garbled


def test_parser_skips_signoff_summary_and_prose():
    output = parse_output((CASES / "tuning.tt.0.3.txt").read_text())

    # The summary line carries overlap_pct=190 too; only the bench's own line counts, once
    assert output.values["overlap_pct"] == [190.0]
    assert "tuning" not in output.values and "row" not in output.values
    assert output.status == 1


def test_parser_marks_a_garbled_figure():
    output = parse_output((CASES / "garbled.txt").read_text())

    assert output.garbled == {"overlap_pct": 5}
    assert "overlap_pct" not in output.values
    assert output.values["low_ghz"] == [3.5]


def test_parser_takes_nan_as_garbled():
    output = parse_output("$ run\nlow_ghz = nan\nexit 0 after 1 s\n")
    assert "low_ghz" in output.garbled


# MARGINS
def test_min_row_met_and_missed():
    met = judge([206.0], low=200)
    missed = judge([190.0], low=200)

    assert met.margin == pytest.approx(6.0)
    assert missed.margin == pytest.approx(-10.0)


def test_max_row_met_and_missed():
    met = judge([3.668], high=6.0)
    missed = judge([6.3], high=6.0)

    assert met.margin == pytest.approx(2.332)
    assert missed.margin == pytest.approx(-0.3)


@pytest.mark.parametrize("values", [[9.0, 13.9], [13.9, 9.0]])
def test_worst_of_a_repeated_figure_between_two_bounds(values):
    figure = judge(values, low=6, high=14)

    assert figure.value == 13.9
    assert figure.margin == pytest.approx(0.1)
    assert (figure.count, figure.least, figure.greatest) == (2, 9.0, 13.9)


@pytest.mark.parametrize("values", [[6.5, 11.9], [11.9, 6.5]])
def test_worst_of_a_repeated_figure_near_the_lower_bound(values):
    figure = judge(values, low=6, high=14)
    assert (figure.value, figure.margin) == (6.5, pytest.approx(0.5))


@pytest.mark.parametrize("values", [[25.0, 21.0], [21.0, 25.0]])
def test_worst_of_a_repeated_figure_against_a_min(values):
    assert judge(values, low=20).value == 21.0


@pytest.mark.parametrize("values", [[5.5, 5.9], [5.9, 5.5]])
def test_worst_of_a_repeated_figure_against_a_max(values):
    assert judge(values, high=6.0).value == 5.9


# MISSING AND FAILED RUNS
def test_missing_output_is_not_run(runs):
    (runs / "tuning.tt.0.3.txt").unlink()

    assert read_output(runs, "tuning.tt.0.3") is None
    assert lookup(None, "overlap_pct") == ([], NOT_RUN)


def test_failed_run_gives_no_figure(runs):
    (runs / "model.tt.0.3.failed").touch()
    assert lookup(read_output(runs, "model.tt.0.3"), "jitter_ps") == ([], FAILED)


def test_printout_without_its_ending_is_unfinished(runs):
    text = (runs / "pfd.tt.0.3.txt").read_text()
    (runs / "pfd.tt.0.3.txt").write_text(text.replace("exit 0 after 60 s\n", ""))
    assert lookup(read_output(runs, "pfd.tt.0.3"), "lk_lag150") == ([], UNFINISHED)


def test_figure_not_printed(runs):
    assert lookup(read_output(runs, "pfd.tt.0.3"), "lk_lag250") == ([], NOT_PRINTED)


def test_missing_output_fails_and_leaves_the_document(runs, document, capsys):
    before = document.read_text()
    (runs / "tuning.tt.0.3.txt").unlink()

    assert generate(runs, document) == 1
    assert document.read_text() == before
    error = capsys.readouterr().err
    assert "row output_low at tt: no figure at 0.3 fF: not run" in error


def test_garbled_figure_fails(runs, document, capsys):
    shutil.copyfile(CASES / "garbled.txt", runs / "tuning.tt.0.3.txt")

    assert generate(runs, document) == 1
    assert f"row band_overlap at tt: no figure at 0.3 fF: {GARBLED}" in capsys.readouterr().err


def test_partial_writes_and_still_fails(runs, document):
    (runs / "tuning.tt.0.3.txt").unlink()

    assert generate(runs, document, "--partial") == 1
    text = document.read_text()
    assert "**Partial: 1 of 10 runs were not run.**" in text
    assert table_line(text, "output_low")[4] == "**not run**"


# REPORT
def test_complete_report(runs, document):
    assert generate(runs, document) == 0
    text = document.read_text()

    overlap = table_line(text, "band_overlap")
    assert overlap[2:8] == ["at least 200 %", "206", "190", "+6", "-10", "**missed at 0.3 fF**"]
    assert overlap[8] == "`tuning.tt.0.15`, `tuning.tt.0.3`"
    assert table_line(text, "output_low")[5:8] == ["+2.332", "+2.5", "met"]
    bandwidth = table_line(text, "loop_bandwidth")
    assert bandwidth[3:7] == ["11.9 (2 values, 9 to 11.9)", "8 (2 values, 8 to 10.5)", "+2.1", "+2"]
    assert table_line(text, "random_jitter_stretch")[7] == "**missed at 0.3 fF** (stretch)"
    assert "| `logic_bench` | logic |" in text
    assert "| `tuning.tt.0.3` | `signoff sim signoff/pll.toml tuning --out" in text
    assert "exit 1: a row missed its limit | 420 |" in text


def test_no_row_figures(runs, document):
    generate(runs, document)
    text = document.read_text()

    assert table_line(text, "lk_lag350")[2:5] == ["0", "0", "0"]
    assert table_line(text, "lk_lag350")[8] == "met"
    # 200 (66 - 64) / 130 at 0.15 fF and the sign turned at 0.3 fF
    mismatch = table_line(text, "mismatch_code8_low")
    assert mismatch[3:6] == ["3.077", "-3.077", "-6.154"]
    assert table_line(text, "mismatch_code0_low")[3] == "-1.583"
    half = table_line(text, "divider_half_range_least")
    assert half[3:5] == ["4.3", "4.1"] and half[7] == "b8_mid"
    tracking = table_line(text, "divider_tracking_error_largest")
    assert tracking[3:5] == ["-2.5", "-2.1"] and tracking[7] == "b7_low"


def test_lk_case_that_turns_at_the_doubled_load_needs_a_note(runs, document, capsys):
    text = (runs / "pfd.tt.0.3.txt").read_text()
    (runs / "pfd.tt.0.3.txt").write_text(text.replace("lk_lead350 = 0", "lk_lead350 = 1"))

    assert generate(runs, document) == 1
    assert "lk_lead350 at tt: missed at 0.3 fF, and no note" in capsys.readouterr().err
    assert table_line(document.read_text(), "lk_lead350")[8] == "**missed at 0.3 fF**"


def test_row_missed_at_the_doubled_load_without_a_note_fails(runs, document, capsys):
    text = document.read_text()
    document.write_text(re.sub(r"(?m)^- `band_overlap`.*\n", "", text))

    assert generate(runs, document) == 1
    assert "row band_overlap at tt: missed at 0.3 fF, and no note" in capsys.readouterr().err
    assert "| `band_overlap` | tt |" in document.read_text()


def test_failed_run_without_a_note_fails(runs, document, capsys):
    (runs / "model.tt.0.3.failed").touch()

    assert generate(runs, document) == 1
    error = capsys.readouterr().err
    assert "row loop_bandwidth at tt: no figure at 0.3 fF: run failed, and no note" in error
    assert "random_jitter_stretch" not in error


# DOCUMENT
def test_rewrite_keeps_the_hand_written_text(runs, document):
    before, _, after = split_document(document.read_text())
    generate(runs, document)
    first = document.read_text()
    generate(runs, document)

    assert document.read_text() == first
    new_before, generated, new_after = split_document(first)
    assert (new_before, new_after) == (before, after)
    assert "No tables yet." not in generated
    assert "Generated by `python3 -m sim.wire_load`" in generated


def test_document_without_markers_fails(runs, document):
    document.write_text("# Wire load\n\nNo markers.\n")
    assert generate(runs, document) == 1
    assert document.read_text() == "# Wire load\n\nNo markers.\n"


def test_markers_out_of_order_fail():
    with pytest.raises(ReportError):
        split_document(f"{wire_load.END}\n{wire_load.BEGIN}\n")


def test_notes_outside_their_heading_do_not_count():
    text = "## Other\n\n- `band_overlap` is fine\n\n## Rows that fail at the doubled load\n\n- `relock` slows\n"
    assert wire_load.notes(text) == {"relock"}


def test_row_of_an_unknown_bench_fails(tmp_path, runs):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "limits.toml").read_text().replace('"tuning.low_ghz"', '"tunning.low_ghz"'))
    with pytest.raises(ReportError):
        build_report(limits, runs, "")


# MAKEFILE
def test_makefile_runs_the_generator_s_benches_and_decks():
    makefile = (ROOT / "Makefile").read_text()
    benches = re.search(r"(?m)^WIRE_BENCHES \?= (.*)$", makefile).group(1).split()
    decks = re.search(r"(?m)^WIRE_DECKS \?= (.*)$", makefile).group(1).split()

    assert benches == list(wire_load.BENCHES)
    assert decks == list(wire_load.DECKS)
