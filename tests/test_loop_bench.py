import inspect
import sys

import numpy as np
import pytest

from benches import loop
from conftest import RECOVERY, wake_table
from sim import pump
from sim.decks import FILTER_NODE, REFERENCE_PERIOD
from sim.waveform import WaveformError

VDD = 0.7
PERIOD = REFERENCE_PERIOD


def test_settling_figures_count_whole_cycles_of_the_phase(loop_table):
    table = loop_table(-20e-12)
    table["v(phase)"] = table["time"] * 32 / PERIOD
    table[f"v({FILTER_NODE})"] = table["v(vctrl)"]
    figures = loop.settling_figures(table, 32, VDD, after=0.5 * PERIOD)
    assert figures["settle_initial_error_ps"] == pytest.approx(-20, abs=0.5)
    assert figures["settle_wander_ps"] == pytest.approx(0, abs=0.5)
    assert figures["settle_counts_held"] == 1


def test_settling_figures_measure_the_wrong_ratio_on_the_grid(loop_table):
    # a VCO one cycle short in each reference cycle leaves the grid one VCO period, 125 ps, ahead each cycle
    table = loop_table(0)
    table["v(phase)"] = table["time"] * 31 / PERIOD
    table[f"v({FILTER_NODE})"] = table["v(vctrl)"]
    figures = loop.settling_figures(table, 32, VDD, after=0.5 * PERIOD)
    assert figures["settle_counts_held"] == 0
    assert figures["settle_cycles_min"] == figures["settle_cycles_max"] == 31
    assert figures["settle_wander_ps"] == pytest.approx(1250, abs=1)


def test_settling_figures_need_ten_cycles(loop_table):
    table = loop_table(0)
    table["v(phase)"] = table["time"] * 32 / PERIOD
    table[f"v({FILTER_NODE})"] = table["v(vctrl)"]
    with pytest.raises(WaveformError):
        loop.settling_figures(table, 32, VDD, after=4.5 * PERIOD)


@pytest.mark.parametrize("argv", [["--swaps"], ["--subdecks", "4", "7", "0.3"], ["--wake", "30"]],
                         ids=["swaps", "subdecks", "wake"])
