import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sim import waveform  # noqa: E402
from sim.spice import ROOT, figures  # noqa: E402

BUILD = ROOT / "build"
DOC = ROOT / "doc"


def tuning_curves(corner="tt"):
    printed = figures((BUILD / "tuning" / corner / "tuning.log").read_text())
    vdd = {"tt": 0.7, "ss": 0.665, "ff": 0.735}[corner]
    controls = [0.15, vdd / 2, vdd - 0.15]
    figure, axes = plt.subplots(figsize=(5.5, 4))
    for band in range(16):
        values = [printed[f"f_{band}_{end}_ghz"] for end in ("low", "mid", "high")]
        axes.plot(controls, values, marker=".", color=plt.cm.viridis(band / 15))
    axes.axhspan(6.0, 8.0, color="0.9")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title(f"Tuning curves, bands 0 (top) to 15, {corner}, schematic")
    figure.tight_layout()
    figure.savefig(DOC / f"tuning_{corner}.png", dpi=90)


def phase_error_track(table, vdd, after):
    reference = waveform.crossings(table["time"], table["v(ref)"], vdd / 2)
    reference = reference[reference > after]
    feedback = waveform.crossings(table["time"], table["v(fb)"], vdd / 2)
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < 2e-9:
            pairs.append((edge, nearest - edge))
    return np.array(pairs)


def lock_transient(corner="tt"):
    folder = BUILD / "loop" / corner
    settle = waveform.read_table(folder / "settle.txt")
    transistor = waveform.read_table(folder / "loop.txt")
    vdd = {"tt": 0.7, "ss": 0.665, "ff": 0.735}[corner]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=False)
    track = phase_error_track(settle, vdd, 9e-9)
    top.plot(track[:, 0] * 1e9, track[:, 1] * 1e12, ".-", label="settling run (behavioural VCO and dividers)")
    track = phase_error_track(transistor, vdd, 9e-9)
    top.plot(track[:, 0] * 1e9, track[:, 1] * 1e12, "o-", label="transistor run, started in lock")
    top.axhline(0, color="0.6", lw=0.8)
    top.set_xlabel("time (ns)")
    top.set_ylabel("fb - ref (ps)")
    top.legend(fontsize=8)

    bottom.plot(settle["time"] * 1e9, settle["v(vctrl)"], lw=0.6, label="vctrl, settling run")
    bottom.plot(transistor["time"] * 1e9, transistor["v(vctrl)"], lw=0.6, label="vctrl, transistor run")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    figure.suptitle(f"Closed loop at 8.0 GHz, {corner}, schematic")
    figure.tight_layout()
    figure.savefig(DOC / f"lock_{corner}.png", dpi=90)


def main():
    for corner in ("tt", "ss", "ff"):
        tuning_curves(corner)
    lock_transient()
    return 0


if __name__ == "__main__":
    sys.exit(main())
