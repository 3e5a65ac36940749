import math
import re

import numpy as np

from sim import calibration

PUMP_BASE_UA = 32.0
PUMP_STEP_UA = 4.0
PUMP_CODES = 16
FILTER_OHMS = 10e3
REFERENCE_GHZ = 0.25


class BandError(ValueError):
    pass


def _check(controls, low, mid, high):
    low, mid, high = (np.asarray(values, dtype=float) for values in (low, mid, high))
    if low.ndim != 1 or low.size < 2 or not low.shape == mid.shape == high.shape:
        raise BandError(f"band lists differ in shape or are too short: {low.shape}, {mid.shape}, {high.shape}")
    if len(controls) != 3 or not controls[0] < controls[1] < controls[2]:
        raise BandError(f"control points must rise: {controls}")
    if np.any(~np.isfinite(low + mid + high)) or np.any(low <= 0):
        raise BandError("band frequencies must be positive numbers")
    return low, mid, high


def nearest_band(frequency, mid):
    """The band whose mid-window frequency is nearest in ratio, as the band search picks it."""
    return int(np.argmin(np.abs(np.log(np.asarray(mid, dtype=float) / frequency))))


def kvco_at(frequency, band, controls, low, mid, high):
    """Slope of the band's curve in GHz/V on the half of the window that holds the frequency."""
    if frequency <= mid[band]:
        return (mid[band] - low[band]) / (controls[1] - controls[0])
    return (high[band] - mid[band]) / (controls[2] - controls[1])


def figures_at(frequency, controls, low, mid, high):
    """Kvco and the band step at one output frequency in GHz, on the band the search would pick."""
    low, mid, high = _check(controls, low, mid, high)
    band = nearest_band(frequency, mid)
    slower = min(band + 1, mid.size - 1)
    step = 100.0 * (mid[slower - 1] / mid[slower] - 1.0)
    return {"band_8g": float(band), "kvco_8g_ghz_per_v": float(kvco_at(frequency, band, controls, low, mid, high)),
            "band_step_8g_pct": float(step)}


# PUMP TABLE

def pump_target(bandwidth_hz=9e6):
    """Icp Kvco / N in A Hz/V that gives the bandwidth with the nominal filter resistor."""
    return 2 * math.pi * bandwidth_hz / FILTER_OHMS


def pump_points(corners, ratios=range(24, 33)):
    """(band, Kvco / N in Hz/V) for every divide ratio at every corner, on the band the search picks.

    corners maps a name to (controls, low, mid, high) from the tuning bench.
    """
    points = []
    for name, (controls, low, mid, high) in corners.items():
        low, mid, high = _check(controls, low, mid, high)
        for ratio in ratios:
            frequency = ratio * REFERENCE_GHZ
            band = nearest_band(frequency, mid)
            kvco = kvco_at(frequency, band, controls, low, mid, high)
            if kvco <= 0:
                raise BandError(f"band {band} at {name} does not rise with vctrl")
            points.append((band, kvco * 1e9 / ratio))
    return points


def fit_pump_table(points, bands=16, bandwidth_hz=9e6):
    """Pump code for each band and the worst deviation of Icp Kvco / N from the target, in percent.

    Icp is the code's nominal current, since Icp R does not move with the passive spread. Each used band takes
    the code with the smallest worst deviation; a band that no point uses takes the code of the nearest used
    band.
    """
    if not points:
        raise BandError("no points to fit")
    target = pump_target(bandwidth_hz)
    currents = PUMP_BASE_UA + PUMP_STEP_UA * np.arange(PUMP_CODES)
    table = [None] * bands
    worst = 0.0
    for band in sorted({band for band, _ in points}):
        gains = np.array([gain for used, gain in points if used == band])
        errors = [np.max(np.abs(current * 1e-6 * gains / target - 1.0)) for current in currents]
        code = int(np.argmin(errors))
        table[band] = code
        worst = max(worst, 100.0 * errors[code])
    used = [band for band in range(bands) if table[band] is not None]
    for band in range(bands):
        if table[band] is None:
            table[band] = table[min(used, key=lambda other: (abs(other - band), other))]
    return table, worst


# TABLE FROM MODEL BENCH LOOPS
LIMITS_HZ = (6e6, 14e6)
LOOP_FIGURES = re.compile(r"^loop N = (?P<ratio>\d+) band (?P<band>\d+)(?: class \d+ code \d+)?: vctrl [-\d.]+ V, "
                          r"Kvco [-\d.]+ GHz/V, Icp (?P<current>[-\d.]+) uA, fc (?P<unity>[-\d.]+) MHz, "
                          r"margin [-\d.]+ deg$")
