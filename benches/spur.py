import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from sim import block_decks, calibration, closed_loop, decks, detector, divider, oscillator, pump, spur, waveform
from sim.block_decks import ModelError, OutOfRange
from sim.spice import SimulationError
from sim.spur import SpurError
from sim.waveform import WaveformError

RATIO = 32
REFERENCE_HZ = decks.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
HARMONICS = 5

# The reference and fb rise at 1 ns and every period after. The last full period, from half a nanosecond before
# the third edge, is judged; the one before it shows how far the run has settled.
FIRST_EDGE = 1e-9
STOP = FIRST_EDGE + 3 * PERIOD - 0.4e-9
WINDOW = FIRST_EDGE + 2 * PERIOD - 0.5e-9

# The step limit sets the run's cost, since it alone limits the points between the pump's pulses. 4 ps ran twice
# as fast as 2 ps but moved one seed's first harmonic by 1 dB at typical, so 2 ps stays; 1 ps is the fallback.
STEP_LIMITS = ("2p", "1p")

# A static offset beyond this takes a second run with fb moved by it, since the pump's own edges then no longer
# stand still while fb moves. Where the second run still misses by more, the pump's currents in its pulses are
# not the measured ones; the charge is linear in fb's move there, so the harmonics are taken along the line
# through the two runs to where the charge is zero.
OFFSET_RERUN = 50e-12

# Seeds run this many at a time, each in files of its own. The faults stage leaves most cores to the few benches
# that it reruns, and there their wall time sets the stage's.
WORKERS = 5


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
    """The detector run to STOP, written to NAME.txt, at the first step limit where its step does not vanish."""
    def texts(limit):
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {STOP:.4e} 0 {limit} uic",
                   f"wrdata {name}.txt v(ref) i(vctrl)", ".endc", ".end"]
        return {name: "\n".join(lines + control) + "\n"}

    closed_loop.run_at_limits(folder, texts, STEP_LIMITS)


# SEEDS
def detector_run(folder, name, netlist, vdd, code, voltage, moved):
    """One detector run with fb moved early by moved: the harmonics and net charge of the judged period and of the
    period before it, and the reference edge's place in the period."""
    lines = detector.detector_lines(f"Spur {name}", netlist, Path(folder) / f"pump_{name}_parked.txt", vdd, code,
                                 voltage, fb_delay=-moved)
    transient(folder, f"spur_{name}", lines)
    table = waveform.read_table(Path(folder) / f"spur_{name}.txt")
    edges = waveform.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    edge = edges[(edges > WINDOW) & (edges < WINDOW + PERIOD)]
    if edge.size != 1:
        raise SpurError(f"{name}: {edge.size} reference edges in the judged period")
    phasors, charge = spur.harmonics(table["time"], table["i(vctrl)"], WINDOW, PERIOD, HARMONICS)
    earlier, earlier_charge = spur.harmonics(table["time"], table["i(vctrl)"], WINDOW - PERIOD, PERIOD, HARMONICS)
    print(f"{name}: fb {moved * 1e12:+.1f} ps early, net charge {charge * 1e15:+.3f} fC", file=sys.stderr)
    return {"moved": moved, "phasors": phasors, "charge": charge, "earlier": earlier,
            "earlier_charge": earlier_charge, "edge": float(edge[0]) - WINDOW}


