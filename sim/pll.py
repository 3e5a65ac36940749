import os
from dataclasses import dataclass, replace

import numpy as np
from pathlib import Path

from sim import waveform
from sim.spice import ROOT, SimulationError, corner_settings, prepare, run_deck

LEAVES = ["pfd", "cp", "lpf", "bias", "vreg", "vco", "ilfd", "chkdiv", "divm", "outbuf"]
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
SPINE_LOAD = "60f"
FILTER_NODE = "xlpf.zero"

# The pump's preset levels as fractions of vdd, for codes 1 to 3
PRESET_FRACTION = {1: 0.2 / 0.7, 2: 0.5, 3: 0.5 / 0.7}

# Pump current code for each band, holding Icp Kvco / N within 30% of its value for fc = 9 MHz (Icp R Kvco /
# 2 pi N with R = 10 kohm) over the bands that 6 to 8 GHz uses at the three corners, from the tuning bench's
# Kvco. A corner needs other bands for the same frequency, so the table also absorbs the corner's spread.
PUMP_TABLE = [5, 5, 4, 3, 2, 2, 2, 2, 1, 1, 1, 1, 1, 0, 0, 0]

PLL_PORTS = ("ref " + " ".join(f"therm{k}" for k in range(14, -1, -1))
             + " trim2 trim1 trim0 icp3 icp2 icp1 icp0 m2 m1 m0 preset1 preset0"
             + " bias_en vco_en div_en cp_en pfd_en inj_en chk_en sel div_rst"
             + " out fb lk coh1 coh0 cnt_clk vctrl vdd vss")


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


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supply():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return float(corner_settings(corner_name())["vdd"])


def run_folder(bench):
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / bench / corner_name()
    return prepare(folder, corner_name())


def write_netlist(folder, wiring=True, leaves=LEAVES):
    """blocks.spice: the leaf cells (signoff's own under signoff), then the wiring."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        cells = Path(netlist).read_text()
    else:
        cells = "\n".join((ROOT / "blocks" / f"{leaf}.sp").read_text() for leaf in leaves)
    top = (ROOT / "blocks" / "pll.sp").read_text() if wiring else ""
    (Path(folder) / "blocks.spice").write_text(cells + "\n" + top)


# LOGIC STAND-IN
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


# A noiseless run would leave the rings at their metastable points, so each starts from an unbalanced node.
START_KICK = [".ic v(xpll.xvco.a0)=0.15 v(xpll.xvco.b0)=0.3 v(xpll.xilfd.x)=0.15 v(xpll.xilfd.xb)=0.3"]


def deck_text(title, body, control, swapped=(), codes=None):
    """A deck around the pll; blocks named in swapped are replaced by their behavioural stand-ins."""
    lines = [title, ".include header.spice"]
    if swapped:
        lines += [f".param divider_ratio={12 + codes.m}", swap_standins(swapped)]
    lines += [".include blocks.spice", ".include standins.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += body + START_KICK
    lines += [f"Xpll {PLL_PORTS} pll", f"Cspine out vss {{{SPINE_LOAD}*cspread}}"]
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


def write_standins(folder):
    (Path(folder) / "standins.spice").write_text((ROOT / "benches" / "standins.sp").read_text())


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.cir"
    deck.write_text(text)
    return run_deck(deck, folder)


# COUNTING RUNS
def filter_start(voltage, prefix="xpll."):
    """Initial filter voltage. Every transistor run starts from uic, since the TSPC dividers have no DC
    operating point, and a preset would take five filter time constants (500 ns) to charge C1."""
    return f".ic v(vctrl)={voltage:.5f} v({prefix}{FILTER_NODE})={voltage:.5f}"


# From a cold start the VCO is within 0.15% of its final frequency after 2.5 ns and the divider is steady after
# 4 ns, so counting runs measure over the windows below.
VCO_WINDOW = (2.5e-9, 4.5e-9)
DIVIDER_WINDOW = (4.0e-9, 7.0e-9)

_runs = {}


def free_run(folder, codes, preset=2, held=None, inject=True, divider=True, name="count"):
    """VCO and divider frequencies with the pump parked and vctrl set by the preset or held at a voltage.

    Runs are kept by their settings, so a count that the band search made serves the oscillator fit too.
    """
    key = (str(folder), codes.band, codes.trim if divider else None, preset, held,
           inject if divider else None, divider)
    if key not in _runs:
        _runs[key] = counting_run(folder, codes, preset, held, inject, divider, name)
    return _runs[key]


def counting_run(folder, codes, preset, held, inject, divider, name):
    vdd = supply()
    body = static_codes(codes, vdd)
    if held is None:
        preset_bits = bits(preset, 2)
        body += [filter_start(PRESET_FRACTION[preset] * vdd)]
    else:
        preset_bits = [0, 0]
        body += [filter_start(held)]
    body += [f"Vpreset1 preset1 0 {level(preset_bits[0], vdd)}",
             f"Vpreset0 preset0 0 {level(preset_bits[1], vdd)}",
             "Vref ref 0 0", f"Vcp_en cp_en 0 {level(held is None, vdd)}", "Vpfd_en pfd_en 0 0",
             "Vchk_en chk_en 0 0", "Vsel sel 0 0",
             f"Vdiv_rst div_rst 0 {vdd}", f"Vinj_en inj_en 0 {level(inject, vdd)}"]
    body += [step("bias_en", vdd, False, 10e-12), step("vco_en", vdd, False, 10e-12),
             step("div_en", vdd, False if divider else True, 10e-12 if divider else 1.0)]
    start, stop = DIVIDER_WINDOW if divider else VCO_WINDOW
    control = [f"tran 1p {stop:.4e} 0 1p uic", "wrdata free.txt v(xpll.op) v(xpll.i) v(vctrl)"]
    simulate(folder, name, deck_text(f"pll {name}", body, control))
    table = waveform.read_table(Path(folder) / "free.txt")
    vco = waveform.frequency(table["time"], table["v(xpll.op)"], vdd / 2, start=start)
    result = {"vco_hz": vco, "vctrl": float(table["v(vctrl)"][-1])}
    if divider:
        result["divider_hz"] = waveform.frequency(table["time"], table["v(xpll.i)"], vdd / 2, start=start)
    return result


def held_for(folder, codes, target_hz, guess, slope, steps=1):
    """Secant steps on the held vctrl until the transistor VCO runs at target_hz."""
    voltage = guess
    frequency = free_run(folder, codes, held=voltage, name="held0")["vco_hz"]
    for index in range(1, steps + 1):
        next_voltage = voltage - (frequency - target_hz) / slope
        next_frequency = free_run(folder, codes, held=next_voltage, name=f"held{index}")["vco_hz"]
        if next_frequency != frequency:
            slope = (next_frequency - frequency) / (next_voltage - voltage)
        voltage, frequency = next_voltage, next_frequency
    return voltage, frequency


def window_count(frequency_hz, divide=8, cycles=16):
    """What the logic's counter reads: cnt_clk periods in a window of reference cycles."""
    return int(frequency_hz * cycles * REFERENCE_PERIOD / divide)


