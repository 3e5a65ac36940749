import math
from dataclasses import replace
from pathlib import Path

from sim import waveform
from sim.decks import (PRESET_FRACTION, REFERENCE_PERIOD, Codes, bits, deck_text, filter_start, level, simulate,
                       static_codes, step, supply)
from sim.spice import SimulationError

# REACH CHECK AND GAIN CLASS
# The reach check counts the chosen band at the low and high presets, each over REACH_WINDOW reference cycles,
# and its target is the output frequency's count, 8N at 64 cycles. The difference of the two counts is the
# band's mean gain over the presets' span, and over 12 + m (N / 2) it is the loop's Kvco / N, which sets the
# pump code with the band. A count is read within one, so the difference is read within two.
SEARCH_WINDOW = 16
REACH_WINDOW = 64
REACH_PRESETS = (1, 3)

# Gain class: how many thresholds 16 x (high count - low count) meets against threshold x (12 + m), so class 0
# is the lowest gain. The thresholds are in sixteenths of a count for each unit of 12 + m.
GAIN_THRESHOLDS = (23, 26, 30, 34, 39, 44, 50)

# A dead band reads a difference within one count of zero, so below two there is no gain to read.
MINIMUM_DIFFERENCE = 2

# Pump code by band (rows) and gain class (columns), written by `python3 -m sim.bands --classes LOGS` from the
# model bench's logs at the signed-off corners and the crossings. Every row is the same: Icp Kvco / N follows
# the class, and the loops show no dependence on the band that the class does not carry already.
PUMP_TABLE = tuple((13, 10, 8, 6, 4, 3, 1, 0) for _ in range(16))


class CalibrationFail(SimulationError):
    """What the logic reports as cal_fail: no band reaches the target, or the count difference is below the
    minimum."""


def reach_target(m):
    return 16 * (12 + m)


def gain_class(difference, m, thresholds=GAIN_THRESHOLDS):
    if difference < MINIMUM_DIFFERENCE:
        raise CalibrationFail(f"count difference {difference}: a dead band or a ring that did not start")
    return sum(16 * difference >= threshold * (12 + m) for threshold in thresholds)


def count_differences(low, high):
    """Every difference that two counts can read, each the floor or the ceiling of its true value."""
    return range(math.floor(high) - math.ceil(low), math.ceil(high) - math.floor(low) + 1)


def pump_code(band, difference, m):
    return PUMP_TABLE[band][gain_class(difference, m)]


# From a cold start the VCO is within 0.15% of its final frequency after 2.5 ns and the divider with injection
# off is steady after 4 ns, so counting runs measure over the windows below.
VCO_WINDOW = (2.5e-9, 4.5e-9)
DIVIDER_WINDOW = (4.0e-9, 7.0e-9)

# With injection on, the divider's phase pulls in from the start with a time constant near 0.7 ns (held run at
# typical, band 4, trim 1, on 17 vdiv pass instances), and at 4 ns it still drifts 0.26% against half the VCO.
# An injected divider's frequency is taken from 5 ns, where it is within 0.04%.
INJECTED_START = 5.0e-9

# The held runs aim the started-in-lock runs at 8.0 GHz. On the divider's sub-deck at typical, band 4, trim 7
# and 0.295 V, the VCO ran 0.008% from the whole deck, against the 0.14% that leaves 20 ps of start transient.
HELD_SUBDECK = "divider"

# Largest gap between twice the divider's frequency and the VCO's for a locked divider
DIVIDER_LOCK_TOLERANCE = 1e-3

_runs = {}


# COUNTING RUNS
def free_run(folder, codes, preset=2, held=None, inject=True, divider=True, name="count", subdeck=None):
    """VCO and divider frequencies with the pump parked and vctrl set by the preset or held at a voltage, on
    the whole transistor deck or on a sub-deck.

    Runs are kept by their settings, so a count that the band search made serves the oscillator fit too.
    """
    key = (str(folder), codes.band, codes.trim if divider else None, preset, held,
           inject if divider else None, divider, subdeck)
    if key not in _runs:
        _runs[key] = counting_run(folder, codes, preset, held, inject, divider, name, subdeck)
    return _runs[key]


