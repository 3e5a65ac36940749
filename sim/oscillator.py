import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from sim import calibration, closed_loop, decks, noise_budget, waveform
from sim.block_decks import (THERM, ModelError, OutOfRange, alter_band, band_sources, deck_start, in_order,
                             simulate, subcircuit)

REFERENCE_HZ = decks.REFERENCE_HZ
BANDS = 16
WINDOW_MARGIN = 0.15
GAIN_POINTS = (0.15, 0.25, None, -0.15)  # None is mid-window, negatives from vdd

# Control voltages past the window, negatives from vdd, where the VCO model's fit is checked: acquisition after a
# forced band step carries vctrl past the window's ends
FIT_POINTS = (0.05, -0.05)

# VCO runs
VCO_STEP = 2e-12
VCO_SETTLE = 1.0e-9
BAND_STOP = 2.3e-9

# Impulse sensitivity: kicks on one ring node, spread over the cycle
KICK_NODE = "a1"
KICKS = 32
KICK_SPACING = 6
# Each kick falls a golden share of a cycle later than the last, which spreads the kicks over the cycle even
# when the ring's period is a percent away from the one assumed.
KICK_STRIDE = (3 - math.sqrt(5)) / 2
KICK_SETTLE = 2
KICK_WIDTH = 4e-12
KICK_SHARE = 2e-3  # of the charge the ring draws in a cycle
# A kick run whose step vanishes at a breakpoint runs again at the next limit
ISF_STEPS = (1e-12, 0.8e-12)
RING_NODES = 6
BIAS_POINTS = 16

# Loads of the VCO's outputs and of vdiv, as in the VCO's block deck
VCO_LOADS = [
    "Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4 $ the pump's bias diode",
    "Ndivider vdiv vdiv 0 0 nmos_lvt l=40n nfin=6 $ the divider's ring, a twentieth of the VCO's current",
    "Nbuffer_pn buffer_p op 0 0 nmos_lvt l=20n nfin=3",
    "Nbuffer_pp buffer_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=3",
    "Nbuffer_nn buffer_n on 0 0 nmos_lvt l=20n nfin=3",
    "Nbuffer_np buffer_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=3",
    "Ninject_pp inject_gate_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=6",
    "Ninject_pn inject_gate_p op 0 0 nmos_lvt l=20n nfin=3",
    "Ninject_np inject_gate_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=6",
    "Ninject_nn inject_gate_n on 0 0 nmos_lvt l=20n nfin=3",
    "Cw_buffer_p buffer_p 0 {cwire}",
    "Cw_buffer_n buffer_n 0 {cwire}",
    "Cw_inject_gate_p inject_gate_p 0 {cwire}",
    "Cw_inject_gate_n inject_gate_n 0 {cwire}",
]

# The ring and its output buffers start at the levels of the VCO's block deck, which says why.
RING_START = (".ic v(xvco.a0)=0.15 v(xvco.b0)=0.3 v(xvco.a1)=0.3 v(xvco.b1)=0.15\n"
              ".ic v(xvco.first_p)={vdd} v(xvco.first_n)=0 v(op)=0 v(on)={vdd}")


def vco_circuit():
    lines = ["Vcore vdd_core 0 {vdd}", "Vbias vdd_bias 0 {vdd}", "Vlogic vdd_logic 0 {vdd}",
             "Vcontrol vctrl 0 0.35", "Ven en 0 {vdd}"] + band_sources(0)
    lines += ["Xbias en ibias ibias_vco vdd_bias 0 bias",
              "Xvreg vctrl en ibias_vco vring_supply vdiv vdd_core 0 vreg",
              "Vring_sense vring_supply vring 0",
              f"Xvco vring {THERM} en op on vdd_core 0 vco"]
    return lines + VCO_LOADS + [RING_START]


