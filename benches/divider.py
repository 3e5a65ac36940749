import argparse
import math
import queue
import resource
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from sim import bands, block_decks, decks, divider, oscillator, waveform
from sim.block_decks import ModelError
from sim.divider import DividerError, PastSpan, RatioFail
from sim.spice import SimulationError, prepare
from sim.waveform import WaveformError

REFERENCE_HZ = 250e6
RATIOS = (24, 26, 28, 30, 32)
SEED_RATIO = 32
BANDS = 16
WINDOW_MARGIN = 0.15
POINTS = ("low", "mid", "high")
CELLS = ["bias", "vreg", "vco", "ilfd"]

# Mismatch: every divider device and the vdiv pass devices; the seeds run at mid-window of the 8 GHz band
MISMATCH = {"ilfd": "N", "vreg": "Npass_div"}
SEED_POINTS = (1,)

# VCO RUNS
VCO_STEP = 2e-12
VCO_SETTLE = 1.0e-9
BAND_STOP = 1.6e-9

# DIVIDER RUNS
STEP = 2.5e-12
RETRY_STEP = 1e-12
SOURCE_OHMS = 1e3
PHASE_TOLERANCE = 1e-3

# A band's run on the merged netlist that stops twice runs on these instead
DRAWN_INCLUDES = {f".include {decks.MERGED_NETLIST}": ".include blocks.spice",
                  f".include {Path(decks.MERGED_NETLIST).stem}_supply.spice": ".include blocks_supply.spice"}

# Every node gets 100 pS to ground. Without it the operating point failed in 6 of 88 decks at ss, after a
# singular matrix at the internal nodes of the trim's pmos capacitors; with it the edges at tt moved by under
# 0.5 MHz (design failures, Divider bench).
RSHUNT = 1e10

# A run that still stops at its initial time point runs once more with 1 nS to ground at every node. A seed's
# edge run at ss stopped so at 100 pS, after a singular matrix at a band device's internal node, and ran at 1 nS.
RETRY_RSHUNT = 1e9


def shunt_option(ohms):
    return f".option rshunt={ohms:g}"


# The bench's divider runs on a stand-in for the bias and regulator: the regulator's own vdiv devices with their
# gate held at its level in the VCO run at the same point. The whole regulator is run only by the supply sweep.
# The bands run on the merged netlist and the seeds on their own as drawn (sim/merge.py).
SUPPLY = "vdiv_supply"

# vdiv settles slowly, with a time constant of 0.7 ns at ss, and its operating point, with the ring at rest, lies
# 100 mV above its level with the ring running. Each run therefore starts vdiv at its level: the trim run at
# the level in the VCO run, where a diode stands in for the divider, and each edge run at that level moved by
# what the trim run found at the kept code against the VCO run at mid-window. The move is the same at every
# point within 0.4 mV (tt and ss). The trim run gives vdiv as its mean over the last VDIV_WINDOW of each hold.
VDIV_WINDOW = 0.25e-9

# Trim: codes 0 to 7 with the injection at the VCO's mid-window frequency, each held for TRIM_HOLD and judged
# over its last TRIM_HOLD - TRIM_SETTLE. Code 0 gets TRIM_START more for the ring to start.
TRIM_START = 0.5e-9
TRIM_HOLD = 1.75e-9
TRIM_SETTLE = 0.75e-9
TRIM_MARGIN = 0.1e-9

# Reruns: a code that did not lock and sits inside or next to a run of locking codes runs again on its own, from
# rest, for RERUN_HOLD, and is judged over its last TRIM_HOLD - TRIM_SETTLE. Reruns go on while they grow a run.
RERUN_SETTLE = 2.5e-9
RERUN_HOLD = TRIM_START + RERUN_SETTLE + TRIM_HOLD - TRIM_SETTLE

# Outside CI the bands and seeds may run on up to MAX_WORKERS workers, each in a run folder of its own
MAX_WORKERS = 3

# Edges: two runs a point, each holding the injection at the VCO's frequency, where the kept code locks, and
# then sweeping up or down at EDGE_RATE, 200 MHz a nanosecond at 8 GHz. A run sweeps as far as the runs before
# it have read their edges, plus SPAN_MARGIN, and the first run of a side over EDGE_SPAN (Reach). A range that
# reaches past the span runs once more over WIDE_SPAN, and one past WIDE_SPAN fails its point. The
# reading lags the edges by half the half range or more; the bench removes that lag (sim/divider.py,
# corrected_edges) and prints it.
# The half range is 9.5 to 14% with the 4-fin steady device, and the reading lags it by a fifth or more, so the
# wide run reaches 30%.
EDGE_SPAN = 0.15
WIDE_SPAN = 0.30

# The lock window needs 0.6 ns of sweep past the edge, 1.5%, and a reading moves by up to 1.2% from the one it
# is placed from (tt), so the margin is 3%. The span does not move the reading, since the divider's record up
# to its edge is the same; it sets the cost alone.
SPAN_MARGIN = 0.03
SPAN_FLOOR = 0.06
EDGE_RATE = 0.025e9
EDGE_HOLD = 1.0e-9
EDGE_TAIL = 0.5e-9

# The logic judges a code over 32 ns after 16 ns to settle, and a code that beats once in 64 ns slips there.
# The trim run's 1.0 ns window takes a code that slips every 3 to 10 ns as locking (divider notes, The logic's
# window at tt). With --ends, outside CI, each end of the run it keeps is read again by one chirp across f_vco,
# from END_START of the kept code's half range inside to END_PAST beyond, at EDGE_RATE. An end whose range does
# not hold f_vco leaves the run and the next code in is read; the kept code's own edges hold f_vco. The sweep's
# lag at tt is a fifth to a third of the half range, inside END_PAST. CI's bench keeps the trim run's judge
# until the trim holds under this one, since at ff two of CI's seeds end in ratio_fail under it.
END_START = 0.5
END_PAST = 0.6


