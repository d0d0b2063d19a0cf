#!/usr/bin/env python3
# =============================================================================
# drift.py : tracker reach over supply and temperature
# =============================================================================

import itertools
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import calibration  # noqa: E402
from denim import params as logic  # noqa: E402
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

TARGET_HZ     = 4.000e9
DIVIDE_RATIO  = round(TARGET_HZ / logic.REF_HZ)
SUPPLIES      = (1.71, 1.89)
TEMPERATURES  = (-40.0, 125.0)
TRACK_LEVELS  = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)   # shares of VDD
TRACK_SPAN    = 0.4                  # centre to a range end, share of VDD
FRACTIONS     = (0.05, 0.25, 0.375, 0.50, 0.625, 0.75, 0.95)   # vctrl sweeps, shares of VDD
ROUND_LIMIT   = 12

# Guesses that steer the first calibration round, before any point is run
GUESS_RATIO   = 1.011                # band to band
GUESS_KVCO    = 220e6                # Hz/V
GUESS_BAND    = 8

DriftError = vcolib.OscillatorError


def combination_name(vdd, temp):
    sign = "n" if temp < 0 else ""
    return f"{vdd:.2f}".replace(".", "v") + f"_{sign}{abs(temp):.0f}c"


def point_key(band, vctrl, vtrack):
    return (int(band), round(float(vctrl), 6), round(float(vtrack), 6))


# =============================================================================
# Measurement functions
# =============================================================================

def rising_curve(levels, frequency, what):
    """Levels and frequencies as arrays, checked to be finite and rising."""
    levels = np.asarray(levels, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if (levels.ndim != 1 or levels.size < 2 or levels.shape != frequency.shape
            or not np.all(np.isfinite(levels) & np.isfinite(frequency))):
        raise DriftError(f"{what}: garbled curve {list(levels)} V, {list(frequency)} Hz")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequency) <= 0):
        raise DriftError(f"{what}: frequency does not rise with the level: "
                         f"{list(levels)} V, {list(frequency)} Hz")
    return levels, frequency


def solve_level(levels, frequency, target, what):
    """Level that gives the target, and -1, 0 or +1 for below, inside or above the sweep.

    Outside the sweep the level returned is the sweep's end on that side.
    """
    levels, frequency = rising_curve(levels, frequency, what)
    if not np.isfinite(target) or target <= 0:
        raise DriftError(f"{what}: bad target {target}")
    if target < frequency[0]:
        return float(levels[0]), -1
    if target > frequency[-1]:
        return float(levels[-1]), +1
    level = float(PchipInterpolator(frequency, levels)(target))
    return min(max(level, float(levels[0])), float(levels[-1])), 0


def track_margin(vtrack, vdd):
    """Share of the tracker's half range left, in percent."""
    if not (np.isfinite(vtrack) and vdd > 0):
        raise DriftError(f"bad vtrack {vtrack} V or supply {vdd} V")
    return round(100 * (1 - abs(vtrack - vdd / 2) / (TRACK_SPAN * vdd)), 9)


def window_distance(vctrl, vdd):
    """Distance of vctrl to the nearer of VDD/4 and 3VDD/4, negative outside."""
    if not (np.isfinite(vctrl) and vdd > 0):
        raise DriftError(f"bad vctrl {vctrl} V or supply {vdd} V")
    return min(vctrl - vdd / 4, 3 * vdd / 4 - vctrl)


def gain_at_lock(codes, frequency, vdd, target, what):
    """Lock voltage and Kvco between the two preset taps that bracket the target."""
    voltages = [calibration.preset_voltage(code, vdd) for code in codes]
    voltages, frequency = rising_curve(voltages, frequency, what)
    for index in range(voltages.size - 1):
        low, high = frequency[index], frequency[index + 1]
        if low <= target <= high:
            slope = (high - low) / (voltages[index + 1] - voltages[index])
            return float(voltages[index] + (target - low) / slope), float(slope)
    raise DriftError(f"{what}: no preset taps bracket {target / 1e9:.3f} GHz")


# =============================================================================
# Worst cases
# =============================================================================