def vco_runs(folder, name, points, vdd, stops, allow_slow=False, workers=1):
    """Frequency, vring, vdiv, ring current and core current of each (band, vctrl) point, one transient each.
    The points are split into up to workers decks, which run at once; every transient starts from its own
    operating point, so the split leaves each point's figures as one deck gives them.

    With allow_slow, a point that runs fewer than two cycles in its window gets no frequency (nan).
    """
    def deck(part):
        indices, deck_name = part
        control = [".control", "set wr_singlescale", "set wr_vecnames"]
        for index in indices:
            band, voltage = points[index]
            control += alter_band(band, vdd) + [
                f"alter Vcontrol dc = {voltage:.5f}", f"tran {VCO_STEP:.3g} {stops[index]:.4e} 0 {VCO_STEP:.3g}",
                f"wrdata {name}_{index}.txt v(op) v(vring) v(vdiv) i(vring_sense) i(vcore)", "destroy all"]
        simulate(folder, deck_name, deck_start(f"VCO {deck_name}") + vco_circuit() + control + [".endc", ".end"])

    # Each deck takes every workers-th point, so that the decks' lengths stay near each other
    count = max(1, min(workers, len(points)))
    parts = [(range(start, len(points), count), name if count == 1 else f"{name}_part{start + 1}")
             for start in range(count)]
    in_order(deck, parts, count)
    results = []
    for index, (band, voltage) in enumerate(points):
        table = waveform.read_table(Path(folder) / f"{name}_{index}.txt")
        time = table["time"]
        after = time >= VCO_SETTLE
        edges = waveform.crossings(time, table["v(op)"], vdd / 2)
        slow = edges[edges >= VCO_SETTLE].size < 3
        if slow and not allow_slow:
            raise ModelError(f"{name}: band {band} at {voltage:.3f} V ran fewer than 2 cycles")
        results.append({"band": band, "vctrl": voltage,
                        "hz": math.nan if slow else waveform.frequency(time, table["v(op)"], vdd / 2,
                                                                       start=VCO_SETTLE),
                        "vring": float(np.mean(table["v(vring)"][after])),
                        "vdiv": float(np.mean(table["v(vdiv)"][after])),
                        "ring_current": float(np.mean(table["i(vring_sense)"][after])),
                        "current": -float(np.trapezoid(table["i(vcore)"][after], time[after])
                                          / (time[after][-1] - time[after][0]))})
    return results



# BANDS AND GAIN
def counted_bands(middle_hz):
    """Mid-window frequencies of the fastest bands, up to the first that ran too slow to count."""
    counted = [not math.isnan(value) for value in middle_hz]
    if not counted[0]:
        raise ModelError("the fastest band ran fewer than 2 cycles in its window")
    length = counted.index(False) if False in counted else len(counted)
    if length < len(counted):
        print(f"model: bands {length} to {len(counted) - 1} ran too slow to count", file=sys.stderr)
    return list(middle_hz[:length])


def bracketing_bands(middle_hz, target_hz):
    """The two bands either side of the target at mid-window; band 0 is the fastest."""
    middle = np.asarray(middle_hz, dtype=float)
    if np.any(np.diff(middle) >= 0):
        raise ModelError("the bands are not ordered from fast to slow at mid-window")
    faster = np.flatnonzero(middle >= target_hz)
    if faster.size == 0:
        return [0]
    if faster[-1] == middle.size - 1:
        return [middle.size - 1]
    return [int(faster[-1]), int(faster[-1]) + 1]


class BandCurve:
    """Frequency, vring, ring current and core current of one band against vctrl, by fits through the points."""

    def __init__(self, points):
        points = sorted(points, key=lambda point: point["vctrl"])
        self.band = points[0]["band"]
        self.vctrl = np.array([point["vctrl"] for point in points])
        self.hz = np.array([point["hz"] for point in points])
        if np.any(np.diff(self.hz) <= 0):
            raise ModelError(f"band {points[0]['band']}: frequency does not rise with vctrl")
        self.frequency = np.polynomial.Polynomial.fit(self.vctrl, self.hz, min(3, len(points) - 1))
        self.ring = np.polynomial.Polynomial.fit(self.vctrl, [point["vring"] for point in points], 2)
        self.divider = np.polynomial.Polynomial.fit(self.vctrl, [point["vdiv"] for point in points], 2)
        self.current = np.polynomial.Polynomial.fit(self.vctrl, [point["current"] for point in points], 2)
        self.ring_current = np.polynomial.Polynomial.fit(self.vctrl, [point["ring_current"] for point in points], 2)

    def reaches(self, target_hz):
        return self.hz[0] <= target_hz <= self.hz[-1]

    def control_for(self, target_hz):
        return brentq(lambda voltage: self.frequency(voltage) - target_hz, self.vctrl[0], self.vctrl[-1])

    def gain(self, voltage):
        return float(self.frequency.deriv()(voltage))

    def ring_gain(self, voltage):
        """Frequency per volt of vring at a control voltage."""
        return self.gain(voltage) / float(self.ring.deriv()(voltage))

    def ring_resistance(self, voltage):
        """The running ring's small-signal resistance, vring over its current, at a control voltage."""
        resistance = float(self.ring.deriv()(voltage)) / float(self.ring_current.deriv()(voltage))
        if not resistance > 0:
            raise ModelError(f"band {self.band}: the ring's current does not rise with vring")
        return resistance