def band_search(folder, codes, target_hz):
    """Binary search on the count at mid-window, then the nearer of the two neighbours."""
    target = window_count(target_hz)
    counts = {}

    def count(band):
        if band not in counts:
            run = free_run(folder, replace(codes, band=band), preset=2, divider=False,
                           name=f"band{band}")
            counts[band] = window_count(run["vco_hz"])
        return counts[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band + bit) >= target:
            band += bit
    if band < 15 and abs(count(band + 1) - target) < abs(count(band) - target):
        band += 1
    return band, counts


def trim_search(folder, codes):
    """Binary trim search with injection off, moving the divider towards half the VCO."""
    results = {}

    def error(trim):
        if trim not in results:
            run = free_run(folder, replace(codes, trim=trim), preset=2, inject=False,
                           name=f"trim{trim}")
            results[trim] = 2 * run["divider_hz"] - run["vco_hz"]
        return results[trim]

    trim = 4
    for bit in (2, 1):
        if error(trim) > 0:
            trim -= bit
        else:
            trim += bit
    if trim < 7 and abs(error(trim + 1)) < abs(error(trim)):
        trim += 1
    elif trim > 0 and abs(error(trim - 1)) < abs(error(trim)):
        trim -= 1
    return trim, results


def pick_codes(folder, target_hz=8e9, m=4):
    codes = Codes(m=m)
    band, band_counts = band_search(folder, codes, target_hz)
    codes = replace(codes, band=band, icp=PUMP_TABLE[band])
    trim, trim_errors = trim_search(folder, codes)
    return replace(codes, trim=trim), {"bands": band_counts, "trims": trim_errors}