GROUPS = {"": lambda calibration, running: True,
          "_supply_only": lambda calibration, running: calibration[1] == running[1],
          "_temperature_only": lambda calibration, running: calibration[0] == running[0]}


def worst_cases(values, figure="reserve", unit="mv"):
    """Smallest (case, value) overall, at one temperature and at one supply.

    values maps ((cal_vdd, cal_temp), (run_vdd, run_temp)) to a figure; the
    answer is keyed by the names the figures are printed under.
    """
    worst = {}
    for suffix, keep in GROUPS.items():
        name = f"{figure}{suffix}_{unit}"
        cases = {case: value for case, value in values.items()
                 if case[0] != case[1] and keep(*case)}
        if not cases:
            raise DriftError(f"no calibrated case for {name}")
        if not all(np.isfinite(value) for value in cases.values()):
            raise DriftError(f"a case of {name} has no finite value: {cases}")
        worst[name] = min(cases.items(), key=lambda item: item[1])
    return worst


# =============================================================================
# Combination
# =============================================================================

class Combination:
    """Points run at one supply and temperature, same process corner.

    simulate(combination, points, tag) returns the frequency of each
    (band, vctrl, vtrack) point, all in one ngspice process.
    """

    def __init__(self, vdd, temp, folder, simulate):
        self.vdd, self.temp, self.simulate = float(vdd), float(temp), simulate
        self.name = combination_name(vdd, temp)
        self.folder = Path(folder) / self.name
        self.frequency = {}
        self.state = {}
        self.runs = 0

    def tap(self, code):
        if code not in range(logic.PRESET_CODES):
            raise DriftError(f"preset code {code} outside 0..{logic.PRESET_CODES - 1}")
        return calibration.preset_voltage(code, self.vdd)

    def centre(self):
        return self.vdd / 2

    def run(self, points):
        missing = sorted({point_key(*point) for point in points} - set(self.frequency))
        if not missing:
            return
        for band, _, _ in missing:
            if band not in vcolib.BAND_CODES:
                raise DriftError(f"band code {band} outside 0..15")
        self.runs += 1
        values = list(self.simulate(self, missing, f"run{self.runs:02d}"))
        if len(values) != len(missing):
            raise DriftError(f"{self.folder}: {len(values)} frequencies for {len(missing)} points")
        for point, value in zip(missing, values):
            if not (np.isfinite(value) and value > 0):
                raise DriftError(f"{self.folder}: no frequency at {point}: {value}")
            self.frequency[point] = float(value)
        self.write_points()

    def write_points(self):
        """Every point run so far, for reading a failed calibration."""
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = ["band,vctrl_v,vtrack_v,frequency_hz"]
        lines += [f"{band},{vctrl:.6f},{vtrack:.6f},{value:.6e}"
                  for (band, vctrl, vtrack), value in sorted(self.frequency.items())]
        (self.folder / "points.csv").write_text("\n".join(lines) + "\n")

    def get(self, band, vctrl, vtrack):
        return self.frequency.get(point_key(band, vctrl, vtrack))

    def presets(self):
        """Frequencies at preset taps with vtrack at its centre, keyed (band, code)."""
        found = {}
        for code in range(logic.PRESET_CODES):
            key = point_key(0, self.tap(code), self.centre())[1:]
            for band in vcolib.BAND_CODES:
                value = self.frequency.get((band, *key))
                if value is not None:
                    found[(band, code)] = value
        return found


# =============================================================================
# Calibration by the logic's searches
# =============================================================================

# The searches run on simulated points only. A round walks each search with
# a guess wherever a point is missing, then runs every guessed point of that
# combination in one ngspice process, and repeats until a walk needs no guess.

def bank_shape(combinations):
    """Band-to-band ratio and gain a preset code, medians over every run pair."""
    ratios, slopes = [], []
    for combination in combinations:
        points = combination.presets()
        for (band, code), value in points.items():
            above = points.get((band + 1, code))
            if above is not None:
                ratios.append(above / value)
            higher = points.get((band, code + 1))
            if higher is not None:
                slopes.append(higher - value)
    ratio = float(np.median(ratios)) if ratios else GUESS_RATIO
    return max(ratio, 1.0 + 1e-4), float(np.median(slopes)) if slopes else None