# REACH CHECK AND GAIN CLASS
def reach_counts(curve, vdd):
    """The true counts of the reach check at the low and high presets, as fractions of a count."""
    return tuple(calibration.true_count(float(curve.frequency(decks.PRESET_FRACTION[preset] * vdd)),
                                        cycles=calibration.REACH_WINDOW) for preset in calibration.REACH_PRESETS)


def reach_passes(counts, target):
    """Whether the reach check can keep a band: some reading of its counts, each the floor or the ceiling of
    its true value, brackets the target."""
    low, high = counts
    return math.floor(low) <= target <= math.ceil(high)


def readable_classes(counts, m):
    """Every gain class that the difference of the two counts can read, with the class of the true difference."""
    low, high = counts
    return (sorted({calibration.gain_class(difference, m) for difference in calibration.count_differences(low, high)}),
            calibration.gain_class(high - low, m))


@dataclass
class Choices:
    """The bands measured, and the loops the logic can choose: (ratio, band) to its control voltage and classes."""
    middle_hz: list
    used: list
    curves: dict
    reach: dict
    choices: dict
    classes: dict
    outside: dict = field(default_factory=dict)


def loop_choices(folder, vdd, ratios, fit_points=(), workers=1):
    """Every band at mid-window and the gain of the bands that bracket the ratios' outputs; a loop the logic can
    choose is a bracketing band whose counts can pass the reach check, at every gain class that its count
    difference can read. The bracketing bands also run at fit_points, past the window, to check the VCO model's
    fit there; their curves, which the loops use, hold the window's points alone. The VCO's decks run workers
    at a time."""
    # VCO: EVERY BAND AT MID-WINDOW
    middle = vdd / 2
    bands = vco_runs(folder, "vco_bands", [(band, middle) for band in range(BANDS)], vdd,
                     [BAND_STOP] * BANDS, allow_slow=True, workers=workers)
    middle_hz = counted_bands([point["hz"] for point in bands])
    candidates = {ratio: bracketing_bands(middle_hz, ratio * REFERENCE_HZ) for ratio in ratios}
    used = sorted({band for bands_of in candidates.values() for band in bands_of})

    # VCO: GAIN OF THE BRACKETING BANDS
    voltages = [middle if point is None else (point if point > 0 else vdd + point) for point in GAIN_POINTS]
    points = [(band, voltage) for band in used for voltage in voltages if voltage != middle]
    stops = [VCO_SETTLE + 7 / (0.8 * middle_hz[band]) for band, _ in points]
    past = [point if point > 0 else vdd + point for point in fit_points]
    points += [(band, voltage) for band in used for voltage in past]
    stops += [VCO_SETTLE + 7 / (0.4 * middle_hz[band]) for band in used for _ in past]
    sweep = vco_runs(folder, "vco_gain", points, vdd, stops, workers=workers)
    inside = sweep[:len(sweep) - len(used) * len(past)]
    curves = {band: BandCurve([point for point in inside if point["band"] == band] + [bands[band]])
              for band in used}
    outside = {band: [point for point in sweep[len(inside):] if point["band"] == band] for band in used}

    reach = {band: reach_counts(curves[band], vdd) for band in used}
    for band in used:
        print(f"reach band {band}: counts {reach[band][0]:.3f} {reach[band][1]:.3f}", file=sys.stderr)

    # LOOPS THE LOGIC CAN CHOOSE
    choices = {}
    classes = {}
    for ratio in ratios:
        target = ratio * REFERENCE_HZ
        m = ratio // 2 - 12
        for band in candidates[ratio]:
            if reach_passes(reach[band], calibration.reach_target(m)) and curves[band].reaches(target):
                choices[(ratio, band)] = curves[band].control_for(target)
                classes[(ratio, band)] = readable_classes(reach[band], m)
        if not any(key[0] == ratio for key in choices):
            print(f"model: no band passes the reach check at {target / 1e9:.1f} GHz", file=sys.stderr)
    return Choices(middle_hz, used, curves, reach, choices, classes, outside)


def kept_band(found, ratio):
    """The band the search keeps at a ratio: of those that pass the reach check, the nearest at mid-window."""
    kept = [key[1] for key in found.choices if key[0] == ratio]
    if not kept:
        highest = max(curve.hz[-1] for curve in found.curves.values())
        raise OutOfRange(f"no band passes the reach check at {ratio * REFERENCE_HZ / 1e9:.1f} GHz (the fastest "
                         f"reaches {highest / 1e9:.3f} GHz), so no loop, noise or model figures")
    return min(kept, key=lambda band: abs(found.middle_hz[band] - ratio * REFERENCE_HZ))


