import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import decks, waveform
from sim.block_decks import THERM, band_sources, deck_start, level, simulate

# LOCK DETECTOR
# The divider's phase against half the input's is read at each rising output edge. It is locked where that
# phase moves by less than RATE_LIMIT over a window of WINDOW centred on the edge: 0.15 output cycle a
# nanosecond. Inside the locking range the chirp turns the phase by a quarter cycle over the whole range,
# which at the bench's sweep reaches 0.1 cycle a nanosecond for a 3% half range, and a slip turns it by half a
# cycle within about a nanosecond.
WINDOW = 1e-9
RATE_LIMIT = 0.15e9

# A correction larger than the half range it corrects is not a reading
LAG_LIMIT = 1.0
MIN_LOCKED = 1e-9

# The model's chirps span 1.6 times as far as the divider's and at least 19.2%, so that a short chirp's model
# keeps the room for its lagging edges that a 12% chirp's had
MODEL_STRETCH = 1.6
MODEL_SPAN = 0.192

# TRIM RULE
# As rtl/pll_ctrl.sv: the longest run of locking codes, the earlier of two equal runs, its middle code or the
# lower of two, all eight codes included; ratio_fail for no code or a run shorter than MIN_TRIM_RUN.
TRIM_CODES = 8
MIN_TRIM_RUN = 3

# A code is coherent when the divider's phase moves by less than this over the end of its hold
COHERENCE_LIMIT = 0.1


class DividerError(ValueError):
    pass


class PastSpan(DividerError):
    """The locking range reaches past the chirp's span."""


class RatioFail(DividerError):
    """The logic's trim procedure raises ratio_fail."""


class NoLock(DividerError):
    """The divider does not lock during a chirp."""


# CHIRP
@dataclass(frozen=True)
class Chirp:
    """Input frequency in Hz, piecewise linear through knots at times in s."""
    times: tuple
    hz: tuple

    def __post_init__(self):
        times = np.asarray(self.times, dtype=float)
        if times.size < 2 or times.size != len(self.hz) or times[0] != 0 or np.any(np.diff(times) <= 0):
            raise DividerError("chirp knots must start at 0 and rise")
        if not all(value > 0 for value in self.hz):
            raise DividerError("chirp frequencies must be positive")

    @property
    def stop(self):
        return self.times[-1]

    def frequency(self, time):
        return np.interp(time, self.times, self.hz)

    def _starts(self):
        """Phase in cycles at each knot."""
        steps = np.diff(self.times) * (np.asarray(self.hz[:-1]) + np.asarray(self.hz[1:])) / 2
        return np.concatenate([[0.0], np.cumsum(steps)])

    def phase(self, time):
        """Input phase in cycles."""
        time = np.asarray(time, dtype=float)
        knots = np.asarray(self.times)
        index = np.clip(np.searchsorted(knots, time, side="right") - 1, 0, knots.size - 2)
        start = knots[index]
        slope = (np.asarray(self.hz)[index + 1] - np.asarray(self.hz)[index]) / (knots[index + 1] - start)
        offset = time - start
        return self._starts()[index] + np.asarray(self.hz)[index] * offset + slope * offset ** 2 / 2

    def spice_phase(self):
        """The phase as an ngspice B-source expression of time, one nested choice a segment."""
        starts = self._starts()
        expression = None
        for index in range(len(self.times) - 2, -1, -1):
            start, hz = self.times[index], self.hz[index]
            slope = (self.hz[index + 1] - hz) / (self.times[index + 1] - start)
            piece = (f"({starts[index]:.10e} + {hz:.10e}*(time-{start:.6e})"
                     f" + {slope / 2:.10e}*(time-{start:.6e})*(time-{start:.6e}))")
            expression = piece if expression is None else (
                f"(time < {self.times[index + 1]:.6e} ? {piece} : {expression})")
        return expression

    def segment(self, index):
        return self.times[index], self.times[index + 1]


def edge_chirp(centre_hz, span, hold, rate, tail):
    """Hold at centre, sweep to centre (1 + span) at rate (a share of centre a second), then hold. A negative
    span sweeps down, for the low edge. Segment 1 is the sweep."""
    if not span or not rate > 0:
        raise DividerError("an edge chirp needs a span and a positive rate")
    end = centre_hz * (1 + span)
    sweep = abs(span) / rate
    return Chirp((0.0, hold, hold + sweep, hold + sweep + tail), (centre_hz, centre_hz, end, end))


