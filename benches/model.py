import argparse
import dataclasses
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from benches import logic
from sim import calibration, decks, divider, loop_analysis, noise_budget, spur, waveform
from sim.loop_analysis import Loop, LoopError
from sim.divider import DividerError
from sim.noise_budget import NoiseError
from sim.spice import SimulationError, run_deck
from sim.waveform import WaveformError

REFERENCE_HZ = 250e6
RATIOS = (24, 26, 28, 30, 32)
NOISE_RATIO = 32
BANDS = 16
WINDOW_MARGIN = 0.15
GAIN_POINTS = (0.15, 0.25, None, -0.15)  # None is mid-window, negatives from vdd

# VCO runs
VCO_STEP = 2e-12
VCO_SETTLE = 1.0e-9
BAND_STOP = 2.3e-9

# Chirp of the divider, one sweep up about the 8 GHz point
CHIRP_SPAN = 0.3
CHIRP_SETTLE = 5e-9
CHIRP_SWEEP = 30e-9
CHIRP_STEP = 1.5e-12
SLIP_RATE = 1 / (2 * math.pi) * 1e9  # output cycles a second: 1 rad/ns, as in the divider's block deck
CHIRP_TRIM = 4

# The model's divider trim step and injection shift stay at their nominal values
MODEL_TRIM_STEP = 0.03
MODEL_INJECTION_SHIFT = 0.02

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
ISF_STEP = 1e-12
RING_NODES = 6
BIAS_POINTS = 16
NOISE_GRID = np.logspace(3, 9, 601)

# Standby of the relock case
STANDBY_CYCLES = 5000

# The models and the bench that runs them, compiled as the logic bench compiles its own
MODEL_BENCH = "benches/model_tb.sv"


class ModelError(RuntimeError):
    pass


class OutOfRange(ModelError):
    """No band reaches the output range: the runs worked, and the rows have nothing to judge."""


# NETLIST
def header_parameters(folder):
    """The .param values and temperature of the corner's header."""
    text = (Path(folder) / "header.spice").read_text()
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[name] = float(value)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if temperature is None or "vdd" not in values:
        raise ModelError("header.spice holds no .temp or vdd")
    values["temp"] = float(temperature.group(1))
    return values


def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines = decks.joined_lines(netlist)
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise ModelError(f"no subcircuit {name} in the netlist")
    end = next(k for k in range(start, len(lines)) if re.match(rf"\.ends\b", lines[k], re.I))
    ports = lines[start].split()[2:]
    body = [line.split("$")[0].strip() for line in lines[start + 1:end]]
    return ports, [line for line in body if line and not line.startswith("*")]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
SCALED_VALUE = re.compile(r"^\{\s*([\d.eE+-]+)\s*(meg|f|p|n|u|m|k)?\s*\*\s*(rspread|cspread)\s*\}$", re.I)


def filter_values(netlist, parameters):
    """R, C1 and C2 of the filter, each scaled by its spread."""
    _, body = subcircuit(netlist, "lpf")
    found = {}
    for line in body:
        fields = line.split()
        if len(fields) != 4:
            continue
        name, first, second, value = fields
        match = SCALED_VALUE.match(value)
        if not match:
            continue
        number = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
        number *= parameters[match.group(3).lower()]
        nodes = {first, second}
        if name[0] in "Rr" and nodes == {"vctrl", "zero"}:
            found["r"] = number
        elif name[0] in "Cc" and nodes == {"zero", "vss"}:
            found["c1"] = number
        elif name[0] in "Cc" and nodes == {"vctrl", "vss"}:
            found["c2"] = number
    if set(found) != {"r", "c1", "c2"}:
        raise ModelError(f"filter values not found: {sorted(found)}")
    return found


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


# DECKS
def simulate(folder, name, lines):
    deck = Path(folder) / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return run_deck(deck, folder)


def deck_start(title, netlist="blocks.spice"):
    return [title, ".include header.spice", f".include {netlist}"]


def level(on):
    return "{vdd}" if on else "0"


def band_sources(band):
    return [f"Vtherm{k} therm{k} 0 {level(band > k)}" for k in range(14, -1, -1)]


def alter_band(band, vdd):
    return [f"alter Vtherm{k} dc = {vdd if band > k else 0}" for k in range(14, -1, -1)]


THERM = " ".join(f"therm{k}" for k in range(14, -1, -1))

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


def vco_runs(folder, name, points, vdd, stops, allow_slow=False):
    """Frequency, vring, vdiv, ring current and core current of each (band, vctrl) point, one transient each.

    With allow_slow, a point that runs fewer than two cycles in its window gets no frequency (nan).
    """
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, ((band, voltage), stop) in enumerate(zip(points, stops)):
        control += alter_band(band, vdd) + [f"alter Vcontrol dc = {voltage:.5f}",
                                            f"tran {VCO_STEP:.3g} {stop:.4e} 0 {VCO_STEP:.3g}",
                                            f"wrdata {name}_{index}.txt v(op) v(vring) v(vdiv) i(vring_sense) i(vcore)",
                                            "destroy all"]
    simulate(folder, name, deck_start(f"VCO {name}") + vco_circuit() + control + [".endc", ".end"])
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


