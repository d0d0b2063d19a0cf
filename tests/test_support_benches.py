# ==============================================================================
# test_support_benches.py : known answers for the support bench measurements
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import lock_sampler  # noqa: E402
import ngspice_run  # noqa: E402
import powerup  # noqa: E402
import vctrl_mon  # noqa: E402

from ngspice_run import BenchError  # noqa: E402

NS = 1e-9
US = 1e-6
UA = 1e-6


# ==============================================================================
# Power-up: window averages
# ==============================================================================

def test_window_average_removes_tank_ripple():
    t = np.linspace(0, 20 * NS, 20001)
    current = 20 * UA + 3 * UA * np.sin(2 * np.pi * 8e9 * t)
    ends, average = powerup.window_average(t, current, 1 * NS)
    assert ends.size == 20
    assert np.allclose(average, 20 * UA, rtol=1e-3)


def test_window_average_of_a_ramp_is_each_midpoint():
    t = np.linspace(0, 10 * NS, 1001)
    ends, average = powerup.window_average(t, t, 2 * NS)
    assert np.allclose(average, ends - 1 * NS, rtol=1e-9)


# ==============================================================================
# Power-up: settling
# ==============================================================================

def step_current(t, when, final=20 * UA):
    return np.where(t >= when, final, 0.0)


def test_settle_time_of_a_late_step():
    t = np.linspace(0, 3 * US, 30001)
    currents = {"ib_cp": step_current(t, 1.3 * US)}
    settle, ready = powerup.settle_time(t, currents, 1 * US, 10 * NS)
    assert settle == pytest.approx(0.3 * US, abs=10 * NS)
    assert ready == pytest.approx(1.3 * US, abs=10 * NS)


def test_settle_time_is_zero_when_settled_during_the_ramp():
    t = np.linspace(0, 3 * US, 30001)
    currents = {"ib_cp": step_current(t, 0.6 * US)}
    settle, ready = powerup.settle_time(t, currents, 1 * US, 10 * NS)
    assert settle == 0.0
    assert ready == pytest.approx(0.6 * US, abs=10 * NS)


@pytest.mark.parametrize("order", [("ib_cp", "ib_vco"), ("ib_vco", "ib_cp")])
def test_settle_time_takes_the_slowest_output(order):
    t = np.linspace(0, 3 * US, 30001)
    when = {"ib_cp": 1.2 * US, "ib_vco": 1.5 * US}
    currents = {name: step_current(t, when[name]) for name in order}
    settle, _ = powerup.settle_time(t, currents, 1 * US, 10 * NS)
    assert settle == pytest.approx(0.5 * US, abs=10 * NS)


def test_settle_time_holds_the_ten_percent_band():
    t = np.linspace(0, 3 * US, 30001)
    # 15 % low until 1.4 us, then 5 % low: settled at 1.4 us, not at the end
    current = np.where(t < 1.4 * US, 17 * UA, 19 * UA)
    settle, _ = powerup.settle_time(t, {"ib_cp": current}, 1 * US, 10 * NS)
    assert settle == pytest.approx(0.4 * US, abs=10 * NS)


def test_settle_time_fails_when_the_bias_never_started():
    t = np.linspace(0, 3 * US, 3001)
    with pytest.raises(BenchError, match="never started"):
        powerup.settle_time(t, {"ib_cp": np.full(t.size, 1e-9)}, 1 * US, 10 * NS)


def test_settle_time_fails_when_still_moving_late():
    t = np.linspace(0, 3 * US, 30001)
    with pytest.raises(BenchError, match="still moving"):
        powerup.settle_time(t, {"ib_cp": step_current(t, 2.9 * US)}, 1 * US, 10 * NS)


# ==============================================================================
# Power-up: oscillator start
# ==============================================================================

def growing_tone(t, t_half, final=1.2, tau=5 * NS):
    # Envelope crosses half of final at t_half, then saturates at final
    envelope = np.minimum(final, 0.5 * final * np.exp((t - t_half) / tau))
    return envelope * np.sin(2 * np.pi * 4e9 * t)


def test_start_time_at_half_amplitude():
    t = np.arange(0, 500 * NS, 5e-12)
    start, final = powerup.start_time(t, growing_tone(t, 120 * NS), 0.0)
    assert final == pytest.approx(1.2, rel=0.01)
    assert start == pytest.approx(120 * NS, abs=1.5 * NS)