def counting_run(folder, codes, preset, held, inject, divider, name, subdeck=None):
    """One counting run. A sub-deck has no pump, so its filter holds the preset's level from the start."""
    vdd = supply()
    body = static_codes(codes, vdd)
    if held is None:
        preset_bits = bits(preset, 2)
        body += [filter_start(PRESET_FRACTION[preset] * vdd)]
    else:
        preset_bits = [0, 0]
        body += [filter_start(held)]
    body += [f"Vpreset1 preset1 0 {level(preset_bits[0], vdd)}",
             f"Vpreset0 preset0 0 {level(preset_bits[1], vdd)}",
             "Vref ref 0 0", f"Vcp_en cp_en 0 {level(held is None, vdd)}", "Vpfd_en pfd_en 0 0",
             "Vchk_en chk_en 0 0", "Vsel sel 0 0",
             f"Vdiv_rst div_rst 0 {vdd}", f"Vinj_en inj_en 0 {level(inject, vdd)}"]
    body += [step("bias_en", vdd, False, 10e-12), step("vco_en", vdd, False, 10e-12),
             step("div_en", vdd, False if divider else True, 10e-12 if divider else 1.0)]
    start, stop = DIVIDER_WINDOW if divider else VCO_WINDOW
    vectors = "v(xpll.op) v(vctrl)" + (" v(xpll.i)" if divider else "")
    control = [f"tran 1p {stop:.4e} 0 1p uic", f"wrdata {name}.txt {vectors}"]
    simulate(folder, name, deck_text(f"pll {name}", body, control, subdeck=subdeck))
    table = waveform.read_table(Path(folder) / f"{name}.txt")
    vco = waveform.frequency(table["time"], table["v(xpll.op)"], vdd / 2, start=start)
    result = {"vco_hz": vco, "vctrl": float(table["v(vctrl)"][-1])}
    if divider:
        result["divider_hz"] = waveform.frequency(table["time"], table["v(xpll.i)"], vdd / 2,
                                                  start=INJECTED_START if inject else start)
    return result


def divider_locked(run, tolerance=DIVIDER_LOCK_TOLERANCE):
    """Whether a counting run's divider ran at half its VCO."""
    return abs(2 * run["divider_hz"] - run["vco_hz"]) <= tolerance * run["vco_hz"]


def true_count(frequency_hz, divide=8, cycles=SEARCH_WINDOW):
    """cnt_clk periods in a window of reference cycles, as a fraction of a count."""
    return frequency_hz * cycles * REFERENCE_PERIOD / divide


def window_count(frequency_hz, divide=8, cycles=SEARCH_WINDOW):
    """What the logic's counter reads: whole cnt_clk periods in a window of reference cycles."""
    return int(true_count(frequency_hz, divide, cycles))


# HELD VOLTAGE
def held_run(folder, codes, voltage, name="held"):
    """VCO and divider with injection on and vctrl held at a voltage."""
    return free_run(folder, codes, held=voltage, name=name, subdeck=HELD_SUBDECK)


def held_for(folder, codes, target_hz, guess, slope, steps=1):
    """Secant steps on the held vctrl until the transistor VCO runs at target_hz."""
    voltage = guess
    frequency = held_run(folder, codes, voltage, "held0")["vco_hz"]
    for index in range(1, steps + 1):
        next_voltage = voltage - (frequency - target_hz) / slope
        next_frequency = held_run(folder, codes, next_voltage, f"held{index}")["vco_hz"]
        if next_frequency != frequency:
            slope = (next_frequency - frequency) / (next_voltage - voltage)
        voltage, frequency = next_voltage, next_frequency
    return voltage, frequency


# BAND AND TRIM SEARCH
def band_search(folder, codes, target_hz):
    """Binary search on the count at mid-window, then the nearer of the two neighbours."""
    target = window_count(target_hz)
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = window_count(band_run(folder, replace(codes, band=band))["vco_hz"])
        return counts[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band + bit) >= target:
            band += bit
    if band < 15 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1
    return band, counts


