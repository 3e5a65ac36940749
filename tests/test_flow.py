from pathlib import Path

import pytest

from sim.flow import FlowError, slacks, violations, worst

CASES = Path(__file__).parent / "cases"
SLACK = (CASES / "flow_slack.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


# ROUTING
def test_last_iteration_counts():
    assert violations(ROUTE) == 3


def test_no_count_fails():
    with pytest.raises(FlowError):
        violations(ROUTE.replace("DRT-0199", "DRT-0198"))


def test_garbled_count_fails():
    with pytest.raises(FlowError):
        violations(ROUTE.replace("= 3.", "= three."))


# SLACK
def test_worst_group_of_each_section():
    values = slacks(SLACK)
    assert values[("setup", "slow")] == pytest.approx(369.991)
    assert values[("setup", "fast")] == pytest.approx(-127.365)
    assert values[("hold", "slow")] == pytest.approx(53.427)
    assert values[("hold", "fast")] == pytest.approx(23.105)


def test_worst_corner_in_either_order():
    values = slacks(SLACK)
    assert worst(values, "setup") == (pytest.approx(-127.365), "fast")
    assert worst(values, "hold") == (pytest.approx(23.105), "fast")
    swapped = {(kind, {"slow": "fast", "fast": "slow"}[corner]): value for (kind, corner), value in values.items()}
    assert worst(swapped, "setup") == (pytest.approx(-127.365), "slow")
    assert worst(swapped, "hold") == (pytest.approx(23.105), "slow")


def test_missing_section_fails():
    start = SLACK.index("SECTION hold fast")
    with pytest.raises(FlowError):
        slacks(SLACK[:start] + "SECTION end\n")


def test_section_without_groups_fails():
    with pytest.raises(FlowError):
        slacks(SLACK.replace("SECTION hold slow\nGroup", "SECTION hold slow\nNo paths\nGroupx"))


@pytest.mark.parametrize("text", [
    SLACK.replace("SECTION end\n", ""),
    SLACK.replace("53.427", "53.4x7"),
    SLACK.replace("SECTION hold slow", "SECTION hold typical"),
    SLACK + "SECTION setup slow\n",
    "",
])
def test_garbled_report_fails(text):
    with pytest.raises(FlowError):
        slacks(text)
