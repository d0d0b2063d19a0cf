# ==============================================================================
# test_div4_bench.py : known answers of the divide-by-4 bench measurements
# ==============================================================================

import pathlib
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import div4  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CELLS = ROOT / "cells"
VDD = 1.8
STEP = 1e-12


# ==============================================================================
# Records
# ==============================================================================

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


def clock_record(frequency, cycles_per_period, high_share=0.5):
    """clk_out rising every cycles_per_period input cycles over a speed run."""
    stop = div4.speed_stop(frequency)
    t = np.arange(0.0, stop, STEP)
    period = cycles_per_period / frequency
    rises = np.arange(0.3 / frequency, stop, period)
    times = sorted(np.concatenate([rises, rises + high_share * period]))
    return {"time": t, "v(clk_out)": toggles(t, [x for x in times if x < stop - 2 * STEP])}


def sweep_record(shortest_step, shortest_width, other_width=500e-12):
    """Pulses of other_width in every enable step, one of shortest_width in one step."""
    slot = div4.ENABLE_HIGH_S + div4.ENABLE_LOW_S + div4.SWEEP_STEP_S
    stop = div4.sweep_stop(div4.SWEEP_STEPS)
    t = np.arange(0.0, stop, STEP)
    times = []
    for index in range(div4.SWEEP_STEPS):
        start = div4.SWEEP_START_S + index * slot + 200e-12
        width = shortest_width if index == shortest_step else other_width
        times += [start, start + width, start + width + other_width,
                  start + 2 * width + other_width]
    return {"time": t, "v(clk_out)": toggles(t, times)}


# ==============================================================================
# Division
# ==============================================================================

def test_divide_by_four_is_exact():
    exact, cycles = div4.division(clock_record(4e9, 4), 4e9, VDD)
    assert exact
    assert cycles == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("ratio", [2, 3, 5, 8])
def test_other_ratios_fail(ratio):
    exact, cycles = div4.division(clock_record(4e9, ratio), 4e9, VDD)
    assert not exact
    assert np.median(cycles) == pytest.approx(ratio, abs=0.01)


def test_stopped_output_fails():
    wave = clock_record(4e9, 4)
    wave["v(clk_out)"] = np.where(wave["time"] > 10e-9, 0.0, wave["v(clk_out)"])
    exact, _ = div4.division(wave, 4e9, VDD)
    assert not exact


def test_duty_does_not_change_the_ratio():
    exact, _ = div4.division(clock_record(4e9, 4, high_share=0.3), 4e9, VDD)
    assert exact


@pytest.mark.parametrize("results, highest", [
    ({3.0: True, 4.0: True, 4.84: True, 5.4: False, 6.0: True}, 4.84),
    ({6.0: False, 4.84: True, 3.0: True, 4.0: True, 5.4: True}, 5.4),
    ({3.0: False, 4.0: True, 4.84: True}, 0.0),
])
def test_highest_exact_needs_every_lower_point(results, highest):
    assert div4.highest_exact(results) == highest


def test_no_speed_run_fails():
    with pytest.raises(BenchError):
        div4.highest_exact({})


# ==============================================================================
# Pulses
# ==============================================================================

