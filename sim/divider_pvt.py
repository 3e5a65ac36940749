import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sim import wire_load
from sim.spice import ROOT

OUTPUTS = ROOT / "build" / "divider_pvt"
DOCUMENT = ROOT / "doc" / "divider.md"
BEGIN = "<!-- BEGIN PVT TABLE: written by python3 -m sim.divider_pvt -->"
END = "<!-- END PVT TABLE -->"

# POINTS
# The Makefile's divider-pvt target runs these; a point is named PROCESS_VDD_TEMP, as in tt_0.70_25.
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = ("0.665", "0.70", "0.735")
TEMPERATURES = ("-40", "25", "125")
RATIOS = (24, 32)

FIGURES = ("band", "vctrl_v", "f_vco_ghz", "free_ghz", "free_offset_pct", "lock_low_ghz", "lock_high_ghz",
           "centre_ghz", "offset_pct", "half_range_pct")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
REASON = re.compile(r"^divider_pvt: (n\d+: )?(.*)$")
ENDING = re.compile(r"^exit (\d+) after (\d+) s$", re.MULTILINE)


# The wire-load report's error, since both reports split their document the same way
ReportError = wire_load.ReportError


# MEASUREMENT
def chirp_figures(f_vco_hz, free_hz, lock_low_hz, lock_high_hz):
    """The divider against the VCO from one chirp, all in input frequency (twice the divider's output).

    free_hz is twice the divider's free-running frequency, as divider_run gives it. The offset is the chirp's
    centre against f_vco, positive where the divider runs fast; the half range is the locking range's half over
    its centre."""
    values = (f_vco_hz, free_hz, lock_low_hz, lock_high_hz)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ReportError(f"frequencies must be finite and positive, not {values}")
    if not lock_low_hz < lock_high_hz:
        raise ReportError(f"the lock's low edge {lock_low_hz:.6g} Hz is not below its high edge "
                          f"{lock_high_hz:.6g} Hz")
    centre = (lock_low_hz + lock_high_hz) / 2
    return {"f_vco_ghz": f_vco_hz / 1e9,
            "free_ghz": free_hz / 2e9,
            "free_offset_pct": 100 * (free_hz / f_vco_hz - 1),
            "lock_low_ghz": lock_low_hz / 1e9,
            "lock_high_ghz": lock_high_hz / 1e9,
            "centre_ghz": centre / 1e9,
            "offset_pct": 100 * (centre / f_vco_hz - 1),
            "half_range_pct": 100 * (lock_high_hz - lock_low_hz) / (lock_high_hz + lock_low_hz)}


def figure_lines(ratio, band, control, figures):
    """A ratio's printed figures, each named nRATIO_FIGURE."""
    values = dict(figures, band=band, vctrl_v=control)
    return [f"n{ratio}_{name} = {values[name]:d}" if name == "band" else f"n{ratio}_{name} = {values[name]:.5f}"
            for name in FIGURES]


# POINT OUTPUTS
@dataclass
class Point:
    """One point's printout: each ratio's figures, each ratio's reason for failing, and the run's own."""
    name: str
    figures: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    reason: str = ""
    last: str = ""
    status: int = None
    seconds: int = None


def point_settings(name):
    """(process, vdd, temp) of a point named PROCESS_VDD_TEMP."""
    parts = name.split("_")
    if len(parts) != 3 or parts[0] not in PROCESSES:
        raise ReportError(f"point {name!r} is not PROCESS_VDD_TEMP with a process of {PROCESSES}")
    try:
        return parts[0], float(parts[1]), float(parts[2])
    except ValueError:
        raise ReportError(f"point {name!r} has a supply or temperature that is not a number") from None


