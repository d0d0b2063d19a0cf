#!/usr/bin/env python3
# =============================================================================
# logic.py : Verilator bench around the plant and Icarus reset test
# =============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "denim_logic"


class BenchError(Exception):
    pass


def sources():
    files = sorted(RTL.glob("denim_*.sv"))
    package = RTL / "denim_pkg.sv"
    if package not in files:
        raise BenchError(f"{package} is missing")
    return [package] + [f for f in files if f != package]


# -----------------------------------------------------------------------------
# Verilator bench
# -----------------------------------------------------------------------------

def verilator_bench(folder):
    from cocotb_tools.runner import get_runner

    build = folder / "verilator"
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("verilator")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build,
                 timescale=("1ns", "1ps"), build_args=["-Wno-fatal", "-O2"],
                 log_file=folder / "verilator_build.log")
    environment = {"LOGIC_RESULTS": str(results),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                   "COCOTB_RANDOM_SEED": "1"}
    if os.environ.get("LOGIC_CASES"):
        environment["LOGIC_CASES"] = os.environ["LOGIC_CASES"]
    runner.test(hdl_toplevel=TOP, test_module="cocotb_bench", test_dir=TESTS,
                build_dir=build, extra_env=environment,
                results_xml=str(folder / "logic_results.xml"),
                log_file=folder / "logic_sim.log")
    if not results.exists():
        raise BenchError(f"the cocotb run wrote no results; see {folder / 'logic_sim.log'}")
    return json.loads(results.read_text())


# -----------------------------------------------------------------------------
# Icarus reset test
# -----------------------------------------------------------------------------

def reset_test(folder):
    image = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
               *map(str, sources()), str(TESTS / "reset_tb.sv")]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed; see {folder / 'reset_build.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder)
    (folder / "reset_sim.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^reset_unknowns = (\d+)\s*$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found:
        raise BenchError(f"the reset test printed no count; see {folder / 'reset_sim.log'}")
    return int(found.group(1))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = verilator_bench(folder)
    if not results:
        raise BenchError("no case ran")
    failures = 0
    for result in results:
        misses = result["misses"]
        failures += len(misses)
        print(f"case {result['case']}: {'met' if not misses else 'missed'}")
        for miss in misses:
            print(f"  miss: {miss}")

    unknowns = reset_test(folder)
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
