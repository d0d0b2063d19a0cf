#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py : generates plots/tuning_curves.png from a vco run
# =============================================================================

import csv
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "plots" / "tuning_curves.png"
CORNER = "tt_025C_1v80"
CONFIG = ROOT / "build" / "dev" / "plot.toml"
RUN = ROOT / "build" / "signoff" / "plot.sim.vco" / "spec" / "vco" / CORNER

CONFIG_TEXT = """\
include = ["signoff/denim_tank.limits.toml", "signoff/parts/vco.toml"]

[spice]
include = ["cells/coil.spice"]
"""


def run_bench():
    """One vco bench run at the typical corner; its CSV lands in the run folder."""
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(CONFIG_TEXT)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "vco", "--corner", CORNER]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"vco bench failed:\n{result.stdout}{result.stderr}")
    return RUN / "tuning.csv"


def read_table(path):
    curves = defaultdict(list)
    supplies = set()
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            vctrl = float(row["vctrl_v"])
            curves[int(row["band"])].append((vctrl, float(row["frequency_ghz"])))
            supplies.add(round(vctrl / float(row["fraction"]), 3))
    if len(curves) != 16 or len(supplies) != 1:
        sys.exit(f"{path}: {len(curves)} bands at supplies {sorted(supplies)}, expected 16 at one")
    return {band: sorted(points) for band, points in curves.items()}, supplies.pop()


def main():
    # A CSV named on the command line is plotted as it is, without a new run.
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else run_bench()
    if not path.is_file():
        sys.exit(f"no tuning table at {path}")
    curves, vdd = read_table(path)

    # Plot
    figure, axes = plt.subplots(figsize=(7.2, 4.8))
    colours = plt.cm.viridis([band / 15 for band in range(16)])
    for band, points in sorted(curves.items()):
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, marker="o", markersize=3, linewidth=0.8,
                  color=colours[band], label=f"{band}")
    for edge, name in ((vdd / 4, "VDD/4"), (3 * vdd / 4, "3VDD/4")):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle="--")
        axes.text(edge, axes.get_ylim()[1], name, fontsize=7, ha="center", va="bottom")
    for target in (3.875, 4.000):
        axes.axhline(target, color="red", linewidth=0.5, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_title(f"vco bench, {CORNER}, schematic: tuning of the 16 bands", fontsize=9, pad=14)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {path}")


if __name__ == "__main__":
    main()
