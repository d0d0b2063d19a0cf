# ==============================================================================
# test_tracking_bench.py : the model bench's tracker and swing steps
# ==============================================================================

import math
import pathlib
import sys
import types

import pytest

from denim import loop_model, tracking

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
import ngspice_run  # noqa: E402

BenchError = ngspice_run.BenchError


class Corner:
    def __init__(self, name, vdd=1.8):
        self.name, self.vdd = name, vdd
        self.header = self.netlist = "unused"
        self.folder = pathlib.Path("/nonexistent")


# ==============================================================================
# Corner temperature and swing ends
# ==============================================================================

@pytest.mark.parametrize("name, temperature, ends", [
    ("tt_025C_1v80", 25.0, [-40.0, 125.0]),
    ("ss_125C_1v71", 125.0, [-40.0]),
    ("ff_n40C_1v89", -40.0, [125.0]),
    ("ss_n40C_1v71", -40.0, [125.0]),
])
def test_swing_ends(name, temperature, ends):
    assert model_bench.corner_temperature(Corner(name)) == temperature
    assert model_bench.swing_temperatures(Corner(name)) == ends


@pytest.mark.parametrize("name", ["typical", "tt_hotC_1v80", "tt_025_1v80"])
def test_garbled_corner_name_fails(name):
    with pytest.raises(BenchError):
        model_bench.corner_temperature(Corner(name))


# ==============================================================================
# Tracker block
# ==============================================================================

GOOD = {"gm_s": 2e-6, "ct_f": 15e-12, "noise_hz": [1e3, 1e9], "noise_a_per_rthz": [3e-13, 1e-13],
        "offset_v": 1e-3}


def fake_tracker(monkeypatch, figures):
    module = types.ModuleType("tracker")
    module.measure = lambda corner: dict(figures)
    monkeypatch.setitem(sys.modules, "tracker", module)


def test_tracker_block_passes_its_figures(monkeypatch):
    # The bench gives a current density in A/rtHz, the model takes its square
    fake_tracker(monkeypatch, GOOD)
    block = model_bench.tracker_block(Corner("tt_025C_1v80"))
    assert block["gm_s"] == 2e-6 and block["ct_f"] == 15e-12
    assert list(block["noise_f_hz"]) == [1e3, 1e9]
    assert block["noise_a2_per_hz"] == pytest.approx([9e-26, 1e-26], rel=1e-12)


@pytest.mark.parametrize("change", [{"gm_s": None}, {"ct_f": 0.0}, {"gm_s": math.nan},
                                    {"ct_f": -1e-12}, {"noise_a_per_rthz": None},
                                    {"gm_s": "fast"}])
def test_garbled_tracker_figures_fail(monkeypatch, change):
    figures = dict(GOOD)
    for key, value in change.items():
        if value is None:
            del figures[key]
        else:
            figures[key] = value
    fake_tracker(monkeypatch, figures)
    with pytest.raises(BenchError):
        model_bench.tracker_block(Corner("tt_025C_1v80"))


def test_missing_tracker_bench_fails(monkeypatch):
    def absent(name):
        raise ModuleNotFoundError(f"No module named '{name}'", name=name)
    monkeypatch.setattr(model_bench.importlib, "import_module", absent)
    with pytest.raises(BenchError, match="tracker"):
        model_bench.tracker_block(Corner("tt_025C_1v80"))


def test_tracking_rate_of_a_row():
    params = loop_model.LoopParameters(icp_a=400e-6, pump_slope=1.0, kvco_hz_per_v=200e6, n=32,
                                       r2_ohm=10.6e3, c2_f=22.4e-12, c3_f=1.18e-12)
    tracked = model_bench.with_tracker(params, 300e6, {"gm_s": 2e-6, "ct_f": 15e-12})
    assert tracked.tracking_rad_s == pytest.approx(300e6 * 2e-6 / (200e6 * 15e-12), rel=1e-12)
    assert tracked.kvco_hz_per_v == params.kvco_hz_per_v


# ==============================================================================
# Chord gains
# ==============================================================================

def linear_plant(kvco=220e6, kt=310e6):
    def frequencies(corner, points, tag, temp=None, state=None):
        return [3.9e9 + 1e6 * band + kvco * (vctrl - 0.9) + kt * (vtrack - 0.9)
                for band, vctrl, vtrack in points]
    return frequencies


