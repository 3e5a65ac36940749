import argparse
import re
import sys
from pathlib import Path

from sim import bands, decks, waveform
from sim.spice import ROOT, SimulationError, corner_settings, figures, run_deck

BANDS = 16
POINTS = ("low", "mid", "high")
BLOCK_INCLUDE = re.compile(r"^\.include\s+\S*blocks/\S+\.sp\s*$", re.IGNORECASE | re.MULTILINE)


def band_lists(printed):
    """Frequencies of every band at the three control points; a failed or missing measure fails."""
    failed = sorted(name for name in printed if name.startswith("measure_failed_"))
    if failed:
        raise ValueError(f"{len(failed)} measures failed, first {failed[0]}")
    return [[printed[f"f_{band}_{point}_ghz"] for band in range(BANDS)] for point in POINTS]


def main():
    parser = argparse.ArgumentParser(description="Every band at the ends and middle of the control window")
    parser.add_argument("--corner", help=decks.CORNER_HELP)
    arguments = parser.parse_args()

    corner = decks.bench_corner("tuning", arguments.corner)
    if corner is None:
        return 1
    folder = decks.bench_folder("tuning", wiring=False, leaves=["bias", "vreg", "vco"], corner=corner)

    # The block deck includes the leaf files; under signoff the cells come from its netlist instead.
    deck = (ROOT / "benches" / "tuning.sp").read_text()
    deck = BLOCK_INCLUDE.sub("", deck).replace(".include header.spice",
                                               f".include header.spice\n.include {decks.MERGED_NETLIST}", 1)
    (folder / "tuning.cir").write_text(deck)
    try:
        supply = decks.supply() if decks.under_signoff() else float(corner_settings(corner)["vdd"])
        low, mid, high = band_lists(figures(run_deck(folder / "tuning.cir", folder)))
        results = waveform.tuning_figures(low, mid, high)
        controls = (0.15, supply / 2, supply - 0.15)
        results.update(bands.figures_at(8.0, controls, low, mid, high))
    except (SimulationError, KeyError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    for band in range(BANDS):
        print(f"f_{band}_low_ghz = {low[band]:.4f}")
        print(f"f_{band}_mid_ghz = {mid[band]:.4f}")
        print(f"f_{band}_high_ghz = {high[band]:.4f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
