import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import logic
from sim import calibration, decks, detector, divider, loop_analysis, noise_budget, oscillator, pump, spur
from sim.block_decks import ModelError, OutOfRange, filter_values, header_parameters, in_order
from sim.divider import DividerError
from sim.loop_analysis import Loop, LoopError
from sim.noise_budget import NoiseError
from sim.spice import ROOT, SimulationError, figures, run_deck
from sim.waveform import WaveformError

REFERENCE_HZ = decks.REFERENCE_HZ
REFERENCE_PERIOD = decks.REFERENCE_PERIOD
RATIOS = (24, 26, 28, 30, 32)
NOISE_RATIO = 32
NOISE_GRID = np.logspace(3, 9, 601)

# The model's divider injection shift stays at its nominal value; its trim step is the transistors' own
MODEL_INJECTION_SHIFT = 0.02

# The VCO's decks and the seeds' pump decks run this many at a time; the divider, the ring's noise runs, the
# divm deck and the detector go beside them. The faults stage leaves most cores to the few benches that it
# reruns, and there their wall time sets the stage's.
WORKERS = 5

# Standby of the relock case
STANDBY_CYCLES = 5000

# Restart phases of the ring out of standby, in VCO cycles, an eighth of divm's input cycle apart. The ring starts
# from rest, so its phase at the release is not the locked one; the relock is the worst of the eight.
RESTART_CYCLES = tuple(0.25 * step for step in range(8))

# Reference cycles the model bench waits for the loop to close and then to lock; a run that has not locked by
# then is printed past the time rows' limits
LOCK_WAIT_CYCLES = 2000

# The models and the bench that runs them, compiled as the logic bench compiles its own
MODEL_BENCH = "benches/model_tb.sv"


# PUMP
def fitted_pump(currents, voltages):
    """The pump's mean current against vctrl at each code, a quadratic through the window's three points."""
    def current(code, voltage):
        averages = [sum(currents[(code, index)]) / 2 for index in range(3)]
        return float(np.polynomial.Polynomial.fit(voltages[:3], averages, 2)(voltage))
    return current


def seed_pumps(folder, netlist, parameters, code, voltage, loop_codes, voltages, workers=1):
    """Each mismatch seed's pump, one deck a seed from the nominal pump's parked solution: at the 8 GHz point,
    and at every code the loops use at each of the window's three control voltages. The decks run workers at a
    time."""
    def run(seed):
        seeded = pump.seed_netlist(folder, netlist, seed, parameters["vthsigma"])
        return pump.seed_pump_run(folder, f"pump_seed{seed}", seeded, parameters["vdd"], parameters["temp"], code,
                                  voltage, Path(folder) / "pump_parked.txt", grid=(loop_codes, voltages[:3]))

    seeds = list(range(1, int(parameters["mmsamples"]) + 1))
    return dict(zip(seeds, in_order(run, seeds, workers)))


def up_down_worst(seeds, voltages):
    """The worst relative difference of up against down over the seeds, codes and control voltages, sign kept,
    and where it is. The difference is taken against the mean of their magnitudes, which a reversed current
    cannot bring to zero."""
    places = [(seed, code, voltages[index]) for seed, figures in seeds.items()
              for (code, index) in figures["currents"]]
    pairs = [pair for figures in seeds.values() for pair in figures["currents"].values()]
    if not pairs or any(up == 0 and down == 0 for up, down in pairs):
        raise ModelError("no seed's up and down currents, or a seed with neither")
    values = [2 * (up - down) / (abs(up) + abs(down)) for up, down in pairs]
    value, place = spur.worst_magnitude(values)
    return value, places[place]


