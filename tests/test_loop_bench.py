import sys

import pytest

from benches import loop
from sim.decks import FILTER_NODE, REFERENCE_PERIOD
from sim.spice import SimulationError

VDD = 0.7
PERIOD = REFERENCE_PERIOD


def test_settling_figures_count_whole_cycles_of_the_phase(loop_table):
    table = loop_table(-20e-12)
    table["v(phase)"] = table["time"] * 32 / PERIOD
    table[f"v({FILTER_NODE})"] = table["v(vctrl)"]
    figures = loop.settling_figures(table, 32, VDD, after=0.5 * PERIOD)
    assert figures["settle_initial_error_ps"] == pytest.approx(-20, abs=0.5)
    assert figures["settle_wander_ps"] == pytest.approx(0, abs=0.5)


def test_settling_figures_fail_at_the_wrong_ratio(loop_table):
    table = loop_table(0)
    table["v(phase)"] = table["time"] * 31 / PERIOD
    table[f"v({FILTER_NODE})"] = table["v(vctrl)"]
    with pytest.raises(SimulationError):
        loop.settling_figures(table, 32, VDD, after=0.5 * PERIOD)


def test_swap_runs_refuse_under_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop", "--swaps"])
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert stop.value.code != 0
    assert "outside signoff" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
