import sys

from sim import calibration, closed_loop, decks
from sim.spice import SimulationError
from sim.waveform import WaveformError

TARGET_HZ = 8.0e9
CYCLES = 4


def main():
    folder = decks.bench_folder("power")
    vdd = decks.supply()
    sequence = closed_loop.Sequence()
    try:
        codes, _ = calibration.pick_codes(folder, TARGET_HZ)
        fit = calibration.oscillator_fit(folder, codes)
        guess = calibration.control_for(fit, TARGET_HZ)
        held, _ = calibration.held_for(folder, codes, TARGET_HZ, guess, fit["gain"])
        table = closed_loop.transistor_loop(folder, codes, CYCLES, 0.0, held, sequence)

        # Average over the last whole cycles, after the divider and the pump have started, and only where each
        # of them holds N VCO cycles.
        power = closed_loop.locked_power(table, codes.ratio, vdd, CYCLES)
    except (SimulationError, WaveformError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"band = {codes.band}")
    print(f"total_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
