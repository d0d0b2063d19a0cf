# ==============================================================================
# test_drift_measure.py : known answers for the drift bench on synthetic curves
# ==============================================================================

import itertools
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import drift  # noqa: E402
import vcolib  # noqa: E402
from denim import calibration  # noqa: E402
from denim import params as logic  # noqa: E402
from denim.measure import MeasureError  # noqa: E402

FAILURES = (vcolib.OscillatorError, MeasureError)

MHZ = 1e6
TARGET = drift.TARGET_HZ

COMBINATIONS = [(vdd, temp)
                for temp, vdd in itertools.product(drift.TEMPERATURES, drift.SUPPLIES)]

# Hot lowers the frequency, and the high supply raises it a little
SHIFTS = {(1.71, -40.0): +0.012, (1.71, 125.0): -0.013,
          (1.89, -40.0): +0.016, (1.89, 125.0): -0.009}


# ==============================================================================
# Synthetic plant
# ==============================================================================

class Plant:
    """Geometric bank, straight gain in vctrl and vtrack, a shift a combination."""

    def __init__(self, shifts=SHIFTS, kvco=230 * MHZ, ktrack=300 * MHZ, ratio=1.011,
                 band8=3.95e9, track_shape=None):
        self.shifts, self.kvco, self.ktrack = shifts, kvco, ktrack
        self.ratio, self.band8 = ratio, band8
        self.track_shape = track_shape
        self.calls = []

    def frequency(self, vdd, temp, band, vctrl, vtrack):
        offset = vtrack - vdd / 2
        if self.track_shape is not None:
            offset = self.track_shape(offset, vdd)
        return (self.band8 * self.ratio ** (band - 8) * (1 + self.shifts[(vdd, temp)])
                + self.kvco * (vctrl - vdd / 2) + self.ktrack * offset)

    def simulate(self, combination, points, tag):
        self.calls.append((combination.name, tag, list(points)))
        combination.state.setdefault("ib_core_a", 20e-6 * (1 + combination.temp / 400))
        return [self.frequency(combination.vdd, combination.temp, *point) for point in points]

    def table(self, vdd, temp):
        return calibration.TuningTable(
            vdd, lambda band, vctrl: self.frequency(vdd, temp, band, vctrl, vdd / 2))


def combinations(tmp_path, plant, keys=COMBINATIONS):
    return [drift.Combination(vdd, temp, tmp_path, plant.simulate) for vdd, temp in keys]


def bench(tmp_path, plant):
    runs = combinations(tmp_path, plant)
    results = drift.calibrate_all(runs)
    cases, largest = drift.run_cases(runs, results)
    return runs, results, cases, drift.figures(runs, results, cases, largest)


def largest_case(cases):
    return max(cases, key=lambda case: abs(case.drift()))


def expected_calibration(plant, vdd, temp):
    return calibration.calibrate(plant.table(vdd, temp), drift.DIVIDE_RATIO,
                                 icp_override=logic.ICP_NOMINAL)


def tap(code, vdd):
    return calibration.preset_voltage(code, vdd)


# ==============================================================================
# Level solve, margin and window distance
# ==============================================================================

LEVELS = [share * 1.8 for share in drift.TRACK_LEVELS]


def straight(levels, at_target, slope=150 * MHZ):
    return [TARGET + slope * (level - at_target) for level in levels]


@pytest.mark.parametrize("at_target", [0.18, 0.5, 0.9, 1.2345, 1.62])
def test_solve_level_straight_curve(at_target):
    level, side = drift.solve_level(LEVELS, straight(LEVELS, at_target), TARGET, "case")
    assert side == 0
    assert level == pytest.approx(at_target, abs=1e-9)


def test_solve_level_curved_curve():
    # A varactor-like curve through the target at 1.1 V, its gain falling at both ends
    def curve(level):
        return TARGET + 120 * MHZ * np.tanh((level - 1.1) / 0.5)
    level, side = drift.solve_level(LEVELS, [curve(level) for level in LEVELS], TARGET, "case")
    assert side == 0
    assert level == pytest.approx(1.1, abs=2e-3)


@pytest.mark.parametrize("at_target, side, end", [(0.1, -1, 0.18), (1.7, +1, 1.62)])
def test_solve_level_outside_the_sweep(at_target, side, end):
    assert drift.solve_level(LEVELS, straight(LEVELS, at_target), TARGET, "case") == \
        pytest.approx((end, side), abs=1e-12)