class BenchError(RuntimeError):
    pass


# RUN LEDGER
# Each ngspice run's name, simulated length and CPU time, for the bench's own profile. The CPU time is that of the
# children, read around each run, so it is split by kind only when the runs go one after another.
RUN_KINDS = ("vco", "trim", "held", "end", "chirp", "sideband")
LEDGER = []
LEDGER_LOCK = threading.Lock()


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, lines, length):
    before = children_seconds()
    try:
        return block_decks.simulate(folder, name, lines)
    finally:
        with LEDGER_LOCK:
            LEDGER.append((name, length, children_seconds() - before))


def profile(ledger):
    """Runs, simulated ns and CPU minutes by kind of run, from (name, length in s, CPU s) records; the kind is
    the name's first word."""
    kinds = {}
    for name, length, seconds in ledger:
        kind = str(name).split("_")[0]
        if kind not in RUN_KINDS or not length > 0 or not seconds >= 0:
            raise BenchError(f"{name!r}, {length!r} s, {seconds!r} CPU s is not a run of the bench")
        runs, ns, minutes = kinds.get(kind, (0, 0.0, 0.0))
        kinds[kind] = (runs + 1, ns + length * 1e9, minutes + seconds / 60)
    return kinds


def profile_lines(kinds, again):
    for kind, (runs, ns, minutes) in kinds.items():
        print(f"runs_{kind} = {runs}")
        print(f"deck_ns_{kind} = {ns:.1f}")
        print(f"cpu_minutes_{kind} = {minutes:.2f}")
    print(f"edge_runs_again = {again}")


# EDGE SPANS
class Reach:
    """How far from f_vco the edge runs read their edges, and the span of the next run. A run is placed from the
    farthest reading of its band and side; a band's first run of a side from the latest reading at the same
    control voltage, or else from the side's latest. The span is that plus SPAN_MARGIN, within SPAN_FLOOR and
    WIDE_SPAN. The bands and seeds share one, on workers too."""

    def __init__(self):
        self.readings = {}
        self.latest = {}
        self.again = 0
        self.lock = threading.Lock()

    def span(self, band, sign, vctrl):
        with self.lock:
            known = self.readings.get((band, sign)) or [
                self.latest[key] for key in ((sign, round(vctrl, 4)), sign) if key in self.latest][:1]
        if not known:
            return EDGE_SPAN
        return min(WIDE_SPAN, max(SPAN_FLOOR, math.ceil(round((max(known) + SPAN_MARGIN) * 200, 6)) / 200))

    def add(self, band, sign, vctrl, offset):
        if not (isinstance(offset, float) and 0 < offset < 1):
            raise DividerError(f"an edge {offset!r} of f_vco away is not a reading")
        with self.lock:
            self.readings.setdefault((band, sign), []).append(offset)
            self.latest[(sign, round(vctrl, 4))] = offset
            self.latest[sign] = offset

    def ran_again(self):
        with self.lock:
            self.again += 1


# VCO
def vco_points(folder, name, points, vdd, stops, gate):
    """Frequency, vring, ring current, the regulator's gate and vdiv at each (band, vctrl), on the tuning bench's
    circuit and loads, where a diode stands in for the divider."""
    circuit = oscillator.vco_circuit()
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, ((band, voltage), stop) in enumerate(zip(points, stops)):
        control += block_decks.alter_band(band, vdd) + [
            f"alter Vcontrol dc = {voltage:.5f}", f"tran {VCO_STEP:.3g} {stop:.4e} 0 {VCO_STEP:.3g}",
            f"wrdata {name}_{index}.txt v(op) v(vring) i(vring_sense) v(xvreg.{gate}) v(vdiv)", "destroy all"]
    simulate(folder, name, block_decks.deck_start(f"VCO {name}") + circuit + control + [".endc", ".end"], sum(stops))
    results = []
    for index, (band, voltage) in enumerate(points):
        table = waveform.read_table(Path(folder) / f"{name}_{index}.txt")
        time = table["time"]
        after = time >= VCO_SETTLE
        edges = waveform.crossings(time, table["v(op)"], vdd / 2)
        hz = math.nan
        if edges[edges >= VCO_SETTLE].size >= 3:
            hz = waveform.frequency(time, table["v(op)"], vdd / 2, start=VCO_SETTLE)
        span = time[after][-1] - time[after][0]
        vring = float(np.mean(table["v(vring)"][after]))
        current = float(np.trapezoid(table["i(vring_sense)"][after], time[after]) / span)
        level = float(np.trapezoid(table[f"v(xvreg.{gate})"][after], time[after]) / span)
        vdiv = float(np.trapezoid(table["v(vdiv)"][after], time[after]) / span)
        results.append({"band": band, "vctrl": voltage, "hz": hz, "vring": vring, "current": current,
                        "gate": level, "vdiv": vdiv})
    return results


def bracketed(targets, measured):
    """The band nearest each target at mid-window, or None while the measured bands do not bracket it.

    measured maps a band to its mid-window frequency; band 0 is the fastest."""
    nearest = {}
    for target in targets:
        if 0 in measured and target >= measured[0]:
            nearest[target] = 0
        elif BANDS - 1 in measured and target <= measured[BANDS - 1]:
            nearest[target] = BANDS - 1
        else:
            pairs = [band for band in measured if band + 1 in measured
                     and measured[band] >= target > measured[band + 1]]
            nearest[target] = (pairs[0] + bands.nearest_band(target, [measured[pairs[0]], measured[pairs[0] + 1]])
                               if pairs else None)
    return nearest