# OSCILLATOR FIT
def oscillator_fit(folder, codes, known=None):
    """Quadratic f(vctrl) of the transistor VCO at one band, from the three preset voltages."""
    points = dict(known or {})
    for preset in (1, 2, 3):
        if preset not in points:
            run = free_run(folder, codes, preset=preset, divider=False, name=f"fit{preset}")
            points[preset] = (run["vctrl"], run["vco_hz"])
    (v1, f1), (v2, f2), (v3, f3) = (points[k] for k in (1, 2, 3))
    slope_low = (f2 - f1) / (v2 - v1)
    slope_high = (f3 - f2) / (v3 - v2)
    curve = (slope_high - slope_low) / (v3 - v1)
    gain = slope_low + curve * (v2 - v1)
    return {"vzero": v2, "fzero": f2, "gain": gain, "curve": curve}


def control_for(fit, target_hz):
    """The vctrl at which the fitted oscillator runs at target_hz, by Newton steps from the middle."""
    voltage = fit["vzero"]
    for _ in range(20):
        offset = voltage - fit["vzero"]
        error = fit["fzero"] + fit["gain"] * offset + fit["curve"] * offset ** 2 - target_hz
        slope = fit["gain"] + 2 * fit["curve"] * offset
        if slope <= 0:
            raise SimulationError("oscillator fit does not rise with vctrl")
        voltage -= error / slope
    return voltage


# CLOSED LOOP
@dataclass(frozen=True)
class Sequence:
    """Times of the logic stand-in's moves: release the divider, then close the loop before fb's first edge."""
    start: float = 10e-12
    release: float = 8.0e-9
    close: float = 9.0e-9


LOOP_VECTORS = f"v(ref) v(fb) v(xpll.op) v(vctrl) v(xpll.{FILTER_NODE}) i(vdd)"
CORRECTION_THRESHOLD = 8e-12
FILTER_C1, FILTER_C2 = 10.0, 0.17  # pF, as in the filter; cspread scales both alike


def loop_body(codes, vdd, sequence, reference_delay, held=None):
    """Logic stand-in for the closed loop; with held set, vctrl starts there instead of at the preset."""
    body = static_codes(codes, vdd) + reference_source(vdd, reference_delay)
    if held is None:
        body += [step("preset1", vdd, True, sequence.close), filter_start(PRESET_FRACTION[2] * vdd)]
    else:
        body += ["Vpreset1 preset1 0 0", filter_start(held)]
    body += ["Vpreset0 preset0 0 0", step("pfd_en", vdd, False, sequence.close),
             step("div_rst", vdd, True, sequence.release), "Vchk_en chk_en 0 0", "Vsel sel 0 0"]
    body += [step(name, vdd, False, sequence.start)
             for name in ("bias_en", "cp_en", "vco_en", "div_en", "inj_en")]
    return body


def first_feedback_edge(folder, codes, sequence, held=None, swapped=()):
    """Open-loop transistor run up to fb's first rising edge after the divider's release."""
    vdd = supply()
    stop = sequence.release + 6e-9
    body = loop_body(codes, vdd, replace(sequence, close=1.0), 0.0, held)
    control = [f"tran 2.5p {stop:.4e} 0 2.5p uic", "wrdata first.txt v(fb)"]
    simulate(folder, "first_edge", deck_text("pll first feedback edge", body, control, swapped, codes))
    table = waveform.read_table(Path(folder) / "first.txt")
    edges = waveform.crossings(table["time"], table["v(fb)"], vdd / 2)
    edges = edges[edges > sequence.release]
    if edges.size == 0:
        raise SimulationError("fb never rose after the divider's reset was released")
    if edges[0] < sequence.close:
        raise SimulationError("fb rose before the loop closes; move the sequence")
    return float(edges[0])


def transistor_loop(folder, codes, cycles, initial_error, held=None, sequence=Sequence(), swapped=()):
    """The whole transistor deck for a number of reference cycles after fb's first edge.

    The reference is delayed so that it leads fb's first edge by initial_error. Blocks named in swapped run
    as behavioural stand-ins, for the swap runs.
    """
    vdd = supply()
    first_edge = first_feedback_edge(folder, codes, sequence, held, swapped)
    delay = (first_edge - initial_error) % REFERENCE_PERIOD
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.5e-9
    body = loop_body(codes, vdd, sequence, delay, held)
    control = [f"tran 2.5p {stop:.4e} 0 2.5p uic", f"wrdata loop.txt {LOOP_VECTORS}"]
    simulate(folder, "loop", deck_text("pll closed loop", body, control, swapped, codes))
    return waveform.read_table(Path(folder) / "loop.txt")


