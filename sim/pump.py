import math
import sys
from pathlib import Path

import numpy as np

from sim import divider, noise_budget
from sim.block_decks import ModelError, deck_start, last_solution, level, printed_values, simulate
from sim.spice import SimulationError


# PUMP
# At ss and -40 C Newton fails on most of the pump's operating points in every stepping method, though the pump
# has one operating point there: transients from a cold start and from every pump node at vdd end at the
# same point (doc/failures.md, Model bench). Each point is therefore the last of a DC sweep of temperature from
# 25 C, where it converges, each step starting from the one before.
SWEEP_FROM_C = 25.0
SWEEP_STEP_C = 5.0

# The nominal pump runs on the netlist as drawn, not merged, since the mismatch seeds start from its solution
# and need every node of it
NOMINAL = "blocks.spice"


def operating_point(temperature):
    """An operating point at the corner's temperature, reached by a sweep of temperature from 25 C."""
    if temperature == SWEEP_FROM_C:
        return "op"
    # A step that does not divide the span can leave the sweep's last point off the corner
    steps = (temperature - SWEEP_FROM_C) / SWEEP_STEP_C
    if steps != round(steps):
        raise ModelError(f"{temperature:g} C is not a whole number of {SWEEP_STEP_C:g} C steps from 25 C")
    return f"dc temp {SWEEP_FROM_C:g} {temperature:g} {math.copysign(SWEEP_STEP_C, steps):g}"


# Plain ops by Newton alone. Where Newton fails from the nominal's solution, as it does on some points of every
# seed at ss and -40 C, ngspice's gmin, source and transient stepping take up to half a minute a point and often
# fail too, while the sweep takes 0.5 to 2 s for each point of the deck.
NEWTON_ALONE = "optran 1 0 0 0 0 0"


def attempt_name(point, options, temperature):
    """A seed deck's way to its points, in words."""
    if point != "op":
        return f"the temperature sweep from {SWEEP_FROM_C:g} C"
    if NEWTON_ALONE in options:
        return f"the plain op at {temperature:g} C"
    return f"the op at {temperature:g} C with gmin and source stepping"


def last(vector, point):
    """A vector's value at the operating point: a sweep's last, or an op's only one."""
    return vector if point == "op" else f"{vector}[length({vector}) - 1]"


PUMP_BIAS = ["Vsupply vdd 0 {vdd}", "Vbias_en bias_en 0 {vdd}",
             "Xbias bias_en ibias ibias_vco vdd 0 bias",
             "Nbias_vco_load ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=2 $ the regulator's mirror"]


def pump_circuit():
    """The pump with its bias, each control through 1 kohm from a source, vctrl held by Vhold."""
    # Newton gets 500 iterations a point: with the default 50 a temperature sweep drops to gmin and source
    # stepping from scratch, which fail on some seeds' bias
    lines = [".option itl1=500 itl2=500"] + list(PUMP_BIAS)
    for name, value in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("icp3", 0), ("icp2", 0), ("icp1", 0),
                        ("icp0", 0), ("en", 1), ("preset1", 0), ("preset0", 0)):
        lines += [f"V{name} {name}_s 0 {level(value)}", f"R{name} {name}_s {name} 1k"]
    return lines + ["Xcp up upb dn dnb icp3 icp2 icp1 icp0 en preset1 preset0 ibias vctrl vdd 0 cp",
                    "Vhold hold 0 0.35", "Rhold hold vctrl 1m",
                    "Vservo servo 0 0", f"Rservo servo {SERVO_NODE} {SERVO_OPEN}"]


# SERVO
# The down servo keeps its level on a capacitor while a source is steered or the pump is in standby, which a DC
# point cannot: every such point holds the level at the value of the parked point before it, through Rservo.
SERVO_NODE = "xcp.hold"
SERVO_OPEN = "1e15"
SERVO_SHUT = "1m"


def servo_level(point):
    """Control lines that hold the servo's level at its value in the point just run."""
    return [f"let servo_value = {last(f'v({SERVO_NODE})', point)}", 'set servo_level = "$&servo_value"',
            "alter Vservo dc = $servo_level", f"alter Rservo = {SERVO_SHUT}"]


def parked(point, vdd, *record):
    """Control lines of a parked point, the servo free, that leave its level held for the points after; record,
    lines run at the point."""
    return (steer(False, False, vdd) + [f"alter Rservo = {SERVO_OPEN}", point, *record] + servo_level(point)
            + ["destroy all"])


