#!/usr/bin/env python3
# =============================================================================
# compare_lock.py : whole-transistor settling run against the split run
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from denim import measure  # noqa: E402

STEP_PS     = 500.0
LAST_CYCLES = 20


def settling(folder):
    """Per-cycle phase error after the release, and the run's record."""
    run = json.loads((folder / "run.json").read_text())
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    vdd = float(np.max(wave["v(ref_clk)"]))
    ref = measure.edges(time, wave["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.edges(time, wave["v(fb)"], vdd / 2, "rise")
    period = float(np.median(np.diff(ref)))
    ref = ref[(ref > run["release"]) & (ref < run["stop"] - period / 2)]
    fb = fb[fb > run["release"] - period / 2]
    return run, measure.phase_error(ref, fb) * 1e12


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare_lock.py FULL_SETTLE_FOLDER SPLIT_SETTLE_FOLDER")
    full_run, full = settling(Path(sys.argv[1]))
    split_run, split = settling(Path(sys.argv[2]))
    cycles = min(full.size, split.size)
    difference = full[:cycles] - split[:cycles]

    # Per-cycle table
    print(f"{'cycle':>5} {'whole (ps)':>11} {'split (ps)':>11} {'difference (ps)':>16}")
    for cycle in range(cycles):
        print(f"{cycle:5d} {full[cycle]:11.2f} {split[cycle]:11.2f} {difference[cycle]:16.2f}")

    # Summary
    print()
    print(f"whole_lock_error_ps    = {np.max(np.abs(full[-LAST_CYCLES:])):.4g}")
    print(f"split_lock_error_ps    = {np.max(np.abs(split[-LAST_CYCLES:])):.4g}")
    print(f"largest_difference_pct = {np.max(np.abs(difference)) / STEP_PS * 100:.4g}")
    print(f"whole_settle_cpu_s     = {full_run['cpu_s']:.6g}")
    print(f"split_settle_cpu_s     = {split_run['cpu_s']:.6g}")
    print(f"cycles_compared        = {cycles}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, measure.MeasureError) as error:
        sys.exit(f"compare_lock: {error}")
