from pathlib import Path

import pytest

from sim import pump
from sim.block_decks import ModelError
from sim.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"

# The case's down current rises linearly by 2 uA over the hold from 40 uA at dn's rise, so its first ns
# averages 40 + 2 x 0.52 / 60 uA and its last 40 + 2 x 59.5 / 60 uA.
FIRST_UA = 40 + 2 * 0.52 / 60
LAST_UA = 40 + 2 * 59.5 / 60


@pytest.fixture
def table():
    return read_table(CASES / "pump_hold.txt")


# FIGURES
def test_known_hold(table):
    figures = pump.hold_figures(table)
    assert figures["stray_mv"] == pytest.approx(70, abs=0.01)
    assert figures["stray_settled_mv"] == pytest.approx(45, abs=0.01)
    assert figures["down_first_ua"] == pytest.approx(FIRST_UA, rel=1e-6)
    assert figures["down_last_ua"] == pytest.approx(LAST_UA, rel=1e-6)
    assert figures["down_change_pct"] == pytest.approx(100 * (LAST_UA - FIRST_UA) / FIRST_UA, rel=1e-5)


def test_dummy_below_control_gives_the_same_stray(table):
    table["v(xcp.dummy)"], table["v(vctrl)"] = table["v(vctrl)"], table["v(xcp.dummy)"]
    figures = pump.hold_figures(table)
    assert figures["stray_mv"] == pytest.approx(70, abs=0.01)
    assert figures["stray_settled_mv"] == pytest.approx(45, abs=0.01)


def test_falling_down_current_is_negative(table):
    held = table["time"] >= 1.02e-9
    table["i(vdown_meter)"][held] = 82e-6 - table["i(vdown_meter)"][held]
    figures = pump.hold_figures(table)
    first, last = 82 - FIRST_UA, 82 - LAST_UA
    assert figures["down_change_pct"] == pytest.approx(100 * (last - first) / first, rel=1e-5)
    assert figures["down_change_pct"] < 0


# WORST OVER THE SEEDS
@pytest.mark.parametrize("values, seed", [((20.0, 35.0), 2), ((35.0, 20.0), 1)])
def test_worst_stray_in_both_orders(values, seed):
    seeds = {number: {"stray_mv": value, "stray_settled_mv": value / 2, "down_change_pct": 1.0}
             for number, value in enumerate(values, start=1)}
    worst = pump.hold_worst(seeds)
    assert worst["stray_mv"] == (seed, 35.0)
    assert worst["stray_settled_mv"] == (seed, 17.5)


@pytest.mark.parametrize("values, seed", [((-4.0, 3.0), 1), ((3.0, -4.0), 2)])
def test_worst_change_by_magnitude_keeps_its_sign(values, seed):
    seeds = {number: {"stray_mv": 1.0, "stray_settled_mv": 1.0, "down_change_pct": value}
             for number, value in enumerate(values, start=1)}
    assert pump.hold_worst(seeds)["down_change_pct"] == (seed, -4.0)


# BAD INPUTS
def test_missing_file_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "pump_hold_missing.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "pump_hold_garbled.txt")


def test_missing_vector_fails(table):
    del table["i(vdown_meter)"]
    with pytest.raises(ModelError):
        pump.hold_figures(table)


def test_short_run_fails(table):
    short = {name: values[:-2] for name, values in table.items()}
    with pytest.raises(ModelError):
        pump.hold_figures(short)


def test_no_seeds_fail():
    with pytest.raises(ModelError):
        pump.hold_worst({})
