from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sim import waveform
from sim.decks import (FILTER_NODE, PRESET_FRACTION, REFERENCE_PERIOD, deck_text, filter_start, reference_source,
                       simulate, static_codes, step, supply)
from sim.spice import SimulationError


@dataclass(frozen=True)
class Sequence:
    """Times of the logic stand-in's moves: release the divider, then close the loop before fb's first edge."""
    start: float = 10e-12
    release: float = 8.0e-9
    close: float = 9.0e-9


LOOP_VECTORS = f"v(ref) v(fb) v(xpll.op) v(vctrl) v(xpll.{FILTER_NODE}) i(vdd)"
CORRECTION_THRESHOLD = 8e-12
FILTER_C1, FILTER_C2 = 10.0, 0.17  # pF, as in the filter; cspread scales both alike


# TRANSISTOR LOOP
def loop_body(codes, vdd, sequence, reference_delay, held=None):
    """Logic stand-in for the closed loop; with held set, vctrl starts there instead of at the preset."""
    body = static_codes(codes, vdd) + reference_source(vdd, reference_delay)
    if held is None:
        body += [step("preset1", vdd, True, sequence.close), filter_start(PRESET_FRACTION[2] * vdd)]
    else:
        body += ["Vpreset1 preset1 0 0", filter_start(held)]
    body += ["Vpreset0 preset0 0 0", step("pfd_en", vdd, False, sequence.close),
             step("div_rst", vdd, True, sequence.release), "Vchk_en chk_en 0 0", "Vsel sel 0 0"]
    body += [step(name, vdd, False, sequence.start)
             for name in ("bias_en", "cp_en", "vco_en", "div_en", "inj_en")]
    return body


def first_feedback_edge(folder, codes, sequence, held=None, swapped=()):
    """Open-loop transistor run up to fb's first rising edge after the divider's release."""
    vdd = supply()
    stop = sequence.release + 6e-9
    body = loop_body(codes, vdd, replace(sequence, close=1.0), 0.0, held)
    control = [f"tran 2.5p {stop:.4e} 0 2.5p uic", "wrdata first.txt v(fb)"]
    simulate(folder, "first_edge", deck_text("pll first feedback edge", body, control, swapped, codes))
    table = waveform.read_table(Path(folder) / "first.txt")
    edges = waveform.crossings(table["time"], table["v(fb)"], vdd / 2)
    edges = edges[edges > sequence.release]
    if edges.size == 0:
        raise SimulationError("fb never rose after the divider's reset was released")
    if edges[0] < sequence.close:
        raise SimulationError("fb rose before the loop closes; move the sequence")
    return float(edges[0])


def transistor_loop(folder, codes, cycles, initial_error, held=None, sequence=Sequence(), swapped=()):
    """The whole transistor deck for a number of reference cycles after fb's first edge.

    The reference is delayed so that it leads fb's first edge by initial_error. Blocks named in swapped run
    as behavioural stand-ins, for the swap runs.
    """
    vdd = supply()
    first_edge = first_feedback_edge(folder, codes, sequence, held, swapped)
    delay = (first_edge - initial_error) % REFERENCE_PERIOD
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.5e-9
    body = loop_body(codes, vdd, sequence, delay, held)
    control = [f"tran 2.5p {stop:.4e} 0 2.5p uic", f"wrdata loop.txt {LOOP_VECTORS}"]
    simulate(folder, "loop", deck_text("pll closed loop", body, control, swapped, codes))
    return waveform.read_table(Path(folder) / "loop.txt")


# LOOP FIGURES
def correction(reference, feedback, time, charge, threshold=CORRECTION_THRESHOLD):
    """Cycles whose phase error exceeds the threshold, and how many of them change the filter's charge with the
    error's sign (up when fb lags).

    Each cycle's window starts a tenth of a period before the earlier of its two edges, so it holds that
    cycle's pump pulse whichever edge leads. charge is C1 v(C1) + C2 v(vctrl) in any common unit, since
    charge moving between C1 and C2 through R would otherwise mask a small pulse.
    """
    counted = agreed = 0
    period = np.median(np.diff(reference))
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        error = nearest - edge
        if abs(error) > period / 2 or abs(error) <= threshold:
            continue
        start = min(edge, nearest) - 0.1 * period
        end = start + period
        if start < time[0] or end > time[-1]:
            continue
        step = np.interp(end, time, charge) - np.interp(start, time, charge)
        counted += 1
        agreed += int(np.sign(step) == np.sign(error))
    return counted, agreed