def guess_frequency(points, band, code, ratio, slope):
    """Frequency at (band, code) from the nearest run points of one combination."""
    bands = sorted({b for b, _ in points}, key=lambda b: (abs(b - band), b))
    nearest = bands[0]
    codes = sorted((c for b, c in points if b == nearest), key=lambda c: (abs(c - code), c))
    if len(codes) >= 2:
        low, high = sorted(codes[:2])
        slope = (points[(nearest, high)] - points[(nearest, low)]) / (high - low)
    value = points[(nearest, codes[0])] + slope * (code - codes[0])
    return value * ratio ** (band - nearest)


class Walk:
    """One combination's counter for calibration.calibrate, guessing missing points.

    The first BAND_BITS windows are the band search, all at the search
    preset. There a band's count follows from a run band beyond it on the
    same side of the target, since the bank rises by far more than one count
    (4.2 MHz) a band, so only the two bands either side of the target are
    run. Every other window is run exactly.
    """

    def __init__(self, combination, combinations):
        self.combination = combination
        self.points = combination.presets()
        for code in range(logic.PRESET_CODES):
            bands = sorted(band for band, other in self.points if other == code)
            if len(bands) > 1:
                rising_curve(bands, [self.points[(band, code)] for band in bands],
                             f"{combination.folder} preset code {code} across bands")
        self.ratio, slope = bank_shape(combinations)
        self.slope = slope if slope is not None else GUESS_KVCO * combination.vdd \
            / logic.PRESET_STEPS_PER_VDD
        # Temperature moves the bank more than supply, so the nearest other
        # temperature with points stands in for a combination with none
        others = sorted((other for other in combinations if other is not combination),
                        key=lambda other: (abs(other.temp - combination.temp),
                                           abs(other.vdd - combination.vdd)))
        self.fallback = next((other.presets() for other in others if other.presets()), None)
        self.calls = 0
        self.needed = set()
        self.search_guessed = False

    def guess(self, band, code):
        if self.points:
            return guess_frequency(self.points, band, code, self.ratio, self.slope)
        if self.fallback:
            return guess_frequency(self.fallback, band, code, self.ratio, self.slope)
        return (TARGET_HZ * self.ratio ** (band - GUESS_BAND)
                + self.slope * (code - logic.SEARCH_PRESET))

    def exact_count(self, band, code, cycles):
        value = self.points.get((band, code))
        return None if value is None else \
            calibration.ideal_count(value, DIVIDE_RATIO, cycles)

    def guessed_count(self, band, code, cycles):
        return calibration.ideal_count(self.guess(band, code), DIVIDE_RATIO, cycles)

    def inferred_count(self, band, code, cycles):
        """A band's count from the nearest run band beyond it on its side, or None."""
        target = calibration.window_target(cycles)
        counts = {other: self.exact_count(other, code, cycles)
                  for other, at in self.points if at == code}
        below = [other for other, count in counts.items() if other > band and count <= target]
        if below:
            other = min(below)
            return counts[other] - (other - band)
        above = [other for other, count in counts.items() if other < band and count > target]
        if above:
            other = max(above)
            return counts[other] + (band - other)
        return None

    def count(self, band, code, cycles):
        searching = self.calls < logic.BAND_BITS
        self.calls += 1
        exact = self.exact_count(band, code, cycles)
        if exact is not None:
            return exact
        if searching:
            inferred = self.inferred_count(band, code, cycles)
            if inferred is not None:
                return inferred
            self.search_guessed = True
        else:
            self.needed.add((band, code))
        return self.guessed_count(band, code, cycles)

    def boundary(self):
        """Run bands missing from the pair either side of the target at the search preset."""
        code, cycles = logic.SEARCH_PRESET, logic.SEARCH_CYCLES
        target = calibration.window_target(cycles)
        counts = [self.exact_count(band, code, cycles) for band in vcolib.BAND_CODES]
        counts = [self.guessed_count(band, code, cycles) if count is None else count
                  for band, count in zip(vcolib.BAND_CODES, counts)]
        slow = [band for band, count in zip(vcolib.BAND_CODES, counts) if count <= target]
        low = max(slow) if slow else -1
        return {(band, code) for band in (low, low + 1)
                if band in vcolib.BAND_CODES and (band, code) not in self.points}

    def calibrate(self):
        table = calibration.TuningTable(self.combination.vdd, None)
        result = calibration.calibrate(table, DIVIDE_RATIO, counter=self.count,
                                       icp_override=logic.ICP_NOMINAL)
        kinds = [kind for kind, *_ in result.counts[:logic.BAND_BITS]]
        if kinds != ["band"] * logic.BAND_BITS:
            raise DriftError(f"the calibration rule's first windows are {kinds}, "
                             f"not {logic.BAND_BITS} band-search windows")
        if self.search_guessed:
            self.needed |= self.boundary()
        return result