# LOOP ANALYSIS
def loop_rows(found, pump_current, passive, half_range, pump_name="nominal"):
    """Every loop the logic can choose at every class its counts can read, with one pump: the rows, named with
    the pump, and the loop of each (ratio, band) at its nominal class."""
    rows = []
    loops = {}
    for (ratio, band), voltage in sorted(found.choices.items()):
        readable, nominal = found.classes[(ratio, band)]
        for gain_class in readable:
            code = calibration.PUMP_TABLE[band][gain_class]
            loop = Loop(pump_a=pump_current(code, voltage),
                        kvco_hz_per_v=found.curves[band].gain(voltage), ratio=ratio,
                        r_ohm=passive["r"], c1_f=passive["c1"], c2_f=passive["c2"],
                        delay_s=0.5 / REFERENCE_HZ,
                        divider_pole_hz=half_range * ratio * REFERENCE_HZ / 2)
            unity, margin = loop_analysis.crossover(loop)
            if gain_class == nominal:
                loops[(ratio, band)] = loop
            rows.append((f"{pump_name}, N = {ratio}, band {band}, class {gain_class}", unity, margin))
            if pump_name == "nominal":
                print(f"loop N = {ratio} band {band} class {gain_class} code {code}: vctrl {voltage:.4f} V, "
                      f"Kvco {loop.kvco_hz_per_v / 1e9:.3f} GHz/V, Icp {loop.pump_a * 1e6:.1f} uA, "
                      f"fc {unity / 1e6:.2f} MHz, margin {margin:.1f} deg", file=sys.stderr)
            if loop.pump_a < 0:
                print(f"loop {rows[-1][0]}: mean pump current {loop.pump_a * 1e6:.2f} uA, of the wrong sign, so "
                      f"the loop cannot lock; margin {margin:.1f} deg", file=sys.stderr)
    return rows, loops


def loop_codes(found):
    """The pump codes that the loops the logic can choose read at their classes."""
    return sorted({calibration.PUMP_TABLE[band][gain_class] for (_, band), (readable, _) in found.classes.items()
                   for gain_class in readable})


# NOISE BUDGET
def ring_noise_runs(folder, netlist, parameters, curve, voltage):
    """The ring's impulse sensitivity and device noise, and the regulator's noise, at the 8 GHz point."""
    vdd = parameters["vdd"]
    period = 1 / (NOISE_RATIO * REFERENCE_HZ)
    ports, devices = oscillator.node_devices(netlist, oscillator.KICK_NODE)
    vring = float(curve.ring(voltage))
    isf = oscillator.isf_run(folder, vdd, curve.band, vring, period,
                             oscillator.KICK_SHARE * float(curve.current(voltage)) * period, ports, devices)
    levels = {"vring": vring, "vss": 0.0, "vdd": vdd}
    white, flicker = oscillator.device_noise_run(folder, ports, devices, isf["bias"], levels)
    regulator = oscillator.regulator_noise_run(folder, voltage, curve.ring_resistance(voltage))
    return {"isf": isf, "white": white, "flicker": flicker, "regulator": regulator}


def noise_estimate(runs, parameters, loop, curve, voltage, pump_noise, detector_figures, pulse, passive):
    """Phase noise at 8 GHz by source, shaped by the loop, and its jitter from 10 kHz to 100 MHz."""
    carrier = NOISE_RATIO * REFERENCE_HZ
    isf, white, flicker = runs["isf"], runs["white"], runs["flicker"]
    coefficients = noise_budget.fourier_fit(isf["phases"], isf["shifts"])
    sensitivity = noise_budget.fourier_value(coefficients,
                                             np.arange(oscillator.BIAS_POINTS) / oscillator.BIAS_POINTS)
    frequency = NOISE_GRID
    ring = noise_budget.oscillator_noise(frequency, 1 / isf["period"], sensitivity, white.sum(axis=0),
                                         list(flicker), oscillator.RING_NODES)
    regulator_hz, regulator_density = runs["regulator"]
    regulator = (curve.ring_gain(voltage) ** 2
                 * np.exp(np.interp(np.log(frequency), np.log(regulator_hz), np.log(regulator_density)))
                 / frequency ** 2)
    pump_density = np.exp(np.interp(np.log(frequency), np.log(pump_noise[0]), np.log(pump_noise[1])))
    thermal = 4 * noise_budget.BOLTZMANN * (parameters["temp"] + 273.15)
    edge_terms = {}
    for name in ("ref", "fb"):
        sigma = (math.sqrt(thermal / 4 / detector_figures[f"{name}_capacitance_f"])
                 / detector_figures[f"{name}_slope_v_per_s"])
        edge_terms[name] = ((2 * math.pi * REFERENCE_HZ) ** 2
                            * noise_budget.sampled_edge_psd(sigma, REFERENCE_HZ))
    terms = {"ring devices": ("vco", ring), "regulator": ("vco", regulator),
             "pump": ("pump", pump_density * pulse * REFERENCE_HZ),
             "filter resistor": ("resistor", thermal * passive["r"]),
             "reference edge": ("input", edge_terms["ref"]), "divider edge": ("input", edge_terms["fb"])}
    shaped = noise_budget.output_phase_noise(loop, frequency, terms)
    total = sum(shaped.values())
    _, margin = loop_analysis.crossover(loop)
    if margin <= 0:
        # A loop without margin does not lock and leaves the ring running free, so the jitter is the ring's own
        free = sum(density for kind, density in terms.values() if kind == "vco")
        print(f"noise: the 8 GHz loop's margin is {margin:.1f} deg, so the jitter is the free-running ring's",
              file=sys.stderr)
        return frequency, shaped, total, noise_budget.jitter_seconds(frequency, free, carrier)
    return frequency, shaped, total, noise_budget.jitter_seconds(frequency, total, carrier)


