import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sim.spice import ROOT

LIMITS = ROOT / "signoff" / "pll.limits.toml"
OUTPUTS = ROOT / "build" / "wire_load"
DOCUMENT = ROOT / "doc" / "wire_load.md"
BEGIN = "<!-- BEGIN TABLES: written by python3 -m sim.wire_load -->"
END = "<!-- END TABLES -->"
NOTES_HEADING = "Rows that fail at the doubled load"

# RUNS
# The Makefile's wire-load target runs these, longest first; tests check that its lists agree.
BENCHES = ("loop", "divider", "power", "model", "spur", "tuning")
DECKS = ("cp", "pfd")
OUTSIDE = {
    "logic": "a digital simulation that no corner bears on, with no wire",
    "flow": "the stock OpenROAD flow, which takes its wires from its own placement and routing",
}

VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ENDING = re.compile(r"^exit (\d+) after (\d+) s$", re.MULTILINE)

# States of a figure that has no value
NOT_RUN = "not run"
UNFINISHED = "run unfinished"
FAILED = "run failed"
NOT_PRINTED = "not printed"
GARBLED = "garbled"
HARD = (NOT_RUN, UNFINISHED, GARBLED)


class ReportError(RuntimeError):
    pass


@dataclass
class Output:
    """One run's printout: its command, its figures (name: values in order) and its garbled figure lines."""
    path: Path
    command: str = ""
    values: dict = field(default_factory=dict)
    garbled: dict = field(default_factory=dict)
    failed: bool = False
    status: int = None
    seconds: int = None


@dataclass
class Figure:
    value: float = None
    margin: float = None
    count: int = 0
    least: float = None
    greatest: float = None
    state: str = ""

    @property
    def found(self):
        return self.value is not None


# PARSING
def parse_output(text, path=Path("-")):
    """Every 'name = number' line, as signoff reads them: the first word after '=' is the value, and a figure
    whose word is not a number is garbled."""
    output = Output(Path(path))
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("$ ") and not output.command:
            output.command = line[2:].strip()
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if NUMBER.fullmatch(word) and math.isfinite(float(word)):
            output.values.setdefault(name, []).append(float(word))
        else:
            output.garbled.setdefault(name, number)
    ending = ENDING.findall(text)
    if ending:
        output.status, output.seconds = int(ending[-1][0]), int(ending[-1][1])
    return output


def read_output(folder, run):
    """The run's printout, or None when it was not run."""
    path = Path(folder) / f"{run}.txt"
    if not path.is_file():
        return None
    output = parse_output(path.read_text(errors="replace"), path)
    output.failed = (Path(folder) / f"{run}.failed").exists()
    return output


def run_state(output):
    """Why a run gives no figures at all, or nothing. A printout without its ending line was cut short."""
    if output is None:
        return NOT_RUN
    if output.failed:
        return FAILED
    if output.status is None:
        return UNFINISHED
    return ""


def lookup(output, name):
    """(values, state) of one figure of a run."""
    state = run_state(output)
    if state:
        return [], state
    if name in output.garbled:
        return [], GARBLED
    if name not in output.values:
        return [], NOT_PRINTED
    return output.values[name], ""


# JUDGING
def margin(value, low=None, high=None):
    """Distance to the limit in the row's unit, positive when met; the nearer bound counts, as in signoff."""
    bounds = [value - low] if low is not None else []
    bounds += [high - value] if high is not None else []
    return min(bounds, default=0.0)


def judge(values, state="", low=None, high=None):
    """The worst of a figure printed several times: the value with the least margin against either bound."""
    if state or not values:
        return Figure(state=state or NOT_PRINTED)
    worst = min(values, key=lambda value: margin(value, low, high))
    return Figure(worst, margin(worst, low, high), len(values), min(values), max(values))


