#!/usr/bin/env python3
# =============================================================================
# vco.py : bank coverage, band overlap and gain of the oscillator
# =============================================================================

import csv
import math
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
KT_STEP_V        = 0.05      # vtrack either side of VDD/2 for the tracking gain
POWER_BAND       = 7
DIVIDER_CHECK_HZ = 4.84e9    # 10% above the top band at the slow corner
FRACTIONS        = vcolib.WINDOW
LOW, MID, HIGH   = vcolib.WINDOW


def band_levels(band, vdd):
    levels = [fraction * vdd for fraction in FRACTIONS]
    if band == MIDDLE_BAND:
        levels += [vdd / 2 - KVCO_STEP_V, vdd / 2 + KVCO_STEP_V]
    return sorted(levels)


def run_table(header, netlist, folder, vdd):
    """Every band at VDD/4, VDD/2 and 3VDD/4, keyed (band, vctrl), vtrack at VDD/2.

    The rows read only those three points. The full curves are the tuning
    tables, from tools/tuning_tables.py.

    The middle band also runs at VDD/2 with vtrack KT_STEP_V below and above
    VDD/2; those two runs come back on their own, lower first.
    """
    plan = vcolib.snake(vcolib.BAND_CODES, [fraction * vdd for fraction in FRACTIONS])
    points = []
    for band, levels in plan:
        levels = sorted(band_levels(band, vdd), reverse=levels[0] > levels[-1])
        points += [(band, level, vdd / 2) for level in levels]
        if band == MIDDLE_BAND:
            points += [(band, vdd / 2, vdd / 2 + sign * KT_STEP_V) for sign in (-1, 1)]
    state = {}
    runs = vcolib.point_sweep(header, netlist, folder, vdd, points, "sweep",
                              carry_settle=vcolib.CARRY_SETTLE_S, state=state)
    table = {(band, round(vctrl, 6)): run
             for (band, vctrl, vtrack), run in zip(points, runs) if vtrack == vdd / 2}
    tracking = [run for (_, _, vtrack), run in zip(points, runs) if vtrack != vdd / 2]
    return table, tracking, state["ib_core_a"]


def coverage(table, vdd):
    """Lowest and highest frequency in the window and the least overlap of adjacent bands."""
    bands = list(vcolib.BAND_CODES)

    def frequency(band, fraction):
        try:
            value = float(table[(band, round(fraction * vdd, 6))]["frequency_hz"])
        except KeyError:
            raise vcolib.OscillatorError(f"no run of band {band} at {fraction:g} VDD") from None
        if not math.isfinite(value) or value <= 0:
            raise vcolib.OscillatorError(f"band {band} at {fraction:g} VDD runs at {value} Hz")
        return value

    # Window edges rise with vctrl and with the band code
    for band in bands:
        if not frequency(band, LOW) < frequency(band, HIGH):
            raise vcolib.OscillatorError(
                f"band {band} does not rise from {LOW:g} VDD to {HIGH:g} VDD")
    for band in bands[:-1]:
        for fraction in (LOW, HIGH):
            if not frequency(band, fraction) < frequency(band + 1, fraction):
                raise vcolib.OscillatorError(
                    f"band {band + 1} is not above band {band} at {fraction:g} VDD")

    window = [float(point["frequency_hz"]) for (band, vctrl), point in table.items()
              if vdd * LOW - 1e-9 <= vctrl <= vdd * HIGH + 1e-9]
    if not all(math.isfinite(value) and value > 0 for value in window):
        raise vcolib.OscillatorError(f"window frequencies {window} are not all positive")
    return {"band_low_ghz":  min(window) / 1e9,
            "band_high_ghz": max(window) / 1e9,
            "band_overlap_mhz": min(frequency(band, HIGH) - frequency(band + 1, LOW)
                                    for band in bands[:-1]) / 1e6}


