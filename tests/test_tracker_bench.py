# ==============================================================================
# test_tracker_bench.py : known answers for the tracker bench measurements
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import tracker  # noqa: E402

from ngspice_run import BenchError  # noqa: E402

US = 1e-6
PF = 1e-12


# ==============================================================================
# Slope
# ==============================================================================

def test_slope_of_a_ramp_inside_its_window():
    t = np.linspace(0, 40 * US, 4001)
    v = np.where(t < 10 * US, 0.9, 0.9 + 5e3 * (t - 10 * US))
    assert tracker.slope(t, v, 15 * US, 35 * US) == pytest.approx(5e3, rel=1e-6)


def test_slope_keeps_its_sign():
    t = np.linspace(0, 10 * US, 101)
    assert tracker.slope(t, 1.0 - 2e3 * t, 0, 10 * US) == pytest.approx(-2e3, rel=1e-9)


def test_slope_needs_samples_in_its_window():
    t = np.linspace(0, 10 * US, 101)
    with pytest.raises(BenchError):
        tracker.slope(t, t, 20 * US, 30 * US)


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0, 3.0, 4.0, 5.0]), np.zeros(6)),
    (np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]), np.array([0, 1, np.nan, 3, 4, 5])),
])
def test_slope_rejects_garbled_series(t, v):
    with pytest.raises(BenchError):
        tracker.slope(t, v, 0, 5)


# ==============================================================================
# gm and offset
# ==============================================================================

def test_gm_and_offset_from_two_slopes():
    gm, ct, offset, delta = 1.5e-6, 15 * PF, 3e-3, 30e-3
    plus = gm * (delta - offset) / ct
    minus = gm * (-delta - offset) / ct
    found_gm, found_offset = tracker.gm_and_offset(plus, minus, delta, ct)
    assert found_gm == pytest.approx(gm, rel=1e-9)
    assert found_offset == pytest.approx(offset, rel=1e-9)


def test_negative_offset_keeps_its_sign():
    gm, ct, offset, delta = 2e-6, 10 * PF, -5e-3, 30e-3
    plus = gm * (delta - offset) / ct
    minus = gm * (-delta - offset) / ct
    assert tracker.gm_and_offset(plus, minus, delta, ct)[1] == pytest.approx(offset, rel=1e-9)


def test_swapped_slopes_are_a_sign_error():
    with pytest.raises(BenchError):
        tracker.gm_and_offset(-3e3, 3e3, 30e-3, 15 * PF)


@pytest.mark.parametrize("args", [
    (3e3, -3e3, 0.0, 15 * PF),
    (3e3, -3e3, 30e-3, -15 * PF),
    (float("nan"), -3e3, 30e-3, 15 * PF),
    (None, -3e3, 30e-3, 15 * PF),
])
def test_gm_and_offset_rejects_bad_inputs(args):
    with pytest.raises(BenchError):
        tracker.gm_and_offset(*args)


# ==============================================================================
# dc transfer
# ==============================================================================

def test_zero_crossing_of_a_line():
    delta = np.linspace(-60e-3, 60e-3, 41)
    current = 1.4e-6 * (delta - 7e-3)
    crossing, gm = tracker.zero_crossing(delta, current)
    assert crossing == pytest.approx(7e-3, abs=1e-9)
    assert gm == pytest.approx(1.4e-6, rel=1e-9)


def test_zero_crossing_on_a_sample():
    delta = np.linspace(-30e-3, 30e-3, 21)
    crossing, _ = tracker.zero_crossing(delta, 1e-6 * delta)
    assert crossing == pytest.approx(0.0, abs=1e-12)


def test_zero_crossing_of_an_inverted_transfer_keeps_its_sign():
    delta = np.linspace(-60e-3, 60e-3, 41)
    crossing, gm = tracker.zero_crossing(delta, -1e-6 * (delta + 4e-3))
    assert crossing == pytest.approx(-4e-3, abs=1e-9)
    assert gm == pytest.approx(-1e-6, rel=1e-9)


def test_zero_crossing_needs_exactly_one():
    delta = np.linspace(-60e-3, 60e-3, 41)
    with pytest.raises(BenchError):
        tracker.zero_crossing(delta, np.full(delta.size, 1e-7))
    with pytest.raises(BenchError):
        tracker.zero_crossing(delta, delta ** 2 - 1e-4)


# ==============================================================================
# Capacitance
# ==============================================================================

def test_capacitance_from_the_admittance():
    f = 100e3
    assert tracker.capacitance(f, 2 * np.pi * f * 15 * PF) == pytest.approx(15 * PF, rel=1e-12)


@pytest.mark.parametrize("f, im", [(0.0, 1e-6), (1e5, -1e-6), (1e5, float("nan"))])
def test_capacitance_rejects_bad_inputs(f, im):
    with pytest.raises(BenchError):
        tracker.capacitance(f, im)


# ==============================================================================
# Levels and edges
# ==============================================================================

def test_level_at_the_flag_rise():
    t = np.linspace(0, 100 * US, 10001)
    vtrack = 0.9 + 5e3 * t
    flag = np.where(vtrack > 1.2, 1.8, 0.0)
    assert tracker.level_at_edge(t, vtrack, flag, 0.9, 0, 100 * US) == \
        pytest.approx(1.2, abs=1e-3)


def test_level_at_edge_ignores_a_fall():
    t = np.linspace(0, 100 * US, 10001)
    vtrack = 1.4 - 5e3 * t
    flag = np.where(vtrack > 1.2, 1.8, 0.0)
    with pytest.raises(BenchError):
        tracker.level_at_edge(t, vtrack, flag, 0.9, 0, 100 * US)


def test_level_at_edge_takes_the_first_rise_in_its_window():
    t = np.linspace(0, 100 * US, 10001)
    vtrack = t / (100 * US)
    flag = np.where(((t > 20 * US) & (t < 30 * US)) | (t > 60 * US), 1.8, 0.0)
    assert tracker.level_at_edge(t, vtrack, flag, 0.9, 40 * US, 100 * US) == \
        pytest.approx(0.6, abs=2e-4)


def test_level_and_window_mean():
    t = np.linspace(0, 10 * US, 1001)
    v = 2.0 * t / (10 * US)
    assert tracker.level(t, v, 2.5 * US) == pytest.approx(0.5, rel=1e-9)
    assert tracker.window_mean(t, v, 0, 10 * US) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(BenchError):
        tracker.level(t, v, 20 * US)
    with pytest.raises(BenchError):
        tracker.window_mean(t, v, 20 * US, 30 * US)


# ==============================================================================
# Noise
# ==============================================================================

def test_density_at_interpolates_on_log_scales():
    f = np.logspace(2, 7, 51)
    density = 1e-12 * (1e4 / f) ** 0.5
    assert tracker.density_at(f, density, 1e4) == pytest.approx(1e-12, rel=1e-9)
    assert tracker.density_at(f, density, 3e5) == pytest.approx(1e-12 / np.sqrt(30), rel=1e-6)


@pytest.mark.parametrize("f, density, at", [
    (np.logspace(2, 7, 51), np.full(51, 1e-12), 1e8),
    (np.logspace(2, 7, 51), np.zeros(51), 1e4),
    (np.logspace(2, 7, 51), np.full(50, 1e-12), 1e4),
])
def test_density_at_rejects_bad_inputs(f, density, at):
    with pytest.raises(BenchError):
        tracker.density_at(f, density, at)