def next_bands(targets, measured):
    """Bands to measure next: those either side of where a fit through the measured bands puts each target."""
    known = sorted(band for band, hz in measured.items() if hz > 0)
    if len(known) < 2:
        raise BenchError("fewer than two bands run at mid-window")
    slope, intercept = np.polyfit(known, np.log([measured[band] for band in known]), 1)
    if slope >= 0:
        raise BenchError("the bands do not slow with the band code at mid-window")
    wanted = set()
    for target in targets:
        position = (math.log(target) - intercept) / slope
        for band in (math.floor(position), math.floor(position) + 1):
            wanted.add(min(max(band, 0), BANDS - 1))
    return sorted(wanted - set(measured))


def find_bands(folder, vdd, targets, gate, start=(4, 8), rounds=4):
    """The bands the search keeps for the targets, by mid-window runs of as few bands as bracket them."""
    runs = {}
    batch = list(start)
    for round_index in range(rounds):
        for point in vco_points(folder, f"vco_mid{round_index}", [(band, vdd / 2) for band in batch], vdd,
                                [BAND_STOP] * len(batch), gate):
            runs[point["band"]] = point
        measured = {band: point["hz"] for band, point in runs.items() if point["hz"] > 0}
        nearest = bracketed(targets, measured)
        if all(band is not None for band in nearest.values()):
            return nearest, runs
        batch = next_bands(targets, measured)
        if not batch:
            raise BenchError("the measured bands do not bracket every target")
    raise BenchError(f"no bracketing bands after {rounds} rounds")


# DIVIDER DECK
def supply_file(folder, netlist):
    """The stand-in for the bias and regulator, from the regulator in netlist, written beside it."""
    text, gate, _ = divider.supply_standin((Path(folder) / netlist).read_text(), name=SUPPLY)
    name = f"{Path(netlist).stem}_supply.spice"
    (Path(folder) / name).write_text(text)
    return name, gate


def supply_lines(supply, point):
    """vdiv from the stand-in (supply names its file) or, with supply None, from the bias and regulator."""
    if supply:
        return [f".include {supply}",
                f"Vgate regulator_gate 0 {point['gate']:.5f} $ the regulator's gate in the VCO run",
                f"Xsupply regulator_gate vdiv vdd 0 {SUPPLY}"]
    return [f"Vcontrol vctrl 0 {point['vctrl']:.5f}",
            "Xbias en ibias ibias_vco vdd 0 bias", "Xvreg vctrl en ibias_vco vring vdiv vdd 0 vreg",
            "Nbias_diode ibias ibias 0 0 nmos_lvt l=100n nfin=4 $ the pump's bias diode",
            f"Rring vring 0 {ring_load(point):.2f} $ the ring at its measured level and current",
            "Cw_vring vring 0 {cwire}"]