def bracket_codes(points, band, code, target):
    """The held code and its neighbour towards the target, in the calibrated band."""
    value = points.get((band, code))
    if value is None:
        return [code]
    step = 1 if value < target else -1
    neighbour = code + step
    if neighbour not in range(logic.PRESET_CODES):
        neighbour = code - step
    return [code, neighbour]


def calibrate_all(combinations):
    """Band and preset code of each combination, as the logic's searches find them."""
    results = {}
    for _ in range(ROUND_LIMIT):
        pending = [combination for combination in combinations if combination.name not in results]
        if not pending:
            return results
        for combination in pending:
            walk = Walk(combination, combinations)
            result = walk.calibrate()
            needed = set(walk.needed)
            if walk.search_guessed and not needed:
                raise DriftError(f"{combination.folder}: the band search needs a guess "
                                 "although both bands beside the target were run")
            if not needed and result.failed:
                raise DriftError(f"{combination.folder}: calibration failed: {result.reason}")
            if not needed:
                needed = {(result.band, code) for code in
                          bracket_codes(walk.points, result.band, result.preset_code, TARGET_HZ)
                          if (result.band, code) not in walk.points}
            if not needed:
                results[combination.name] = result
                continue
            combination.run([(band, combination.tap(code), combination.centre())
                             for band, code in needed])
    raise DriftError(f"calibration still needs points after {ROUND_LIMIT} rounds")


def calibration_lock(combination, result):
    """Lock voltage, Kvco and frequency at the held tap of a calibrated combination."""
    points = combination.presets()
    codes = sorted(code for band, code in points if band == result.band)
    held = points.get((result.band, result.preset_code))
    if held is None:
        raise DriftError(f"{combination.folder}: held code {result.preset_code} was never run")
    lock, kvco = gain_at_lock(codes, [points[(result.band, code)] for code in codes],
                              combination.vdd, TARGET_HZ,
                              f"{combination.folder} band {result.band}")
    return lock, kvco, held


# =============================================================================
# Tracking cases
# =============================================================================

