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


class Combination:
    """Curves and lock voltages of one supply and temperature, same process corner."""

    def __init__(self, header, netlist, folder, vdd, temp):
        self.header, self.netlist, self.vdd, self.temp = header, netlist, vdd, temp
        self.folder = Path(folder) / combination_name(vdd, temp)
        self.curves = {}
        self.locks = {}
        self.runs = 0
        self.state = {}

    def sweep(self, plan, carry_settle=vcolib.CARRY_SETTLE_S):
        self.runs += 1
        return vcolib.band_sweep(self.header, self.netlist, self.folder, self.vdd, plan,
                                 f"run{self.runs:02d}", temp=self.temp,
                                 carry_settle=carry_settle, state=self.state)

    def fetch(self, bands):
        """Curves of every band asked for, the missing ones in one ngspice process."""
        missing = sorted({band for band in bands
                          if band in vcolib.BAND_CODES and band not in self.curves})
        if not missing:
            return
        vctrl = [fraction * self.vdd for fraction in FRACTIONS]
        plan = vcolib.snake(missing, vctrl)
        for (band, levels), curve in zip(plan, self.sweep(plan)):
            frequency = [point["frequency_hz"] for point in curve][::1 if levels == vctrl else -1]
            if np.any(np.diff(frequency) <= 0):
                raise vcolib.OscillatorError(
                    f"{self.folder}: band {band} does not rise with vctrl: {frequency}")
            self.curves[band] = (vctrl, frequency)

    def middle(self, band):
        self.fetch([band])
        return self.curves[band][1][FRACTIONS.index(0.5)]

    def refine(self, bands):
        """Lock voltage of each band, refined by one run at its interpolated guess.

        All refining runs of the combination share one ngspice process. A band
        whose curve misses the target gets None.
        """
        bands = sorted({band for band in bands if band not in self.locks})
        self.fetch(bands)
        guesses = []
        for band in bands:
            vctrl, frequency = self.curves[band]
            if frequency[0] <= TARGET_HZ <= frequency[-1]:
                guesses.append((band, float(np.interp(TARGET_HZ, frequency, vctrl))))
            else:
                self.locks[band] = None
        if not guesses:
            return
        guesses.sort(key=lambda guess: guess[1])
        runs = self.sweep([(band, [guess]) for band, guess in guesses], vcolib.JUMP_SETTLE_S)
        for (band, guess), curve in zip(guesses, runs):
            vctrl, frequency = self.curves[band]
            points = sorted(zip(vctrl + [guess], frequency + [curve[0]["frequency_hz"]]))
            if np.any(np.diff([f for _, f in points]) <= 0):
                raise vcolib.OscillatorError(
                    f"{self.folder}: band {band} is not monotonic near {guess:.3f} V")
            self.locks[band] = float(np.interp(TARGET_HZ, [f for _, f in points],
                                               [v for v, _ in points]))

    def window_distance(self, band):
        """Distance of the lock voltage to the nearer window edge, in V.

        A band that misses the target between 0.05 VDD and 0.95 VDD is given
        the lock voltage of the curve's end, so its distance is an upper bound.
        """
        if band not in vcolib.BAND_CODES:
            raise vcolib.OscillatorError(f"band code {band} outside 0..15")
        self.refine([band])
        low, high = self.vdd / 4, 3 * self.vdd / 4
        if band not in self.curves:
            raise vcolib.OscillatorError(f"{self.folder}: no curve of band {band}")
        vctrl, frequency = (np.asarray(values, dtype=float) for values in self.curves[band])
        if (vctrl.size < 2 or vctrl.shape != frequency.shape
                or not np.all(np.isfinite(vctrl) & np.isfinite(frequency))
                or np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0)):
            raise vcolib.OscillatorError(
                f"{self.folder}: band {band} curve does not rise with vctrl: "
                f"{list(vctrl)} V, {list(frequency)} Hz")
        lock = self.locks[band]
        reached = lock is not None
        if reached and not vctrl[0] <= lock <= vctrl[-1]:
            raise vcolib.OscillatorError(
                f"{self.folder}: band {band} lock voltage {lock} V lies outside its sweep")
        if not reached:
            if frequency[0] <= TARGET_HZ <= frequency[-1]:
                raise vcolib.OscillatorError(f"{self.folder}: band {band} has no lock voltage "
                                             "but its curve holds the target")
            lock = float(vctrl[0] if TARGET_HZ < frequency[0] else vctrl[-1])
        return min(lock - low, high - lock), lock, reached


# =============================================================================
# Band choice by the calibration rule
# =============================================================================

def nearest_band(combination):
    """Band nearest the target at VDD/2.

    The bank rises with the code, so the walk to the nearest band may start
    from a band predicted by the step between the first two, and the bands
    between are not run.
    """
    combination.fetch([FIRST_BAND, FIRST_BAND + 1])
    ratio = combination.middle(FIRST_BAND + 1) / combination.middle(FIRST_BAND)
    if ratio <= 1:
        raise vcolib.OscillatorError(f"{combination.folder}: band {FIRST_BAND + 1} is not above "
                                     f"band {FIRST_BAND} at VDD/2")
    predicted = FIRST_BAND + round(float(np.log(TARGET_HZ / combination.middle(FIRST_BAND))
                                         / np.log(ratio)))
    band = min(max(predicted, vcolib.BAND_CODES[0]), vcolib.BAND_CODES[-1])
    while True:
        step = 1 if combination.middle(band) < TARGET_HZ else -1
        neighbour = band + step
        if neighbour not in vcolib.BAND_CODES:
            return band
        if abs(combination.middle(neighbour) - TARGET_HZ) >= abs(combination.middle(band) - TARGET_HZ):
            return band
        band = neighbour


