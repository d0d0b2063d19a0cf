# ==============================================================================
# test_measure.py : known-answer tests of the waveform measurements
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from denim import measure
from denim.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"

PS = 1e-12
NS = 1e-9


# ==============================================================================
# Signal helpers
# ==============================================================================

def uneven_grid(stop, step, seed=7):
    # Steps spread over 0.5x to 1.5x, as ngspice takes them.
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def pulse(t, period, high, rise, delay=0.0):
    # Trapezoid 0 to 1 V, high time measured at 0.5 V
    phase = np.mod(t - delay, period)
    up = np.clip(phase / rise, 0.0, 1.0)
    down = np.clip((phase - high) / rise, 0.0, 1.0)
    return up - down


# ==============================================================================
# read_wrdata
# ==============================================================================

def test_read_ngspice_names_and_edges():
    data = measure.read_wrdata(CASES / "pulse_rc.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    rising = measure.edges(data["time"], data["v(in)"], 0.9, "rise")
    falling = measure.edges(data["time"], data["v(in)"], 0.9, "fall")
    k = np.arange(6)
    assert rising == pytest.approx((1.05 + 8 * k) * NS, abs=1e-3 * PS)
    assert falling == pytest.approx((3.45 + 8 * k) * NS, abs=1e-3 * PS)


def test_read_ngspice_frequency():
    data = measure.read_wrdata(CASES / "pulse_rc.txt")
    assert measure.frequency(data["time"], data["v(in)"], 0.9) == pytest.approx(125e6, rel=1e-9)


def test_read_ngspice_output_lags_input():
    # 50 ohm into 1 pF: the 50% delay of a 100 ps ramp lies between tau*ln2 and tau.
    data = measure.read_wrdata(CASES / "pulse_rc.txt")
    source = measure.edges(data["time"], data["v(in)"], 0.9)
    load = measure.edges(data["time"], data["v(out)"], 0.9)
    lag = measure.phase_error(source, load)
    assert np.all((lag > 34 * PS) & (lag < 51 * PS))


def test_read_repeated_breakpoint_time():
    data = measure.read_wrdata(CASES / "wrdata_breakpoint.txt")
    assert data["time"] == pytest.approx([0.0, 1 * NS, 1 * NS, 2 * NS])
    assert data["v(a)"] == pytest.approx([0.0, 0.0, 1.8, 1.8])
    assert data["v(b)"] == pytest.approx([1.8, 1.8, 0.0, 0.0])


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt",          "no such file"),
    ("wrdata_empty.txt",            "empty file"),
    ("wrdata_no_header.txt",        "no header"),
    ("wrdata_no_data.txt",          "no data"),
    ("wrdata_scale_per_vector.txt", "repeated vector names"),
    ("wrdata_truncated.txt",        "2 fields"),
    ("wrdata_text.txt",             "not a number"),
    ("wrdata_nan.txt",              "nan"),
    ("wrdata_infinite.txt",         "inf"),
    ("wrdata_decreasing.txt",       "decreases"),
])
def test_read_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


# ==============================================================================
# edges
# ==============================================================================

def test_edges_rise_and_fall_of_30_percent_pulse():
    t = uneven_grid(100 * NS, 20 * PS)
    v = pulse(t, 10 * NS, 3 * NS, 100 * PS, delay=1 * NS)
    rising = measure.edges(t, v, 0.5, "rise")
    falling = measure.edges(t, v, 0.5, "fall")
    assert rising[:3] == pytest.approx([1.05 * NS, 11.05 * NS, 21.05 * NS], abs=1e-3 * PS)
    assert falling[:3] - rising[:3] == pytest.approx([3 * NS] * 3, abs=1e-3 * PS)


def test_edges_both_in_time_order():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.edges(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 10 * PS, 40 * PS])
    v = np.array([0.0, 0.0, 1.8])
    assert measure.edges(t, v, 0.6) == pytest.approx([20 * PS], abs=1e-6 * PS)


def test_edges_on_repeated_breakpoint_time():
    data = measure.read_wrdata(CASES / "wrdata_breakpoint.txt")
    assert measure.edges(data["time"], data["v(a)"], 0.9, "rise") == pytest.approx([1 * NS])
    assert measure.edges(data["time"], data["v(b)"], 0.9, "fall") == pytest.approx([1 * NS])
    assert measure.edges(data["time"], data["v(a)"], 0.9, "fall").size == 0


@pytest.mark.parametrize("t, v, direction, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0],         "rise", "3 points but v has 2"),
    ([0.0],           [0.0],              "rise", "needs at least 2"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1], "rise", "nan"),
    ([0.0, 1.0],      [0.0, 1.0],         "up",   "direction"),
])
def test_edges_bad_input_fails(t, v, direction, message):
    with pytest.raises(MeasureError, match=message):
        measure.edges(t, v, 0.5, direction)


