import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import calibration, closed_loop, decks, loop_analysis, pump, waveform
from sim.block_decks import ModelError, filter_values, header_parameters
from sim.closed_loop import Step
from sim.decks import REFERENCE_PERIOD, Codes
from sim.loop_analysis import Loop, LoopError
from sim.pump import pump_run
from sim.spice import SimulationError
from sim.waveform import WaveformError

TARGET_HZ = 8.0e9
SETTLING_CYCLES = 100
SETTLING_ERROR = 300e-12
TRANSISTOR_ERROR = 25e-12
LOCK_CYCLES = 10

# The step moves the reference from the second compared edge on. The response runs to one edge past the peak
# of fb's move in the model, within these bounds; at typical, near 10 MHz, that takes the upper bound.
STEP = Step(edge=1, size=100e-12)
STEP_SAMPLES = (12, 18)

# The divider's one-sided locking range, taken as fixed rather than run the chirp. The model bench's chirp now
# reads 7.3, 9.0 and 7.4% at tt, ss and ff, which puts the pole at 220 to 360 MHz, fifteen or more times the
# loop's bandwidth, so 8% moves the model's step response little; the gap is not yet measured.
DIVIDER_HALF_RANGE = 0.08


def settling_figures(table, ratio, vdd, after):
    """Phase errors of the behavioural settling run; VCO edges are where the phase passes whole cycles."""
    time, phase = table["time"], table["v(phase)"]
    reference = waveform.crossings(time, table["v(ref)"], vdd / 2)
    reference = reference[reference > after]
    feedback = waveform.crossings(time, table["v(fb)"], vdd / 2)
    vco = np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1), phase, time)
    errors = waveform.phase_errors(reference, feedback)
    figures = {"settle_initial_error_ps": errors[0] * 1e12, "settle_final_error_ps": errors[-1] * 1e12,
               "settle_vctrl_v": float(table[f"v({decks.FILTER_NODE})"][-1])}
    window = reference[-(LOCK_CYCLES + 1):]
    if window.size < LOCK_CYCLES + 1:
        raise WaveformError(f"{reference.size} reference edges after the loop closes, need {LOCK_CYCLES + 1}")
    counts = waveform.cycles_per_interval(window, vco)
    grid = closed_loop.grid_errors(window, feedback, vco, ratio)
    figures.update({"settle_cycles_min": int(np.rint(counts.min())),
                    "settle_cycles_max": int(np.rint(counts.max())),
                    "settle_counts_held": int(waveform.holds_ratio(counts, ratio)),
                    "settle_wander_ps": waveform.phase_wander(grid) * 1e12})
    return figures


# STARTED IN LOCK
def settled_loop(folder, codes, vdd, sequence):
    """The oscillator's fit and the figures of the behavioural settling run from the preset."""
    fit = calibration.oscillator_fit(folder, codes)
    parked = pump.parked_solution(folder, vdd, header_parameters(folder)["temp"], codes.icp,
                                  decks.PRESET_FRACTION[2] * vdd)
    settle = closed_loop.settling_run(folder, codes, fit, SETTLING_CYCLES, SETTLING_ERROR, sequence, parked)
    return fit, settling_figures(settle, codes.ratio, vdd, sequence.close)


def held_start(folder, codes, fit, settled, vdd):
    """The held voltage for the target, the loop's model there, and the pump's parked solution that the model's
    pump run leaves at that voltage, from which the started-in-lock runs start."""
    held, held_hz = calibration.held_for(folder, codes, TARGET_HZ, settled["settle_vctrl_v"], fit["gain"])
    loop = loop_model(folder, codes, fit, held, vdd)
    return held, held_hz, loop, Path(folder) / "pump_parked.txt"