def loop_choices(folder, vdd, ratios):
    """Every band at mid-window and the gain of the bands that bracket the ratios' outputs; a loop the logic can
    choose is a bracketing band whose counts can pass the reach check, at every gain class that its count
    difference can read."""
    # VCO: EVERY BAND AT MID-WINDOW
    middle = vdd / 2
    bands = vco_runs(folder, "vco_bands", [(band, middle) for band in range(BANDS)], vdd,
                     [BAND_STOP] * BANDS, allow_slow=True)
    middle_hz = counted_bands([point["hz"] for point in bands])
    candidates = {ratio: bracketing_bands(middle_hz, ratio * REFERENCE_HZ) for ratio in ratios}
    used = sorted({band for bands_of in candidates.values() for band in bands_of})

    # VCO: GAIN OF THE BRACKETING BANDS
    voltages = [middle if point is None else (point if point > 0 else vdd + point) for point in GAIN_POINTS]
    points = [(band, voltage) for band in used for voltage in voltages if voltage != middle]
    stops = [VCO_SETTLE + 7 / (0.8 * middle_hz[band]) for band, _ in points]
    sweep = vco_runs(folder, "vco_gain", points, vdd, stops)
    curves = {band: BandCurve([point for point in sweep if point["band"] == band] + [bands[band]])
              for band in used}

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
    return Choices(middle_hz, used, curves, reach, choices, classes)


def kept_band(found, ratio):
    """The band the search keeps at a ratio: of those that pass the reach check, the nearest at mid-window."""
    kept = [key[1] for key in found.choices if key[0] == ratio]
    if not kept:
        highest = max(curve.hz[-1] for curve in found.curves.values())
        raise OutOfRange(f"no band passes the reach check at {ratio * REFERENCE_HZ / 1e9:.1f} GHz (the fastest "
                         f"reaches {highest / 1e9:.3f} GHz), so no loop, noise or model figures")
    return min(kept, key=lambda band: abs(found.middle_hz[band] - ratio * REFERENCE_HZ))


def vco_model_fit(middle_hz, curves, vdd, used):
    """Parameters of the model's VCO: fastest band, band step, gain and curvature per volt."""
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

    worst = 0.0
    for band in used:
        curve = curves[band]
        model = fastest / (1 + step) ** band * (1 + gain * (curve.vctrl - vdd / 2)
                                                + curvature * (curve.vctrl - vdd / 2) ** 2)
        worst = max(worst, float(np.max(np.abs(model / curve.hz - 1))))
    return {"vco_fastest_ghz": fastest / 1e9, "vco_band_step": step, "vco_gain_per_v": gain,
            "vco_curvature_per_v2": curvature}, worst


# PUMP
# At ss and -40 C Newton fails on most of the pump's operating points in every stepping method, though the pump
# has one operating point there: transients from a cold start and from every pump node at vdd end at the
# same point (doc/failures.md, Model bench). Each point is therefore the last of a DC sweep of temperature from
# 25 C, where it converges, each step starting from the one before.
SWEEP_FROM_C = 25.0
SWEEP_STEP_C = 5.0


def operating_point(temperature):
    """An operating point at the corner's temperature, reached by a sweep of temperature from 25 C."""
    if temperature == SWEEP_FROM_C:
        return "op"
    # A step that does not divide the span can leave the sweep's last point off the corner
    steps = (temperature - SWEEP_FROM_C) / SWEEP_STEP_C
    if steps != round(steps):
        raise ModelError(f"{temperature:g} C is not a whole number of {SWEEP_STEP_C:g} C steps from 25 C")
    return f"dc temp {SWEEP_FROM_C:g} {temperature:g} {math.copysign(SWEEP_STEP_C, steps):g}"


def last(vector, point):
    """A vector's value at the operating point: a sweep's last, or an op's only one."""
    return vector if point == "op" else f"{vector}[length({vector}) - 1]"


PUMP_BIAS = ["Vsupply vdd 0 {vdd}", "Vbias_en bias_en 0 {vdd}",
             "Xbias bias_en ibias ibias_vco vdd 0 bias",
             "Nbias_vco_load ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=2 $ the regulator's mirror"]


def pump_circuit():
    """The pump with its bias, each control through 1 kohm from a source, vctrl held by Vhold."""
    # Newton gets 500 iterations a point: with the default 50 a temperature sweep drops to gmin and source
    # stepping from scratch, which fail on some seeds' bias
    lines = [".option itl1=500 itl2=500"] + list(PUMP_BIAS)
    for name, value in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("icp3", 0), ("icp2", 0), ("icp1", 0),
                        ("icp0", 0), ("en", 1), ("preset1", 0), ("preset0", 0)):
        lines += [f"V{name} {name}_s 0 {level(value)}", f"R{name} {name}_s {name} 1k"]
    return lines + ["Xcp up upb dn dnb icp3 icp2 icp1 icp0 en preset1 preset0 ibias vctrl vdd 0 cp",
                    "Vhold hold 0 0.35", "Rhold hold vctrl 1m"]


def steer(up, dn, vdd):
    return [f"alter Vup dc = {vdd if up else 0}", f"alter Vupb dc = {0 if up else vdd}",
            f"alter Vdn dc = {vdd if dn else 0}", f"alter Vdnb dc = {0 if dn else vdd}"]


