import numpy as np
import pytest

from sim.decks import FILTER_NODE, REFERENCE_PERIOD

VDD = 0.7
PERIOD = REFERENCE_PERIOD


def square(time, edges, width):
    """A full-swing square wave with 1 ps ramps, high for width after each edge."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 1e-12, 0, 1) * np.clip((edge + width - time) / 1e-12, 0, 1)
    return VDD * np.clip(value, 0, 1)


def make_loop_table(error, wander_step=0.0, ratio=32, extra_cycle=None, vco_offset=1e-12, jitter=0.0,
                    follow=False):
    """Reference, fb and a VCO at ratio cycles a reference period; fb lags by error plus a ramp. The reference
    edges move by jitter alternately late and early. With follow, the VCO runs ratio cycles from each fb edge to
    the next, as a divider by ratio would have it."""
    cycles = 14
    time = np.arange(0, cycles * PERIOD, 0.5e-12)
    reference = np.arange(1, cycles) * PERIOD + jitter * (-1) ** np.arange(cycles - 1)
    feedback = reference + error + wander_step * np.arange(reference.size)
    vco_edges = list(np.arange(0, cycles * PERIOD, PERIOD / ratio) + vco_offset)
    if follow:
        marks = np.concatenate([[feedback[0] - PERIOD], feedback, [feedback[-1] + PERIOD]])
        phases = np.arange(-ratio, ratio * (marks.size - 2) + 1) / ratio
        vco_edges = np.interp(phases, np.arange(-1, marks.size - 1), marks) - vco_offset
        vco_edges = list(vco_edges[(vco_edges > 0) & (vco_edges < time[-1] - 10e-12)])
    if extra_cycle is not None:
        vco_edges.append(reference[extra_cycle] + PERIOD / (2 * ratio))
        vco_edges.sort()
    vco_edges = np.array(vco_edges)
    return {"time": time, "v(ref)": square(time, reference, PERIOD / 2),
            "v(fb)": square(time, feedback, PERIOD / 2),
            "v(xpll.op)": square(time, vco_edges, PERIOD / (3 * ratio)),
            "v(vctrl)": np.linspace(0.30, 0.31, time.size),
            f"v(xpll.{FILTER_NODE})": np.linspace(0.30, 0.30 + 0.01 * np.sign(error), time.size)}


# WAKE FROM STANDBY
# The reference rises at every whole period and the release follows its edge at PERIOD. fb has a stray edge in
# reset, then errors[k] from the reference's edge k + 1 after the release.
RELEASE = PERIOD + 50e-12
RECOVERY = np.array([-735, -400, -200, -90, -40, -15, -8, -5, 3, 2, 1]) * 1e-12


def wake_table(errors):
    time = np.arange(0, (errors.size + 1.6) * PERIOD, 0.5e-12)
    reference = np.arange(1, errors.size + 2) * PERIOD
    feedback = np.concatenate([[PERIOD - 300e-12], reference[1:] + errors])
    return {"time": time, "v(ref)": square(time, reference, PERIOD / 2),
            "v(fb)": square(time, feedback, PERIOD / 4)}


@pytest.fixture
def loop_table():
    return make_loop_table