PUMP_FIGURE = re.compile(r"^icp(\d+)_(up|down)_mid_ua = ([-\d.eE+]+)$")
# The unity-gain frequency rises a little slower than Icp: the model bench's loops at tt and ff, run at codes
# 0 and 1, give powers of 0.95 to 0.97.
UNITY_POWER = 0.96


def model_loops(log):
    """Every loop line of one model bench log as (ratio, band, Icp in A, unity-gain frequency in Hz)."""
    loops = []
    for line in log.splitlines():
        if not line.startswith("loop N = "):
            continue
        match = LOOP_FIGURES.match(line.strip())
        if not match:
            raise BandError(f"garbled loop line '{line}'")
        ratio, band = int(match["ratio"]), int(match["band"])
        current, unity = float(match["current"]) * 1e-6, float(match["unity"]) * 1e6
        if current <= 0 or unity <= 0:
            raise BandError(f"loop N = {ratio} band {band} has no positive Icp and fc")
        loops.append((ratio, band, current, unity))
    if not loops:
        raise BandError("no loop lines in the model bench's log")
    return loops


def model_pump(log):
    """Mid-window pump current in A at code 0 and the step a code, from the log's codes 0 and 15."""
    halves = {}
    for line in log.splitlines():
        match = PUMP_FIGURE.match(line.strip())
        if match:
            halves[(int(match.group(1)), match.group(2))] = float(match.group(3)) * 1e-6
    try:
        lowest, highest = ((halves[(code, "up")] + halves[(code, "down")]) / 2 for code in (0, PUMP_CODES - 1))
    except KeyError as missing:
        raise BandError(f"no mid-window current {missing} in the model bench's log") from None
    if not 0 < lowest < highest:
        raise BandError(f"pump currents at codes 0 and {PUMP_CODES - 1} do not rise: {lowest}, {highest}")
    return lowest, (highest - lowest) / (PUMP_CODES - 1)


def scaled_loops(log):
    """(band, unity-gain frequency in Hz at each code) of every loop in one log.

    The run's code is the one whose mid-window current is nearest the loop's Icp.
    """
    base, step = model_pump(log)
    codes = np.arange(PUMP_CODES)
    currents = base + step * codes
    scaled = []
    for _, band, current, unity in model_loops(log):
        used = currents[int(np.argmin(np.abs(currents - current)))]
        scaled.append((band, unity * (currents / used) ** UNITY_POWER))
    return scaled


def fit_bandwidth_table(logs, bands=16, limits=LIMITS_HZ):
    """Pump code for each band that centres its loops between the limits in ratio, with the worst margins.

    Each used band takes the code whose worst loop over every log lies furthest inside the limits, measured
    as the smaller of fc / low and high / fc; an unused band takes the code of the nearest used band. Returns
    the table and the lowest and highest unity-gain frequencies it gives.
    """
    points = [point for log in logs for point in scaled_loops(log)]
    table = [None] * bands
    for band in sorted({band for band, _ in points}):
        unities = np.array([unity for used, unity in points if used == band])
        margins = np.minimum(unities.min(axis=0) / limits[0], limits[1] / unities.max(axis=0))
        table[band] = int(np.argmax(margins))
    used = [band for band in range(bands) if table[band] is not None]
    for band in range(bands):
        if table[band] is None:
            table[band] = table[min(used, key=lambda other: (abs(other - band), other))]
    chosen = [unity[table[band]] for band, unity in points]
    return table, min(chosen), max(chosen)


# TABLE BY BAND AND GAIN CLASS
# The reach check's counts of each band the loops use, at 64 cycles, and the pump code of each loop line.
REACH_COUNTS = re.compile(r"^reach band (\d+): counts ([-\d.]+) ([-\d.]+)$")
LOOP_CODE = re.compile(r"^loop N = (\d+) band (\d+) class \d+ code (\d+): ")
CLASSES = 8
LOWEST_CODE_UA = PUMP_BASE_UA
HIGHEST_CODE_UA = PUMP_BASE_UA + PUMP_STEP_UA * (PUMP_CODES - 1)


