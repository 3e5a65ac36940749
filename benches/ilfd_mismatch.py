import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim.spice import ROOT, SimulationError, corner_settings, prepare, run_deck
from sim.waveform import WaveformError, frequency, read_table

BLOCK = ROOT / "blocks" / "ilfd.sp"
REGULATOR = ROOT / "blocks" / "vreg.sp"
BIAS = ROOT / "blocks" / "bias.sp"
SEEDS = range(1, 11)
TRIM_MID = 4
PASS_PREFIX = "Npass_div"
PASS_SHIFT = 0.010

# The loop's 8 GHz point at each corner: the band that the band search keeps and the held vctrl (loop bench).
POINTS = {"tt": (4, 0.310), "ss": (3, 0.297), "ff": (6, 0.326)}

# The divider on the regulator's vdiv at the corner's 8 GHz point, injection off. The VCO's pass devices feed a
# resistor of the ring's level and current, since the regulator's gate follows its replica and not vring. Runs
# start cold, since at ss the bias block's operating point fails for some trim codes.
DECK = """Injection-locked divider, free-running frequency with injection off
.include header.spice
.include {bias}
.include {regulator}
.include {block}
Vdd vdd 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Vcontrol vctrl 0 {vctrl}
Xbias en ibias ibias_vco vdd 0 bias
Xvreg vctrl en ibias_vco vring vdiv vdd 0 vreg
Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4 $ the pump's bias diode
Rring vring 0 250 $ the ring, about 0.42 V at 1.7 mA
{therm}
Vtrim2 trim2 0 {trim2}
Vtrim1 trim1 0 {trim1}
Vtrim0 trim0 0 {trim0}
Ven en 0 pwl(0 0 10p 0 30p {{vdd}})
Vinj_en inj_en 0 0
Vsource source 0 pulse(0 {{vdd}} 0 15p 15p {{0.5/8g-15e-12}} {{1/8g}})
Vsource_bar source_bar 0 pulse({{vdd}} 0 0 15p 15p {{0.5/8g-15e-12}} {{1/8g}})
Rsource source inj 1k
Rsource_bar source_bar injb 1k
Xilfd inj injb vdiv {therm_ports} trim2 trim1 trim0 inj_en en i ib q qb vdd 0 ilfd
Nload_ip i_load i vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_in i_load i 0 0 nmos_lvt l=20n nfin=3
Nload_qp q_load q vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qn q_load q 0 0 nmos_lvt l=20n nfin=3
Nload_ibp ib_load ib vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_ibn ib_load ib 0 0 nmos_lvt l=20n nfin=3
Nload_qbp qb_load qb vdd_load vdd_load pmos_lvt l=20n nfin=3
Nload_qbn qb_load qb 0 0 nmos_lvt l=20n nfin=3
.ic v(xilfd.x)=0.15 v(xilfd.xb)=0.3
.control
tran 1p 7n 0 1.5p uic
set wr_singlescale
set wr_vecnames
wrdata {table} v(i) v(vdiv)
.endc
.end
"""
# From a cold start the divider is steady after 4 ns, as in the loop's counting runs
START = 4.0e-9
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



def shifted_netlist(text, shift, prefix=PASS_PREFIX, names=None):
    """The netlist with delvtrand=shift on every device whose name starts with prefix, or on the named devices
    alone, and how many there are."""
    lines = text.splitlines()
    count = 0
    for number, line in enumerate(lines):
        match = DEVICE_LINE.match(line)
        if not match or not line.split()[0].startswith(prefix):
            continue
        if names is not None and line.split()[0] not in names:
            continue
        if "delvtrand" in line.lower():
            raise ValueError(f"line {number + 1} already sets delvtrand")
        lines[number] = f"{match.group(1)} delvtrand={shift:.6f}{match.group(2) or ''}"
        count += 1
    if not count:
        raise ValueError(f"no devices named {prefix}*")
    return "\n".join(lines) + "\n", count


def pass_levels(text, prefix=PASS_PREFIX, output="vdiv"):
    """The pass devices grouped by their place in a stack: level 0 drives vdiv, level 1 feeds level 0."""
    drains = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith(prefix) and DEVICE_LINE.match(line) and len(words) >= 5:
            drains[words[0]] = (words[1], words[3])
    levels, nodes = [], {output}
    placed = set()
    while nodes:
        group = sorted(name for name, (drain, _) in drains.items() if drain in nodes and name not in placed)
        if not group:
            break
        levels.append(group)
        placed.update(group)
        nodes = {drains[name][1] for name in group}
    if not levels:
        raise ValueError(f"no devices named {prefix}* drive {output}")
    if placed != set(drains):
        raise ValueError(f"{sorted(set(drains) - placed)} do not feed {output}")
    return levels


