import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim.spice import ROOT, SimulationError, corner_settings, prepare, run_deck
from sim.waveform import WaveformError, frequency, read_table

BLOCK = ROOT / "blocks" / "ilfd.sp"
SEEDS = range(1, 11)
TRIM_MID = 4
PASS_INSTANCES = 12

# Band 4 at vdiv 0.435 V with the oscillator at 8.2 GHz, injection off, as in benches/ilfd.sp.
DECK = """Injection-locked divider, free-running frequency with injection off
.include header.spice
.include {block}
.param vdiv_level={vdiv}
Vdd vdd 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Vdiv vdiv 0 {{vdiv_level}}
Vhigh high 0 {{vdd}}
Vtrim2 trim2 0 {trim2}
Vtrim1 trim1 0 {trim1}
Vtrim0 trim0 0 {trim0}
Ven en 0 {{vdd}}
Vinj_en inj_en 0 0
Vsource source 0 pulse(0 {{vdd}} 0 15p 15p {{0.5/8.2g-15e-12}} {{1/8.2g}})
Vsource_bar source_bar 0 pulse({{vdd}} 0 0 15p 15p {{0.5/8.2g-15e-12}} {{1/8.2g}})
Rsource source inj 1k
Rsource_bar source_bar injb 1k
Xilfd inj injb vdiv 0 0 0 0 0 0 0 0 0 0 0 high high high high trim2 trim1 trim0 inj_en en i ib q qb vdd 0 ilfd
Nload_ip i_load i vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_in i_load i 0 0 nmos_lvt l=20n nfin=3
Nload_qp q_load q vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qn q_load q 0 0 nmos_lvt l=20n nfin=3
Nload_ibp ib_load ib vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_ibn ib_load ib 0 0 nmos_lvt l=20n nfin=3
Nload_qbp qb_load qb vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qbn qb_load qb 0 0 nmos_lvt l=20n nfin=3
.ic v(xilfd.x)=0 v(xilfd.xb)={{vdd}}
.control
tran 1p 4.5n 0 1.5p
set wr_singlescale
set wr_vecnames
wrdata {table} v(i)
.endc
.end
"""
START = 1.5e-9
DEVICE_LINE = re.compile(r"^(N\S*\s.*?)(\s*\$.*)?$", re.IGNORECASE)


# NETLIST

def mismatch_netlist(text, seed, sigma, subcircuit="ilfd"):
    """The netlist with delvtrand from a seeded normal draw on every device of the subcircuit, in file order."""
    lines = text.splitlines()
    inside = False
    devices = []
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and DEVICE_LINE.match(line):
            if "delvtrand" in line.lower():
                raise ValueError(f"line {number + 1} already sets delvtrand")
            devices.append(number)
    if not devices:
        raise ValueError(f"no devices in subcircuit {subcircuit}")

    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for number, offset in zip(devices, offsets):
        match = DEVICE_LINE.match(lines[number])
        lines[number] = f"{match.group(1)} delvtrand={offset:.6f}{match.group(2) or ''}"
    return "\n".join(lines) + "\n", offsets


# FIGURES

def offset_figures(nominal_hz, seed_hz):
    """Offsets of the seeded runs from the nominal run, in percent of the nominal frequency."""
    seed_hz = np.asarray(seed_hz, dtype=float)
    if seed_hz.ndim != 1 or seed_hz.size < 2:
        raise ValueError("need at least 2 seeded frequencies")
    if not nominal_hz > 0 or np.any(~(seed_hz > 0)):
        raise ValueError("frequencies must be positive")
    offsets = 100.0 * (seed_hz / nominal_hz - 1.0)
    sigma = float(np.std(offsets, ddof=1))
    return {"mean_offset_pct": float(np.mean(offsets)), "sigma_pct": sigma,
            "rms_offset_pct": float(np.sqrt(np.mean(offsets ** 2))), "three_sigma_pct": 3.0 * sigma,
            "worst_offset_pct": float(offsets[np.argmax(np.abs(offsets))])}


