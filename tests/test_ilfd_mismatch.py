from pathlib import Path

import numpy as np
import pytest

from benches.ilfd_mismatch import (mismatch_netlist, offset_figures, pass_levels, pass_sigma, shifted_netlist,
                                   trim_reach)

CASES = Path(__file__).parent / "cases"
SIGMA = 0.020


# NETLIST

def delvtrand(line):
    words = [word for word in line.split() if word.startswith("delvtrand=")]
    return float(words[0].split("=")[1]) if words else None


def test_mismatch_netlist_draws_each_device_once():
    text = (CASES / "ilfd_devices.sp").read_text()
    netlist, offsets = mismatch_netlist(text, 3, SIGMA)
    lines = {line.split()[0]: line for line in netlist.splitlines() if line and not line.startswith("*")}

    expected = np.random.default_rng(3).normal(0.0, SIGMA, 3)
    assert offsets == pytest.approx(expected)
    assert [delvtrand(lines[name]) for name in ("Nfirst", "Nsecond", "Nthird")] == pytest.approx(expected, abs=1e-6)
    assert delvtrand(lines["Noutside"]) is None
    assert delvtrand(lines["Rhold"]) is None
    assert lines["Nsecond"].endswith("$ sized for the test")


def test_mismatch_netlist_seeds():
    text = (CASES / "ilfd_devices.sp").read_text()

    assert mismatch_netlist(text, 5, SIGMA)[0] == mismatch_netlist(text, 5, SIGMA)[0]
    assert mismatch_netlist(text, 5, SIGMA)[0] != mismatch_netlist(text, 6, SIGMA)[0]


def test_mismatch_netlist_sigma():
    lines = [".subckt ilfd a vss"] + [f"Ndevice{k} a a vss vss nmos_lvt l=20n nfin=1" for k in range(4000)]
    _, offsets = mismatch_netlist("\n".join(lines + [".ends ilfd"]), 1, SIGMA)

    assert np.std(offsets) == pytest.approx(SIGMA, rel=0.05)
    assert abs(np.mean(offsets)) < 0.1 * SIGMA


@pytest.mark.parametrize("text", [
    "",
    ".subckt other a vss\nNfirst a a vss vss nmos_lvt l=20n nfin=1\n.ends other\n",
    ".subckt ilfd a vss\nNfirst a a vss vss nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends ilfd\n",
], ids=["empty", "no_subcircuit", "already_drawn"])
def test_mismatch_netlist_rejects(text):
    with pytest.raises(ValueError):
        mismatch_netlist(text, 1, SIGMA)



def test_shifted_netlist_moves_the_pass_devices_alone():
    netlist, count = shifted_netlist((CASES / "vreg_pass.sp").read_text(), 0.01)
    lines = {line.split()[0]: line for line in netlist.splitlines() if line and not line.startswith("*")}

    assert count == 2
    assert delvtrand(lines["Npass_div0"]) == pytest.approx(0.01)
    assert delvtrand(lines["Npass_div1"]) == pytest.approx(0.01)
    assert delvtrand(lines["Npass_vco0"]) is None
    assert delvtrand(lines["Nreplica"]) is None
    assert lines["Npass_div0"].endswith("$ sized for the test")


@pytest.mark.parametrize("text", [
    "",
    ".subckt vreg a vss\nNpass_vco0 a a vss vss pmos_lvt l=40n nfin=1\n.ends vreg\n",
    ".subckt vreg a vss\nNpass_div0 a a vss vss pmos_lvt l=40n nfin=1 delvtrand=0.01\n.ends vreg\n",
], ids=["empty", "no_pass_device", "already_shifted"])
def test_shifted_netlist_rejects(text):
    with pytest.raises(ValueError):
        shifted_netlist(text, 0.01)

STACK = """.subckt vreg gate vdiv vdd
Npass_div0_1 vdiv gate leg0 vdd pmos_lvt l=40n nfin=1
Npass_div0_0 leg0 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_div1_1 vdiv gate leg1 vdd pmos_lvt l=40n nfin=1
Npass_div1_0 leg1 gate vdd vdd pmos_lvt l=40n nfin=1
Npass_vco0 vring gate vdd vdd pmos_lvt l=40n nfin=8
.ends vreg
"""