def code_bits(code, vdd):
    return [f"alter Vicp{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def pump_points(point, tag, vdd):
    """Control lines echoing the up and down currents at the held voltage, as iup_TAG_ua and idn_TAG_ua."""
    return steer(True, False, vdd) + [
        point, f"let value = {last('i(vhold)', point)} * 1e6", f"echo iup_{tag}_ua = $&value", "destroy all"
    ] + steer(False, True, vdd) + [
        point, f"let value = -{last('i(vhold)', point)} * 1e6", f"echo idn_{tag}_ua = $&value", "destroy all"]


def standby_point(point, tag, vdd):
    """Control lines echoing the standby leakage on vctrl as leak_TAG_na, the pump left in standby: the detector
    holds up and dn low and the pump's enable is low. Positive leakage drains vctrl."""
    return steer(False, False, vdd) + ["alter Ven dc = 0", point, f"let value = -{last('i(vhold)', point)} * 1e9",
                                       f"echo leak_{tag}_na = $&value", "destroy all"]


def pump_run(folder, vdd, temperature, codes, voltages, noise_code, noise_voltage):
    """Up and down currents by operating points, standby leakage, and the pump's noise with both on."""
    lines = deck_start("Pump with its bias") + pump_circuit() + [
        "Hsense sense 0 Vhold 1", "Rsense sense 0 1meg", "Vnoise_in noise_in 0 dc 0 ac 1",
        "Rnoise_in noise_in 0 1k"]

    point = operating_point(temperature)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += code_bits(code, vdd)
        for index, voltage in enumerate(voltages):
            control += [f"alter Vhold dc = {voltage:.5f}"] + pump_points(point, f"{code}_{index}", vdd)

    for index, voltage in enumerate(voltages):
        control += [f"alter Vhold dc = {voltage:.5f}"] + standby_point(point, index, vdd)

    # Both currents parked at the noise point, the detector run's start, and both on, the noise run's
    noise_point = [f"alter Ven dc = {vdd}", f"alter Vhold dc = {noise_voltage:.5f}"] + code_bits(noise_code, vdd)
    control += noise_point + steer(False, False, vdd) + [point, "wrdata pump_parked.txt all", "destroy all"]
    control += steer(True, True, vdd) + [point, "wrdata pump_both.txt all", "destroy all"]
    log = simulate(folder, "pump", lines + control + [".endc", ".end"])
    printed = printed_values(log)

    # Noise with both sources on, as during the detector's reset pulse. Its own operating point fails at ss and
    # -40 C, so it starts from the sweep's.
    both = last_solution(Path(folder) / "pump_both.txt", lambda name: "#" not in name)
    noise_lines = lines + [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in both.items())]
    control = [".control", "set wr_singlescale", "set wr_vecnames"] + noise_point + steer(True, True, vdd)
    control += ["noise v(sense) Vnoise_in dec 10 1e3 1e9", "setplot previous",
                "wrdata pump_noise.txt onoise_spectrum"]
    simulate(folder, "pump_noise", noise_lines + control + [".endc", ".end"])

    currents = {}
    for code in codes:
        for index, voltage in enumerate(voltages):
            currents[(code, index)] = (printed[f"iup_{code}_{index}_ua"] * 1e-6,
                                       printed[f"idn_{code}_{index}_ua"] * 1e-6)
    leakage = [printed[f"leak_{index}_na"] * 1e-9 for index in range(len(voltages))]
    return currents, leakage, noise_budget.read_spectrum(Path(folder) / "pump_noise.txt")


def seed_pump_run(folder, name, netlist, vdd, temperature, code, voltage, start=None):
    """Up and down currents and standby leakage at one point on a netlist with mismatch drawn, and the parked
    solution that a detector run starts from, in NAME_parked.txt.

    Newton fails on some seeds' operating points even at 25 C, so they start from the nominal pump's parked
    solution, the file start, as a nodeset. Where the temperature sweep then stops (some seeds' bias at 125 C),
    a plain op at the corner from that solution takes over."""
    points = [operating_point(temperature)]
    nodeset = []
    if start is not None:
        values = last_solution(start, lambda node: "#" not in node and not node.startswith("i("))
        nodeset = [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())]
        if points[0] != "op":
            points.append("op")

    for point in points:
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"alter Vhold dc = {voltage:.5f}"]
        control += code_bits(code, vdd) + pump_points(point, "seed", vdd) + standby_point(point, "seed", vdd)
        control += [f"alter Ven dc = {vdd}"] + steer(False, False, vdd) + [point, f"wrdata {name}_parked.txt all",
                                                                           "destroy all"]
        try:
            log = simulate(folder, name, deck_start(f"Pump {name}", netlist) + nodeset + pump_circuit() + control
                           + [".endc", ".end"])
        except SimulationError:
            if point == points[-1]:
                raise
            print(f"{name}: the temperature sweep stopped; a plain op at {temperature:g} C follows", file=sys.stderr)
            continue
        printed = printed_values(log)
        return {"up_a": printed["iup_seed_ua"] * 1e-6, "down_a": printed["idn_seed_ua"] * 1e-6,
                "leakage_a": printed["leak_seed_na"] * 1e-9}