def whole_deck(folder, codes, cycles):
    """The whole transistor deck from the preset, 300 ps off, for the record of its run time."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    table = closed_loop.transistor_loop(folder, codes, cycles, SETTLING_ERROR)
    figures = closed_loop.loop_figures(table, codes.ratio, decks.supply(), closed_loop.Sequence().close)
    figures["whole_deck_minutes"] = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60
    return figures


def swap_runs(folder, codes, held, sequence, vdd, cycles, parked):
    """The started-in-lock cycles with the dividers as stand-ins, then with the divide-by-M alone."""
    for swapped in (("ilfd", "divm"), ("divm",)):
        stage = decks.bench_folder("loop_" + "_".join(swapped))
        try:
            table = closed_loop.transistor_loop(stage, codes, cycles, TRANSISTOR_ERROR, held, sequence, swapped,
                                                parked)
            figures = closed_loop.loop_figures(table, codes.ratio, vdd, sequence.close)
        except (SimulationError, WaveformError) as error:
            figures = {"failed": str(error)}
        print(f"swap {'+'.join(swapped)} as stand-ins: {figures}", file=sys.stderr)


def subdeck_check(codes, held):
    """Counting runs on the whole deck and on the sub-decks at one band, trim and held voltage, two at a time."""
    folder = decks.bench_folder("loop_subdecks")
    runs = [("band", dict(divider=False), "vco"), ("trim", dict(inject=False), "divider"),
            ("held", dict(held=held), "divider")]
    jobs = [(f"{name}_{subdeck or 'whole'}", settings, subdeck)
            for name, settings, deck in runs for subdeck in (None, deck)]

    def count(job):
        name, settings, subdeck = job
        began = time.monotonic()
        result = calibration.free_run(folder, codes, name=name, subdeck=subdeck, **settings)
        return dict(result, minutes=(time.monotonic() - began) / 60)

    with ThreadPoolExecutor(max_workers=2) as pool:
        for (name, _, _), result in zip(jobs, pool.map(count, jobs)):
            result["count"] = calibration.window_count(result["vco_hz"])
            print(f"{name}: " + ", ".join(f"{key} {value:.6g}" for key, value in result.items()))


# WAKE FROM STANDBY
def cpu_minutes(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return (usage.ru_utime + usage.ru_stime) / 60


def wake(folder, codes, vdd, sequence, cycles, began):
    """The whole transistor deck out of standby, from the started-in-lock runs' held voltage and parked pump."""
    fit, settled = settled_loop(folder, codes, vdd, sequence)
    if not settled["settle_counts_held"]:
        print(f"loop: the settling run does not hold {codes.ratio} VCO cycles in each of the last {LOCK_CYCLES} "
              "reference cycles, so there is no held point to wake from", file=sys.stderr)
        return 1
    held, held_hz, _, parked = held_start(folder, codes, fit, settled, vdd)
    results = {"band": codes.band, "trim": codes.trim, "icp": codes.icp, "held_v": held, "held_ghz": held_hz / 1e9}

    run_began, run_cpu = time.monotonic(), cpu_minutes()
    table = closed_loop.wake_run(folder, codes, cycles, held, parked, sequence)
    minutes = {"wake_wall_minutes": (time.monotonic() - run_began) / 60, "wake_cpu_minutes": cpu_minutes() - run_cpu}
    found = closed_loop.wake_figures(table, vdd, sequence.release)
    results.update({"first_error_ps": found["first_error"] * 1e12, "last_error_ps": found["errors"][-1] * 1e12,
                    "settled": int(found["settle_cycles"] is not None)})
    if found["settle_cycles"] is not None:
        results["settle_cycles"] = found["settle_cycles"]
    results.update(minutes, wall_minutes=(time.monotonic() - began) / 60,
                   cpu_minutes=cpu_minutes() + cpu_minutes(resource.RUSAGE_SELF))

    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    print("wake: errors are fb's edge less the reference's, negative where fb leads; by reference edge after the "
          "release (ps): " + ", ".join(f"{edge} {1e12 * error:.1f}"
                                        for edge, error in zip(found["edges"], found["errors"])), file=sys.stderr)
    if found["settle_cycles"] is None:
        print(f"wake: the error did not stay within {closed_loop.WAKE_BOUND * 1e12:.0f} ps to the end of the "
              f"{cycles}-cycle run", file=sys.stderr)
    return 0