def reserve_rule(combination, band):
    """A lock voltage near either window edge takes the adjacent band."""
    distance, lock, _ = combination.window_distance(band)
    if distance < RESERVE_V:
        adjacent = band + 1 if lock > combination.vdd / 2 else band - 1
        if adjacent in vcolib.BAND_CODES:
            return adjacent
    return band


# =============================================================================
# Worst cases
# =============================================================================

# A case whose 4.000 GHz point lies outside the vctrl sweep gets the sweep's
# end as its lock voltage. Its reserve is then an upper bound, the true one
# being lower still, and so is any worst case it sets.

def worst_cases(reserves):
    """Worst (case, reserve) overall, at one temperature and at one supply.

    reserves maps ((cal_vdd, cal_temp), (run_vdd, run_temp)) to a distance.
    """
    groups = {"reserve_mv": lambda calibration, running: True,
              "reserve_supply_only_mv": lambda calibration, running: calibration[1] == running[1],
              "reserve_temperature_only_mv":
                  lambda calibration, running: calibration[0] == running[0]}
    worst = {}
    for name, keep in groups.items():
        cases = {case: distance for case, distance in reserves.items()
                 if case[0] != case[1] and keep(*case)}
        if not cases:
            raise vcolib.OscillatorError(f"no calibrated case for {name}")
        worst[name] = min(cases.items(), key=lambda item: item[1])
    return worst


# =============================================================================
# Main
# =============================================================================

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    combinations = {(vdd, temp): Combination(header, netlist, folder, vdd, temp)
                    for vdd, temp in itertools.product(SUPPLIES, TEMPERATURES)}

    # Band search, then every searched band refined at every combination
    nearest = {key: nearest_band(combination) for key, combination in combinations.items()}
    for combination in combinations.values():
        combination.refine(set(nearest.values()))
    chosen = {key: reserve_rule(combinations[key], band) for key, band in nearest.items()}
    for combination in combinations.values():
        combination.refine(set(chosen.values()))

    # Calibrated at one combination, run at the others
    figures = {}
    reserves = {}
    bounds = {}
    unreached = 0
    for calibration, band in chosen.items():
        name = combination_name(*calibration)
        figures[f"band_cal_{name}"] = band
        for running, other in combinations.items():
            distance, lock, reached = other.window_distance(band)
            unreached += not reached
            if running == calibration:
                figures[f"lock_cal_{name}_v"] = lock
                continue
            figures[f"reserve_cal_{name}_run_{combination_name(*running)}_mv"] = 1e3 * distance
            reserves[(calibration, running)] = distance
            if not reached:
                bounds[(calibration, running)] = (band, lock, other.vdd)

    # Worst case, then supply and temperature apart
    worst = worst_cases(reserves)
    (calibration, running), _ = worst["reserve_mv"]
    summary = {name: 1e3 * distance for name, (_, distance) in worst.items()}
    summary["reserve_bound_cases"] = len(bounds)
    summary["reserve_cases"] = len(reserves)
    measured = [distance for case, distance in reserves.items() if case not in bounds]
    if measured:
        summary["reserve_measured_mv"] = 1e3 * min(measured)
    summary.update({"target_missed_runs": unreached,
                    "worst_cal_vdd_v": calibration[0], "worst_cal_temp_c": calibration[1],
                    "worst_run_vdd_v": running[0], "worst_run_temp_c": running[1]})
    for key, combination in combinations.items():
        summary[f"ib_vco_{combination_name(*key)}_ua"] = combination.state["ib_core_a"] * 1e6
    for name, value in {**summary, **figures}.items():
        print(f"{name} = {value:.6g}")

    # Bounds said plainly
    low, high = FRACTIONS[0], FRACTIONS[-1]
    for name, (case, _) in worst.items():
        if case in bounds:
            print(f"{name} is a bound, not a measured reserve: its case never reaches "
                  f"{TARGET_HZ / 1e9:.3f} GHz inside the vctrl sweep ({low:g} to {high:g} VDD), "
                  "so the lock voltage is taken at the sweep's end and the true reserve "
                  "is lower still")
    for (calibration, running), (band, lock, vdd) in sorted(bounds.items()):
        side = "above" if lock > vdd / 2 else "below"
        print(f"bound case: band {band} calibrated at {combination_name(*calibration)} and run "
              f"at {combination_name(*running)} needs vctrl {side} the sweep's end at "
              f"{lock:.4f} V to reach {TARGET_HZ / 1e9:.3f} GHz")
    if not bounds:
        print(f"every case reaches {TARGET_HZ / 1e9:.3f} GHz inside the vctrl sweep, "
              "so every reserve is measured")

if __name__ == "__main__":
    try:
        main()
    except (vcolib.OscillatorError, vcolib.measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"drift bench failed: {error}")
