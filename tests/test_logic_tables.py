import re

import pytest

from sim import calibration
from sim.spice import ROOT

RTL = ROOT / "rtl" / "pll_ctrl.sv"


class TableError(ValueError):
    pass


def integer(text, name):
    match = re.search(rf"localparam int {name} = (\d+);", text)
    if not match:
        raise TableError(f"no integer {name}")
    return int(match.group(1))


def codes(body, width, name):
    """Sized decimal literals of one width, separated by commas; anything else is garbled."""
    items = [item.strip() for item in body.split(",")]
    values = []
    for item in items:
        match = re.fullmatch(rf"{width}'d(\d+)", item)
        if not match or int(match.group(1)) >= 2 ** width:
            raise TableError(f"{name}: garbled entry '{item}'")
        values.append(int(match.group(1)))
    return values


def concatenation(text, name):
    match = re.search(rf"localparam logic \[[^\]]+\] {name} = \{{(.*?)\}};", text, re.S)
    if not match:
        raise TableError(f"no {name}")
    return match.group(1)


def rtl_tables(text):
    """The logic's windows, thresholds and pump table, each checked for shape."""
    bands = integer(text, "BANDS")
    classes = integer(text, "CLASSES")
    thresholds = codes(concatenation(text, "GAIN_THRESHOLDS"), 8, "GAIN_THRESHOLDS")
    if len(thresholds) != classes - 1:
        raise TableError(f"{len(thresholds)} thresholds for {classes} classes")

    rows = [line.strip().rstrip(",") for line in concatenation(text, "PUMP_TABLE").splitlines() if line.strip()]
    table = tuple(tuple(codes(row, 4, "PUMP_TABLE")) for row in rows)
    if len(table) != bands or any(len(row) != classes for row in table):
        raise TableError(f"PUMP_TABLE is not {bands} rows of {classes} codes")

    target = re.search(r"assign reach_target = \d+'d(\d+) \* \(\d+'d(\d+) \+ \{7'd0, m_code\}\);", text)
    if not target:
        raise TableError("no reach target")
    return {"REACH_WINDOW": integer(text, "REACH_WINDOW"), "SEARCH_WINDOW": integer(text, "SEARCH_WINDOW"),
            "CHECK_WINDOW": integer(text, "CHECK_WINDOW"),
            "MINIMUM_DIFFERENCE": integer(text, "MINIMUM_DIFFERENCE"),
            "GAIN_THRESHOLDS": tuple(thresholds), "PUMP_TABLE": table,
            "reach_target": lambda m: int(target.group(1)) * (int(target.group(2)) + m)}


@pytest.fixture(scope="module")
def rtl():
    return rtl_tables(RTL.read_text())


# THE LOGIC AGAINST THE CALIBRATION
def test_pump_table_matches(rtl):
    assert rtl["PUMP_TABLE"] == tuple(tuple(row) for row in calibration.PUMP_TABLE)


def test_gain_thresholds_match(rtl):
    assert rtl["GAIN_THRESHOLDS"] == tuple(calibration.GAIN_THRESHOLDS)


def test_windows_match(rtl):
    assert rtl["REACH_WINDOW"] == calibration.REACH_WINDOW
    assert rtl["SEARCH_WINDOW"] == calibration.SEARCH_WINDOW


# The closed-loop count is judged against the search's target, so the two windows must be as long
def test_check_window_is_the_search_window(rtl):
    assert rtl["CHECK_WINDOW"] == rtl["SEARCH_WINDOW"]


def test_minimum_difference_matches(rtl):
    assert rtl["MINIMUM_DIFFERENCE"] == calibration.MINIMUM_DIFFERENCE


@pytest.mark.parametrize("m", range(5))
def test_reach_target_matches(rtl, m):
    assert rtl["reach_target"](m) == calibration.reach_target(m)


# GARBLED COPIES
def garbled(old, new, count=1):
    text = RTL.read_text()
    assert old in text
    return text.replace(old, new, count)


def drop_row(text):
    row = "      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,\n"
    assert row in text
    return text.replace(row, "", 1)


@pytest.mark.parametrize("text", [
    garbled("PUMP_TABLE = {", "PUMP_TABLES = {"),
    drop_row(RTL.read_text()),
    garbled("4'd13, 4'd10,", "4'd13,"),
    garbled("4'd13, 4'd10,", "4'd13, 4'd10, 4'd10,"),
    garbled("4'd13,", "5'd13,"),
    garbled("4'd13,", "4'hd,"),
    garbled("4'd13,", "4'd19,"),
    garbled("8'd23, ", ""),
    garbled("localparam int REACH_WINDOW", "localparam REACH_WINDOW"),
], ids=["missing", "row dropped", "code dropped", "code added", "wrong width", "hex", "too large",
        "threshold dropped", "window untyped"])
def test_garbled_copy_fails_to_parse(text):
    with pytest.raises(TableError):
        rtl_tables(text)


def test_changed_code_differs():
    text = garbled("4'd8, 4'd6, 4'd4", "4'd8, 4'd7, 4'd4")
    assert rtl_tables(text)["PUMP_TABLE"] != tuple(tuple(row) for row in calibration.PUMP_TABLE)
