# ==============================================================================
# test_block_noise.py : known answers of the block noise conversions
# ==============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from denim import noise
from denim.loop_model import LoopParameters
from denim.noise import NoiseError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import block_noise  # noqa: E402

BOLTZMANN = 1.380649e-23
F_REF     = 125e6
NODE_GRID = np.geomspace(1e3, 1e13, 4001)
NOMINAL   = dict(icp_a=200e-6, pump_slope=1.0, kvco_hz_per_v=250e6, n=32,
                 r2_ohm=12.6e3, c2_f=25e-12, c3_f=1.45e-12, f_ref_hz=F_REF)


def single_pole(level, pole_hz, f=NODE_GRID):
    return level / (1 + (f / pole_hz) ** 2)


# ==============================================================================
# Node noise to edge timing
# ==============================================================================

def test_folded_floor_of_a_single_pole():
    # Power above f_s/2 of W/(1 + (f/fp)^2) is W fp (pi/2 - atan(f_s / 2 fp))
    level, pole = 1e-16, 2e9
    f = noise.band_grid()
    folded = noise.folded_spectrum(NODE_GRID, single_pole(level, pole), f, F_REF)
    floor = 2 / F_REF * level * pole * (math.pi / 2 - math.atan(F_REF / 2 / pole))
    assert folded == pytest.approx(single_pole(level, pole, f) + floor, rel=1e-3)


def test_kt_over_c_edge_jitter():
    # An RC node holds kT/C in all; over the slope it is the edge's rms timing
    r, c, kelvin, slope = 10e3, 10e-15, 398.15, 20e9
    s_v = single_pole(4 * BOLTZMANN * kelvin * r, 1 / (2 * math.pi * r * c))
    jitter = noise.edge_jitter_s(NODE_GRID, s_v, slope, edge_time_s=1e-18)
    assert jitter == pytest.approx(math.sqrt(BOLTZMANN * kelvin / c) / slope, rel=2e-3)


def test_edge_time_sets_the_bandwidth():
    # White noise over a single pole at 1/(pi t): noise bandwidth 1/(2 t)
    level, edge = 1e-16, 50e-12
    jitter = noise.edge_jitter_s(NODE_GRID, np.full(NODE_GRID.size, level), 1.0, edge)
    assert jitter ** 2 == pytest.approx(level / (2 * edge), rel=2e-3)


def test_white_edge_timing_is_white_phase():
    # Per-edge jitter J, one edge a period: S_t = 2 J^2 / f_s, and the phase
    # integrates to (2 pi f_s J)^2 below f_s / 2
    level, edge, slope = 1e-16, 20e-12, 30e9
    white = np.full(NODE_GRID.size, level)
    f = np.geomspace(1e3, F_REF / 2, 3000)
    timing = noise.timing_noise(NODE_GRID, white, slope, edge, f, F_REF)
    jitter = noise.edge_jitter_s(NODE_GRID, white, slope, edge)
    assert timing == pytest.approx(np.full(f.size, 2 * jitter ** 2 / F_REF), rel=2e-3)
    phase = noise.phase_from_timing(timing, F_REF)
    total = noise.integrated_power(f, phase, f[0], f[-1])
    assert total == pytest.approx((2 * math.pi * F_REF * jitter) ** 2, rel=3e-3)


def test_slope_divides_timing_noise():
    s_v = single_pole(1e-16, 1e9)
    f = noise.band_grid()
    slow = noise.timing_noise(NODE_GRID, s_v, 10e9, 50e-12, f, F_REF)
    fast = noise.timing_noise(NODE_GRID, s_v, -20e9, 50e-12, f, F_REF)
    assert slow == pytest.approx(4 * fast, rel=1e-12)


def test_phase_from_timing_units():
    # 1e-30 s^2/Hz at 125 MHz is (2 pi 125e6)^2 1e-30 rad^2/Hz
    phase = noise.phase_from_timing(np.array([1e-30]), F_REF)
    assert phase[0] == pytest.approx(6.1685e-13, rel=1e-4)


def test_flat_node_spectrum_fails():
    with pytest.raises(NoiseError, match="not faster than 1/f"):
        noise.folded_spectrum(NODE_GRID, np.full(NODE_GRID.size, 1e-16),
                              noise.band_grid(), F_REF)


def test_spectrum_cut_before_its_roll_off_fails():
    grid = np.geomspace(1e3, 1e10, 701)
    with pytest.raises(NoiseError, match="stops short of the roll-off"):
        noise.folded_spectrum(grid, single_pole(1e-16, 1e9, grid), noise.band_grid(), F_REF)


@pytest.mark.parametrize("slope", [0.0, math.nan])
def test_unusable_slope_fails(slope):
    with pytest.raises(NoiseError, match="slope"):
        noise.timing_noise(NODE_GRID, single_pole(1e-16, 1e9), slope, 50e-12,
                           noise.band_grid(), F_REF)


def test_resample_outside_the_run_fails():
    with pytest.raises(NoiseError, match="not inside"):
        noise.resample(NODE_GRID, single_pole(1e-16, 1e9), [1e2, 1e6])


