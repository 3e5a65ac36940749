import re
import sys
from pathlib import Path

from sim import decks, waveform
from sim.spice import ROOT, SimulationError, figures, run_deck

BANDS = 16
BLOCK_INCLUDE = re.compile(r"^\.include\s+\S*blocks/\S+\.sp\s*$", re.IGNORECASE | re.MULTILINE)


def main():
    folder = decks.bench_folder("tuning", wiring=False, leaves=["bias", "vreg", "vco"])

    # The block deck includes the leaf files; under signoff the cells come from its netlist instead.
    deck = (ROOT / "benches" / "tuning.sp").read_text()
    deck = BLOCK_INCLUDE.sub("", deck).replace(".include header.spice",
                                               ".include header.spice\n.include blocks.spice", 1)
    (Path(folder) / "tuning.cir").write_text(deck)
    try:
        printed = figures(run_deck(Path(folder) / "tuning.cir", folder))
        low, mid, high = ([printed[f"f_{band}_{end}_ghz"] for band in range(BANDS)]
                          for end in ("low", "mid", "high"))
        results = waveform.tuning_figures(low, mid, high)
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
