# ==============================================================================
# test_divider_bench.py : known answers of the divider bench measurements
# ==============================================================================

import pathlib
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CELLS = ROOT / "cells"
VDD = 1.8
MID = VDD / 2
FREQUENCY = 4.0e9
STEP = 1e-12


# ==============================================================================
# Records
# ==============================================================================

def timeline(stop):
    return np.arange(0.0, stop, STEP)


def toggles(t, times, low=0.0, high=VDD):
    """A wave that starts low and changes level at each listed time, with 2 ps ramps."""
    levels = np.full_like(t, low)
    state = False
    for when in sorted(times):
        state = not state
        start, end = (low, high) if state else (high, low)
        ramp = np.clip((t - when) / (2 * STEP) + 0.5, 0.0, 1.0)
        levels = np.where(t >= when - STEP, start + (end - start) * ramp, levels)
    return levels


def fb_record(periods, reached=FREQUENCY, first=34):
    """fb rising every listed number of tank cycles, high for 2 ns each time."""
    release, _, stop = divider.schedule(FREQUENCY)
    t = timeline(stop + 40e-9)
    rises = release + (first + np.concatenate([[0], np.cumsum(periods)])) / reached
    times = []
    for rise in rises:
        times += [rise, rise + 2e-9]
    return {"time": t, "v(fb)": toggles(t, times)}


def tank_record(frequency, stop=30e-9, chirp=0.0):
    t = timeline(stop)
    phase = 2 * np.pi * frequency * (t + chirp * t ** 2 / stop)
    return {"time": t, "v(tp)": 1.0 + 0.5 * np.sin(phase), "v(tn)": 1.0 - 0.5 * np.sin(phase)}


# ==============================================================================
# Ratio
# ==============================================================================

def test_toggles_cross_mid_rail_at_each_time():
    t = timeline(2e-9)
    wave = toggles(t, [0.5e-9, 1.2e-9])
    rises = divider.edges(t, wave, MID, "rise")
    falls = divider.edges(t, wave, MID, "fall")
    assert rises == pytest.approx([0.5e-9], abs=0.2e-12)
    assert falls == pytest.approx([1.2e-9], abs=0.2e-12)


def test_ratio_reads_31_then_32():
    cycles, expected, highs = divider.ratio(fb_record([31, 32]), FREQUENCY, FREQUENCY, MID)
    assert cycles == pytest.approx([31, 32], abs=0.01)
    assert expected.tolist() == [31, 32]
    assert highs == pytest.approx([2e-9] * 3, abs=1e-12)
    assert divider.exact_division(cycles, expected)


def test_ratio_counts_in_tank_cycles():
    reached = 1.07 * FREQUENCY
    cycles, expected, _ = divider.ratio(fb_record([31, 32], reached), FREQUENCY, reached, MID)
    assert cycles == pytest.approx([31, 32], abs=0.01)
    assert divider.exact_division(cycles, expected)
    # the listed frequency in place of the reached one is 7% short
    wrong, _, _ = divider.ratio(fb_record([31, 32], reached), FREQUENCY, FREQUENCY, MID)
    assert not divider.exact_division(wrong, expected)


@pytest.mark.parametrize("periods", [[32, 31], [31, 31], [32, 32], [15.5, 15.5, 16, 16],
                                     [62, 64], [31, 33]])
def test_swapped_halved_or_doubled_ratio_fails(periods):
    cycles, expected, _ = divider.ratio(fb_record(periods), FREQUENCY, FREQUENCY, MID)
    assert not divider.exact_division(cycles, expected)


def test_one_ratio_alone_is_not_exact():
    assert not divider.exact_division(np.array([31.0]), np.array([31]))
    assert not divider.exact_division(np.array([]), np.array([]))


def test_ratio_within_tolerance_only():
    expected = np.array([31, 32])
    assert divider.exact_division(np.array([31.2, 31.8]), expected)
    assert not divider.exact_division(np.array([31.3, 32.0]), expected)


def test_mismatched_lengths_fail():
    with pytest.raises(BenchError):
        divider.exact_division(np.array([31.0, 32.0]), np.array([31]))


@pytest.mark.parametrize("results, highest", [
    ({4.0: True, 4.84: True, 5.3: False}, 4.84),
    ({5.3: True, 4.0: True, 4.84: False}, 4.0),
    ({4.0: False, 4.84: True, 5.3: True}, 0.0),
    ({4.0: True, 4.84: True, 5.3: True}, 5.3),
])
def test_highest_exact_needs_every_lower_point(results, highest):
    assert divider.highest_exact(results) == highest


