# ==============================================================================
# test_pump_measure.py : known answers for the pump bench measurements
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import pump  # noqa: E402
import pumplib  # noqa: E402
from denim import params  # noqa: E402
from denim.measure import MeasureError  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

FAILURES = (BenchError, MeasureError)

PS = 1e-12
NS = 1e-9
UA = 1e-6
FC = 1e-15

PERIOD = pumplib.PERIOD
RAMP   = 20 * PS


# ==============================================================================
# Signal helpers
# ==============================================================================

def trapezoids(t, pulses):
    # Each pulse is (start, high time, amplitude), high time from the start of
    # the rise to the start of the fall, so its area is amplitude x high time.
    total = np.zeros_like(t)
    for start, high, amplitude in pulses:
        corners = [start, start + RAMP, start + high, start + high + RAMP]
        total += np.interp(t, corners, [0.0, amplitude, amplitude, 0.0])
    return total


def edge(cycle):
    return pumplib.FIRST_EDGE + cycle * PERIOD


def pump_wave(up_pulses, dn_pulses, cycles, step=1 * PS):
    stop = pumplib.FIRST_EDGE + (cycles - pumplib.WINDOW_BEFORE) * PERIOD
    t = np.arange(0.0, stop + step / 2, step)
    return {"time": t,
            pumplib.UP_CURRENT: trapezoids(t, up_pulses),
            pumplib.DN_CURRENT: trapezoids(t, dn_pulses)}


def four_cycles():
    # In step with ref, fb 2 ns ahead, fb 3 ns behind, then UP and DN unequal
    up = [(edge(0), 300 * PS, 20 * UA),
          (edge(1), 100 * PS, 20 * UA),
          (edge(2), 3100 * PS, 20 * UA),
          (edge(3), 100 * PS, 24 * UA)]
    dn = [(edge(0), 100 * PS, 20 * UA),
          (edge(1) - 2 * NS, 2100 * PS, 20 * UA),
          (edge(2) + 3 * NS, 100 * PS, 20 * UA),
          (edge(3), 100 * PS, 20 * UA)]
    charges = [4.0 * FC, -40.0 * FC, 60.0 * FC, 0.4 * FC]
    return up, dn, charges


# ==============================================================================
# cycle_charges
# ==============================================================================

def test_cycle_charges_known_answer():
    up, dn, charges = four_cycles()
    wave = pump_wave(up, dn, 4)
    assert pumplib.cycle_charges(wave, 4) == pytest.approx(charges, rel=1e-6, abs=1e-6 * FC)


def test_cycle_charges_up_adds_and_dn_takes():
    up, dn, charges = four_cycles()
    wave = pump_wave(dn, up, 4)
    assert pumplib.cycle_charges(wave, 4) == pytest.approx(-np.array(charges),
                                                           rel=1e-6, abs=1e-6 * FC)


def test_cycle_charges_on_uneven_steps():
    up, dn, charges = four_cycles()
    fine = pump_wave(up, dn, 4)
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, fine["time"][-1]],
                                rng.uniform(0.0, fine["time"][-1], 60000))))
    wave = {"time": t,
            pumplib.UP_CURRENT: trapezoids(t, up),
            pumplib.DN_CURRENT: trapezoids(t, dn)}
    assert pumplib.cycle_charges(wave, 4) == pytest.approx(charges, rel=0.02, abs=0.05 * FC)


def test_cycle_charges_lead_and_lag_stay_in_their_cycle():
    # A 3.7 ns lead and a 4 ns lag of cycle 1 both lie in its window.
    up = [(edge(1) - 3.7 * NS, 100 * PS, 10 * UA)]
    dn = [(edge(1) + 4.0 * NS, 100 * PS, 30 * UA)]
    wave = pump_wave(up, dn, 3)
    assert pumplib.cycle_charges(wave, 3) == pytest.approx([0.0, -2.0 * FC, 0.0],
                                                           abs=1e-6 * FC)


def test_cycle_charges_run_too_short():
    up, dn, _ = four_cycles()
    wave = pump_wave(up, dn, 3)
    with pytest.raises(FAILURES, match="before cycle 3 closes"):
        pumplib.cycle_charges(wave, 4)


def garbled_wave(change):
    up, dn, _ = four_cycles()
    wave = pump_wave(up, dn, 4)
    if change == "empty":
        return {key: np.array([]) for key in wave}
    if change == "nan":
        wave[pumplib.UP_CURRENT][20000] = np.nan
    elif change == "lengths":
        wave[pumplib.DN_CURRENT] = wave[pumplib.DN_CURRENT][:-5]
    elif change == "time order":
        wave["time"][20000:20100] = wave["time"][20000:20100][::-1].copy()
    elif change == "missing vector":
        del wave[pumplib.DN_CURRENT]
    return wave


@pytest.mark.parametrize("change", ["empty", "nan", "lengths", "time order", "missing vector"])
def test_cycle_charges_rejects_garbled_records(change):
    with pytest.raises(FAILURES):
        pumplib.cycle_charges(garbled_wave(change), 4)