@pytest.mark.parametrize("change", ["falls", "flat", "nan", "lengths", "one level",
                                    "levels fall", "empty", "bad target"])
def test_solve_level_rejects_garbled_input(change):
    levels, frequency, target = list(LEVELS), straight(LEVELS, 0.9), TARGET
    if change == "falls":
        frequency = frequency[::-1]
    elif change == "flat":
        frequency[3] = frequency[4]
    elif change == "nan":
        frequency[2] = float("nan")
    elif change == "lengths":
        frequency = frequency[:-1]
    elif change == "one level":
        levels, frequency = levels[:1], frequency[:1]
    elif change == "levels fall":
        levels = levels[::-1]
    elif change == "empty":
        levels, frequency = [], []
    elif change == "bad target":
        target = float("nan")
    with pytest.raises(FAILURES):
        drift.solve_level(levels, frequency, target, "case")


@pytest.mark.parametrize("vtrack, vdd, margin", [
    (0.90,  1.80, 100.0),
    (1.26,  1.80, 50.0),
    (0.54,  1.80, 50.0),
    (1.62,  1.80, 0.0),
    (0.171, 1.71, 0.0),
    (1.0962, 1.89, 80.0),
    (0.7938, 1.89, 80.0),
    (1.80,  1.80, -25.0),
])
def test_track_margin_known_answer(vtrack, vdd, margin):
    assert drift.track_margin(vtrack, vdd) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("vctrl, distance", [
    (0.60,   0.60 - 0.4275),
    (1.10,   1.2825 - 1.10),
    (0.855,  0.4275),
    (0.30,   0.30 - 0.4275),
    (1.50,   1.2825 - 1.50),
])
def test_window_distance_known_answer(vctrl, distance):
    assert drift.window_distance(vctrl, 1.71) == pytest.approx(distance, abs=1e-12)


@pytest.mark.parametrize("vtrack, vdd", [(float("nan"), 1.8), (0.9, 0.0), (0.9, -1.8)])
def test_margin_and_distance_reject_garbled_input(vtrack, vdd):
    with pytest.raises(FAILURES):
        drift.track_margin(vtrack, vdd)
    with pytest.raises(FAILURES):
        drift.window_distance(vtrack, vdd)


def test_gain_at_lock_known_answer():
    vdd = 1.8
    codes = [4, 5, 6, 8]
    frequency = [TARGET + 200 * MHZ * (tap(code, vdd) - 0.8) for code in codes]
    lock, kvco = drift.gain_at_lock(codes, frequency, vdd, TARGET, "band")
    assert lock == pytest.approx(0.8, abs=1e-9)
    assert kvco == pytest.approx(200 * MHZ, rel=1e-9)


@pytest.mark.parametrize("codes, frequency", [
    ([4, 5], [TARGET + 1 * MHZ, TARGET + 5 * MHZ]),
    ([4, 5], [TARGET + 5 * MHZ, TARGET - 5 * MHZ]),
    ([4], [TARGET]),
    ([4, 5], [TARGET, float("nan")]),
])
def test_gain_at_lock_rejects_no_bracket_or_garbled_input(codes, frequency):
    with pytest.raises(FAILURES):
        drift.gain_at_lock(codes, frequency, 1.8, TARGET, "band")


# ==============================================================================
# Worst cases
# ==============================================================================

