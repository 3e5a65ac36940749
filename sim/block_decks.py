import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sim import decks
from sim.spice import run_deck


class ModelError(RuntimeError):
    pass


class OutOfRange(ModelError):
    """No band reaches the output range: the runs worked, and the rows have nothing to judge."""


# NETLIST
def header_parameters(folder):
    """The .param values and temperature of the corner's header."""
    text = (Path(folder) / "header.spice").read_text()
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[name] = float(value)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if temperature is None or "vdd" not in values:
        raise ModelError("header.spice holds no .temp or vdd")
    values["temp"] = float(temperature.group(1))
    return values


def subcircuit(netlist, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines = decks.joined_lines(netlist)
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise ModelError(f"no subcircuit {name} in the netlist")
    end = next(k for k in range(start, len(lines)) if re.match(rf"\.ends\b", lines[k], re.I))
    ports = lines[start].split()[2:]
    body = [line.split("$")[0].strip() for line in lines[start + 1:end]]
    return ports, [line for line in body if line and not line.startswith("*")]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
SCALED_VALUE = re.compile(r"^\{\s*([\d.eE+-]+)\s*(meg|f|p|n|u|m|k)?\s*\*\s*(rspread|cspread)\s*\}$", re.I)


def filter_values(netlist, parameters):
    """R, C1 and C2 of the filter, each scaled by its spread."""
    _, body = subcircuit(netlist, "lpf")
    found = {}
    for line in body:
        fields = line.split()
        if len(fields) != 4:
            continue
        name, first, second, value = fields
        match = SCALED_VALUE.match(value)
        if not match:
            continue
        number = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
        number *= parameters[match.group(3).lower()]
        nodes = {first, second}
        if name[0] in "Rr" and nodes == {"vctrl", "zero"}:
            found["r"] = number
        elif name[0] in "Cc" and nodes == {"zero", "vss"}:
            found["c1"] = number
        elif name[0] in "Cc" and nodes == {"vctrl", "vss"}:
            found["c2"] = number
    if set(found) != {"r", "c1", "c2"}:
        raise ModelError(f"filter values not found: {sorted(found)}")
    return found



# DECKS
def simulate(folder, name, lines):
    deck = Path(folder) / f"{name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return run_deck(deck, folder)


def in_order(run, items, workers):
    """run(item) for every item, workers at a time, the results in the items' order. A failure is raised as a
    serial run would raise it, the first in that order; the items not yet started are dropped."""
    if not isinstance(workers, int) or workers < 1:
        raise ModelError(f"{workers} workers: at least one is needed")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def deck_start(title, netlist=decks.MERGED_NETLIST):
    return [title, ".include header.spice", f".include {netlist}"]


def level(on):
    return "{vdd}" if on else "0"


def band_sources(band):
    return [f"Vtherm{k} therm{k} 0 {level(band > k)}" for k in range(14, -1, -1)]


def alter_band(band, vdd):
    return [f"alter Vtherm{k} dc = {vdd if band > k else 0}" for k in range(14, -1, -1)]


THERM = " ".join(f"therm{k}" for k in range(14, -1, -1))


# ECHOED VALUES AND SOLUTIONS
def printed_values(log, prefixes=("iup_", "idn_", "leak_")):
    """Every 'name = number' that a deck echoed under the given prefixes; a name echoed twice is an error."""
    values = {}
    for name, text in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        if not name.startswith(prefixes):
            continue
        if name in values:
            raise ModelError(f"{name} printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelError(f"{name} = {text} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} = {text} is not finite")
    return values



def last_solution(path, keep):
    """Node voltages of the last row of an ngspice 'wrdata all' file, for the names that keep accepts."""
    path = Path(path)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(rows) < 2 or len(rows[0]) != len(rows[-1]):
        raise ModelError(f"{path.name}: no names and values")
    try:
        values = dict(zip(rows[0][1:], (float(value) for value in rows[-1][1:])))
    except ValueError:
        raise ModelError(f"{path.name}: a value is not a number") from None
    chosen = {name: value for name, value in values.items() if keep(name) and name != rows[0][0]}
    if not chosen or not all(math.isfinite(value) for value in chosen.values()):
        raise ModelError(f"{path.name}: no finite node voltages")
    return chosen