# ==============================================================================
# zero_and_slope
# ==============================================================================

SLOPE_OFFSETS = np.array(pumplib.SLOPE_OFFSETS)


@pytest.mark.parametrize("zero, slope", [
    (3.0 * PS,   20 * UA),
    (-7.5 * PS,  20 * UA),
    (12.0 * PS, -18 * UA),
])
def test_zero_and_slope_of_a_line(zero, slope):
    charges = slope * (SLOPE_OFFSETS - zero)
    found_zero, found_slope = pumplib.zero_and_slope(SLOPE_OFFSETS, charges)
    assert found_zero == pytest.approx(zero, abs=1e-3 * PS)
    assert found_slope == pytest.approx(slope, rel=1e-9)


def test_zero_and_slope_fits_only_near_the_zero():
    # Half the slope beyond 20 ps of the zero, where the pump saturates
    zero, slope = 2.0 * PS, 20 * UA
    offset = SLOPE_OFFSETS - zero
    knee = 20 * PS + 1e-15
    excess = np.clip(np.abs(offset) - knee, 0.0, None) * np.sign(offset)
    charges = slope * (offset - excess / 2)
    found_zero, found_slope = pumplib.zero_and_slope(SLOPE_OFFSETS, charges)
    assert found_zero == pytest.approx(zero, abs=1e-3 * PS)
    assert found_slope == pytest.approx(slope, rel=1e-9)


def test_zero_and_slope_sorts_its_offsets():
    zero, slope = -4.0 * PS, 20 * UA
    order = np.random.default_rng(5).permutation(SLOPE_OFFSETS.size)
    offsets = SLOPE_OFFSETS[order]
    found = pumplib.zero_and_slope(offsets, slope * (offsets - zero))
    assert found == pytest.approx((zero, slope), rel=1e-9)


def test_zero_and_slope_unequal_sides():
    # Steeper on the UP side than on the DN side, in both orders
    offsets = SLOPE_OFFSETS
    steep = np.where(offsets > 0, 30 * UA, 10 * UA) * offsets
    shallow = np.where(offsets > 0, 10 * UA, 30 * UA) * offsets
    zero_steep, slope_steep = pumplib.zero_and_slope(offsets, steep)
    zero_shallow, slope_shallow = pumplib.zero_and_slope(offsets, shallow)
    assert zero_steep == pytest.approx(0.0, abs=1e-3 * PS)
    assert zero_shallow == pytest.approx(0.0, abs=1e-3 * PS)
    assert slope_steep == pytest.approx(20 * UA, rel=1e-9)
    assert slope_shallow == pytest.approx(20 * UA, rel=1e-9)


def test_zero_and_slope_never_crossed():
    charges = 20 * UA * (SLOPE_OFFSETS + 100 * PS)
    with pytest.raises(FAILURES, match="never crosses zero"):
        pumplib.zero_and_slope(SLOPE_OFFSETS, charges)


@pytest.mark.parametrize("change", [
    "empty", "nan", "repeated offset", "charges short", "charges long",
])
def test_zero_and_slope_rejects_garbled_scans(change):
    offsets = list(SLOPE_OFFSETS)
    charges = list(20 * UA * SLOPE_OFFSETS)
    if change == "empty":
        offsets, charges = [], []
    elif change == "nan":
        charges[3] = np.nan
    elif change == "charges short":
        charges = charges[:-2]
    elif change == "charges long":
        charges = charges + [1e-15, 2e-15]
    elif change == "repeated offset":
        offsets[5] = offsets[4]
    with pytest.raises(FAILURES):
        pumplib.zero_and_slope(offsets, charges)


# ==============================================================================
# pulse_width
# ==============================================================================

def up_current(t, highs, delay=0.0):
    return trapezoids(t, [(edge(cycle) + delay, high, 20 * UA)
                          for cycle, high in enumerate(highs)])


def test_pulse_width_known_answer():
    t = np.arange(0.0, 4 * PERIOD, 1 * PS)
    current = up_current(t, [300 * PS, 140 * PS, 500 * PS, 300 * PS])
    window = (edge(1) - PERIOD / 2, edge(1) + PERIOD / 2)
    assert pumplib.pulse_width(t, current, 10 * UA, *window) == pytest.approx(
        140 * PS, abs=0.01 * PS)


def test_pulse_width_mean_of_the_pulses_in_the_window():
    t = np.arange(0.0, 4 * PERIOD, 1 * PS)
    current = up_current(t, [300 * PS, 140 * PS, 500 * PS, 300 * PS])
    window = (edge(1) - PERIOD / 2, edge(2) + PERIOD / 2)
    assert pumplib.pulse_width(t, current, 10 * UA, *window) == pytest.approx(
        320 * PS, abs=0.01 * PS)