@pytest.mark.parametrize("high, low", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_pulses_measure_high_and_low(high, low):
    t = np.arange(0.0, 4e-9, STEP)
    times = [0.5e-9, 0.5e-9 + high, 0.5e-9 + high + low, 0.5e-9 + 2 * high + low]
    widths = div4.pulses(t, toggles(t, times), VDD / 2)
    assert sorted(widths) == pytest.approx(sorted([high, low, high]), abs=0.2e-12)


@pytest.mark.parametrize("step", [0, 7, div4.SWEEP_STEPS - 1])
def test_sweep_finds_the_short_pulse_in_its_step(step):
    per_step = div4.sweep_pulses(sweep_record(step, 320e-12), VDD)
    assert per_step[step] == pytest.approx(320e-12, abs=0.2e-12)
    others = [width for index, width in enumerate(per_step) if index != step]
    assert others == pytest.approx([500e-12] * (div4.SWEEP_STEPS - 1), abs=0.2e-12)
    assert div4.shortest_pulse(per_step) == pytest.approx(320e-12, abs=0.2e-12)


@pytest.mark.parametrize("per_step, shortest", [([480e-12, 455e-12, 600e-12], 455e-12),
                                                ([455e-12, 480e-12, 600e-12], 455e-12),
                                                ([600e-12, 480e-12, 455e-12], 455e-12)])
def test_shortest_pulse_in_any_order(per_step, shortest):
    assert div4.shortest_pulse(per_step) == shortest


def test_a_step_without_a_pulse_gives_no_figure():
    with pytest.raises(BenchError, match=r"\[1\]"):
        div4.shortest_pulse([500e-12, None, 480e-12])
    with pytest.raises(BenchError):
        div4.shortest_pulse([])


def test_stuck_output_leaves_steps_empty():
    wave = sweep_record(0, 500e-12)
    wave["v(clk_out)"] = np.zeros_like(wave["time"])
    per_step = div4.sweep_pulses(wave, VDD)
    assert per_step == [None] * div4.SWEEP_STEPS


# ==============================================================================
# Missing and garbled records
# ==============================================================================

@pytest.mark.parametrize("name", ["time", "v(clk_out)"])
def test_missing_vector_fails(name):
    wave = clock_record(4e9, 4)
    del wave[name]
    with pytest.raises(BenchError):
        div4.division(wave, 4e9, VDD)
    wave = sweep_record(0, 400e-12)
    del wave[name]
    with pytest.raises(BenchError):
        div4.sweep_pulses(wave, VDD)


def test_garbled_vectors_fail():
    wave = clock_record(4e9, 4)
    wave["v(clk_out)"] = wave["v(clk_out)"].copy()
    wave["v(clk_out)"][500] = np.inf
    with pytest.raises(BenchError):
        div4.division(wave, 4e9, VDD)
    wave = clock_record(4e9, 4)
    wave["v(clk_out)"] = wave["v(clk_out)"][:-3]
    with pytest.raises(BenchError):
        div4.division(wave, 4e9, VDD)
    wave = sweep_record(0, 400e-12)
    wave["time"] = wave["time"][::-1].copy()
    with pytest.raises(BenchError):
        div4.sweep_pulses(wave, VDD)
    with pytest.raises(BenchError):
        div4.power_mw({"time": np.arange(3.0), "i(vc2c)": np.ones(3)}, 4e9, VDD)


# ==============================================================================
# Deck
# ==============================================================================

def test_deck_feeds_buffer_and_converter_from_the_bias_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "bias.spice").read_text())
    lines = div4.deck(SimpleNamespace(vdd=1.71, netlist=str(netlist)))
    bias = [line.split() for line in lines if line.startswith("Xbias")]
    assert len(bias) == 1
    assert bias[0][5] == "ib_buf" and bias[0][7] == "ib_c2c"
    assert not [line for line in lines if re.match(r"I\w*\s+\S+\s+ib_|I\w*\s+ib_", line)]
    assert [line.split()[5] for line in lines if line.startswith("Xbuf ")] == ["ib_buf"]
    assert [line.split()[4] for line in lines if line.startswith("Xc2c ")] == ["ib_c2c"]


def test_deck_without_a_bias_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "div4.spice").read_text())
    with pytest.raises(BenchError, match="no bias cell"):
        div4.deck(SimpleNamespace(vdd=1.8, netlist=str(netlist)))


def test_bench_takes_no_ideal_bias():
    assert "bias_current" not in (ROOT / "benches" / "div4.py").read_text()


# ==============================================================================
# Power-on
# ==============================================================================

def power_on_record(times, enable_at=div4.ENABLE_RISE_S):
    """clk_out changing level at the listed times, en rising once at enable_at."""
    t = np.arange(0.0, div4.POWER_ON_STOP_S, STEP)
    return {"time": t, "v(clk_out)": toggles(t, times), "v(en)": toggles(t, [enable_at])}


def pulse_times(starts, width=500e-12):
    return [edge for start in starts for edge in (start, start + width)]


AFTER = pulse_times([14e-9, 15e-9, 16e-9, 17e-9])


@pytest.mark.parametrize("starts, before", [
    ([], 0),
    ([3e-9], 1),
    ([3e-9, 7e-9], 2),
    ([1e-9, 5e-9, 9e-9], 3),
])
def test_power_on_counts_pulses_before_the_enable(starts, before):
    wave = power_on_record(pulse_times(starts) + AFTER)
    assert div4.power_on_pulses(wave, VDD)[:2] == (before, 4)


@pytest.mark.parametrize("after_starts, after", [(AFTER[:6], 3), (AFTER, 4)])
def test_power_on_counts_rises_after_the_enable_apart(after_starts, after):
    wave = power_on_record(pulse_times([2e-9, 6e-9]) + after_starts)
    assert div4.power_on_pulses(wave, VDD)[:2] == (2, after)