def test_pass_levels_follow_the_stack_from_vdiv():
    assert pass_levels(STACK) == [["Npass_div0_1", "Npass_div1_1"], ["Npass_div0_0", "Npass_div1_0"]]
    assert pass_levels((CASES / "vreg_pass.sp").read_text()) == [["Npass_div0", "Npass_div1"]]


def test_shifted_netlist_moves_one_level():
    netlist, count = shifted_netlist(STACK, 0.01, names={"Npass_div0_0", "Npass_div1_0"})
    lines = {line.split()[0]: line for line in netlist.splitlines() if line.startswith("N")}
    assert count == 2
    assert delvtrand(lines["Npass_div0_0"]) == pytest.approx(0.01) and delvtrand(lines["Npass_div0_1"]) is None


@pytest.mark.parametrize("text", [
    STACK.replace("Npass_div0_0 leg0", "Npass_div0_0 elsewhere"),
    ".subckt vreg a vss\nNpass_vco0 a a vss vss pmos_lvt l=40n nfin=1\n.ends vreg\n",
], ids=["stray_device", "no_pass_device"])
def test_pass_levels_rejects(text):
    with pytest.raises(ValueError):
        pass_levels(text)


def test_pass_sigma_weighs_each_level_by_its_count():
    # One level: 0.5 %/mV over 16 devices at 20 mV gives 0.5 * 20 / 4
    assert pass_sigma([0.5], [16], 20.0) == pytest.approx(2.5)
    # Two levels of unequal gain, in both orders
    assert pass_sigma([0.2, 0.4], [16, 16], 20.0) == pytest.approx(20.0 * (0.2 ** 2 / 16 + 0.4 ** 2 / 16) ** 0.5)
    assert pass_sigma([0.4, 0.2], [16, 16], 20.0) == pytest.approx(pass_sigma([0.2, 0.4], [16, 16], 20.0))
    assert pass_sigma([0.25, 0.25], [16, 16], 20.0) == pytest.approx(2.5 / 2 ** 0.5)


@pytest.mark.parametrize("gains, counts", [([0.5], []), ([], []), ([0.5], [0])])
def test_pass_sigma_rejects(gains, counts):
    with pytest.raises(ValueError):
        pass_sigma(gains, counts, 20.0)


# FIGURES

def test_offset_figures_known_answer():
    figures = offset_figures(4.0e9, [4.04e9, 3.96e9])

    assert figures["mean_offset_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sigma_pct"] == pytest.approx(np.sqrt(2.0))
    assert figures["rms_offset_pct"] == pytest.approx(1.0)
    assert figures["three_sigma_pct"] == pytest.approx(3.0 * np.sqrt(2.0))


@pytest.mark.parametrize("seeds, worst", [
    ([4.04e9, 3.92e9], -2.0),
    ([3.92e9, 4.04e9], -2.0),
    ([4.08e9, 3.96e9], 2.0),
    ([3.96e9, 4.08e9], 2.0),
])
def test_offset_figures_worst_keeps_sign(seeds, worst):
    assert offset_figures(4.0e9, seeds)["worst_offset_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("nominal, seeds", [
    (4.0e9, [4.0e9]),
    (4.0e9, []),
    (0.0, [4.0e9, 4.1e9]),
    (4.0e9, [4.0e9, -4.1e9]),
    (4.0e9, [4.0e9, float("nan")]),
    (float("nan"), [4.0e9, 4.1e9]),
], ids=["one_seed", "no_seeds", "zero_nominal", "negative", "nan_seed", "nan_nominal"])
def test_offset_figures_rejects(nominal, seeds):
    with pytest.raises(ValueError):
        offset_figures(nominal, seeds)


def test_trim_reach():
    assert trim_reach(3.6e9, 4.0e9, 4.4e9) == pytest.approx((10.0, 10.0))
    assert trim_reach(3.8e9, 4.0e9, 4.6e9) == pytest.approx((5.0, 15.0))


@pytest.mark.parametrize("low, mid, high", [
    (4.4e9, 4.0e9, 3.6e9),
    (4.1e9, 4.0e9, 4.4e9),
    (3.6e9, 4.0e9, 3.9e9),
    (0.0, 4.0e9, 4.4e9),
], ids=["reversed", "low_above_mid", "high_below_mid", "zero"])
def test_trim_reach_rejects_non_monotonic(low, mid, high):
    with pytest.raises(ValueError):
        trim_reach(low, mid, high)