def divider_deck(title, netlist, supply, band, point, trim_lines, phase, amplitude, stop, table, vdiv):
    lines = [title, ".include header.spice", shunt_option(RSHUNT), f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", "Ven en 0 {vdd}", "Vinj_en inj_en 0 {vdd}"]
    lines += supply_lines(supply, point) + block_decks.band_sources(band) + trim_lines
    lines += [f"Bphase phase 0 v = {phase}",
              "* tanh(3 sin) gives edges of about 15 ps at 8 GHz, as the VCO's buffers drive",
              f"Bsource source 0 v = {amplitude}/2*(1 + tanh(3*sin(2*pi*v(phase))))",
              f"Bsource_bar source_bar 0 v = {amplitude}/2*(1 - tanh(3*sin(2*pi*v(phase))))",
              f"Rsource source inj {SOURCE_OHMS:g}", f"Rsource_bar source_bar injb {SOURCE_OHMS:g}",
              f"Xilfd inj injb vdiv {block_decks.THERM} trim2 trim1 trim0 inj_en en i ib q qb vdd 0 ilfd"]

    # Stand-ins for the input select of divm and the samplers of chkdiv, as in benches/ilfd.sp
    for name in ("i", "ib", "q", "qb"):
        lines += [f"Nload_{name}p {name}_load {name} vdd_load vdd_load pmos_lvt l=20n nfin=3",
                  f"Nload_{name}n {name}_load {name} 0 0 nmos_lvt l=20n nfin=3"]
    for name in ("i", "ib", "q", "qb", "inj", "injb", "vdiv"):
        lines.append(f"Cw_{name} {name} 0 {{cwire}}")
    lines += [f".ic v(xilfd.x)=0 v(xilfd.xb)={{vdd}} v(vdiv)={vdiv:.5f}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 {STEP:.3g}", f"wrdata {table} v(i) v(phase) v(vdiv)", ".endc", ".end"]
    return lines


def static_trim(code):
    return [f"Vtrim{bit} trim{bit} 0 {block_decks.level(code >> bit & 1)}" for bit in (2, 1, 0)]


def divider_edges(folder, name, lines, vdd, phase):
    """Rising edges of i, and the record; the deck's input phase must follow phase(time), the one the edges are
    read against."""
    table_path = Path(folder) / f"{name}.txt"
    table_path.unlink(missing_ok=True)
    length = next(float(line.split()[2]) for line in lines if line.startswith("tran "))
    # A run that stops at its initial time point has an operating point that does not hold (ss, band 4 on the
    # merged netlist, its supply's branch current at -8.6e18 A), so a band's run on the merged netlist that
    # stops again runs on the netlist as drawn, whose operating point differs
    tran, deck = f" 0 {STEP:.3g}", lines
    retried = [line.replace(tran, f" 0 {RETRY_STEP:.3g}") if line.startswith("tran ") else line for line in lines]
    retries = [(retried, f"run again at {RETRY_STEP:.3g} s")]
    drawn = [DRAWN_INCLUDES.get(line, line) for line in retried]
    if drawn != retried:
        retries.append((drawn, f"run again at {RETRY_STEP:.3g} s on the netlist as drawn"))
    shunt = shunt_option(RSHUNT)
    shunted = [shunt_option(RETRY_RSHUNT) if line == shunt else line for line in retries[-1][0]]
    if shunted == retries[-1][0]:
        raise BenchError(f"{name}: the deck has no '{shunt}' line")
    retries.append((shunted, f"run again at {RETRY_STEP:.3g} s with {1e9 / RETRY_RSHUNT:g} nS to ground"))
    for number in range(len(retries) + 1):
        try:
            simulate(folder, name, deck, length)
            break
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            text = log.read_text() if log.is_file() else ""
            if "Timestep too small" not in text or number == len(retries):
                raise
        deck, words = retries[number]
        print(f"divider: {name}: time step too small, {words}", file=sys.stderr)
    table = waveform.read_table(table_path)
    drift = float(np.max(np.abs(table["v(phase)"] - phase(table["time"]))))
    if drift > PHASE_TOLERANCE:
        raise BenchError(f"{name}: the source's phase is {drift:.3g} cycles from the chirp's")
    return waveform.crossings(table["time"], table["v(i)"], vdd / 2), table


@dataclass(frozen=True)
class Runs:
    """Where the divider runs go and what they run: the netlist, the stand-in's file or None for the bias and
    regulator, the edge readings that size the chirps' spans, and whether the ends of the trim's run are read
    again as the logic judges them."""
    folder: Path
    vdd: float
    amplitude: float
    netlist: str = decks.MERGED_NETLIST
    supply: str | None = None
    reach: Reach = field(default_factory=Reach)
    ends: bool = False


def trim_run(runs, name, band, point):
    """The logic's trim: every code in turn with the injection at the VCO's frequency. Returns whether each
    code locked, the divider's frequency over each judged window as a share of half the VCO's, and vdiv at the
    end of each code's hold. vdiv starts at its level in the VCO run."""
    vco_hz, start = point["hz"], TRIM_START
    stop = start + divider.TRIM_CODES * TRIM_HOLD + TRIM_MARGIN
    trim_lines = [divider.trim_pwl(f"trim{bit}", bit, start, TRIM_HOLD, runs.vdd) for bit in (2, 1, 0)]
    lines = divider_deck(f"Divider trim, band {band}", runs.netlist, runs.supply, band, point, trim_lines,
                         f"{vco_hz:.8e}*time", runs.amplitude, stop, f"{name}.txt", point["vdiv"])
    edges, table = divider_edges(runs.folder, name, lines, runs.vdd, lambda time: vco_hz * time)
    ends = [start + (code + 1) * TRIM_HOLD for code in range(divider.TRIM_CODES)]
    levels = [float(np.mean(table["v(vdiv)"][(table["time"] >= end - VDIV_WINDOW) & (table["time"] <= end)]))
              for end in ends]
    if edges.size < 3:
        print(f"divider: {name}: the divider does not run", file=sys.stderr)
        return [False] * divider.TRIM_CODES, [math.nan] * divider.TRIM_CODES, levels
    locks = divider.trim_locks(edges, vco_hz, start, TRIM_HOLD, TRIM_SETTLE)
    shares = [2 * hz / vco_hz for hz in divider.code_frequencies(edges, start, TRIM_HOLD, TRIM_SETTLE)]
    return locks, shares, levels


def held_run(runs, name, band, point, code):
    """One code held from rest for RERUN_HOLD: whether it locked over the judged window, the divider's frequency
    there as a share of half the VCO's, vdiv at the end, and the time from rest until it stayed coherent."""
    vco_hz, window = point["hz"], TRIM_HOLD - TRIM_SETTLE
    lines = divider_deck(f"Divider held code {code}, band {band}", runs.netlist, runs.supply, band, point,
                         static_trim(code), f"{vco_hz:.8e}*time", runs.amplitude, RERUN_HOLD, f"{name}.txt",
                         point["vdiv"])
    edges, table = divider_edges(runs.folder, name, lines, runs.vdd, lambda time: vco_hz * time)
    level = float(np.mean(table["v(vdiv)"][table["time"] >= RERUN_HOLD - VDIV_WINDOW]))
    if edges.size < 3:
        print(f"divider: {name}: the divider does not run", file=sys.stderr)
        return False, math.nan, level, None
    first = RERUN_HOLD - window
    locked = divider.window_locks(edges, vco_hz, first, RERUN_HOLD)
    inside = edges[edges >= first]
    share = 2 * (inside.size - 1) / (inside[-1] - inside[0]) / vco_hz if inside.size >= 2 else math.nan
    return locked, share, level, divider.lock_time(edges, vco_hz, 0.0, RERUN_HOLD, window)


def rerun_trim(runs, name, band, point, locks, shares, levels):
    """The trim's results with each code that rerun_codes names replaced by its held run."""
    locks, shares, levels = list(locks), list(shares), list(levels)
    done = []
    while codes := divider.rerun_codes(locks, done):
        for code in codes:
            locks[code], shares[code], levels[code], settled = held_run(runs, f"{name}_c{code}", band, point, code)
            done.append(code)
            after = "never" if settled is None else f"from {settled * 1e9:.2f} ns"
            print(f"divider: {name} code {code} run again from rest for {RERUN_HOLD * 1e9:.2f} ns: "
                  f"{'locks' if locks[code] else 'no lock'}, coherent {after}", file=sys.stderr)
    return locks, shares, levels


def end_run(runs, name, band, point, code, sign, vdiv, half_hz):
    """Whether code's locking range holds f_vco on the side sign, its high edge (1) for a code below the kept one
    or its low edge (-1) above it, by one chirp across f_vco."""
    vco_hz = point["hz"]
    start = vco_hz - sign * END_START * half_hz
    chirp = divider.edge_chirp(start, (vco_hz + sign * END_PAST * half_hz) / start - 1, EDGE_HOLD, EDGE_RATE,
                               EDGE_TAIL)
    lines = divider_deck(f"Divider end, band {band}", runs.netlist, runs.supply, band, point, static_trim(code),
                         chirp.spice_phase(), runs.amplitude, chirp.stop, f"{name}.txt", vdiv)
    edges, _ = divider_edges(runs.folder, name, lines, runs.vdd, chirp.phase)
    return divider.holds_vco(edges, chirp, vco_hz, half_hz)


def logic_locks(runs, name, band, point, locks, levels, kept, half_hz):
    """The logic's map from the trim's: the ends of its longest run read again by end_run, each code once,
    until both ends hold f_vco."""
    locks, held = list(locks), {kept: True}
    while True:
        start, length = divider.longest_run(locks)
        ends = [code for code in dict.fromkeys((start, start + length - 1)) if length and code not in held]
        if not ends:
            return locks
        for code in ends:
            side = 1 if code < kept else -1
            held[code] = end_run(runs, f"{name}_c{code}", band, point, code, side, levels[code], half_hz)
            print(f"divider: {name} code {code}: its {'high' if side > 0 else 'low'} edge "
                  f"{'holds' if held[code] else 'does not hold'} f_vco", file=sys.stderr)
            locks[code] = held[code]


def edge_run(runs, name, band, point, code, sign, vdiv, reach):
    """The edge chirp up (sign 1) or down (sign -1) from the VCO's frequency over the span that reach gives, and
    over WIDE_SPAN when the range reaches past it; the divider's edges in it and the chirp."""
    vco_hz = point["hz"]
    first = reach.span(band, sign, point["vctrl"])
    for span in (first, WIDE_SPAN) if first < WIDE_SPAN else (WIDE_SPAN,):
        chirp = divider.edge_chirp(vco_hz, sign * span, EDGE_HOLD, EDGE_RATE, EDGE_TAIL)
        lines = divider_deck(f"Divider edge, band {band}", runs.netlist, runs.supply, band, point, static_trim(code),
                             chirp.spice_phase(), runs.amplitude, chirp.stop, f"{name}.txt", vdiv)
        edges, _ = divider_edges(runs.folder, name, lines, runs.vdd, chirp.phase)
        if edges.size < 0.25 * vco_hz / 2 * chirp.stop:
            raise DividerError(f"the divider stops: {edges.size} edges in {chirp.stop * 1e9:.1f} ns")
        try:
            reading = divider.read_exit(edges, chirp)
        except PastSpan:
            if span == WIDE_SPAN:
                raise
            reach.ran_again()
            print(f"divider: {name}: the range reaches past {span:.1%}, run again over {WIDE_SPAN:.0%}",
                  file=sys.stderr)
            continue
        reach.add(band, sign, point["vctrl"], abs(reading / vco_hz - 1))
        return edges, chirp


def chirp_run(runs, name, band, point, code, vdiv, reach):
    """Locking edges at one control point by a down and an up chirp, each over the span that reach gives,
    corrected for the sweep's lag."""
    chirps = {}
    for sign, suffix in ((-1, "down"), (1, "up")):
        chirps[sign] = edge_run(runs, f"{name}_{suffix}", band, point, code, sign, vdiv, reach)
    (low_edges, low_chirp), (high_edges, high_chirp) = chirps[-1], chirps[1]
    low, high, errors = divider.corrected_edges(low_edges, low_chirp, high_edges, high_chirp)
    return {"low": low, "high": high, "lag": errors}


# BENCH
def point_figures(result, vco_hz):
    half = (result["high"] - result["low"]) / 2
    centre = (result["high"] + result["low"]) / 2
    return {"ratio": divider.lock_ratio(result["low"], result["high"], vco_hz),
            "half_range_pct": 100 * half / centre, "tracking_error_pct": 100 * (vco_hz - centre) / centre,
            "lag_pct": 100 * max(abs(value) for value in result["lag"]) / half}


def vco_table(folder, vdd, gate, chosen=None, target_only=None):
    """The VCO at the bands that 6.0 to 8.0 GHz uses (or the bands chosen, or the band of one target) and the
    three control points: (band, point index) to frequency, vring, ring current and the regulator's gate, and
    each target's band."""
    low, middle, high = WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN
    targets = [ratio * REFERENCE_HZ for ratio in RATIOS]
    nearest, mids = find_bands(folder, vdd, targets, gate)
    if target_only is not None:
        chosen = [nearest[target_only]]
    elif chosen is None:
        chosen = sorted(set(nearest.values()))
    else:
        extra = [band for band in chosen if band not in mids]
        for point in vco_points(folder, "vco_mid_extra", [(band, middle) for band in extra], vdd,
                                [BAND_STOP] * len(extra), gate) if extra else []:
            mids[point["band"]] = point
        chosen = [band for band in chosen if mids[band]["hz"] > 0]

    ends = [(band, voltage) for band in chosen for voltage in (low, high)]
    stops = [VCO_SETTLE + 4 / (0.8 * mids[band]["hz"]) for band, _ in ends]
    vco = {(band, 1): mids[band] for band in chosen}
    for point in vco_points(folder, "vco_ends", ends, vdd, stops, gate):
        vco[(point["band"], 0 if point["vctrl"] == low else 2)] = point
    for key, point in vco.items():
        if not point["hz"] > 0 or not point["current"] > 0 or not 0 < point["gate"] < vdd:
            raise BenchError(f"the VCO does not run at band {key[0]}, {POINTS[key[1]]}")
    return vco, chosen, nearest


def ring_load(point):
    return point["vring"] / point["current"]


def band_points(runs, vco, band, label, indices, fallback=False, keep=None):
    """The logic's trim at mid-window with its reruns, with runs.ends the ends of its run read again as the
    logic judges them, then the edges at each point index with the code the logic keeps.

    Returns the trim map, the code (None with ratio_fail), point figures by index, failures and the trim's
    shares of half the VCO. With fallback, a ratio_fail of the trim run that left a locking run takes that run's
    middle code for the edges, and is still a failure. A code given as keep takes the place of the logic's for
    the edges. Neither reads the ends again. A run that ngspice or the measurement refuses is a failure of its
    point, with the reason."""
    failures = []
    middle = vco[(band, 1)]
    try:
        locks, shares, levels = trim_run(runs, f"trim_{label}", band, middle)
        locks, shares, levels = rerun_trim(runs, f"held_{label}", band, middle, locks, shares, levels)
    except (SimulationError, WaveformError, DividerError) as error:
        return [False] * divider.TRIM_CODES, None, {}, [f"{label}: trim run: {error}"], []
    print(f"divider: {label} trim codes 0 to 7 run at " + " ".join(f"{share:.4f}" for share in shares)
          + " of half the VCO", file=sys.stderr)
    code, judged = keep, keep is None and runs.ends
    if code is None:
        try:
            code = divider.trim_code(locks)
        except RatioFail as error:
            failures.append(f"{label}: ratio_fail, {error}")
            code = divider.longest_run_middle(locks) if fallback else None
            if code is None:
                return locks, None, {}, failures, shares
            print(f"divider: {label} takes code {code} for its edges after ratio_fail", file=sys.stderr)
            judged = False

    def point_edges(index, kept):
        point = vco[(band, index)]
        start = point["vdiv"] + levels[kept] - middle["vdiv"]
        edges = chirp_run(runs, f"chirp_{label}_{POINTS[index]}", band, point, kept, start, runs.reach)
        return dict(point_figures(edges, point["hz"]), vco_hz=point["hz"], vctrl=point["vctrl"], vdiv_start=start,
                    **edges)

    # The logic's code, from the trim's code's edges at mid-window
    points = {}
    if judged:
        try:
            first = point_edges(1, code)
            locks = logic_locks(runs, f"end_{label}", band, middle, locks, levels, code,
                                (first["high"] - first["low"]) / 2)
            logic = divider.trim_code(locks)
        except RatioFail as error:
            failures.append(f"{label}: ratio_fail as the logic judges the codes, {error}")
            return locks, None, {}, failures, shares
        except (SimulationError, WaveformError, DividerError) as error:
            failures.append(f"{label}, {POINTS[1]}: {error}")
            return locks, code, {}, failures, shares
        if logic == code:
            points[1] = first
        else:
            print(f"divider: {label} keeps code {logic} as the logic judges its codes, where the trim run kept "
                  f"{code}", file=sys.stderr)
            code = logic

    for index in indices:
        if index in points:
            continue
        try:
            points[index] = point_edges(index, code)
        except (SimulationError, WaveformError, DividerError) as error:
            failures.append(f"{label}, {POINTS[index]}: {error}")
    return locks, code, points, failures, shares


def measure(folder, vdd, parameters, amplitude, seeds, workers=1, ends=False):
    """Every band and point that 6.0 to 8.0 GHz uses, then the mismatch seeds at the 8 GHz band."""
    supply, gate = supply_file(folder, decks.MERGED_NETLIST)
    drawn_supply, _ = supply_file(folder, "blocks.spice")
    vco, chosen, nearest = vco_table(folder, vdd, gate)
    seed_band = nearest[SEED_RATIO * REFERENCE_HZ]
    text = (Path(folder) / "blocks.spice").read_text()
    reach = Reach()
    results = {"bands": chosen, "vco": vco, "cases": [], "failures": [], "rows": [], "seed_band": seed_band,
               "reach": reach}

    def band_row(place, band):
        runs = Runs(place, vdd, amplitude, decks.MERGED_NETLIST, supply, reach, ends)
        locks, code, points, failures, _ = band_points(runs, vco, band, f"b{band}", range(3))
        cases = [(figures["ratio"], (band, POINTS[index], code, 0)) for index, figures in points.items()]
        return (f"b{band}", locks, code, points), failures, cases

    def seed_row(place, seed):
        netlist = f"blocks_seed{seed}.spice"
        drawn, _ = divider.mismatch_text(text, seed, parameters["vthsigma"], MISMATCH)
        (place / netlist).write_text(drawn)
        runs = Runs(place, vdd, amplitude, netlist, supply_file(place, netlist)[0], reach, ends)
        locks, code, points, failures, _ = band_points(runs, vco, seed_band, f"seed{seed}", SEED_POINTS)
        cases = [(figures["ratio"], (seed_band, POINTS[index], code, seed)) for index, figures in points.items()]
        return (f"seed{seed}", locks, code, points), failures, cases

    if seeds:
        results["mismatch_devices"] = divider.mismatch_text(text, seeds[0], parameters["vthsigma"], MISMATCH)[1]
    tasks = [partial(band_row, band=band) for band in chosen] + [partial(seed_row, seed=seed) for seed in seeds]
    for row, failures, cases in run_rows(folder, tasks, workers, [decks.MERGED_NETLIST, supply, "blocks.spice",
                                                                 drawn_supply]):
        results["rows"].append(row)
        results["failures"] += failures
        results["cases"] += cases
    return results


def run_rows(folder, tasks, workers, files):
    """Each task's result, in order. With more than one worker, up to that many tasks run at once, each in a
    worker's own folder, which gets the run folder's header, .spiceinit and files."""
    if workers == 1:
        return [task(Path(folder)) for task in tasks]
    places = queue.SimpleQueue()
    for index in range(workers):
        place = Path(folder) / f"worker{index + 1}"
        place.mkdir(exist_ok=True)
        for name in [".spiceinit", "header.spice"] + files:
            shutil.copyfile(Path(folder) / name, place / name)
        places.put(place)

    def run(task):
        place = places.get()
        try:
            return task(place)
        finally:
            places.put(place)

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(run, tasks))