# DIVIDE-BY-M START
DIVM_DECK = ROOT / "benches" / "divm.sp"
DIVM_INCLUDE = ".include ../blocks/divm.sp"


def divm_start_run(folder):
    """The divm block deck on the bench's own cells, for fb's first count after the release at each M."""
    text = DIVM_DECK.read_text()
    if DIVM_INCLUDE not in text:
        raise ModelError(f"{DIVM_DECK.name} holds no '{DIVM_INCLUDE}' to point at the bench's cells")
    deck = Path(folder) / "divm.cir"
    deck.write_text(text.replace(DIVM_INCLUDE, ".include blocks.spice"))
    return divm_start(figures(run_deck(deck, folder)))


def divm_start(found, input_period_ps=250.0):
    """The model's first count at each m and its edge delay, the mean over M, from the deck's figures."""
    settings, delays = {}, []
    for m in range(5):
        ratio = 12 + m
        count, delay = found.get(f"start_m{ratio}_edges"), found.get(f"start_m{ratio}_delay_ps")
        if count is None or delay is None:
            raise ModelError(f"the divm deck gives no first count or delay at M = {ratio}")
        if count != round(count) or not 1 <= count <= 2 * ratio:
            raise ModelError(f"the divm deck's first count at M = {ratio} is {count:g}, not a count of edges")
        if not 0 <= delay < input_period_ps:
            raise ModelError(f"the divm deck's edge delay at M = {ratio} is {delay:g} ps, outside an input cycle")
        settings[f"divm_first_m{m}"] = int(count)
        delays.append(delay)
    settings["divm_delay_ps"] = float(np.mean(delays))
    return settings


# MODEL RUNS
def model_settings(parameters, passive, codes, currents, noise_code, leakage, pulse, chirp, vco_settings,
                   divm_settings):
    """The real-number model's parameters from the block measurements."""
    up, down = currents[(noise_code, 1)]
    code_currents = [sum(currents[(code, 1)]) / 2 for code in codes]
    step, base = np.polyfit(codes, code_currents, 1)
    settings = {"vdd": parameters["vdd"], "rspread": parameters["rspread"], "cspread": parameters["cspread"],
                "lpf_r_kohm": passive["r"] / parameters["rspread"] / 1e3,
                "lpf_c1_pf": passive["c1"] / parameters["cspread"] / 1e-12,
                "lpf_c2_pf": passive["c2"] / parameters["cspread"] / 1e-12,
                "cp_base_ua": base * 1e6, "cp_step_ua": step * 1e6,
                "cp_mismatch": 2 * (up - down) / (up + down),
                "cp_leakage_na": leakage * 1e9,
                "pfd_reset_delay_ps": pulse * 1e12,
                "ilfd_lock_share": chirp["half_range"],
                "ilfd_trim_step": chirp["trim_step"], "ilfd_injection_shift": MODEL_INJECTION_SHIFT}
    settings.update(vco_settings)
    settings.update(divm_settings)

    # The model's divider centres where the chirp found it at its trim
    carrier = NOISE_RATIO * REFERENCE_HZ
    centre = (chirp["lock_low_hz"] + chirp["lock_high_hz"]) / 2
    settings["ilfd_mismatch"] = (centre / carrier - 1 - chirp["trim_step"] * (divider.CHIRP_TRIM - 3.5)
                                 - MODEL_INJECTION_SHIFT)
    return settings