def printed_values(log, prefixes=("iup_", "idn_", "leak_")):
    """Every 'name = number' that a deck echoed under the given prefixes; a name echoed twice is an error."""
    values = {}
    for name, text in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        if not name.startswith(prefixes):
            continue
        if name in values:
            raise ModelError(f"{name} printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelError(f"{name} = {text} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} = {text} is not finite")
    return values


# DETECTOR
def last_solution(path, keep):
    """Node voltages of the last row of an ngspice 'wrdata all' file, for the names that keep accepts."""
    path = Path(path)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(rows) < 2 or len(rows[0]) != len(rows[-1]):
        raise ModelError(f"{path.name}: no names and values")
    try:
        values = dict(zip(rows[0][1:], (float(value) for value in rows[-1][1:])))
    except ValueError:
        raise ModelError(f"{path.name}: a value is not a number") from None
    chosen = {name: value for name, value in values.items() if keep(name) and name != rows[0][0]}
    if not chosen or not all(math.isfinite(value) for value in chosen.values()):
        raise ModelError(f"{path.name}: no finite node voltages")
    return chosen


def parked_start(path):
    """An .ic of the pump's and bias's nodes at the pump run's parked point."""
    values = last_solution(path, lambda name: name.startswith(("xcp.", "xbias.")) or name == "ibias")
    return ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in values.items())


# Mismatch of the pump seeds: every device of the detector, pump and bias
PUMP_MISMATCH = {"pfd": "N", "cp": "N", "bias": "N"}


def seed_netlist(folder, text, seed, sigma):
    """blocks_seedN.spice: the netlist with one seed's mismatch on the detector, pump and bias."""
    name = f"blocks_seed{seed}.spice"
    (Path(folder) / name).write_text(divider.mismatch_text(text, seed, sigma, PUMP_MISMATCH)[0])
    return name


def detector_lines(title, netlist, parked, vdd, code, voltage, fb_delay=0.0):
    """Detector into the pump at a held control voltage, ref and fb at 250 MHz through 200 ohm, starting with uic
    from the pump run's parked solution. The transient's operating point fails at ss and -40 C as the pump's own
    do, hence the start from the sweep's solution at the same code and control voltage, both currents parked."""
    lines = deck_start(title, netlist) + [
        ".option rshunt=1e10", parked_start(parked),
        ".ic v(xpfd.up_y)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.up_x)={vdd} v(xpfd.dn_x)={vdd}"] + PUMP_BIAS + [
        "Vref ref_s 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)", "Rref ref_s ref 200",
        f"Vfb fb_s 0 pulse(0 {{vdd}} {1e-9 + fb_delay:.6e} 30p 30p 1.97n 4n)", "Rfb fb_s fb 200",
        "Ven en 0 {vdd}", "Vlow low 0 0", "Cw_ref ref 0 {cwire}", "Cw_fb fb 0 {cwire}"]
    bits = " ".join("en" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    return lines + ["Xpfd ref fb en up upb dn dnb lk vdd 0 pfd",
                    f"Xcp up upb dn dnb {bits} en low low ibias vctrl vdd 0 cp",
                    f"Vctrl hold 0 {voltage:.5f}", "Rctrl hold vctrl 100"]


def detector_run(folder, vdd, code, voltage):
    """Reset pulse width with coincident edges, and the input edges' capacitance and slope."""
    lines = detector_lines("Detector into the pump", "blocks.spice", Path(folder) / "pump_parked.txt", vdd, code,
                           voltage)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 12.5n 0 2p uic",
               "wrdata detector.txt v(ref) v(fb) v(up) v(dn) i(vref) i(vfb)"]
    simulate(folder, "detector", lines + control + [".endc", ".end"])
    table = waveform.read_table(Path(folder) / "detector.txt")
    return detector_figures(table, vdd, edge=9e-9)


def detector_figures(table, vdd, edge):
    """Pulse widths of up and dn and each input's capacitance and slope at its edge near a given time."""
    time = table["time"]
    figures = {}
    for name in ("up", "dn"):
        rises = waveform.crossings(time, table[f"v({name})"], vdd / 2, "rise")
        falls = waveform.crossings(time, table[f"v({name})"], vdd / 2, "fall")
        rises = rises[(rises > edge - 0.5e-9) & (rises < edge + 1e-9)]
        if rises.size != 1:
            raise ModelError(f"{rises.size} {name} pulses at the edge near {edge:g} s")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise ModelError(f"the {name} pulse does not end")
        figures[f"{name}_width_s"] = float(falls[0] - rises[0])
    for name in ("ref", "fb"):
        window = (time > edge - 0.2e-9) & (time < edge + 0.3e-9)
        charge = -np.trapezoid(table[f"i(v{name})"][window], time[window])
        figures[f"{name}_capacitance_f"] = float(charge / vdd)
        crossing = waveform.crossings(time, table[f"v({name})"], vdd / 2, "rise")
        crossing = crossing[np.abs(crossing - edge) < 0.2e-9]
        if crossing.size != 1:
            raise ModelError(f"no single {name} edge near {edge:g} s")
        figures[f"{name}_slope_v_per_s"] = float(np.interp(crossing[0], time[1:], np.diff(table[f"v({name})"])
                                                           / np.diff(time)))
    if figures["ref_capacitance_f"] <= 0 or figures["fb_capacitance_f"] <= 0:
        raise ModelError("an input edge drew no charge")
    return figures


