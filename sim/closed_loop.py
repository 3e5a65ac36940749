import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sim import waveform
from sim.block_decks import last_solution
from sim.decks import (FILTER_NODE, MERGED_NETLIST, PRESET_FRACTION, REFERENCE_PERIOD, deck_text, filter_start,
                       reference_pwl, reference_source, simulate, static_codes, step, supply)
from sim.spice import SimulationError, step_vanished
from sim.waveform import WaveformError


@dataclass(frozen=True)
class Sequence:
    """Times of the logic stand-in's moves: release the divider, then close the loop before fb's first edge."""
    start: float = 10e-12
    release: float = 8.0e-9
    close: float = 9.0e-9


LOOP_VECTORS = f"v(ref) v(fb) v(xpll.op) v(vctrl) v(xpll.{FILTER_NODE}) i(vdd)"
CORRECTION_THRESHOLD = 8e-12
FILTER_C1, FILTER_C2 = 10.0, 0.17  # pF, as in the filter; cspread scales both alike


# ngspice can stop on a step of about 1e-24 s at a breakpoint, a rounding remainder of the step limit; such a run
# goes again at the next limit. Runs that must share their time steps go again together.
LOOP_LIMITS = ("2.5p", "2p")
SETTLE_LIMITS = ("5p", "4p")


def run_at_limits(folder, texts_for, limits):
    """Runs the decks that texts_for(limit) gives by name, side by side, at the first step limit at which none
    stops on a vanished step."""
    for index, limit in enumerate(limits):
        texts = texts_for(limit)
        with ThreadPoolExecutor(max_workers=len(texts)) as pool:
            futures = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
            failed = {}
            for name, future in futures.items():
                try:
                    future.result()
                except SimulationError as error:
                    failed[name] = error
        if not failed:
            return
        logs = [Path(folder) / f"{name}.log" for name in failed]
        if index == len(limits) - 1 or not all(log.is_file() and step_vanished(log.read_text()) for log in logs):
            raise next(iter(failed.values()))
        print(f"{', '.join(failed)}: the time step vanished at a breakpoint; again at {limits[index + 1]}",
              file=sys.stderr)


# TRANSISTOR LOOP
def loop_body(codes, vdd, sequence, reference, held=None, parked=None):
    """Logic stand-in for the closed loop around the reference's source lines; with held set, vctrl starts
    there instead of at the preset, and with parked set, the pump starts from that parked solution."""
    body = static_codes(codes, vdd) + reference + pump_start(parked)
    if held is None:
        body += [step("preset1", vdd, True, sequence.close), filter_start(PRESET_FRACTION[2] * vdd)]
    else:
        body += ["Vpreset1 preset1 0 0", filter_start(held)]
    body += ["Vpreset0 preset0 0 0", step("pfd_en", vdd, False, sequence.close),
             step("div_rst", vdd, True, sequence.release), "Vchk_en chk_en 0 0", "Vsel sel 0 0"]
    body += [step(name, vdd, False, sequence.start)
             for name in ("bias_en", "cp_en", "vco_en", "div_en", "inj_en")]
    return body


def pump_start(parked, prefix="xpll."):
    """An .ic of the pump's nodes at a parked solution written by wrdata. A run starts from uic some ns before
    the loop closes, where the product's pump has run parked through the calibration's microseconds: its
    reference has settled and its servo has brought the down current to the up current."""
    if parked is None:
        return []
    values = last_solution(parked, lambda name: name.startswith("xcp."))
    return [".ic " + " ".join(f"v({prefix}{name})={value:.6g}" for name, value in values.items())]


def first_feedback_edge(folder, codes, sequence, held=None, swapped=(), parked=None):
    """Open-loop transistor run up to fb's first rising edge after the divider's release."""
    vdd = supply()
    stop = sequence.release + 6e-9
    body = loop_body(codes, vdd, replace(sequence, close=1.0), reference_source(vdd), held, parked)
    run_at_limits(folder, lambda limit: {"first_edge": deck_text(
        "pll first feedback edge", body, [f"tran {limit} {stop:.4e} 0 {limit} uic", "wrdata first.txt v(fb)"],
        swapped, codes)}, LOOP_LIMITS)
    table = waveform.read_table(Path(folder) / "first.txt")
    edges = waveform.crossings(table["time"], table["v(fb)"], vdd / 2)
    edges = edges[edges > sequence.release]
    if edges.size == 0:
        raise SimulationError("fb never rose after the divider's reset was released")
    if edges[0] < sequence.close:
        raise SimulationError("fb rose before the loop closes; move the sequence")
    return float(edges[0])


