import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sim.spice import ROOT

TEMPLATE = ROOT / "doc" / "datasheet_template.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
PLACEHOLDERS = ("{{CORNERS}}", "{{RESULTS}}")
LEFTOVER = re.compile(r"\{\{[^{}]*\}\}")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")

# SIGN-OFF'S TABLES
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
STATUS = re.compile(r"(not measured|(met|missed|measured)( on the schematic)?)( \(stretch\))?")
NOT_MEASURED = "not measured"
CELL_BREAK = re.compile(r"(?<!\\)\|")

# SOURCES
# Row texts end in their source. A few rows name none, and their bench says what they simulate.
SOURCE_ENDINGS = {" (model)": "model", " (schematic)": "schematic"}
BENCH_SOURCES = {"loop": "schematic and model", "logic": "RTL on the model", "flow": "routed logic"}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Configuration:
    name: str
    command: str
    limits: Path


CONFIGURATIONS = (
    Configuration("pll", "signoff run signoff/pll.toml", ROOT / "signoff" / "pll.limits.toml"),
    Configuration("crossings", "signoff run signoff/crossings.toml", ROOT / "signoff" / "crossings.limits.toml"),
    Configuration("passives", "signoff run signoff/passives.toml", ROOT / "signoff" / "passives.toml"),
)


@dataclass
class Row:
    """One row of one configuration: its limits entry, its line in table.md and its values."""
    name: str
    text: str
    figure: str
    unit: str
    limit: str
    status: str = ""
    least: str = ""
    greatest: str = ""
    values: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]


@dataclass
class Signoff:
    configuration: Configuration
    folder: Path
    corners: list
    rows: dict


# LIMITS
def limit_text(entry):
    """The limit as signoff prints it in table.md."""
    bars = [f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in entry]
    return ", ".join(bars) or "no limit"


def load_limits(path):
    """(corners, rows by name) of a limits file."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    corners = limits.get("corner", [])
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        missing += [key for key in ("rspread", "cspread", "cwire", "vthsigma", "mmsamples")
                    if key not in corner.get("params", {})]
        if missing:
            raise DatasheetError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    rows = {}
    for entry in limits.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
        rows[entry["name"]] = Row(entry["name"], entry.get("about") or entry["name"], entry["figure"],
                                  entry.get("unit", ""), limit_text(entry))
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] rows")
    return corners, rows


def corner_of(where):
    """The corner of a value's place: 'tt', 'tt vdd=0.7', 'ss sample 3' or 'tt, worst of 10 samples'."""
    words = where.split()
    return words[0].rstrip(",") if words else ""


# READING
def table_cells(line):
    cells = CELL_BREAK.split(line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path, rows):
    """Fills status, least and greatest of each row from table.md; every row must be there once."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise DatasheetError(f"{path}: the first two lines are not sign-off's table header")
    by_text = {row.text: row for row in rows.values()}
    order = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = table_cells(line)
        if cells is None or len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: not a table line of eight cells")
        text, limit, worst, unit, where, least, greatest, status = cells
        row = by_text.get(text)
        if row is None:
            raise DatasheetError(f"{path}:{number}: row '{text}' is not in its limits file")
        if row.name in order:
            raise DatasheetError(f"{path}:{number}: row {row.name} is listed twice")
        if (limit, unit) != (row.limit, row.unit):
            raise DatasheetError(f"{path}:{number}: row {row.name} reads '{limit}' in '{unit}', its limits file "
                                 f"'{row.limit}' in '{row.unit}'")
        if not STATUS.fullmatch(status):
            raise DatasheetError(f"{path}:{number}: status '{status}' is not one that sign-off writes")
        figures = [worst, where, least, greatest]
        measured = not status.startswith(NOT_MEASURED)
        if (measured and not all(figures)) or (not measured and any(figures)):
            raise DatasheetError(f"{path}:{number}: row {row.name} is '{status}' with figures '{', '.join(figures)}'")
        for cell in (worst, least, greatest):
            if measured and not is_number(cell):
                raise DatasheetError(f"{path}:{number}: '{cell}' is not a number")
        row.status, row.least, row.greatest = status, least, greatest
        order.append(row.name)
    missing = [name for name in rows if name not in order]
    if missing:
        raise DatasheetError(f"{path}: no line for the rows {', '.join(missing)}")
    return order


def is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def read_values(path, rows, corners):
    """Adds each line of values.csv to its row as (value, corner)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: the first line is not '{','.join(CSV_HEADER)}'")
    for number, cells in enumerate(lines[1:], 2):
        if not cells:
            continue
        if len(cells) != len(CSV_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, not {len(CSV_HEADER)}")
        name, where, value, unit, netlist = cells
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name} is not in table.md")
        row = rows[name]
        if not is_number(value):
            raise DatasheetError(f"{path}:{number}: value '{value}' is not a finite number")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: unit '{unit}', and the row's is '{row.unit}'")
        if corner_of(where) not in corners:
            raise DatasheetError(f"{path}:{number}: '{where}' is at none of the corners {', '.join(corners)}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")
        row.values.append((float(value), corner_of(where)))


def check_agreement(path, rows):
    """table.md and values.csv come from one run: a measured row has values, and its least and greatest."""
    for row in rows.values():
        numbers = [value for value, _ in row.values]
        if row.status.startswith(NOT_MEASURED):
            if numbers:
                raise DatasheetError(f"{path}: row {row.name} is not measured in table.md and has values in "
                                 "values.csv")
            continue
        if not numbers:
            raise DatasheetError(f"{path}: row {row.name} is '{row.status}' in table.md and has no values in "
                                 "values.csv")
        if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (row.least, row.greatest):
            raise DatasheetError(f"{path}: row {row.name} spans {min(numbers):.5g} to {max(numbers):.5g} in "
                                 f"values.csv and {row.least} to {row.greatest} in table.md")


