#!/usr/bin/env python3
# =============================================================================
# timed.py : runs one bench and records its wall and CPU time
# =============================================================================

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*error\b|failed!?\s*$", re.IGNORECASE | re.MULTILINE)


def deck_command(deck, folder):
    """A plain deck runs with the corner's header and the listed cells in front."""
    run_deck = folder / "deck.sp"
    body = Path(deck).read_text().splitlines()
    lines = [body[0],
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"] + body[1:]
    run_deck.write_text("\n".join(lines) + "\n")
    return ["ngspice", "-b", str(run_deck)]


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: timed.py BENCH [ARGS]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = sys.argv[1]

    if bench.endswith(".sp"):
        command = deck_command(bench, folder)
    else:
        command = [sys.executable] + sys.argv[1:]

    start_wall = time.time()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True)
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - start_wall
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)

    (folder / "bench.log").write_text(result.stdout + result.stderr)
    (folder / "timing.json").write_text(json.dumps(
        {"bench": bench, "corner": os.environ.get("SIGNOFF_CORNER", ""),
         "seed": os.environ.get("SIGNOFF_SEED", ""), "wall_s": round(wall, 2),
         "cpu_s": round(cpu, 2), "exit": result.returncode}) + "\n")

    # Only figure lines reach signoff
    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if bench.endswith(".sp") and NGSPICE_ERROR.search(result.stdout + result.stderr):
        sys.exit(f"ngspice reported an error in {bench}; see {folder / 'bench.log'}")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
