import argparse
import sys
from pathlib import Path

from sim.spice import ROOT, SimulationError, figures, prepare, run_deck


def main():
    parser = argparse.ArgumentParser(description="Run a block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    deck = Path(arguments.deck)
    run_dir = prepare(ROOT / "build" / "benches" / f"{deck.stem}_{arguments.corner}", arguments.corner)
    try:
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