def wider(chirp, factor):
    """The same edge chirp, its span stretched by factor at the same rate."""
    centre, end = chirp.hz[0], chirp.hz[2]
    span = end / centre - 1
    rate = abs(span) / (chirp.times[2] - chirp.times[1])
    return edge_chirp(centre, factor * span, chirp.times[1], rate, chirp.times[3] - chirp.times[2])


# PHASE
def _edge_array(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise DividerError("divider edges are missing, too few, or not increasing")
    return edges


def divider_phase(edges, chirp):
    """Half the input's phase less the divider's, in output cycles, at each rising output edge."""
    edges = _edge_array(edges)
    return chirp.phase(edges) / 2 - np.arange(edges.size)


def phase_rate(edges, phase, window=WINDOW):
    """Rate of the phase in cycles a second over a window centred on each edge; nan where it does not fit."""
    half = window / 2
    inside = (edges - half >= edges[0]) & (edges + half <= edges[-1])
    rate = np.full(edges.size, np.nan)
    rate[inside] = (np.interp(edges[inside] + half, edges, phase)
                    - np.interp(edges[inside] - half, edges, phase)) / window
    return rate


# LOCKING EDGES
def exit_time(edges, rate, start, stop):
    """Time at which lock ends inside [start, stop]: the end of the longest locked stretch, where the phase
    rate crosses the limit. The stretch must start after start and end before stop."""
    window = (edges >= start + WINDOW / 2) & (edges <= stop - WINDOW / 2) & np.isfinite(rate)
    locked = window & (np.abs(rate) < RATE_LIMIT)
    best, first = None, None
    for index in range(edges.size + 1):
        if index < edges.size and locked[index]:
            first = index if first is None else first
            continue
        if first is not None:
            if best is None or edges[index - 1] - edges[first] > edges[best[1]] - edges[best[0]]:
                best = (first, index - 1)
            first = None
    if best is None or edges[best[1]] - edges[best[0]] < MIN_LOCKED:
        raise NoLock("no lock during the sweep")
    last = best[1]
    if last + 1 >= edges.size or not window[last + 1]:
        raise PastSpan("the locking range reaches the end of the chirp")
    before, after = abs(rate[last]), abs(rate[last + 1])
    share = (RATE_LIMIT - before) / (after - before) if after > before else 0.0
    return float(edges[last] + share * (edges[last + 1] - edges[last]))


def read_exit(edges, chirp):
    """Input frequency where the divider leaves lock during an edge chirp's sweep. The locked stretch may start
    in the hold, where the divider settles at the centre, but must end in the sweep."""
    edges = _edge_array(edges)
    if len(chirp.times) != 4:
        raise DividerError("the chirp is not one hold, one sweep and a hold")
    rate = phase_rate(edges, divider_phase(edges, chirp))
    leaves = exit_time(edges, rate, chirp.times[0], chirp.times[2])
    if leaves < chirp.times[1]:
        raise DividerError("the divider leaves lock before the sweep")
    return float(chirp.frequency(leaves))


# ADLER'S EQUATION
def adler_edges(chirp, centre_hz, half_hz, step=1e-12):
    """Rising output edges of a divider that obeys Adler's equation, input-referred centre and half range.

    With psi the phase of half the input less the output's, in output cycles:
    dpsi/dt = (f_in - centre) / 2 - half / 2 sin(4 pi psi).
    """
    if not centre_hz > 0 or not half_hz > 0:
        raise DividerError("Adler's centre and half range must be positive")
    time = np.arange(0.0, chirp.stop, step)
    detuning = (chirp.frequency(time) - centre_hz) / 2
    middle = (chirp.frequency(time + step / 2) - centre_hz) / 2
    pull = half_hz / 2
    psi = np.empty(time.size)
    value = 0.0
    for index in range(time.size):
        psi[index] = value
        k1 = detuning[index] - pull * math.sin(4 * math.pi * value)
        k2 = middle[index] - pull * math.sin(4 * math.pi * (value + step / 2 * k1))
        k3 = middle[index] - pull * math.sin(4 * math.pi * (value + step / 2 * k2))
        end = detuning[index + 1] if index + 1 < time.size else detuning[index]
        k4 = end - pull * math.sin(4 * math.pi * (value + step * k3))
        value += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    output = chirp.phase(time) / 2 - psi
    whole = np.floor(output)
    index = np.flatnonzero(np.diff(whole) > 0)
    fraction = (whole[index + 1] - output[index]) / (output[index + 1] - output[index])
    return time[index] + fraction * step


def corrected_edges(low_edges, low_chirp, high_edges, high_chirp, rounds=3):
    """The edges read from the down and up chirps, each moved by the error that the same reading shows on
    Adler's equation at the same sweep rate and the range read. Returns the low and high edges and the errors
    removed, in Hz.

    The model's chirps sweep at the same rate over MODEL_STRETCH times the span, and at least MODEL_SPAN, so that
    its lagging edges stay inside them."""
    low_read, high_read = read_exit(low_edges, low_chirp), read_exit(high_edges, high_chirp)
    if not low_chirp.hz[2] < low_chirp.hz[0] < high_chirp.hz[2]:
        raise DividerError("the low edge's chirp must sweep down and the high edge's up")
    if not low_read < high_read:
        raise DividerError(f"low edge {low_read:.4g} Hz is not below the high edge {high_read:.4g} Hz")
    models = tuple(wider(chirp, max(MODEL_STRETCH, MODEL_SPAN / abs(chirp.hz[2] / chirp.hz[0] - 1)))
                   for chirp in (low_chirp, high_chirp))
    low, high = low_read, high_read
    errors = (0.0, 0.0)
    for _ in range(rounds):
        centre, half = (low + high) / 2, (high - low) / 2
        model_low, model_high = (read_exit(adler_edges(chirp, centre, half), chirp) for chirp in models)
        errors = (model_low - (centre - half), model_high - (centre + half))
        low, high = low_read - errors[0], high_read - errors[1]
        if not low < high:
            raise DividerError("the edges cross after the sweep correction")
    if max(abs(error) for error in errors) > LAG_LIMIT * (high - low) / 2:
        raise DividerError("the sweep's lag exceeds the half range, so the edges are not read")
    return low, high, errors


def corrected_edge(edges, chirp, half_hz, rounds=3):
    """The one edge that a chirp reads, up for a high edge and down for a low one, moved by the error that the
    same reading shows on Adler's equation at the chirp's rate with the half range given. Returns the edge and
    the error removed, in Hz."""
    if not half_hz > 0:
        raise DividerError("a half range must be positive to correct one edge")
    read = read_exit(edges, chirp)
    sign = 1.0 if chirp.hz[2] > chirp.hz[0] else -1.0
    model = wider(chirp, max(MODEL_STRETCH, MODEL_SPAN / abs(chirp.hz[2] / chirp.hz[0] - 1)))
    edge, error = read, 0.0
    for _ in range(rounds):
        centre = edge - sign * half_hz
        error = read_exit(adler_edges(model, centre, half_hz), model) - (centre + sign * half_hz)
        edge = read - error
    if abs(error) > LAG_LIMIT * half_hz:
        raise DividerError("the sweep's lag exceeds the half range, so the edge is not read")
    return edge, error


def holds_vco(edges, chirp, vco_hz, half_hz):
    """Whether the locking range holds vco_hz on the side that the chirp reads, from a chirp that starts inside
    the range and sweeps across vco_hz. A range that reaches past the sweep holds it, provided that an edge at
    vco_hz would have been read inside the sweep; a divider that does not lock at the chirp's start, nearer its
    centre than vco_hz, does not hold it."""
    sign = 1.0 if chirp.hz[2] > chirp.hz[0] else -1.0
    if not sign * (chirp.hz[2] - vco_hz) > 0 > sign * (chirp.hz[0] - vco_hz):
        raise DividerError("the chirp does not sweep across the VCO's frequency")
    try:
        edge, _ = corrected_edge(edges, chirp, half_hz)
    except NoLock:
        return False
    except PastSpan:
        try:
            read_exit(adler_edges(chirp, vco_hz - sign * half_hz, half_hz), chirp)
        except PastSpan:
            raise DividerError("the sweep ends too near the VCO's frequency to judge a range past it") from None
        return True
    return bool(sign * (edge - vco_hz) > 0)


# RATIO
def lock_ratio(low_hz, high_hz, vco_hz):
    """Half the locking range over the tracking error from its centre: (high - low) / (2 |vco - centre|)."""
    values = (low_hz, high_hz, vco_hz)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise DividerError(f"edges and VCO frequency must be positive numbers: {values}")
    if not low_hz < high_hz:
        raise DividerError(f"low edge {low_hz:g} Hz is not below the high edge {high_hz:g} Hz")
    error = abs(vco_hz - (low_hz + high_hz) / 2)
    return math.inf if error == 0 else (high_hz - low_hz) / (2 * error)


def worst_case(cases):
    """The case with the lowest ratio; cases are (ratio, label) pairs, the earlier of equal ratios kept."""
    cases = list(cases)
    if not cases:
        raise DividerError("no cases")
    for ratio, _ in cases:
        if not (isinstance(ratio, (int, float)) and ratio >= 0) or math.isnan(ratio):
            raise DividerError(f"ratio {ratio!r} is not a number at least 0")
    return min(cases, key=lambda case: case[0])


# TRIM
def trim_code(locks):
    """The code the logic keeps from the eight codes' lock results; raises RatioFail as the logic would."""
    locks = [bool(value) for value in locks]
    if len(locks) != TRIM_CODES:
        raise DividerError(f"{len(locks)} trim results, need {TRIM_CODES}")
    length = max((len(run) for run in "".join("1" if lock else "0" for lock in locks).split("0")), default=0)
    if length == 0:
        raise RatioFail("no trim code locks")
    if length < MIN_TRIM_RUN:
        raise RatioFail(f"the longest run of locking codes is {length}, under {MIN_TRIM_RUN}")
    return longest_run_middle(locks)


def longest_run(locks):
    """The first code and length of the longest run of locking codes, the earlier of two equal runs; length 0
    when no code locks."""
    best_start, best_length, start, length = 0, 0, 0, 0
    for code, locked in enumerate(bool(value) for value in locks):
        if locked:
            start = code if length == 0 else start
            length += 1
            if length > best_length:
                best_start, best_length = start, length
        else:
            length = 0
    return best_start, best_length


def longest_run_middle(locks):
    """The middle code of the longest run of locking codes, the lower of two, whatever its length; None when
    no code locks."""
    start, length = longest_run(locks)
    return start + (length - 1) // 2 if length else None


def trim_locks(edges, input_hz, start, hold, settle):
    """Whether the divider runs coherently at half the input in each code's hold, codes held one after another
    from start. Each hold is judged after settle, by how far the phase moves over the rest of it."""
    edges = _edge_array(edges)
    if not input_hz > 0 or not 0 < settle < hold:
        raise DividerError("bad trim schedule")
    return [_coherent(edges, input_hz, start + code * hold + settle, start + (code + 1) * hold)
            for code in range(TRIM_CODES)]


def window_locks(edges, input_hz, first, last):
    """Whether the divider runs coherently at half the input from first to last, judged as each trim code is."""
    edges = _edge_array(edges)
    if not input_hz > 0 or not first < last:
        raise DividerError("bad coherence window")
    return _coherent(edges, input_hz, first, last)


def lock_time(edges, input_hz, start, stop, window):
    """Time from start until the divider stays coherent: the earliest start, at start or at an edge, of a
    window that is coherent, as are all later ones up to the window that ends at stop. This is the settling
    that a hold needs before its judged window. None when the window that ends at stop is not coherent."""
    edges = _edge_array(edges)
    if not input_hz > 0 or not 0 < window <= stop - start:
        raise DividerError("bad locking-time span")
    if not _coherent(edges, input_hz, stop - window, stop):
        return None
    begins = np.concatenate([[start], edges[(edges > start) & (edges < stop - window)]])
    settled = stop - window
    for begin in begins[::-1]:
        if not _coherent(edges, input_hz, begin, begin + window):
            break
        settled = begin
    return float(settled - start)


def _coherent(edges, input_hz, first, last):
    phase = edges * input_hz / 2 - np.arange(edges.size)
    inside = np.flatnonzero((edges >= first) & (edges <= last))
    # The edges inside must span the window but for an output cycle at each end. A 1 ns window holds only
    # two edges of a 3 GHz output, which is enough.
    if inside.size < 2 or edges[inside[-1]] - edges[inside[0]] < last - first - 4 / input_hz:
        return False
    moved = (phase[inside[-1]] - phase[inside[0]]) * (last - first) / (edges[inside[-1]] - edges[inside[0]])
    return bool(abs(moved) < COHERENCE_LIMIT)


def rerun_codes(locks, done=()):
    """Codes that did not lock and sit inside or next to a run of locking codes, less those in done."""
    locks = [bool(value) for value in locks]
    if len(locks) != TRIM_CODES:
        raise DividerError(f"{len(locks)} trim results, need {TRIM_CODES}")
    return [code for code in range(TRIM_CODES) if not locks[code] and code not in done
            and any(0 <= near < TRIM_CODES and locks[near] for near in (code - 1, code + 1))]


def code_frequencies(edges, start, hold, settle):
    """The divider's mean frequency over the judged part of each code's hold; nan where it ran under one
    cycle there."""
    edges = _edge_array(edges)
    values = []
    for code in range(TRIM_CODES):
        inside = edges[(edges >= start + code * hold + settle) & (edges <= start + (code + 1) * hold)]
        values.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= 2 else math.nan)
    return values