def band_run(folder, codes):
    """The VCO at the mid-window preset, as the band search counts it."""
    return free_run(folder, codes, preset=2, divider=False, name=f"band{codes.band}", subdeck="vco")


def trim_search(folder, codes):
    """Binary trim search with injection off, moving the divider towards half the VCO."""
    results = {}

    def error(trim):
        if trim not in results:
            run = free_run(folder, replace(codes, trim=trim), preset=2, inject=False,
                           name=f"trim{trim}", subdeck="divider")
            results[trim] = 2 * run["divider_hz"] - run["vco_hz"]
        return results[trim]

    trim = 4
    for bit in (2, 1):
        if error(trim) > 0:
            trim -= bit
        else:
            trim += bit
    if trim < 7 and abs(error(trim + 1)) < abs(error(trim)):
        trim += 1
    elif trim > 0 and abs(error(trim - 1)) < abs(error(trim)):
        trim -= 1
    return trim, results


def preset_run(folder, codes, preset):
    """The VCO alone at one of the pump's presets."""
    if preset == 2:
        return band_run(folder, codes)
    return free_run(folder, codes, preset=preset, divider=False, name=f"fit{preset}", subdeck="vco")


def reach_check(folder, codes):
    """The band and its counts at both presets after the logic's reach check, which steps one band at most."""
    target = reach_target(codes.m)
    stepped = False
    while True:
        low, high = (window_count(preset_run(folder, codes, preset)["vco_hz"], cycles=REACH_WINDOW)
                     for preset in REACH_PRESETS)
        if low <= target <= high:
            return codes, low, high
        step = 1 if target < low else -1
        if stepped or not 0 <= codes.band + step <= 15:
            raise CalibrationFail(f"band {codes.band} counts {low} to {high} against {target}")
        codes, stepped = replace(codes, band=codes.band + step), True


def pick_band(folder, target_hz=8e9, m=4):
    """Band from the band search and the reach check, pump code from the table at the band and gain class; the
    trim stays at its default."""
    codes = Codes(m=m)
    band, band_counts = band_search(folder, codes, target_hz)
    codes, low, high = reach_check(folder, replace(codes, band=band))
    return replace(codes, icp=pump_code(codes.band, high - low, m)), {"bands": band_counts, "reach": (low, high)}


def pick_codes(folder, target_hz=8e9, m=4):
    codes, counts = pick_band(folder, target_hz, m)
    trim, trim_errors = trim_search(folder, codes)
    return replace(codes, trim=trim), dict(counts, trims=trim_errors)


# OSCILLATOR FIT
def oscillator_fit(folder, codes, known=None):
    """Quadratic f(vctrl) of the transistor VCO at one band, from the three preset voltages."""
    points = dict(known or {})
    for preset in (1, 2, 3):
        if preset not in points:
            run = preset_run(folder, codes, preset)
            points[preset] = (run["vctrl"], run["vco_hz"])
    (v1, f1), (v2, f2), (v3, f3) = (points[k] for k in (1, 2, 3))
    slope_low = (f2 - f1) / (v2 - v1)
    slope_high = (f3 - f2) / (v3 - v2)
    curve = (slope_high - slope_low) / (v3 - v1)
    gain = slope_low + curve * (v2 - v1)
    return {"vzero": v2, "fzero": f2, "gain": gain, "curve": curve}


def control_for(fit, target_hz):
    """The vctrl at which the fitted oscillator runs at target_hz, by Newton steps from the middle."""
    voltage = fit["vzero"]
    for _ in range(20):
        offset = voltage - fit["vzero"]
        error = fit["fzero"] + fit["gain"] * offset + fit["curve"] * offset ** 2 - target_hz
        slope = fit["gain"] + 2 * fit["curve"] * offset
        if slope <= 0:
            raise SimulationError("oscillator fit does not rise with vctrl")
        voltage -= error / slope
    return voltage