def held_level(path):
    """The servo's level in a parked solution written by wrdata."""
    values = last_solution(path, lambda name: name == SERVO_NODE)
    if SERVO_NODE not in values:
        raise ModelError(f"{path}: no {SERVO_NODE} in the parked solution")
    return values[SERVO_NODE]


def steer(up, dn, vdd):
    return [f"alter Vup dc = {vdd if up else 0}", f"alter Vupb dc = {0 if up else vdd}",
            f"alter Vdn dc = {vdd if dn else 0}", f"alter Vdnb dc = {0 if dn else vdd}"]


def code_bits(code, vdd):
    return [f"alter Vicp{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def pump_points(point, tag, vdd):
    """Control lines echoing the up and down currents at the held voltage, as iup_TAG_ua and idn_TAG_ua, the
    servo's level held at its parked value there."""
    return parked(point, vdd) + steer(True, False, vdd) + [
        point, f"let value = {last('i(vhold)', point)} * 1e6", f"echo iup_{tag}_ua = $&value", "destroy all"
    ] + steer(False, True, vdd) + [
        point, f"let value = -{last('i(vhold)', point)} * 1e6", f"echo idn_{tag}_ua = $&value", "destroy all"]


def standby_point(point, tag, vdd):
    """Control lines echoing the standby leakage on vctrl as leak_TAG_na, the pump left in standby: the detector
    holds up and dn low and the pump's enable is low. Positive leakage drains vctrl."""
    return steer(False, False, vdd) + ["alter Ven dc = 0", point, f"let value = -{last('i(vhold)', point)} * 1e9",
                                       f"echo leak_{tag}_na = $&value", "destroy all"]


def pump_run(folder, vdd, temperature, codes, voltages, noise_code, noise_voltage):
    """Up and down currents by operating points, standby leakage, and the pump's noise with both on."""
    lines = deck_start("Pump with its bias", NOMINAL) + pump_circuit() + [
        "Hsense sense 0 Vhold 1", "Rsense sense 0 1meg", "Vnoise_in noise_in 0 dc 0 ac 1",
        "Rnoise_in noise_in 0 1k"]

    point = operating_point(temperature)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += code_bits(code, vdd)
        for index, voltage in enumerate(voltages):
            control += [f"alter Vhold dc = {voltage:.5f}"] + pump_points(point, f"{code}_{index}", vdd)

    for index, voltage in enumerate(voltages):
        control += [f"alter Vhold dc = {voltage:.5f}"] + standby_point(point, index, vdd)

    # Both currents parked at the noise point, the detector run's start, and both on, the noise run's
    noise_point = [f"alter Ven dc = {vdd}", f"alter Vhold dc = {noise_voltage:.5f}"] + code_bits(noise_code, vdd)
    control += noise_point + parked(point, vdd, "wrdata pump_parked.txt all")
    control += steer(True, True, vdd) + [point, "wrdata pump_both.txt all", "destroy all"]
    log = simulate(folder, "pump", lines + control + [".endc", ".end"])
    printed = printed_values(log)

    # Noise with both sources on, as during the detector's reset pulse. Its own operating point fails at ss and
    # -40 C, so it starts from the sweep's.
    both = last_solution(Path(folder) / "pump_both.txt", lambda name: "#" not in name)
    noise_lines = lines + [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in both.items())]
    control = [".control", "set wr_singlescale", "set wr_vecnames"] + noise_point + steer(True, True, vdd)
    control += [f"alter Vservo dc = {held_level(Path(folder) / 'pump_parked.txt'):.6g}", f"alter Rservo = {SERVO_SHUT}"]
    control += ["noise v(sense) Vnoise_in dec 10 1e3 1e9", "setplot previous",
                "wrdata pump_noise.txt onoise_spectrum"]
    simulate(folder, "pump_noise", noise_lines + control + [".endc", ".end"])

    currents = {}
    for code in codes:
        for index, voltage in enumerate(voltages):
            currents[(code, index)] = (printed[f"iup_{code}_{index}_ua"] * 1e-6,
                                       printed[f"idn_{code}_{index}_ua"] * 1e-6)
    leakage = [printed[f"leak_{index}_na"] * 1e-9 for index in range(len(voltages))]
    return currents, leakage, noise_budget.read_spectrum(Path(folder) / "pump_noise.txt")