def report(results):
    """The figures, then lock_ratio with its worst case; no lock_ratio when a band, point or seed gave none."""
    print(f"bands = {len(results['bands'])}")
    print(f"first_band = {results['bands'][0]}")
    print(f"last_band = {results['bands'][-1]}")
    print(f"seed_band = {results['seed_band']}")
    if "mismatch_devices" in results:
        print(f"mismatch_devices = {results['mismatch_devices']}")
    for (band, index), point in sorted(results.get("vco", {}).items()):
        print(f"f_vco_ghz_b{band}_{POINTS[index]} = {point['hz'] / 1e9:.4f}")
    for label, locks, code, points in results["rows"]:
        row_lines(label, locks, code, points, [])
    for line in results["failures"]:
        print(f"divider: {line}", file=sys.stderr)
    if results["failures"]:
        print("divider: no lock_ratio, since a band, point or seed gave no figure", file=sys.stderr)
        return
    ratio, (band, point, code, seed) = divider.worst_case(results["cases"])
    print(f"lock_ratio = {ratio:.4f}")
    print(f"divider: worst at band {band}, {point}, code {code}, seed {seed or 'none'}", file=sys.stderr)
    print(f"worst_band = {band}")
    print(f"worst_point = {POINTS.index(point)}")
    print(f"worst_code = {code}")
    print(f"worst_seed = {seed}")


