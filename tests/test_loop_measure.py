# ==============================================================================
# test_loop_measure.py : known answers for the loop bench measurements
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402
from denim.measure import MeasureError  # noqa: E402

FAILURES = (loop.LoopError, MeasureError)

PS = 1e-12
NS = 1e-9
MV = 1e-3

VDD = 1.8


# ==============================================================================
# pump_step
# ==============================================================================

PULSE_START = 10 * NS
PULSE_END   = 10.3 * NS
RIPPLE_HZ   = 8e9
RIPPLE_V    = 16.5 * MV      # 33 mV peak to peak at twice the oscillator frequency


def vctrl_wave(step, trend=-4 * MV / NS, ripple=RIPPLE_V, spacing=2 * PS, seed=None):
    # Linear relaxation, a step across the pump pulse and the tank ripple
    if seed is None:
        t = np.arange(0.0, 14 * NS + spacing / 2, spacing)
    else:
        rng = np.random.default_rng(seed)
        t = np.concatenate(([0.0], np.cumsum(spacing * rng.uniform(0.5, 1.5, 8000))))
        t = t[t <= 14 * NS]
    across = np.clip((t - PULSE_START) / (PULSE_END - PULSE_START), 0.0, 1.0)
    v = 0.9 + trend * (t - PULSE_START) + step * across
    v += ripple * np.sin(2 * np.pi * RIPPLE_HZ * t)
    return t, v


# Each mean window gains or loses a sample at its ends, so the ripple leaves
# up to about 2 ps / 1 ns of its amplitude in the step.
TOLERANCE   = 40e-6


@pytest.mark.parametrize("step", [2 * MV, -2 * MV, 0.5 * MV])
def test_pump_step_known_answer(step):
    t, v = vctrl_wave(step)
    assert loop.pump_step(t, v, PULSE_START, PULSE_END) == pytest.approx(step, abs=TOLERANCE)


def test_pump_step_without_ripple():
    t, v = vctrl_wave(0.5 * MV, trend=0.0, ripple=0.0)
    assert loop.pump_step(t, v, PULSE_START, PULSE_END) == pytest.approx(0.5 * MV, abs=1e-9)


@pytest.mark.parametrize("trend", [-8 * MV / NS, 8 * MV / NS])
def test_pump_step_takes_off_the_relaxation(trend):
    # Either trend alone would shift a plain before-and-after difference by 28 mV.
    t, v = vctrl_wave(1 * MV, trend=trend)
    assert loop.pump_step(t, v, PULSE_START, PULSE_END) == pytest.approx(1 * MV, abs=TOLERANCE)


def test_pump_step_on_uneven_steps():
    t, v = vctrl_wave(-1 * MV, seed=11)
    assert loop.pump_step(t, v, PULSE_START, PULSE_END) == pytest.approx(-1 * MV, abs=0.1 * MV)


@pytest.mark.parametrize("change", [
    "empty", "nan", "lengths", "time order", "pulse order", "outside the record",
])
def test_pump_step_rejects_garbled_input(change):
    t, v = vctrl_wave(2 * MV)
    start, end = PULSE_START, PULSE_END
    if change == "empty":
        t, v = np.array([]), np.array([])
    elif change == "nan":
        v[int(PULSE_START / (2 * PS)) + 700] = np.nan
    elif change == "lengths":
        v = v[:-4]
    elif change == "time order":
        t[5000:5050] = t[5000:5050][::-1].copy()
    elif change == "pulse order":
        start, end = end, start
    elif change == "outside the record":
        start, end = 20 * NS, 20.3 * NS
    with pytest.raises(FAILURES):
        loop.pump_step(t, v, start, end)


# ==============================================================================
# clk_out_errors
# ==============================================================================

TANK_PERIOD = 250 * PS
CLK_DELAY   = 60 * PS
CLK_EDGE    = 50 * PS
START       = loop.T_COUNT + loop.EDGE
STOP        = 40 * NS


def tank_edges(stop=STOP):
    return np.arange(0.0, stop, TANK_PERIOD)


def clk_out(t, rises, highs):
    # Trapezoids from 0 to VDD, each high time taken at VDD/2
    v = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        begin = rise - CLK_EDGE / 2
        corners = [begin, begin + CLK_EDGE, begin + high, begin + high + CLK_EDGE]
        v += np.interp(t, corners, [0.0, VDD, VDD, 0.0])
    return v


def divided(cycles, last=STOP - 1 * NS):
    # clk_out rises after every cycles[k]-th oscillator edge, high for two cycles
    index = np.concatenate(([0], np.cumsum(cycles)))
    rises = tank_edges()[index[index < tank_edges().size]] + CLK_DELAY
    rises = rises[rises <= last]
    return rises, np.full(rises.size, 2 * TANK_PERIOD)


