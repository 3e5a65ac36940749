from pathlib import Path

import pytest

from benches.logic import LogicError, failed_checks, parse_case, parse_reset

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_good_log_gives_its_count_and_figures():
    failures, figures = parse_case("cold_n32", read("logic_good.log"))
    assert failures == 0
    assert figures == {"locked_cycles": 466, "cold_start_cycles": 387, "cold_start_us": 1.548}


def test_failing_log_counts_its_checks():
    log = read("logic_failing.log")
    failures, _ = parse_case("cold_n32", log)
    assert failures == 2
    assert len(failed_checks(log)) == 2


def test_missing_result_fails():
    with pytest.raises(LogicError):
        parse_case("cold_n32", read("logic_missing.log"))


def test_garbled_result_fails():
    with pytest.raises(LogicError):
        parse_case("cold_n32", read("logic_garbled.log"))


def test_garbled_figure_fails():
    with pytest.raises(LogicError):
        parse_case("cold_n32", "figure cold_start_us = 1.5.4\ncase cold_n32 failures = 0\n")


def test_result_of_another_case_fails():
    with pytest.raises(LogicError):
        parse_case("cold_n24", read("logic_good.log"))


def test_two_results_fail():
    with pytest.raises(LogicError):
        parse_case("cold_n32", "case cold_n32 failures = 0\ncase cold_n32 failures = 0\n")


def test_reset_count_is_read():
    assert parse_reset(read("logic_reset.log")) == 3


def test_reset_missing_or_garbled_fails():
    with pytest.raises(LogicError):
        parse_reset(read("logic_good.log"))
    with pytest.raises(LogicError):
        parse_reset("reset_unknowns = none\n")