# LIMITS
def load_limits(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners or not limits.get("spec"):
        raise ReportError(f"{path}: no corners or no rows")
    for name, corner in corners.items():
        if "cwire" not in corner.get("params", {}):
            raise ReportError(f"{path}: corner {name} sets no cwire")
    return corners, limits["spec"]


def load_label(farads):
    return f"{round(farads * 1e15, 6):g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) + unit


# NO-ROW FIGURES
# Margins that no row holds: the detector's lk window and the pump's mismatch from the block decks, and the
# divider's half range and tracking error behind its ratio. Each gives (value, where) from a run's figures.
LK_CASES = {"lk_lag150": 1, "lk_lead150": 1, "lk_lag350": 0, "lk_lead350": 0}
PUMP_CODES = (0, 8, 15)
PUMP_POINTS = ("low", "mid", "high")


def one_figure(name):
    def take(output):
        values, state = lookup(output, name)
        if state:
            return None, state
        return values[-1], ""
    return take


def pump_mismatch(code, point):
    def take(output):
        up, state = lookup(output, f"iup_code{code}_{point}_ua")
        down, other = lookup(output, f"idn_code{code}_{point}_ua")
        if state or other:
            return None, state or other
        return 200 * (up[-1] - down[-1]) / (up[-1] + down[-1]), ""
    return take


def divider_worst(prefix, badness):
    """The worst over every band, point and seed that the divider bench printed, and where."""
    def take(output):
        state = run_state(output)
        if state:
            return None, state
        if any(name.startswith(prefix) for name in output.garbled):
            return None, GARBLED
        found = {name[len(prefix):]: values[-1] for name, values in output.values.items() if name.startswith(prefix)}
        if not found:
            return None, NOT_PRINTED
        where = max(found, key=lambda label: badness(found[label]))
        return found[where], where
    return take


@dataclass
class Extra:
    name: str
    bench: str
    unit: str
    take: object
    expected: float = None


def extras():
    found = [Extra(name, "pfd", "", one_figure(name), expected) for name, expected in LK_CASES.items()]
    found += [Extra(f"mismatch_code{code}_{point}", "cp", "%", pump_mismatch(code, point))
              for code in PUMP_CODES for point in PUMP_POINTS]
    found.append(Extra("divider_half_range_least", "divider", "%",
                       divider_worst("half_range_pct_", lambda value: -value)))
    found.append(Extra("divider_tracking_error_largest", "divider", "%",
                       divider_worst("tracking_error_pct_", abs)))
    return found


# NOTES
def notes(text):
    """Names that a bullet under the heading for rows failing at the doubled load starts with."""
    found, inside = set(), False
    for line in text.splitlines():
        heading = re.match(r"^#+\s+(.*?)\s*$", line)
        if heading:
            inside = heading.group(1) == NOTES_HEADING
            continue
        bullet = re.match(r"^[-*]\s+[`*_]*([A-Za-z_]\w*)", line)
        if inside and bullet:
            found.add(bullet.group(1))
    return found


def split_document(text, begin=BEGIN, end=END):
    """(before, generated, after) around the two markers; both must be there, once each, in order."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReportError(f"the document needs one '{begin}' and after it one '{end}'")
    before, rest = text.split(begin)
    generated, after = rest.split(end)
    return before, generated, after


# REPORT
def number(value):
    return "" if value is None else f"{value:.4g}"


def signed(value):
    return "" if value is None else f"{value:+.4g}"


def cell(figure):
    if not figure.found:
        return f"**{figure.state}**"
    if figure.count > 1:
        return f"{number(figure.value)} ({figure.count} values, {number(figure.least)} to {number(figure.greatest)})"
    return number(figure.value)


def absent(states, loads):
    """(status, needs a note, hard) of a figure missing at one load or both."""
    missing = [(load, state) for load, state in zip(loads, states) if state]
    if len(missing) == 2 and missing[0][1] == missing[1][1]:
        words = f"no figure at either load: {missing[0][1]}"
    else:
        words = "; ".join(f"no figure at {load} fF: {state}" for load, state in missing)
    return f"**{words}**", True, any(state in HARD for _, state in missing)


def verdict(base, doubled, base_load, load):
    """(status, needs a note, hard) of one row at one corner."""
    if not (base.found and doubled.found):
        return absent([base.state, doubled.state], [base_load, load])
    if doubled.margin < 0 and base.margin < 0:
        return "**missed at both loads**", True, False
    if doubled.margin < 0:
        return f"**missed at {load} fF**", True, False
    if base.margin < 0:
        return f"missed at {base_load} fF only", False, False
    return "met", False, False


@dataclass
class Report:
    text: str
    problems: list
    hard: bool


def build_report(limits_path, folder, document_text, load=None):
    corners, rows = load_limits(limits_path)
    noted = notes(document_text)
    outputs, used, problems, hard = {}, [], [], []

    def labels(corner):
        base = load_label(corners[corner]["params"]["cwire"])
        return base, load or load_label(2 * corners[corner]["params"]["cwire"])

    def output(bench, corner, where):
        run = f"{bench}.{corner}.{where}"
        if run not in outputs:
            outputs[run] = read_output(folder, run)
            used.append(run)
        return run, outputs[run]

    def record(name, label, status, note, fatal, exempt=False):
        """A missing figure stops the report; a miss needs its note."""
        hard.append(fatal)
        if fatal:
            problems.append(f"{label}: {status.strip('*')}")
        elif note and not exempt and name not in noted:
            problems.append(f"{label}: {status.strip('*')}, and no note under '{NOTES_HEADING}'")

    base_loads = {labels(corner)[0] for corner in corners}
    doubled_loads = {labels(corner)[1] for corner in corners}
    if len(base_loads) != 1 or len(doubled_loads) != 1:
        raise ReportError("the corners carry different wire loads; one table needs one pair")
    base_load, doubled_load = base_loads.pop(), doubled_loads.pop()

    # ROWS
    lines = [f"| Row | Corner | Limit | {base_load} fF | {doubled_load} fF | Margin at {base_load} fF | "
             f"Margin at {doubled_load} fF | Status | Runs |", "|---|---|---|---:|---:|---:|---:|---|---|"]
    outside = []
    for row in rows:
        bench, _, name = row["figure"].rpartition(".")
        if bench in OUTSIDE:
            outside.append(f"| `{row['name']}` | {bench} | {OUTSIDE[bench]} |")
            continue
        if bench not in BENCHES:
            raise ReportError(f"row {row['name']}: bench {bench} is neither swept nor known to be outside the sweep")
        for corner in row.get("corners", list(corners)):
            if corner not in corners:
                raise ReportError(f"row {row['name']}: no corner {corner} in {limits_path}")
            runs, figures = [], []
            for where in (base_load, doubled_load):
                run, printed = output(bench, corner, where)
                runs.append(f"`{run}`")
                figures.append(judge(*lookup(printed, name.lower()), row.get("min"), row.get("max")))
            status, note, fatal = verdict(*figures, base_load, doubled_load)
            stretch = row.get("stretch", False)
            if stretch:
                status += " (stretch)"
            lines.append(f"| `{row['name']}` | {corner} | {limit_text(row)} | {cell(figures[0])} | "
                         f"{cell(figures[1])} | {signed(figures[0].margin)} | {signed(figures[1].margin)} | "
                         f"{status} | {', '.join(runs)} |")
            record(row["name"], f"row {row['name']} at {corner}", status, note, fatal, exempt=stretch)

    # NO-ROW FIGURES
    extra_lines = [f"| Figure | Corner | Expected | {base_load} fF | {doubled_load} fF | Move | Unit | Where | "
                   f"Status | Runs |", "|---|---|---:|---:|---:|---:|---|---|---|---|"]
    for extra in extras():
        for corner in corners:
            runs, values, places, states = [], [], [], []
            for where in (base_load, doubled_load):
                run, printed = output(extra.bench, corner, where)
                runs.append(f"`{run}`")
                value, place = extra.take(printed)
                values.append(value)
                places.append(place if value is not None else "")
                states.append(place if value is None else "")
            if None in values:
                status, note, fatal = absent(states, [base_load, doubled_load])
            elif extra.expected is None:
                status, note, fatal = "measured", False, False
            else:
                base = judge([values[0]], "", extra.expected, extra.expected)
                doubled = judge([values[1]], "", extra.expected, extra.expected)
                status, note, fatal = verdict(base, doubled, base_load, doubled_load)
            move = values[1] - values[0] if None not in values else None
            expected = "" if extra.expected is None else f"{extra.expected:g}"
            where = " / ".join(dict.fromkeys(place for place in places if place))
            extra_lines.append(f"| `{extra.name}` | {corner} | {expected} | {number(values[0])} | "
                               f"{number(values[1])} | {signed(move)} | {extra.unit} | {where} | {status} | "
                               f"{', '.join(runs)} |")
            record(extra.name, f"{extra.name} at {corner}", status, note, fatal)

    # RUNS
    run_lines = ["| Run | Command | Result | Wall time (s) |", "|---|---|---|---:|"]
    for run in used:
        printed = outputs[run]
        if printed is None:
            run_lines.append(f"| `{run}` | | **not run** | |")
            continue
        result = {FAILED: "**failed**", UNFINISHED: "**unfinished**"}.get(run_state(printed)) or \
            ("done" if printed.status == 0 else f"exit {printed.status}: a row missed its limit")
        seconds = "" if printed.seconds is None else str(printed.seconds)
        run_lines.append(f"| `{run}` | `{printed.command}` | {result} | {seconds} |")

    missing = sum(outputs[run] is None for run in used)
    text = "\n".join([
        "",
        f"Generated by `python3 -m sim.wire_load` from the runs in `build/wire_load/` and the locked limits; "
        "the tables change only by running it again.",
        *([f"\n**Partial: {missing} of {len(used)} runs were not run.**"] if missing else []),
        "",
        "### Rows",
        "",
        *lines,
        "",
        "### Rows outside the sweep",
        "",
        "| Row | Bench | Why |",
        "|---|---|---|",
        *outside,
        "",
        "### Margins without a row",
        "",
        *extra_lines,
        "",
        "### Runs",
        "",
        *run_lines,
        "",
    ])
    return Report(text, problems, any(hard))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the wire-load tables of doc/wire_load.md")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--outputs", type=Path, default=OUTPUTS, help="the runs of make wire-load")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--load", help="the second load in fF; twice each corner's cwire when unset")
    parser.add_argument("--partial", action="store_true",
                        help="write the document even when runs are missing or garbled, for trying")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.document.read_text()
        before, _, after = split_document(text)
        report = build_report(arguments.limits, arguments.outputs, before + after, arguments.load)
    except (OSError, tomllib.TOMLDecodeError, ReportError) as error:
        print(f"wire_load: {error}", file=sys.stderr)
        return 1
    for problem in report.problems:
        print(f"wire_load: {problem}", file=sys.stderr)
    if report.hard and not arguments.partial:
        print("wire_load: runs are missing or garbled; the document is unchanged (--partial writes it anyway)",
              file=sys.stderr)
        return 1
    arguments.document.write_text(before + BEGIN + "\n" + report.text + END + after)
    print(f"wire_load: wrote {arguments.document}")
    return 1 if report.problems else 0


if __name__ == "__main__":
    sys.exit(main())