def trim_map(locks):
    """The trim map as the logic's register reads it: bit k set when code k locked."""
    return sum(1 << code for code, lock in enumerate(locks) if lock)


def point_lines(name, figures):
    print(f"ratio_{name} = {figures['ratio']:.4f}")
    print(f"half_range_pct_{name} = {figures['half_range_pct']:.3f}")
    print(f"tracking_error_pct_{name} = {figures['tracking_error_pct']:.3f}")
    print(f"lock_low_ghz_{name} = {figures['low'] / 1e9:.4f}")
    print(f"lock_high_ghz_{name} = {figures['high'] / 1e9:.4f}")
    print(f"lag_pct_{name} = {figures['lag_pct']:.2f}")


# SWEEPS OUTSIDE CI
AMPLITUDES = (0.4, 0.55, 0.7, 0.85, 1.0)  # of vdd
TONES = ((60e6, 0.02), (170e6, 0.02), (410e6, 0.02), (900e6, 0.02))  # Hz and input cycles
TONE_SETTLE = 3e-9
TONE_STOP = 25e-9


def sideband_run(runs, band, point, code, vdiv):
    """Gain from phase modulation tones on the injection to the divider's output phase."""
    modulation = " + ".join(f"{depth:.4g}*sin(2*pi*{frequency:.6e}*time)" for frequency, depth in TONES)
    phase = f"{point['hz']:.8e}*time + {modulation}"
    lines = divider_deck(f"Divider sidebands, band {band}", runs.netlist, runs.supply, band, point,
                         static_trim(code), phase, runs.amplitude, TONE_STOP, "sideband.txt", vdiv)

    def expected(time):
        return point["hz"] * time + sum(depth * np.sin(2 * np.pi * frequency * time) for frequency, depth in TONES)

    edges, _ = divider_edges(runs.folder, "sideband", lines, runs.vdd, expected)
    return divider.sideband_gains(edges, point["hz"], TONES, TONE_SETTLE)