def test_start_time_counts_from_its_origin():
    t = np.arange(0, 500 * NS, 5e-12)
    start, _ = powerup.start_time(t, growing_tone(t, 120 * NS), 100 * NS)
    assert start == pytest.approx(20 * NS, abs=1.5 * NS)


def test_start_time_fails_without_oscillation():
    t = np.arange(0, 200 * NS, 5e-12)
    with pytest.raises(BenchError, match="not oscillating"):
        powerup.start_time(t, 0.05 * np.sin(2 * np.pi * 4e9 * t), 0.0)


def test_start_time_fails_while_the_amplitude_still_grows():
    t = np.arange(0, 200 * NS, 5e-12)
    swing = 1.2 * np.exp((t - t[-1]) / (10 * NS)) * np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(BenchError, match="still moving"):
        powerup.start_time(t, swing, 0.0)


# ==============================================================================
# Window monitor: trip points
# ==============================================================================

OFFSETS = vctrl_mon.OFFSETS_MV


def decisions_about(trip_mv, inside_above):
    return [(mv > trip_mv) == inside_above for mv in OFFSETS]


@pytest.mark.parametrize("trip_mv, expected", [(2.2, 2.5), (-4.6, 4.5), (9.0, 10.0), (0.3, 0.5)])
def test_trip_offset_lower_tap(trip_mv, expected):
    offset, changes = vctrl_mon.trip_offset(OFFSETS, decisions_about(trip_mv, True), True)
    assert offset == pytest.approx(expected)
    assert changes == 1


def test_trip_offset_upper_tap_has_the_other_sense():
    decisions = decisions_about(-7.0, False)
    offset, _ = vctrl_mon.trip_offset(OFFSETS, decisions, False)
    assert offset == pytest.approx(7.0)
    with pytest.raises(BenchError, match="wrong sense"):
        vctrl_mon.trip_offset(OFFSETS, decisions, True)


@pytest.mark.parametrize("trip_mv, glitch_mv, expected", [(-11.0, 2, 10.0), (11.0, -2, 10.0)])
def test_trip_offset_takes_the_farthest_change(trip_mv, glitch_mv, expected):
    # One wrong decision near the tap, on either side of the real trip
    decisions = decisions_about(trip_mv, True)
    index = OFFSETS.index(glitch_mv)
    decisions[index] = not decisions[index]
    offset, changes = vctrl_mon.trip_offset(OFFSETS, decisions, True)
    assert changes == 3
    assert offset == pytest.approx(expected)


def test_trip_offset_fails_without_a_trip():
    with pytest.raises(BenchError, match="no trip point"):
        vctrl_mon.trip_offset(OFFSETS, [True] * len(OFFSETS), True)


# ==============================================================================
# Lock sampler: hits and aperture
# ==============================================================================

def test_hits_reads_each_cycle_after_its_falling_edge():
    vdd = 1.8
    pattern = [True, False, False, True]
    t = np.linspace(0, 6 * lock_sampler.PERIOD_S, 60001)
    v = np.zeros_like(t)
    for index, hit in enumerate(pattern):
        fall = lock_sampler.falling_edge(index)
        v[(t > fall + 0.5 * NS) & (t < fall + lock_sampler.PERIOD_S)] = vdd if hit else 0.0
    assert lock_sampler.hits(t, v, len(pattern), vdd) == pattern


def test_aperture_is_the_midpoint_of_the_change():
    sweep = lock_sampler.SWEEP_PS
    seen = [ps > -42 for ps in sweep]
    assert lock_sampler.aperture(seen, sweep) == pytest.approx(-45.0)
    seen = [ps < 17 for ps in sweep]
    assert lock_sampler.aperture(seen, sweep) == pytest.approx(15.0)


@pytest.mark.parametrize("seen", [[False] * 21, [True] * 21,
                                  [False] * 5 + [True] * 5 + [False] * 11])
def test_aperture_fails_unless_it_changes_once(seen):
    with pytest.raises(BenchError, match="changes"):
        lock_sampler.aperture(seen, lock_sampler.SWEEP_PS)


# ==============================================================================
# Runner
# ==============================================================================

@pytest.mark.parametrize("text, failed", [
    ("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("Error: no such vector v(tp)", True),
    ("run simulation(s) aborted", True),
])
def test_runner_tells_failures_from_recovered_warnings(text, failed):
    assert bool(ngspice_run.NGSPICE_ERROR.search(text)) == failed