def parse_point(name, text):
    point = Point(name)
    for number, line in enumerate(text.splitlines(), 1):
        ending = ENDING.match(line)
        if ending:
            point.status, point.seconds = int(ending.group(1)), int(ending.group(2))
            continue
        if line.strip():
            point.last = line.strip()
        reason = REASON.match(line)
        if reason:
            if reason.group(1):
                point.reasons[int(reason.group(1)[1:-2])] = reason.group(2).strip()
            else:
                point.reason = reason.group(2).strip()
            continue
        match = VALUE.match(line)
        if not match or not match.group(1).startswith("n"):
            continue
        label, _, figure = match.group(1).partition("_")
        if not label[1:].isdigit() or int(label[1:]) not in RATIOS or figure not in FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{name}, line {number}: {match.group(1)} is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{name}, line {number}: {match.group(1)} is {match.group(2)}")
        point.figures.setdefault(int(label[1:]), {})[figure] = value
    for ratio, figures in point.figures.items():
        missing = [figure for figure in FIGURES if figure not in figures]
        if missing:
            raise ReportError(f"{name}: N = {ratio} lacks {', '.join(missing)}")
    return point


def read_point(name, folder=OUTPUTS):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise ReportError(f"no output {path}: the point has not run")
    return parse_point(name, path.read_text())


# ROWS
def failure(point, ratio):
    """Why a ratio of a point has no figures."""
    if ratio in point.reasons:
        return point.reasons[ratio]
    if point.reason:
        return point.reason
    if point.status is None:
        return "run unfinished"
    return f"exit {point.status} without figures, last printed '{point.last}'"


def point_rows(points):
    """One row a point and ratio: (process, vdd, temp, ratio, figures or None, reason)."""
    rows = []
    for point in points:
        process, vdd, temp = point_settings(point.name)
        for ratio in RATIOS:
            figures = point.figures.get(ratio)
            rows.append((process, vdd, temp, ratio, figures, "" if figures else failure(point, ratio)))
    return rows


def worst(rows, key, largest=True):
    """The measured row whose figure key is largest (or smallest); the first of equal ones. None without rows."""
    measured = [row for row in rows if row[4]]
    if not measured:
        return None
    pick = max if largest else min
    return pick(measured, key=lambda row: row[4][key])


def supply_text(vdd):
    return f"{vdd:.2f}" if round(vdd, 2) == vdd else f"{vdd:.3f}"


def place(row):
    return f"({row[0]}, {supply_text(row[1])} V, {row[2]:g} C)"


# SPREAD
def spread_terms(offsets):
    """Spread of the free-running offsets {(process, vdd, temp, ratio): percent} and its terms.

    A term is the difference of the means over the rows at its two ends: ff less ss for process, -40 C less
    125 C for temperature, N = 24 less N = 32 for the ratio; a term whose ends have no rows is None."""
    if not offsets:
        raise ReportError("no offsets to spread")
    for key, value in offsets.items():
        if len(key) != 4 or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"offset {key}: {value!r} is not a finite percentage at (process, vdd, temp, N)")
    fastest = max(offsets, key=lambda key: (offsets[key], key))
    slowest = min(offsets, key=lambda key: (offsets[key], key))

    def term(index, high, low):
        ends = [[value for key, value in offsets.items() if key[index] == end] for end in (high, low)]
        return statistics.fmean(ends[0]) - statistics.fmean(ends[1]) if all(ends) else None

    return {"fastest": fastest, "slowest": slowest, "spread": offsets[fastest] - offsets[slowest],
            "process": term(0, "ff", "ss"), "temperature": term(2, -40.0, 125.0), "ratio": term(3, 24, 32)}


def spread_lines(offsets):
    terms = spread_terms(offsets)
    ends = [(name, terms[name], offsets[terms[name]]) for name in ("fastest", "slowest")]
    lines = [f"{name} = {value:+.2f} at ({key[0]}, {supply_text(key[1])} V, {key[2]:g} C, N = {key[3]})"
             for name, key, value in ends]
    lines.append(f"spread_pct = {terms['spread']:.2f}")
    for name in ("process", "temperature", "ratio"):
        lines.append(f"{name}_term_pct = " + ("none" if terms[name] is None else f"{terms[name]:+.2f}"))
    return lines