def test_no_point_fails():
    with pytest.raises(BenchError):
        divider.highest_exact({})


# ==============================================================================
# Tank frequency
# ==============================================================================

def test_tank_frequency_known_answer():
    assert divider.tank_frequency(tank_record(4.3e9), 5e-9) == pytest.approx(4.3e9, rel=1e-4)


def test_stopped_tank_fails():
    wave = tank_record(4.3e9)
    wave["v(tp)"] = np.where(wave["time"] > 12e-9, 1.0, wave["v(tp)"])
    wave["v(tn)"] = np.where(wave["time"] > 12e-9, 1.0, wave["v(tn)"])
    with pytest.raises(BenchError, match="tank cycles"):
        divider.tank_frequency(wave, 5e-9)


def test_moving_tank_fails():
    with pytest.raises(BenchError, match="not steady"):
        divider.tank_frequency(tank_record(4.3e9, chirp=0.2), 5e-9)


# ==============================================================================
# mc margins
# ==============================================================================

PERIOD = 1 / FREQUENCY


def mc_record(flop_margins, latch_margins):
    """mc edges set-up ahead of rising b1, and retimed edges ahead of the latch's close.

    The clock ckp - ckn falls at every odd half period; Q1 is high only around
    the closing edges listed, so those are the latch's closing edges.
    """
    release, _, _ = divider.schedule(FREQUENCY)
    settled = release + divider.SETTLED_CYCLES / FREQUENCY
    stop = settled + 40e-9
    t = timeline(stop)

    half = PERIOD / 2
    clock_falls = settled + 5e-9 + half + PERIOD * np.arange(140)
    clock_rises = clock_falls - half
    ck = toggles(t, sorted(np.concatenate([clock_rises, clock_falls])), -0.2, 0.2)

    b1_rises = settled + 5e-9 + 4e-9 * np.arange(1, 8)
    b1 = toggles(t, sorted(np.concatenate([b1_rises, b1_rises + 1e-9])))
    mc_edges = [b1_rises[index] - margin for index, margin in enumerate(flop_margins)]
    mc = toggles(t, mc_edges)

    closing = clock_falls[[20, 50, 80, 110]]
    q1 = np.full_like(t, -0.3)
    for edge in closing:
        q1 = np.where(np.abs(t - edge) < 0.4 * PERIOD, 0.3, q1)
    retimed = [closing[index] - margin for index, margin in enumerate(latch_margins)]
    held = toggles(t, retimed, -VDD, VDD)

    return {"time": t,
            "v(xpre.b1)": b1, "v(mc)": mc,
            "v(xpre.ckp)": 1.2 + ck / 2, "v(xpre.ckn)": 1.2 - ck / 2,
            "v(xpre.q1p)": 1.5 + q1 / 2, "v(xpre.q1n)": 1.5 - q1 / 2,
            "v(xpre.mcl)": VDD / 2 + held / 2, "v(xpre.mclb)": VDD / 2 - held / 2}


@pytest.mark.parametrize("flop, latch", [((120e-12, 60e-12), (90e-12, 200e-12)),
                                         ((60e-12, 120e-12), (200e-12, 90e-12))])
def test_mc_margins_pick_the_smallest_in_either_order(flop, latch):
    measured_flop, measured_latch = divider.mc_margins(mc_record(flop, latch), FREQUENCY, MID)
    assert measured_flop == pytest.approx(60e-12, abs=0.5e-12)
    assert measured_latch == pytest.approx(90e-12, abs=0.5e-12)


@pytest.mark.parametrize("flop, latch, worst", [((80e-12, 150e-12), (70e-12, 300e-12), 70e-12),
                                                ((70e-12, 150e-12), (80e-12, 300e-12), 70e-12)])
def test_flop_or_latch_sets_the_margin(flop, latch, worst):
    assert min(divider.mc_margins(mc_record(flop, latch), FREQUENCY, MID)) == pytest.approx(
        worst, abs=0.5e-12)


def test_latch_times_only_closing_edges_with_q1_high():
    # the clock also falls 50 ps after the retimed edge, but with Q1 low
    wave = mc_record((100e-12,), (PERIOD + 50e-12,))
    _, latch = divider.mc_margins(wave, FREQUENCY, MID)
    assert latch == pytest.approx(PERIOD + 50e-12, abs=0.5e-12)