class Case:
    """Calibrated at one combination, run at another with the tracker active."""

    def __init__(self, calibrated, running, result):
        self.calibrated, self.running, self.result = calibrated, running, result
        self.band, self.code = result.band, result.preset_code
        self.tap = running.tap(self.code)
        self.vtrack = None
        self.side = None
        self.vctrl = None
        self.missed = False

    def name(self):
        return f"cal_{self.calibrated.name}_run_{self.running.name}"

    def track_points(self):
        return [(self.band, self.tap, share * self.running.vdd) for share in TRACK_LEVELS]

    def solve_track(self):
        levels = [share * self.running.vdd for share in TRACK_LEVELS]
        frequency = [self.running.get(self.band, self.tap, level) for level in levels]
        if any(value is None for value in frequency):
            raise DriftError(f"{self.name()}: vtrack sweep incomplete")
        self.vtrack, self.side = solve_level(levels, frequency, TARGET_HZ,
                                             f"{self.name()} vtrack sweep")
        if self.side == 0:
            self.vctrl = self.tap

    def range_end(self):
        return (0.5 + TRACK_SPAN * self.side) * self.running.vdd

    def fallback_points(self):
        return [(self.band, share * self.running.vdd, self.range_end()) for share in FRACTIONS]

    def solve_fallback(self):
        levels = [share * self.running.vdd for share in FRACTIONS]
        frequency = [self.running.get(self.band, level, self.range_end()) for level in levels]
        if any(value is None for value in frequency):
            raise DriftError(f"{self.name()}: vctrl sweep at the range end incomplete")
        self.vtrack = self.range_end()
        self.vctrl, side = solve_level(levels, frequency, TARGET_HZ,
                                       f"{self.name()} vctrl sweep at vtrack {self.vtrack:.3f} V")
        self.missed = side != 0

    def reserve(self):
        return window_distance(self.vctrl, self.running.vdd)

    def margin(self):
        return track_margin(self.vtrack, self.running.vdd)

    def drift(self):
        """Frequency change at the held band and code with vtrack at its centre."""
        calibrated = self.calibrated
        home = calibrated.get(self.band, calibrated.tap(self.code), calibrated.centre())
        away = self.running.get(self.band, self.tap, self.running.centre())
        if home is None or away is None:
            raise DriftError(f"{self.name()}: no point at the held tap with vtrack at its centre")
        return away - home

    def free_points(self):
        return [(self.band, share * self.running.vdd, self.running.centre())
                for share in FRACTIONS]

    def free_lock(self):
        """Lock voltage with vtrack at its centre, as without the tracker, and its side."""
        levels = [share * self.running.vdd for share in FRACTIONS]
        frequency = [self.running.get(self.band, level, self.running.centre()) for level in levels]
        if any(value is None for value in frequency):
            raise DriftError(f"{self.name()}: vctrl sweep with vtrack at its centre incomplete")
        return solve_level(levels, frequency, TARGET_HZ,
                           f"{self.name()} vctrl sweep with vtrack at its centre")


def run_cases(combinations, results):
    """Every case solved: the vtrack sweep, then vctrl at a range end where needed.

    The case of the largest frequency change also gets a vctrl sweep with
    vtrack at its centre, for the lock voltage's move without the tracker.
    """
    cases = [Case(calibrated, running, results[calibrated.name])
             for calibrated in combinations for running in combinations
             if running is not calibrated]
    for running in combinations:
        running.run([point for case in cases if case.running is running
                     for point in case.track_points()])
    for case in cases:
        case.solve_track()

    largest = max(cases, key=lambda case: abs(case.drift()))
    for running in combinations:
        points = [point for case in cases if case.running is running and case.side
                  for point in case.fallback_points()]
        if largest.running is running:
            points += largest.free_points()
        running.run(points)
    for case in cases:
        if case.side:
            case.solve_fallback()
    return cases, largest


# =============================================================================
# Figures
# =============================================================================