def seed_run(folder, text, seed, sigma, vdd, temperature, code, voltage, impedance, kvco, start):
    """One seed: pump currents and standby leakage at the 8 GHz point, then the detector into the pump with vctrl
    held there, and the sidebands of the filter's ripple once the loop has cancelled the net charge. A loop that
    cannot cancel it, or a pump current that is not positive, gives the sidebands of the ripple that no offset
    cancels, held at least at the carrier, and the reason."""
    netlist = pump.seed_netlist(folder, text, seed, sigma)
    name = f"seed{seed}"
    figures = pump.seed_pump_run(folder, f"pump_{name}", netlist, vdd, temperature, code, voltage, start)
    up, down = figures["up_a"], figures["down_a"]
    offsets = REFERENCE_HZ * np.arange(1, HARMONICS + 1)

    # LOCK IN TWO RUNS AT MOST
    runs = [detector_run(folder, name, netlist, vdd, code, voltage, 0.0)]
    reason = None
    if not (up > 0 and down > 0):
        reason = f"a pump current is not positive (up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA)"
    else:
        last = runs[0]
        result, offset = spur.locked(last["phasors"], last["charge"], PERIOD, last["edge"], up, down)
        before, _ = spur.locked(last["earlier"], last["earlier_charge"], PERIOD, last["edge"], up, down)
        if OFFSET_RERUN < abs(offset) <= PERIOD / 4:
            runs.append(detector_run(folder, name, netlist, vdd, code, voltage, offset))
            first, last = runs
            result, offset = spur.locked(last["phasors"], last["charge"], PERIOD, last["edge"], up, down)
            before, _ = spur.locked(last["earlier"], last["earlier_charge"], PERIOD, last["edge"], up, down)

            # Line through both runs; the charge falls as fb moves early
            if abs(offset) > OFFSET_RERUN:
                slope = (last["charge"] - first["charge"]) / (last["moved"] - first["moved"])
                if slope < 0:
                    share = first["charge"] / (first["charge"] - last["charge"])
                    result = first["phasors"] + share * (last["phasors"] - first["phasors"])
                    before = first["earlier"] + share * (last["earlier"] - first["earlier"])
                    offset = first["moved"] + share * (last["moved"] - first["moved"]) - last["moved"]
                else:
                    reason = (f"moving fb {last['moved'] * 1e12:+.0f} ps moved the net charge from "
                              f"{first['charge'] * 1e15:+.2f} to {last['charge'] * 1e15:+.2f} fC, not towards zero")
        total = last["moved"] + offset
        if reason is None and abs(total) > PERIOD / 4:
            reason = (f"a static offset of {total * 1e12:.0f} ps, more than a quarter of the reference period, "
                      "so the loop would not lock")

    # SIDEBANDS
    if reason is None:
        ripple = np.abs(result) * impedance
        sidebands = spur.spur_dbc(ripple, kvco, offsets)
        worst, order = spur.worst(sidebands)
        figures.update({"locked": 1, "offset_ps": total * 1e12, "charge_fc": last["charge"] * 1e15,
                        "settle_db": 20 * math.log10(abs(result[0]) / abs(before[0]))})
    else:
        last = min(runs, key=lambda run: abs(run["charge"]))
        current = spur.uncancelled(last["phasors"], last["charge"], PERIOD)
        before = spur.uncancelled(last["earlier"], last["earlier_charge"], PERIOD)
        ripple = current * impedance
        sidebands = spur.spur_dbc(ripple, kvco, offsets)
        worst, order = spur.unlocked_dbc(sidebands)
        print(f"{name}: the loop cannot lock: {reason}; the ripple that no offset cancels gives "
              f"{max(sidebands):.2f} dBc, held at {worst:.2f} dBc", file=sys.stderr)
        figures.update({"locked": 0, "charge_fc": last["charge"] * 1e15,
                        "settle_db": 20 * math.log10(current[0] / before[0])})
    figures.update({"ripple_uv": ripple[0] * 1e6, "spur_dbc": worst, "spur_harmonic": order + 1,
                    "runs": len(runs)})
    for number, value in enumerate(sidebands, start=1):
        figures[f"spur_{number}_dbc"] = value
    return figures


# BENCH
def main():
    parser = argparse.ArgumentParser(description="Reference spur at 8.0 GHz from the detector and pump, "
                                                 "with mismatch seeds")
    parser.add_argument("--corner", help=decks.CORNER_HELP)
    parser.add_argument("--seeds", type=int, help="mismatch seeds; mmsamples when unset")
    parser.add_argument("--workers", type=int, default=WORKERS, help="seeds run at once, one ngspice thread each")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        print("spur: --workers takes 1 or more", file=sys.stderr)
        return 1

    decks.yield_cores()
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
        found = oscillator.loop_choices(folder, vdd, (RATIO,), workers=arguments.workers)
        band = oscillator.kept_band(found, RATIO)
        voltage = found.choices[(RATIO, band)]
        kvco = found.curves[band].gain(voltage)
        gain_class = found.classes[(RATIO, band)][1]
        code = calibration.PUMP_TABLE[band][gain_class]
        impedance = filter_impedance(folder, vdd)
        pump.seed_pump_run(folder, "pump_nominal", "blocks.spice", vdd, parameters["temp"], code, voltage)

        numbers = list(range(1, count + 1))
        runs = block_decks.in_order(
            lambda seed: seed_run(folder, text, seed, sigma, vdd, parameters["temp"], code, voltage, impedance, kvco,
                                  Path(folder) / "pump_nominal_parked.txt"), numbers, arguments.workers)
        for seed, figures in zip(numbers, runs):
            seeds[seed] = figures
            if seeds[seed]["locked"]:
                print(f"seed {seed}: spur {seeds[seed]['spur_dbc']:.2f} dBc, offset {seeds[seed]['offset_ps']:.2f} ps",
                      file=sys.stderr)
            else:
                print(f"seed {seed}: spur {seeds[seed]['spur_dbc']:.2f} dBc, the loop cannot lock", file=sys.stderr)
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
        up, down = figures.pop("up_a"), figures.pop("down_a")
        figures.update({"up_ua": up * 1e6, "down_ua": down * 1e6, "leakage_na": figures.pop("leakage_a") * 1e9})
        if up + down > 0:
            figures["mismatch_pct"] = 200 * (up - down) / (up + down)
        for name, value in figures.items():
            results[f"seed{seed}_{name}"] = value

    # A seed that cannot lock has no offset, and one whose currents do not sum positive no mismatch
    results["unlocked_seeds"] = sum(1 for figures in seeds.values() if not figures["locked"])
    for quantity, unit in (("mismatch", "pct"), ("leakage", "na"), ("offset", "ps")):
        counted = {seed: figures[f"{quantity}_{unit}"] for seed, figures in seeds.items()
                   if f"{quantity}_{unit}" in figures}
        if not counted:
            continue
        value, place = spur.worst_magnitude(counted.values())
        results[f"{quantity}_worst_{unit}"] = value
        results[f"{quantity}_worst_seed"] = list(counted)[place]
        results[f"{quantity}_mean_{unit}"] = float(np.mean(list(counted.values())))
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