# LOOP MODEL
def loop_model(folder, codes, fit, held, vdd):
    """The linear loop of the model bench with this run's Kvco at the held voltage, the pump current of the
    code in use there, and the filter with the corner's spread."""
    parameters = header_parameters(folder)
    currents, _, _ = pump_run(folder, vdd, parameters["temp"], [codes.icp], [held], codes.icp, held)
    passive = filter_values((Path(folder) / "blocks.spice").read_text(), parameters)
    kvco = fit["gain"] + 2 * fit["curve"] * (held - fit["vzero"])
    return Loop(pump_a=sum(currents[(codes.icp, 0)]) / 2, kvco_hz_per_v=kvco, ratio=codes.ratio,
                r_ohm=passive["r"], c1_f=passive["c1"], c2_f=passive["c2"], delay_s=REFERENCE_PERIOD / 2,
                divider_pole_hz=DIVIDER_HALF_RANGE * codes.ratio / REFERENCE_PERIOD / 2)


def step_samples(loop):
    """Reference edges of the response: from the step to one past the peak of fb's move in the model."""
    longest = STEP_SAMPLES[1]
    moved = loop_analysis.sampled_step_response(loop, REFERENCE_PERIOD, STEP.size, longest + 1) + STEP.size
    return int(np.clip(np.argmax(moved) + 2, *STEP_SAMPLES))


