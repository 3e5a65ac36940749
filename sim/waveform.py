import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class WaveformError(ValueError):
    pass


# TABLES

def read_table(path):
    """Vectors by name from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value")
        rows.append(row)

    columns = np.array(rows).T
    steps = np.diff(columns[0])
    if np.any(steps <= 0):
        number = lines[2 + int(np.argmax(steps <= 0))][0]
        raise WaveformError(f"{path}:{number}: time does not increase")
    return dict(zip(names, columns))


# EDGES

def _samples(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError(f"time and value shapes differ: {time.shape} and {value.shape}")
    return time, value


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name} edges are not an increasing 1-D sequence")
    return edges


def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times where value crosses level in the given direction."""
    if edge not in EDGES:
        raise WaveformError(f"edge must be one of {EDGES}, not {edge!r}")
    time, value = _samples(time, value)

    # A sample exactly on the level counts as above it, so rises and falls alternate.
    below = value < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0):
    """Mean frequency in Hz from the rising crossings at or after start."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise WaveformError(f"{edges.size} rising crossings after {start:g} s, need 3")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# LOOP

# Largest offset from the ratio, in VCO cycles a reference cycle, for a loop in lock. The VCO's cycles are
# counted by phase, since a whole-edge count reads 31 and 33 in lock when a VCO edge sits on a reference edge.
LOCK_TOLERANCE = 0.25


def cycles_per_interval(reference_edges, vco_edges):
    """VCO cycles in each reference interval, from the VCO's phase interpolated between its rising edges."""
    reference = _edges("reference", reference_edges)
    vco = _edges("vco", vco_edges)
    if vco.size < 2 or reference[0] < vco[0] or reference[-1] > vco[-1]:
        raise WaveformError("reference edges outside the span of the vco edges")
    return np.diff(np.interp(reference, vco, np.arange(vco.size)))


def holds_ratio(cycles, ratio, tolerance=LOCK_TOLERANCE):
    """Whether every interval's VCO cycles, counted by phase, lie within the tolerance of the ratio."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size == 0:
        raise WaveformError("no reference intervals to judge")
    return bool(np.all(np.abs(cycles - ratio) <= tolerance))


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference time at each reference edge with a feedback edge within half a period."""
    reference = _edges("reference", reference_edges)
    feedback = _edges("feedback", feedback_edges)
    if reference.size < 2:
        raise WaveformError("need 2 reference edges for a period")
    if feedback.size == 0:
        raise WaveformError("no feedback edges")
    half_period = 0.5 * (reference[-1] - reference[0]) / (reference.size - 1)

    # nearest feedback edge
    index = np.searchsorted(feedback, reference)
    before = np.clip(index - 1, 0, feedback.size - 1)
    after = np.clip(index, 0, feedback.size - 1)
    later = np.abs(feedback[after] - reference) < np.abs(feedback[before] - reference)
    nearer = np.where(later, after, before)

    errors = feedback[nearer] - reference
    errors = errors[np.abs(errors) < half_period]
    if errors.size == 0:
        raise WaveformError("no feedback edge within half a reference period of any reference edge")
    return errors


def phase_wander(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise WaveformError("no phase errors")
    return float(errors.max() - errors.min())


# POWER

def average_power(time, current, voltage):
    """Mean of -voltage x current over the time span in W, positive for a load on a supply source."""
    time, current = _samples(time, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if time.size < 2 or time[-1] <= time[0]:
        raise WaveformError("need a time span with at least 2 samples")
    return float(np.trapezoid(-voltage * current, time) / (time[-1] - time[0]))


# TUNING

def band_overlap_pct(low, mid, high):
    """Worst overlap of adjacent bands in percent of the band step, index 0 the fastest band."""
    low, mid, high = (np.asarray(values, dtype=float) for values in (low, mid, high))
    if low.ndim != 1 or not low.shape == mid.shape == high.shape:
        raise WaveformError(f"band lists differ in shape: {low.shape}, {mid.shape}, {high.shape}")
    if low.size < 2:
        raise WaveformError("need at least 2 bands")

    steps = mid[:-1] - mid[1:]
    if np.any(steps <= 0):
        band = int(np.argmax(steps <= 0))
        raise WaveformError(f"band {band + 1} is not slower than band {band}")
    return float(np.min(100.0 * (high[1:] - low[:-1]) / steps))


def tuning_figures(low, mid, high):
    """Tuning range and worst band overlap, frequencies in GHz."""
    overlap = band_overlap_pct(low, mid, high)
    return {"low_ghz": float(np.min(low)), "high_ghz": float(np.max(high)), "overlap_pct": overlap}