def loop_figures(table, ratio, vdd, after, vco_vector="v(xpll.op)"):
    """Phase error, VCO cycle counts and the correction's sign in every reference cycle after the loop closes."""
    time = table["time"]
    reference = waveform.crossings(time, table["v(ref)"], vdd / 2)
    reference = reference[reference > after]
    feedback = waveform.crossings(time, table["v(fb)"], vdd / 2)
    vco = waveform.crossings(time, table[vco_vector], vdd / 2)
    errors = waveform.phase_errors(reference, feedback)
    counts = np.rint(waveform.cycles_per_interval(reference, vco)).astype(int)
    charge = FILTER_C1 * table[f"v(xpll.{FILTER_NODE})"] + FILTER_C2 * table["v(vctrl)"]
    counted, agreed = correction(reference, feedback, time, charge)
    figures = {"initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
               "cycles_min": int(counts[-10:].min()), "cycles_max": int(counts[-10:].max()),
               "correction_cycles": counted, "correction_ok": int(counted > 0 and agreed == counted)}
    wander = waveform.locked_wander(reference, feedback, vco, ratio, cycles=10)
    if wander is not None:
        figures["wander_ps"] = wander * 1e12
    return figures


def locked_power(table, ratio, vdd, cycles, vco_vector="v(xpll.op)"):
    """Average supply power over the last cycles - 1 whole reference cycles, each of which must hold ratio VCO
    cycles."""
    time = table["time"]
    reference = waveform.crossings(time, table["v(ref)"], vdd / 2)[-cycles:]
    vco = waveform.crossings(time, table[vco_vector], vdd / 2)
    vco_cycles = waveform.cycles_per_interval(reference, vco)
    if vco_cycles.size < cycles - 1 or np.any(np.abs(vco_cycles - ratio) > waveform.LOCK_TOLERANCE):
        found = ", ".join(f"{value:.3f}" for value in vco_cycles)
        raise SimulationError(f"loop not locked at {ratio}: {found} VCO cycles a reference cycle")
    window = (time >= reference[0]) & (time <= reference[-1])
    return waveform.average_power(time[window], table["i(vdd)"][window], vdd)


# SETTLING RUN
def settling_body(codes, vdd, fit, sequence, error, ratio):
    """Transistor detector, pump, filter and bias around the behavioural oscillator and dividers."""
    first_edge = sequence.close + 0.5e-9
    offset = fit_cycles(fit, first_edge) / ratio
    body = [line for line in static_codes(codes, vdd) if line.startswith("Vicp")]
    body += reference_source(vdd, (first_edge - error) % REFERENCE_PERIOD)
    body += [step("preset1", vdd, True, sequence.close), "Vpreset0 preset0 0 0",
             step("pfd_en", vdd, False, sequence.close), step("cp_en", vdd, False, sequence.start),
             step("bias_en", vdd, False, sequence.start)]
    body += ["Xbias bias_en ibias ibias_vco vdd vss bias",
             "Nload ibias_vco ibias_vco vss vss nmos_lvt l=40n nfin=2 $ stands in for the regulator's mirror",
             "Xpfd ref fb pfd_en up upb dn dnb lk vdd vss pfd",
             "Xcp up upb dn dnb icp3 icp2 icp1 icp0 cp_en preset1 preset0 ibias vctrl vdd vss cp",
             "Xlpf vctrl vdd vss lpf",
             f"Xoscillator vctrl phase vss vco_model fzero={fit['fzero']:.6e} gain={fit['gain']:.6e}"
             f" curve={fit['curve']:.6e} vzero={fit['vzero']:.5f}",
             f"Xdivider phase fb vdd vss divider_model ratio={ratio} offset={offset % 1:.6f}",
             ".ic v(phase)=0", filter_start(PRESET_FRACTION[2] * vdd, prefix="")]
    return body


def fit_cycles(fit, time):
    """Cycles the preset oscillator completes by time, at the mid-window frequency."""
    return fit["fzero"] * time


def settling_run(folder, codes, fit, cycles, error, sequence=Sequence()):
    vdd = supply()
    stop = sequence.close + 0.5e-9 + cycles * REFERENCE_PERIOD + 0.5e-9
    body = settling_body(codes, vdd, fit, sequence, error, codes.ratio)
    lines = ["pll settling run", ".include header.spice", ".include blocks.spice",
             ".include standins.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0"] + body
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.4e} 0 5p uic",
              f"wrdata settle.txt v(ref) v(fb) v(phase) v(vctrl) v({FILTER_NODE})",
              ".endc", ".end"]
    simulate(folder, "settle", "\n".join(lines) + "\n")
    return waveform.read_table(Path(folder) / "settle.txt")
