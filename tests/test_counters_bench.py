# ==============================================================================
# test_counters_bench.py : known answers for the counters bench checks
# ==============================================================================

import io
import pathlib
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import counters  # noqa: E402
import vcolib  # noqa: E402
from denim.measure import MeasureError  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

FAILURES = (BenchError, MeasureError)

PS = 1e-12
NS = 1e-9

VDD      = 1.8
MID      = VDD / 2
PERIOD   = 1.0 / counters.CLOCK_HZ
STEP     = PERIOD / 32
RAMP     = 20 * PS
FB_DELAY = 150 * PS      # fb rise after the clock edge that launches it
RELEASE  = 2 * NS


# ==============================================================================
# Records
# ==============================================================================

def grid(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def pulses(t, spans):
    # Each span is (start, end) of the high time at mid level, ramps centred
    # on both, so the measured high time is exactly end - start.
    total = np.zeros_like(t)
    for start, end in spans:
        corners = [start - RAMP / 2, start + RAMP / 2, end - RAMP / 2, end + RAMP / 2]
        total += np.interp(t, corners, [0.0, VDD, VDD, 0.0])
    return total


def clock(t):
    count = int(t[-1] / PERIOD) + 1
    return pulses(t, [(k * PERIOD, (k + 0.5) * PERIOD) for k in range(count)])


def residue(t, changes):
    """Four residue bits of a code that takes each (time, code) from its time on."""
    codes = np.zeros(t.size, dtype=int)
    for time, code in changes:
        codes[t >= time] = code
    return {f"v(residue{bit})": VDD * ((codes >> bit) & 1).astype(float) for bit in range(4)}


def launch(cycle):
    """Mid-level time of the fb rise launched by a clock edge."""
    return RELEASE + cycle * PERIOD + FB_DELAY


def window(program, swallow, counted, hold):
    freeze = RELEASE + counted * PERIOD
    return {"program": program, "swallow": swallow, "counted": counted,
            "start": RELEASE - counters.RESET_CYCLES * PERIOD, "release": RELEASE,
            "freeze": freeze, "end": freeze + hold}


def record(stop, fb, mc=(), changes=((0.0, 0),)):
    t = grid(stop)
    wave = {"time": t, "v(clk)": clock(t), "v(fb)": pulses(t, fb),
            "v(mc)": pulses(t, mc), "i(vcnt)": np.full(t.size, -1e-3)}
    wave.update(residue(t, changes))
    return wave


def periods(program, high_cycles, count):
    """fb spans of count pulses, one every program cycles, high_cycles wide."""
    return [(launch(k * program), launch(k * program + high_cycles)) for k in range(1, count + 1)]


def mc_spans(program, swallow, count, latency=3):
    # mc rises a few cycles after each fb edge and stays up for swallow cycles
    return [(launch(k * program + latency), launch(k * program + latency + swallow))
            for k in range(1, count + 1) if swallow]


def garbled(wave, name, how):
    copy = dict(wave)
    if how == "missing":
        del copy[name]
    elif how == "nan":
        copy[name] = np.array(wave[name], dtype=float)
        copy[name][len(copy[name]) // 2] = np.nan
    elif how == "short":
        copy[name] = np.array(wave[name])[:-3]
    elif how == "backwards":
        copy[name] = np.array(wave[name])[::-1]
    else:
        raise ValueError(how)
    return copy


# ==============================================================================
# residue_at
# ==============================================================================

@pytest.mark.parametrize("code", [0, 1, 2, 6, 8, 11, 15])
def test_residue_code_and_bit_order(code):
    wave = record(10 * NS, [], changes=[(0.0, code)])
    assert counters.residue_at(wave, 5 * NS, MID) == code


def test_residue_read_at_its_time():
    wave = record(10 * NS, [], changes=[(0.0, 3), (5 * NS, 12)])
    assert counters.residue_at(wave, 5 * NS - 2 * STEP, MID) == 3
    assert counters.residue_at(wave, 5 * NS + 2 * STEP, MID) == 12
    assert counters.residue_at(wave, wave["time"][-1], MID) == 12


def test_residue_level_against_mid():
    wave = record(10 * NS, [], changes=[(0.0, 5)])
    wave["v(residue1)"] = np.full(wave["time"].size, MID * 1.05)
    wave["v(residue2)"] = np.full(wave["time"].size, MID * 0.95)
    assert counters.residue_at(wave, 5 * NS, MID) == 0b0011


@pytest.mark.parametrize("time", [-1 * NS, 10.5 * NS])
def test_residue_outside_the_record_refused(time):
    wave = record(10 * NS, [], changes=[(0.0, 5)])
    with pytest.raises(BenchError):
        counters.residue_at(wave, time, MID)


@pytest.mark.parametrize("name, how", [
    ("v(residue2)", "missing"), ("v(residue0)", "nan"), ("v(residue3)", "short"),
    ("time", "missing"), ("time", "backwards"), ("time", "nan")])
def test_residue_garbled_record_refused(name, how):
    wave = record(10 * NS, [], changes=[(0.0, 5)])
    with pytest.raises(FAILURES):
        counters.residue_at(garbled(wave, name, how), 5 * NS, MID)


# ==============================================================================
# check_window
# ==============================================================================

def reload_case(hold=counters.LONG_HOLD_S, fb_spans=None, changes=None):
    """P = 15 frozen on its second reload edge, fb high from that edge on."""
    case = window(15, 2, 30, hold)
    stop = case["end"] + 2 * NS
    if fb_spans is None:
        fb_spans = [(launch(15), launch(23)), (launch(30), stop + NS)]
    if changes is None:
        changes = [(0.0, 4), (case["freeze"], 15)]
    return case, record(stop, fb_spans, changes=changes)


def mid_count_case(code=8, fb_count=2):
    """P = 15 frozen 7 counts past its second reload, residue 15 - 7 = 8."""
    case = window(15, 1, 37, counters.SHORT_HOLD_S)
    stop = case["end"] + 2 * NS
    wave = record(stop, periods(15, 8, fb_count), changes=[(0.0, 4), (case["freeze"], code)])
    return case, wave


def test_window_known_answers_pass():
    for case, wave in (reload_case(), mid_count_case()):
        log = io.StringIO()
        assert counters.check_window(wave, case, MID, log) == 0
        assert "fb edges: 2 expected 2" in log.getvalue()


def test_window_reload_logs_completion():
    case, wave = reload_case()
    log = io.StringIO()
    counters.check_window(wave, case, MID, log)
    assert "expected 15" in log.getvalue() and "complete True" in log.getvalue()


@pytest.mark.parametrize("code", [7, 9, 1])
def test_window_residue_off_counts_both_reads(code):
    case, wave = mid_count_case(code=code)
    assert counters.check_window(wave, case, MID, io.StringIO()) == 2


def test_window_residue_lost_in_the_hold():
    case, wave = reload_case()
    wave.update(residue(wave["time"], [(0.0, 4), (case["freeze"], 15),
                                       (case["freeze"] + 8 * NS, 7)]))
    assert counters.check_window(wave, case, MID, io.StringIO()) == 1


@pytest.mark.parametrize("fb_count, errors", [(1, 1), (2, 0)])
def test_window_fb_count(fb_count, errors):
    case, wave = mid_count_case(fb_count=fb_count)
    assert counters.check_window(wave, case, MID, io.StringIO()) == errors


def test_window_extra_fb_edge():
    case, wave = mid_count_case()
    wave["v(fb)"] = wave["v(fb)"] + pulses(wave["time"], [(launch(24), launch(27))])
    log = io.StringIO()
    assert counters.check_window(wave, case, MID, log) == 1
    assert "fb edges: 3 expected 2" in log.getvalue()


def test_window_fb_edges_outside_are_left_out():
    case, wave = mid_count_case()
    early = [(RELEASE - 4 * PERIOD, RELEASE - 2 * PERIOD)]
    late = [(case["freeze"] + counters.READ_AFTER_S + PERIOD, case["end"])]
    t = wave["time"]
    wave["v(fb)"] = wave["v(fb)"] + pulses(t, early + late)
    assert counters.check_window(wave, case, MID, io.StringIO()) == 0


def test_window_fb_dropped_after_the_reload():
    fall = RELEASE + 30 * PERIOD + 4 * NS
    case, wave = reload_case(fb_spans=[(launch(15), launch(23)), (launch(30), fall)])
    log = io.StringIO()
    assert counters.check_window(wave, case, MID, log) == 1
    assert "complete False" in log.getvalue()


@pytest.mark.parametrize("level, errors", [(0.95, 0), (0.8, 1), (0.4, 1)])
def test_window_fb_level_after_the_reload(level, errors):
    # fb droops to a share of VDD once the clock is stopped
    case, wave = reload_case()
    t = wave["time"]
    droop = np.interp(t, [case["freeze"] + NS, case["freeze"] + 1.5 * NS], [1.0, level])
    wave["v(fb)"] = np.where(t > case["freeze"], wave["v(fb)"] * droop, wave["v(fb)"])
    assert counters.check_window(wave, case, MID, io.StringIO()) == errors


def test_window_fb_never_rises_on_the_reload():
    case, wave = reload_case(fb_spans=[(launch(15), launch(23))])
    # one fb edge short and fb low at both reads
    assert counters.check_window(wave, case, MID, io.StringIO()) == 2


@pytest.mark.parametrize("name, how", [("v(fb)", "missing"), ("v(fb)", "nan"),
                                       ("v(residue1)", "missing"), ("time", "short")])
def test_window_garbled_record_refused(name, how):
    case, wave = reload_case()
    with pytest.raises(FAILURES):
        counters.check_window(garbled(wave, name, how), case, MID, io.StringIO())


def test_window_record_ending_early_refused():
    case, wave = reload_case()
    keep = wave["time"] < case["end"] - 2 * NS
    short = {name: np.asarray(values)[keep] for name, values in wave.items()}
    with pytest.raises(BenchError):
        counters.check_window(short, case, MID, io.StringIO())


# ==============================================================================
# check_ratio
# ==============================================================================

def ratio_case(program=15, swallow=2, fb_count=3, fb_every=None, mc_high=None):
    every = program if fb_every is None else fb_every
    high = swallow if mc_high is None else mc_high
    case = window(program, swallow, every * fb_count + 2, counters.SHORT_HOLD_S)
    stop = case["end"] + 2 * NS
    wave = record(stop, periods(every, program // 2 + 1, fb_count),
                  mc_spans(every, high, fb_count))
    return case, wave


@pytest.mark.parametrize("program, swallow", [(15, 2), (15, 1), (12, 5), (8, 0)])
def test_ratio_known_answers_pass(program, swallow):
    case, wave = ratio_case(program, swallow)
    log = io.StringIO()
    assert counters.check_ratio(wave, case, MID, log) == (0, 2)
    assert f"fb period {float(program)} cycles expected {program}" in log.getvalue()
    assert f"mc high {swallow} expected {swallow}" in log.getvalue()


@pytest.mark.parametrize("mc_high", [1, 3, 4, 13])
def test_ratio_mc_high_off(mc_high):
    case, wave = ratio_case(mc_high=mc_high)
    assert counters.check_ratio(wave, case, MID, io.StringIO()) == (2, 2)


def test_ratio_mc_inverted():
    # a swapped level reads 13 low cycles as the high time
    case, wave = ratio_case()
    wave["v(mc)"] = VDD - wave["v(mc)"]
    assert counters.check_ratio(wave, case, MID, io.StringIO()) == (2, 2)


def test_ratio_one_period_short_of_mc():
    case, wave = ratio_case()
    spans = mc_spans(15, 2, 3)
    start, _ = spans[1]
    spans[1] = (start, start + PERIOD)
    wave["v(mc)"] = pulses(wave["time"], spans)
    log = io.StringIO()
    assert counters.check_ratio(wave, case, MID, log) == (1, 2)
    assert "mc high 1 expected 2" in log.getvalue()


@pytest.mark.parametrize("fb_every", [14, 16, 30])
def test_ratio_fb_period_off(fb_every):
    case, wave = ratio_case(fb_every=fb_every, mc_high=2)
    errors, count = counters.check_ratio(wave, case, MID, io.StringIO())
    assert count >= 1 and errors == count


def test_ratio_whatever_the_mc_latency():
    case, _ = ratio_case()
    stop = case["end"] + 2 * NS
    # mc straddles every fb edge, so each period holds the end of one pulse
    # and the start of the next
    spans = [(launch(k * 15 - 1), launch(k * 15 + 1)) for k in range(1, 5)]
    wave = record(stop, periods(15, 8, 3), spans)
    assert counters.check_ratio(wave, case, MID, io.StringIO()) == (0, 2)


def test_ratio_fb_edges_outside_are_left_out():
    case, wave = ratio_case()
    t = wave["time"]
    wave["v(fb)"] = wave["v(fb)"] + pulses(t, [(RELEASE - 6 * PERIOD, RELEASE - 2 * PERIOD)])
    assert counters.check_ratio(wave, case, MID, io.StringIO()) == (0, 2)


def test_ratio_single_edge_has_no_period():
    case, wave = ratio_case(fb_count=1)
    assert counters.check_ratio(wave, case, MID, io.StringIO()) == (0, 0)


def test_ratio_fb_before_any_clock_refused():
    case, wave = ratio_case()
    wave["v(clk)"] = np.where(wave["time"] < 10 * NS, 0.0, wave["v(clk)"])
    with pytest.raises(BenchError):
        counters.check_ratio(wave, case, MID, io.StringIO())


@pytest.mark.parametrize("name, how", [("v(mc)", "missing"), ("v(clk)", "nan"),
                                       ("v(fb)", "short"), ("time", "backwards")])
def test_ratio_garbled_record_refused(name, how):
    case, wave = ratio_case()
    with pytest.raises(FAILURES):
        counters.check_ratio(garbled(wave, name, how), case, MID, io.StringIO())


# ==============================================================================
# fb_high
# ==============================================================================

def high_case(widths, program=15):
    case = window(program, 2, program * (len(widths) + 1), counters.SHORT_HOLD_S)
    spans = [(launch(program * (k + 1)), launch(program * (k + 1)) + width)
             for k, width in enumerate(widths)]
    return case, spans


def test_fb_high_known_answer():
    case, spans = high_case([8 * PERIOD] * 3)
    wave = record(case["end"] + 2 * NS, spans)
    highs = counters.fb_high(wave, [case], MID)
    # 8 of 15 cycles high: 3.306 ns, the low time would read 2.893 ns
    assert highs == pytest.approx([8 * PERIOD] * 3, abs=1 * PS)


@pytest.mark.parametrize("widths", [[3.0 * NS, 3.5 * NS], [3.5 * NS, 3.0 * NS]])
def test_fb_high_each_pulse_its_own(widths):
    case, spans = high_case(widths)
    wave = record(case["end"] + 2 * NS, spans)
    assert counters.fb_high(wave, [case], MID) == pytest.approx(widths, abs=1 * PS)


def test_fb_high_only_program_15():
    case, spans = high_case([8 * PERIOD] * 2)
    other = window(8, 0, 24, counters.SHORT_HOLD_S)
    shift = case["end"] + 4 * NS
    for key in ("start", "release", "freeze", "end"):
        other[key] += shift
    other_spans = [(shift + launch(8 * k), shift + launch(8 * k + 4)) for k in (1, 2)]
    wave = record(other["end"] + 2 * NS, spans + other_spans)
    assert counters.fb_high(wave, [case, other], MID) == pytest.approx([8 * PERIOD] * 2, abs=1 * PS)


def test_fb_high_pulse_over_the_freeze_left_out():
    case, spans = high_case([8 * PERIOD] * 2)
    spans.append((case["freeze"] - 2 * PERIOD, case["end"] + NS))
    wave = record(case["end"] + 2 * NS, spans)
    assert counters.fb_high(wave, [case], MID) == pytest.approx([8 * PERIOD] * 2, abs=1 * PS)


def test_fb_high_without_a_whole_pulse_refused():
    case, _ = high_case([8 * PERIOD])
    wave = record(case["end"] + 2 * NS, [(case["freeze"] - 2 * PERIOD, case["end"] + NS)])
    with pytest.raises(BenchError):
        counters.fb_high(wave, [case], MID)


@pytest.mark.parametrize("name, how", [("v(fb)", "missing"), ("v(fb)", "nan"),
                                       ("time", "missing"), ("time", "short")])
def test_fb_high_garbled_record_refused(name, how):
    case, spans = high_case([8 * PERIOD] * 2)
    wave = record(case["end"] + 2 * NS, spans)
    with pytest.raises(FAILURES):
        counters.fb_high(garbled(wave, name, how), [case], MID)


# ==============================================================================
# Deck
# ==============================================================================

def deck_lines():
    return counters.deck(SimpleNamespace(vdd=1.71), counters.schedule())


def test_bias_outputs_follow_the_cell_ports():
    text = (ROOT / "cells" / "bias.spice").read_text()
    ports = re.search(r"^\.subckt\s+bias\s+(.*)$", text, re.MULTILINE).group(1).split()
    assert tuple(ports[:-2]) == vcolib.BIAS_OUTPUTS


def test_prescaler_load_fed_from_the_bias_cell():
    lines = [line.split() for line in deck_lines() if line.strip()]
    bias = [fields for fields in lines if fields[0] == "Xbias"]
    assert len(bias) == 1
    assert bias[0][1:-3] == [name if name == "ib_pre" else f"{name}_idle"
                             for name in vcolib.BIAS_OUTPUTS]
    prescaler = [fields for fields in lines if fields[0] == "Xpre"]
    assert prescaler[0][5] == "ib_pre"
    diodes = [fields for fields in lines if fields[0].endswith("_diode")]
    assert len(diodes) == len(vcolib.BIAS_OUTPUTS) - 1
    assert all(fields[1] == fields[2] and fields[1].endswith("_idle") for fields in diodes)


def test_no_ideal_current_in_the_deck():
    sources = [line for line in deck_lines() if re.match(r"^\s*I", line)]
    assert sources == []