# ==============================================================================
# frequency
# ==============================================================================

def test_frequency_of_4ghz_sine_on_uneven_grid():
    f = 4.000e9
    t = uneven_grid(5 * NS, 1 / f / 50)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * f * t + 0.3)
    assert measure.frequency(t, v, 0.9) == pytest.approx(f, rel=1e-4)


def test_frequency_skips_start_up_edges():
    # Two slow cycles, then 3.875 GHz
    slow = 2 / 1e9
    t = uneven_grid(slow + 4 * NS, 1 / 3.875e9 / 50)
    f = np.where(t < slow, 1e9, 3.875e9)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * f[:-1] * np.diff(t))))
    v = np.sin(phase - np.pi / 2)
    assert measure.frequency(t, v, 0.0, skip=2) == pytest.approx(3.875e9, rel=1e-3)


def test_frequency_of_garbled_wave_fails():
    t = uneven_grid(5 * NS, 5 * PS)
    v = np.sin(2 * np.pi * 4e9 * t)
    v[300] = math.nan
    with pytest.raises(MeasureError, match="nan at index 300"):
        measure.frequency(t, v, 0.0)


def test_frequency_with_too_few_edges_fails():
    t = uneven_grid(4 * NS, 10 * PS)
    v = pulse(t, 1 * NS, 0.5 * NS, 100 * PS, delay=0.2 * NS)
    assert measure.edges(t, v, 0.5).size == 4
    with pytest.raises(MeasureError, match="2 rising edges"):
        measure.frequency(t, v, 0.5, skip=2)


# ==============================================================================
# phase_error
# ==============================================================================

REFERENCE = 1 * NS + 8 * NS * np.arange(10)


def test_phase_error_lagging_feedback_is_positive():
    assert measure.phase_error(REFERENCE, REFERENCE + 100 * PS) == pytest.approx(
        [100 * PS] * 10, abs=1e-6 * PS)


def test_phase_error_leading_feedback_is_negative():
    assert measure.phase_error(REFERENCE, REFERENCE - 100 * PS) == pytest.approx(
        [-100 * PS] * 10, abs=1e-6 * PS)


def test_phase_error_swapped_edges_flip_sign():
    assert measure.phase_error(REFERENCE + 100 * PS, REFERENCE) == pytest.approx(
        [-100 * PS] * 10, abs=1e-6 * PS)


def test_phase_error_missing_feedback_edge_fails():
    feedback = np.delete(REFERENCE + 100 * PS, 4)
    with pytest.raises(MeasureError, match="missing"):
        measure.phase_error(REFERENCE, feedback)


def test_phase_error_empty_edges_fail():
    with pytest.raises(MeasureError, match="fb_edges"):
        measure.phase_error(REFERENCE, [])
    with pytest.raises(MeasureError, match="ref_edges"):
        measure.phase_error([], REFERENCE)


# ==============================================================================
# ripple_amplitude and spur_dbc
# ==============================================================================

def ripple_record():
    # 20.37 cycles of 125 MHz, so the window must drop the partial cycle
    t = uneven_grid(20.37 / 125e6, 40 * PS)
    v = (0.9 + 1e-3 * np.sin(2 * np.pi * 125e6 * t + 0.4)
         + 5e-3 * np.sin(2 * np.pi * 250e6 * t + 1.1))
    return t, v


def test_ripple_at_reference_ignores_second_harmonic():
    t, v = ripple_record()
    assert measure.ripple_amplitude(t, v, 125e6) == pytest.approx(1e-3, rel=1e-3)


def test_ripple_at_second_harmonic():
    t, v = ripple_record()
    assert measure.ripple_amplitude(t, v, 250e6) == pytest.approx(5e-3, rel=1e-3)


def test_ripple_on_short_record_fails():
    t = uneven_grid(1.9 / 125e6, 40 * PS)
    v = 1e-3 * np.sin(2 * np.pi * 125e6 * t)
    with pytest.raises(MeasureError, match="1 cycles"):
        measure.ripple_amplitude(t, v, 125e6)


def test_spur_of_known_case():
    assert measure.spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(
        20 * math.log10(6e-4), abs=1e-9)
    assert measure.spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(-64.44, abs=0.005)


@pytest.mark.parametrize("amplitude, kvco, f_ref, message", [
    (0.0,      150e6,  125e6, "amplitude must be positive"),
    (1e-3,     -150e6, 125e6, "Kvco must be positive"),
    (1e-3,     150e6,  0.0,   "frequency must be positive"),
    (math.nan, 150e6,  125e6, "amplitude is nan"),
])
def test_spur_bad_input_fails(amplitude, kvco, f_ref, message):
    with pytest.raises(MeasureError, match=message):
        measure.spur_dbc(amplitude, kvco, f_ref)


