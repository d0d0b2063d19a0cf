#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py : generates plots/tuning_curves.png from a vco run
# =============================================================================

import csv
import io
import json
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT   = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "plots" / "tuning_curves.png"
CORNER = "tt_025C_1v80"
OUT    = Path("build") / "plot"


def run_bench():
    """One vco bench run at the typical corner; returns its run folder."""
    command = ["signoff", "sim", "signoff/denim_tank.toml", "vco", "--corner", CORNER,
               "-j", "1", "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"vco bench failed:\n{result.stdout}{result.stderr}")
    return ROOT / OUT / "spec" / "vco" / CORNER


def read_run(folder):
    table = folder / "tuning.csv"
    timing = folder / "timing.json"
    if not table.is_file() or not timing.is_file():
        sys.exit(f"{folder}: no tuning.csv and timing.json of a vco bench run")
    curves = defaultdict(list)
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl_v"]),
                                             float(row["frequency_hz"]) / 1e9))
    if len(curves) != 16:
        sys.exit(f"{table}: {len(curves)} bands, expected 16")
    corner = json.loads(timing.read_text())["corner"]
    vdd = float(next(line.split("=")[1] for line in (folder / "header.spice").read_text().splitlines()
                     if line.replace(" ", "").startswith(".paramvdd=")))
    return {band: sorted(points) for band, points in curves.items()}, corner, vdd


def main():
    # A run folder named on the command line is plotted as it is, without a new run.
    folder = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else run_bench()
    curves, corner, vdd = read_run(folder)

    # Curves
    figure, axes = plt.subplots(figsize=(7.2, 4.8))
    colours = plt.cm.viridis([band / 15 for band in range(16)])
    for band, points in sorted(curves.items()):
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, marker="o", markersize=2.5, linewidth=0.8,
                  color=colours[band], label=f"{band}")

    # Window edges and targets
    for edge, name in ((vdd / 4, "VDD/4"), (3 * vdd / 4, "3VDD/4")):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle="--")
        axes.text(edge, axes.get_ylim()[1], name, fontsize=7, ha="center", va="bottom")
    for target in (3.875, 4.000):
        axes.axhline(target, color="red", linewidth=0.5, linestyle=":")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, loc="upper left",
                bbox_to_anchor=(1.01, 1.0))
    # A run folder given by hand is taken to be a run of the checked-out
    # commit unless its commit follows it on the command line.
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
        text=True).stdout.strip()
    axes.set_title(f"Tuning of the 16 bands, vco bench, signoff sim at {corner}, "
                   f"vco_core extracted, commit {commit}", fontsize=8, pad=14)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    # Palette PNG, a third of the size of the full-colour one
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(OUTPUT, optimize=True)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {folder}")


if __name__ == "__main__":
    main()
