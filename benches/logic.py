#!/usr/bin/env python3
# =============================================================================
# logic.py : Verilator bench around the plant and Icarus reset test
# =============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from denim import params as p  # noqa: E402

RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "denim_logic"
COSIM_TOP = "denim_logic_cosim"
COSIM_PERSIST_LOG2 = 4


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
# d_cosim build and release
# -----------------------------------------------------------------------------

COSIM_DECK = """denim logic through d_cosim
.model logic d_cosim simulation="./denim_logic.so"
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

Vref  ref  0 PULSE(0 1.8 0 50p 50p 3.95n 8n)
Vfb   fbv  0 PULSE(0 1.8 2n 50p 50p 3.95n 8n)
Vrst  rstv 0 PULSE(0 1.8 20n 50p 50p 1 2)
Vhigh high 0 1.8
Vlow  low  0 0

abridge [ref rstv fbv high high high high low low high low low]
+ [ref_clk rst_n fb r3 r2 r1 r0 hit_up hit_dn in_window track_lo track_hi] to_digital
adut [ref_clk rst_n fb r3 r2 r1 r0 hit_up hit_dn in_window track_lo track_hi]
+ [b3 b2 b1 b0 i5 i4 i3 i2 i1 i0 c3 c2 c1 c0 preset_en pfd_en p3 p2 p1 p0 s3 s2 s1 s0
+ cnt_rst_n freeze div_en lock track_en track_rst] logic
aout [lock div_en pfd_en preset_en track_en track_rst]
+ [lock_v div_en_v pfd_en_v preset_en_v track_en_v track_rst_v] to_analog

.control
set num_threads=1
tran 100p 600n
meas tran release_s when v(pfd_en_v)=0.9 rise=1
meas tran preset_off_s when v(preset_en_v)=0.9 fall=1
meas tran lock_s when v(lock_v)=0.9 rise=1
meas tran enable_s when v(div_en_v)=0.9 rise=1
meas tran track_s when v(track_en_v)=0.9 rise=1
meas tran hold_s when v(track_rst_v)=0.9 fall=1
print release_s preset_off_s lock_s enable_s track_s hold_s
.endc
.end
"""


def cosim_check(folder):
    """Builds the co-simulation top as the loop bench will, releases the
    loop with preset codes in ngspice and checks the lock delay."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on the path")
    vlnggen = Path(ngspice).resolve().parents[1] / "share" / "ngspice" / "scripts" / "vlnggen"
    if not vlnggen.exists():
        raise BenchError(f"{vlnggen} is missing")
    work = folder / "cosim"
    work.mkdir(exist_ok=True)
    for stale in work.glob("*.so"):
        stale.unlink()
    command = ["ngspice", str(vlnggen), "--", "-Wno-fatal", "--top-module", COSIM_TOP,
               f"-GLOCK_PERSIST_LOG2={COSIM_PERSIST_LOG2}", *map(str, sources())]
    build = subprocess.run(command, capture_output=True, text=True, cwd=work,
                           stdin=subprocess.DEVNULL)
    (folder / "cosim_build.log").write_text(build.stdout + build.stderr)
    # vlnggen names the library after a .v source, and these are .sv
    built = [path for path in work.glob("*.so")]
    if build.returncode != 0 or len(built) != 1:
        raise BenchError(f"vlnggen built no library; see {folder / 'cosim_build.log'}")
    built[0].rename(work / "denim_logic.so")

    (work / "cosim.cir").write_text(COSIM_DECK)
    run = subprocess.run(["ngspice", "-b", "cosim.cir"], capture_output=True, text=True,
                         cwd=work)
    (folder / "cosim_sim.log").write_text(run.stdout + run.stderr)
    values = dict(re.findall(r"^(\w+_s)\s*=\s*([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE))
    names = {"release_s", "preset_off_s", "lock_s", "enable_s", "track_s", "hold_s"}
    if run.returncode != 0 or set(values) != names:
        raise BenchError(f"the d_cosim run printed no edges; see {folder / 'cosim_sim.log'}")

    # fb runs from the start here, so its first edge comes sooner than from
    # the counters and the lock delay is the persistence plus up to the latency
    times = {name: float(value) for name, value in values.items()}
    period = 1.0 / p.REF_HZ
    shortest = 2 ** COSIM_PERSIST_LOG2 * period
    longest = shortest + p.LOCK_LATENCY_CYCLES * period
    delay = times["lock_s"] - times["release_s"]
    misses = []
    if abs(times["preset_off_s"] - times["release_s"]) > 0.1 * period:
        misses.append("preset_en does not fall with the release")
    if not shortest <= delay <= longest:
        misses.append(f"lock {delay * 1e9:.1f} ns after the release, outside "
                      f"{shortest * 1e9:.0f} to {longest * 1e9:.0f} ns")
    if abs(times["enable_s"] - times["lock_s"]) > 0.1 * period:
        misses.append("div_en does not rise with lock")
    if abs(times["track_s"] - times["lock_s"]) > 0.1 * period:
        misses.append("track_en does not rise with lock")
    if not 0.5 * period <= times["hold_s"] - times["release_s"] <= 1.5 * period:
        misses.append("track_rst does not fall one cycle after the release")
    return misses, times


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

    cosim_misses, times = cosim_check(folder)
    failures += len(cosim_misses)
    print(f"case d_cosim_release: {'met' if not cosim_misses else 'missed'}")
    for miss in cosim_misses:
        print(f"  miss: {miss}")
    print(f"cosim_lock_ns = {(times['lock_s'] - times['release_s']) * 1e9:.4g}")

    unknowns = reset_test(folder)
    print(f"cases = {len(results) + 1}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