def test_pulse_width_pairs_each_rise_with_its_own_fall():
    # The window opens inside a pulse, so the first fall seen belongs to no rise.
    t = np.arange(0.0, 4 * PERIOD, 1 * PS)
    current = up_current(t, [300 * PS, 140 * PS, 500 * PS, 300 * PS])
    window = (edge(1) + 50 * PS, edge(2) + 50 * PS)
    assert pumplib.pulse_width(t, current, 10 * UA, *window) == pytest.approx(
        500 * PS, abs=0.01 * PS)


def test_pulse_width_level_sets_the_width():
    # The 20 ps edges make the width at a quarter and three quarters differ by 10 ps.
    t = np.arange(0.0, 4 * PERIOD, 1 * PS)
    current = up_current(t, [300 * PS] * 4)
    window = (edge(1) - PERIOD / 2, edge(1) + PERIOD / 2)
    low = pumplib.pulse_width(t, current, 5 * UA, *window)
    high = pumplib.pulse_width(t, current, 15 * UA, *window)
    assert low == pytest.approx(310 * PS, abs=0.01 * PS)
    assert high == pytest.approx(290 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("change", [
    "empty", "nan", "lengths", "never crossed", "window order", "no pulse in window",
    "no fall", "time order",
])
def test_pulse_width_rejects_garbled_input(change):
    t = np.arange(0.0, 4 * PERIOD, 1 * PS)
    current = up_current(t, [300 * PS] * 4)
    level = 10 * UA
    window = [edge(1) - PERIOD / 2, edge(1) + PERIOD / 2]
    if change == "empty":
        t, current = np.array([]), np.array([])
    elif change == "nan":
        current[int(edge(1) / PS) + 100] = np.nan
    elif change == "lengths":
        current = current[:-3]
    elif change == "never crossed":
        level = 30 * UA
    elif change == "window order":
        window = window[::-1]
    elif change == "no pulse in window":
        window = [edge(1) + 1 * NS, edge(1) + 2 * NS]
    elif change == "no fall":
        current = np.where(t > edge(3), 20 * UA, current)
        window = [edge(3) - PERIOD / 2, edge(3) + PERIOD / 2]
    elif change == "time order":
        t[9000:9100] = t[9000:9100][::-1].copy()
    with pytest.raises(FAILURES):
        pumplib.pulse_width(t, current, level, *window)


# ==============================================================================
# worst_offset
# ==============================================================================

def test_worst_offset_known_answer():
    inputs = [0.40, 0.80, 1.20]
    outputs = [0.401, 0.795, 1.203]
    offset, at = pumplib.worst_offset(inputs, outputs)
    assert offset == pytest.approx(-0.005, abs=1e-9)
    assert at == pytest.approx(0.80)


def test_worst_offset_in_either_order():
    inputs = [0.40, 0.80, 1.20]
    outputs = [0.404, 0.799, 1.197]
    forward = pumplib.worst_offset(inputs, outputs)
    backward = pumplib.worst_offset(inputs[::-1], outputs[::-1])
    assert forward == pytest.approx((0.004, 0.40), abs=1e-9)
    assert backward == pytest.approx(forward, abs=1e-9)


@pytest.mark.parametrize("inputs, outputs", [
    ([], []),
    ([0.4, 0.8], [0.4]),
    ([0.4, 0.8], [0.4, np.nan]),
    ([0.4, np.inf], [0.4, 0.8]),
])
def test_worst_offset_rejects_garbled_sweeps(inputs, outputs):
    with pytest.raises(FAILURES):
        pumplib.worst_offset(inputs, outputs)


# ==============================================================================
# lowest_code
# ==============================================================================

# At 1.8 V the span of 4 preset codes is 0.24 V. 200 MHz/V adds 48 MHz, which
# is 92 counts of a 512-cycle window at N = 32 and 95 at N = 31, so the trim
# gives (2 x 552 x 4 + 92) // 184 = 24 and (4416 + 95) // 190 = 23.

def test_lowest_code_known_answer():
    assert pump.lowest_code(1.8, [200e6]) == 23


def test_lowest_code_follows_the_gain():
    # Half the gain, 46 and 47 counts: codes 48 and 47
    assert pump.lowest_code(1.8, [100e6]) == 47


def test_lowest_code_takes_the_highest_gain_in_either_order():
    assert pump.lowest_code(1.8, [100e6, 200e6]) == 23
    assert pump.lowest_code(1.8, [200e6, 100e6]) == 23


def test_lowest_code_uses_the_corner_supply():
    # 1.71 V spans 0.228 V: 87 and 90 counts, code 25 at both ratios
    assert pump.lowest_code(1.71, [200e6]) == 25


def test_lowest_code_stops_at_the_trim_floor():
    assert pump.lowest_code(1.8, [400e6]) == params.ICP_MIN


@pytest.mark.parametrize("gains", [[], [np.nan], [0.0], [-150e6], [200e6, np.inf]])
def test_lowest_code_rejects_unusable_gains(gains):
    with pytest.raises(FAILURES):
        pump.lowest_code(1.8, gains)
