# ==============================================================================
# test_drift_measure.py : known answers for the drift bench window distance
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import drift  # noqa: E402
import vcolib  # noqa: E402
from denim.measure import MeasureError  # noqa: E402

FAILURES = (vcolib.OscillatorError, MeasureError)

MHZ = 1e6

BAND = 8
VDD  = 1.71


# ==============================================================================
# Combination helpers
# ==============================================================================

def combination(tmp_path, locks, vdd=VDD, slope=250 * MHZ, offset=0.0):
    # Curves at the bench's fractions and locks as refine leaves them, so no
    # run is started. Each curve is straight through the target at its lock.
    runs = drift.Combination("header.spice", "netlist.spice", tmp_path, vdd, 27.0)
    vctrl = [fraction * vdd for fraction in drift.FRACTIONS]
    for band, lock in locks.items():
        centre = vdd / 2 if lock is None else lock
        frequency = [drift.TARGET_HZ + offset + slope * (level - centre) for level in vctrl]
        runs.curves[band] = (vctrl, frequency)
        runs.locks[band] = lock
    return runs


# ==============================================================================
# window_distance
# ==============================================================================

@pytest.mark.parametrize("lock, distance", [
    (0.60,   0.60 - 0.4275),
    (1.10,   1.2825 - 1.10),
    (0.855,  0.4275),
    (0.30,   0.30 - 0.4275),
    (1.50,   1.2825 - 1.50),
])
def test_window_distance_known_answer(tmp_path, lock, distance):
    runs = combination(tmp_path, {BAND: lock})
    assert runs.window_distance(BAND) == pytest.approx((distance, lock, True), abs=1e-12)


def test_window_distance_nearer_edge_in_both_orders(tmp_path):
    # 50 mV from the low edge against 100 mV from the high one, then swapped
    runs = combination(tmp_path, {3: 0.4775, 4: 1.1825})
    assert runs.window_distance(3)[0] == pytest.approx(0.05, abs=1e-12)
    assert runs.window_distance(4)[0] == pytest.approx(0.10, abs=1e-12)
    runs = combination(tmp_path, {3: 1.2325, 4: 0.5275})
    assert runs.window_distance(3)[0] == pytest.approx(0.05, abs=1e-12)
    assert runs.window_distance(4)[0] == pytest.approx(0.10, abs=1e-12)


@pytest.mark.parametrize("offset, lock", [
    (+300 * MHZ, 0.05 * VDD),
    (-300 * MHZ, 0.95 * VDD),
])
def test_window_distance_target_missed(tmp_path, offset, lock):
    # A band above the target everywhere takes the sweep's low end, one below
    # it the high end; either gives a bound beyond the window.
    runs = combination(tmp_path, {BAND: None}, offset=offset)
    distance, found, reached = runs.window_distance(BAND)
    assert not reached
    assert found == pytest.approx(lock, abs=1e-12)
    assert distance == pytest.approx(-0.2 * VDD, abs=1e-12)


@pytest.mark.parametrize("change", [
    "nan lock", "lock outside the sweep", "no curve", "band outside the bank",
    "curve falls", "curve lengths", "empty curve", "nan curve", "missed inside the curve",
])
def test_window_distance_rejects_garbled_input(tmp_path, change):
    runs = combination(tmp_path, {BAND: 0.8})
    band = BAND
    vctrl, frequency = runs.curves[BAND]
    if change == "nan lock":
        runs.locks[BAND] = float("nan")
    elif change == "lock outside the sweep":
        runs.locks[BAND] = 1.9
    elif change == "no curve":
        del runs.curves[BAND]
    elif change == "band outside the bank":
        band = 16
        runs.locks[band] = 0.8
    elif change == "curve falls":
        runs.curves[BAND] = (vctrl, frequency[::-1])
    elif change == "curve lengths":
        runs.curves[BAND] = (vctrl, frequency[:-1])
    elif change == "empty curve":
        runs.curves[BAND] = ([], [])
        runs.locks[BAND] = None
    elif change == "nan curve":
        runs.curves[BAND] = (vctrl, frequency[:3] + [np.nan] + frequency[4:])
    elif change == "missed inside the curve":
        runs.locks[BAND] = None
    with pytest.raises(FAILURES):
        runs.window_distance(band)


# ==============================================================================
# reserve_rule
# ==============================================================================

@pytest.mark.parametrize("band, lock, chosen", [
    (8,  0.855,  8),
    (8,  1.10,   9),
    (8,  0.60,   7),
    (8,  1.0835, 9),
    (8,  1.0815, 8),
    (8,  0.6265, 7),
    (8,  0.6285, 8),
    (15, 1.10,  15),
    (15, 0.60,  14),
    (0,  0.60,   0),
    (0,  1.10,   1),
])
def test_reserve_rule_known_answer(tmp_path, band, lock, chosen):
    runs = combination(tmp_path, {band: lock})
    assert drift.reserve_rule(runs, band) == chosen


@pytest.mark.parametrize("offset, chosen", [(+300 * MHZ, 7), (-300 * MHZ, 9)])
def test_reserve_rule_target_missed(tmp_path, offset, chosen):
    runs = combination(tmp_path, {BAND: None}, offset=offset)
    assert drift.reserve_rule(runs, BAND) == chosen


def test_reserve_rule_rejects_a_nan_lock(tmp_path):
    runs = combination(tmp_path, {BAND: float("nan")})
    with pytest.raises(FAILURES):
        drift.reserve_rule(runs, BAND)