def supply_sweep(folder, vdd, amplitude, vco, band):
    """The trim and the edges at the three points of one band on the stand-in and on the bias and regulator,
    both with the code the logic keeps on the stand-in, and how far the second moves each figure."""
    supply, _ = supply_file(folder, decks.MERGED_NETLIST)
    supply_file(folder, "blocks.spice")
    found = {}
    for label, runs in (("standin", Runs(Path(folder), vdd, amplitude, decks.MERGED_NETLIST, supply)),
                        ("regulator", Runs(Path(folder), vdd, amplitude, decks.MERGED_NETLIST, None))):
        keep = found["standin"][1] if found else None
        locks, code, points, failures, shares = band_points(runs, vco, band, label, range(3), fallback=True,
                                                            keep=keep)
        for index, share in enumerate(shares):
            print(f"trim_share_{label}_c{index} = {share:.5f}")
        row_lines(label, locks, code, points, failures)
        if code is None:
            raise BenchError(f"no code locks on the {label} deck")
        found[label] = (locks, code, points, shares)

    # Code frequencies and edges
    moves = [first - second for first, second in zip(found["standin"][3], found["regulator"][3])
             if math.isfinite(first) and math.isfinite(second)]
    if moves:
        print(f"share_move_pct = {100 * max(moves, key=abs):.3f}")
    for index in range(3):
        if index not in found["standin"][2] or index not in found["regulator"][2]:
            print(f"divider: {POINTS[index]}: no comparison, a deck gave no edges", file=sys.stderr)
            continue
        first, second = found["standin"][2][index], found["regulator"][2][index]
        half = (second["high"] - second["low"]) / 2
        for edge in ("low", "high"):
            print(f"{edge}_move_pct_{POINTS[index]} = {100 * (first[edge] - second[edge]) / half:.2f}")


