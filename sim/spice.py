import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER_FILES = [ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "crossings.limits.toml",
               ROOT / "signoff" / "passives.toml"]
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# CROSSINGS
# Points that no locked file carries, run outside CI. They take the wire load and mismatch settings of the
# typical corner.
CROSSINGS = {
    "typical_cold": {"process": "tt", "vdd": 0.70, "temp": -40, "rspread": 1.0, "cspread": 1.0},
    "fast_cold": {"process": "ff", "vdd": 0.735, "temp": -40, "rspread": 0.8, "cspread": 0.8},
}

# ngspice reports these in its log and still exits 0, so each one voids a run. A singular matrix during gmin
# stepping is only a warning: where the operating point then fails, "Error" or an abort follows.
FAILURE_PATTERNS = [
    r"^\s*Error\b",
    r"simulation\(s\) aborted",
    r"Timestep too small",
    r"doAnalyses:",
    r"no such vector",
    r"is not available or has zero length",
    r"Unable to find definition of model",
    r"unknown subckt",
    r"Could not find include file",
    r"fatal error",
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "asap7").is_dir():
        raise SimulationError(f"no asap7 kit under {root}")
    return Path(root)


def corner_settings(name):
    corners = {}
    for path in CORNER_FILES:
        with open(path, "rb") as handle:
            corners.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    if name in corners:
        return corners[name]
    if name in CROSSINGS and "tt" in corners:
        point = CROSSINGS[name]
        params = dict(corners["tt"]["params"], rspread=point["rspread"], cspread=point["cspread"])
        return {"name": name, "process": point["process"], "vdd": point["vdd"], "temp": point["temp"],
                "params": params}
    raise SimulationError(f"no corner or crossing {name} in the sign-off configurations or sim/spice.py")


def corner_at(name, at=None):
    """A corner's settings with some of vdd, temp and its parameters set by hand, as signoff's --at does."""
    corner = corner_settings(name)
    if not at:
        return corner
    corner = dict(corner, params=dict(corner["params"]))
    for key, value in at.items():
        if key in ("vdd", "temp"):
            corner[key] = value
        elif key in corner["params"]:
            corner["params"][key] = value
        else:
            raise SimulationError(f"{name} has no vdd, temp or parameter {key} to set")
    return corner


def parse_at(words):
    """{name: number} from NAME=VALUE words, as given to --at."""
    found = {}
    for word in words:
        for part in word.split(","):
            key, _, value = part.partition("=")
            try:
                found[key.strip()] = float(value)
            except ValueError:
                raise SimulationError(f"--at takes NAME=NUMBER, not '{part}'") from None
    return found


def corner_header(name, at=None):
    corner = corner_at(name, at)
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}" + "".join(f" {key}={value}" for key, value in (at or {}).items()),
             f".include {model}", ".option seed=1 method=trap",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nosdi {osdi}\n"


def prepare(run_dir, corner="tt", at=None):
    """Write .spiceinit and header.spice; under signoff the header is its own."""
    run_dir = Path(run_dir)
    header = os.environ.get("SIGNOFF_HEADER")
    if header and at:
        raise SimulationError("under signoff the corner's settings are signoff's: give --at to signoff sim")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    if header:
        if Path(header).resolve() != (run_dir / "header.spice").resolve():
            shutil.copyfile(header, run_dir / "header.spice")
    else:
        (run_dir / "header.spice").write_text(corner_header(corner, at))
    return run_dir


def check_log(text, deck="deck"):
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            line = text[:match.end()].splitlines()[-1]
            raise SimulationError(f"{deck}: ngspice reported '{line.strip()}'")


def step_vanished(text):
    """Whether a transient's log stops on a time step too small that is a rounding remainder (below 1e-20 s) at a
    breakpoint, and not a step the circuit forced down."""
    match = re.search(r"TRAN:\s+Timestep too small; time = [-+0-9.eE]+, timestep = ([-+0-9.eE]+)", text)
    if match is None:
        return False
    try:
        step = float(match.group(1))
    except ValueError:
        return False
    return 0 <= step < 1e-20


def run_deck(deck, run_dir, log_name=None):
    """Run one deck with ngspice in run_dir and return its log."""
    deck = Path(deck).resolve()
    run_dir = Path(run_dir)
    log_path = run_dir / (log_name or deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited {result.returncode}, see {log_path}")
    check_log(result.stdout, deck.name)
    return result.stdout


def figures(text):
    """Every 'name = number' line, last value wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found