def transistor_loop(folder, codes, cycles, initial_error, held=None, sequence=Sequence(), swapped=(), parked=None):
    """The whole transistor deck for a number of reference cycles after fb's first edge.

    The reference is delayed so that it leads fb's first edge by initial_error. Blocks named in swapped run
    as behavioural stand-ins, for the swap runs.
    """
    vdd = supply()
    first_edge = first_feedback_edge(folder, codes, sequence, held, swapped, parked)
    delay = (first_edge - initial_error) % REFERENCE_PERIOD
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.5e-9
    body = loop_body(codes, vdd, sequence, reference_source(vdd, delay), held, parked)
    run_at_limits(folder, lambda limit: {"loop": deck_text("pll closed loop", body, loop_control("loop", stop, limit),
                                                           swapped, codes)}, LOOP_LIMITS)
    return waveform.read_table(Path(folder) / "loop.txt")


def loop_control(name, stop, limit=LOOP_LIMITS[0]):
    return [f"tran {limit} {stop:.4e} 0 {limit} uic", f"wrdata {name}.txt {LOOP_VECTORS}"]


@dataclass(frozen=True)
class Step:
    """A reference phase step: the reference's edges move late by size from the edge-th compared edge on."""
    edge: int
    size: float


def step_pair(folder, codes, cycles, initial_error, held, step, sequence=Sequence(), parked=None):
    """Two runs of the whole transistor deck from the same start and with the same time steps up to the
    step: run A with the reference as it is, run B with the step. Both run at once, one ngspice process each.

    Returns both tables and the time of the first compared reference edge, fb's first edge less
    initial_error. The reference of both is one piecewise-linear source, so the runs share every edge
    before the step.
    """
    vdd = supply()
    first_edge = first_feedback_edge(folder, codes, sequence, held, parked=parked)
    start = first_edge - initial_error
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.5e-9
    if step.edge < 1 or step.edge >= cycles:
        raise SimulationError(f"step at edge {step.edge} outside the run's {cycles} cycles")
    bodies = {}
    for name, size in (("loop", 0.0), ("loop_step", step.size)):
        reference = reference_pwl(vdd, start, stop, start + (step.edge - 0.5) * REFERENCE_PERIOD, size)
        bodies[name] = loop_body(codes, vdd, sequence, reference, held, parked)
    run_at_limits(folder, lambda limit: {name: deck_text(f"pll closed loop, {name}", body,
                                                         loop_control(name, stop, limit))
                                         for name, body in bodies.items()}, LOOP_LIMITS)
    return (waveform.read_table(Path(folder) / "loop.txt"), waveform.read_table(Path(folder) / "loop_step.txt"),
            start)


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