def read_signoff(configuration, folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing ({configuration.command} writes it)")
    corners, limits = load_limits(configuration.limits)
    order = read_table(folder / "table.md", limits)
    rows = {name: limits[name] for name in order}
    read_values(folder / "values.csv", rows, [corner["name"] for corner in corners])
    check_agreement(folder, rows)
    return Signoff(configuration, folder, corners, rows)


# TABLES
def spoken_list(words):
    """A, B and C."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def number(value):
    return f"{value:.5g}"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def source_of(row):
    """(row text without its source, source)."""
    for ending, source in SOURCE_ENDINGS.items():
        if row.text.endswith(ending):
            return row.text[:-len(ending)], source
    if row.bench in BENCH_SOURCES:
        return row.text, BENCH_SOURCES[row.bench]
    raise DatasheetError(f"row {row.name}: its text names no source (model or schematic) and bench {row.bench} "
                         "has none of its own")


def escape(text):
    return text.replace("|", r"\|")


def results_table(signoffs):
    names = list(dict.fromkeys(name for signoff in signoffs for name in signoff.rows))
    lines = ["| Row | Min | Typ | Max | Limit | Unit | Corners | Source | Run | Status |",
             "|---|---:|---:|---:|---|---|---|---|---|---|"]
    for name in names:
        listed = [(signoff, signoff.rows[name]) for signoff in signoffs if name in signoff.rows]
        first = listed[0][1]
        for signoff, row in listed[1:]:
            if (row.text, row.limit, row.unit, row.figure) != (first.text, first.limit, first.unit, first.figure):
                raise DatasheetError(f"row {name}: the configurations give it different text, limit, unit or figure")
        text, source = source_of(first)
        values = [value for _, row in listed for value, _ in row.values]
        found = {corner for _, row in listed for _, corner in row.values}
        corners = [corner["name"] for signoff, _ in listed for corner in signoff.corners if corner["name"] in found]
        if values:
            typical = span([value for _, row in listed for value, corner in row.values if corner == "tt"])
            cells = [number(min(values)), typical or "none at tt", number(max(values))]
        else:
            cells = [NOT_MEASURED] * 3
        statuses = list(dict.fromkeys(row.status for _, row in listed))
        if len(statuses) == 1:
            status = statuses[0]
        else:
            status = "; ".join(f"{signoff.configuration.name}: {row.status}" for signoff, row in listed)
        runs = spoken_list([f"`{signoff.configuration.command}`" for signoff, _ in listed])
        lines.append(f"| {escape(text)} | {' | '.join(cells)} | {first.limit} | {first.unit} | "
                     f"{', '.join(corners) or 'none'} | {source} | {first.bench} bench, {runs} | {status} |")
    return "\n".join(lines)


def passives(params):
    if params["rspread"] == params["cspread"]:
        return f"x{params['rspread']:g}"
    return f"R x{params['rspread']:g}, C x{params['cspread']:g}"


def corners_table(signoffs):
    lines = ["| Corner | Process | vdd (V) | Temperature (C) | Passives | Wire load (fF) | Mismatch | Run |",
             "|---|---|---:|---:|---|---:|---|---|"]
    for signoff in signoffs:
        for corner in signoff.corners:
            params = corner["params"]
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                         f"{passives(params)} | {params['cwire'] * 1e15:g} | {params['vthsigma'] * 1e3:g} mV, "
                         f"{params['mmsamples']} seeds | `{signoff.configuration.command}` |")
    return "\n".join(lines)


# DOCUMENT
def shown(folder):
    folder = Path(folder).resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def fill(template, signoffs, run=None):
    for placeholder in PLACEHOLDERS:
        if template.count(placeholder) != 1:
            raise DatasheetError(f"the template holds {placeholder} {template.count(placeholder)} times, not once")
    text = template.replace("{{CORNERS}}", corners_table(signoffs)).replace("{{RESULTS}}", results_table(signoffs))
    leftover = LEFTOVER.findall(text)
    if leftover:
        raise DatasheetError(f"placeholders left unfilled: {', '.join(dict.fromkeys(leftover))}")
    if run:
        runs = spoken_list([f"`{signoff.configuration.command}`" for signoff in signoffs]) + f" in {run}"
    else:
        runs = spoken_list([f"`{signoff.configuration.command}` ({shown(signoff.folder)})" for signoff in signoffs])
    first = (f"Generated by `python3 -m sim.datasheet` from doc/datasheet_template.md with the spec tables of "
             f"{runs}; edit the template, not this file.")
    return first + "\n\n" + text


def check_images(text, folder):
    missing = [name for name in IMAGE.findall(text) if not (Path(folder) / name).is_file()]
    if missing:
        raise DatasheetError(f"images missing beside the datasheet in {folder}: {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from sign-off's spec tables")
    parser.add_argument("pll", metavar="PLL_SPEC_DIR", help="spec/ of signoff run signoff/pll.toml")
    parser.add_argument("crossings", metavar="CROSSINGS_SPEC_DIR", help="spec/ of signoff run signoff/crossings.toml")
    parser.add_argument("passives", metavar="PASSIVES_SPEC_DIR", help="spec/ of signoff run signoff/passives.toml")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--run", help="the run that wrote the tables, named in the first line instead of the folders")
    arguments = parser.parse_args(argv)

    try:
        signoffs = [read_signoff(configuration, folder)
                    for configuration, folder in zip(CONFIGURATIONS,
                                                    (arguments.pll, arguments.crossings, arguments.passives))]
        if not arguments.template.is_file():
            raise DatasheetError(f"{arguments.template}: missing")
        text = fill(arguments.template.read_text(), signoffs, arguments.run)
        check_images(text, arguments.output.parent)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
