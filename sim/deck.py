import argparse
import re
import sys
from pathlib import Path

from sim.spice import ROOT, SimulationError, figures, parse_at, prepare, run_deck


def run_folder(deck, corner, at):
    """Each setting by hand gets a folder of its own, so that runs at two loads can go at once."""
    name = f"{Path(deck).stem}_{corner}" + "".join(f"_{key}_{value:g}" for key, value in at.items())
    return ROOT / "build" / "benches" / re.sub(r"[^\w.+-]", "_", name)


def main():
    parser = argparse.ArgumentParser(description="Run a block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="set vdd, temp or a parameter of the corner, such as cwire=0.3e-15")
    arguments = parser.parse_args()

    deck = Path(arguments.deck)
    try:
        at = parse_at(arguments.at)
        run_dir = prepare(run_folder(deck, arguments.corner, at), arguments.corner, at)
        log = run_deck(deck, run_dir)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    results = figures(log)
    if not results:
        print(f"{deck.name}: no figures printed", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