def test_late_mc_edge_times_the_next_clock():
    # an mc edge 10 ps after its b1 edge is taken a whole b1 period later
    flop, _ = divider.mc_margins(mc_record((-10e-12,), (100e-12,)), FREQUENCY, MID)
    assert flop == pytest.approx(4e-9 - 10e-12, abs=0.5e-12)


def test_no_mc_edge_fails():
    with pytest.raises(BenchError, match="no mc transition"):
        divider.mc_margins(mc_record((), ()), FREQUENCY, MID)


def test_q1_never_high_fails():
    wave = mc_record((100e-12,), (100e-12,))
    wave["v(xpre.q1p)"] = wave["v(xpre.q1n)"]
    with pytest.raises(BenchError, match="Q1 never high"):
        divider.mc_margins(wave, FREQUENCY, MID)


# ==============================================================================
# Missing and garbled records
# ==============================================================================

@pytest.mark.parametrize("name", ["time", "v(fb)"])
def test_ratio_without_a_vector_fails(name):
    wave = fb_record([31, 32])
    del wave[name]
    with pytest.raises(BenchError):
        divider.ratio(wave, FREQUENCY, FREQUENCY, MID)


@pytest.mark.parametrize("name", ["v(mc)", "v(xpre.b1)", "v(xpre.mcl)", "v(xpre.q1n)",
                                  "v(xpre.ckp)"])
def test_margins_without_a_vector_fail(name):
    wave = mc_record((100e-12,), (100e-12,))
    del wave[name]
    with pytest.raises(BenchError):
        divider.mc_margins(wave, FREQUENCY, MID)


def test_garbled_vectors_fail():
    wave = fb_record([31, 32])
    wave["v(fb)"] = wave["v(fb)"].copy()
    wave["v(fb)"][1000] = np.nan
    with pytest.raises(BenchError):
        divider.ratio(wave, FREQUENCY, FREQUENCY, MID)
    wave = tank_record(4.3e9)
    wave["v(tp)"] = wave["v(tp)"][:-5]
    with pytest.raises(BenchError):
        divider.tank_frequency(wave, 5e-9)
    wave = mc_record((100e-12,), (100e-12,))
    wave["time"] = wave["time"][::-1]
    with pytest.raises(BenchError):
        divider.mc_margins(wave, FREQUENCY, MID)


# ==============================================================================
# Deck
# ==============================================================================

def test_deck_feeds_every_block_from_the_bias_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "bias.spice").read_text())
    lines = divider.deck(SimpleNamespace(vdd=1.71, netlist=str(netlist)))
    bias = [line.split() for line in lines if line.startswith("Xbias")]
    assert len(bias) == 1
    assert bias[0][1:8] == ["ib_cp_idle", "ib_preset_idle", "ib_vco", "ib_buf1", "ib_buf2",
                            "ib_pre", "ib_c2c"]
    assert not [line for line in lines if re.match(r"I\w*\s+\S+\s+ib_|I\w*\s+ib_", line)]
    core = [line.split() for line in lines if line.startswith("Xcore")]
    assert core[0][4] == "vtrack" and core[0][9] == "ib_vco"
    assert [line.split() for line in lines if line.startswith("Vtrack")] == [
        ["Vtrack", "vtrack", "0", "{vdd/2}"]]


def test_deck_scales_the_chip_coil_after_the_first_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "bias.spice").read_text())
    lines = divider.deck(SimpleNamespace(vdd=1.8, netlist=str(netlist)))
    assert "Xcoil tp tn 0 coil" in lines
    first_tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert not [line for line in lines[:first_tran] if line.startswith("alter l.")]
    later = len(divider.FREQUENCIES_GHZ) - 1
    assert len([line for line in lines if line.startswith("alter l.xcoil.lcoil")]) == later
    for index, frequency_ghz in enumerate(divider.FREQUENCIES_GHZ[1:], start=1):
        target = frequency_ghz * 1e9 * divider.TARGET_ABOVE
        assert any(f"(tank_hz / {target:.9g})^2" in line for line in lines)


def test_deck_without_a_bias_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "vco_buf.spice").read_text())
    with pytest.raises(BenchError, match="no bias cell"):
        divider.deck(SimpleNamespace(vdd=1.8, netlist=str(netlist)))


def test_bench_takes_no_ideal_bias():
    text = (ROOT / "benches" / "divider.py").read_text()
    assert "bias_current" not in text