def parked_solution(folder, vdd, temperature, code, voltage):
    """The pump's parked solution at a code and a held control voltage, written to pump_start.txt, for a
    transistor run to start from after a calibration that it leaves out."""
    point = operating_point(temperature)
    control = [".control", "set wr_singlescale", "set wr_vecnames"] + code_bits(code, vdd) + [
        f"alter Vhold dc = {voltage:.5f}"] + parked(point, vdd, "wrdata pump_start.txt all")
    simulate(folder, "pump_start", deck_start("Pump parked", NOMINAL) + pump_circuit() + control + [".endc", ".end"])
    path = Path(folder) / "pump_start.txt"
    held_level(path)
    return path


def seed_pump_run(folder, name, netlist, vdd, temperature, code, voltage, start=None, grid=None):
    """Up and down currents and standby leakage at one point on a netlist with mismatch drawn, and the parked
    solution that a detector run starts from, in NAME_parked.txt. With grid, a list of codes and one of control
    voltages, the up and down currents at each code and voltage too, as pump_run gives them.

    Newton fails on some seeds' operating points even at 25 C, so they start from the nominal pump's parked
    solution, the file start, as a nodeset. Away from 25 C that solution is the corner's, and the deck runs as
    plain ops from it first. Where one of them stops, the whole deck runs again with the temperature sweep, and
    where the sweep stops (some seeds' bias at 125 C), with ops that may step gmin and the sources."""
    attempts = [(operating_point(temperature), [])]
    nodeset = []
    if start is not None:
        values = last_solution(start, lambda node: "#" not in node and not node.startswith("i("))
        nodeset = [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())]
        if attempts[0][0] != "op":
            attempts = [("op", [NEWTON_ALONE])] + attempts + [("op", [])]
    codes, voltages = grid if grid else ([], [])

    for number, (point, options) in enumerate(attempts):
        control = [".control"] + options + ["set wr_singlescale", "set wr_vecnames"]
        for grid_code in codes:
            control += code_bits(grid_code, vdd)
            for index, grid_voltage in enumerate(voltages):
                control += [f"alter Vhold dc = {grid_voltage:.5f}"] + pump_points(point, f"{grid_code}_{index}", vdd)
        control += [f"alter Vhold dc = {voltage:.5f}"]
        control += code_bits(code, vdd) + pump_points(point, "seed", vdd) + standby_point(point, "seed", vdd)
        control += [f"alter Ven dc = {vdd}"] + parked(point, vdd, f"wrdata {name}_parked.txt all")
        try:
            log = simulate(folder, name, deck_start(f"Pump {name}", netlist) + nodeset + pump_circuit() + control
                           + [".endc", ".end"])
        except SimulationError:
            if number == len(attempts) - 1:
                raise
            print(f"{name}: {attempt_name(*attempts[number], temperature)} stopped; "
                  f"{attempt_name(*attempts[number + 1], temperature)} follows", file=sys.stderr)
            continue
        printed = printed_values(log)
        figures = {"up_a": printed["iup_seed_ua"] * 1e-6, "down_a": printed["idn_seed_ua"] * 1e-6,
                   "leakage_a": printed["leak_seed_na"] * 1e-9}
        if grid:
            figures["currents"] = {(grid_code, index): (printed[f"iup_{grid_code}_{index}_ua"] * 1e-6,
                                                        printed[f"idn_{grid_code}_{index}_ua"] * 1e-6)
                                   for grid_code in codes for index in range(len(voltages))}
        return figures


# MISMATCH SEEDS
# Mismatch of the pump seeds: every device of the detector, pump and bias
PUMP_MISMATCH = {"pfd": "N", "cp": "N", "bias": "N"}


def seed_netlist(folder, text, seed, sigma):
    """blocks_seedN.spice: the netlist with one seed's mismatch on the detector, pump and bias."""
    name = f"blocks_seed{seed}.spice"
    (Path(folder) / name).write_text(divider.mismatch_text(text, seed, sigma, PUMP_MISMATCH)[0])
    return name


