import pytest

from sim.spice import SimulationError, corner_settings


def test_crossing_takes_its_own_point_and_the_typical_wire_load():
    crossing = corner_settings("slow_hot")
    typical = corner_settings("tt")

    assert (crossing["process"], crossing["vdd"], crossing["temp"]) == ("ss", 0.665, 125)
    assert crossing["params"]["rspread"] == 1.2 and crossing["params"]["cspread"] == 1.2
    assert crossing["params"]["cwire"] == typical["params"]["cwire"]


def test_fast_hot_at_low_supply():
    crossing = corner_settings("fast_hot_low")
    assert (crossing["process"], crossing["vdd"], crossing["temp"]) == ("ff", 0.665, 125)
    assert crossing["params"]["rspread"] == 0.8


def test_locked_corner_is_unchanged():
    corner = corner_settings("ss")
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 0.665, -40)


def test_unknown_point_fails():
    with pytest.raises(SimulationError):
        corner_settings("slow_cold")