def vco_model_fit(middle_hz, curves, vdd, used, outside=None):
    """Parameters of the model's VCO: fastest band, band step, gain and curvature per volt, fitted in the window,
    and the control voltages the fit holds over; its worst error in the window and past it (nan without points
    there).

    The fit stays the window's, where the reach check's presets and the lock points lie: spread over points past
    the window it moved the counts at the presets by up to a count. Its range reaches the points past the window
    where its error there is under one band step, so that the model's bands keep their order."""
    bands = np.arange(len(middle_hz))
    weights = np.where(np.isin(bands, used), 1.0, 0.1)
    slope, intercept = np.polyfit(bands, np.log(middle_hz), 1, w=weights)
    fastest = math.exp(intercept)
    step = math.exp(-slope) - 1

    offsets, shares = [], []
    for band in used:
        curve = curves[band]
        middle = float(curve.frequency(vdd / 2))
        offsets += list(curve.vctrl - vdd / 2)
        shares += list(curve.hz / middle - 1)
    curvature, gain, _ = np.polyfit(offsets, shares, 2)

    def error(band, vctrl, hz):
        model = fastest / (1 + step) ** band * (1 + gain * (vctrl - vdd / 2) + curvature * (vctrl - vdd / 2) ** 2)
        return float(np.max(np.abs(model / hz - 1)))

    worst = max(error(band, curves[band].vctrl, curves[band].hz) for band in used)
    past = [point for band in used for point in (outside or {}).get(band, [])]
    past_error = max((error(point["band"], point["vctrl"], point["hz"]) for point in past), default=math.nan)
    reach = [curves[band].vctrl for band in used]
    if past and past_error < step:
        reach.append([point["vctrl"] for point in past])
    lowest = min(float(np.min(vctrl)) for vctrl in reach)
    highest = max(float(np.max(vctrl)) for vctrl in reach)
    return ({"vco_fastest_ghz": fastest / 1e9, "vco_band_step": step, "vco_gain_per_v": gain,
             "vco_curvature_per_v2": curvature, "window_low_v": lowest, "window_high_margin_v": vdd - highest},
            worst, past_error)


# NETLIST
def node_devices(netlist, node):
    """Devices of the VCO with their drain on one node: name, terminals and instance line parameters."""
    ports, body = subcircuit(netlist, "vco")
    devices = []
    for line in body:
        fields = line.split()
        if not fields[0].upper().startswith("N") or len(fields) < 6:
            continue
        if fields[1] == node:
            devices.append({"name": fields[0], "terminals": fields[1:5], "model": fields[5],
                            "parameters": " ".join(fields[6:])})
    if not devices:
        raise ModelError(f"no device of the VCO has its drain on {node}")
    return ports, devices



# IMPULSE SENSITIVITY
def kick_run(folder, vdd, band, vring, period, charge, kicks, probes):
    """The ring at vring with a kick of charge at each time of kicks, and the record of its probed nodes."""
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.5e} 0", f"{kick + KICK_WIDTH / 2:.5e} {peak:.5e}", f"{kick + KICK_WIDTH:.5e} 0"]
    lines = deck_start("Ring with charge kicks") + [
        "Vring vring 0 {:.5f}".format(vring), "Vcore vdd_core 0 {vdd}", "Vlogic vdd_logic 0 {vdd}",
        "Ven en 0 {vdd}"] + band_sources(band)
    lines += [f"Xvco vring {THERM} en op on vdd_core 0 vco"] + VCO_LOADS[2:] + [RING_START]
    lines += [f"Ikick 0 xvco.{KICK_NODE} pwl({' '.join(points)})"]
    vectors = " ".join(f"v(xvco.{node})" for node in probes)

    def deck(limit):
        control = [".control", "set wr_singlescale", "set wr_vecnames",
                   f"tran 0.5p {stop:.4e} 0 {limit}", f"wrdata isf.txt {vectors}"]
        return {"isf": "\n".join(lines + control + [".endc", ".end"]) + "\n"}

    closed_loop.run_at_limits(folder, deck, [f"{limit:.3g}" for limit in ISF_STEPS])
    return waveform.read_table(Path(folder) / "isf.txt")


