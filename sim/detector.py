from pathlib import Path

import numpy as np

from sim import waveform
from sim.block_decks import ModelError, deck_start, last_solution, simulate
from sim.pump import PUMP_BIAS


def parked_start(path):
    """An .ic of the pump's and bias's nodes at the pump run's parked point."""
    values = last_solution(path, lambda name: name.startswith(("xcp.", "xbias.")) or name == "ibias")
    return ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in values.items())



def detector_lines(title, netlist, parked, vdd, code, voltage, fb_delay=0.0):
    """Detector into the pump at a held control voltage, ref and fb at 250 MHz through 200 ohm, starting with uic
    from the pump run's parked solution. The transient's operating point fails at ss and -40 C as the pump's own
    do, hence the start from the sweep's solution at the same code and control voltage, both currents parked."""
    lines = deck_start(title, netlist) + [
        ".option rshunt=1e10", parked_start(parked),
        ".ic v(xpfd.up_y)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.up_x)={vdd} v(xpfd.dn_x)={vdd}"] + PUMP_BIAS + [
        "Vref ref_s 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)", "Rref ref_s ref 200",
        f"Vfb fb_s 0 pulse(0 {{vdd}} {1e-9 + fb_delay:.6e} 30p 30p 1.97n 4n)", "Rfb fb_s fb 200",
        "Ven en 0 {vdd}", "Vlow low 0 0", "Cw_ref ref 0 {cwire}", "Cw_fb fb 0 {cwire}"]
    bits = " ".join("en" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    return lines + ["Xpfd ref fb en up upb dn dnb lk vdd 0 pfd",
                    f"Xcp up upb dn dnb {bits} en low low ibias vctrl vdd 0 cp",
                    f"Vctrl hold 0 {voltage:.5f}", "Rctrl hold vctrl 100"]


def detector_run(folder, vdd, code, voltage):
    """Reset pulse width with coincident edges, and the input edges' capacitance and slope."""
    lines = detector_lines("Detector into the pump", "blocks.spice", Path(folder) / "pump_parked.txt", vdd, code,
                           voltage)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 12.5n 0 2p uic",
               "wrdata detector.txt v(ref) v(fb) v(up) v(dn) i(vref) i(vfb)"]
    simulate(folder, "detector", lines + control + [".endc", ".end"])
    table = waveform.read_table(Path(folder) / "detector.txt")
    return detector_figures(table, vdd, edge=9e-9)


def detector_figures(table, vdd, edge):
    """Pulse widths of up and dn and each input's capacitance and slope at its edge near a given time."""
    time = table["time"]
    figures = {}
    for name in ("up", "dn"):
        rises = waveform.crossings(time, table[f"v({name})"], vdd / 2, "rise")
        falls = waveform.crossings(time, table[f"v({name})"], vdd / 2, "fall")
        rises = rises[(rises > edge - 0.5e-9) & (rises < edge + 1e-9)]
        if rises.size != 1:
            raise ModelError(f"{rises.size} {name} pulses at the edge near {edge:g} s")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise ModelError(f"the {name} pulse does not end")
        figures[f"{name}_width_s"] = float(falls[0] - rises[0])
    for name in ("ref", "fb"):
        window = (time > edge - 0.2e-9) & (time < edge + 0.3e-9)
        charge = -np.trapezoid(table[f"i(v{name})"][window], time[window])
        figures[f"{name}_capacitance_f"] = float(charge / vdd)
        crossing = waveform.crossings(time, table[f"v({name})"], vdd / 2, "rise")
        crossing = crossing[np.abs(crossing - edge) < 0.2e-9]
        if crossing.size != 1:
            raise ModelError(f"no single {name} edge near {edge:g} s")
        figures[f"{name}_slope_v_per_s"] = float(np.interp(crossing[0], time[1:], np.diff(table[f"v({name})"])
                                                           / np.diff(time)))
    if figures["ref_capacitance_f"] <= 0 or figures["fb_capacitance_f"] <= 0:
        raise ModelError("an input edge drew no charge")
    return figures