# HOLD WITH DN ON
# dn rises after a short parked stretch and stays on to the end. vctrl sits on a large capacitor fed through a
# large resistor, so a down current of 50 uA moves it by 3 mV over the hold.
HOLD_ON = 1e-9
HOLD_LENGTH = 60e-9
HOLD_SETTLE = 5e-9
HOLD_EDGE = 20e-12
CONTROL_CAPACITANCE = "1n"


def hold_lines(title, netlist, parked, vdd, code, voltage):
    """The pump and its bias, dn held on from HOLD_ON, vctrl on a large capacitor whose current Vdown_meter
    reads as the down current.

    The run starts from its own operating point, which is the parked point, with the parked solution as a
    nodeset. A start from uic and an .ic of that solution leaves the devices' internal nodes at 0 V, and their
    first picoseconds move the dummy node by about 15 mV, which its 50 kohm and 0.2 pF hold for tens of ns."""
    values = last_solution(parked, lambda name: name.startswith(("xcp.", "xbias.")) or name in ("ibias", "vctrl"))
    lines = deck_start(title, netlist) + [
        ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in values.items())]
    lines += list(PUMP_BIAS)
    stop = HOLD_ON + HOLD_LENGTH
    lines += [f"Vdn dn 0 pwl(0 0 {HOLD_ON:.4e} 0 {HOLD_ON + HOLD_EDGE:.4e} {vdd} {stop:.4e} {vdd})",
              f"Vdnb dnb 0 pwl(0 {vdd} {HOLD_ON:.4e} {vdd} {HOLD_ON + HOLD_EDGE:.4e} 0 {stop:.4e} 0)",
              "Vup up 0 0", "Vupb upb 0 {vdd}", "Ven en 0 {vdd}", "Vlow low 0 0"]
    bits = " ".join("en" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    return lines + [f"Xcp up upb dn dnb {bits} en low low ibias vctrl vdd 0 cp",
                    f"Vcontrol control 0 {voltage:.5f}", "Rcontrol control vctrl_cap 1meg",
                    "Vdown_meter vctrl_cap vctrl 0", f"Cctrl vctrl_cap 0 {CONTROL_CAPACITANCE}"]


HOLD_VECTORS = ("v(xcp.dummy)", "v(vctrl)", "i(vdown_meter)")


def mean_over(time, value, begin, end):
    """The time average of a sampled waveform from begin to end, linear between samples."""
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, value), points) / (end - begin))


def hold_figures(table, on=HOLD_ON, length=HOLD_LENGTH, settle=HOLD_SETTLE):
    """The largest |v(dummy) - v(vctrl)| over the hold and after its first settle seconds, and the down current's
    change from the hold's first ns to its last, as a share of the first. The first ns starts once dn's edge
    has ended."""
    missing = [name for name in ("time",) + HOLD_VECTORS if name not in table]
    if missing:
        raise ModelError(f"the hold run has no {', '.join(missing)}")
    time = table["time"]
    if time[0] > on or time[-1] < on + length * (1 - 1e-9):
        raise ModelError(f"the run covers {time[0]:g} to {time[-1]:g} s, not the hold from {on:g} s for {length:g} s")
    stray = np.abs(table["v(xcp.dummy)"] - table["v(vctrl)"])
    held = (time >= on) & (time <= on + length)
    settled = held & (time >= on + settle)
    if not settled.any():
        raise ModelError("no points in the settled hold")

    first = mean_over(time, table["i(vdown_meter)"], on + HOLD_EDGE, on + HOLD_EDGE + 1e-9)
    last = mean_over(time, table["i(vdown_meter)"], on + length - 1e-9, on + length)
    if not first > 0:
        raise ModelError(f"the down current in the hold's first ns is {first * 1e6:.3f} uA, not positive")
    return {"stray_mv": float(stray[held].max()) * 1e3, "stray_settled_mv": float(stray[settled].max()) * 1e3,
            "down_first_ua": first * 1e6, "down_last_ua": last * 1e6, "down_change_pct": 100 * (last - first) / first}


def hold_worst(seeds):
    """The worst seed and value of each hold figure: the largest stray, the largest change by magnitude."""
    if not seeds:
        raise ModelError("no seeds")
    worst = {}
    for name in ("stray_mv", "stray_settled_mv", "down_change_pct"):
        values = [figures[name] for figures in seeds.values()]
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"a seed's {name} is not finite")
        place = max(range(len(values)), key=lambda index: abs(values[index]))
        worst[name] = (list(seeds)[place], values[place])
    return worst
