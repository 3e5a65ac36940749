import re
import subprocess
import sys

from sim import decks
from sim.spice import ROOT

# The timescale comes from the first model file, so it leads every compile.
MODELS = ["model/settings.sv", "rtl/pll_ctrl.sv", "model/vco.sv", "model/cp.sv", "model/lpf.sv",
          "model/pfd.sv", "model/ilfd.sv", "model/chkdiv.sv", "model/divm.sv", "model/pll_model.sv"]
BENCH = "benches/logic_tb.sv"
RESET_BENCH = "benches/logic_reset_tb.sv"

CASES = ["cold_n32", "cold_n24", "band_unreachable", "divider_no_lock", "divider_pulled", "m_write_in_lock",
         "coh_random_bit", "trim_edges", "beat_250mhz", "lock_loss_recovery", "standby_exit",
         "reset_mid_calibration", "lock_timeout", "window_fails_twice", "register_override", "gain_lowest",
         "gain_highest", "count_top", "dead_band", "ring_not_started", "trim_all_codes", "divider_dead",
         "divider_wrong_ratio"]

# The model bench's fitted parameters at slow_hot and ff, the lowest and highest VCO gain of its fits
SLOW_HOT = {"vdd": 0.665, "rspread": 1.2, "cspread": 1.2, "cp_base_ua": 28.10, "cp_step_ua": 3.184,
            "cp_mismatch": -0.00508, "cp_leakage_na": 0.0126, "pfd_reset_delay_ps": 60.30,
            "ilfd_lock_share": 0.08455, "ilfd_mismatch": -0.00404, "vco_fastest_ghz": 8.618,
            "vco_band_step": 0.06899, "vco_gain_per_v": 0.2441, "vco_curvature_per_v2": 0.1962}
FF = {"vdd": 0.735, "rspread": 0.8, "cspread": 0.8, "cp_base_ua": 48.88, "cp_step_ua": 5.620,
      "cp_mismatch": -0.00652, "cp_leakage_na": 0.0457, "pfd_reset_delay_ps": 41.25,
      "ilfd_lock_share": 0.07434, "ilfd_mismatch": 0.06583, "vco_fastest_ghz": 10.535,
      "vco_band_step": 0.04785, "vco_gain_per_v": 0.6222, "vco_curvature_per_v2": 0.08032}
CASE_SETTINGS = {"gain_lowest": SLOW_HOT, "gain_highest": FF}

# The cold start at N = 32 gives the recorded cold-start figures.
FIGURE_CASE = "cold_n32"

CASE_LINE = re.compile(r"^case (\S+) failures = (\d+)$")
FIGURE_LINE = re.compile(r"^figure ([a-z_]+) = (-?\d+(?:\.\d+)?)$")
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")


class LogicError(RuntimeError):
    pass


# LOG PARSING
def parse_case(name, log):
    """Failed checks and figures of one case's log; a missing or garbled result line raises."""
    results = []
    figures = {}
    for line in log.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise LogicError(f"{name}: garbled result line '{line}'")
            results.append((match.group(1), int(match.group(2))))
        elif line.startswith("figure "):
            match = FIGURE_LINE.match(line)
            if not match:
                raise LogicError(f"{name}: garbled figure line '{line}'")
            figures[match.group(1)] = float(match.group(2))
    if len(results) != 1:
        raise LogicError(f"{name}: {len(results)} result lines")
    if results[0][0] != name:
        raise LogicError(f"{name}: result for case '{results[0][0]}'")
    return results[0][1], figures


def parse_reset(log):
    values = []
    for line in log.splitlines():
        if line.startswith("reset_unknowns"):
            match = RESET_LINE.match(line)
            if not match:
                raise LogicError(f"reset: garbled line '{line}'")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise LogicError(f"reset: {len(values)} reset_unknowns lines")
    return values[0]


def failed_checks(log):
    return [line for line in log.splitlines() if line.startswith(("check failed", "ERROR"))]


# RUNS
def compile_bench(folder, top, sources, output):
    command = ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", top, "-o", str(folder / output)]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{output}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed for {top}:\n{result.stderr}")


def simulate(folder, image, arguments, log_name):
    result = subprocess.run(["vvp", "-n", image] + arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp failed for {log_name}:\n{result.stderr}")
    return log


def main():
    folder = decks.command_folder("logic")
    failures = 0
    figures = {}
    try:
        compile_bench(folder, "logic_tb", MODELS + [BENCH], "logic_tb.vvp")
        compile_bench(folder, "logic_reset_tb", ["model/settings.sv", "rtl/pll_ctrl.sv", RESET_BENCH], "reset.vvp")
        unknowns = parse_reset(simulate(folder, "reset.vvp", [], "reset.log"))
        for name in CASES:
            settings = [f"+{setting}={value}" for setting, value in CASE_SETTINGS.get(name, {}).items()]
            log = simulate(folder, "logic_tb.vvp", [f"+case={name}"] + settings, f"{name}.log")
            count, printed = parse_case(name, log)
            failures += count
            if name == FIGURE_CASE:
                figures = printed
            print(f"logic case {name}: {count} failed checks")
            for line in failed_checks(log):
                print(f"  {name}: {line}", file=sys.stderr)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("cold_start_cycles", "cold_start_us", "locked_cycles"):
        if name not in figures:
            print(f"logic: {FIGURE_CASE} printed no {name}", file=sys.stderr)
            return 1
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cold_start_cycles = {figures['cold_start_cycles']:.0f}")
    print(f"cold_start_us = {figures['cold_start_us']:.3f}")
    print(f"locked_cycles = {figures['locked_cycles']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
