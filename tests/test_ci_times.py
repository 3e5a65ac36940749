import csv
import os
from pathlib import Path

import pytest

from sim import ci_times
from sim.ci_times import TimesError

CASES = Path(__file__).parent / "cases"
BASE = 1_800_000_000


def run_folder(tmp_path, rows=None):
    """A run folder with the case's files at their times, in seconds from BASE."""
    if rows is None:
        with open(CASES / "ci_times.csv", newline="") as table:
            rows = [(row["path"], float(row["seconds"])) for row in csv.DictReader(table)]
    for name, seconds in rows:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(name)
        os.utime(path, (BASE + seconds, BASE + seconds))
    return tmp_path


def test_stages_and_benches_of_a_known_run(tmp_path):
    found = ci_times.benches(run_folder(tmp_path))
    assert [bench.name for bench in found] == ["spec/divider/ss", "spec/divider/tt", "other/spur/tt",
                                               "spec/tuning/tt"]
    assert found[0].minutes == pytest.approx(911 / 60)
    assert found[-1].minutes == pytest.approx(138 / 60)
    spans = ci_times.stages(found)
    assert list(spans) == ["spec", "other"]
    assert spans["spec"] == (BASE + 2, BASE + 915, 3)
    assert spans["other"] == (BASE + 920, BASE + 1700, 1)
    assert ci_times.run_span(tmp_path) == (BASE, BASE + 1710)


def test_printout_gives_minutes(tmp_path, capsys):
    assert ci_times.main([str(run_folder(tmp_path)), "--longest", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("28.5 minutes, 08:00:00 to 08:28:30 UTC")
    assert lines[1] == "stage spec: 15.2 minutes, 3 benches, 08:00:02 to 08:15:15"
    assert lines[2] == "stage other: 13.0 minutes, 1 bench, 08:15:20 to 08:28:20"
    assert lines[4:] == ["  spec/divider/ss: 15.2 minutes", "  spec/divider/tt: 14.6 minutes"]


@pytest.mark.parametrize("first, second", [(100, 700), (700, 100)])
def test_longest_bench_in_either_order(tmp_path, first, second):
    rows = [(".signoff", 0), ("spec/a/tt/command.log.cmd", 1), ("spec/a/tt/command.log", 1 + first),
            ("spec/b/tt/command.log.cmd", 2), ("spec/b/tt/command.log", 2 + second)]
    found = ci_times.benches(run_folder(tmp_path, rows))
    assert found[0].name == ("spec/a/tt" if first > second else "spec/b/tt")
    assert found[0].minutes == pytest.approx(700 / 60)


@pytest.mark.parametrize("rows, message", [
    ([("spec/a/tt/command.log.cmd", 1), ("spec/a/tt/command.log", 9)], "no .signoff"),
    ([(".signoff", 0), ("spec/a/tt/command.log.cmd", 1)], "has no end"),
    ([(".signoff", 0), ("spec/a/tt/command.log.cmd", 9), ("spec/a/tt/command.log", 1)], "older"),
    ([(".signoff", 0), ("spec/table.md", 5)], "no bench logs"),
])
def test_a_folder_without_the_times_fails(tmp_path, rows, message, capsys):
    with pytest.raises(TimesError, match=message):
        ci_times.benches(run_folder(tmp_path, rows))
    assert ci_times.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_folder_fails(tmp_path, capsys):
    assert ci_times.main([str(tmp_path / "pll")]) == 1
    assert "ci_times:" in capsys.readouterr().err