def model_runs(folder, settings, workers=1):
    """Cold start and relock of the model at each divide ratio, the relock again at each restart phase of the
    ring, and the cold start with one band step forced in the reach check. The forced step is a budget figure, so
    its run's failures are reported apart and void only its own figure. The runs go workers at a time."""
    logic.compile_bench(folder, "model_tb", logic.MODELS + [MODEL_BENCH], "model_tb.vvp")
    arguments = [f"+{name}={value:.6g}" for name, value in settings.items()]
    arguments += [f"+standby_cycles={STANDBY_CYCLES}", f"+lock_wait_cycles={LOCK_WAIT_CYCLES}"]
    runs = [(ratio, 0, True) for ratio in RATIOS]
    runs += [(ratio, restart, False) for ratio in RATIOS for restart in range(len(RESTART_CYCLES))]

    def run(case):
        ratio, restart, step = case
        m = ratio // 2 - 12
        extra = ["+band_step=1"] if step else [f"+vco_restart_cycles={RESTART_CYCLES[restart]:g}"]
        suffix = "_step" if step else (f"_restart{restart}" if restart else "")
        return logic.simulate(folder, "model_tb.vvp", arguments + [f"+m={m}"] + extra, f"model_m{m}{suffix}.log")

    results, stepped, restarted = {}, {}, {}
    for (ratio, restart, step), log in zip(runs, in_order(run, runs, workers)):
        record = logic.parse_case(f"model_m{ratio // 2 - 12}", log)
        if step:
            stepped[ratio] = record
        elif restart:
            restarted[(ratio, restart)] = record
        else:
            results[ratio] = record

        # A loop that runs away trips an assertion at every step, so the first stands for the rest
        failed = logic.failed_checks(log)
        assertions = [line for line in failed if line.startswith("ERROR")]
        where = " with a band step" if step else (f" from restart {restart}" if restart else "")
        for line in [line for line in failed if not line.startswith("ERROR")] + assertions[:1]:
            print(f"model N = {ratio}{where}: {line}", file=sys.stderr)
        if step and (record[0] or "cold_start_band_step_us" not in record[1]):
            print(f"model N = {ratio}: no forced band step figure, {step_reason(failed)}", file=sys.stderr)
    return results, stepped, restarted


OUTSIDE_FIT = re.compile(r"vco: vctrl (-?[\d.]+) V outside the fitted range")


def step_reason(failed):
    """Why a run with a forced band step gave no figure, in plain words, from its failed checks."""
    if any("misses the target next to one that reaches it" in line for line in failed):
        return "no band to move to"
    outside = [float(match.group(1)) for match in map(OUTSIDE_FIT.search, failed) if match]
    if outside:
        return (f"vctrl went from {min(outside):.3f} to {max(outside):.3f} V, outside the VCO model's fitted "
                f"range, after the step")
    checks = [line.removeprefix("check failed: ") for line in failed if line.startswith("check failed")]
    return "; ".join(checks) or "the run printed no figure"


