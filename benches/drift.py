#!/usr/bin/env python3
# =============================================================================
# drift.py : lock voltage against supply and temperature
# =============================================================================

import itertools
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

TARGET_HZ     = 4.000e9
RESERVE_V     = 0.2                  # lock voltage kept inside the window
SUPPLIES      = (1.71, 1.89)
TEMPERATURES  = (-40.0, 125.0)
FRACTIONS     = (0.05, 0.25, 0.375, 0.50, 0.625, 0.75, 0.95)
FIRST_BAND    = 8


def combination_name(vdd, temp):
    sign = "n" if temp < 0 else ""
    return f"{vdd:.2f}".replace(".", "v") + f"_{sign}{abs(temp):.0f}c"


class Corner:
    """Runs of one process corner at one supply and temperature."""

    def __init__(self, header, netlist, folder, vdd, temp):
        self.header, self.netlist, self.vdd, self.temp = header, netlist, vdd, temp
        self.folder = Path(folder) / combination_name(vdd, temp)
        self.curves = {}
        self.locks = {}

    def frequency(self, band, vctrl, tag):
        return vcolib.oscillator_run(self.header, self.netlist, self.folder, self.vdd, band,
                                     vctrl, tag, temp=self.temp)["frequency_hz"]

    def curve(self, band):
        if band not in self.curves:
            vctrl = list(np.array(FRACTIONS) * self.vdd)
            frequency = [self.frequency(band, v, f"band{band:02d}_{round(1e4 * v):05d}")
                         for v in vctrl]
            if np.any(np.diff(frequency) <= 0):
                raise vcolib.OscillatorError(
                    f"{self.folder}: band {band} does not rise with vctrl: {frequency}")
            self.curves[band] = (vctrl, frequency)
        return self.curves[band]

    def lock_voltage(self, band):
        """vctrl at the target, refined by one run; None outside the curve."""
        if band in self.locks:
            return self.locks[band]
        vctrl, frequency = self.curve(band)
        lock = None
        if frequency[0] <= TARGET_HZ <= frequency[-1]:
            guess = float(np.interp(TARGET_HZ, frequency, vctrl))
            refined = self.frequency(band, guess, f"band{band:02d}_lock")
            points = sorted(zip(vctrl + [guess], frequency + [refined]))
            if np.any(np.diff([f for _, f in points]) <= 0):
                raise vcolib.OscillatorError(
                    f"{self.folder}: band {band} is not monotonic near {guess:.3f} V")
            lock = float(np.interp(TARGET_HZ, [f for _, f in points], [v for v, _ in points]))
        self.locks[band] = lock
        return lock

    def window_distance(self, band):
        """Distance of the lock voltage to the nearer window edge, in V.

        A band that misses the target between 0.05 VDD and 0.95 VDD is given
        the lock voltage of the curve's end, so its distance is an upper bound.
        """
        low, high = self.vdd / 4, 3 * self.vdd / 4
        lock = self.lock_voltage(band)
        reached = lock is not None
        if not reached:
            vctrl, frequency = self.curve(band)
            lock = vctrl[0] if TARGET_HZ < frequency[0] else vctrl[-1]
        return min(lock - low, high - lock), lock, reached


# =============================================================================
# Band choice by the calibration rule
# =============================================================================

def search_band(corner):
    """Band nearest the target at VDD/2, then the reserve rule."""
    band = FIRST_BAND
    mid = {}
    while True:
        if band not in mid:
            mid[band] = corner.frequency(band, corner.vdd / 2, f"search{band:02d}")
        step = 1 if mid[band] < TARGET_HZ else -1
        neighbour = band + step
        if neighbour not in vcolib.BAND_CODES:
            break
        if neighbour not in mid:
            mid[neighbour] = corner.frequency(neighbour, corner.vdd / 2, f"search{neighbour:02d}")
        if abs(mid[neighbour] - TARGET_HZ) >= abs(mid[band] - TARGET_HZ):
            break
        band = neighbour

    # Reserve rule: a lock voltage near the top needs a higher band
    distance, lock, _ = corner.window_distance(band)
    if distance < RESERVE_V:
        adjacent = band + 1 if lock > corner.vdd / 2 else band - 1
        if adjacent in vcolib.BAND_CODES:
            band = adjacent
    return band


# =============================================================================
# Main
# =============================================================================

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    corners = {(vdd, temp): Corner(header, netlist, folder, vdd, temp)
               for vdd, temp in itertools.product(SUPPLIES, TEMPERATURES)}

    figures = {}
    reserves = {}
    unreached = 0
    for calibration, corner in corners.items():
        band = search_band(corner)
        name = combination_name(*calibration)
        figures[f"band_cal_{name}"] = band
        for running, other in corners.items():
            distance, lock, reached = other.window_distance(band)
            unreached += not reached
            if running == calibration:
                figures[f"lock_cal_{name}_v"] = lock
                continue
            figures[f"reserve_cal_{name}_run_{combination_name(*running)}_mv"] = 1e3 * distance
            reserves[(calibration, running)] = distance

    # Worst case, then supply and temperature apart
    (calibration, running), distance = min(reserves.items(), key=lambda item: item[1])
    supply = min(d for (c, r), d in reserves.items() if c[1] == r[1])
    temperature = min(d for (c, r), d in reserves.items() if c[0] == r[0])
    figures = {"reserve_mv": 1e3 * distance,
               "reserve_supply_only_mv": 1e3 * supply,
               "reserve_temperature_only_mv": 1e3 * temperature,
               "target_missed_runs": unreached,
               "worst_cal_vdd_v": calibration[0], "worst_cal_temp_c": calibration[1],
               "worst_run_vdd_v": running[0], "worst_run_temp_c": running[1], **figures}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcolib.OscillatorError, vcolib.measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"drift bench failed: {error}")
