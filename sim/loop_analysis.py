import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """A charge-pump loop: pump current, VCO gain, divide ratio, filter, sampling delay and divider pole."""
    pump_a: float
    kvco_hz_per_v: float
    ratio: float
    r_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float = 0.0
    divider_pole_hz: float = math.inf

    def __post_init__(self):
        # A pump of the wrong sign is a loop that cannot lock, and its analysis shows it by a negative margin
        if not isinstance(self.pump_a, (int, float)) or not math.isfinite(self.pump_a) or self.pump_a == 0:
            raise LoopError(f"pump_a must be a nonzero number, not {self.pump_a!r}")
        values = {"kvco_hz_per_v": self.kvco_hz_per_v, "ratio": self.ratio, "r_ohm": self.r_ohm, "c1_f": self.c1_f}
        for name, value in values.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        for name, value in (("c2_f", self.c2_f), ("delay_s", self.delay_s)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise LoopError(f"{name} must be a number of at least 0, not {value!r}")
        if not isinstance(self.divider_pole_hz, (int, float)) or math.isnan(self.divider_pole_hz) \
                or self.divider_pole_hz <= 0:
            raise LoopError(f"divider_pole_hz must be positive, not {self.divider_pole_hz!r}")


# TRANSFER FUNCTIONS
def filter_impedance(loop, frequency):
    """Pump current to vctrl: R in series with C1, C2 across both."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch = loop.r_ohm + 1 / (s * loop.c1_f)
    return branch / (1 + s * loop.c2_f * branch)


def divider_response(loop, frequency):
    """The divider's Adler pole on the feedback phase."""
    if math.isinf(loop.divider_pole_hz):
        return np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / loop.divider_pole_hz)


def forward(loop, frequency):
    """Reference phase to VCO phase, open loop: detector and pump, filter, VCO and the sampling delay."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    detector = loop.pump_a / (2 * np.pi)
    vco = 2 * np.pi * loop.kvco_hz_per_v / s
    return detector * filter_impedance(loop, frequency) * vco * np.exp(-s * loop.delay_s)


def feedback(loop, frequency):
    return divider_response(loop, frequency) / loop.ratio


def open_loop(loop, frequency):
    return forward(loop, frequency) * feedback(loop, frequency)


# CROSSOVER
SEARCH_HZ = (1e3, 1e11)


def crossover(loop):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def log_gain(log_frequency):
        return math.log(abs(complex(open_loop(loop, 10 ** log_frequency))))

    low, high = (math.log10(value) for value in SEARCH_HZ)
    grid = np.linspace(low, high, 801)
    gains = np.array([log_gain(point) for point in grid])
    above = gains > 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1:
        raise LoopError(f"the loop gain crosses unity {changes.size} times between "
                        f"{SEARCH_HZ[0]:g} and {SEARCH_HZ[1]:g} Hz")
    index = int(changes[0])
    point = brentq(log_gain, grid[index], grid[index + 1], xtol=1e-12)
    unity = 10 ** point

    # Unwrap below the crossover: the delay may carry the phase past -180 degrees. The phase starts as a lag of
    # more than 0 and up to 360 degrees, so a pump of the wrong sign, which turns the two integrators' -180 into
    # 0, starts at -360 and leaves a margin 180 degrees below the right sign's.
    trace = np.unwrap(np.angle(open_loop(loop, np.logspace(low, point, 2001))))
    trace -= 2 * np.pi * (math.floor(trace[0] / (2 * np.pi)) + 1)
    phase = math.degrees(trace[-1])
    return unity, 180.0 + phase


def worst_case(results):
    """Lowest and highest unity-gain frequency and the lowest margin from (name, fc, margin) rows."""
    rows = list(results)
    if not rows:
        raise LoopError("no loop to judge")
    for name, unity, margin in rows:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (unity, margin)):
            raise LoopError(f"{name}: unity-gain frequency {unity!r} or margin {margin!r} is not a number")
    lowest = min(rows, key=lambda row: row[1])
    highest = max(rows, key=lambda row: row[1])
    margin = min(rows, key=lambda row: row[2])
    return {"lowest": lowest, "highest": highest, "margin": margin}


# SAMPLED STEP RESPONSE
def sampled_step_response(loop, period, step_s, edges):
    """Phase error at each of edges reference edges after the reference moves step_s late, starting with the
    edge that moves.

    The detector acts once a reference cycle: at each edge the pump puts Icp times the error into the filter
    as one charge, and the filter, the VCO and the divider's pole run freely until the next edge. The sampling
    is exact here, so the delay of the continuous model is left out. The error is fb's time minus the
    reference's, positive when fb lags.
    """
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise LoopError(f"period must be positive, not {period!r}")
    if not isinstance(edges, int) or edges < 1:
        raise LoopError(f"edges must be a positive count, not {edges!r}")
    if loop.c2_f <= 0:
        raise LoopError("the sampled loop needs C2, which turns each pump charge into a finite vctrl step")

    # States: C1's voltage, vctrl, VCO phase and the phase at fb, both in VCO cycles
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
    pole = 2 * math.pi * loop.divider_pole_hz
    matrix = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0, 0.0],
                       [1 / (r * c2), -1 / (r * c2), 0.0, 0.0],
                       [0.0, loop.kvco_hz_per_v, 0.0, 0.0],
                       [0.0, 0.0, pole, -pole]])
    if math.isinf(loop.divider_pole_hz):
        matrix = matrix[:3, :3]
    transition = expm(matrix * period)
    carrier = loop.ratio / period

    state = np.zeros(matrix.shape[0])
    errors = np.empty(edges)
    for edge in range(edges):
        errors[edge] = -state[-1] / carrier - step_s
        state[1] += loop.pump_a * errors[edge] / c2
        state = transition @ state
    return errors