# DOCUMENT
HEADINGS = ("Process", "vdd (V)", "Temp (C)", "N", "Band", "vctrl (V)", "f_vco (GHz)", "Divider free (GHz)",
            "Free against f_vco/2 (%)", "Lock low (GHz)", "Lock high (GHz)", "Centre (GHz)", "Offset (%)",
            "Half range (%)")


def table_lines(rows):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for process, vdd, temp, ratio, figures, reason in rows:
        start = [process, supply_text(vdd), f"{temp:g}", str(ratio)]
        if not figures:
            cells = start + [f"failed: {reason.replace('|', '/')}"] + [""] * (len(HEADINGS) - 5)
        else:
            cells = start + [f"{figures['band']:.0f}", f"{figures['vctrl_v']:.3f}", f"{figures['f_vco_ghz']:.3f}",
                             f"{figures['free_ghz']:.3f}", f"{figures['free_offset_pct']:+.1f}",
                             f"{figures['lock_low_ghz']:.3f}", f"{figures['lock_high_ghz']:.3f}",
                             f"{figures['centre_ghz']:.3f}", f"{figures['offset_pct']:+.1f}",
                             f"{figures['half_range_pct']:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def worst_lines(rows):
    lines = []
    for ratio in RATIOS:
        own = [row for row in rows if row[3] == ratio]
        fastest, slowest = worst(own, "offset_pct"), worst(own, "offset_pct", largest=False)
        narrowest = worst(own, "half_range_pct", largest=False)
        failed = [place(row) for row in own if not row[4]]
        if fastest is None:
            lines.append(f"- N = {ratio}: no point gave figures.")
            continue
        lines.append(f"- N = {ratio}: the divider runs fastest against the ring at {place(fastest)}, "
                     f"{fastest[4]['offset_pct']:+.1f}%, and slowest at {place(slowest)}, "
                     f"{slowest[4]['offset_pct']:+.1f}%; the narrowest half range is "
                     f"{narrowest[4]['half_range_pct']:.1f}% at {place(narrowest)}"
                     + (f"; failed at {', '.join(failed)}." if failed else "."))
    return lines


def generated_text(rows, points):
    measured = sum(1 for row in rows if row[4])
    seconds = [point.seconds for point in points if point.seconds is not None]
    lines = [f"Generated by `python3 -m sim.divider_pvt` from the runs of `make divider-pvt` in "
             f"`build/divider_pvt/` (schematic): {len(points)} points, {measured} of {len(rows)} rows measured"
             + (f", {min(seconds)} to {max(seconds)} s a point." if seconds else "."),
             "", "Worst points:", ""] + worst_lines(rows) + [""] + table_lines(rows)
    return "\n".join(lines) + "\n"


def write_document(text, generated):
    before, _, after = wire_load.split_document(text, BEGIN, END)
    return f"{before}{BEGIN}\n{generated}{END}{after}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The divider's offset over process, supply and temperature into "
                                                 "its document")
    parser.add_argument("points", nargs="+", help="PROCESS_VDD_TEMP, as the Makefile names them")
    parser.add_argument("--outputs", default=str(OUTPUTS))
    parser.add_argument("--document", default=str(DOCUMENT))
    arguments = parser.parse_args(argv)
    try:
        points = [read_point(name, arguments.outputs) for name in arguments.points]
        rows = point_rows(points)
        document = Path(arguments.document)
        document.write_text(write_document(document.read_text(), generated_text(rows, points)))
    except (ReportError, OSError) as error:
        print(f"divider_pvt: {error}", file=sys.stderr)
        return 1
    failed = sum(1 for row in rows if not row[4])
    print(f"{document}: {len(rows) - failed} rows measured, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
