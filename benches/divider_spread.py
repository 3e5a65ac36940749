import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sim import decks, divider, divider_pvt
from sim.divider import DividerError
from sim.spice import ROOT, SimulationError, prepare
from sim.waveform import WaveformError

CELLS = ["bias", "vreg", "vco", "ilfd"]
FOLDER = ROOT / "build" / "divider_spread"


def all_points():
    return [f"{process}_{vdd}_{temp}" for process in divider_pvt.PROCESSES for vdd in divider_pvt.SUPPLIES
            for temp in divider_pvt.TEMPERATURES]


def free_offset(job):
    """The divider's free-running offset against the VCO at one point and ratio, or the reason it has none."""
    name, ratio, figures, sources, trim, folder = job
    process, vdd, temp = divider_pvt.point_settings(name)
    at = {"vdd": vdd, "temp": temp}
    try:
        folder = prepare(Path(folder) / f"{name}_n{ratio}_trim{trim}", process, at)
        decks.write_netlist(folder, wiring=False, leaves=CELLS, sources=sources)
        f_vco = figures["f_vco_ghz"] * 1e9
        free = divider.free_run(folder, vdd, int(figures["band"]), figures["vctrl_v"], f_vco, trim)
    except (SimulationError, WaveformError, DividerError, OSError) as error:
        return None, str(error)
    return 100 * (free / f_vco - 1), ""


def main():
    parser = argparse.ArgumentParser(description="The divider's free-running offset against the VCO over the "
                                                 "points of make divider-pvt, at their bands and control voltages")
    parser.add_argument("--ilfd", default=str(ROOT / "blocks" / "ilfd.sp"), help="the divider's subcircuit")
    parser.add_argument("--vreg", default=str(ROOT / "blocks" / "vreg.sp"), help="the regulator's subcircuit")
    parser.add_argument("--trim", type=int, default=divider.CHIRP_TRIM, choices=range(8))
    parser.add_argument("--points", nargs="+", default=all_points(), help="PROCESS_VDD_TEMP")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(FOLDER))
    arguments = parser.parse_args()
    if decks.under_signoff():
        print("divider_spread: a run outside signoff only", file=sys.stderr)
        return 1

    # Each point's band, control voltage and f_vco come from its divider-pvt printout
    try:
        points = [divider_pvt.read_point(name) for name in arguments.points]
    except divider_pvt.ReportError as error:
        print(f"divider_spread: {error}; run make divider-pvt first", file=sys.stderr)
        return 1
    jobs = []
    for point in points:
        for ratio in divider_pvt.RATIOS:
            if ratio not in point.figures:
                print(f"divider_spread: {point.name} n{ratio}: no figures in its divider-pvt printout",
                      file=sys.stderr)
                return 1
            sources = {"ilfd": arguments.ilfd, "vreg": arguments.vreg}
            jobs.append((point.name, ratio, point.figures[ratio], sources, arguments.trim, arguments.out))

    # FREE-RUNNING OFFSETS
    print(f"ilfd = {arguments.ilfd}\nvreg = {arguments.vreg}\ntrim = {arguments.trim}")
    offsets, failed = {}, False
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for (name, ratio, figures, *_), (offset, reason) in zip(jobs, pool.map(free_offset, jobs)):
            if offset is None:
                print(f"divider_spread: {name} n{ratio}: {reason}", file=sys.stderr)
                failed = True
                continue
            print(f"{name}_n{ratio}_band{int(figures['band'])}_free_offset_pct = {offset:+.2f}", flush=True)
            offsets[(*divider_pvt.point_settings(name), ratio)] = offset
    # A failed point leaves the spread of those that ran, which the exit status marks as incomplete
    if offsets:
        print("\n".join(divider_pvt.spread_lines(offsets)))
    return 1 if failed or not offsets else 0


if __name__ == "__main__":
    sys.exit(main())
