import re

import pytest

from sim import decks
from sim.decks import Codes
from sim.spice import ROOT


def test_thermometer_counts_from_the_fastest_band():
    assert decks.thermometer(0) == [0] * 15
    assert decks.thermometer(15) == [1] * 15
    assert decks.thermometer(1) == [0] * 14 + [1]


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        decks.thermometer(16)
    with pytest.raises(ValueError):
        decks.bits(8, 3)


def test_bits_are_most_significant_first():
    assert decks.bits(4, 3) == [1, 0, 0]
    assert decks.bits(1, 3) == [0, 0, 1]


# PORTS AND CONTROLS
def test_ports_follow_the_wiring():
    text = (ROOT / "blocks" / "pll.sp").read_text().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+pll\s+(.*)$", text, re.MULTILINE).group(1)
    assert decks.PLL_PORTS.split() == header.split()


def test_undriven_controls_are_tied_low():
    body = [decks.step("bias_en", 0.7, False, 1e-11), "Vsel sel 0 0.7", "Rref refsrc ref 200"]
    idle = decks.idle_controls(body)
    assert "Vsel sel 0 0" not in idle
    assert not any(line.startswith("Vbias_en") for line in idle)
    assert "Vdiv_rst div_rst 0 0" in idle
    assert len(idle) == len(decks.CONTROLS) - 2


def test_deck_drives_every_control_once():
    body = decks.static_codes(Codes(), 0.7) + ["Vchk_en chk_en 0 0.7"]
    text = decks.deck_text("pll", body, ["tran 1p 1n"])
    for name in decks.CONTROLS:
        assert len(re.findall(rf"^V\S+ {name} 0 ", text, re.MULTILINE)) == 1
    assert re.search(r"^Vchk_en chk_en 0 0.7$", text, re.MULTILINE)


# SUB-DECKS
@pytest.mark.parametrize("name, blocks", [("vco", {"lpf", "bias", "vreg", "vco", "outbuf"}),
                                          ("divider", {"lpf", "bias", "vreg", "vco", "outbuf", "ilfd"})])
def test_subdeck_keeps_its_blocks(name, blocks):
    lines = decks.subdeck_wiring(name).splitlines()
    assert lines[0].split()[1:] == [f"pll_{name}"] + decks.PLL_PORTS.split()
    assert {line.split()[-1] for line in lines if line.startswith("X")} == blocks


def test_subdeck_loads_only_the_nets_it_drives():
    vco = decks.subdeck_wiring("vco")
    divider = decks.subdeck_wiring("divider")
    assert "Ninject_op_p vdd op" in vco and "Ninject_op_p" not in divider
    assert "Ndivm_i vss i" in divider and " i " not in vco
    assert "Npump_bias ibias ibias" in vco and "Npump_bias ibias ibias" in divider


def test_subdeck_is_smaller_than_the_whole_deck():
    whole = sum(len([line for line in (ROOT / "blocks" / f"{leaf}.sp").read_text().splitlines()
                     if line.startswith("N")]) for leaf in decks.LEAVES)
    assert decks.subdeck_devices("vco") < decks.subdeck_devices("divider") < whole / 2


def test_deck_on_a_subdeck_kicks_only_its_rings():
    text = decks.deck_text("pll", decks.static_codes(Codes(), 0.7), ["tran 1p 1n"], subdeck="vco")
    assert re.search(r"^Xpll .* pll_vco$", text, re.MULTILINE)
    assert "xilfd" not in text
    assert "xpll.xilfd.x" in decks.deck_text("pll", [], ["tran 1p 1n"], subdeck="divider")


# BENCH PRIORITY
def test_benches_yield_cores_under_signoff_alone(monkeypatch):
    calls = []
    monkeypatch.setattr(decks.os, "nice", calls.append)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    decks.yield_cores()
    assert calls == []
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    decks.yield_cores()
    assert calls == [decks.SIDE_BY_SIDE_NICENESS] and decks.SIDE_BY_SIDE_NICENESS > 0