def isf_run(folder, vdd, band, vring, period, charge, ports, devices):
    """Kicks of charge into one ring node, and the waveforms of the node's devices over the cycle."""
    probes = sorted({terminal for device in devices for terminal in device["terminals"]
                     if terminal not in ports})

    # The kicks step by a golden share of the nominal cycle. A ring 0.8% slower than the nominal steps by a
    # third of its own cycle instead, and the kicks' phases bunch into three groups ((ff, 0.70 V, -40 C):
    # 125.96 ps against 125 ps), so a run whose phases leave a gap wider than the fit can bridge runs again
    # with the kicks spaced on the ring's measured period.
    spacing = period
    for attempt in range(2):
        kicks = 1.5e-9 + np.arange(KICKS) * (KICK_SPACING + KICK_STRIDE) * spacing
        table = kick_run(folder, vdd, band, vring, period, charge, kicks, probes)
        node = table[f"v(xvco.{KICK_NODE})"]
        edges = waveform.crossings(table["time"], node, vring / 2)
        phases, shifts, measured_period = noise_budget.kick_response(edges, kicks + KICK_WIDTH / 2, KICK_SETTLE)
        if noise_budget.phase_gap(phases) <= noise_budget.FIT_GAP or attempt:
            break
        spacing = measured_period

    # Bias points over one undisturbed cycle before the first kick
    cycle_edges = edges[edges < kicks[0] - 0.1 * period]
    if cycle_edges.size < 2:
        raise ModelError("no whole cycle before the first kick")
    first = cycle_edges[-2]
    sample_times = first + np.arange(BIAS_POINTS) / BIAS_POINTS * measured_period
    bias = {node: np.interp(sample_times, table["time"], table[f"v(xvco.{node})"]) for node in probes}
    return {"phases": phases, "shifts": shifts / charge, "period": measured_period, "bias": bias}


def device_noise_run(folder, ports, devices, bias, levels):
    """Drain noise of each device alone at each bias point of the cycle, by .noise with its drain held."""
    def terminal(node, index):
        if node in ports:
            return levels[node]
        return float(bias[node][index])

    lines = deck_start("Device noise at the ring's bias points") + [
        "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]
    for number, device in enumerate(devices):
        drain, gate, source, body = device["terminals"]
        lines += [f"Vd{number} d{number} 0 0", f"Vg{number} g{number} 0 0", f"Vs{number} s{number} 0 0",
                  f"Vb{number} b{number} 0 0",
                  f"N{number} d{number} g{number} s{number} b{number} {device['model']} {device['parameters']}",
                  f"Hsense{number} sense{number} 0 Vd{number} 1", f"Rsense{number} sense{number} 0 1meg"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index in range(BIAS_POINTS):
        for number, device in enumerate(devices):
            for prefix, node in zip("dgsb", device["terminals"]):
                control.append(f"alter V{prefix}{number} dc = {terminal(node, index):.5f}")
        for number in range(len(devices)):
            control += [f"noise v(sense{number}) Vnoise_in dec 5 1e4 1e9", "setplot previous",
                        f"wrdata noise_{number}_{index}.txt onoise_spectrum", "setplot const", "destroy all"]
    simulate(folder, "device_noise", lines + control + [".endc", ".end"])

    white = np.zeros((len(devices), BIAS_POINTS))
    flicker = np.zeros((len(devices), BIAS_POINTS))
    for number in range(len(devices)):
        for index in range(BIAS_POINTS):
            white[number, index], flicker[number, index] = white_and_flicker(
                *noise_budget.read_spectrum(Path(folder) / f"noise_{number}_{index}.txt"))
    return white, flicker


def white_and_flicker(frequency, density):
    """White level and flicker coefficient of S = white + K / f by least squares in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or np.any(density <= 0):
        raise ModelError("a noise spectrum is short or not positive")
    matrix = np.array([np.ones_like(frequency), 1 / frequency]).T / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def regulator_noise_run(folder, voltage, ring_ohm):
    """Noise on vring from the bias and regulator at the lock's vctrl, with the ring as its small-signal resistor.

    The regulator feeds the ring a current, so its noise is a current into the ring's incremental resistance.
    The mean vring over the mean current is about four times larger, and overstated the noise voltage.
    """
    lines = deck_start("Regulator noise") + [
        "Vcore vdd_core 0 {vdd}", "Vbias vdd_bias 0 {vdd}", f"Vcontrol vctrl 0 dc {voltage:.5f} ac 1",
        "Ven en 0 {vdd}", "Xbias en ibias ibias_vco vdd_bias 0 bias",
        "Xvreg vctrl en ibias_vco vring vdiv vdd_core 0 vreg",
        f"Rring vring 0 {ring_ohm:.4e} $ the running ring's small-signal resistance"] + VCO_LOADS[:2]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "noise v(vring) Vcontrol dec 10 1e3 1e9", "setplot previous",
               "wrdata regulator_noise.txt onoise_spectrum"]
    simulate(folder, "regulator_noise", lines + control + [".endc", ".end"])
    return noise_budget.read_spectrum(Path(folder) / "regulator_noise.txt")

