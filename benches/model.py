#!/usr/bin/env python3
# =============================================================================
# model.py : loop model at the corner with the logic's calibration
# =============================================================================

import importlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import calibration, loop_model, noise, tracking  # noqa: E402
from denim import params as logic  # noqa: E402
import block_noise  # noqa: E402
import blockparams  # noqa: E402
import ngspice_run  # noqa: E402
import pumplib  # noqa: E402
import vcolib  # noqa: E402

LIMITS = (ROOT / "signoff" / "denim_tank.limits.toml", ROOT / "signoff" / "denim_range.limits.toml")
PARTS  = ROOT / "signoff" / "parts"
TABLES = ROOT / "tests" / "cases" / "tuning_temperature"

# =============================================================================
# Targets
# =============================================================================

DIVIDE_RATIOS  = (31, 32)

# Targets move across one band step of the first loop's bank (1.38%), so
# the lock voltage visits every part of a band's tuning curve. To hold the
# CI CPU budget each N takes two of the four shares, N = 31 the first and
# third and N = 32 the second and fourth, so every share is run once;
# DENIM_MODEL_TARGETS=sweep (make model-targets) runs all four at each N.
BAND_STEP      = 0.0138
SWEEP_SHARES   = (-0.375, -0.125, 0.125, 0.375)
TARGET_SHARES  = {31: (-0.375, 0.125), 32: (-0.125, 0.375)}

ROUND_LIMIT    = 40           # calibration rounds; each adds the windows it needs


class MissingPoint(Exception):
    def __init__(self, band, code):
        super().__init__(f"band {band}, preset code {code} not simulated yet")
        self.point = (band, code)


# =============================================================================
# Oscillator plant by rounds
# =============================================================================

class Plant:
    """Oscillator frequencies at preset voltages, run in batches.

    Every target calibrates against the same table of simulated points. A
    calibration that reaches a point not yet run stops there; the points of
    all stopped targets run in one ngspice process, and the round repeats.
    """

    def __init__(self, corner):
        self.corner = corner
        self.frequency = {}
        self.rounds = 0
        self.state = {}

    def voltage(self, code):
        return calibration.preset_voltage(code, self.corner.vdd)

    def counter(self, n, shift):
        def count(band, code, cycles):
            if (band, code) not in self.frequency:
                raise MissingPoint(band, code)
            return calibration.ideal_count(self.frequency[(band, code)] / (1 + shift), n,
                                           cycles)
        return count

    def table(self, shift):
        def frequency(band, vctrl):
            code = round((vctrl - self.voltage(0)) * logic.PRESET_STEPS_PER_VDD
                         / self.corner.vdd)
            if abs(self.voltage(code) - vctrl) > 1e-9 or (band, code) not in self.frequency:
                raise MissingPoint(band, code)
            return self.frequency[(band, code)] / (1 + shift)
        return calibration.TuningTable(self.corner.vdd, frequency)

    def run(self, points):
        points = sorted(set(points) - set(self.frequency))
        if not points:
            return
        self.rounds += 1
        values = blockparams.oscillator_frequencies(
            self.corner, [(band, self.voltage(code)) for band, code in points],
            f"round{self.rounds:02d}", self.state)
        self.frequency.update(zip(points, values))

    def settle(self, attempt):
        """Run rounds until attempt() needs no new point; returns its result."""
        for _ in range(ROUND_LIMIT):
            missing = set()
            results = []
            for item in attempt():
                if isinstance(item, MissingPoint):
                    missing.add(item.point)
                else:
                    results.append(item)
            if not missing:
                return results
            self.run(missing)
        raise ngspice_run.BenchError(f"calibration still needs points after {ROUND_LIMIT} rounds")


def calibrate_targets(plant, targets):
    def attempt():
        for n, shift in targets:
            try:
                yield (n, shift, calibration.calibrate(plant.table(shift), n,
                                                       counter=plant.counter(n, shift)))
            except MissingPoint as missing:
                yield missing
    return plant.settle(attempt)


def lock_voltage(plant, n, shift, result):
    """Where the calibrated band reaches the target, from its simulated presets."""
    target = n * logic.REF_HZ * (1 + shift)
    codes = sorted(code for band, code in plant.frequency if band == result.band)
    curve = [plant.frequency[(result.band, code)] for code in codes]
    for (code_low, f_low), (code_high, f_high) in zip(zip(codes, curve),
                                                       zip(codes[1:], curve[1:])):
        if f_low <= target <= f_high and code_high - code_low <= logic.SPAN_CODES:
            share = (target - f_low) / (f_high - f_low)
            return plant.voltage(code_low) + share * (plant.voltage(code_high)
                                                       - plant.voltage(code_low))
    return None


