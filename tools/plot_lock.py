#!/usr/bin/env python3
# =============================================================================
# plot_lock.py : generates plots/lock_transient.png from a loop run
# =============================================================================

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from denim import measure  # noqa: E402

OUTPUT = ROOT / "plots" / "lock_transient.png"
RUN_NAMES = ("full_settle", "split_settle")


def latest_run():
    """Newest settling run of the loop bench at the typical corner."""
    runs = [path for name in RUN_NAMES
            for path in (ROOT / "build" / "signoff").glob(f"*/spec/loop/tt_025C_1v80/{name}")
            if (path / "wave.txt").is_file()]
    if not runs:
        sys.exit("no loop settling run under build/signoff; run 'make lock' first")
    return max(runs, key=lambda path: (path / "wave.txt").stat().st_mtime)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else latest_run()
    run = json.loads((folder / "run.json").read_text())
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    vdd = float(np.max(wave["v(ref_clk)"]))

    # Per-cycle phase error after the release
    ref = measure.edges(time, wave["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.edges(time, wave["v(fb)"], vdd / 2, "rise")
    period = float(np.median(np.diff(ref)))
    ref = ref[(ref > run["release"]) & (ref < run["stop"] - period / 2)]
    fb = fb[fb > run["release"] - period / 2]
    error = measure.phase_error(ref, fb)

    # Plot
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time * 1e6, wave["v(vctrl)"], linewidth=0.6)
    top.axvline(run["release"] * 1e6, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot(ref * 1e6, error * 1e12, marker=".", markersize=3, linewidth=0.6)
    bottom.axhline(0.0, color="grey", linewidth=0.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("phase error, fb - ref (ps)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"{run['title']}, {run['corner']}, schematic", fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {folder}")


if __name__ == "__main__":
    main()