# DIVIDER
def chirp_phase(time, centre_hz):
    """Input phase in cycles: flat at the low end while the divider starts, then one linear sweep up."""
    low, high = centre_hz * (1 - CHIRP_SPAN), centre_hz * (1 + CHIRP_SPAN)
    up = np.clip(np.asarray(time, dtype=float) - CHIRP_SETTLE, 0, CHIRP_SWEEP)
    return low * np.asarray(time, dtype=float) + (high - low) * up ** 2 / (2 * CHIRP_SWEEP)


def chirp_frequency(time, centre_hz):
    low, high = centre_hz * (1 - CHIRP_SPAN), centre_hz * (1 + CHIRP_SPAN)
    return low + (high - low) * np.clip(np.asarray(time, dtype=float) - CHIRP_SETTLE, 0, CHIRP_SWEEP) / CHIRP_SWEEP


def divider_deck(title, band, control, inject, phase):
    """The divider on the regulator's vdiv at a band and control voltage, injected through 1 kohm by a source of
    the given phase in cycles. The ring's pass devices feed a resistor of the ring's own level and current,
    since the regulator's gate follows its replica and not vring."""
    trim_bits = " ".join("trim_high" if CHIRP_TRIM >> bit & 1 else "0" for bit in (2, 1, 0))
    lines = deck_start(title) + [
        "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", f"Vcontrol vctrl 0 {control:.5f}",
        "Xbias en ibias ibias_vco vdd 0 bias", "Xvreg vctrl en ibias_vco vring vdiv vdd 0 vreg",
        "Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4 $ the pump's bias diode",
        "Rring vring 0 400 $ the ring, about 0.4 V at 1 mA",
        "Vtrim_high trim_high 0 {vdd}", "Ven en 0 {vdd}", f"Vinj_en inj_en 0 {level(inject)}"]
    lines += band_sources(band)
    lines += [f"Bphase phase 0 v = {phase}",
              "* tanh(3 sin) gives edges of about 15 ps at 8 GHz",
              "Bsource source 0 v = {vdd}/2*(1 + tanh(3*sin(2*pi*v(phase))))",
              "Bsource_bar source_bar 0 v = {vdd}/2*(1 - tanh(3*sin(2*pi*v(phase))))",
              "Rsource source inj 1k", "Rsource_bar source_bar injb 1k",
              f"Xilfd inj injb vdiv {THERM} {trim_bits} inj_en en i ib q qb vdd 0 ilfd"]
    for name in ("i", "ib", "q", "qb"):
        lines += [f"Nload_{name}p {name}_load {name} vdd_load vdd_load pmos_lvt l=20n nfin=3",
                  f"Nload_{name}n {name}_load {name} 0 0 nmos_lvt l=20n nfin=3", f"Cw_{name} {name} 0 {{cwire}}"]
    return lines + [".ic v(xilfd.x)=0 v(xilfd.xb)={vdd}"]


def divider_edges(folder, name, lines, stop, vdd):
    # The operating point of bias and regulator fails at ss and -40 C on the bias's half-supply node, so the
    # run starts from rest with uic, as from a supply step, and CHIRP_SETTLE covers the start.
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 1p {stop:.4e} 0 {CHIRP_STEP:.3g} uic", f"wrdata {name}.txt v(i)"]
    simulate(folder, name, lines + control + [".endc", ".end"])
    table = waveform.read_table(Path(folder) / f"{name}.txt")
    return waveform.crossings(table["time"], table["v(i)"], vdd / 2)


def divider_run(folder, vdd, band, control, target_hz):
    """The divider at the band for 8 GHz on the measured vdiv, injected by a slow chirp.

    The chirp is centred on twice the divider's own frequency with injection off, so that it holds both locking
    edges wherever the divider sits against the target; how far that is from the target is the divider bench's
    figure, not this one's.
    """
    free = divider_deck("Divider, injection off", band, control, False, f"{target_hz:.6e}*time")
    edges = divider_edges(folder, "divider_free", free, CHIRP_SETTLE + 2e-9, vdd)
    edges = edges[edges > CHIRP_SETTLE]
    if edges.size < 4:
        raise ModelError("the divider does not run with injection off")
    centre_hz = 2 * (edges.size - 1) / (edges[-1] - edges[0])

    low, high = centre_hz * (1 - CHIRP_SPAN), centre_hz * (1 + CHIRP_SPAN)
    sweep = f"min(max(time-{CHIRP_SETTLE:.4e},0),{CHIRP_SWEEP:.4e})"
    phase = f"{low:.6e}*time + {high - low:.6e}*{sweep}*{sweep}/{2 * CHIRP_SWEEP:.4e}"
    chirp = divider_deck("Divider, injected by a slow chirp", band, control, True, phase)
    edges = divider_edges(folder, "divider", chirp, CHIRP_SETTLE + CHIRP_SWEEP, vdd)
    return dict(locking_edges(edges, centre_hz), free_hz=centre_hz)


