import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import merge
from sim.merge import MERGED_NETLIST, joined_lines
from sim.spice import ROOT, SimulationError, corner_settings, prepare, run_deck

LEAVES = ["pfd", "cp", "lpf", "bias", "vreg", "vco", "ilfd", "chkdiv", "divm", "outbuf"]
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
SPINE_LOAD = "60f"
FILTER_NODE = "xlpf.zero"

# The pump's preset levels as fractions of vdd, for codes 1 to 3
PRESET_FRACTION = {1: 0.2 / 0.7, 2: 0.5, 3: 0.5 / 0.7}

# PLL PORTS
# A control added here is tied low in every deck whose body does not drive it.
CODE_PORTS = tuple(f"therm{k}" for k in range(14, -1, -1)) + (
    "trim2", "trim1", "trim0", "icp3", "icp2", "icp1", "icp0", "m2", "m1", "m0", "preset1", "preset0")
CONTROLS = ("bias_en", "vco_en", "div_en", "cp_en", "pfd_en", "inj_en", "chk_en", "coh_clr", "sel", "div_rst")
OUTPUTS = ("out", "fb", "lk", "coh1", "coh0", "cnt_clk", "vctrl", "vdd", "vss")
PLL_PORTS = " ".join(("ref",) + CODE_PORTS + CONTROLS + OUTPUTS)


@dataclass(frozen=True)
class Codes:
    band: int = 8
    trim: int = 4
    icp: int = 8
    m: int = 4

    @property
    def ratio(self):
        return 2 * (12 + self.m)


def bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def thermometer(band):
    """therm14 ... therm0, with therm_k high when band > k."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} out of range")
    return [1 if band > k else 0 for k in range(14, -1, -1)]


# CORNER AND RUN FOLDER
def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supply():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return float(corner_settings(corner_name())["vdd"])


def under_signoff():
    return "SIGNOFF_DIR" in os.environ


# BENCH PRIORITY
# signoff starts every bench at every corner at once. The benches that run several decks at a time (model and
# spur) lower their priority by this much under signoff, so that the loop and divider benches' single chains of
# runs keep their cores while those benches take the rest; in the faults stage they have the cores to themselves.
SIDE_BY_SIDE_NICENESS = 10


def yield_cores():
    """Lower this process's priority, and its runs', under signoff."""
    if under_signoff():
        os.nice(SIDE_BY_SIDE_NICENESS)


CORNER_HELP = "a corner or crossing of sim/spice.py; signoff's own when unset"


def bench_corner(bench, corner):
    """The corner a bench script runs at: its --corner outside signoff, signoff's own under it, and None
    for a --corner under signoff, which would run at the wrong corner."""
    if corner and under_signoff():
        print(f"{bench}: --corner is for runs outside signoff", file=sys.stderr)
        return None
    return corner or corner_name()


def command_folder(*parts):
    """signoff's run folder under signoff, else build/PARTS, made if missing."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if under_signoff() else ROOT.joinpath("build", *parts)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_folder(bench, corner=None):
    corner = corner or corner_name()
    return prepare(command_folder(bench, corner), corner)


def write_netlist(folder, wiring=True, leaves=LEAVES, sources=None):
    """blocks.spice: the leaf cells (signoff's own under signoff), then the wiring, and beside it the same with
    parallel devices merged, which the decks simulate. sources maps a leaf to another file of its subcircuit,
    for runs outside signoff."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    sources = sources or {}
    if netlist and sources:
        raise SimulationError("a leaf's own source under signoff's netlist")
    if netlist:
        cells = Path(netlist).read_text()
    else:
        cells = "\n".join(Path(sources.get(leaf, ROOT / "blocks" / f"{leaf}.sp")).read_text() for leaf in leaves)
    top = (ROOT / "blocks" / "pll.sp").read_text() if wiring else ""
    (Path(folder) / "blocks.spice").write_text(cells + "\n" + top)
    (Path(folder) / MERGED_NETLIST).write_text(merge.merged_devices(cells + "\n" + top)[0])


def write_standins(folder):
    (Path(folder) / "standins.spice").write_text((ROOT / "benches" / "standins.sp").read_text())


def bench_folder(bench, wiring=True, leaves=LEAVES, corner=None):
    """A bench's run folder with its header, netlist and behavioural stand-ins."""
    folder = run_folder(bench, corner)
    write_netlist(folder, wiring, leaves)
    write_standins(folder)
    return folder


