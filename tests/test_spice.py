import tomllib

import pytest

from sim.deck import run_folder
from sim.spice import (ROOT, SimulationError, corner_at, corner_header, corner_settings, parse_at, prepare,
                       step_vanished)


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


def test_passives_against_transistors():
    slow = corner_settings("slow_cold_passives_low")
    fast = corner_settings("fast_hot_passives_high")

    assert (slow["process"], slow["vdd"], slow["temp"]) == ("ss", 0.665, -40)
    assert slow["params"]["rspread"] == 0.8 and slow["params"]["cspread"] == 0.8
    assert (fast["process"], fast["vdd"], fast["temp"]) == ("ff", 0.735, 125)
    assert fast["params"]["rspread"] == 1.2 and fast["params"]["cspread"] == 1.2


def test_passives_rows_are_the_crossings_locked_rows():
    with open(ROOT / "signoff" / "crossings.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)
    with open(ROOT / "signoff" / "passives.toml", "rb") as handle:
        passives = tomllib.load(handle)

    assert passives["spec"] == locked["spec"]
    assert {key for corner in passives["corner"] for key in corner["params"]} == \
        {key for corner in locked["corner"] for key in corner["params"]}


def test_locked_corner_is_unchanged():
    corner = corner_settings("ss")
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 0.665, -40)


def test_unknown_point_fails():
    with pytest.raises(SimulationError):
        corner_settings("slow_cold")


# SETTINGS BY HAND
def test_at_sets_the_wire_load_and_keeps_the_rest():
    corner = corner_at("ss", parse_at(["cwire=0.3e-15"]))

    assert corner["params"]["cwire"] == 0.3e-15
    assert corner["params"]["rspread"] == 1.2
    assert corner_settings("ss")["params"]["cwire"] == 0.15e-15


def test_at_sets_supply_and_temperature():
    corner = corner_at("tt", parse_at(["vdd=0.665,temp=125"]))
    assert (corner["vdd"], corner["temp"]) == (0.665, 125.0)


def test_header_carries_the_new_wire_load():
    header = corner_header("tt", {"cwire": 0.3e-15})

    assert ".param cwire=3e-16\n" in header
    assert "1.5e-16" not in header
    assert header.startswith("* tt cwire=3e-16\n")


@pytest.mark.parametrize("words", [["cwire"], ["cwire=0.3f"], ["cwire=", "temp=25"]])
def test_garbled_setting_fails(words):
    with pytest.raises(SimulationError):
        parse_at(words)


def test_unknown_setting_fails():
    with pytest.raises(SimulationError):
        corner_at("tt", {"cwires": 0.3e-15})


def test_setting_under_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SimulationError):
        prepare(tmp_path / "run", "tt", {"cwire": 0.3e-15})


def test_each_load_runs_in_its_own_folder():
    plain = run_folder("benches/pfd.sp", "tt", {})
    doubled = run_folder("benches/pfd.sp", "tt", {"cwire": 0.3e-15})

    assert plain.name == "pfd_tt"
    assert doubled.name == "pfd_tt_cwire_3e-16"


AT_BREAKPOINT = 'doAnalyses: TRAN:  Timestep too small; time = 1.66e-08, timestep = 2.5e-24: trouble with node "vlow#branch"'


def test_rounding_remainder_at_a_breakpoint():
    assert step_vanished("Reference value :  1.65860e-08\n" + AT_BREAKPOINT)


@pytest.mark.parametrize("step", ["1.25e-15", "2.5e-20"])
def test_step_forced_down_by_the_circuit(step):
    assert not step_vanished(AT_BREAKPOINT.replace("2.5e-24", step))


@pytest.mark.parametrize("text", ["", "Error: singular matrix", AT_BREAKPOINT.replace("2.5e-24", "2.5.-24")])
def test_no_vanished_step(text):
    assert not step_vanished(text)
