import math
from pathlib import Path

import numpy as np

from sim import loop_analysis

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 1e8)


class NoiseError(ValueError):
    pass


def _spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError(f"frequency and density must be 1-D of one length, not {frequency.shape} and {psd.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError("a frequency or density is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(psd <= 0):
        raise NoiseError("densities must be positive")
    return frequency, psd


def read_spectrum(path):
    """Frequency and density (squared) from an ngspice wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: header is not 'frequency onoise_spectrum'")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: non-numeric value") from None
    if values.ndim != 2 or values.shape[1:] != (2,):
        raise NoiseError(f"{path}: rows of other than two columns")
    frequency, density = _spectrum(values[:, 0], values[:, 1] ** 2)
    return frequency, density


# INTEGRATION
def integrate(frequency, psd, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a one-sided density from low to high, exact for a power law between grid points."""
    frequency, psd = _spectrum(frequency, psd)
    if low <= 0 or high <= low:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the grid {frequency[0]:g} to {frequency[-1]:g}")

    # Clip the grid to the band, interpolating the density as a power law
    slope = np.diff(np.log(psd)) / np.diff(np.log(frequency))
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    index = np.clip(np.searchsorted(frequency, points, side="right") - 1, 0, frequency.size - 2)
    values = psd[index] * (points / frequency[index]) ** slope[index]

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def jitter_seconds(frequency, phase_psd, carrier_hz, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Rms jitter from the one-sided phase-noise density S_phi in rad^2/Hz (twice L(f))."""
    if not carrier_hz > 0:
        raise NoiseError(f"carrier {carrier_hz!r} Hz is not positive")
    return math.sqrt(integrate(frequency, phase_psd, low, high)) / (2 * math.pi * carrier_hz)


def phase_psd_from_dbc(dbc):
    """S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10)


# IMPULSE SENSITIVITY
def kick_response(edges, kicks, settle_cycles=2):
    """Edge shift per kick, and the kick's phase in the cycle (0 to 1 from a rising edge).

    edges are the rising crossings of one ring node; kicks the kick times, at least settle_cycles + 2
    cycles apart. Edges within settle_cycles after a kick are left out while the amplitude recovers. The
    edges are fitted by one period and a constant offset between kicks, and each kick's shift is the step
    in offset, positive for a delay.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be an increasing sequence of at least 4 times")
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be an increasing sequence of times")
    period = float(np.median(np.diff(edges)))
    if kicks[0] < edges[0] + period or kicks[-1] > edges[-1] - (settle_cycles + 1) * period:
        raise NoiseError("every kick needs edges before it and after its settling")
    if np.any(np.diff(kicks) < (settle_cycles + 2) * period):
        raise NoiseError(f"kicks closer than {settle_cycles + 2} periods")

    # Edge counts, then the least-squares fit
    cycle = np.rint((edges - edges[0]) / period)
    segment = np.searchsorted(kicks, edges)
    since = np.full(edges.size, np.inf)
    after = segment > 0
    since[after] = (edges[after] - kicks[segment[after] - 1]) / period
    used = since > settle_cycles
    columns = [np.ones(edges.size), cycle]
    columns += [(segment >= k + 1).astype(float) for k in range(kicks.size)]
    matrix = np.array(columns).T[used]
    solution, *_ = np.linalg.lstsq(matrix, edges[used], rcond=None)
    start, period = solution[0], solution[1]
    offsets = np.concatenate(([0.0], np.cumsum(solution[2:])))
    shifts = solution[2:]

    # Phase of each kick against the fitted edges before it
    phases = ((kicks - start - offsets[:-1]) / period) % 1.0
    return phases, shifts, period


# A fit of six harmonics needs a sample in every twelfth of the cycle
FIT_GAP = 1 / 12


def phase_gap(phases):
    """The widest gap between phases around the cycle, phases 0 to 1."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if ordered.size < 1:
        raise NoiseError("no phases")
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def fourier_fit(phases, values, harmonics=6):
    """Coefficients of a periodic fit c0 + sum a_n cos + b_n sin over phase 0 to 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples for {harmonics} harmonics")
    if phase_gap(phases) > 1 / (2 * harmonics):
        raise NoiseError(f"the phases leave a gap of {phase_gap(phases):.3f} cycle, too wide for {harmonics} "
                         f"harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(2 * np.pi * n * phases)
        value += coefficients[2 * n] * np.sin(2 * np.pi * n * phases)
    return value


def oscillator_noise(frequency, carrier_hz, sensitivity, white, flicker, nodes=1):
    """Open-loop S_phi of an oscillator from cyclostationary current noise on its nodes.

    sensitivity is the edge shift per charge (s/C) at the bias points of one node, white the sum over that
    node's devices of the white density (A^2/Hz) at each point, and flicker a list of arrays, one a device,
    of the flicker coefficient K (A^2, density K/f). Identical nodes add their powers.
    """
    frequency = np.asarray(frequency, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white_term = np.mean(sensitivity ** 2 * np.asarray(white, dtype=float))
    flicker_term = sum(np.mean(sensitivity * np.sqrt(np.asarray(k, dtype=float))) ** 2 for k in flicker)
    timing = nodes * (white_term + flicker_term / frequency)
    return carrier_hz ** 2 * timing / frequency ** 2


def sampled_edge_psd(sigma_s, rate_hz):
    """One-sided timing density (s^2/Hz) of independent edge errors of rms sigma at rate_hz."""
    return 2 * sigma_s ** 2 / rate_hz


# LOOP SHAPING
def output_phase_noise(loop, frequency, terms):
    """Each source's S_phi at the output through the loop.

    terms holds, by name, a pair (kind, density): 'input' is S_phi at the detector's input (rad^2/Hz at the
    reference), 'pump' a current (A^2/Hz), 'resistor' a voltage in series with R (V^2/Hz), 'vco' the open-loop
    S_phi of the VCO at the carrier.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    forward = loop_analysis.forward(loop, frequency)
    feedback = loop_analysis.feedback(loop, frequency)
    closed = 1 / (1 + forward * feedback)
    vco = 2 * np.pi * loop.kvco_hz_per_v / s
    shaped = {}
    for name, (kind, density) in terms.items():
        density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
        if kind == "input":
            gain = forward * closed
        elif kind == "pump":
            gain = loop_analysis.filter_impedance(loop, frequency) * vco * closed
        elif kind == "resistor":
            resistor = loop.c1_f / (loop.c1_f + loop.c2_f + s * loop.r_ohm * loop.c1_f * loop.c2_f)
            gain = resistor * vco * closed
        elif kind == "vco":
            gain = closed
        else:
            raise NoiseError(f"{name}: unknown kind {kind!r}")
        shaped[name] = np.abs(gain) ** 2 * density
    return shaped