def pass_sigma(gains_pct_per_mv, counts, sigma_mv):
    """Sigma of the divider's frequency from independent offsets on the pass devices, in percent, from the
    gain of each level with all its devices shifted alike and the number of devices in it."""
    if len(gains_pct_per_mv) != len(counts) or not counts or min(counts) < 1:
        raise ValueError("a gain and a device count for each level")
    return float(sigma_mv * np.sqrt(sum(gain ** 2 / count for gain, count in zip(gains_pct_per_mv, counts))))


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

def free_running_hz(run_dir, name, block_text, regulator_text, corner, trim=TRIM_MID):
    """Free-running frequency of one divider netlist on the regulator's vdiv, injection off."""
    vdd = corner_settings(corner)["vdd"]
    band, vctrl = POINTS[corner]
    (run_dir / f"{name}.block.sp").write_text(block_text)
    (run_dir / f"{name}.vreg.sp").write_text(regulator_text)
    bits = [(trim >> bit) & 1 for bit in (2, 1, 0)]
    therm = "\n".join(f"Vtherm{k} therm{k} 0 {vdd if band > k else 0}" for k in range(14, -1, -1))
    deck = DECK.format(bias=BIAS, regulator=f"{name}.vreg.sp", block=f"{name}.block.sp", vctrl=vctrl,
                       therm=therm, therm_ports=" ".join(f"therm{k}" for k in range(14, -1, -1)),
                       table=f"{name}.txt", trim2=bits[0] * vdd, trim1=bits[1] * vdd, trim0=bits[2] * vdd)
    (run_dir / f"{name}.sp").write_text(deck)
    table_path = run_dir / f"{name}.txt"
    table_path.unlink(missing_ok=True)
    run_deck(run_dir / f"{name}.sp", run_dir)
    table = read_table(table_path)
    return frequency(table["time"], table["v(i)"], vdd / 2, start=START)


def main():
    parser = argparse.ArgumentParser(description="Divider offset from fixed mismatch seeds")
    parser.add_argument("--corner", default="tt", choices=sorted(POINTS))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()

    corner = corner_settings(arguments.corner)
    sigma = corner["params"]["vthsigma"]
    seeds = list(SEEDS)[:int(corner["params"]["mmsamples"])]
    run_dir = prepare(ROOT / "build" / "ilfd_mismatch" / arguments.corner, arguments.corner)
    nominal = BLOCK.read_text()
    regulator = REGULATOR.read_text()
    devices = len(mismatch_netlist(nominal, 0, sigma)[1])
    try:
        levels = pass_levels(regulator)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    instances = sum(len(level) for level in levels)

    jobs = {"nominal": (nominal, regulator, TRIM_MID), "trim0": (nominal, regulator, 0),
            "trim7": (nominal, regulator, 7)}
    for index, level in enumerate(levels):
        jobs[f"pass_shift{index}"] = (nominal, shifted_netlist(regulator, PASS_SHIFT, names=set(level))[0], TRIM_MID)
    for seed in seeds:
        jobs[f"seed{seed}"] = (mismatch_netlist(nominal, seed, sigma)[0], regulator, TRIM_MID)
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {name: pool.submit(free_running_hz, run_dir, name, text, vreg, arguments.corner, trim)
                       for name, (text, vreg, trim) in jobs.items()}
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

    # Pass devices of vdiv
    # Their offsets move the divider's current. One run a level of the stack shifts every device of that level
    # alike, since the device next to vdiv moves the current more than the one above it.
    gains = [100.0 * (hz[f"pass_shift{index}"] / hz["nominal"] - 1.0) / (1000.0 * PASS_SHIFT)
             for index in range(len(levels))]
    per_mv = sum(gains)
    pass_sigma_pct = pass_sigma(gains, [len(level) for level in levels], 1000.0 * sigma)
    total_sigma_pct = float(np.hypot(figures["sigma_pct"], pass_sigma_pct))

    print(f"devices = {devices}")
    print(f"pass_instances = {instances}")
    print(f"pass_levels = {len(levels)}")
    print(f"seeds = {len(seeds)}")
    print(f"nominal_ghz = {hz['nominal'] / 1e9:.5f}")
    for seed in seeds:
        print(f"seed{seed}_ghz = {hz[f'seed{seed}'] / 1e9:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"trim_down_pct = {down:.3f}")
    print(f"trim_up_pct = {up:.3f}")
    print(f"pass_gain_pct_per_mv = {per_mv:.4f}")
    print(f"pass_sigma_pct = {pass_sigma_pct:.4f}")
    print(f"total_three_sigma_pct = {3.0 * total_sigma_pct:.4f}")
    reach = min(down, up)
    print(f"divider_three_sigma_fits = {int(figures['three_sigma_pct'] <= reach)}")
    print(f"total_three_sigma_fits = {int(3.0 * total_sigma_pct <= reach)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
