from pathlib import Path

import pytest

from sim import divider, merge
from sim.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def merged_lines(text=None):
    text = (CASES / "merge_devices.sp").read_text() if text is None else text
    merged, before, after = merge.merged_devices(text)
    return {line.split()[0]: line for line in merged.splitlines() if line[:1] in "NC"}, before, after


def test_merge_sums_the_fins_of_parallel_devices():
    lines, _, _ = merged_lines()
    assert lines["Nmain_1"] == "Nmain_1 y x vdiv vdiv pmos_lvt l=40n nfin=4 $ first of the mains"
    assert "Nmain_2" not in lines
    assert lines["Ntail_1"].split()[5:] == ["nmos_lvt", "l=20n", "nfin=4"] and "Ntail_2" not in lines


def test_merge_keeps_another_length_and_swapped_nodes_apart():
    lines, _, _ = merged_lines()
    assert lines["Nlong"] == "Nlong y x vdiv vdiv pmos_lvt l=80n nfin=2"
    assert lines["Nswapped"] == "Nswapped x y vdiv vdiv pmos_lvt l=40n nfin=2"


def test_merge_joins_alike_stacks_only():
    lines, before, after = merged_lines()
    assert lines["Npass_div0_top"] == "Npass_div0_top pass_leg0 gate vdd vdd pmos_lvt l=40n nfin=2"
    assert lines["Npass_div0_bottom"] == "Npass_div0_bottom vdiv gate pass_leg0 vdd pmos_lvt l=40n nfin=2"
    assert "Npass_div1_top" not in lines and "Npass_div1_bottom" not in lines
    # A capacitor on its inner node, or a top device of other fins, keeps a leg apart
    assert lines["Npass_div2_top"].split()[1] == "pass_leg2" and lines["Npass_div2_top"].endswith("nfin=1")
    assert lines["Npass_div3_top"].split()[1] == "pass_leg3" and lines["Npass_div3_top"].endswith("nfin=2")
    assert (before, after) == (15, 11)


def test_merge_leaves_devices_outside_subcircuits():
    lines, _, _ = merged_lines()
    assert "Nloose" in lines and "Nloose_2" in lines


def test_merge_refuses_what_it_cannot_read():
    text = (CASES / "merge_devices.sp").read_text()
    for old, new in [("l=80n nfin=2", "l=80n nfin={fins}"), ("l=80n nfin=2", "l=80n nfin=2 m=2"),
                     ("l=80n nfin=2", "l=80n nfin=2 delvtrand=0.01"), (".ends vreg", "")]:
        assert old in text
        with pytest.raises(SimulationError):
            merge.merged_devices(text.replace(old, new, 1))


def test_merged_stack_gives_a_standin_of_one_leg():
    text = (CASES / "merge_devices.sp").read_text().replace("Cleg pass_leg2 vss 1f\n", "").replace(
        "pass_leg3 gate vdd vdd pmos_lvt l=40n nfin=2", "pass_leg3 gate vdd vdd pmos_lvt l=40n nfin=1")
    standin, gate, count = divider.supply_standin(merge.merged_devices(text)[0])
    assert (gate, count) == ("gate", 2)
    assert standin.count("nfin=4") == 2