def worst_times(results, restarted=None):
    """Longest of each time over the ratios, with its ratio and restart phase: the cold start over the runs of
    results, keyed by ratio, and the relock over those and the runs of restarted, keyed by ratio and restart. A run
    that failed a check or did not settle gets a time past any limit, the time its phase ran plus the bench's lock
    wait; a run that gives neither is an error."""
    runs = {(ratio, 0): record for ratio, record in results.items()}
    every = {**runs, **(restarted or {})}
    worst = {}
    for name, watch, judged in (("cold_start_us", "cold_start_watch_us", runs),
                                ("relock_ns", "relock_watch_ns", every)):
        values = []
        for (ratio, restart), (failures, figures) in judged.items():
            where = f"N = {ratio}" + (f" from restart {restart}" if restart else "")
            if not failures and name in figures:
                values.append((figures[name], (ratio, restart)))
                continue
            if watch not in figures:
                raise ModelError(f"the model run at {where} gives neither {name} nor {watch}")
            wait = LOCK_WAIT_CYCLES * REFERENCE_PERIOD * (1e6 if name.endswith("_us") else 1e9)
            values.append((figures[watch] + wait, (ratio, restart)))
            unit = name.rsplit("_", 1)[1]
            print(f"model {where}: {failures} failed checks, so {name} is the {figures[watch]:.4g} {unit} the "
                  f"run watched plus the {wait:.4g} {unit} lock wait", file=sys.stderr)
        if not values:
            raise ModelError("no model runs")
        worst[name] = max(values, key=lambda value: value[0])
    return worst


# PLOT
def plot_phase_noise(path, frequency, shaped, total, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=90)
    for name, density in shaped.items():
        axes.semilogx(frequency, 10 * np.log10(density / 2), label=name, linewidth=1)
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", label="total", linewidth=1.8)
    axes.axvspan(noise_budget.BAND_HZ[0], noise_budget.BAND_HZ[1], color="0.93")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(-190, 10 * np.log10(total.min() / 2) - 30), 10 * np.log10(total.max() / 2) + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 8.0 GHz by source, {corner}, model estimate", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# BENCH