def open_bench(bench, corner, wiring=True, leaves=LEAVES):
    """The corner and run folder of a bench script, or None after saying why it cannot run."""
    corner = bench_corner(bench, corner)
    if corner is None:
        return None
    try:
        return corner, bench_folder(bench, wiring, leaves, corner)
    except SimulationError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return None


# SOURCES AND LEVELS
def level(value, vdd):
    return f"{vdd if value else 0}"


def static_codes(codes, vdd):
    lines = []
    names = [f"therm{k}" for k in range(14, -1, -1)] + ["trim2", "trim1", "trim0"]
    names += ["icp3", "icp2", "icp1", "icp0", "m2", "m1", "m0"]
    values = thermometer(codes.band) + bits(codes.trim, 3) + bits(codes.icp, 4) + bits(codes.m, 3)
    for name, value in zip(names, values):
        lines.append(f"V{name} {name} 0 {level(value, vdd)}")
    return lines


def step(name, vdd, start_high, at):
    """A full-swing control that changes once, with a 20 ps edge."""
    first, second = (vdd, 0) if start_high else (0, vdd)
    return f"V{name} {name} 0 pwl(0 {first} {at:.4e} {first} {at + 20e-12:.4e} {second})"


def reference_source(vdd, delay=0.0):
    """The 250 MHz reference with 30 ps edges through 200 ohm."""
    high = REFERENCE_PERIOD / 2 - 30e-12
    return [f"Vrefsrc refsrc 0 pulse(0 {vdd} {delay:.4e} 30p 30p {high:.4e} {REFERENCE_PERIOD:.4e})",
            "Rref refsrc ref 200"]


def reference_pwl(vdd, edge, stop, step_at=math.inf, step=0.0):
    """The reference of reference_source as a piecewise-linear source, with an edge at edge, whose rising
    edges from step_at on move late by step."""
    edge_time, high = 30e-12, REFERENCE_PERIOD / 2 - 30e-12
    points = []
    start = edge % REFERENCE_PERIOD
    for rise in np.arange(start, stop, REFERENCE_PERIOD):
        rise += step if rise >= step_at else 0.0
        points += [(rise, 0), (rise + edge_time, vdd), (rise + edge_time + high, vdd),
                   (rise + 2 * edge_time + high, 0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0))
    pairs = [f"{time:.6e} {level}" for time, level in points]
    lines = ["Vrefsrc refsrc 0 pwl("]
    for index in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[index:index + 8]))
    lines[-1] += ")"
    return lines + ["Rref refsrc ref 200"]


def filter_start(voltage, prefix="xpll."):
    """Initial filter voltage. Every transistor run starts from uic, since the TSPC dividers have no DC
    operating point, and a preset would take five filter time constants (500 ns) to charge C1."""
    return f".ic v(vctrl)={voltage:.5f} v({prefix}{FILTER_NODE})={voltage:.5f}"


def driven_nodes(body):
    """Nodes that the body's voltage sources drive."""
    return {line.split()[1] for line in body if line.startswith(("V", "v")) and len(line.split()) > 2}


def idle_controls(body):
    """Controls that the body leaves undriven, tied low."""
    driven = driven_nodes(body)
    return [f"V{name} {name} 0 0" for name in CONTROLS if name not in driven]


# DECKS
# A noiseless run would leave the rings at their metastable points, so each starts from an unbalanced node.
START_KICK = [".ic v(xpll.xvco.a0)=0.15 v(xpll.xvco.b0)=0.3", ".ic v(xpll.xilfd.x)=0.15 v(xpll.xilfd.xb)=0.3"]