def bracket_points(plant, n, shift, result):
    """Preset neighbours that bracket the target in the calibrated band."""
    target = n * logic.REF_HZ * (1 + shift)
    code = result.preset_code
    frequency = plant.frequency.get((result.band, code))
    step = 1 if frequency is not None and frequency < target else -1
    neighbour = min(max(code + step, 0), logic.PRESET_CODES - 1)
    return [(result.band, code), (result.band, neighbour)]


# =============================================================================
# Loop at each target
# =============================================================================

def target_loop(n, result, lock_v, point, blocks):
    """Loop parameters measured at a target's lock point."""
    c3 = (blocks["filter"]["c3_filter_f"] + blocks["filter"]["load_f"]
          + point["port_capacitance_f"])
    slope = np.interp(lock_v, blocks["slope_v"], blocks["slope"])
    return loop_model.LoopParameters(
        icp_a=blocks["currents"][(result.pump_code, round(lock_v, 4))],
        pump_slope=float(slope),
        kvco_hz_per_v=point["kvco_hz_per_v"],
        n=n,
        r2_ohm=blocks["filter"]["r2_ohm"],
        c2_f=blocks["filter"]["c2_f"],
        c3_f=c3,
        f_ref_hz=logic.REF_HZ,
        on_time_s=blocks["on_time_s"],
        divider_delay_s=0.0)


def limit_rows(name):
    """The row of that name in every limits file, which must each hold it."""
    found = []
    for path in LIMITS:
        rows = [row for row in tomllib.loads(path.read_text())["spec"] if row["name"] == name]
        if not rows:
            raise ngspice_run.BenchError(f"{path} has no row {name}")
        found += rows
    return found


def limit_row(name):
    """The row of the sign-off corners, whose limits the range corners repeat."""
    return limit_rows(name)[0]


def row_limits(name):
    row = limit_row(name)
    return row.get("min"), row.get("max")


# =============================================================================
# Tracker
# =============================================================================

# Kt and the gains after a swing are chords of this step either side
TRACK_STEP_V   = blockparams.LOCK_STEP_V

# Ends of the temperature window and the preset codes at the ends of the vctrl window
SWING_ENDS_C   = (-40.0, 125.0)
SWING_CODES    = (0, logic.PRESET_CODES - 1)

CORNER_TEMPERATURE = re.compile(r"^[a-z]+_(n?)(\d+)C_")

TRACKER_KEYS   = ("gm_s", "ct_f", "noise_f_hz", "noise_a2_per_hz")
MEASURED_KEYS  = ("gm_s", "ct_f", "noise_hz", "noise_a_per_rthz")


def corner_temperature(corner):
    match = CORNER_TEMPERATURE.match(corner.name)
    if not match:
        raise ngspice_run.BenchError(f"corner {corner.name} does not name its temperature")
    return (-1 if match.group(1) else 1) * float(match.group(2))


def swing_temperatures(corner):
    """The window's ends other than the corner's own; a corner between them gets both."""
    own = corner_temperature(corner)
    return [end for end in SWING_ENDS_C if end != own]