def main():
    parser = argparse.ArgumentParser(description="Block measurements, loop analysis, noise budget and model runs")
    parser.add_argument("--corner", help=decks.CORNER_HELP)
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="VCO decks and seed pump decks run at once, one ngspice thread each")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        print("model: --workers takes 1 or more", file=sys.stderr)
        return 1

    decks.yield_cores()
    opened = decks.open_bench("model", arguments.corner, wiring=False)
    if opened is None:
        return 1
    corner, folder = opened
    netlist = (Path(folder) / "blocks.spice").read_text()
    parameters = header_parameters(folder)
    vdd = parameters["vdd"]
    low, middle, high = oscillator.WINDOW_MARGIN, vdd / 2, vdd - oscillator.WINDOW_MARGIN
    results = {}
    try:
        passive = filter_values(netlist, parameters)

        # OSCILLATOR
        found = oscillator.loop_choices(folder, vdd, RATIOS, oscillator.FIT_POINTS, arguments.workers)
        middle_hz, curves, reach, choices, classes = (found.middle_hz, found.curves, found.reach, found.choices,
                                                      found.classes)
        noise_band = oscillator.kept_band(found, NOISE_RATIO)
        noise_voltage = choices[(NOISE_RATIO, noise_band)]
        noise_curve = curves[noise_band]
        vco_settings, fit_error, past_error = oscillator.vco_model_fit(middle_hz, curves, vdd, found.used,
                                                                      found.outside)
        if not past_error < vco_settings["vco_band_step"]:
            print(f"model: the VCO fit misses the points past the window by {past_error * 100:.2f}%, not under a "
                  f"band step, so the model's range stays the window's", file=sys.stderr)

        # DIVIDERS AND RING NOISE, BESIDE THE PUMP
        # None needs the pump, so they run on threads of their own while the pump's decks run
        with ThreadPoolExecutor(max_workers=3) as beside:
            divm_start_figures = beside.submit(divm_start_run, folder)
            divider_and_ring = beside.submit(
                lambda: (divider.divider_trim_run(folder, vdd, noise_band, noise_voltage, NOISE_RATIO * REFERENCE_HZ),
                         ring_noise_runs(folder, netlist, parameters, noise_curve, noise_voltage)))

            # PUMP
            codes = sorted(set(loop_codes(found)) | {0, 15})
            noise_class = classes[(NOISE_RATIO, noise_band)][1]
            noise_code = calibration.PUMP_TABLE[noise_band][noise_class]
            pump_voltages = [low, middle, high, noise_voltage]
            currents, leakage, pump_noise = pump.pump_run(folder, vdd, parameters["temp"], codes, pump_voltages,
                                                          noise_code, noise_voltage)
            pump_current = fitted_pump(currents, pump_voltages)

            # DETECTOR AND THE PUMP OVER THE MISMATCH SEEDS
            # The detector starts from the nominal pump's parked solution, so it runs once the pump run is done
            detector_pulses = beside.submit(detector.detector_run, folder, vdd, noise_code, noise_voltage)
            seeds = seed_pumps(folder, netlist, parameters, noise_code, noise_voltage, loop_codes(found),
                               pump_voltages, arguments.workers)
            pulses = detector_pulses.result()
            chirp, ring_runs = divider_and_ring.result()
            divm_settings = divm_start_figures.result()
        seed_leakage = {seed: figures["leakage_a"] for seed, figures in seeds.items()}
        up_down, up_down_place = up_down_worst(seeds, pump_voltages)

        # The relock model takes the worst standby leakage of the nominal pump and the seeds, sign kept
        relock_leakage, _ = spur.worst_magnitude([leakage[3]] + list(seed_leakage.values()))
        pulse = (pulses["up_width_s"] + pulses["dn_width_s"]) / 2

        # LOOP ANALYSIS, NOMINAL PUMP AND EACH SEED'S
        # The seeds draw mismatch on the detector, pump and bias alone, so the VCO's counts, and with them the
        # classes that the logic can read, are the nominal's
        rows, loops = loop_rows(found, pump_current, passive, chirp["half_range"])
        pump_rows = {"nominal": rows}
        for seed, figures in seeds.items():
            pump_rows[f"seed {seed}"], _ = loop_rows(found, fitted_pump(figures["currents"], pump_voltages), passive,
                                                     chirp["half_range"], f"seed {seed}")
        pump_worst = {name: loop_analysis.worst_case(judged) for name, judged in pump_rows.items()}
        worst = loop_analysis.worst_case([row for judged in pump_rows.values() for row in judged])

        # NOISE BUDGET
        loop = loops[(NOISE_RATIO, noise_band)]
        frequency, shaped, total, jitter = noise_estimate(ring_runs, parameters, loop, noise_curve, noise_voltage,
                                                          pump_noise, pulses, pulse, passive)
        plot_phase_noise(Path(folder) / "phase_noise.png", frequency, shaped, total, corner)

        # COLD START AND RELOCK ON THE MODEL
        settings = model_settings(parameters, passive, codes, currents, noise_code, relock_leakage, pulse, chirp,
                                  vco_settings, divm_settings)
        model, stepped, restarted = model_runs(folder, settings, arguments.workers)
        times = worst_times(model, restarted)
        step_times = {ratio: figures["cold_start_band_step_us"] for ratio, (failures, figures) in stepped.items()
                      if not failures and "cold_start_band_step_us" in figures}
    except OutOfRange as error:
        # The band frequencies are measured figures; the rows stay without theirs and fail
        for band, value in enumerate(middle_hz):
            print(f"f_{band}_mid_ghz = {value / 1e9:.6g}")
        print(f"model: {error}", file=sys.stderr)
        return 0
    except (SimulationError, WaveformError, ModelError, LoopError, NoiseError, logic.LogicError,
            DividerError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # FIGURES
    carrier = NOISE_RATIO * REFERENCE_HZ
    for band, value in enumerate(middle_hz):
        results[f"f_{band}_mid_ghz"] = value / 1e9
    results["noise_band"] = noise_band
    results["gain_class_8ghz"] = noise_class
    results["pump_code_8ghz"] = noise_code
    results["reach_low_count_8ghz"], results["reach_high_count_8ghz"] = reach[noise_band]
    results["vctrl_8ghz_v"] = noise_voltage
    results["kvco_8ghz_ghz_per_v"] = noise_curve.gain(noise_voltage) / 1e9
    results["icp_8ghz_ua"] = loop.pump_a * 1e6
    for code in codes:
        for index, where in enumerate(("low", "mid", "high")):
            results[f"icp{code}_up_{where}_ua"] = currents[(code, index)][0] * 1e6
            results[f"icp{code}_down_{where}_ua"] = currents[(code, index)][1] * 1e6
    for index, where in enumerate(("low", "mid", "high", "8ghz")):
        results[f"leakage_{where}_na"] = leakage[index] * 1e9
    for seed, value in seed_leakage.items():
        results[f"leakage_seed{seed}_na"] = value * 1e9
    if seed_leakage:
        worst_leakage, place = spur.worst_magnitude(list(seed_leakage.values()))
        results["leakage_seed_worst_na"] = worst_leakage * 1e9
        results["leakage_worst_seed"] = list(seed_leakage)[place]
        results["leakage_seed_mean_na"] = float(np.mean(list(seed_leakage.values()))) * 1e9
    results["relock_leakage_na"] = relock_leakage * 1e9
    for seed, figures in seeds.items():
        results[f"seed{seed}_icp_8ghz_ua"] = (figures["up_a"] + figures["down_a"]) / 2 * 1e6
    for name, judged in pump_worst.items():
        tag = name.replace(" ", "")
        results[f"{tag}_unity_lowest_mhz"] = judged["lowest"][1] / 1e6
        results[f"{tag}_unity_highest_mhz"] = judged["highest"][1] / 1e6
        results[f"{tag}_margin_worst_deg"] = judged["margin"][2]
    results["seed_up_down_worst_pct"] = up_down * 100
    results["pulse_ps"] = pulse * 1e12
    results["divider_half_range_pct"] = chirp["half_range"] * 100
    results["divider_lock_low_ghz"] = chirp["lock_low_hz"] / 1e9
    results["divider_lock_high_ghz"] = chirp["lock_high_hz"] / 1e9
    results["divider_trim_step_pct"] = chirp["trim_step"] * 100
    results["vco_fit_error_pct"] = fit_error * 100
    if math.isfinite(past_error):
        results["vco_fit_past_error_pct"] = past_error * 100
    for name, value in settings.items():
        results[f"model_{name}"] = value
    results["loops"] = len(rows)
    results["loops_judged"] = sum(len(judged) for judged in pump_rows.values())
    for name, density in shaped.items():
        results[f"jitter_{name.replace(' ', '_')}_ps"] = noise_budget.jitter_seconds(frequency, density, carrier) * 1e12
    for ratio, (failures, figures) in model.items():
        for name in ("cold_start_us", "relock_ns", "band", "trim", "standby_droop_mv"):
            if name in figures:
                results[f"n{ratio}_{name}"] = figures[name]
    for (ratio, restart), (failures, figures) in restarted.items():
        if "relock_ns" in figures:
            results[f"n{ratio}_restart{restart}_relock_ns"] = figures["relock_ns"]
    for ratio, value in step_times.items():
        results[f"n{ratio}_cold_start_band_step_us"] = value
    if step_times:
        results["cold_start_band_step_us"] = max(step_times.values())
    results["band_step_ratios"] = len(step_times)
    used_seconds = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                       for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    results["cpu_minutes"] = used_seconds / 60
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    print(f"bandwidth_mhz = {worst['lowest'][1] / 1e6:.4f}")
    print(f"bandwidth_mhz = {worst['highest'][1] / 1e6:.4f}")
    print(f"phase_margin_deg = {worst['margin'][2]:.3f}")
    # An estimate from sensitivities and device noise: ngspice's devices are silent in transient
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    for name, (value, (ratio, restart)) in times.items():
        print(f"{name} = {value:.4f}")
        restarted_by = f", the ring restarting {RESTART_CYCLES[restart]:g} VCO cycles on" if restart else ""
        print(f"longest {name} at N = {ratio}{restarted_by}", file=sys.stderr)
    seed, code, voltage = up_down_place
    print(f"worst up against down at seed {seed}, code {code}, vctrl {voltage:.3f} V", file=sys.stderr)
    print(f"lowest bandwidth at {worst['lowest'][0]}, highest at {worst['highest'][0]}, "
          f"worst margin at {worst['margin'][0]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