def sweep(kind, folder, vdd, amplitude):
    supply, gate = supply_file(folder, decks.MERGED_NETLIST)
    supply_file(folder, "blocks.spice")
    runs = Runs(Path(folder), vdd, amplitude, decks.MERGED_NETLIST, supply)
    if kind == "bands":
        vco, chosen, _ = vco_table(folder, vdd, gate, chosen=list(range(BANDS)))
        for band in chosen:
            locks, code, points, failures, _ = band_points(runs, vco, band, f"b{band}", range(3))
            row_lines(f"b{band}", locks, code, points, failures)
        return

    vco, _, nearest = vco_table(folder, vdd, gate, target_only=SEED_RATIO * REFERENCE_HZ)
    band = nearest[SEED_RATIO * REFERENCE_HZ]
    print(f"band = {band}")
    if kind == "supply":
        supply_sweep(folder, vdd, amplitude, vco, band)
        return
    if kind == "amplitude":
        for share in AMPLITUDES:
            label = f"a{round(100 * share)}"
            scaled = Runs(Path(folder), vdd, share * vdd, decks.MERGED_NETLIST, supply)
            locks, code, points, failures, _ = band_points(scaled, vco, band, label, (1,), fallback=True)
            row_lines(label, locks, code, points, failures)
        return

    locks, code, points, failures, _ = band_points(runs, vco, band, "tones", (1,), fallback=True)
    row_lines("tones", locks, code, points, failures)
    if code is None or 1 not in points:
        raise BenchError("no kept code or no edges at mid-window, so no sideband run")
    gains = sideband_run(runs, band, vco[(band, 1)], code, points[1]["vdiv_start"])
    for (frequency, _), (gain, shift) in zip(TONES, gains):
        print(f"gain_{frequency / 1e6:.0f}mhz = {gain:.4f}")
        print(f"shift_{frequency / 1e6:.0f}mhz_deg = {shift:.2f}")
    pole = divider.adler_pole([frequency for frequency, _ in TONES], [gain for gain, _ in gains])
    figures = points[1]
    half = (figures["high"] - figures["low"]) / 2
    offset = (figures["vco_hz"] - (figures["high"] + figures["low"]) / 2) / half
    print(f"pole_mhz = {pole / 1e6:.1f}")
    print(f"pole_from_edges_mhz = {half * math.sqrt(max(0.0, 1 - offset ** 2)) / 1e6:.1f}")


def row_lines(label, locks, code, points, failures):
    print(f"trim_map_{label} = {trim_map(locks)}")
    if code is not None:
        print(f"trim_{label} = {code}")
    for index, figures in sorted(points.items()):
        point_lines(f"{label}_{POINTS[index]}", figures)
    for line in failures:
        print(f"divider: {line}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Divider locking range against its tracking error")
    parser.add_argument("--corner", help=decks.CORNER_HELP)
    parser.add_argument("--amplitude", type=float, help="injection swing in V; the supply when unset")
    parser.add_argument("--seeds", type=int, help="mismatch seeds; mmsamples when unset")
    parser.add_argument("--workers", type=int, default=1,
                        help=f"outside CI: bands and seeds run at once, at most {MAX_WORKERS}")
    parser.add_argument("--sweep", choices=("bands", "amplitude", "sideband", "supply"),
                        help="outside CI: every band, the injection amplitude, the sideband transfer, or the "
                             "stand-in for the bias and regulator against the blocks")
    parser.add_argument("--ends", action="store_true",
                        help="outside signoff: read each end of the trim's run again by one chirp across f_vco, as "
                             "the logic's 32 ns window judges a code")
    parser.add_argument("--at", action="append", default=[], metavar="KEY=VALUE",
                        help="outside signoff: vdd, temp or a corner parameter set by hand, as signoff sim's --at")
    arguments = parser.parse_args()
    if decks.bench_corner("divider", arguments.corner) is None:
        return 1
    if arguments.workers != 1 and (decks.under_signoff() or arguments.sweep):
        print("divider: --workers is for the bench outside signoff, without --sweep", file=sys.stderr)
        return 1
    if not 1 <= arguments.workers <= MAX_WORKERS:
        print(f"divider: --workers takes 1 to {MAX_WORKERS}", file=sys.stderr)
        return 1

    try:
        at = {key: float(value) for key, value in (item.split("=", 1) for item in arguments.at)}
    except ValueError:
        print(f"divider: --at takes KEY=VALUE with a number, not {arguments.at}", file=sys.stderr)
        return 1
    if at and (decks.under_signoff() or not arguments.corner):
        print("divider: --at is for runs outside signoff, with --corner", file=sys.stderr)
        return 1
    if arguments.ends and (decks.under_signoff() or arguments.sweep):
        print("divider: --ends is for the bench outside signoff, without --sweep", file=sys.stderr)
        return 1

    name = f"divider_{arguments.sweep}" if arguments.sweep else "divider"
    try:
        folder = decks.bench_folder(name, wiring=False, leaves=CELLS, corner=arguments.corner)
        if at:
            point = "_".join(f"{key}{value:g}" for key, value in sorted(at.items()))
            folder = prepare(folder.parent / f"{arguments.corner}_{point}", arguments.corner, at)
            decks.write_netlist(folder, wiring=False, leaves=CELLS)
            decks.write_standins(folder)
    except SimulationError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    parameters = block_decks.header_parameters(folder)
    vdd = parameters["vdd"]
    amplitude = arguments.amplitude if arguments.amplitude is not None else vdd
    count = int(parameters["mmsamples"]) if arguments.seeds is None else arguments.seeds
    try:
        if arguments.sweep:
            sweep(arguments.sweep, folder, vdd, amplitude)
        else:
            results = measure(folder, vdd, parameters, amplitude, range(1, count + 1), arguments.workers,
                              arguments.ends)
            report(results)
            if arguments.workers == 1:
                profile_lines(profile(LEDGER), results["reach"].again)
    except (SimulationError, WaveformError, DividerError, BenchError, ModelError, KeyError, OSError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_minutes = {used / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