def reach_counts(log):
    counts = {}
    for line in log.splitlines():
        match = REACH_COUNTS.match(line.strip())
        if match:
            counts[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if not counts:
        raise BandError("no reach counts in the model bench's log")
    return counts


def class_loops(log):
    """Every loop of one log as (m, the count differences it can read, fc in Hz at each pump code). Each loop's fc
    scales from its line's own code."""
    counts = reach_counts(log)
    base, step = model_pump(log)
    codes = {(int(match.group(1)), int(match.group(2))): int(match.group(3))
             for match in (LOOP_CODE.match(line.strip()) for line in log.splitlines()) if match}
    currents = base + step * np.arange(PUMP_CODES)
    loops = {}
    for ratio, band, current, unity in model_loops(log):
        if (ratio, band) in loops:
            continue
        if band not in counts:
            raise BandError(f"no reach counts for band {band}")
        low, high = counts[band]
        used = codes.get((ratio, band))
        if used is None:
            used = int(np.argmin(np.abs(currents - current)))
        scale = current / currents[used]
        reads = calibration.count_differences(low, high)
        loops[(ratio, band)] = (ratio // 2 - 12, list(reads), unity * (currents * scale / current) ** UNITY_POWER)
    return list(loops.values())


def class_rule(lowest, highest, constant):
    """Thresholds in sixteenths, geometric from lowest to highest, and the code for each class.

    Each class's code is the nominal current nearest constant / g at the class's geometric centre, where g is
    the count difference over 12 + m.
    """
    ratio = (highest / lowest) ** (1 / (CLASSES - 2))
    thresholds = [round(lowest * ratio ** k) for k in range(CLASSES - 1)]
    edges = [thresholds[0] / ratio] + thresholds + [thresholds[-1] * ratio]
    codes = []
    for k in range(CLASSES):
        centre = math.sqrt(edges[k] * edges[k + 1]) / 16
        current = min(max(constant / centre, LOWEST_CODE_UA), HIGHEST_CODE_UA)
        codes.append(int(round((current - PUMP_BASE_UA) / PUMP_STEP_UA)))
    return thresholds, codes


def worst_margin(loops, thresholds, codes, limits=LIMITS_HZ):
    """The smaller of fc / low and high / fc over every loop at every class it can read, with fc's range."""
    chosen = [unity[codes[calibration.gain_class(read, m, thresholds)]] for m, reads, unity in loops for read in reads]
    return min(min(chosen) / limits[0], limits[1] / max(chosen)), min(chosen), max(chosen)


def fit_class_table(logs, bands=16):
    """The class rule with the widest worst margin over every log, each threshold range and constant on a grid.

    Code 0 sets the highest fc at the fast corner whatever the rule, so among equal margins the rule with the
    highest lowest fc wins.
    """
    loops = [loop for log in logs for loop in class_loops(log)]
    best = None
    for lowest in range(16, 25):
        for highest in range(44, 61, 2):
            for constant in range(85, 121):
                thresholds, codes = class_rule(lowest, highest, constant)
                if len(set(thresholds)) < len(thresholds):
                    continue
                margin = worst_margin(loops, thresholds, codes)
                if best is None or (round(margin[0], 4), margin[1]) > (round(best[0][0], 4), best[0][1]):
                    best = (margin, thresholds, codes)
    margin, thresholds, codes = best
    return thresholds, [codes] * bands, margin


# TABLE FROM TUNING RUNS

def tuning_run(corner):
    """(controls, low, mid, high) from the last tuning run of a corner or crossing in build/."""
    from benches.tuning import band_lists
    from sim.spice import ROOT, corner_settings, figures

    log = ROOT / "build" / "tuning" / corner / "tuning.log"
    if not log.is_file():
        raise BandError(f"no tuning run for {corner} at {log}")
    supply = float(corner_settings(corner)["vdd"])
    low, mid, high = band_lists(figures(log.read_text()))
    return (0.15, supply / 2, supply - 0.15), low, mid, high


def main(corners):
    if corners and corners[0] == "--classes":
        logs = []
        for path in corners[1:]:
            with open(path) as handle:
                logs.append(handle.read())
        thresholds, table, (_, lowest, highest) = fit_class_table(logs)
        print(f"GAIN_THRESHOLDS = {tuple(thresholds)}")
        print(f"PUMP_TABLE row = {tuple(table[0])}")
        print(f"lowest_bandwidth_mhz = {lowest / 1e6:.2f}")
        print(f"highest_bandwidth_mhz = {highest / 1e6:.2f}")
        return 0
    if corners and corners[0] == "--model":
        logs = []
        for path in corners[1:]:
            with open(path) as handle:
                logs.append(handle.read())
        table, lowest, highest = fit_bandwidth_table(logs)
        print(f"PUMP_TABLE = {table}")
        print(f"lowest_bandwidth_mhz = {lowest / 1e6:.2f}")
        print(f"highest_bandwidth_mhz = {highest / 1e6:.2f}")
        return 0
    runs = {corner: tuning_run(corner) for corner in corners}
    print("band " + " ".join(f"{corner:>22}" for corner in corners))
    for band in range(16):
        cells = []
        for corner in corners:
            controls, low, mid, high = runs[corner]
            average = (high[band] - low[band]) / (controls[2] - controls[0])
            cells.append(f"{mid[band]:7.3f} GHz {average:5.2f} GHz/V")
        print(f"{band:4d} " + " ".join(f"{cell:>22}" for cell in cells))
    table, worst = fit_pump_table(pump_points(runs))
    print(f"PUMP_TABLE = {table}")
    print(f"worst_deviation_pct = {worst:.1f}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:] or ["tt", "ss", "ff"]))