def test_chord_gains_known_answer(monkeypatch):
    monkeypatch.setattr(model_bench, "oscillator_points", linear_plant())
    points = [(13, 0.8, 0.9), (2, 1.35, 0.9), (7, 0.45, 1.2)]
    gains = model_bench.chord_gains(Corner("tt_025C_1v80"), points, "test",
                                    kvco=[True, False, True])
    assert gains[0] == pytest.approx({"kt_hz_per_v": 310e6, "kvco_hz_per_v": 220e6}, rel=1e-9)
    assert gains[1] == pytest.approx({"kt_hz_per_v": 310e6}, rel=1e-9)
    assert "kvco_hz_per_v" not in gains[1]
    assert gains[2]["kvco_hz_per_v"] == pytest.approx(220e6, rel=1e-9)

    # Unequal gains in both orders stay with their own points
    monkeypatch.setattr(model_bench, "oscillator_points", linear_plant(kvco=100e6, kt=400e6))
    swapped = model_bench.chord_gains(Corner("tt_025C_1v80"), points[::-1], "test")
    assert swapped[0] == pytest.approx({"kt_hz_per_v": 400e6, "kvco_hz_per_v": 100e6}, rel=1e-9)


def test_falling_gain_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "oscillator_points", linear_plant(kt=-310e6))
    with pytest.raises(BenchError):
        model_bench.chord_gains(Corner("tt_025C_1v80"), [(3, 0.9, 0.9)], "test")
    with pytest.raises(BenchError):
        model_bench.chord_gains(Corner("tt_025C_1v80"), [(3, 0.9, 0.9)], "test",
                                kvco=[True, False])


def test_points_come_back_in_their_order(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core tp tn vctrl vtrack band3 band2 band1 band0 ib vdd vss\n"
                       ".ends\n")
    corner = Corner("tt_025C_1v80")
    corner.netlist = str(netlist)
    corner.folder = tmp_path
    seen = []

    def sweep(header, netlist, workdir, vdd, points, tag, temp=None, state=None):
        seen.append(list(points))
        return [{"frequency_hz": 1e9 * band + 1e6 * vctrl + 1e3 * vtrack}
                for band, vctrl, vtrack in points]

    monkeypatch.setattr(model_bench.vcolib, "point_sweep", sweep)
    points = [(9, 0.8, 0.9), (2, 1.3, 0.9), (9, 0.5, 0.9)]
    frequencies = model_bench.oscillator_points(corner, points, "test")
    assert seen[0] == sorted(points)
    assert frequencies == [1e9 * b + 1e6 * v + 1e3 * t for b, v, t in points]


def test_core_without_vtrack_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core tp tn vctrl band3 band2 band1 band0 ib vdd vss\n.ends\n")
    corner = Corner("tt_025C_1v80")
    corner.netlist = str(netlist)
    with pytest.raises(BenchError, match="vtrack"):
        model_bench.oscillator_points(corner, [(1, 0.9, 0.9)], "test")


# ==============================================================================
# Ramp tables
# ==============================================================================

def test_missing_ramp_tables_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "TABLES", tmp_path)
    with pytest.raises(BenchError):
        model_bench.ramp_tables("1v71")


def test_committed_ramp_tables_read():
    for supply in model_bench.RAMP_SUPPLIES:
        tables = model_bench.ramp_tables(supply)
        assert list(tables.temperatures) == [-40.0, 0.0, 25.0, 85.0, 125.0]
        assert isinstance(tables.tables[0], tracking.TrackingTable)


# ==============================================================================
# Tracker noise source
# ==============================================================================

def test_tracker_source_holds_past_its_run():
    import numpy as np
    grid = np.geomspace(1e4, 62.5e6, 50)
    tracker = {"gm_s": 2e-6, "noise_f_hz": [1e2, 1e4, 1e7],
               "noise_a2_per_hz": [4e-24, 4e-26, 1e-26]}
    source = model_bench.tracker_source(tracker, grid)
    assert source[0] == pytest.approx(4e-26 / 4e-12, rel=1e-9)
    assert source[-1] == pytest.approx(1e-26 / 4e-12, rel=1e-9)
    # Straight on log-log axes between the points
    middle = np.argmin(np.abs(grid - 1e5))
    expected = 4e-26 * (1 / 4) ** (math.log10(grid[middle] / 1e4) / 3) / 4e-12
    assert source[middle] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("f", [[1e5, 1e7], [1e2, 1e6], [1e2]])
def test_short_tracker_noise_run_fails(f):
    import numpy as np
    grid = np.geomspace(1e4, 62.5e6, 50)
    tracker = {"gm_s": 2e-6, "noise_f_hz": f, "noise_a2_per_hz": [1e-26] * len(f)}
    with pytest.raises(BenchError):
        model_bench.tracker_source(tracker, grid)