def figures(combinations, results, cases, largest):
    found = {}
    locks = {}
    for combination in combinations:
        result = results[combination.name]
        lock, kvco, _ = calibration_lock(combination, result)
        locks[combination.name] = lock
        found[f"band_cal_{combination.name}"] = result.band
        found[f"code_cal_{combination.name}"] = result.preset_code
        found[f"lock_cal_{combination.name}_v"] = lock
        found[f"kvco_cal_{combination.name}_mhz_per_v"] = kvco / 1e6

    reserves, margins = {}, {}
    for case in cases:
        key = ((case.calibrated.vdd, case.calibrated.temp), (case.running.vdd, case.running.temp))
        reserves[key] = case.reserve()
        margins[key] = case.margin()
        name = case.name()
        found[f"vtrack_{name}_v"] = case.vtrack
        found[f"vctrl_{name}_v"] = case.vctrl
        found[f"reserve_{name}_mv"] = 1e3 * reserves[key]
        found[f"track_margin_{name}_pct"] = margins[key]
        found[f"drift_{name}_mhz"] = case.drift() / 1e6

    summary = {name: 1e3 * value for name, (_, value) in worst_cases(reserves).items()}
    worst = worst_cases(margins, "track_margin", "pct")
    summary.update({name: value for name, (_, value) in worst.items()})
    (cal_vdd, cal_temp), (run_vdd, run_temp) = worst["track_margin_pct"][0]
    summary.update({"worst_cal_vdd_v": cal_vdd, "worst_cal_temp_c": cal_temp,
                    "worst_run_vdd_v": run_vdd, "worst_run_temp_c": run_temp})

    # Before and after, at the case of the largest frequency change
    lock, side = largest.free_lock()
    move = lock - locks[largest.calibrated.name]
    summary["drift_largest_mhz"] = abs(largest.drift()) / 1e6
    summary["drift_largest_signed_mhz"] = largest.drift() / 1e6
    summary["lock_move_mv"] = 1e3 * abs(move)
    summary["lock_move_signed_mv"] = 1e3 * move
    summary["lock_move_bound"] = int(side != 0)
    summary["vtrack_move_mv"] = 1e3 * abs(largest.vtrack - largest.running.centre())
    summary["vtrack_move_largest_mv"] = 1e3 * max(abs(case.vtrack - case.running.centre())
                                                  for case in cases)
    summary["track_range_end_cases"] = sum(1 for case in cases if case.side)
    summary["target_missed_cases"] = sum(1 for case in cases if case.missed)
    summary["cases"] = len(cases)
    summary["ngspice_runs"] = sum(combination.runs for combination in combinations)
    for combination in combinations:
        if "ib_core_a" not in combination.state:
            raise DriftError(f"{combination.folder}: no core bias current recorded")
        summary[f"ib_vco_{combination.name}_ua"] = combination.state["ib_core_a"] * 1e6
    return {**summary, **found}


def describe(cases, largest):
    """Plain lines for the largest drift and the cases that leave the tracker's range."""
    lines = [f"largest drift: {largest.name()}, band {largest.band} at code {largest.code}"]
    lock, side = largest.free_lock()
    if side:
        edge = "above" if side > 0 else "below"
        lines.append(f"lock move bound: without the tracker {largest.name()} locks {edge} the "
                     f"vctrl sweep's end at {lock:.4f} V, so the move is larger still")
    for case in cases:
        if not case.side:
            continue
        end = "top" if case.side > 0 else "bottom"
        if case.missed:
            lines.append(f"missed: {case.name()}, band {case.band}, never reaches "
                         f"{TARGET_HZ / 1e9:.3f} GHz with vtrack at its {end} end and vctrl "
                         f"between {FRACTIONS[0]:g} and {FRACTIONS[-1]:g} VDD; the reserve "
                         "is taken at the sweep's end and the true one is lower still")
        else:
            lines.append(f"range end: {case.name()}, band {case.band}, holds "
                         f"{TARGET_HZ / 1e9:.3f} GHz only with vtrack at its {end} end, "
                         f"vctrl {case.vctrl:.4f} V in place of the tap at {case.tap:.4f} V")
    if not any(case.side for case in cases):
        lines.append(f"every case holds {TARGET_HZ / 1e9:.3f} GHz at its tap with vtrack "
                     "inside VDD/10 to 9VDD/10")
    return lines


# =============================================================================
# Main
# =============================================================================

def vcolib_simulate(header, netlist):
    if not hasattr(vcolib, "point_sweep"):
        raise DriftError("vcolib has no point_sweep to run (band, vctrl, vtrack) points")

    def simulate(combination, points, tag):
        records = vcolib.point_sweep(header, netlist, combination.folder, combination.vdd,
                                     points, tag, temp=combination.temp,
                                     state=combination.state)
        return [record["frequency_hz"] for record in records]
    return simulate


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    simulate = vcolib_simulate(header, netlist)
    combinations = [Combination(vdd, temp, folder, simulate)
                    for temp, vdd in itertools.product(TEMPERATURES, SUPPLIES)]
    results = calibrate_all(combinations)
    cases, largest = run_cases(combinations, results)
    for name, value in figures(combinations, results, cases, largest).items():
        print(f"{name} = {value:.6g}")
    for line in describe(cases, largest):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (vcolib.OscillatorError, vcolib.measure.MeasureError, calibration.CalibrationError,
            KeyError, OSError) as error:
        sys.exit(f"drift bench failed: {error}")