def test_pulse_across_the_enable_counts_before_it():
    enable = div4.ENABLE_RISE_S
    wave = power_on_record(pulse_times([enable - 200e-12]) + AFTER)
    assert div4.power_on_pulses(wave, VDD)[:2] == (1, 4)


def test_pulse_just_after_the_enable_is_not_counted():
    enable = div4.ENABLE_RISE_S
    wave = power_on_record(pulse_times([enable + 200e-12]) + AFTER)
    assert div4.power_on_pulses(wave, VDD)[:2] == (0, 5)


def test_output_high_from_the_start_counts_once():
    wave = power_on_record([5e-9] + AFTER)
    wave["v(clk_out)"] = np.where(wave["time"] < 5e-9, VDD, wave["v(clk_out)"])
    assert div4.power_on_pulses(wave, VDD)[:2] == (1, 4)


@pytest.mark.parametrize("peak, before", [(0.4 * VDD, 0), (0.6 * VDD, 1)])
def test_glitch_counts_only_through_half_the_supply(peak, before):
    wave = power_on_record(AFTER)
    t = wave["time"]
    bump = peak * np.clip(1 - np.abs(t - 4e-9) / 100e-12, 0.0, None)
    wave["v(clk_out)"] = wave["v(clk_out)"] + bump
    pulses_before, _, highest = div4.power_on_pulses(wave, VDD)
    assert pulses_before == before
    assert highest == pytest.approx(peak, abs=0.01)


@pytest.mark.parametrize("before, after", [(0, 3), (2, 7)])
def test_power_on_figure_is_the_count(before, after):
    assert div4.power_on_figure(before, after) == before


@pytest.mark.parametrize("after", [0, 2])
def test_stopped_divider_gives_no_power_on_figure(after):
    with pytest.raises(BenchError, match="rises"):
        div4.power_on_figure(0, after)


@pytest.mark.parametrize("name", ["time", "v(clk_out)", "v(en)"])
def test_power_on_missing_vector_fails(name):
    wave = power_on_record(AFTER)
    del wave[name]
    with pytest.raises(BenchError):
        div4.power_on_pulses(wave, VDD)


def test_power_on_garbled_record_fails():
    wave = power_on_record(AFTER)
    wave["v(en)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="en never rises"):
        div4.power_on_pulses(wave, VDD)
    wave = power_on_record(AFTER)
    wave["v(clk_out)"][100] = np.nan
    with pytest.raises(BenchError):
        div4.power_on_pulses(wave, VDD)
    wave = power_on_record(AFTER)
    wave["v(en)"] = wave["v(en)"][:-5]
    with pytest.raises(BenchError):
        div4.power_on_pulses(wave, VDD)


def test_start_state_on_a_missing_node_fails():
    log = "Warning : IC on non-existent node - xdiv.xsync1.q, ignored\n"
    with pytest.raises(BenchError, match=r"xdiv\.xsync1\.q"):
        div4.check_start_state(log)
    div4.check_start_state("Warning: Eta0 = -0.0286127 is negative.\n")


def subckt_lines(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(0)


def test_start_state_names_nodes_of_the_cell():
    text = (CELLS / "div4.spice").read_text()
    divider = subckt_lines(text, "div4")
    for node in div4.POWER_ON_STATE:
        if "." in node:
            instance, inner = node.split(".")
            line = re.search(rf"^{instance}\s.*$", divider, re.MULTILINE | re.IGNORECASE)
            assert line, f"no instance {instance} in div4"
            body = subckt_lines(text, line.group(0).split()[-1])
        else:
            body, inner = divider, node
        assert re.search(rf"\s{re.escape(inner)}\s", body), f"no node {node}"


def test_power_on_deck_ramps_the_supply_and_holds_the_state(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "bias.spice").read_text())
    corner = SimpleNamespace(vdd=1.71, netlist=str(netlist))
    lines = div4.power_on_deck(corner)
    text = "\n".join(lines)
    assert re.search(r"^Vdiv vdd_div 0 PWL\(0 0 1e-08 1.71\)$", text, re.MULTILINE)
    assert [line.split()[3] for line in lines if line.startswith("Xdiv ")] == ["rst_n"]
    levels = dict(re.findall(r"v\(xdiv\.([\w.]+)\)=([\d.e+-]+)", text))
    assert levels == {node: f"{level * 1.71:.6g}" for node, level in div4.POWER_ON_STATE.items()}
    assert levels["q"] == "1.71" and levels["xtoggle.s"] == "0"
    main = div4.deck(corner)
    assert [line for line in main if line.startswith("Vrst ")] == ["Vrst rst_source 0 1.71"]
    assert not [line for line in main if line.startswith(".ic")]