def tracker_block(corner):
    """gm, Ct and the output noise current of the tracker cell at the corner."""
    try:
        bench = importlib.import_module("tracker")
    except ModuleNotFoundError as error:
        if error.name != "tracker":
            raise
        raise ngspice_run.BenchError(
            "benches/tracker.py is missing, so the tracker's gm, Ct and noise, the "
            "tracking crossover and every figure with the tracker on cannot be had") from None
    measured = bench.measure(corner)
    missing = [key for key in MEASURED_KEYS if key not in measured]
    if missing:
        raise ngspice_run.BenchError(f"the tracker bench gives no {', '.join(missing)}")
    figures = {"gm_s": measured["gm_s"], "ct_f": measured["ct_f"],
               "noise_f_hz": np.asarray(measured["noise_hz"], dtype=float),
               "noise_a2_per_hz": np.asarray(measured["noise_a_per_rthz"], dtype=float) ** 2}
    for key in ("gm_s", "ct_f"):
        try:
            value = float(figures[key])
        except (TypeError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise ngspice_run.BenchError(f"tracker {key} is {figures[key]}")
    return figures


def oscillator_points(corner, points, tag, temp=None, state=None):
    """Frequency at each (band, vctrl, vtrack), one ngspice process for all.

    A state from an earlier sweep at the corner's own temperature starts the
    core's slow nodes where that sweep left them.
    """
    if "vtrack" not in vcolib._subckt_nets(corner.netlist, "vco_core"):
        raise ngspice_run.BenchError("vco_core has no vtrack port, so Kt cannot be measured")
    order = sorted(range(len(points)), key=lambda index: points[index])
    records = vcolib.point_sweep(corner.header, corner.netlist, corner.folder / "oscillator",
                                 corner.vdd, [points[index] for index in order], tag, temp=temp,
                                 state=None if state is None else dict(state))
    frequencies = [0.0] * len(points)
    for index, record in zip(order, records):
        frequencies[index] = record["frequency_hz"]
    return frequencies


def chord_gains(corner, points, tag, temp=None, kvco=True, state=None, flat_kvco=False):
    """Kt, and Kvco where kvco is set, at each (band, vctrl, vtrack), from chords of
    TRACK_STEP_V. kvco is one flag for every point or a list of flags. With
    flat_kvco a Kvco of zero or below is returned, not refused."""
    step = TRACK_STEP_V
    flags = [kvco] * len(points) if isinstance(kvco, bool) else list(kvco)
    if len(flags) != len(points):
        raise ngspice_run.BenchError(f"{len(flags)} Kvco flags for {len(points)} points")
    runs, spans = [], []
    for (band, vctrl, vtrack), flag in zip(points, flags):
        first = len(runs)
        runs += [(band, vctrl, vtrack - step), (band, vctrl, vtrack + step)]
        if flag:
            runs += [(band, vctrl - step, vtrack), (band, vctrl + step, vtrack)]
        spans.append((first, len(runs)))
    frequencies = oscillator_points(corner, runs, tag, temp, state)
    gains = []
    for (band, vctrl, _), (first, last) in zip(points, spans):
        values = frequencies[first:last]
        gain = {"kt_hz_per_v": (values[1] - values[0]) / (2 * step)}
        if last - first == 4:
            gain["kvco_hz_per_v"] = (values[3] - values[2]) / (2 * step)
        checked = [value for name, value in gain.items()
                   if not (flat_kvco and name == "kvco_hz_per_v")]
        if not all(value > 0 for value in checked):
            raise ngspice_run.BenchError(f"band {band} at {vctrl:.4f} V: gains {gain} are not "
                                         "all positive")
        gains.append(gain)
    return gains


def with_tracker(params, kt_hz_per_v, tracker):
    rate = tracking.tracking_rate(kt_hz_per_v, tracker["gm_s"], tracker["ct_f"],
                                  params.kvco_hz_per_v)
    return dataclasses.replace(params, tracking_rad_s=rate)


def swing_cases(plant, results):
    """Calibrations held at each end of the vctrl window in the N = 32 targets' bands.

    The pump trim runs as the logic runs it, at the forced preset code.
    """
    bands = sorted({result.band for n, _, result in results if n == noise.CARRIER_N})

    def attempt():
        for band in bands:
            for code in SWING_CODES:
                try:
                    yield (band, code, calibration.calibrate(
                        plant.table(0.0), noise.CARRIER_N, counter=plant.counter(
                            noise.CARRIER_N, 0.0), band_override=band, preset_override=code))
                except MissingPoint as missing:
                    yield missing
    return plant.settle(attempt)


# =============================================================================
# Main
# =============================================================================

def main(corner):
    figures = {}
    source = commit()
    plant = Plant(corner)
    sweep = os.environ.get("DENIM_MODEL_TARGETS") == "sweep"
    targets = [(n, BAND_STEP * share) for n in DIVIDE_RATIOS
               for share in (SWEEP_SHARES if sweep else TARGET_SHARES[n])]

    # Calibration by the logic's rule on the simulated oscillator
    results = calibrate_targets(plant, targets)
    failed = [(n, shift, result.reason) for n, shift, result in results if result.failed]
    if failed:
        raise ngspice_run.BenchError(f"calibration failed: {failed}")

    # Lock voltages, with bracketing presets where the search left none
    def attempt():
        for n, shift, result in results:
            lock_v = lock_voltage(plant, n, shift, result)
            if lock_v is None:
                for point in bracket_points(plant, n, shift, result):
                    if point not in plant.frequency:
                        yield MissingPoint(*point)
                        break
                else:
                    raise ngspice_run.BenchError(
                        f"N = {n}, shift {shift:+.4f}: band {result.band} does not bracket "
                        "the target between adjacent presets")
            else:
                yield (n, shift, result, lock_v)
    locks = plant.settle(attempt)

    # Calibrations held at the window's ends, for the swing rows; one that
    # fails leaves no loop to swing
    swings = swing_cases(plant, results)
    uncalibrated = [(band, code, result) for band, code, result in swings if result.failed]
    swings = [(band, code, result) for band, code, result in swings if not result.failed]
    vdd = corner.vdd
    swing_points = [(band, calibration.preset_voltage(code, vdd)) for band, code, _ in swings]

    # Oscillator gain and port capacitance at every lock voltage and window end
    lock_points = [(result.band, lock_v) for _, _, result, lock_v in locks]
    measured = blockparams.oscillator_at_lock(corner, lock_points + swing_points, "targets",
                                              plant.state["end"])
    points, ends = measured[:len(locks)], measured[len(locks):]

    # Filter and loads at the middle lock voltage
    voltages = [lock_v for _, _, _, lock_v in locks]
    order = np.argsort(voltages)
    middle = locks[int(order[len(order) // 2])]
    blocks = {"filter": blockparams.filter_and_loads(corner, middle[3], middle[2].preset_code)}

    # Pump slope at the lowest and highest lock voltage, straight between
    slopes, on_times, slope_v = [], [], []
    for index in (int(order[0]), int(order[-1])):
        n, shift, result, lock_v = locks[index]
        pump = blockparams.pump_slope(corner, result.pump_code, lock_v,
                                      points[index]["tank_common_v"], f"target{index:02d}")
        slopes.append(pump["pump_slope"])
        on_times.append(pump["on_time_s"])
        slope_v.append(lock_v)
    blocks["slope_v"] = np.array(slope_v)
    blocks["slope"] = np.array(slopes)
    blocks["on_time_s"] = max(on_times)

    # Pump slope at each window end, at its own calibrated code
    swing_pump = {}
    for (band, code, result), (_, tap), point in zip(swings, swing_points, ends):
        if code not in swing_pump:
            swing_pump[code] = blockparams.pump_slope(corner, result.pump_code, tap,
                                                      point["tank_common_v"], f"end{code:02d}")

    cases = sorted({(result.pump_code, round(lock_v, 4)) for _, _, result, lock_v in locks}
                   | {(result.pump_code, round(tap, 4))
                      for (_, _, result), (_, tap) in zip(swings, swing_points)})
    blocks["currents"] = dict(zip(cases, blockparams.pump_currents(corner, cases, "targets")))

    # Tracker cell, Kt at every lock and the window ends' gains at the corner
    tracker = tracker_block(corner)
    mid = vdd / 2
    kts = chord_gains(corner, [(band, lock_v, mid) for band, lock_v in lock_points]
                      + [(band, tap, mid) for band, tap in swing_points], "gains",
                      kvco=[False] * len(lock_points) + [True] * len(swing_points),
                      state=plant.state, flat_kvco=True)
    end_gains = kts[len(locks):]
    kts = [gain["kt_hz_per_v"] for gain in kts[:len(locks)]]

    # Model at every target, tracker on
    rows = []
    for (n, shift, result, lock_v), point, kt in zip(locks, points, kts):
        params = with_tracker(target_loop(n, result, lock_v, point, blocks), kt, tracker)
        rows.append({"n": n, "shift": shift, "band": result.band, "preset": result.preset_code,
                     "lock_v": lock_v, "pump_code": result.pump_code, "params": params,
                     "kt_hz_per_v": kt,
                     "crossover_hz": loop_model.crossover_hz(params),
                     "margin_deg": loop_model.phase_margin_deg(params),
                     "tracking_share": tracking.crossover_share_percent(params),
                     "lock_time_us": calibration.lock_time_us(
                         plant.table(shift), n, counter=plant.counter(n, shift))})
    write_table(corner, rows)

    # Swing from the corner's temperature to each other end, vctrl held at the tap
    swing_rows = []
    for temperature in swing_temperatures(corner):
        after = chord_gains(corner, [(band, tap, mid) for band, tap in swing_points],
                            f"swing{temperature:+04.0f}C", temperature,
                            flat_kvco=True) if swing_points else []
        for (band, code, result), (_, tap), point, before, gains in zip(
                swings, swing_points, ends, end_gains, after):
            pump = swing_pump[code]

            # A curve that is flat or falls at the held tap, before or after
            # the swing, leaves the loop no gain to hold lock with, so the
            # case takes no crossover and a margin of -180 degrees, which
            # fails both rows.
            if before["kvco_hz_per_v"] <= 0 or gains["kvco_hz_per_v"] <= 0:
                swing_rows.append({"temperature_c": temperature, "band": band, "preset": code,
                                   "tap_v": tap, "pump_code": result.pump_code, "params": None,
                                   "kvco_before_hz_per_v": point["kvco_hz_per_v"],
                                   "kvco_after_hz_per_v": gains["kvco_hz_per_v"],
                                   "kt_hz_per_v": gains["kt_hz_per_v"],
                                   "crossover_hz": 0.0, "margin_deg": -180.0})
                continue

            held = loop_model.LoopParameters(
                icp_a=blocks["currents"][(result.pump_code, round(tap, 4))],
                pump_slope=pump["pump_slope"],
                kvco_hz_per_v=point["kvco_hz_per_v"] * gains["kvco_hz_per_v"]
                / before["kvco_hz_per_v"],
                n=noise.CARRIER_N,
                r2_ohm=blocks["filter"]["r2_ohm"],
                c2_f=blocks["filter"]["c2_f"],
                c3_f=(blocks["filter"]["c3_filter_f"] + blocks["filter"]["load_f"]
                      + point["port_capacitance_f"]),
                f_ref_hz=logic.REF_HZ,
                on_time_s=pump["on_time_s"],
                divider_delay_s=0.0)
            held = with_tracker(held, gains["kt_hz_per_v"], tracker)
            swing_rows.append({"temperature_c": temperature, "band": band, "preset": code,
                               "tap_v": tap, "pump_code": result.pump_code, "params": held,
                               "kvco_before_hz_per_v": point["kvco_hz_per_v"],
                               "kvco_after_hz_per_v": held.kvco_hz_per_v,
                               "kt_hz_per_v": gains["kt_hz_per_v"],
                               "crossover_hz": loop_model.crossover_hz(held),
                               "margin_deg": loop_model.phase_margin_deg(held)})
    # A calibration that fails at a window end, as the logic would report
    # it, holds no lock to swing, so it fails both rows at every temperature.
    for temperature in swing_temperatures(corner):
        for band, code, result in uncalibrated:
            swing_rows.append({"temperature_c": temperature, "band": band, "preset": code,
                               "tap_v": calibration.preset_voltage(code, vdd),
                               "pump_code": None, "params": None,
                               "kvco_before_hz_per_v": math.nan,
                               "kvco_after_hz_per_v": math.nan, "kt_hz_per_v": math.nan,
                               "crossover_hz": 0.0, "margin_deg": -180.0,
                               "reason": result.reason})
    if not swing_rows:
        raise ngspice_run.BenchError("no swing case to run")
    write_swing_table(corner, swing_rows)
    write_loop_record(corner, rows, tracker, swing_rows)

    crossovers = [row["crossover_hz"] / 1e6 for row in rows]
    margins = [row["margin_deg"] for row in rows]
    figures["bandwidth_mhz"] = loop_model.worst_case(crossovers, *row_limits("bandwidth"))
    figures["phase_margin_deg"] = loop_model.worst_case(margins, *row_limits("phase_margin"))
    figures["lock_time_us"] = loop_model.worst_case([row["lock_time_us"] for row in rows],
                                                    *row_limits("lock_time"))
    figures["bandwidth_low_mhz"] = min(crossovers)
    figures["bandwidth_high_mhz"] = max(crossovers)
    figures["phase_margin_high_deg"] = max(margins)
    kvcos = [row["params"].kvco_hz_per_v / 1e6 for row in rows]
    figures["kvco_low_mhz_per_v"] = min(kvcos)
    figures["kvco_high_mhz_per_v"] = max(kvcos)
    figures["pump_code_low"] = min(row["pump_code"] for row in rows)
    figures["pump_code_high"] = max(row["pump_code"] for row in rows)
    figures["pump_slope_low"] = float(np.min(blocks["slope"]))
    figures["pump_slope_high"] = float(np.max(blocks["slope"]))
    figures["r2_kohm"] = blocks["filter"]["r2_ohm"] / 1e3
    figures["c2_pf"] = blocks["filter"]["c2_f"] * 1e12
    c3s = [row["params"].c3_f * 1e12 for row in rows]
    figures["c3_low_pf"] = min(c3s)
    figures["c3_high_pf"] = max(c3s)
    figures["on_time_ps"] = blocks["on_time_s"] * 1e12
    figures["oscillator_points"] = len(plant.frequency)

    # Tracker figures
    figures["tracking_crossover_percent"] = max(row["tracking_share"] for row in rows)
    figures["tracking_crossover_khz"] = max(row["params"].tracking_hz for row in rows) / 1e3
    figures["kt_low_mhz_per_v"] = min(kts) / 1e6
    figures["kt_high_mhz_per_v"] = max(kts) / 1e6
    figures["tracker_gm_us"] = float(tracker["gm_s"]) * 1e6
    figures["tracker_ct_pf"] = float(tracker["ct_f"]) * 1e12

    # Swing figures, worst of the window's ends and the other temperature ends
    after = [row["crossover_hz"] / 1e6 for row in swing_rows]
    figures["bandwidth_after_swing_mhz"] = loop_model.worst_case(after,
                                                                 *row_limits("bandwidth"))
    figures["phase_margin_after_swing_deg"] = loop_model.worst_case(
        [row["margin_deg"] for row in swing_rows], *row_limits("phase_margin"))
    figures["bandwidth_after_swing_low_mhz"] = min(after)
    figures["bandwidth_after_swing_high_mhz"] = max(after)
    gains = [row["kvco_after_hz_per_v"] for row in swing_rows
             if math.isfinite(row["kvco_after_hz_per_v"])]
    if gains:
        figures["kvco_after_swing_low_mhz_per_v"] = min(gains) / 1e6
        figures["kvco_after_swing_high_mhz_per_v"] = max(gains) / 1e6
    figures["swing_flat_cases"] = sum(row["params"] is None and "reason" not in row
                                      for row in swing_rows)
    figures["swing_uncalibrated_cases"] = sum("reason" in row for row in swing_rows)

    for name, value in figures.items():
        ngspice_run.figure(name, value)

    # Jitter only at the row's corners, so the others keep their runtime
    if any(corner.name in row.get("corners", []) for row in limit_rows("jitter")):
        for name, value in jitter_figures(corner, rows, points, source, tracker).items():
            ngspice_run.figure(name, value)

    # Ramp over temperature on the tables, at typical only
    if corner.name == RAMP_CORNER:
        for name, value in ramp_figures(rows, blocks, tracker).items():
            ngspice_run.figure(name, value)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice_run.figure("cpu_s", usage.ru_utime + usage.ru_stime)


# =============================================================================
# Jitter at 4.000 GHz
# =============================================================================

# Each target runs its own ngspice processes in its own folders
NOISE_WORKERS = 4

SOURCES = ("reference", "detector", "divider", "pump", "resistor", "oscillator", "tracker")


def oscillator_noise():
    """The oscillator's source, a bench of its own; missing, the jitter can't be had."""
    try:
        return importlib.import_module("osc_noise")
    except ModuleNotFoundError as error:
        if error.name != "osc_noise":
            raise
        raise ngspice_run.BenchError(
            "benches/osc_noise.py is missing, so the oscillator source and jitter_ps "
            "cannot be computed") from None


def jitter_figures(corner, rows, points, source, tracker):
    """Jitter of every source at each N = 32 target, worst over the targets.

    The detector and divider run once, at the target with the middle lock
    voltage: their stages see vctrl only through the forced pump output
    node and the tank's swing. The pump and the oscillator run at every
    target's own code, band and lock voltage.
    """
    oscillator = oscillator_noise()
    grid = noise.band_grid()
    carrier = [index for index, row in enumerate(rows) if row["n"] == noise.CARRIER_N]
    if not carrier:
        raise ngspice_run.BenchError(f"no N = {noise.CARRIER_N} target")
    middle = sorted(carrier, key=lambda index: rows[index]["lock_v"])[len(carrier) // 2]
    row = rows[middle]

    # Shared block sources
    detector = block_noise.detector_source(corner, row["pump_code"], row["lock_v"],
                                           points[middle]["tank_common_v"], grid)
    frequency = row["n"] * logic.REF_HZ * (1 + row["shift"])
    divider = block_noise.divider_source(corner, lock_record(corner, middle), frequency, grid)
    temperature = detector["temperature_c"]
    write_stages(corner, detector, divider)

    tracker_noise = tracker_source(tracker, grid)

    # Every target, one worker each
    def target(index):
        row = rows[index]
        params = row["params"]
        pump = block_noise.pump_source(corner, row["pump_code"], row["lock_v"], params.icp_a,
                                       params.on_time_s, grid, f"target{index:02d}")
        core = oscillator.oscillator_source(
            corner.header, corner.netlist, corner.folder / "oscillator_noise" /
            f"target{index:02d}", corner.vdd, temperature, row["band"], row["lock_v"], grid)
        sources = {"reference":  noise.reference_source(grid),
                   "detector":   detector["source"],
                   "divider":    divider["source"],
                   "pump":       pump["source"],
                   "resistor":   np.full(grid.shape, noise.resistor_noise(params, temperature)),
                   "oscillator": np.asarray(core["total"], dtype=float),
                   "tracker":    tracker_noise}
        return {"row": row, "sources": sources, "pump": pump, "core": core,
                "budget": noise.jitter_budget(params, grid, sources)}

    with ThreadPoolExecutor(max_workers=NOISE_WORKERS) as pool:
        targets = list(pool.map(target, carrier))
    worst = max(targets, key=lambda target: target["budget"]["total"])
    write_phase_noise(corner, grid, worst, source)

    figures = {"jitter_ps": worst["budget"]["total"] * 1e12}
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = max(target["budget"][name] for target in targets) * 1e12
    figures["detector_jitter_fs"] = band_timing_fs(grid, detector["timing"])
    figures["divider_jitter_fs"] = band_timing_fs(grid, divider["timing"])
    figures["pump_on_noise_pa"] = max(target["pump"]["on_pa"] for target in targets)
    figures["pump_off_noise_pa"] = max(target["pump"]["off_pa"] for target in targets)
    figures["resistor_noise_nv"] = np.sqrt(noise.resistor_noise(worst["row"]["params"],
                                                                temperature)) * 1e9
    # The oscillator's own figures under its name. Its cpu_s is left out,
    # because the targets run at once and share the children's CPU count.
    for name, value in worst["core"]["figures"].items():
        if name != "cpu_s":
            figures[f"oscillator_{name}"] = value
    return figures


# =============================================================================
# Ramp over temperature
# =============================================================================

RAMP_CORNER    = "tt_025C_1v80"
RAMP_SUPPLIES  = ("1v71", "1v89")

# 165 degC up and back in 2 ms, 250000 reference cycles
RAMP_CYCLES    = 250_000


def ramp_tables(supply):
    paths = sorted(TABLES.glob(f"tt_*_{supply}.csv"))
    if len(paths) < 2:
        raise ngspice_run.BenchError(f"{TABLES} holds {len(paths)} tt tables at {supply}; "
                                     "tools/tuning_tables.py writes them")
    return tracking.TemperatureTables([tracking.TrackingTable.from_csv(path)
                                       for path in paths])


def ramp_figures(rows, blocks, tracker):
    """Ramps from each end of the window to the other and back, on the tables at each supply.

    The loop takes the corner's filter, pump slope and Icp a code; the
    calibration at the start sets band, tap and pump code on the tables.
    """
    loop = tracking.RampLoop(
        icp_per_code_a=float(np.mean([row["params"].icp_a / row["pump_code"] for row in rows])),
        pump_slope=float(np.mean([row["params"].pump_slope for row in rows])),
        r2_ohm=blocks["filter"]["r2_ohm"],
        c2_f=blocks["filter"]["c2_f"],
        c3_f=float(np.mean([row["params"].c3_f for row in rows])),
        gm_s=float(tracker["gm_s"]),
        ct_f=float(tracker["ct_f"]),
        loop_delay_s=float(np.mean([row["params"].loop_delay_s for row in rows])),
        n=noise.CARRIER_N)
    runs = []
    for supply in RAMP_SUPPLIES:
        tables = ramp_tables(supply)
        for start, end in (SWING_ENDS_C, SWING_ENDS_C[::-1]):
            runs.append(tracking.ramp_run(tables, loop,
                                          tracking.triangle(start, end, RAMP_CYCLES)))
    return {"ramp_losses": sum(run["losses"] for run in runs),
            "ramp_gated_cycles": sum(run["gated_cycles"] for run in runs),
            "ramp_warnings": sum(run["warnings"] for run in runs),
            "ramp_range_end_cycles": sum(run["range_end_cycles"] for run in runs),
            "ramp_margin_percent": min(run["least_margin_percent"] for run in runs),
            "ramp_error_ps": max(run["worst_error_s"] for run in runs) * 1e12,
            "ramp_offset_mv": max(run["worst_offset_v"] for run in runs) * 1e3}


def tracker_source(tracker, grid):
    try:
        return tracking.input_noise(tracker["noise_f_hz"], tracker["noise_a2_per_hz"],
                                    tracker["gm_s"], grid)
    except tracking.TrackingError as error:
        raise ngspice_run.BenchError(f"tracker noise: {error}") from None


def lock_record(corner, index):
    """The oscillator run of a target's lock point, as oscillator_at_lock writes it."""
    return corner.folder / "lock_point" / "targets" / f"point{index:02d}.txt"


def band_timing_fs(grid, timing):
    """rms edge timing at the PFD over the jitter band."""
    return float(np.sqrt(noise.integrated_power(grid, timing, grid[0], grid[-1]))) * 1e15


def write_stages(corner, detector, divider):
    lines = ["path stage slope_v_per_ns edge_ps edge_jitter_fs"]
    paths = dict(detector["stages"], divider=divider["stages"])
    for path, stages in paths.items():
        for name, values in stages.items():
            lines.append(f"{path} {name} {values['slope_v_per_ns']:.2f} {values['edge_ps']:.1f} "
                         f"{values['edge_jitter_fs']:.1f}")
    (corner.folder / "noise_stages.txt").write_text("\n".join(lines) + "\n")


def write_phase_noise(corner, grid, target, source):
    """Phase noise of each source at the oscillator and their sum, dBc/Hz."""
    row = target["row"]
    shares = noise.output_phase_noise(row["params"], grid, target["sources"])
    total = sum(shares.values())
    columns = [grid] + [noise.ssb_from_phase_psd(shares[name]) for name in SOURCES]
    columns.append(noise.ssb_from_phase_psd(total))
    header = ["phase_noise.csv : phase noise by source, written by benches/model.py",
              f"model bench, corner {corner.name}, commit {source}, vco_core {core_view()}, "
              f"N = {row['n']} target {row['shift']:+.5f}, band {row['band']}, "
              f"lock {row['lock_v']:.4f} V, jitter {target['budget']['total'] * 1e12:.3f} ps",
              ",".join(["frequency_hz"] + [f"{name}_dbc_hz" for name in SOURCES]
                       + ["total_dbc_hz"])]
    np.savetxt(corner.folder / "phase_noise.csv", np.column_stack(columns), delimiter=",",
               fmt="%.6e", header="\n".join(header), comments="# ")


def commit():
    """The checked-out commit as the bench starts, marked dirty with local changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "not known (no git)"


def core_view():
    """'extracted' once the models configuration gives vco_core a layout."""
    for part in sorted(PARTS.glob("*.toml")):
        for cell in tomllib.loads(part.read_text()).get("cell", []):
            if cell.get("name") == "vco_core":
                return "extracted" if cell.get("layout") else "schematic"
    raise ngspice_run.BenchError(f"no vco_core cell in {PARTS}")


def write_table(corner, rows):
    lines = ["n shift band preset lock_v pump_code icp_ua slope kvco_mhz_per_v c3_pf "
             "kt_mhz_per_v tracking_khz crossover_mhz margin_deg lock_time_us"]
    for row in rows:
        params = row["params"]
        lines.append(f"{row['n']} {row['shift']:+.5f} {row['band']} {row['preset']} "
                     f"{row['lock_v']:.4f} {row['pump_code']} {params.icp_a * 1e6:.1f} "
                     f"{params.pump_slope:.3f} {params.kvco_hz_per_v / 1e6:.1f} "
                     f"{params.c3_f * 1e12:.3f} {row['kt_hz_per_v'] / 1e6:.1f} "
                     f"{params.tracking_hz / 1e3:.2f} {row['crossover_hz'] / 1e6:.3f} "
                     f"{row['margin_deg']:.2f} {row['lock_time_us']:.2f}")
    (corner.folder / "model_targets.txt").write_text("\n".join(lines) + "\n")


def write_loop_record(corner, rows, tracker, swing_rows):
    """The targets' and swing cases' loops and the tracker's figures, for
    tools/tracking_choice.py."""
    record = {"corner": corner.name, "vdd": corner.vdd,
              "loops": [dataclasses.asdict(row["params"]) for row in rows],
              "swing_loops": [dict(dataclasses.asdict(row["params"]),
                                   temperature_c=row["temperature_c"], preset=row["preset"])
                              for row in swing_rows if row["params"] is not None],
              "tracker": {key: np.asarray(tracker[key], dtype=float).tolist()
                          for key in TRACKER_KEYS}}
    (corner.folder / "model_loop.json").write_text(json.dumps(record, indent=1) + "\n")


def write_swing_table(corner, rows):
    lines = ["temperature_c band preset tap_v pump_code icp_ua kvco_before_mhz_per_v "
             "kvco_after_mhz_per_v kt_mhz_per_v tracking_khz crossover_mhz margin_deg"]
    for row in rows:
        params = row["params"]
        current, tracking_khz = ("-", "-") if params is None else (
            f"{params.icp_a * 1e6:.1f}", f"{params.tracking_hz / 1e3:.2f}")
        pump_code = "-" if row["pump_code"] is None else row["pump_code"]
        lines.append(f"{row['temperature_c']:.0f} {row['band']} {row['preset']} "
                     f"{row['tap_v']:.4f} {pump_code} {current} "
                     f"{row['kvco_before_hz_per_v'] / 1e6:.1f} "
                     f"{row['kvco_after_hz_per_v'] / 1e6:.1f} {row['kt_hz_per_v'] / 1e6:.1f} "
                     f"{tracking_khz} {row['crossover_hz'] / 1e6:.3f} "
                     f"{row['margin_deg']:.2f}")
    (corner.folder / "model_swing.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        ngspice_run.main(main)
    except (blockparams.BlockError, vcolib.OscillatorError, calibration.CalibrationError,
            loop_model.ModelError, noise.NoiseError, pumplib.BenchError,
            block_noise.NoiseBenchError, tracking.TrackingError) as error:
        sys.exit(f"model: {error}")
