import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from sim import block_decks, calibration, decks, detector, divider, oscillator, pump, spur, waveform
from sim.block_decks import ModelError, OutOfRange
from sim.spice import SimulationError, step_vanished
from sim.spur import SpurError
from sim.waveform import WaveformError

RATIO = 32
REFERENCE_HZ = decks.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
HARMONICS = 5

# The reference and fb rise at 1 ns and every period after. The last full period, from half a nanosecond before
# the fourth edge, is judged; the one before it shows how far the run has settled.
FIRST_EDGE = 1e-9
STOP = FIRST_EDGE + 4 * PERIOD - 0.4e-9
WINDOW = FIRST_EDGE + 3 * PERIOD - 0.5e-9

# A static offset beyond this takes another run with fb moved by it, since the pump's own edges then no longer
# stand still while fb moves. A steady current on vctrl can take more than two.
OFFSET_RERUN = 50e-12
RUNS = 4


# FILTER
def filter_impedance(folder, vdd):
    """|Z| of the filter at the reference harmonics, from an AC run of the filter alone."""
    top = HARMONICS * REFERENCE_HZ
    lines = block_decks.deck_start("Filter impedance") + [
        ".option rshunt=1e12", "Vsupply vdd 0 {vdd}", "Iprobe 0 vctrl dc 0 ac 1", "Xlpf vctrl vdd 0 lpf",
        ".control", f"ac lin {HARMONICS} {REFERENCE_HZ:.6e} {top:.6e}", "let impedance = mag(v(vctrl))"]
    for order in range(1, HARMONICS + 1):
        lines += [f"let value = impedance[{order - 1}]", f"echo impedance_{order}_ohm = $&value"]
    log = block_decks.simulate(folder, "filter_impedance", lines + [".endc", ".end"])
    printed = block_decks.printed_values(log, ("impedance_",))
    return np.array([printed[f"impedance_{order}_ohm"] for order in range(1, HARMONICS + 1)])


# TRANSIENT
def transient(folder, name, lines):
    """The detector run to STOP, written to NAME.txt. ngspice can stop on a step of about 1e-24 s at a breakpoint,
    a rounding remainder of the 2 ps step limit; the run then goes again at a 1 ps limit."""
    for limit in ("2p", "1p"):
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {STOP:.4e} 0 {limit} uic",
                   f"wrdata {name}.txt v(ref) i(vctrl)", ".endc", ".end"]
        try:
            return block_decks.simulate(folder, name, lines + control)
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if limit == "1p" or not log.is_file() or not step_vanished(log.read_text()):
                raise


# SEEDS
def seed_run(folder, text, seed, sigma, vdd, temperature, code, voltage, impedance, kvco, start):
    """One seed: pump currents and standby leakage at the 8 GHz point, then the detector into the pump with vctrl
    held there, and the sidebands of the filter's ripple once the loop has cancelled the net charge."""
    netlist = pump.seed_netlist(folder, text, seed, sigma)
    name = f"seed{seed}"
    figures = pump.seed_pump_run(folder, f"pump_{name}", netlist, vdd, temperature, code, voltage, start)

    moved = 0.0
    for attempt in range(RUNS):
        lines = detector.detector_lines(f"Spur {name}", netlist, Path(folder) / f"pump_{name}_parked.txt", vdd,
                                        code, voltage, fb_delay=-moved)
        transient(folder, f"spur_{name}", lines)
        table = waveform.read_table(Path(folder) / f"spur_{name}.txt")
        edges = waveform.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
        edge = edges[(edges > WINDOW) & (edges < WINDOW + PERIOD)]
        if edge.size != 1:
            raise SpurError(f"{name}: {edge.size} reference edges in the judged period")
        phasors, charge = spur.harmonics(table["time"], table["i(vctrl)"], WINDOW, PERIOD, HARMONICS)
        earlier, earlier_charge = spur.harmonics(table["time"], table["i(vctrl)"], WINDOW - PERIOD, PERIOD,
                                                 HARMONICS)
        result, offset = spur.locked(phasors, charge, PERIOD, float(edge[0]) - WINDOW, figures["up_a"],
                                     figures["down_a"])
        before, _ = spur.locked(earlier, earlier_charge, PERIOD, float(edge[0]) - WINDOW, figures["up_a"],
                                figures["down_a"])
        if abs(offset) <= OFFSET_RERUN:
            break
        if abs(moved + offset) > PERIOD / 4:
            raise SpurError(f"{name}: a static offset of {(moved + offset) * 1e12:.0f} ps, more than a quarter of "
                            f"the reference period, so the loop would not lock")
        moved += offset
    else:
        raise SpurError(f"{name}: a static offset of {(moved + offset) * 1e12:.1f} ps after {RUNS} runs")

    ripple = np.abs(result) * impedance
    offsets = REFERENCE_HZ * np.arange(1, HARMONICS + 1)
    sidebands = spur.spur_dbc(ripple, kvco, offsets)
    worst, order = spur.worst(sidebands)
    figures.update({"offset_ps": (moved + offset) * 1e12, "charge_fc": charge * 1e15,
                    "settle_db": 20 * math.log10(abs(result[0]) / abs(before[0])),
                    "ripple_uv": ripple[0] * 1e6, "spur_dbc": worst, "spur_harmonic": order + 1,
                    "runs": attempt + 1})
    for number, value in enumerate(sidebands, start=1):
        figures[f"spur_{number}_dbc"] = value
    return figures


