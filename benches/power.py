import sys

from sim import calibration, closed_loop, decks, pump
from sim.block_decks import ModelError, header_parameters
from sim.spice import SimulationError
from sim.waveform import WaveformError

TARGET_HZ = 8.0e9
CYCLES = 4


def main():
    folder = decks.bench_folder("power")
    vdd = decks.supply()
    try:
        # BAND AND TRIM AT MID-WINDOW
        # The trim search stays, since on its own vdiv the divider needed code 7 at typical in the loop bench,
        # three codes from the default.
        codes, _ = calibration.pick_codes(folder, TARGET_HZ)
        fit = calibration.oscillator_fit(folder, codes)

        # HELD VOLTAGE FOR 8.0 GHZ
        # The last held run, which free_run keeps, must show the divider at half the VCO.
        guess = calibration.control_for(fit, TARGET_HZ)
        held, _ = calibration.held_for(folder, codes, TARGET_HZ, guess, fit["gain"])
        if not calibration.divider_locked(calibration.held_run(folder, codes, held)):
            raise SimulationError(f"divider not locked at trim {codes.trim} with vctrl held at {held:.4f} V")

        # WHOLE DECK, STARTED IN LOCK
        parked = pump.parked_solution(folder, vdd, header_parameters(folder)["temp"], codes.icp, held)
        table = closed_loop.transistor_loop(folder, codes, CYCLES, 0.0, held, closed_loop.Sequence(), parked=parked)
        power = closed_loop.locked_power(table, codes.ratio, vdd, CYCLES)
    except (SimulationError, WaveformError, ModelError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"band = {codes.band}")
    print(f"total_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
