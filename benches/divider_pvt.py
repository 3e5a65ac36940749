import argparse
import resource
import sys
from pathlib import Path

from sim import decks, divider, divider_pvt, oscillator
from sim.block_decks import ModelError
from sim.divider import DividerError
from sim.spice import SimulationError, corner_at, prepare
from sim.waveform import WaveformError

CELLS = ["bias", "vreg", "vco", "ilfd"]


def point_folder(folder, process, at):
    prepare(folder, process, at)
    decks.write_netlist(folder, wiring=False, leaves=CELLS)
    return folder


def main():
    parser = argparse.ArgumentParser(description="The divider's chirp at trim 4 against the VCO at one point")
    parser.add_argument("--process", required=True, choices=divider_pvt.PROCESSES)
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--out", required=True, help="the point's run folder")
    arguments = parser.parse_args()
    if decks.under_signoff():
        print("divider_pvt: a run outside signoff only", file=sys.stderr)
        return 1

    # The process's own corner from the locked limits gives rspread, cspread and cwire
    at = {"vdd": arguments.vdd, "temp": arguments.temp}
    try:
        corner = corner_at(arguments.process, at)
        folder = point_folder(Path(arguments.out), arguments.process, at)
    except (SimulationError, OSError) as error:
        print(f"divider_pvt: {error}", file=sys.stderr)
        return 1
    settings = dict(vdd=corner["vdd"], temp=corner["temp"], **corner["params"])
    print(f"corner {arguments.process}: " + ", ".join(f"{key} {value}" for key, value in settings.items()))
    vdd = corner["vdd"]

    # VCO
    try:
        found = oscillator.loop_choices(folder, vdd, divider_pvt.RATIOS)
    except (SimulationError, WaveformError, ModelError, ValueError, OSError) as error:
        print(f"divider_pvt: VCO: {error}", file=sys.stderr)
        return 1

    # DIVIDER AT EACH RATIO'S KEPT BAND
    # Each ratio runs in a folder of its own, since divider_run names its decks alike at every band
    failed = False
    for ratio in divider_pvt.RATIOS:
        target = ratio * decks.REFERENCE_HZ
        try:
            band = oscillator.kept_band(found, ratio)
            control = found.choices[(ratio, band)]
            f_vco = float(found.curves[band].frequency(control))
            subfolder = point_folder(folder / f"n{ratio}", arguments.process, at)
            chirp = divider.divider_run(subfolder, vdd, band, control, target)
            figures = divider_pvt.chirp_figures(f_vco, chirp["free_hz"], chirp["lock_low_hz"],
                                                chirp["lock_high_hz"])
        except (SimulationError, WaveformError, ModelError, DividerError, divider_pvt.ReportError, ValueError,
                OSError) as error:
            print(f"divider_pvt: n{ratio}: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(divider_pvt.figure_lines(ratio, band, control, figures)), flush=True)

    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_minutes = {used / 60:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