def check_middle(table, vdd):
    """Each band's VDD/2 point lies between its window edges."""
    for band in vcolib.BAND_CODES:
        try:
            low, mid, high = (float(table[(band, round(fraction * vdd, 6))]["frequency_hz"])
                              for fraction in (LOW, MID, HIGH))
        except KeyError:
            raise vcolib.OscillatorError(f"band {band} lacks a window point") from None
        if not low < mid < high:
            raise vcolib.OscillatorError(
                f"band {band} does not rise over {LOW:g}, {MID:g} and {HIGH:g} VDD")


def write_csv(path, table, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_hz", "tank_swing_v", "buffer_swing_v"])
        for (band, vctrl), run in sorted(table.items()):
            writer.writerow([band, f"{vctrl:.4f}", f"{run['frequency_hz']:.6e}",
                             f"{run['tank_swing_v']:.4f}", f"{run['buffer_swing_v']:.4f}"])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    table, tracking, bias = run_table(header, netlist, folder, vdd)
    write_csv(folder / "tuning.csv", table, vdd)
    check_middle(table, vdd)

    def run(band, vctrl):
        return table[(band, round(vctrl, 6))]

    def frequency(band, fraction):
        return run(band, fraction * vdd)["frequency_hz"]

    # Gains at mid-window
    below = run(MIDDLE_BAND, vdd / 2 - KVCO_STEP_V)["frequency_hz"]
    above = run(MIDDLE_BAND, vdd / 2 + KVCO_STEP_V)["frequency_hz"]
    kvco = (above - below) / (2 * KVCO_STEP_V)
    kt = (tracking[1]["frequency_hz"] - tracking[0]["frequency_hz"]) / (2 * KT_STEP_V)

    # Start-up and buffer speed
    # Band 0 at VDD/4 has the most capacitance and the lowest Q, so it starts last.
    startup = vcolib.startup_time(header, netlist, folder, vdd, 0, LOW * vdd, "startup")
    top = run(15, HIGH * vdd)
    buffer = vcolib.buffer_swing(header, netlist, folder, vdd, DIVIDER_CHECK_HZ,
                                 top["tank_common_v"], top["tank_swing_v"] / 4, "buffer_4g84")

    # Coverage and overlap
    # The core draws from vdd through its tail alone, so its supply current
    # is the tail current.
    bands = list(vcolib.BAND_CODES)
    window = [point for (band, vctrl), point in table.items()
              if vdd * LOW - 1e-9 <= vctrl <= vdd * HIGH + 1e-9]
    figures = {
        **coverage(table, vdd),
        "band_step_max_pct": max(100 * (frequency(band + 1, MID) / frequency(band, MID) - 1)
                                 for band in bands[:-1]),
        "band_step_min_pct": min(100 * (frequency(band + 1, MID) / frequency(band, MID) - 1)
                                 for band in bands[:-1]),
        "tuning_min_pct": min(100 * (frequency(band, HIGH) - frequency(band, LOW))
                              / frequency(band, MID) for band in bands),
        "kvco_mhz_per_v": kvco / 1e6,
        "kt_mhz_per_v": kt / 1e6,
        "startup_ns": startup * 1e9,
        "buffer_swing_4g84_v": buffer,
        "tank_swing_min_v": min(point["tank_swing_v"] for point in window),
        "buffer_swing_min_v": min(point["buffer_swing_v"] for point in window),
        "tank_swing_mid_v": run(POWER_BAND, MID * vdd)["tank_swing_v"],
        "ib_vco_ua": bias * 1e6,
        "tail_current_ma": run(POWER_BAND, MID * vdd)["core_power_w"] / vdd * 1e3,
        "core_power_mw": run(POWER_BAND, MID * vdd)["core_power_w"] * 1e3,
        "buffer_power_mw": run(POWER_BAND, MID * vdd)["buffer_power_w"] * 1e3,
    }

    # Per-band table
    for band in bands:
        low, mid, high = (frequency(band, fraction) for fraction in vcolib.WINDOW)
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