def correction(reference, feedback, time, charge, threshold=CORRECTION_THRESHOLD):
    """Cycles whose phase error exceeds the threshold, and how many of them change the filter's charge with the
    error's sign (up when fb lags).

    Each cycle's window starts a tenth of a period before the earlier of its two edges, so it holds that
    cycle's pump pulse whichever edge leads. charge is C1 v(C1) + C2 v(vctrl) in any common unit, since
    charge moving between C1 and C2 through R would otherwise mask a small pulse.
    """
    counted = agreed = 0
    period = np.median(np.diff(reference))
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        error = nearest - edge
        if abs(error) > period / 2 or abs(error) <= threshold:
            continue
        start = min(edge, nearest) - 0.1 * period
        end = start + period
        if start < time[0] or end > time[-1]:
            continue
        step = np.interp(end, time, charge) - np.interp(start, time, charge)
        counted += 1
        agreed += int(np.sign(step) == np.sign(error))
    return counted, agreed


def loop_figures(table, ratio, vdd, after, vco_vector="v(xpll.op)"):
    """Phase error, VCO cycle counts and the correction's sign in every reference cycle after the loop closes."""
    time = table["time"]
    reference = waveform.crossings(time, table["v(ref)"], vdd / 2)
    reference = reference[reference > after]
    feedback = waveform.crossings(time, table["v(fb)"], vdd / 2)
    vco = waveform.crossings(time, table[vco_vector], vdd / 2)
    errors = waveform.phase_errors(reference, feedback)
    counts = waveform.counts_per_cycle(reference, vco)
    charge = FILTER_C1 * table[f"v(xpll.{FILTER_NODE})"] + FILTER_C2 * table["v(vctrl)"]
    counted, agreed = correction(reference, feedback, time, charge)
    figures = {"initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
               "cycles_min": int(counts[-10:].min()), "cycles_max": int(counts[-10:].max()),
               "correction_cycles": counted, "correction_ok": int(counted > 0 and agreed == counted)}
    wander = waveform.locked_wander(reference, feedback, vco, ratio, cycles=10)
    if wander is not None:
        figures["wander_ps"] = wander * 1e12
    return figures


# SETTLING RUN
def settling_body(codes, vdd, fit, sequence, error, ratio):
    """Transistor detector, pump, filter and bias around the behavioural oscillator and dividers."""
    first_edge = sequence.close + 0.5e-9
    offset = fit_cycles(fit, first_edge) / ratio
    body = [line for line in static_codes(codes, vdd) if line.startswith("Vicp")]
    body += reference_source(vdd, (first_edge - error) % REFERENCE_PERIOD)
    body += [step("preset1", vdd, True, sequence.close), "Vpreset0 preset0 0 0",
             step("pfd_en", vdd, False, sequence.close), step("cp_en", vdd, False, sequence.start),
             step("bias_en", vdd, False, sequence.start)]
    body += ["Xbias bias_en ibias ibias_vco vdd vss bias",
             "Nload ibias_vco ibias_vco vss vss nmos_lvt l=40n nfin=2 $ stands in for the regulator's mirror",
             "Xpfd ref fb pfd_en up upb dn dnb lk vdd vss pfd",
             "Xcp up upb dn dnb icp3 icp2 icp1 icp0 cp_en preset1 preset0 ibias vctrl vdd vss cp",
             "Xlpf vctrl vdd vss lpf",
             f"Xoscillator vctrl phase vss vco_model fzero={fit['fzero']:.6e} gain={fit['gain']:.6e}"
             f" curve={fit['curve']:.6e} vzero={fit['vzero']:.5f}",
             f"Xdivider phase fb vdd vss divider_model ratio={ratio} offset={offset % 1:.6f}",
             ".ic v(phase)=0", filter_start(PRESET_FRACTION[2] * vdd, prefix="")]
    return body


def fit_cycles(fit, time):
    """Cycles the preset oscillator completes by time, at the mid-window frequency."""
    return fit["fzero"] * time


def settling_run(folder, codes, fit, cycles, error, sequence=Sequence()):
    vdd = supply()
    stop = sequence.close + 0.5e-9 + cycles * REFERENCE_PERIOD + 0.5e-9
    body = settling_body(codes, vdd, fit, sequence, error, codes.ratio)
    lines = ["pll settling run", ".include header.spice", ".include blocks.spice",
             ".include standins.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0"] + body
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.4e} 0 5p uic",
              f"wrdata settle.txt v(ref) v(fb) v(phase) v(vctrl) v({FILTER_NODE})",
              ".endc", ".end"]
    simulate(folder, "settle", "\n".join(lines) + "\n")
    return waveform.read_table(Path(folder) / "settle.txt")
