import math

import numpy as np


class SpurError(ValueError):
    pass


# HARMONICS
def harmonics(time, current, start, period, count):
    """Peak phasors of the current's harmonics 1 to count over one period from start, phase from start, and the
    net charge over that period."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise SpurError("time and current are not two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise SpurError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SpurError("time runs backwards")
    if not (period > 0 and count >= 1):
        raise SpurError("no period or no harmonic")
    if start < time[0] or start + period > time[-1]:
        raise SpurError(f"the window {start:.4g} to {start + period:.4g} s is not inside the run")

    # The window's ends are interpolated, so the sum covers exactly one period
    inside = (time > start) & (time < start + period)
    points = np.concatenate(([start], time[inside], [start + period]))
    values = np.interp(points, time, current)
    charge = float(np.trapezoid(values, points))
    orders = np.arange(1, count + 1)[:, None]
    turns = np.exp(-2j * math.pi * orders * (points - start) / period)
    phasors = 2 / period * np.trapezoid(values * turns, points, axis=1)
    return phasors, charge


def pulse_phasors(height, begin, width, period, count):
    """Peak phasors of a rectangle of current from begin, in seconds from the window's start."""
    omega = 2 * math.pi * np.arange(1, count + 1) / period
    return 2 / period * height * np.exp(-1j * omega * begin) * (1 - np.exp(-1j * omega * width)) / (1j * omega)


def locked(phasors, charge, period, edge, up_a, down_a):
    """The harmonics in lock, from a run with coincident edges, and the static offset, positive with fb early.

    In lock the loop moves fb until the net charge is zero. A net charge into the filter moves fb earlier by
    charge / Idown, which adds the down current alone before the reference edge and leaves the rest of the cycle
    as it was. A net charge out of it moves fb later by -charge / Iup: the up current runs alone after the edge
    and the rest of the cycle follows that much later."""
    phasors = np.asarray(phasors)
    count = len(phasors)
    if not (up_a > 0 and down_a > 0):
        raise SpurError("a pump current is not positive")
    if charge > 0:
        offset = charge / down_a
        return phasors + pulse_phasors(-down_a, edge - offset, offset, period, count), offset
    delay = -charge / up_a
    omega = 2 * math.pi * np.arange(1, count + 1) / period
    return phasors * np.exp(-1j * omega * delay) + pulse_phasors(up_a, edge, delay, period, count), -delay


# SIDEBANDS
def spur_dbc(ripple_v, kvco_hz_per_v, offset_hz):
    """Each sideband of a control ripple against the carrier, by narrowband FM: a peak ripple A at f_m deviates
    the output by Kvco A, an index of Kvco A / f_m, and each sideband carries half the index."""
    ripple_v = np.asarray(ripple_v, dtype=float)
    offset_hz = np.asarray(offset_hz, dtype=float)
    if np.any(ripple_v <= 0) or not kvco_hz_per_v > 0 or np.any(offset_hz <= 0):
        raise SpurError("a ripple, the gain or an offset is not positive")
    index = kvco_hz_per_v * ripple_v / offset_hz
    return 20 * np.log10(index / 2)


# UNLOCKED LOOP
# A loop that cannot lock has no clean carrier, so its spur figure is never below the carrier itself. This is
# the one place that sets how far a loop that cannot lock fails.
UNLOCKED_FLOOR_DBC = 0.0


def uncancelled(phasors, charge, period):
    """Peak current at each harmonic of a run whose net charge no offset cancels: the ripple as measured, plus
    the steady part at its largest. The net charge each period, as one pulse anywhere in the period, adds at most
    2 |Q| / T to every harmonic, so no placement of the cancelling charge leaves more."""
    phasors = np.asarray(phasors)
    if phasors.ndim != 1 or phasors.size == 0 or not np.all(np.isfinite(phasors)):
        raise SpurError("no harmonics, or one that is not finite")
    if not (math.isfinite(charge) and period > 0):
        raise SpurError("the net charge is not finite or the period is not positive")
    return np.abs(phasors) + 2 * abs(charge) / period


def unlocked_dbc(sidebands):
    """The spur figure of a loop that cannot lock: its worst sideband, held at least at UNLOCKED_FLOOR_DBC, and
    that sideband's position."""
    value, position = worst(sidebands)
    return max(value, UNLOCKED_FLOOR_DBC), position


def worst(values):
    """The highest sideband and its position."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SpurError("no sidebands, or one that is not finite")
    position = max(range(len(values)), key=lambda place: values[place])
    return values[position], position


def worst_magnitude(values):
    """The value of largest magnitude, with its sign, and its position."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SpurError("no values, or one that is not finite")
    position = max(range(len(values)), key=lambda place: abs(values[place]))
    return values[position], position
