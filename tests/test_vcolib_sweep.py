# ==============================================================================
# test_vcolib_sweep.py : point plans and decks of the oscillator sweeps
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vcolib  # noqa: E402

CELLS = ROOT / "cells"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CELLS / "bias.spice").read_text() + (CELLS / "vco_core.spice").read_text())
    return path


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} instances of {name}"
    return found[0]


# ==============================================================================
# Point plans
# ==============================================================================

def test_points_grouped_by_runs_of_one_band():
    points = [(8, 0.7, 0.9), (8, 0.7, 0.4), (9, 0.7, 0.4), (8, 0.5, 0.9)]
    assert vcolib.group_points(points, 1.8) == [
        (8, [(0.7, 0.9), (0.7, 0.4)]), (9, [(0.7, 0.4)]), (8, [(0.5, 0.9)])]


@pytest.mark.parametrize("point", [(8, 0.7), (8, 0.7, 0.9, 1.0), (8, -0.1, 0.9), (8, 0.7, 1.9),
                                   (8, float("nan"), 0.9)])
def test_garbled_points_fail(point):
    with pytest.raises(vcolib.OscillatorError):
        vcolib.group_points([point], 1.8)


def test_timeline_steps_both_controls():
    corners, windows = vcolib._sweep_timeline([(0.7, 0.9), (0.8, 0.4)], 10e-9)
    assert vcolib._pwl(corners, 0).split()[1::2] == ["0.7", "0.7", "0.8"]
    assert vcolib._pwl(corners, 1).split()[1::2] == ["0.9", "0.9", "0.4"]
    step = 10e-9 + vcolib.SWEEP_WINDOW_S
    assert windows[0] == pytest.approx((10e-9, step))
    assert windows[1][0] == pytest.approx(step + vcolib.STEP_RAMP_S + vcolib.STEP_SETTLE_S)


# ==============================================================================
# Oscillator deck
# ==============================================================================

def test_vtrack_from_a_bench_source_at_half_supply(netlist):
    lines = vcolib._oscillator_body(netlist, 1.8, 7, 0.9, loads=False)
    assert instance(lines, "Vtrack")[1:] == ["vtrack", "0", "{vdd/2}"]
    assert instance(lines, "Xcore")[1:5] == ["tp", "tn", "vctrl", "vtrack"]


def test_sweep_holds_the_tail_gate_and_carries_the_rest(netlist):
    nodes = vcolib._carried_nodes(netlist)
    assert nodes == ["ib_core", "xcore.tail", "xcore.tail_gate"]
    plan = [(8, [(0.7, 0.9)]), (9, [(0.7, 0.4)])]
    deck = vcolib._band_sweep_deck("h.spice", netlist, 1.8, plan, [12e-9, 5e-9], None, None,
                                   False, nodes)
    assert "set gate_hold = $&gate_end" in deck
    assert deck.count("alterparam gate_start") == 1
    assert deck.count("alterparam tail_start") == 2 + len(vcolib.PRESET_RUNS) + 1
    assert deck.count("echo sweep_end $&ib_end $&tail_end $gate_hold") == 2
    assert "alter @vtrack[pwl] = [ 0 0.4 " in deck


def test_sweep_from_a_state_sets_the_held_gate(netlist):
    nodes = vcolib._carried_nodes(netlist)
    deck = vcolib._band_sweep_deck("h.spice", netlist, 1.8, [(8, [(0.7, 0.9)])], [12e-9],
                                   (0.75, 0.4, 0.76), None, False, nodes)
    assert "op\n" not in deck and "set gate_hold = 0.76" in deck
    assert ".param ib_start=0.75 tail_start=0.4 gate_start=0.76" in deck


def test_sweep_end_reads_every_carried_node():
    log = "sweep_end 0.754 0.4016 0.7544\nsweep_end 0.75 0.4\n"
    ends = [match.split() for match in vcolib.SWEEP_END.findall(log)]
    assert ends == [["0.754", "0.4016", "0.7544"], ["0.75", "0.4"]]


def test_core_without_a_tail_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt vco_core tp tn vctrl vtrack band3 band2 band1 band0 ib vdd vss\n"
                    "R1 tp tn 1k\n.ends\n")
    with pytest.raises(vcolib.OscillatorError, match="no tail net"):
        vcolib._carried_nodes(path)