def grid_errors(reference_edges, feedback_edges, vco_edges, ratio):
    """fb's error at each reference edge against the ideal count grid: where fb would fall if every reference
    cycle held exactly ratio VCO cycles.

    The grid starts at the fb edge nearest the first reference edge and moves by one VCO period, the reference
    period over ratio, for each VCO cycle counted over or under the ratio. A divider held at ratio + 2 by a slip
    a cycle keeps fb on the reference while the grid falls two VCO periods behind each cycle."""
    edges = {}
    for name, values in (("reference", reference_edges), ("feedback", feedback_edges), ("vco", vco_edges)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise WaveformError(f"the {name} edges are not a finite, non-empty sequence")
        edges[name] = values
    reference = edges["reference"]
    if reference.size < 2:
        raise WaveformError("need 2 reference edges for a period")
    if not ratio > 0:
        raise WaveformError(f"ratio of {ratio!r}")
    cycles = waveform.cycles_per_interval(reference, edges["vco"])

    feedback = edges["feedback"]
    start = feedback[np.argmin(np.abs(feedback - reference[0]))] - reference[0]
    vco_period = (reference[-1] - reference[0]) / (reference.size - 1) / ratio
    slipped = np.concatenate(([0.0], np.cumsum(cycles - ratio)))
    return start - slipped * vco_period


def loop_figures(table, ratio, vdd, after, vco_vector="v(xpll.op)", window=10):
    """Phase error, VCO cycle counts and the correction's sign in every reference cycle after the loop closes,
    and the wander over the last window cycles against the ideal count grid, whatever they count."""
    time = table["time"]
    reference = waveform.crossings(time, table["v(ref)"], vdd / 2)
    reference = reference[reference > after]
    feedback = waveform.crossings(time, table["v(fb)"], vdd / 2)
    vco = waveform.crossings(time, table[vco_vector], vdd / 2)
    errors = waveform.phase_errors(reference, feedback)
    cycles = waveform.cycles_per_interval(reference, vco)
    if cycles.size < window:
        raise WaveformError(f"{cycles.size} reference cycles after the loop closes, need {window}")
    counts = np.rint(cycles[-window:]).astype(int)
    charge = FILTER_C1 * table[f"v(xpll.{FILTER_NODE})"] + FILTER_C2 * table["v(vctrl)"]
    counted, agreed = correction(reference, feedback, time, charge)
    figures = {"initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
               "cycles_min": int(counts.min()), "cycles_max": int(counts.max()),
               "correction_cycles": counted, "correction_ok": int(counted > 0 and agreed == counted)}
    figures["counts_held"] = int(waveform.holds_ratio(cycles[-window:], ratio))
    grid = grid_errors(reference[-(window + 1):], feedback, vco, ratio)
    figures["wander_ps"] = waveform.phase_wander(grid) * 1e12
    return figures


# WAKE FROM STANDBY
# The logic's flop bank releases div_rst and raises pfd_en together, this long after a reference edge.
WAKE_DELAY = 50e-12
WAKE_BOUND = 20e-12

# A run whose error enters the bound only in its last few edges has not shown that it stays there.
WAKE_HOLD = 5


def wake_run(folder, codes, cycles, held, parked, sequence=Sequence()):
    """The whole transistor deck out of standby for a number of reference cycles after the release: ring and
    dividers on with div_rst high, vctrl and the pump at the held point, then div_rst released and the
    detector enabled together, WAKE_DELAY after a reference edge."""
    vdd = supply()
    edge = sequence.release - WAKE_DELAY
    stop = edge + (cycles + 0.5) * REFERENCE_PERIOD
    body = loop_body(codes, vdd, replace(sequence, close=sequence.release),
                     reference_source(vdd, edge % REFERENCE_PERIOD), held, parked)
    run_at_limits(folder, lambda limit: {"wake": deck_text("pll wake from standby", body,
                                                           loop_control("wake", stop, limit))}, LOOP_LIMITS)
    return waveform.read_table(Path(folder) / "wake.txt")


def detector_pairs(reference, feedback):
    """Index of the reference edge and fb's time less the reference's for each pair of edges that a tri-state
    detector compares, both inputs at rest at the start. An edge waits for the other input's next edge, and a
    second edge on the waiting input is lost, as in a cycle slip."""
    events = sorted([(time, 0, index) for index, time in enumerate(reference)]
                    + [(time, 1, index) for index, time in enumerate(feedback)])
    pairs = []
    waiting = None
    for time, source, index in events:
        if waiting is None:
            waiting = (time, source, index)
        elif waiting[1] != source:
            if source:
                pairs.append((waiting[2], time - waiting[0]))
            else:
                pairs.append((index, waiting[0] - time))
            waiting = None
    return pairs


def wake_figures(table, vdd, release, bound=WAKE_BOUND, hold=WAKE_HOLD):
    """Phase errors out of standby, fb's time less the reference's at each reference edge after the release
    that the detector compares, and the reference cycles after the release until the error stays within bound
    to the end of the run, None where it does not for at least hold edges."""
    names = ("time", "v(ref)", "v(fb)")
    for name in names:
        if name not in table:
            raise WaveformError(f"no {name} in the run's table")
    time, reference, feedback = (np.asarray(table[name], dtype=float) for name in names)
    if time.ndim != 1 or time.size < 2 or reference.shape != time.shape or feedback.shape != time.shape:
        raise WaveformError("time, ref and fb are not vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise WaveformError("the table holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")

    reference = waveform.crossings(time, reference, vdd / 2)
    feedback = waveform.crossings(time, feedback, vdd / 2)
    if not np.any(reference <= release):
        raise WaveformError("no reference edge before the release")
    reference, feedback = reference[reference > release], feedback[feedback > release]
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError(f"{reference.size} reference and {feedback.size} fb edges after the release")
    pairs = detector_pairs(reference, feedback)
    if not pairs:
        raise WaveformError("the detector compares no edges after the release")
    edges = np.array([index for index, _ in pairs]) + 1
    errors = np.array([error for _, error in pairs])

    # settling
    outside = np.flatnonzero(np.abs(errors) > bound)
    first = outside[-1] + 1 if outside.size else 0
    # Every reference edge of the stretch must be compared but the last, whose fb edge may fall past the run.
    stretch = edges[first:]
    settled = (stretch.size >= hold and stretch[-1] >= reference.size - 1
               and np.all(np.diff(stretch) == 1))
    return {"first_error": float(errors[0]), "edges": edges, "errors": errors,
            "settle_cycles": int(stretch[0]) if settled else None}


def locked_power(table, ratio, vdd, cycles, vco_vector="v(xpll.op)"):
    """Average supply power over the last cycles - 1 whole reference cycles, each of which must hold ratio VCO
    cycles."""
    time = table["time"]
    reference = waveform.crossings(time, table["v(ref)"], vdd / 2)[-cycles:]
    vco = waveform.crossings(time, table[vco_vector], vdd / 2)
    vco_cycles = waveform.cycles_per_interval(reference, vco)
    if vco_cycles.size < cycles - 1 or not waveform.holds_ratio(vco_cycles, ratio):
        found = ", ".join(f"{value:.3f}" for value in vco_cycles)
        raise SimulationError(f"loop not locked at {ratio}: {found} VCO cycles a reference cycle")
    window = (time >= reference[0]) & (time <= reference[-1])
    return waveform.average_power(time[window], table["i(vdd)"][window], vdd)


# STEP RESPONSE
def edge_errors(reference, feedback, period=REFERENCE_PERIOD):
    """fb's time less the reference's at each reference edge, from the nearest fb edge, which must lie within
    half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0:
        raise WaveformError("no feedback edges")
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    errors = nearest - reference
    missing = np.flatnonzero(np.abs(errors) >= period / 2)
    if missing.size:
        raise WaveformError(f"no fb edge within half a period of reference edge {int(missing[0])}")
    return errors


def step_response(run, stepped, vdd, start, step, period=REFERENCE_PERIOD, share_tolerance=1e-12):
    """The transistor response to a reference phase step: fb's phase error of the stepped run less that of the
    run without it, at every reference edge from the step on.

    Both runs must hold the same reference edges before the step and fb edges within share_tolerance of each
    other there, the stepped run's edges must lie step late from the step on, and each run must hold the same
    count of edges.
    """
    edges = {}
    for name, table in (("run", run), ("stepped", stepped)):
        reference = waveform.crossings(table["time"], table["v(ref)"], vdd / 2)
        feedback = waveform.crossings(table["time"], table["v(fb)"], vdd / 2)
        edges[name] = (reference[reference > start - period / 2], feedback)
    (reference, feedback), (moved, moved_feedback) = edges["run"], edges["stepped"]
    if reference.size != moved.size:
        raise WaveformError(f"the runs hold {reference.size} and {moved.size} reference edges from the start")
    first = step.edge
    if reference.size <= first + 1:
        raise WaveformError(f"{reference.size} reference edges, the step is at edge {first}")
    shift = moved - reference
    if np.any(np.abs(shift[:first]) > share_tolerance):
        raise WaveformError("the runs' reference edges differ before the step")
    if np.any(np.abs(shift[first:] - step.size) > share_tolerance):
        raise WaveformError(f"the stepped run's reference edges are not {step.size * 1e12:.0f} ps late")

    before = edge_errors(reference[:first], feedback, period) - edge_errors(moved[:first], moved_feedback, period)
    if np.any(np.abs(before) > share_tolerance):
        raise WaveformError(f"fb differs by {np.max(np.abs(before)) * 1e12:.2f} ps between the runs before the "
                            "step, so they did not share their start")
    return (edge_errors(moved[first:], moved_feedback, period)
            - edge_errors(reference[first:], feedback, period))


def step_error_pct(transistor, model, step_size):
    """Largest difference of the transistor and model responses, as a share of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size == 0:
        raise WaveformError(f"responses of {transistor.shape} and {model.shape} samples")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise WaveformError("a response holds a value that is not finite")
    if not step_size > 0:
        raise WaveformError(f"step of {step_size!r}")
    return float(np.max(np.abs(transistor - model)) / step_size * 100)


# SETTLING RUN
def settling_body(codes, vdd, fit, sequence, error, ratio, parked=None):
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
             ".ic v(phase)=0", filter_start(PRESET_FRACTION[2] * vdd, prefix="")] + pump_start(parked, prefix="")
    return body


def fit_cycles(fit, time):
    """Cycles the preset oscillator completes by time, at the mid-window frequency."""
    return fit["fzero"] * time


def settling_run(folder, codes, fit, cycles, error, sequence=Sequence(), parked=None):
    vdd = supply()
    stop = sequence.close + 0.5e-9 + cycles * REFERENCE_PERIOD + 0.5e-9
    body = settling_body(codes, vdd, fit, sequence, error, codes.ratio, parked)
    lines = ["pll settling run", ".include header.spice", f".include {MERGED_NETLIST}",
             ".include standins.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0"] + body
    record = f"wrdata settle.txt v(ref) v(fb) v(phase) v(vctrl) v({FILTER_NODE})"
    run_at_limits(folder, lambda limit: {"settle": "\n".join(
        lines + [".control", "set wr_singlescale", "set wr_vecnames", f"tran {limit} {stop:.4e} 0 {limit} uic",
                 record, ".endc", ".end"]) + "\n"}, SETTLE_LIMITS)
    return waveform.read_table(Path(folder) / "settle.txt")