def errors(rises, highs, tank=None, start=START, stop=STOP):
    t = np.arange(0.0, stop, 2 * PS)
    tank = tank_edges(stop) if tank is None else tank
    return loop.clk_out_errors(t, clk_out(t, rises, highs), tank, VDD, start, stop)


def test_clk_out_errors_clean_divide():
    assert errors(*divided([4] * 40)) == 0


def test_clk_out_errors_long_period():
    rises, highs = divided([4] * 10 + [5] + [4] * 30)
    assert errors(rises, highs) == 1


def test_clk_out_errors_short_period():
    # Three cycles leave a 250 ps low time, a wrong count and a short pulse
    rises, highs = divided([4] * 10 + [3] + [4] * 30)
    assert errors(rises, highs) == 2


def test_clk_out_errors_short_high_time():
    rises, highs = divided([4] * 40)
    highs[12] = 300 * PS
    assert errors(rises, highs) == 1


def test_clk_out_errors_short_high_and_low_time():
    # 400 ps high, then the next rise 250 ps early: both halves short and the
    # two periods around that rise three and five cycles long
    rises, highs = divided([4] * 40)
    highs[12] = 400 * PS
    rises[13] -= 250 * PS
    highs[13] += 250 * PS
    assert errors(rises, highs) == 2 + 2


def test_clk_out_errors_stopped_clock():
    # Last rise at 30.06 ns: 39 oscillator edges to 40 ns leave 8 divided periods
    rises, highs = divided([4] * 40, last=30.1 * NS)
    assert rises[-1] == pytest.approx(30 * NS + CLK_DELAY)
    assert errors(rises, highs) == 8


def test_clk_out_errors_clock_never_toggles():
    # No clk_out edge after the start: every divided period from 4.1 ns is missing
    t = np.arange(0.0, STOP, 2 * PS)
    flat = np.zeros_like(t)
    expected = np.count_nonzero((tank_edges() > START) & (tank_edges() < STOP)) // 4 - 1
    assert expected == 34
    assert loop.clk_out_errors(t, flat, tank_edges(), VDD, START, STOP) == expected


def glitched(at):
    # A 100 ps pulse in the low time after a rise, 700 ps into its period
    rises, highs = divided([4] * 40)
    index = int(np.searchsorted(rises, at))
    return np.insert(rises, index, at), np.insert(highs, index, 100 * PS)


def test_clk_out_errors_only_after_the_start():
    # The glitch makes two wrong periods and three short pulses, counted only
    # after the start.
    assert errors(*glitched(2.76 * NS)) == 0
    assert errors(*glitched(20.76 * NS)) == 2 + 3


@pytest.mark.parametrize("change", [
    "empty", "nan", "lengths", "no oscillator edges", "oscillator nan",
    "oscillator order", "window order",
])
def test_clk_out_errors_rejects_garbled_input(change):
    t = np.arange(0.0, STOP, 2 * PS)
    rises, highs = divided([4] * 40)
    v = clk_out(t, rises, highs)
    tank = tank_edges()
    start, stop = START, STOP
    if change == "empty":
        t, v = np.array([]), np.array([])
    elif change == "nan":
        v[3000] = np.nan
    elif change == "lengths":
        v = v[:-1]
    elif change == "no oscillator edges":
        tank = np.array([])
    elif change == "oscillator nan":
        tank[40] = np.nan
    elif change == "oscillator order":
        tank[40], tank[41] = tank[41], tank[40]
    elif change == "window order":
        start, stop = stop, start
    with pytest.raises(FAILURES):
        loop.clk_out_errors(t, v, tank, VDD, start, stop)


# ==============================================================================
# Cycle counts
# ==============================================================================

def test_cycle_counts_known_answer():
    tank = np.arange(200) * 250 * PS + 3 * PS
    fb = tank[[5, 37, 69, 100]] + 40 * PS
    assert loop.cycle_counts(fb, tank) == [32, 32, 31]


@pytest.mark.parametrize("offset", [0.0, 0.3 * PS, -0.3 * PS])
def test_cycle_counts_with_fb_on_a_tank_edge(offset):
    # Counting edges between fb edges gives 31 or 33 here
    tank = np.arange(200) * 250 * PS
    fb = tank[[10, 42, 74]] + offset + np.array([0.2, -0.2, 0.1]) * PS
    assert loop.cycle_counts(fb, tank) == [32, 32]


def test_cycle_counts_needs_tank_edges():
    with pytest.raises(loop.LoopError):
        loop.cycle_counts([0.0, 8 * NS], [1 * NS, 2 * NS])