# BENCH
def main():
    parser = argparse.ArgumentParser(description="Reference spur at 8.0 GHz from the detector and pump, "
                                                 "with mismatch seeds")
    parser.add_argument("--corner", help=decks.CORNER_HELP)
    parser.add_argument("--seeds", type=int, help="mismatch seeds; mmsamples when unset")
    arguments = parser.parse_args()

    opened = decks.open_bench("spur", arguments.corner, wiring=False)
    if opened is None:
        return 1
    _, folder = opened
    text = (Path(folder) / "blocks.spice").read_text()
    parameters = block_decks.header_parameters(folder)
    vdd = parameters["vdd"]
    count = int(parameters["mmsamples"]) if arguments.seeds is None else arguments.seeds
    sigma = parameters["vthsigma"]
    results = {}
    seeds = {}
    try:
        # VCO AND PUMP CODE AT 8 GHZ
        found = oscillator.loop_choices(folder, vdd, (RATIO,))
        band = oscillator.kept_band(found, RATIO)
        voltage = found.choices[(RATIO, band)]
        kvco = found.curves[band].gain(voltage)
        gain_class = found.classes[(RATIO, band)][1]
        code = calibration.PUMP_TABLE[band][gain_class]
        impedance = filter_impedance(folder, vdd)
        pump.seed_pump_run(folder, "pump_nominal", "blocks.spice", vdd, parameters["temp"], code, voltage)

        for seed in range(1, count + 1):
            seeds[seed] = seed_run(folder, text, seed, sigma, vdd, parameters["temp"], code, voltage, impedance,
                                   kvco, Path(folder) / "pump_nominal_parked.txt")
            print(f"seed {seed}: spur {seeds[seed]['spur_dbc']:.2f} dBc, offset {seeds[seed]['offset_ps']:.2f} ps",
                  file=sys.stderr)
    except OutOfRange as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    except (SimulationError, WaveformError, ModelError, SpurError, divider.DividerError, KeyError, ValueError,
            OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    if not seeds:
        print("spur: no mismatch seeds", file=sys.stderr)
        return 1

    # FIGURES
    results.update({"band": band, "vctrl_v": voltage, "kvco_ghz_per_v": kvco / 1e9, "gain_class": gain_class,
                    "pump_code": code, "seeds": len(seeds), "vthsigma_mv": sigma * 1e3})
    for order, value in enumerate(impedance, start=1):
        results[f"filter_{order}_ohm"] = value
    for seed, figures in seeds.items():
        mismatch = 200 * (figures["up_a"] - figures["down_a"]) / (figures["up_a"] + figures["down_a"])
        figures.update({"up_ua": figures.pop("up_a") * 1e6, "down_ua": figures.pop("down_a") * 1e6,
                        "mismatch_pct": mismatch, "leakage_na": figures.pop("leakage_a") * 1e9})
        for name, value in figures.items():
            results[f"seed{seed}_{name}"] = value
    for quantity, unit in (("mismatch", "pct"), ("leakage", "na"), ("offset", "ps")):
        values = [figures[f"{quantity}_{unit}"] for figures in seeds.values()]
        value, place = spur.worst_magnitude(values)
        results[f"{quantity}_worst_{unit}"] = value
        results[f"{quantity}_worst_seed"] = list(seeds)[place]
        results[f"{quantity}_mean_{unit}"] = float(np.mean(values))
    worst, place = spur.worst([figures["spur_dbc"] for figures in seeds.values()])
    results["spur_worst_seed"] = list(seeds)[place]
    used_seconds = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                       for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    results["cpu_minutes"] = used_seconds / 60
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"spur_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