A, B, C, D = (1.71, -40.0), (1.71, 125.0), (1.89, -40.0), (1.89, 125.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_in_both_orders(order):
    values = {(A, B): 40.0, (B, A): 55.0, (A, C): 70.0, (C, A): 90.0, (B, D): 65.0,
              (D, B): 85.0, (A, A): -100.0}
    values = dict(list(values.items())[::order])
    worst = drift.worst_cases(values, "track_margin", "pct")
    assert worst["track_margin_pct"] == ((A, B), 40.0)
    assert worst["track_margin_temperature_only_pct"] == ((A, B), 40.0)
    assert worst["track_margin_supply_only_pct"] == ((B, D), 65.0)


def test_worst_cases_reject_a_missing_group_or_nan():
    with pytest.raises(FAILURES):
        drift.worst_cases({(A, B): 40.0, (B, A): 55.0})
    with pytest.raises(FAILURES):
        drift.worst_cases({(A, B): float("nan"), (A, C): 1.0, (C, A): 2.0})


# ==============================================================================
# Calibration by the logic's searches
# ==============================================================================

@pytest.mark.parametrize("band8", [3.75e9, 3.80e9, 3.95e9, 4.0e9, 4.12e9])
def test_calibration_matches_the_logic_rule(tmp_path, band8):
    plant = Plant(band8=band8)
    runs = combinations(tmp_path, plant)
    results = drift.calibrate_all(runs)
    for (vdd, temp), run in zip(COMBINATIONS, runs):
        expected = expected_calibration(plant, vdd, temp)
        assert (results[run.name].band, results[run.name].preset_code) == \
            (expected.band, expected.preset_code)
        # Counts of bands beyond the pair beside the target are inferred, not run
        assert [count[:3] for count in results[run.name].counts] == \
            [count[:3] for count in expected.counts]
        exact = [count for count in expected.counts if count[0] != "band"]
        assert [count for count in results[run.name].counts if count[0] != "band"] == exact


def test_calibration_takes_the_adjacent_band_near_a_window_edge(tmp_path):
    # Target just above band 8 at the search preset, a flat gain, so the
    # lock lies near 3VDD/4 and the logic moves up one band
    plant = Plant(shifts={key: 0.0 for key in SHIFTS}, kvco=60 * MHZ,
                  band8=TARGET - 60 * MHZ * (tap(5, 1.71) - 0.855) - 20 * MHZ)
    run = combinations(tmp_path, plant, [(1.71, -40.0)])
    results = drift.calibrate_all(run)
    expected = expected_calibration(plant, 1.71, -40.0)
    assert [kind for kind, *_ in expected.counts].count("preset") == 8
    assert (results[run[0].name].band, results[run[0].name].preset_code) == \
        (expected.band, expected.preset_code)


def test_calibration_runs_few_processes(tmp_path):
    plant = Plant()
    runs = combinations(tmp_path, plant)
    drift.calibrate_all(runs)
    assert sum(run.runs for run in runs) <= 14
    assert all(len(points) <= 16 for _, _, points in plant.calls)


def test_calibration_failure_is_reported(tmp_path):
    # Every band runs slow, so the top band cannot reach the target
    plant = Plant(band8=3.2e9)
    with pytest.raises(FAILURES, match="calibration failed"):
        drift.calibrate_all(combinations(tmp_path, plant))


# ==============================================================================
# Tracking cases
# ==============================================================================

def expected_vtrack(plant, case):
    running = case.running
    at_centre = plant.frequency(running.vdd, running.temp, case.band, case.tap, running.vdd / 2)
    return running.vdd / 2 + (TARGET - at_centre) / plant.ktrack


def test_vtrack_known_answer(tmp_path):
    plant = Plant()
    runs, results, cases, found = bench(tmp_path, plant)
    assert len(cases) == 12
    for case in cases:
        assert case.side == 0
        assert case.vtrack == pytest.approx(expected_vtrack(plant, case), abs=1e-9)
        assert case.vctrl == pytest.approx(tap(case.code, case.running.vdd), abs=1e-12)
        figure = found[f"vtrack_{case.name()}_v"]
        assert figure == pytest.approx(case.vtrack, abs=1e-12)

    margins = {case.name(): drift.track_margin(expected_vtrack(plant, case), case.running.vdd)
               for case in cases}
    assert found["track_margin_pct"] == pytest.approx(min(margins.values()), abs=1e-7)
    reserves = [min(case.code, 15 - case.code) * case.running.vdd / 30 for case in cases]
    assert found["reserve_mv"] == pytest.approx(1e3 * min(reserves), abs=1e-6)
    assert found["track_range_end_cases"] == 0
    assert found["target_missed_cases"] == 0


def free_lock(plant, combination, band):
    at_centre = plant.frequency(combination.vdd, combination.temp, band, combination.vdd / 2,
                                combination.vdd / 2)
    return combination.vdd / 2 + (TARGET - at_centre) / plant.kvco


def test_drift_and_lock_move_known_answer(tmp_path):
    plant = Plant()
    runs, results, cases, found = bench(tmp_path, plant)
    drifts = {}
    for case in cases:
        calibrated = case.calibrated
        home = plant.frequency(calibrated.vdd, calibrated.temp, case.band,
                               tap(case.code, calibrated.vdd), calibrated.vdd / 2)
        away = plant.frequency(case.running.vdd, case.running.temp, case.band, case.tap,
                               case.running.vdd / 2)
        drifts[case.name()] = away - home
        assert found[f"drift_{case.name()}_mhz"] == pytest.approx((away - home) / MHZ, abs=1e-6)
    name = max(drifts, key=lambda name: abs(drifts[name]))
    largest = next(case for case in cases if case.name() == name)
    assert found["drift_largest_mhz"] == pytest.approx(abs(drifts[name]) / MHZ, abs=1e-6)
    assert found["drift_largest_signed_mhz"] == pytest.approx(drifts[name] / MHZ, abs=1e-6)

    # Cold against hot is the largest change here, about 100 MHz
    assert abs(drifts[name]) > 80 * MHZ
    assert largest.calibrated.temp != largest.running.temp

    # Lock voltages on the straight plant, at the calibration and without the tracker
    move = (free_lock(plant, largest.running, largest.band)
            - free_lock(plant, largest.calibrated, largest.band))
    assert found["lock_move_signed_mv"] == pytest.approx(1e3 * move, abs=1e-6)
    assert found["lock_move_mv"] == pytest.approx(1e3 * abs(move), abs=1e-6)
    assert found["lock_move_bound"] == 0
    assert found["vtrack_move_mv"] == pytest.approx(
        1e3 * abs(expected_vtrack(plant, largest) - largest.running.vdd / 2), abs=1e-6)
    for run in runs:
        assert found[f"kvco_cal_{run.name}_mhz_per_v"] == pytest.approx(230, rel=1e-9)
        lock = free_lock(plant, run, found[f"band_cal_{run.name}"])
        assert found[f"lock_cal_{run.name}_v"] == pytest.approx(lock, abs=1e-9)


def test_lock_move_beyond_the_sweep_is_a_bound(tmp_path):
    # A flat main varactor: without the tracker the hot lock leaves the sweep
    plant = Plant(kvco=60 * MHZ, ktrack=400 * MHZ)
    runs, results, cases, found = bench(tmp_path, plant)
    assert found["lock_move_bound"] == 1
    assert any(line.startswith("lock move bound:")
               for line in drift.describe(cases, largest_case(cases)))


def test_bias_current_of_each_combination(tmp_path):
    runs, results, cases, found = bench(tmp_path, Plant())
    assert found["ib_vco_1v71_n40c_ua"] == pytest.approx(18.0, rel=1e-9)
    assert found["ib_vco_1v89_125c_ua"] == pytest.approx(26.25, rel=1e-9)


def test_fallback_at_the_range_end(tmp_path):
    # A weak tracking varactor: the hot cases need vtrack past its top end
    plant = Plant(ktrack=35 * MHZ)
    runs, results, cases, found = bench(tmp_path, plant)
    ends = [case for case in cases if case.side]
    assert ends and all(not case.missed for case in ends)
    for case in ends:
        running = case.running
        end = running.vdd * (0.9 if case.side > 0 else 0.1)
        assert case.vtrack == pytest.approx(end, abs=1e-12)
        assert drift.track_margin(case.vtrack, running.vdd) == pytest.approx(0.0, abs=1e-9)
        at_vctrl = plant.frequency(running.vdd, running.temp, case.band, running.vdd / 2, end)
        vctrl = running.vdd / 2 + (TARGET - at_vctrl) / plant.kvco
        assert case.vctrl == pytest.approx(vctrl, abs=1e-9)
        assert found[f"reserve_{case.name()}_mv"] == pytest.approx(
            1e3 * drift.window_distance(vctrl, running.vdd), abs=1e-6)
    assert found["track_margin_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["track_range_end_cases"] == len(ends)
    assert any(line.startswith("range end:") for line in drift.describe(cases, largest_case(cases)))


def test_case_that_misses_is_reported(tmp_path):
    # No tracking varactor and a hot drift beyond the whole vctrl sweep, so
    # every case into or out of 1.71 V hot misses at one end of the sweep
    shifts = dict(SHIFTS)
    shifts[(1.71, 125.0)] = -0.08
    plant = Plant(shifts=shifts, ktrack=1 * MHZ)
    runs, results, cases, found = bench(tmp_path, plant)
    missed = [case for case in cases if case.missed]
    hot = "1v71_125c"
    assert {case.name() for case in missed} == \
        {case.name() for case in cases if hot in (case.running.name, case.calibrated.name)}
    for case in missed:
        share = 0.95 if case.running.name == hot else 0.05
        assert case.vctrl == pytest.approx(share * case.running.vdd, abs=1e-12)
    assert found["target_missed_cases"] == len(missed)
    assert found["reserve_mv"] == pytest.approx(1e3 * (0.05 * 1.89 - 1.89 / 4), abs=1e-6)
    lines = [line for line in drift.describe(cases, largest_case(cases)) if line.startswith("missed:")]
    assert len(lines) == len(missed)


@pytest.mark.parametrize("hot, cold", [(-0.013, +0.012), (+0.012, -0.013)])
def test_worst_case_in_both_orders(tmp_path, hot, cold):
    # Swapping the shifts of the 1.71 V ends swaps the worst case
    shifts = dict(SHIFTS)
    shifts[(1.71, 125.0)], shifts[(1.71, -40.0)] = hot, cold
    plant = Plant(shifts=shifts)
    runs, results, cases, found = bench(tmp_path, plant)
    worst = min(cases, key=lambda case: drift.track_margin(expected_vtrack(plant, case),
                                                           case.running.vdd))
    assert (found["worst_cal_vdd_v"], found["worst_cal_temp_c"]) == \
        (worst.calibrated.vdd, worst.calibrated.temp)
    assert (found["worst_run_vdd_v"], found["worst_run_temp_c"]) == \
        (worst.running.vdd, worst.running.temp)
    assert found["track_margin_pct"] == pytest.approx(
        drift.track_margin(expected_vtrack(plant, worst), worst.running.vdd), abs=1e-7)


def test_curved_tracking_varactor(tmp_path):
    # Gain falling towards the range ends, as a varactor's does
    def shape(offset, vdd):
        return 0.5 * vdd * np.tanh(offset / (0.5 * vdd))
    plant = Plant(track_shape=shape)
    runs, results, cases, found = bench(tmp_path, plant)
    for case in cases:
        running = case.running
        at_centre = plant.frequency(running.vdd, running.temp, case.band, case.tap,
                                    running.vdd / 2)
        share = (TARGET - at_centre) / plant.ktrack / (0.5 * running.vdd)
        vtrack = running.vdd / 2 + 0.5 * running.vdd * np.arctanh(share)
        assert case.side == 0
        assert case.vtrack == pytest.approx(vtrack, abs=3e-3)


def test_track_sweeps_share_one_process_a_combination(tmp_path):
    plant = Plant()
    runs = combinations(tmp_path, plant)
    results = drift.calibrate_all(runs)
    before = len(plant.calls)
    cases, largest = drift.run_cases(runs, results)

    # One vtrack run a combination, and one more for the lock move's sweep
    assert len(plant.calls) - before == len(runs) + 1
    assert plant.calls[-1][0] == largest.running.name


# ==============================================================================
# Garbled runs
# ==============================================================================

@pytest.mark.parametrize("change", ["nan", "negative", "short", "falls", "no bias"])
def test_garbled_runs_raise(tmp_path, change):
    plant = Plant()

    def simulate(combination, points, tag):
        values = plant.simulate(combination, points, tag)
        if change == "nan":
            values[0] = float("nan")
        elif change == "negative":
            values[-1] = -values[-1]
        elif change == "short":
            values = values[:-1]
        elif change == "falls" and any(point[2] != combination.vdd / 2 for point in points):
            values = [2 * TARGET - value for value in values]
        elif change == "no bias":
            combination.state.clear()
        return values

    runs = [drift.Combination(vdd, temp, tmp_path, simulate) for vdd, temp in COMBINATIONS]
    with pytest.raises(FAILURES):
        results = drift.calibrate_all(runs)
        cases, largest = drift.run_cases(runs, results)
        drift.figures(runs, results, cases, largest)


def test_band_outside_the_bank_raises(tmp_path):
    run = combinations(tmp_path, Plant(), [(1.71, -40.0)])[0]
    with pytest.raises(FAILURES):
        run.run([(16, 0.8, 0.855)])
    with pytest.raises(FAILURES):
        run.tap(16)
