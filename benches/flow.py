#!/usr/bin/env python3
# =============================================================================
# flow.py : logic through the stock OpenROAD flow, slack and violations
# =============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "denim_logic" / "base"
FAST_CLOCK = "fb"

SLACK_ROW = re.compile(r"^(\S+)\s+([-+0-9.eE]+)\s*$")
PULSE_PIN = re.compile(r"^Pin:\s+(\S+)\s*$")
PULSE_CLOCK = re.compile(r"^\s*[-0-9.]+\s+[-0-9.]+\s+clock\s+(\S+)\s+\((rise|fall) edge\)")
PULSE_SLACK = re.compile(r"^\s*([-+0-9.eE]+)\s+slack\s+\((MET|VIOLATED)\)")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report readers
# -----------------------------------------------------------------------------

def read_json(path):
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return json.loads(path.read_text())


def metric(metrics, key, path):
    if key not in metrics:
        raise BenchError(f"{path} has no {key}")
    return metrics[key]


def worst_group_slack(path):
    """Worst slack over the path groups of one slack_only report."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
    slacks = []
    in_table = False
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("Group") and text.endswith("Slack"):
            in_table = True
            continue
        if set(text) == {"-"}:
            continue
        found = SLACK_ROW.match(text)
        if not in_table or not found:
            raise BenchError(f"{path}: unparsed line '{text}'")
        slacks.append(float(found.group(2)))
    if not slacks:
        raise BenchError(f"{path} holds no slack")
    return min(slacks)


def pulse_width_slack(path, clock):
    """Worst pulse-width slack, high or low, over the pins that the clock reaches."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
    worst = None
    pins = set()
    pin = None
    pin_clock = None
    for line in path.read_text().splitlines():
        found = PULSE_PIN.match(line)
        if found:
            pin, pin_clock = found.group(1), None
            continue
        found = PULSE_CLOCK.match(line)
        if found and pin is not None and pin_clock is None:
            pin_clock = found.group(1)
            continue
        found = PULSE_SLACK.match(line)
        if found:
            if pin is None or pin_clock is None:
                raise BenchError(f"{path}: a slack without its pin or clock")
            if pin_clock == clock:
                slack = float(found.group(1))
                worst = slack if worst is None else min(worst, slack)
                pins.add(pin)
            pin = None
    if not pins:
        raise BenchError(f"{path} has no pulse-width check on {clock}")
    return worst, len(pins)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    work = folder / "flow"
    environment = dict(os.environ, DENIM_FLOW_WORK=str(work))

    run = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True,
                         cwd=ROOT, env=environment)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flow.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the flow stopped with exit {run.returncode}; see {folder / 'flow.log'}")

    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    for result in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (work / "results" / DESIGN / result).exists():
            raise BenchError(f"the flow wrote no {result}")

    # Slack at each corner
    setup = {}
    hold = {}
    pulse = {}
    for corner in CORNERS:
        setup[corner] = worst_group_slack(reports / f"6_denim_{corner}_setup.rpt")
        hold[corner] = worst_group_slack(reports / f"6_denim_{corner}_hold.rpt")
        pulse[corner] = pulse_width_slack(reports / f"6_denim_{corner}_pulse.rpt", FAST_CLOCK)

    # Routing and size
    route_path = logs / "5_2_route.json"
    route = read_json(route_path)
    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    finish_path = logs / "6_report.json"
    finish = read_json(finish_path)
    cells = metric(finish, "finish__design__instance__count__stdcell", finish_path)
    area = metric(finish, "finish__design__instance__area__stdcell", finish_path)
    core = metric(finish, "finish__design__core__area", finish_path)

    for corner in CORNERS:
        print(f"corner {corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns")
    for corner in CORNERS:
        slack, pins = pulse[corner]
        print(f"fb pulse width at {corner}: worst slack {slack:.3f} ns over {pins} clock pins")

    # A narrow fb loses counts, which no slack row shows
    short = [corner for corner in CORNERS if pulse[corner][0] < 0]
    if short:
        raise BenchError(f"fb pulse width violated at {', '.join(short)}")
    print(f"cells: {int(cells)} (taps included, fill left out), "
          f"area {area:.0f} um2 in a core of {core:.0f} um2")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow bench: {error}")