def locking_edges(edges, centre_hz):
    """Input frequencies where the divider enters and leaves lock during the sweep.

    The divider's phase against half the input's is taken at each output edge, and it is locked where that
    phase moves by less than SLIP_RATE over the nanosecond around the edge. The longest locked stretch gives
    the edges, and it must lie inside the sweep.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 10 or np.any(np.diff(edges) <= 0):
        raise ModelError("too few divider edges")
    offset = chirp_phase(edges, centre_hz) / 2 - np.arange(edges.size)
    first = np.searchsorted(edges, edges - 0.5e-9)
    last = np.searchsorted(edges, edges + 0.5e-9, side="right") - 1
    rate = np.abs(offset[last] - offset[first]) / np.maximum(edges[last] - edges[first], 1e-12)
    inside = (edges >= CHIRP_SETTLE + 0.5e-9) & (edges <= CHIRP_SETTLE + CHIRP_SWEEP - 0.5e-9)
    locked = (rate < SLIP_RATE) & inside

    # Longest locked stretch
    best, start = (0, 0), None
    for index in range(edges.size + 1):
        if index < edges.size and locked[index]:
            start = index if start is None else start
        elif start is not None:
            if edges[index - 1] - edges[start] > edges[best[1]] - edges[best[0]]:
                best = (start, index - 1)
            start = None
    if edges[best[1]] - edges[best[0]] < 2e-9:
        raise ModelError("the divider did not lock during the chirp")
    if best[0] < 2 or not inside[best[0] - 1] or best[1] + 2 >= edges.size or not inside[best[1] + 1]:
        raise ModelError("the locking range reaches an end of the chirp")

    # Each end moves out to where the phase has moved a tenth of the threshold
    tolerance = 0.1 * SLIP_RATE * 1e-9
    start, end = best
    while start > 0 and abs(offset[start - 1] - offset[best[0]]) < tolerance:
        start -= 1
    while end < edges.size - 1 and abs(offset[end + 1] - offset[best[1]]) < tolerance:
        end += 1

    # Between edges, the drift outside lock is carried on to the locked phase
    def crossing(locked_index, outside, beyond):
        slope = (offset[outside] - offset[beyond]) / (edges[outside] - edges[beyond])
        time = edges[outside] + (offset[locked_index] - offset[outside]) / slope if slope else edges[locked_index]
        return float(np.clip(time, min(edges[outside], edges[locked_index]), max(edges[outside], edges[locked_index])))

    low = float(chirp_frequency(crossing(start, start - 1, start - 2), centre_hz))
    high = float(chirp_frequency(crossing(end, end + 1, end + 2), centre_hz))
    return {"lock_low_hz": low, "lock_high_hz": high, "half_range": (high - low) / (high + low)}


# IMPULSE SENSITIVITY
def isf_run(folder, vdd, band, vring, period, charge, ports, devices):
    """Kicks of charge into one ring node, and the waveforms of the node's devices over the cycle."""
    start = 1.5e-9
    kicks = start + np.arange(KICKS) * (KICK_SPACING + KICK_STRIDE) * period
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
    probes = sorted({terminal for device in devices for terminal in device["terminals"]
                     if terminal not in ports})
    vectors = " ".join(f"v(xvco.{node})" for node in probes)
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 0.5p {stop:.4e} 0 {ISF_STEP:.3g}", f"wrdata isf.txt {vectors}"]
    simulate(folder, "isf", lines + control + [".endc", ".end"])
    table = waveform.read_table(Path(folder) / "isf.txt")
    node = table[f"v(xvco.{KICK_NODE})"]
    edges = waveform.crossings(table["time"], node, vring / 2)
    phases, shifts, measured_period = noise_budget.kick_response(edges, kicks + KICK_WIDTH / 2, KICK_SETTLE)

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


# MODEL RUNS
TB_FIGURE = re.compile(r"^figure (\w+) = (-?[\d.]+)$")


def model_runs(folder, settings):
    """Cold start and relock of the model at each divide ratio, and its cold start with one band step forced in
    the reach check. The forced step is a budget figure, so its run's failures are reported apart and void only
    its own figure."""
    logic.compile_bench(folder, "model_tb", logic.MODELS + [MODEL_BENCH], "model_tb.vvp")
    arguments = [f"+{name}={value:.6g}" for name, value in settings.items()]
    arguments.append(f"+standby_cycles={STANDBY_CYCLES}")
    results, stepped = {}, {}
    for ratio in RATIOS:
        m = ratio // 2 - 12
        for name, extra, kept in ((f"model_m{m}", [], results), (f"model_m{m}_step", ["+band_step=1"], stepped)):
            log = logic.simulate(folder, "model_tb.vvp", arguments + [f"+m={m}"] + extra, f"{name}.log")
            kept[ratio] = logic.parse_case(f"model_m{m}", log)
            for line in logic.failed_checks(log):
                print(f"model N = {ratio}{' with a band step' if extra else ''}: {line}", file=sys.stderr)
    return results, stepped


