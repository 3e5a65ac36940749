import argparse
import sys
import resource

import numpy as np

from sim import calibration, closed_loop, decks, waveform
from sim.spice import SimulationError
from sim.waveform import WaveformError

TARGET_HZ = 8.0e9
SETTLING_CYCLES = 100
SETTLING_ERROR = 300e-12
TRANSISTOR_CYCLES = 14
TRANSISTOR_ERROR = 25e-12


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
    wander = waveform.locked_wander(reference, feedback, vco, ratio, cycles=10)
    if wander is None:
        raise SimulationError("the behavioural settling run did not settle to the right count")
    figures["settle_wander_ps"] = wander * 1e12
    return figures


def whole_deck(folder, codes, cycles):
    """The whole transistor deck from the preset, 300 ps off, for the record of its run time."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    table = closed_loop.transistor_loop(folder, codes, cycles, SETTLING_ERROR)
    figures = closed_loop.loop_figures(table, codes.ratio, decks.supply(), closed_loop.Sequence().close)
    figures["whole_deck_minutes"] = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60
    return figures


def swap_runs(folder, codes, held, sequence, vdd):
    """The started-in-lock cycles with the dividers as stand-ins, then with the divide-by-M alone."""
    for swapped in (("ilfd", "divm"), ("divm",)):
        stage = decks.bench_folder("loop_" + "_".join(swapped))
        try:
            table = closed_loop.transistor_loop(stage, codes, TRANSISTOR_CYCLES, TRANSISTOR_ERROR, held,
                                                sequence, swapped)
            figures = closed_loop.loop_figures(table, codes.ratio, vdd, sequence.close)
        except (SimulationError, WaveformError) as error:
            figures = {"failed": str(error)}
        print(f"swap {'+'.join(swapped)} as stand-ins: {figures}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Closed loop at one corner")
    parser.add_argument("--whole", type=int, metavar="CYCLES",
                        help="run the whole transistor deck for this many reference cycles instead")
    parser.add_argument("--swaps", action="store_true",
                        help="also run the started-in-lock cycles with behavioural dividers, then with ilfd alone")
    arguments = parser.parse_args()

    if arguments.swaps and decks.under_signoff():
        parser.error("--swaps runs only outside signoff (make swaps): each swap needs a run folder of its own")

    folder = decks.bench_folder("loop_whole" if arguments.whole else "loop")
    vdd = decks.supply()
    sequence = closed_loop.Sequence()
    try:
        # CODES FROM SHORT RUNS
        codes, search = calibration.pick_codes(folder, TARGET_HZ)
        if arguments.whole:
            for name, value in whole_deck(folder, codes, arguments.whole).items():
                print(f"{name} = {value:.5g}")
            return 0
        fit = calibration.oscillator_fit(folder, codes)

        # SETTLING RUN, BEHAVIOURAL OSCILLATOR AND DIVIDERS
        settle = closed_loop.settling_run(folder, codes, fit, SETTLING_CYCLES, SETTLING_ERROR, sequence)
        settled = settling_figures(settle, codes.ratio, vdd, sequence.close)

        # TEN CYCLES ON TRANSISTORS, STARTED IN LOCK
        held, held_hz = calibration.held_for(folder, codes, TARGET_HZ, settled["settle_vctrl_v"], fit["gain"])
        if arguments.swaps:
            swap_runs(folder, codes, held, sequence, vdd)
        table = closed_loop.transistor_loop(folder, codes, TRANSISTOR_CYCLES, TRANSISTOR_ERROR, held, sequence)
        figures = closed_loop.loop_figures(table, codes.ratio, vdd, sequence.close)
    except (SimulationError, WaveformError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    results = {"band": codes.band, "trim": codes.trim, "icp": codes.icp,
               "kvco_ghz_per_v": fit["gain"] / 1e9, "held_v": held, "held_ghz": held_hz / 1e9}
    results.update(settled)
    results.update({"start_error_ps": figures["initial_error_ps"],
                    "end_error_ps": figures["final_error_ps"],
                    "cycles_min": figures["cycles_min"], "cycles_max": figures["cycles_max"],
                    "correction_cycles": figures["correction_cycles"],
                    "correction_ok": figures["correction_ok"]})
    if "wander_ps" in figures and results["correction_ok"]:
        results["phase_wander_ps"] = figures["wander_ps"]
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
