#!/usr/bin/env python3
# =============================================================================
# vco.py : bank coverage, band overlap and gain of the oscillator
# =============================================================================

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

MIDDLE_BAND      = 7
KVCO_STEP_V      = 0.05      # either side of VDD/2 for the gain
POWER_BAND       = 7
DIVIDER_CHECK_HZ = 4.84e9    # 10% above the top band at the slow corner
LOW, MID, HIGH   = vcolib.WINDOW


def run_table(header, netlist, folder, vdd):
    """Every band at VDD/4, VDD/2 and 3VDD/4, with swing and power."""
    table = {}
    for band in vcolib.BAND_CODES:
        for fraction in vcolib.WINDOW:
            tag = f"band{band:02d}_at{round(fraction * 1000):04d}"
            table[(band, fraction)] = vcolib.oscillator_run(
                header, netlist, folder, vdd, band, fraction * vdd, tag)
    return table


def write_csv(path, table, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fraction", "vctrl_v", "frequency_ghz", "tank_swing_v"])
        for (band, fraction), run in sorted(table.items()):
            writer.writerow([band, fraction, f"{fraction * vdd:.4f}",
                             f"{run['frequency_hz'] / 1e9:.6f}", f"{run['tank_swing_v']:.4f}"])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    table = run_table(header, netlist, folder, vdd)
    write_csv(folder / "tuning.csv", table, vdd)

    def frequency(band, fraction):
        return table[(band, fraction)]["frequency_hz"]

    # Gain at mid-window
    below = vcolib.oscillator_run(header, netlist, folder, vdd, MIDDLE_BAND,
                                  vdd / 2 - KVCO_STEP_V, "kvco_below")["frequency_hz"]
    above = vcolib.oscillator_run(header, netlist, folder, vdd, MIDDLE_BAND,
                                  vdd / 2 + KVCO_STEP_V, "kvco_above")["frequency_hz"]
    kvco = (above - below) / (2 * KVCO_STEP_V)

    # Start-up and buffer speed
    # Band 0 at VDD/4 has the most capacitance and the lowest Q, so it starts last.
    startup = vcolib.startup_time(header, netlist, folder, vdd, 0, LOW * vdd, "startup")
    common = table[(15, HIGH)]["tank_common_v"]
    buffer = vcolib.buffer_swing(header, netlist, folder, vdd, DIVIDER_CHECK_HZ, common,
                                 table[(15, HIGH)]["tank_swing_v"] / 4, "buffer_4g84")

    # Coverage and overlap
    bands = list(vcolib.BAND_CODES)
    figures = {
        "band_low_ghz":  min(run["frequency_hz"] for run in table.values()) / 1e9,
        "band_high_ghz": max(run["frequency_hz"] for run in table.values()) / 1e9,
        "band_overlap_mhz": min(frequency(band, HIGH) - frequency(band + 1, LOW)
                                for band in bands[:-1]) / 1e6,
        "band_step_max_pct": max(100 * (frequency(band + 1, MID) / frequency(band, MID) - 1)
                                 for band in bands[:-1]),
        "band_step_min_pct": min(100 * (frequency(band + 1, MID) / frequency(band, MID) - 1)
                                 for band in bands[:-1]),
        "tuning_min_pct": min(100 * (frequency(band, HIGH) - frequency(band, LOW))
                              / frequency(band, MID) for band in bands),
        "kvco_mhz_per_v": kvco / 1e6,
        "startup_ns": startup * 1e9,
        "buffer_swing_4g84_v": buffer,
        "tank_swing_min_v": min(run["tank_swing_v"] for run in table.values()),
        "buffer_swing_min_v": min(run["buffer_swing_v"] for run in table.values()),
        "core_power_mw": table[(POWER_BAND, MID)]["core_power_w"] * 1e3,
        "buffer_power_mw": table[(POWER_BAND, MID)]["buffer_power_w"] * 1e3,
    }

    # Per-band table
    for band in bands:
        low, mid, high = (frequency(band, f) for f in vcolib.WINDOW)
        figures[f"band{band:02d}_f_lo_ghz"] = low / 1e9
        figures[f"band{band:02d}_f_mid_ghz"] = mid / 1e9
        figures[f"band{band:02d}_f_hi_ghz"] = high / 1e9
        figures[f"band{band:02d}_tuning_pct"] = 100 * (high - low) / mid

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcolib.OscillatorError, vcolib.measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"vco bench failed: {error}")