def worst_times(results):
    """Longest of each time over the ratios; none when a ratio failed or printed no time."""
    worst = {}
    for name in ("cold_start_us", "relock_ns"):
        values = []
        for ratio, (failures, figures) in results.items():
            if failures or name not in figures:
                values = None
                break
            values.append((figures[name], ratio))
        if values:
            worst[name] = max(values)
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
    arguments = parser.parse_args()

    opened = decks.open_bench("model", arguments.corner, wiring=False)
    if opened is None:
        return 1
    corner, folder = opened
    netlist = (Path(folder) / "blocks.spice").read_text()
    parameters = header_parameters(folder)
    vdd = parameters["vdd"]
    low, middle, high = WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN
    results = {}
    try:
        passive = filter_values(netlist, parameters)

        found = loop_choices(folder, vdd, RATIOS)
        middle_hz, used, curves, reach = found.middle_hz, found.used, found.curves, found.reach
        choices, classes = found.choices, found.classes
        noise_band = kept_band(found, NOISE_RATIO)
        noise_voltage = choices[(NOISE_RATIO, noise_band)]
        noise_curve = curves[noise_band]
        vco_settings, fit_error = vco_model_fit(middle_hz, curves, vdd, used)

        # PUMP
        codes = sorted({calibration.PUMP_TABLE[band][gain_class] for (_, band), (readable, _) in classes.items()
                        for gain_class in readable} | {0, 15})
        noise_class = classes[(NOISE_RATIO, noise_band)][1]
        noise_code = calibration.PUMP_TABLE[noise_band][noise_class]
        pump_voltages = [low, middle, high, noise_voltage]
        currents, leakage, pump_noise = pump_run(folder, vdd, parameters["temp"], codes, pump_voltages, noise_code,
                                                   noise_voltage)

        # PUMP OVER THE MISMATCH SEEDS
        seed_pumps = {}
        for seed in range(1, int(parameters["mmsamples"]) + 1):
            seeded = seed_netlist(folder, netlist, seed, parameters["vthsigma"])
            seed_pumps[seed] = seed_pump_run(folder, f"pump_seed{seed}", seeded, vdd, parameters["temp"],
                                             noise_code, noise_voltage, Path(folder) / "pump_parked.txt")
        seed_leakage = {seed: figures["leakage_a"] for seed, figures in seed_pumps.items()}

        # The relock model takes the worst standby leakage of the nominal pump and the seeds, sign kept
        relock_leakage, _ = spur.worst_magnitude([leakage[3]] + list(seed_leakage.values()))

        def pump_current(code, voltage):
            averages = [sum(currents[(code, index)]) / 2 for index in range(3)]
            return float(np.polynomial.Polynomial.fit([low, middle, high], averages, 2)(voltage))

        # DETECTOR
        detector = detector_run(folder, vdd, noise_code, noise_voltage)
        pulse = (detector["up_width_s"] + detector["dn_width_s"]) / 2

        # DIVIDER
        divider = divider_run(folder, vdd, noise_band, noise_voltage,
                              NOISE_RATIO * REFERENCE_HZ)

        # LOOP ANALYSIS
        rows = []
        loops = {}
        for (ratio, band), voltage in sorted(choices.items()):
            readable, nominal = classes[(ratio, band)]
            for gain_class in readable:
                code = calibration.PUMP_TABLE[band][gain_class]
                loop = Loop(pump_a=pump_current(code, voltage),
                            kvco_hz_per_v=curves[band].gain(voltage), ratio=ratio,
                            r_ohm=passive["r"], c1_f=passive["c1"], c2_f=passive["c2"],
                            delay_s=0.5 / REFERENCE_HZ,
                            divider_pole_hz=divider["half_range"] * ratio * REFERENCE_HZ / 2)
                unity, margin = loop_analysis.crossover(loop)
                if gain_class == nominal:
                    loops[(ratio, band)] = loop
                rows.append((f"N = {ratio}, band {band}, class {gain_class}", unity, margin))
                print(f"loop N = {ratio} band {band} class {gain_class} code {code}: vctrl {voltage:.4f} V, "
                      f"Kvco {loop.kvco_hz_per_v / 1e9:.3f} GHz/V, Icp {loop.pump_a * 1e6:.1f} uA, "
                      f"fc {unity / 1e6:.2f} MHz, margin {margin:.1f} deg", file=sys.stderr)
        worst = loop_analysis.worst_case(rows)

        # The 8 GHz loop with each seed's pump current, which no row judges: the rows hold the nominal blocks
        seed_loops = {}
        for seed, figures in seed_pumps.items():
            seed_loop = dataclasses.replace(loops[(NOISE_RATIO, noise_band)],
                                            pump_a=(figures["up_a"] + figures["down_a"]) / 2)
            seed_loops[seed] = loop_analysis.crossover(seed_loop)

        # NOISE BUDGET
        carrier = NOISE_RATIO * REFERENCE_HZ
        loop = loops[(NOISE_RATIO, noise_band)]
        ring_current = float(noise_curve.current(noise_voltage))
        period = 1 / carrier
        ports, devices = node_devices(netlist, KICK_NODE)
        vring = float(noise_curve.ring(noise_voltage))
        isf = isf_run(folder, vdd, noise_band, vring, period, KICK_SHARE * ring_current * period, ports,
                      devices)
        levels = {"vring": vring, "vss": 0.0, "vdd": vdd}
        white, flicker = device_noise_run(folder, ports, devices, isf["bias"], levels)
        coefficients = noise_budget.fourier_fit(isf["phases"], isf["shifts"])
        sensitivity = noise_budget.fourier_value(coefficients, np.arange(BIAS_POINTS) / BIAS_POINTS)
        frequency = NOISE_GRID
        ring = noise_budget.oscillator_noise(frequency, 1 / isf["period"], sensitivity, white.sum(axis=0),
                                             list(flicker), RING_NODES)
        regulator_hz, regulator_density = regulator_noise_run(folder, noise_voltage,
                                                              noise_curve.ring_resistance(noise_voltage))
        regulator = (noise_curve.ring_gain(noise_voltage) ** 2
                     * np.exp(np.interp(np.log(frequency), np.log(regulator_hz), np.log(regulator_density)))
                     / frequency ** 2)
        pump_density = np.exp(np.interp(np.log(frequency), np.log(pump_noise[0]), np.log(pump_noise[1])))
        thermal = 4 * noise_budget.BOLTZMANN * (parameters["temp"] + 273.15)
        edge_terms = {}
        for name in ("ref", "fb"):
            sigma = math.sqrt(thermal / 4 / detector[f"{name}_capacitance_f"]) / detector[f"{name}_slope_v_per_s"]
            edge_terms[name] = ((2 * math.pi * REFERENCE_HZ) ** 2
                                * noise_budget.sampled_edge_psd(sigma, REFERENCE_HZ))
        terms = {"ring devices": ("vco", ring), "regulator": ("vco", regulator),
                 "pump": ("pump", pump_density * pulse * REFERENCE_HZ),
                 "filter resistor": ("resistor", thermal * passive["r"]),
                 "reference edge": ("input", edge_terms["ref"]), "divider edge": ("input", edge_terms["fb"])}
        shaped = noise_budget.output_phase_noise(loop, frequency, terms)
        total = sum(shaped.values())
        jitter = noise_budget.jitter_seconds(frequency, total, carrier)
        plot_phase_noise(Path(folder) / "phase_noise.png", frequency, shaped, total, corner)

        # COLD START AND RELOCK ON THE MODEL
        up, down = currents[(noise_code, 1)]
        code_currents = [sum(currents[(code, 1)]) / 2 for code in codes]
        step, base = np.polyfit(codes, code_currents, 1)
        settings = {"vdd": vdd, "rspread": parameters["rspread"], "cspread": parameters["cspread"],
                    "lpf_r_kohm": passive["r"] / parameters["rspread"] / 1e3,
                    "lpf_c1_pf": passive["c1"] / parameters["cspread"] / 1e-12,
                    "lpf_c2_pf": passive["c2"] / parameters["cspread"] / 1e-12,
                    "cp_base_ua": base * 1e6, "cp_step_ua": step * 1e6,
                    "cp_mismatch": 2 * (up - down) / (up + down),
                    "cp_leakage_na": relock_leakage * 1e9,
                    "pfd_reset_delay_ps": pulse * 1e12,
                    "ilfd_lock_share": divider["half_range"],
                    "ilfd_trim_step": MODEL_TRIM_STEP, "ilfd_injection_shift": MODEL_INJECTION_SHIFT}
        settings.update(vco_settings)

        # The model's divider centres where the chirp found it at its trim
        centre = (divider["lock_low_hz"] + divider["lock_high_hz"]) / 2
        settings["ilfd_mismatch"] = (centre / carrier - 1 - MODEL_TRIM_STEP * (CHIRP_TRIM - 3.5)
                                     - MODEL_INJECTION_SHIFT)
        model, stepped = model_runs(folder, settings)
        times = worst_times(model)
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
    for seed, (unity, margin) in seed_loops.items():
        results[f"seed{seed}_icp_ua"] = (seed_pumps[seed]["up_a"] + seed_pumps[seed]["down_a"]) / 2 * 1e6
        results[f"seed{seed}_unity_mhz"] = unity / 1e6
        results[f"seed{seed}_margin_deg"] = margin
    if seed_loops:
        results["seed_unity_lowest_mhz"] = min(unity for unity, _ in seed_loops.values()) / 1e6
        results["seed_unity_highest_mhz"] = max(unity for unity, _ in seed_loops.values()) / 1e6
        results["seed_margin_worst_deg"] = min(margin for _, margin in seed_loops.values())
    results["pulse_ps"] = pulse * 1e12
    results["divider_half_range_pct"] = divider["half_range"] * 100
    results["divider_lock_low_ghz"] = divider["lock_low_hz"] / 1e9
    results["divider_lock_high_ghz"] = divider["lock_high_hz"] / 1e9
    results["vco_fit_error_pct"] = fit_error * 100
    for name, value in settings.items():
        results[f"model_{name}"] = value
    results["loops"] = len(rows)
    for name, density in shaped.items():
        results[f"jitter_{name.replace(' ', '_')}_ps"] = noise_budget.jitter_seconds(frequency, density, carrier) * 1e12
    for ratio, (failures, figures) in model.items():
        for name in ("cold_start_us", "relock_ns", "band", "trim", "standby_droop_mv"):
            if name in figures:
                results[f"n{ratio}_{name}"] = figures[name]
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
    for name, (value, ratio) in times.items():
        print(f"{name} = {value:.4f}")
    for name in ("cold_start_us", "relock_ns"):
        if name not in times:
            print(f"model: no {name}, since a ratio did not lock or settle", file=sys.stderr)
    print(f"lowest bandwidth at {worst['lowest'][0]}, highest at {worst['highest'][0]}, "
          f"worst margin at {worst['margin'][0]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