# ==============================================================================
# Gated pump noise
# ==============================================================================

@pytest.mark.parametrize("on_time", [220e-12, 1e-9, 4e-9])
def test_gated_white_keeps_the_duty(on_time):
    level = 1e-22
    f = noise.band_grid()
    gated = noise.gated_spectrum(NODE_GRID, np.full(NODE_GRID.size, level), f, F_REF, on_time)
    assert gated == pytest.approx(np.full(f.size, on_time * F_REF * level), rel=1e-2)


def test_gated_slow_noise_keeps_the_duty_squared():
    # Noise falling as 1/f^4 has nothing left at the harmonics
    duty = 0.0275
    s_slow = 1e-22 * (1e4 / NODE_GRID) ** 4
    f = np.geomspace(1e4, 1e5, 50)
    gated = noise.gated_spectrum(NODE_GRID, s_slow, f, F_REF, duty / F_REF)
    assert gated == pytest.approx(duty ** 2 * 1e-22 * (1e4 / f) ** 4, rel=1e-6)


def test_gated_sum_of_slow_and_white():
    duty, white = 0.05, 1e-22
    s_node = white + 1e-22 * (1e6 / NODE_GRID) ** 3
    f = noise.band_grid()
    gated = noise.gated_spectrum(NODE_GRID, s_node, f, F_REF, duty / F_REF)
    expected = duty ** 2 * noise.resample(NODE_GRID, s_node, f) + (duty - duty ** 2) * white
    assert gated == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("on_time", [0.0, -1e-12, 9e-9])
def test_gated_duty_outside_the_period_fails(on_time):
    with pytest.raises(NoiseError, match="duty"):
        noise.gated_spectrum(NODE_GRID, np.full(NODE_GRID.size, 1e-22), noise.band_grid(),
                             F_REF, on_time)


# ==============================================================================
# Sources and transfers
# ==============================================================================

def test_resistor_noise_at_the_slow_corner():
    params = LoopParameters(**NOMINAL)
    assert noise.resistor_noise(params, 125) == pytest.approx(
        4 * BOLTZMANN * 398.15 * 12.6e3, rel=1e-12)
    assert math.sqrt(noise.resistor_noise(params, 125)) == pytest.approx(16.64e-9, rel=1e-3)


def test_detector_takes_the_reference_transfer():
    params = LoopParameters(**NOMINAL)
    f = noise.band_grid()
    assert noise.TRANSFERS["detector"](params, f) == pytest.approx(
        noise.reference_transfer(params, f), rel=1e-12)
    source = np.full(f.size, 1e-15)
    budget = noise.jitter_budget(params, f, {"detector": source, "reference": source})
    assert budget["detector"] == pytest.approx(budget["reference"], rel=1e-12)
    assert budget["total"] == pytest.approx(math.sqrt(2) * budget["reference"], rel=1e-12)


# ==============================================================================
# Bench pieces without ngspice
# ==============================================================================

def test_counters_clock_cells():
    lines = block_noise.counters_clock(ROOT / "cells" / "counters.spice")
    instances = [line.split() for line in lines if line.lower().startswith("xcnt.")]
    names = {fields[0].lower() for fields in instances}
    assert {"xcnt.xgate", "xcnt.xgated", "xcnt.xfbflop", "xcnt.xfb"} <= names
    assert "xcnt.xres0" not in names
    kept = {"clk", "fb", "vdd", "0"} | {f"xcnt.{net}" for net in block_noise.COUNTERS_NETS}
    for fields in instances:
        nets = [field for field in fields[1:-1] if "=" not in field]
        assert set(nets[:-1]) <= kept, fields


def test_counters_clock_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(block_noise.NoiseBenchError, match="no counters"):
        block_noise.counters_clock(netlist)


def ramp_wave():
    """a rises at 1 ns over 100 ps; b falls 30 ps later over 50 ps."""
    t = np.linspace(0, 3e-9, 30001)
    a = np.clip((t - 1e-9) / 100e-12, 0, 1) * 1.8
    b = 1.8 - np.clip((t - 1.08e-9) / 50e-12, 0, 1) * 1.8
    return {"time": t, "v(a)": a, "v(b)": b}


def test_edges_follow_the_path():
    path = (block_noise.Stage("a", "a", "rise"), block_noise.Stage("b", "b", "fall", "a"))
    edges = block_noise.forward_edges(ramp_wave(), path, 0.9e-9, (0.0, 3e-9))
    assert [edge["time"] for edge in edges] == pytest.approx([1.05e-9, 1.105e-9], abs=1e-13)
    assert [edge["slope"] for edge in edges] == pytest.approx([18e9, 36e9], rel=1e-6)
    assert [edge["swing"] / edge["slope"] for edge in edges] == pytest.approx(
        [100e-12, 50e-12], rel=1e-6)
    backward = block_noise.backward_edges(ramp_wave(), path, 1.2e-9, (0.0, 3e-9))
    assert [edge["time"] for edge in backward] == pytest.approx([1.05e-9, 1.105e-9], abs=1e-13)


