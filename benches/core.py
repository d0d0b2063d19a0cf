#!/usr/bin/env python3
# =============================================================================
# core.py : band overlap of the oscillator core alone
# =============================================================================

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcolib  # noqa: E402
import vco  # noqa: E402

LOW, HIGH = vco.LOW, vco.HIGH


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Window edges of every band
    # The buffers are the schematic's and load the tank as in the loop; their
    # outputs see the kit nfet pairs of vcolib where the next cells are absent.
    plan = vcolib.snake(vcolib.BAND_CODES, [LOW * vdd, HIGH * vdd])
    curves = vcolib.band_sweep(header, netlist, folder, vdd, plan, "edges")
    points = [(band, vctrl) for band, levels in plan for vctrl in levels]
    runs = [run for curve in curves for run in curve]
    frequency = {(band, round(vctrl / vdd, 3)): run["frequency_hz"]
                 for (band, vctrl), run in zip(points, runs)}

    with open(folder / "edges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_hz"])
        for (band, vctrl), run in zip(points, runs):
            writer.writerow([band, f"{vctrl:.4f}", f"{run['frequency_hz']:.6e}"])

    # Window edges and overlaps through the vco bench's checked sums
    table = {(band, round(vctrl, 6)): run for (band, vctrl), run in zip(points, runs)}
    figures = vco.coverage(table, vdd)
    overlaps = {band: frequency[(band, HIGH)] - frequency[(band + 1, LOW)]
                for band in list(vcolib.BAND_CODES)[:-1]}
    figures["band_overlap_worst_band"] = min(overlaps, key=overlaps.get)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcolib.OscillatorError, vcolib.measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"core bench failed: {error}")
