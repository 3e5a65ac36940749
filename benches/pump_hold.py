import argparse
import re
import resource
import sys
from pathlib import Path

from sim import block_decks, calibration, decks, divider, oscillator, pump, waveform
from sim.block_decks import ModelError, OutOfRange, in_order
from sim.spice import ROOT, SimulationError, parse_at, prepare, step_vanished
from sim.waveform import WaveformError

RATIO = 32
WORKERS = 3

# A step limit of 5 ps resolves the dummy node's 2 ns overshoot; 2 ps is the fallback where ngspice stops on a
# rounding remainder at a breakpoint.
STEP_LIMITS = ("5p", "2p")


def run_folder(corner, at):
    name = corner + "".join(f"_{key}_{value:g}" for key, value in at.items())
    return ROOT / "build" / "pump_hold" / re.sub(r"[^\w.+-]", "_", name)


def hold_run(folder, name, netlist, parked, vdd, code, voltage):
    lines = pump.hold_lines(f"Pump hold {name}", netlist, parked, vdd, code, voltage)
    stop = pump.HOLD_ON + pump.HOLD_LENGTH
    for limit in STEP_LIMITS:
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4e} 0 {limit}",
                   f"wrdata {name}.txt v(xcp.dummy) v(vctrl) i(vdown_meter) v(xcp.drive)", ".endc", ".end"]
        try:
            block_decks.simulate(folder, name, lines + control)
            break
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if limit == STEP_LIMITS[-1] or not log.is_file() or not step_vanished(log.read_text()):
                raise
    return pump.hold_figures(waveform.read_table(Path(folder) / f"{name}.txt"))


def seed_run(folder, corner, at, text, seed, parameters, code, voltage):
    """One seed in a run folder of its own: its parked solution at the point, then the hold."""
    seed_folder = prepare(Path(folder) / f"seed{seed}", corner, at)
    netlist = pump.seed_netlist(seed_folder, text, seed, parameters["vthsigma"])
    figures = pump.seed_pump_run(seed_folder, f"pump_seed{seed}", netlist, parameters["vdd"], parameters["temp"],
                                 code, voltage, Path(folder) / "pump_nominal_parked.txt")
    parked = seed_folder / f"pump_seed{seed}_parked.txt"
    figures.update(hold_run(seed_folder, f"hold_seed{seed}", netlist, parked, parameters["vdd"], code, voltage))
    print(f"seed {seed}: stray {figures['stray_mv']:.1f} mV, {figures['stray_settled_mv']:.1f} mV settled, "
          f"down {figures['down_change_pct']:+.2f}%", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description="The dummy node against vctrl with dn held, over the pump seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="set vdd, temp or a parameter of the corner")
    parser.add_argument("--seeds", type=int, help="mismatch seeds; mmsamples when unset")
    parser.add_argument("--code", type=int, help="pump code; the 8 GHz point's when unset")
    parser.add_argument("--vctrl", type=float, help="control voltage; the 8 GHz point's when unset")
    arguments = parser.parse_args()
    if (arguments.code is None) != (arguments.vctrl is None):
        print("pump_hold: give --code and --vctrl together", file=sys.stderr)
        return 1

    try:
        at = parse_at(arguments.at)
        folder = prepare(run_folder(arguments.corner, at), arguments.corner, at)
        decks.write_netlist(folder, wiring=False)
        text = (folder / "blocks.spice").read_text()
        parameters = block_decks.header_parameters(folder)
        vdd = parameters["vdd"]

        # 8 GHZ POINT
        if arguments.code is None:
            found = oscillator.loop_choices(folder, vdd, (RATIO,))
            band = oscillator.kept_band(found, RATIO)
            voltage = found.choices[(RATIO, band)]
            code = calibration.PUMP_TABLE[band][found.classes[(RATIO, band)][1]]
        else:
            code, voltage = arguments.code, arguments.vctrl
        print(f"point: code {code}, vctrl {voltage:.4f} V", file=sys.stderr)
        nominal = pump.seed_pump_run(folder, "pump_nominal", "blocks.spice", vdd, parameters["temp"], code, voltage)

        # SEEDS
        count = int(parameters["mmsamples"]) if arguments.seeds is None else arguments.seeds
        seeds = list(range(1, count + 1))
        results = in_order(lambda seed: seed_run(folder, arguments.corner, at, text, seed, parameters, code,
                                                 voltage), seeds, WORKERS)
        seeds = dict(zip(seeds, results))
        worst = pump.hold_worst(seeds)
    except (SimulationError, WaveformError, ModelError, OutOfRange, divider.DividerError, KeyError, ValueError,
            OSError) as error:
        print(f"pump_hold: {error}", file=sys.stderr)
        return 1

    # FIGURES
    printed = {"pump_code": code, "vctrl_v": voltage, "vthsigma_mv": parameters["vthsigma"] * 1e3,
               "nominal_up_ua": nominal["up_a"] * 1e6, "nominal_down_ua": nominal["down_a"] * 1e6}
    for seed, figures in seeds.items():
        up, down = figures.pop("up_a"), figures.pop("down_a")
        figures.update({"up_ua": up * 1e6, "down_ua": down * 1e6, "leakage_na": figures.pop("leakage_a") * 1e9,
                        "mismatch_pct": 200 * (up - down) / (abs(up) + abs(down))})
        printed.update({f"seed{seed}_{name}": value for name, value in figures.items()})
    for name, (seed, value) in worst.items():
        printed[f"{name.rsplit('_', 1)[0]}_worst_seed"] = seed
        printed[f"{name.rsplit('_', 1)[0]}_worst_{name.rsplit('_', 1)[1]}"] = value
    printed["leakage_worst_na"] = max(figures["leakage_na"] for figures in seeds.values())
    printed["cpu_minutes"] = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                                 for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)) / 60
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