def deck_text(title, body, control, swapped=(), codes=None, subdeck=None):
    """A deck around the pll; blocks named in swapped are replaced by their behavioural stand-ins. With
    subdeck named, the pll holds only that sub-deck's blocks and stand-ins for the loads of the others."""
    lines = [title, ".include header.spice"]
    if swapped:
        lines += [f".param divider_ratio={12 + codes.m}", swap_standins(swapped)]
    lines += [f".include {MERGED_NETLIST}", ".include standins.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    top = "pll"
    if subdeck:
        top = f"pll_{subdeck}"
        lines.append(subdeck_wiring(subdeck))
    kick = START_KICK if not subdeck or "ilfd" in SUBDECKS[subdeck] else START_KICK[:1]
    lines += body + idle_controls(body) + kick
    lines += [f"Xpll {PLL_PORTS} {top}", f"Cspine out vss {{{SPINE_LOAD}*cspread}}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def swap_standins(swapped):
    """The stand-in subcircuits for the swapped blocks, as text placed ahead of the blocks."""
    text = (ROOT / "benches" / "standin_dividers.sp").read_text()
    pieces = []
    for block in swapped:
        start = text.index(f".subckt {block} ")
        end = text.index(f".ends {block}", start) + len(f".ends {block}")
        pieces.append(text[start:end])
    return "\n".join(pieces)


# SUB-DECKS
# The counting runs need the oscillator, and the trim search its divider too. A sub-deck wires the blocks it
# keeps as pll.sp does and loads their nets with stand-ins for the blocks it leaves out.
SUBDECKS = {"vco": ("lpf", "bias", "vreg", "vco", "outbuf"),
            "divider": ("lpf", "bias", "vreg", "vco", "outbuf", "ilfd")}
STANDIN_LOADS = {
    "cp": ["Npump_bias ibias ibias vss vss nmos_lvt l=80n nfin=5 $ the pump's bias diode"],
    "ilfd": ["Ninject_op_p vdd op vdd vdd pmos_lvt l=20n nfin=6 $ the injection gates, 9 fins a side",
             "Ninject_op_n vss op vss vss nmos_lvt l=20n nfin=3",
             "Ninject_on_p vdd on vdd vdd pmos_lvt l=20n nfin=6",
             "Ninject_on_n vss on vss vss nmos_lvt l=20n nfin=3",
             "Ndivider_ring vdiv vdiv vss vss nmos_lvt l=40n nfin=6 $ the divider's ring current"],
    "chkdiv": ["Ncheck_op_p vdd op vdd vdd pmos_lvt l=20n nfin=2 $ the check divider's input gate",
               "Ncheck_op_n vss op vss vss nmos_lvt l=20n nfin=4",
               "Ncheck_on vss on vss vss nmos_lvt l=20n nfin=6 $ its dummy gate",
               "Ncheck_q vss q vss vss nmos_lvt l=20n nfin=4 $ its sampler clock"],
    "divm": ["Ndivm_i vss i vss vss nmos_lvt l=20n nfin=6 $ the input select and the check's sampler"],
}


def subdeck_wiring(name):
    """The pll's wiring cut down to one sub-deck's blocks, as a subcircuit pll_NAME with the pll's ports."""
    kept = SUBDECKS[name]
    lines = joined_lines((ROOT / "blocks" / "pll.sp").read_text())
    instances = [line for line in lines if line.startswith(("X", "x")) and line.split()[-1] in kept]
    nets = {net for line in instances for net in line.split()[1:-1]}
    loads = [load for block in LEAVES if block not in kept for load in STANDIN_LOADS.get(block, [])
             if set(load.split()[1:5]) <= nets]
    nets |= set(PLL_PORTS.split())
    wires = [line for line in lines if line.startswith("Cw_") and line.split()[1] in nets]
    text = [f".subckt pll_{name} {PLL_PORTS}"] + instances + loads + wires + [f".ends pll_{name}"]
    return "\n".join(text)


def subdeck_devices(name):
    """Transistors of a sub-deck: its blocks' and its stand-ins'."""
    count = len([line for line in subdeck_wiring(name).splitlines() if line.startswith("N")])
    for block in SUBDECKS[name]:
        text = (ROOT / "blocks" / f"{block}.sp").read_text()
        count += len([line for line in text.splitlines() if line.startswith("N")])
    return count


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.cir"
    deck.write_text(text)
    return run_deck(deck, folder)