def test_edge_of_the_wrong_direction_fails():
    path = (block_noise.Stage("b", "b", "rise"),)
    with pytest.raises(block_noise.NoiseBenchError, match="no crossing"):
        block_noise.forward_edges(ramp_wave(), path, 0.9e-9, (0.0, 3e-9))


# ==============================================================================
# Regenerative loops and the divider decks
# ==============================================================================

def loop_path(node, state):
    return (block_noise.Stage("a", "a", "rise", loop={node: state}),)


@pytest.mark.parametrize("state, instant", [("high", 1.05e-9), ("low", 1.2e-9)])
def test_loop_node_at_its_rail_passes(state, instant):
    # b is 1.8 V until 1.08 ns and 0 V from 1.13 ns
    block_noise.check_loops(ramp_wave(), loop_path("b", state), [{"time": instant}], 1.8)


@pytest.mark.parametrize("state, instant", [("high", 1.2e-9), ("low", 1.05e-9),
                                            ("high", 1.105e-9), ("low", 1.105e-9)])
def test_loop_node_off_its_rail_fails(state, instant):
    # At 1.105 ns b is at mid-swing, off both rails
    with pytest.raises(block_noise.NoiseBenchError, match="the stage holds it"):
        block_noise.check_loops(ramp_wave(), loop_path("b", state), [{"time": instant}], 1.8)


def test_loop_node_missing_or_garbled_fails():
    with pytest.raises(block_noise.NoiseBenchError, match="no v\\(c\\)"):
        block_noise.check_loops(ramp_wave(), loop_path("c", "high"), [{"time": 1e-9}], 1.8)
    with pytest.raises(block_noise.NoiseBenchError, match="not high or low"):
        block_noise.check_loops(ramp_wave(), loop_path("b", "pre_common"),
                                [{"time": 1e-9}], 1.8)


def test_fb_flop_state_holds_its_keeper_loop_open():
    stage = {stage.name: stage for stage in block_noise.DIVIDER_PATH}["flop_state"]
    assert stage.loop == {"xcnt.fbqb": "high"}
    edge = {"level": 0.82, "drive_level": 0.87}
    lines = block_noise.stage_lines(stage, edge, 1.71, {})
    assert "Vheld2 xcnt.fbqb 0 1.71" in lines
    assert "Eservo_drive xcnt.xfbflop.b 0 servo_hold 0 1" in lines


@pytest.fixture
def divider_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / name).read_text()
                               for name in ("bias.spice", "counters.spice")))
    return netlist


def test_counters_stages_run_without_the_prescaler(divider_netlist):
    build = block_noise.divider_circuit(1.71, 0.96, divider_netlist)
    for stage in block_noise.DIVIDER_PATH:
        names = {line.split()[0].lower() for line in build(stage) if line.strip()}
        forced = stage.drive == "clk" or "clk" in stage.held
        assert forced == (stage.name in {"clock_gate", "clock_driver", "flop_sample",
                                         "flop_state", "flop_output", "fb"}), stage.name
        assert ("xpre" in names) != forced, stage.name
        assert ("xbias" in names) != forced, stage.name
        assert {"xcnt.xfbflop", "xpfd", "vsupply"} <= names, stage.name


def test_prescaler_latch_state_only_past_its_front(divider_netlist):
    build = block_noise.divider_circuit(1.71, 0.96, divider_netlist)
    nodeset = {stage.name for stage in block_noise.DIVIDER_PATH
               if any(line.startswith(".nodeset v(xpre.q1p)") for line in build(stage))}
    assert nodeset == {"inverter", "clock_out"}


# ==============================================================================
# Noise runs without a transient operating point
# ==============================================================================

def test_noise_control_turns_off_the_transient_op():
    lines = block_noise.noise_control("v(out)", [])
    fields = lines[lines.index("op") - 1].split()
    assert fields[0] == "optran" and float(fields[4]) == 0.0


def fake_ngspice(monkeypatch, log):
    def run(command, cwd, **options):
        pathlib.Path(cwd, "spectrum.txt").write_text("frequency onoise_spectrum\n1 1\n")
        return subprocess.CompletedProcess(command, 0, log, "")
    monkeypatch.setattr(block_noise.subprocess, "run", run)


GOOD_LOG = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
            "Using SPARSE 1.3 as Direct Linear Solver\n")


def test_noise_run_log_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, GOOD_LOG)
    _, temperature = block_noise.simulate(tmp_path, ["* deck"], ["spectrum.txt"], True)
    assert temperature == -40.0


@pytest.mark.parametrize("note", [
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Error: The operating point could not be simulated successfully.\n"])
def test_noise_run_without_a_dc_solution_fails(monkeypatch, tmp_path, note):
    fake_ngspice(monkeypatch, note + GOOD_LOG)
    with pytest.raises(block_noise.NoiseBenchError, match="transient|reported 'Error'"):
        block_noise.simulate(tmp_path, ["* deck"], ["spectrum.txt"], True)
