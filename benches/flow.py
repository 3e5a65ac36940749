import json
import subprocess
import sys
import time
from pathlib import Path

from sim import decks
from sim.flow import FlowError, slacks, violations, worst

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("asap7/pll_ctrl/base")


def read(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text()


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"the final report's metrics give no {name}")
    return float(metrics[name])


def main():
    folder = decks.command_folder("flow")
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(folder)], stdout=log,
                                stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        print(f"flow: the flow stopped with {result.returncode}, see {folder / 'flow.log'}", file=sys.stderr)
        return 1

    logs = folder / "logs" / DESIGN
    try:
        count = violations(read(logs / "5_2_route.log"))
        values = slacks(read(logs / "slack.log"))
        final = json.loads(read(logs / "6_report.json"))
        cells = metric(final, "finish__design__instance__count__stdcell")
        area = metric(final, "finish__design__instance__area__stdcell")
    except (FlowError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup, _ = worst(values, "setup")
    hold, _ = worst(values, "hold")
    for (kind, corner), value in values.items():
        print(f"{kind}_{corner}_ns = {value / 1000:.4f}")
    print(f"cells = {cells:.0f}")
    print(f"area_um2 = {area:.2f}")
    print(f"minutes = {minutes:.1f}")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup / 1000:.4f}")
    print(f"hold_slack_ns = {hold / 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