def test_side_runs_refuse_under_signoff(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop"] + argv)
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert stop.value.code != 0
    assert "outside signoff" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# BENCH FLOW
def pulses(time, edges, width):
    """A full-swing pulse of the given width with 1 ps ramps after each edge."""
    last = np.clip(np.searchsorted(edges, time) - 1, 0, len(edges) - 1)
    since = time - np.asarray(edges)[last]
    return VDD * np.clip(since / 1e-12, 0, 1) * np.clip((width - since) / 1e-12, 0, 1)


def run_table(errors, start, shifts):
    """ref, fb and a VCO locked to fb: the reference edges move by shifts and fb lags them by errors."""
    cycles = len(errors)
    time = np.arange(0, start + (cycles + 1) * PERIOD, 1e-12)
    reference = start + np.arange(cycles) * PERIOD + shifts
    feedback = reference + errors
    vco = np.interp(np.arange(-32, 32 * (cycles + 1)) / 32, np.arange(-1, cycles + 1),
                    np.concatenate([[feedback[0] - PERIOD], feedback, [feedback[-1] + PERIOD]]))
    vco = vco[(vco > 0) & (vco < time[-1] - 10e-12)]
    return {"time": time, "v(ref)": pulses(time, reference, PERIOD / 2), "v(fb)": pulses(time, feedback, PERIOD / 2),
            "v(xpll.op)": pulses(time, vco, PERIOD / 96), "v(vctrl)": np.full(time.size, 0.3),
            f"v(xpll.{FILTER_NODE})": np.full(time.size, 0.3)}


@pytest.fixture
def stubbed_bench(tmp_path, monkeypatch):
    """The loop bench with every simulation replaced; the stepped run follows the model's response times a
    scale."""
    from sim import calibration, closed_loop, loop_analysis
    from sim.decks import Codes

    codes = Codes(band=4, trim=7, icp=1)
    fit = {"vzero": 0.35, "fzero": 8.19e9, "gain": 3.74e9, "curve": 0.0}
    monkeypatch.setattr(loop.decks, "bench_folder", lambda *args, **kwargs: tmp_path)
    monkeypatch.setattr(calibration, "pick_codes", lambda folder, target: (codes, {}))
    monkeypatch.setattr(calibration, "oscillator_fit", lambda folder, codes: fit)
    monkeypatch.setattr(closed_loop, "settling_run", lambda *args: None)
    settled = {"settle_vctrl_v": 0.3, "settle_cycles_min": 32, "settle_cycles_max": 32, "settle_counts_held": 1,
               "settle_wander_ps": 3.0}
    monkeypatch.setattr(loop, "settling_figures", lambda *args: settled)
    monkeypatch.setattr(calibration, "held_for", lambda *args: (0.3, 8.0e9))
    # The stand-in binds its arguments to the model bench's signature, so a call that no longer fits fails.
    def pump_run(*args):
        inspect.signature(pump.pump_run).bind(*args)
        return {(1, 0): (50e-6, 52e-6)}, None, None

    monkeypatch.setattr(loop, "pump_run", pump_run)
    monkeypatch.setattr(loop, "filter_values", lambda *args: {"r": 1e4, "c1": 1e-11, "c2": 1.7e-13})
    monkeypatch.setattr(loop, "header_parameters", lambda folder: {"temp": 25.0})
    monkeypatch.setattr(loop.pump, "parked_solution", lambda *args: tmp_path / "pump_start.txt")
    (tmp_path / "blocks.spice").write_text("")
    scale = {"response": 1.0, "settled": settled}

    def step_pair(folder, codes, cycles, error, held, step, sequence, parked):
        # The runs start the pump from its parked solution at the held voltage, not at the preset's
        assert parked == tmp_path / "pump_parked.txt"
        model = loop_analysis.sampled_step_response(loop.loop_model(folder, codes, fit, held, VDD), PERIOD,
                                                    step.size, cycles + 1 - step.edge)
        errors = np.concatenate([np.zeros(step.edge), scale["response"] * model])
        shifts = np.where(np.arange(cycles + 1) >= step.edge, step.size, 0.0)
        start = 3 * PERIOD
        return (run_table(np.zeros(cycles + 1), start, 0.0), run_table(errors, start, shifts), start)

    monkeypatch.setattr(closed_loop, "step_pair", step_pair)
    monkeypatch.setattr(sys, "argv", ["loop"])
    # main sets the corner for its runs; this puts it back after the test
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return scale


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bench_prints_the_step_figures(stubbed_bench, capsys):
    assert loop.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["step_error_pct"] < 1
    assert figures["step_peak_ps"] == pytest.approx(figures["step_model_peak_ps"], abs=0.5)
    assert figures["step_peak_ps"] > 105
    assert figures["cycles_min"] == figures["cycles_max"] == 32


@pytest.mark.parametrize("scale", [2.0, -1.0], ids=["twice the size", "wrong sign"])
def test_bench_fails_a_wrong_response(stubbed_bench, capsys, scale):
    stubbed_bench["response"] = scale
    assert loop.main() == 0
    assert printed(capsys.readouterr().out)["step_error_pct"] > 20


def test_bench_prints_the_wander_of_a_settling_run_that_holds_no_count(stubbed_bench, capsys):
    stubbed_bench["settled"].update({"settle_cycles_min": 30, "settle_cycles_max": 35, "settle_counts_held": 0,
                                     "settle_wander_ps": 900.0})
    assert loop.main() == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["phase_wander_ps"] == 900.0
    assert (figures["cycles_min"], figures["cycles_max"]) == (30, 35)
    assert "step_error_pct" not in figures
    assert "does not hold 32 VCO cycles" in output.err


def test_bench_prints_the_wander_of_a_slipping_run(stubbed_bench, capsys, monkeypatch, loop_table):
    from sim import closed_loop

    # run A with its VCO at 34 cycles a reference cycle and fb on the reference, and a stepped run that lost fb
    def step_pair(folder, codes, cycles, error, held, step, sequence, parked):
        table = loop_table(10e-12, ratio=34, follow=True)
        lost = dict(table, **{"v(fb)": np.zeros(table["time"].size)})
        return table, lost, 0.5 * PERIOD

    monkeypatch.setattr(closed_loop, "step_pair", step_pair)
    assert loop.main() == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["phase_wander_ps"] == pytest.approx(2500, abs=1)
    assert figures["cycles_min"] == figures["cycles_max"] == 34
    assert "step_error_pct" not in figures
    assert "no step response" in output.err


def test_wake_prints_the_first_error_from_the_held_point(stubbed_bench, capsys, monkeypatch, tmp_path):
    from sim import closed_loop

    def wake_run(folder, codes, cycles, held, parked, sequence):
        assert (cycles, held, parked) == (11, 0.3, tmp_path / "pump_parked.txt")
        table = wake_table(RECOVERY)
        return dict(table, time=table["time"] + sequence.release - PERIOD - 50e-12)

    monkeypatch.setattr(closed_loop, "wake_run", wake_run)
    monkeypatch.setattr(sys, "argv", ["loop", "--wake", "11"])
    assert loop.main() == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["first_error_ps"] == pytest.approx(-735, abs=0.5)
    assert (figures["settled"], figures["settle_cycles"]) == (1, 6)
    assert "1 -735.0, 2 -400.0" in output.err