# ==============================================================================
# zero_crossing
# ==============================================================================

OFFSET = np.linspace(-50 * PS, 50 * PS, 11)


def test_zero_crossing_of_rising_charge():
    charge = 3e-3 * (OFFSET - 12 * PS)
    assert measure.zero_crossing(OFFSET, charge) == pytest.approx(12 * PS, abs=1e-6 * PS)


def test_zero_crossing_of_falling_charge():
    charge = -3e-3 * (OFFSET + 27 * PS)
    assert measure.zero_crossing(OFFSET, charge) == pytest.approx(-27 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("x, y, message", [
    (OFFSET,       3e-3 * (OFFSET + 80 * PS), "never crosses"),
    (OFFSET[::-1], 3e-3 * OFFSET,             "not increasing"),
    (OFFSET,       3e-3 * OFFSET[:-1],        "11 points but y has 10"),
])
def test_zero_crossing_bad_input_fails(x, y, message):
    with pytest.raises(MeasureError, match=message):
        measure.zero_crossing(x, y)


# ==============================================================================
# average_power
# ==============================================================================

def test_average_power_of_supply_ramp():
    # Supply current into the + node ramps from -1 mA to -2 mA.
    t = uneven_grid(100 * NS, 50 * PS)
    current = -(1e-3 + 1e-3 * t / t[-1])
    t0, t1 = 0.25 * t[-1], 0.75 * t[-1]
    assert measure.average_power(t, current, 1.8, t0, t1) == pytest.approx(2.7e-3, rel=1e-9)


def test_average_power_of_sinking_source_is_negative():
    t = uneven_grid(10 * NS, 50 * PS)
    current = np.full(t.size, 2e-3)
    assert measure.average_power(t, current, 1.8, 1 * NS, 9 * NS) == pytest.approx(-3.6e-3)


def test_average_power_ends_on_breakpoint_step():
    # Supply steps from -1 mA to -3 mA at a repeated 5 ns point.
    t = np.array([0.0, 5 * NS, 5 * NS, 10 * NS])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.average_power(t, current, 1.8, 2 * NS, 5 * NS) == pytest.approx(1.8e-3)
    assert measure.average_power(t, current, 1.8, 5 * NS, 8 * NS) == pytest.approx(5.4e-3)
    assert measure.average_power(t, current, 1.8, 0.0, 10 * NS) == pytest.approx(3.6e-3)


@pytest.mark.parametrize("t0, t1, message", [
    (5 * NS,  5 * NS,  "empty interval"),
    (6 * NS,  4 * NS,  "empty interval"),
    (-1 * NS, 4 * NS,  "outside the record"),
    (1 * NS,  20 * NS, "outside the record"),
])
def test_average_power_bad_interval_fails(t0, t1, message):
    t = uneven_grid(10 * NS, 50 * PS)
    with pytest.raises(MeasureError, match=message):
        measure.average_power(t, np.full(t.size, -1e-3), 1.8, t0, t1)


# ==============================================================================
# worst and peak_abs
# ==============================================================================

TYPICAL = ("tt_025C_1v80", -3.0)
SLOW    = ("ss_125C_1v71", 2.0)


def test_worst_by_magnitude_in_both_orders():
    assert measure.worst(dict([TYPICAL, SLOW])) == TYPICAL
    assert measure.worst(dict([SLOW, TYPICAL])) == TYPICAL


def test_worst_by_own_key_in_both_orders():
    def highest(value):
        return value
    assert measure.worst(dict([TYPICAL, SLOW]), key=highest) == SLOW
    assert measure.worst(dict([SLOW, TYPICAL]), key=highest) == SLOW


def test_worst_of_empty_or_nan_fails():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst({})
    with pytest.raises(MeasureError, match="ff_n40C_1v89 is nan"):
        measure.worst({"tt_025C_1v80": 1.0, "ff_n40C_1v89": math.nan})


def test_peak_abs_in_both_orders():
    assert measure.peak_abs([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert measure.peak_abs([0.2, 0.3, -0.1]) == pytest.approx(0.3)
    assert measure.peak_abs([-0.1, 0.3, -0.4]) == pytest.approx(0.4)


def test_peak_abs_of_empty_or_nan_fails():
    with pytest.raises(MeasureError, match="needs at least 1"):
        measure.peak_abs([])
    with pytest.raises(MeasureError, match="nan"):
        measure.peak_abs([0.1, math.nan])
