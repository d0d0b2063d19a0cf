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

OUTPUT      = ROOT / "plots" / "lock_transient.png"
RUN_NAMES   = ("full_settle", "split_settle")
F_REFERENCE = 125e6
LAST_CYCLES = 20


def latest_run():
    """Newest settling run of the loop bench at the typical corner."""
    runs = [path for name in RUN_NAMES
            for path in (ROOT / "build" / "signoff").glob(f"*/spec/loop/tt_025C_1v80/{name}")
            if (path / "wave.txt").is_file()]
    if not runs:
        sys.exit("no loop settling run under build/signoff; run 'make lock' first")
    return max(runs, key=lambda path: (path / "wave.txt").stat().st_mtime)


def ripple(time, vctrl, t0, t1):
    """125 MHz part of vctrl in lock, as the pump bench takes it for the spur."""
    inside = (time >= t0) & (time <= t1)
    t, v = time[inside], vctrl[inside]
    trend = np.polyfit(t - t0, v, 1)
    return measure.ripple_amplitude(t, v - np.polyval(trend, t - t0), F_REFERENCE)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else latest_run()
    run = json.loads((folder / "run.json").read_text())
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    vctrl = wave["v(vctrl)"]
    vdd = float(np.max(wave["v(ref_clk)"]))

    # Per-cycle phase error after the release
    ref = measure.edges(time, wave["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.edges(time, wave["v(fb)"], vdd / 2, "rise")
    period = float(np.median(np.diff(ref)))
    ref = ref[(ref > run["release"]) & (ref < run["stop"] - period / 2)]
    fb = fb[fb > run["release"] - period / 2]
    error = measure.phase_error(ref, fb)

    # Ripple and spur over the last cycles in lock
    t0, t1 = ref[-1] - LAST_CYCLES * period, ref[-1]
    amplitude = ripple(time, vctrl, t0, t1)
    spur = measure.spur_dbc(amplitude, run["kvco_hz_per_v"], F_REFERENCE)

    # One reference cycle in lock around the last compared edge
    cycle = (time >= ref[-1] - 1e-9) & (time <= ref[-1] - 1e-9 + period)
    baseline = float(np.median(vctrl[cycle]))
    window = (time >= ref[-1] - 0.5e-9) & (time <= ref[-1] + 1.5e-9)
    spike = vctrl[window] - baseline

    # Plot
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.2))
    top.plot(time * 1e6, vctrl, linewidth=0.6)
    top.axvline(run["release"] * 1e6, color="grey", linewidth=0.6, linestyle="--")
    top.set_xlabel("time (us)")
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    middle.plot(ref * 1e6, error * 1e12, marker=".", markersize=3, linewidth=0.6)
    middle.axhline(0.0, color="grey", linewidth=0.6)
    middle.set_xlabel("time (us)")
    middle.set_ylabel("phase error, fb - ref (ps)")
    middle.grid(True, linewidth=0.3)
    zoom = (time[window] - ref[-1]) * 1e9
    bottom.plot(zoom, spike * 1e3, linewidth=0.8, label="vctrl less its median over the cycle")
    for name, colour in (("v(xcp.up_on)", "tab:red"), ("v(xcp.dn_on)", "tab:green")):
        if name in wave:
            bottom.plot(zoom, wave[name][window] / vdd * 10, linewidth=0.6, color=colour,
                        label=f"{name[2:-1]} (10 mV full scale)")
    bottom.set_xlabel("time from the last compared reference edge (ns)")
    bottom.set_ylabel("vctrl step (mV)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(True, linewidth=0.3)
    bottom.set_title(f"125 MHz ripple {amplitude * 1e6:.0f} uV, spur {spur:.1f} dBc "
                     f"over the last {LAST_CYCLES} cycles", fontsize=8)
    top.set_title(f"{run['title']}, {run['corner']}, fitted on the extracted vco_core",
                  fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT, dpi=90)
    print(f"ripple_uv = {amplitude * 1e6:.4g}")
    print(f"spur_dbc  = {spur:.4g}")
    print(f"spike_mv  = {np.min(spike) * 1e3:.4g} to {np.max(spike) * 1e3:.4g}")
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {folder}")


if __name__ == "__main__":
    main()
