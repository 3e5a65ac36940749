import sys

from sim import pll, waveform
from sim.spice import SimulationError
from sim.waveform import WaveformError

TARGET_HZ = 8.0e9
CYCLES = 4


def main():
    folder = pll.run_folder("power")
    pll.write_netlist(folder)
    pll.write_standins(folder)
    vdd = pll.supply()
    sequence = pll.Sequence()
    try:
        codes, _ = pll.pick_codes(folder, TARGET_HZ)
        fit = pll.oscillator_fit(folder, codes)
        held, _ = pll.held_for(folder, codes, TARGET_HZ, pll.control_for(fit, TARGET_HZ), fit["gain"])
        table = pll.transistor_loop(folder, codes, CYCLES, 0.0, held, sequence)

        # Average over the last whole cycles, after the divider and the pump have started, and only where each
        # of them holds N VCO cycles.
        time = table["time"]
        reference = waveform.crossings(time, table["v(ref)"], vdd / 2)[-CYCLES:]
        counts = waveform.counts_per_cycle(reference, waveform.crossings(time, table["v(xpll.op)"], vdd / 2))
        if counts.size < CYCLES - 1 or (counts != codes.ratio).any():
            raise SimulationError(f"loop not at {TARGET_HZ / 1e9} GHz: {list(counts)} VCO cycles a reference cycle")
        window = (time >= reference[0]) & (time <= reference[-1])
        power = waveform.average_power(time[window], table["i(vdd)"][window], vdd)
    except (SimulationError, WaveformError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"band = {codes.band}")
    print(f"total_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