def trim_pwl(name, bit, start, hold, vdd, edge=20e-12):
    """A trim bit's source stepping through codes 0 to 7, each held for hold from start."""
    levels = [vdd if code >> bit & 1 else 0.0 for code in range(TRIM_CODES)]
    points = [(0.0, levels[0])]
    for code in range(1, TRIM_CODES):
        if levels[code] != levels[code - 1]:
            at = start + code * hold
            points += [(at - edge, levels[code - 1]), (at, levels[code])]
    text = " ".join(f"{time:.5e} {value:g}" for time, value in points)
    return f"V{name} {name} 0 pwl({text})"


# MISMATCH
DEVICE_LINE = re.compile(r"^(N\S*\s.*?)(\s*\$.*)?$", re.IGNORECASE)


def mismatch_text(text, seed, sigma, selections):
    """The netlist with delvtrand from one seeded normal draw on the selected devices, in file order.

    selections maps a subcircuit name to the prefix of the device names drawn ("N" for every device)."""
    lines = text.splitlines()
    inside = None
    found = set()
    devices = []
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1] if words[1] in selections else None
            found.add(inside)
        elif words[:1] == [".ends"]:
            inside = None
        elif inside and DEVICE_LINE.match(line) and words[0].lower().startswith(selections[inside].lower()):
            if "delvtrand" in line.lower():
                raise DividerError(f"line {number + 1} already sets delvtrand")
            devices.append(number)
    missing = set(selections) - found
    if missing:
        raise DividerError(f"no subcircuit {sorted(missing)} in the netlist")
    if not devices:
        raise DividerError("no devices selected for mismatch")
    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for number, offset in zip(devices, offsets):
        match = DEVICE_LINE.match(lines[number])
        lines[number] = f"{match.group(1)} delvtrand={offset:.6f}{match.group(2) or ''}"
    return "\n".join(lines) + "\n", len(devices)