def trim_reach(low_hz, mid_hz, high_hz):
    """How far the trim moves the divider from the middle code, down and up, in percent."""
    if not 0 < low_hz < mid_hz < high_hz:
        raise ValueError(f"trim is not monotonic: {low_hz:g}, {mid_hz:g}, {high_hz:g} Hz")
    return 100.0 * (1.0 - low_hz / mid_hz), 100.0 * (high_hz / mid_hz - 1.0)


# RUNS

def free_running_hz(run_dir, name, block_text, corner, trim=TRIM_MID, vdiv=0.435):
    """Free-running frequency of one divider netlist with injection off."""
    vdd = corner_settings(corner)["vdd"]
    (run_dir / f"{name}.block.sp").write_text(block_text)
    bits = [(trim >> bit) & 1 for bit in (2, 1, 0)]
    deck = DECK.format(block=f"{name}.block.sp", vdiv=vdiv, table=f"{name}.txt",
                       trim2=bits[0] * vdd, trim1=bits[1] * vdd, trim0=bits[2] * vdd)
    (run_dir / f"{name}.sp").write_text(deck)
    table_path = run_dir / f"{name}.txt"
    table_path.unlink(missing_ok=True)
    run_deck(run_dir / f"{name}.sp", run_dir)
    table = read_table(table_path)
    return frequency(table["time"], table["v(i)"], vdd / 2, start=START)


def main():
    parser = argparse.ArgumentParser(description="Divider offset from fixed mismatch seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()

    corner = corner_settings(arguments.corner)
    sigma = corner["params"]["vthsigma"]
    seeds = list(SEEDS)[:int(corner["params"]["mmsamples"])]
    run_dir = prepare(ROOT / "build" / "ilfd_mismatch" / arguments.corner, arguments.corner)
    nominal = BLOCK.read_text()
    devices = len(mismatch_netlist(nominal, 0, sigma)[1])

    jobs = {"nominal": (nominal, TRIM_MID, 0.435), "trim0": (nominal, 0, 0.435),
            "trim7": (nominal, 7, 0.435), "vdiv_up": (nominal, TRIM_MID, 0.445)}
    for seed in seeds:
        jobs[f"seed{seed}"] = (mismatch_netlist(nominal, seed, sigma)[0], TRIM_MID, 0.435)
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {name: pool.submit(free_running_hz, run_dir, name, text, arguments.corner, trim, vdiv)
                       for name, (text, trim, vdiv) in jobs.items()}
            hz = {name: future.result() for name, future in futures.items()}
    except (SimulationError, WaveformError) as error:
        print(error, file=sys.stderr)
        return 1

    figures = offset_figures(hz["nominal"], [hz[f"seed{seed}"] for seed in seeds])
    try:
        down, up = trim_reach(hz["trim0"], hz["nominal"], hz["trim7"])
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1

    # The pass device of vdiv is not in this netlist. Its share is the divider's gain on vdiv times the
    # pass device's own offset, 20 mV over the square root of its instances, as if vdiv moved by all of it.
    per_mv = 100.0 * (hz["vdiv_up"] / hz["nominal"] - 1.0) / 10.0
    pass_sigma_pct = per_mv * 1000.0 * sigma / np.sqrt(PASS_INSTANCES)
    total_sigma_pct = float(np.hypot(figures["sigma_pct"], pass_sigma_pct))

    print(f"devices = {devices}")
    print(f"seeds = {len(seeds)}")
    print(f"nominal_ghz = {hz['nominal'] / 1e9:.5f}")
    for seed in seeds:
        print(f"seed{seed}_ghz = {hz[f'seed{seed}'] / 1e9:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"trim_down_pct = {down:.3f}")
    print(f"trim_up_pct = {up:.3f}")
    print(f"vdiv_gain_pct_per_mv = {per_mv:.4f}")
    print(f"pass_sigma_pct = {pass_sigma_pct:.4f}")
    print(f"total_three_sigma_pct = {3.0 * total_sigma_pct:.4f}")
    reach = min(down, up)
    print(f"divider_three_sigma_fits = {int(figures['three_sigma_pct'] <= reach)}")
    print(f"total_three_sigma_fits = {int(3.0 * total_sigma_pct <= reach)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