def main():
    parser = argparse.ArgumentParser(description="Closed loop at one corner")
    parser.add_argument("--whole", type=int, metavar="CYCLES",
                        help="run the whole transistor deck for this many reference cycles instead")
    parser.add_argument("--swaps", action="store_true",
                        help="also run the started-in-lock cycles with behavioural dividers, then with ilfd alone")
    parser.add_argument("--subdecks", nargs=3, type=float, metavar=("BAND", "TRIM", "HELD"),
                        help="compare the counting runs of the sub-decks with the whole deck's instead")
    parser.add_argument("--wake", type=int, metavar="CYCLES",
                        help="run the whole transistor deck out of standby, from the held voltage with the divider "
                             "in reset, for this many reference cycles after the release instead")
    parser.add_argument("--corner", help=decks.CORNER_HELP)
    arguments = parser.parse_args()

    if (arguments.swaps or arguments.subdecks or arguments.wake) and decks.under_signoff():
        parser.error("--swaps, --subdecks and --wake run only outside signoff: each needs a run folder of its own")
    if arguments.wake is not None and (arguments.wake < 1 or arguments.whole or arguments.swaps):
        parser.error("--wake takes 1 or more cycles, without --whole or --swaps")
    corner = decks.bench_corner("loop", arguments.corner)
    if corner is None:
        return 1
    # The runs take their corner and supply from signoff's variable, so a corner given outside signoff goes there.
    os.environ["SIGNOFF_CORNER"] = corner
    if arguments.subdecks:
        band, trim, held = arguments.subdecks
        # The logic's reset class; these runs park the pump
        subdeck_check(Codes(band=int(band), trim=int(trim), icp=calibration.PUMP_TABLE[int(band)][4]), held)
        return 0

    began = time.monotonic()
    folder = decks.bench_folder("loop_wake" if arguments.wake else "loop_whole" if arguments.whole else "loop")
    vdd = decks.supply()
    sequence = closed_loop.Sequence()
    try:
        # CODES FROM SHORT RUNS ON SUB-DECKS
        codes, search = calibration.pick_codes(folder, TARGET_HZ)
        if arguments.wake:
            return wake(folder, codes, vdd, sequence, arguments.wake, began)
        if arguments.whole:
            for name, value in whole_deck(folder, codes, arguments.whole).items():
                print(f"{name} = {value:.5g}")
            return 0

        # SETTLING RUN, BEHAVIOURAL OSCILLATOR AND DIVIDERS
        fit, settled = settled_loop(folder, codes, vdd, sequence)
        results = {"band": codes.band, "trim": codes.trim, "icp": codes.icp, "kvco_ghz_per_v": fit["gain"] / 1e9}
        results.update(settled)

        # A loop that does not settle will not hold the count on transistors either, so the settling run's
        # wander and count stand as the figures and runs A and B are not made.
        if not settled["settle_counts_held"]:
            print(f"loop: the settling run does not hold {codes.ratio} VCO cycles in each of the last "
                  f"{LOCK_CYCLES} reference cycles ({settled['settle_cycles_min']} to "
                  f"{settled['settle_cycles_max']}); its wander against the ideal count grid is the figure",
                  file=sys.stderr)
            results.update({"cycles_min": settled["settle_cycles_min"], "cycles_max": settled["settle_cycles_max"],
                            "phase_wander_ps": settled["settle_wander_ps"],
                            "wall_minutes": (time.monotonic() - began) / 60})
            for name, value in results.items():
                print(f"{name} = {value:.5g}")
            return 0

        # HELD VOLTAGE, PUMP AND THE LOOP'S MODEL
        held, held_hz, loop, parked = held_start(folder, codes, fit, settled, vdd)
        results.update({"held_v": held, "held_ghz": held_hz / 1e9})
        bandwidth, margin = loop_analysis.crossover(loop)
        samples = step_samples(loop)
        cycles = max(LOCK_CYCLES + STEP.edge, STEP.edge + samples - 1)

        # RUNS A AND B ON TRANSISTORS, STARTED IN LOCK
        if arguments.swaps:
            swap_runs(folder, codes, held, sequence, vdd, cycles, parked)
        table, stepped, start = closed_loop.step_pair(folder, codes, cycles, TRANSISTOR_ERROR, held, STEP,
                                                      sequence, parked)
        figures = closed_loop.loop_figures(table, codes.ratio, vdd, sequence.close, window=LOCK_CYCLES)
    except (SimulationError, WaveformError, ModelError, LoopError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # LOCK FIGURES
    results.update({"start_error_ps": figures["initial_error_ps"],
                    "end_error_ps": figures["final_error_ps"],
                    "cycles_min": figures["cycles_min"], "cycles_max": figures["cycles_max"],
                    "correction_cycles": figures["correction_cycles"],
                    "correction_ok": figures["correction_ok"], "phase_wander_ps": figures["wander_ps"]})
    if not figures["counts_held"]:
        print(f"loop: run A does not hold {codes.ratio} VCO cycles in each of the last {LOCK_CYCLES} reference "
              f"cycles ({figures['cycles_min']} to {figures['cycles_max']}); its wander is against the ideal "
              "count grid", file=sys.stderr)
    if figures["correction_cycles"] and not figures["correction_ok"]:
        print("loop: the filter's charge does not follow the error's sign in every cycle of run A",
              file=sys.stderr)
    results.update({"model_icp_ua": loop.pump_a * 1e6, "model_kvco_ghz_per_v": loop.kvco_hz_per_v / 1e9,
                    "model_bandwidth_mhz": bandwidth / 1e6, "model_margin_deg": margin})

    # STEP RESPONSE
    # A run that lost lock may leave no step response; its wander and count are printed all the same.
    response = model = None
    try:
        response = closed_loop.step_response(table, stepped, vdd, start, STEP)
        if response.size != samples:
            raise WaveformError(f"step response of {response.size} edges, the runs were sized for {samples}")
        model = loop_analysis.sampled_step_response(loop, REFERENCE_PERIOD, STEP.size, response.size)
        results.update({"step_samples": response.size, "step_peak_ps": (np.max(response) + STEP.size) * 1e12,
                        "step_model_peak_ps": (np.max(model) + STEP.size) * 1e12,
                        "step_error_pct": closed_loop.step_error_pct(response, model, STEP.size)})
    except (WaveformError, LoopError) as error:
        print(f"loop: no step response: {error}", file=sys.stderr)
    results["wall_minutes"] = (time.monotonic() - began) / 60
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    if response is not None and model is not None:
        print("step response, transistor and model (ps): "
              + ", ".join(f"{1e12 * a:.1f}/{1e12 * b:.1f}" for a, b in zip(response, model)), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