# DIVIDER SUPPLY
SUPPLY_PORTS = ("vdiv", "vdd", "vss")


def supply_standin(text, subcircuit="vreg", name="vdiv_supply"):
    """The devices and capacitors of the regulator that drive vdiv, as a subcircuit of their common gate, vdiv,
    vdd and vss, and that gate's node name inside the regulator. A pass device may be a stack of devices from
    vdd to vdiv. Lines are copied as they stand, with any delvtrand on them."""
    lines = decks.joined_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", subcircuit]), None)
    if start is None:
        raise DividerError(f"no subcircuit {subcircuit} in the netlist")
    end = next((index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise DividerError(f"subcircuit {subcircuit} has no .ends")
    ports = lines[start].split()[2:]
    if any(port not in ports for port in SUPPLY_PORTS):
        raise DividerError(f"subcircuit {subcircuit} lacks a port of {SUPPLY_PORTS}")
    vdiv, vdd, vss = SUPPLY_PORTS
    elements = []
    for line in lines[start + 1:end]:
        words = line.split("$")[0].split()
        if words and not words[0].startswith("*"):
            elements.append((words, line))
    order = {words[0]: index for index, (words, _) in enumerate(elements)}

    # Pass devices, from vdiv up through any stack to vdd
    devices, gates, inner, frontier = [], set(), set(), [vdiv]
    chained = set()
    while frontier:
        node = frontier.pop()
        for words, line in elements:
            if words[0][0].upper() != "N" or len(words) < 6 or words[1] != node or words[0] in chained:
                continue
            source = words[3]
            if source in ports and source != vdd or words[4] != vdd:
                raise DividerError(f"{words[0]} drives vdiv from {source}, not from vdd")
            chained.add(words[0])
            gates.add(words[2])
            devices.append((order[words[0]], line))
            if source != vdd and source not in inner:
                inner.add(source)
                frontier.append(source)

    capacitors = []
    for words, line in elements:
        kind = words[0][0].upper()
        if words[0] in chained:
            continue
        if kind == "N" and vdiv in words[2:5]:
            raise DividerError(f"{words[0]} touches vdiv other than by its drain")
        elif kind == "N" and inner & set(words[1:5]):
            raise DividerError(f"{words[0]} touches a node inside the pass devices' stack")
        elif kind == "C" and len(words) >= 4 and set(words[1:3]) == {vdiv, vss}:
            capacitors.append(line)
        elif kind in "RCLVIBEGFH" and {vdiv, *inner} & set(words[1:3]):
            raise DividerError(f"{words[0]} on vdiv is neither a pass device nor a capacitor to vss")
    if not devices:
        raise DividerError(f"no device of {subcircuit} drives vdiv")
    if len(gates) != 1:
        raise DividerError(f"the devices on vdiv have gates {sorted(gates)}, not one")
    gate = gates.pop()
    if gate in ports:
        raise DividerError(f"the vdiv devices' gate {gate} is a port of {subcircuit}")
    devices = [line for _, line in sorted(devices)]
    body = [f".subckt {name} {gate} {vdiv} {vdd} {vss}"] + devices + capacitors + [f".ends {name}"]
    return "\n".join(body) + "\n", gate, len(devices)


# SIDEBAND TRANSFER
def sideband_gains(edges, input_hz, tones, settle):
    """Gain from each tone of phase modulation on the input to the divider's output phase, against half the
    tone's amplitude. tones are (frequency in Hz, amplitude in input cycles); the input phase is
    input_hz t + sum of a sin(2 pi f t). Returns the gain and phase shift in degrees of each tone."""
    edges = _edge_array(edges)
    used = edges >= settle
    if np.count_nonzero(used) < 4 * len(tones) + 4:
        raise DividerError("too few edges after settling for the tones")
    time = edges[used]
    residual = np.arange(edges.size)[used] - input_hz / 2 * time
    columns = [np.ones_like(time), time - time[0]]
    for frequency, _ in tones:
        columns += [np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time)]
    fit, *_ = np.linalg.lstsq(np.array(columns).T, residual, rcond=None)
    results = []
    for index, (frequency, amplitude) in enumerate(tones):
        sine, cosine = fit[2 + 2 * index], fit[3 + 2 * index]
        results.append((float(math.hypot(sine, cosine) / (amplitude / 2)),
                        float(math.degrees(math.atan2(cosine, sine)))))
    return results


def adler_pole(frequencies, gains):
    """Pole of a first-order low pass 1 / (1 + j f / pole) fitted to measured gains by least squares on
    1 / gain^2 - 1 = (f / pole)^2."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size < 2 or frequencies.shape != gains.shape or np.any(~(gains > 0)) or np.any(
            ~(frequencies > 0)):
        raise DividerError("need two or more positive tones and gains")
    if np.any(gains > 1.1):
        raise DividerError(f"a gain of {gains.max():.2f} is not a low pass: the divider slips under the tones")
    x, y = frequencies ** 2, 1 / gains ** 2 - 1
    inverse = float(np.sum(x * y) / np.sum(x * x))
    if not inverse > 0:
        raise DividerError("the gains do not fall with frequency")
    return 1 / math.sqrt(inverse)


# MODEL BENCH CHIRP
# One sweep up about the 8 GHz point, for the model's locking range
CHIRP_SPAN = 0.3
CHIRP_SETTLE = 5e-9
CHIRP_SWEEP = 30e-9
CHIRP_STEP = 1.5e-12
SLIP_RATE = 1 / (2 * math.pi) * 1e9  # output cycles a second: 1 rad/ns, as in the divider's block deck
CHIRP_TRIM = 4


def chirp_phase(time, centre_hz):
    """Input phase in cycles: flat at the low end while the divider starts, then one linear sweep up."""
    low, high = centre_hz * (1 - CHIRP_SPAN), centre_hz * (1 + CHIRP_SPAN)
    up = np.clip(np.asarray(time, dtype=float) - CHIRP_SETTLE, 0, CHIRP_SWEEP)
    return low * np.asarray(time, dtype=float) + (high - low) * up ** 2 / (2 * CHIRP_SWEEP)


def chirp_frequency(time, centre_hz):
    low, high = centre_hz * (1 - CHIRP_SPAN), centre_hz * (1 + CHIRP_SPAN)
    return low + (high - low) * np.clip(np.asarray(time, dtype=float) - CHIRP_SETTLE, 0, CHIRP_SWEEP) / CHIRP_SWEEP


def divider_deck(title, band, control, inject, phase, trim=CHIRP_TRIM):
    """The divider on the regulator's vdiv at a band and control voltage, injected through 1 kohm by a source of
    the given phase in cycles. The ring's pass devices feed a resistor of the ring's own level and current,
    since the regulator's gate follows its replica and not vring."""
    trim_bits = " ".join("trim_high" if trim >> bit & 1 else "0" for bit in (2, 1, 0))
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


def free_frequency(edges, after=CHIRP_SETTLE):
    """Twice the divider's mean frequency from its rising edges after a start, in input frequency."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise DividerError("the divider's edges are not a rising sequence of times")
    edges = edges[edges > after]
    if edges.size < 4:
        raise DividerError("the divider does not run with injection off")
    return 2 * (edges.size - 1) / (edges[-1] - edges[0])


def free_run(folder, vdd, band, control, target_hz, trim=CHIRP_TRIM):
    """Twice the divider's free-running frequency with injection off."""
    free = divider_deck("Divider, injection off", band, control, False, f"{target_hz:.6e}*time", trim)
    return free_frequency(divider_edges(folder, "divider_free", free, CHIRP_SETTLE + 2e-9, vdd))


def trim_step(low_hz, middle_hz, high_hz, codes=TRIM_CODES):
    """The trim's mean step about its middle code, as a share of the middle code's frequency, from the
    free-running frequencies at the lowest, middle and highest codes."""
    if not 0 < low_hz < middle_hz < high_hz:
        raise DividerError("the trim's free-running frequencies do not rise with the code")
    return (high_hz - low_hz) / ((codes - 1) * middle_hz)


def divider_trim_run(folder, vdd, band, control, target_hz):
    """divider_run, with the trim's mean step from free runs at the lowest and highest codes."""
    chirp = divider_run(folder, vdd, band, control, target_hz)
    low, high = (free_run(folder, vdd, band, control, target_hz, code) for code in (0, TRIM_CODES - 1))
    return dict(chirp, trim_step=trim_step(low, chirp["free_hz"], high))


def divider_run(folder, vdd, band, control, target_hz):
    """The divider at the band for 8 GHz on the measured vdiv, injected by a slow chirp.

    The chirp is centred on twice the divider's own frequency with injection off, so that it holds both locking
    edges wherever the divider sits against the target; how far that is from the target is the divider bench's
    figure, not this one's.
    """
    centre_hz = free_run(folder, vdd, band, control, target_hz)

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
        raise DividerError("too few divider edges")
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
        raise DividerError("the divider did not lock during the chirp")
    if best[0] < 2 or not inside[best[0] - 1] or best[1] + 2 >= edges.size or not inside[best[1] + 1]:
        raise DividerError("the locking range reaches an end of the chirp")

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

