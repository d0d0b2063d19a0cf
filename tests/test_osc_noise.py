# ==============================================================================
# test_osc_noise.py : known answers for the oscillator noise bench's parts
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import osc_noise  # noqa: E402
import vcolib  # noqa: E402

from osc_noise import OscillatorNoiseError  # noqa: E402


# ==============================================================================
# Coil
# ==============================================================================

def test_spice_values():
    assert osc_noise.spice_value("1.5n") == pytest.approx(1.5e-9)
    assert osc_noise.spice_value("3.77") == pytest.approx(3.77)
    assert osc_noise.spice_value("10meg") == pytest.approx(1e7)
    assert osc_noise.spice_value("30f") == pytest.approx(3e-14)
    assert osc_noise.spice_value("2.2K") == pytest.approx(2.2e3)
    with pytest.raises(OscillatorNoiseError):
        osc_noise.spice_value("n1")


def test_coil_inductance_of_the_project():
    assert osc_noise.coil_inductance() == pytest.approx(1.09e-9)


def test_coil_without_inductor_fails(tmp_path):
    path = tmp_path / "coil.spice"
    path.write_text(".subckt coil tp tn vss\nR1 tp tn 1\n.ends coil\n")
    with pytest.raises(OscillatorNoiseError):
        osc_noise.coil_inductance(path)
    path.write_text(".subckt other tp tn vss\nL1 tp tn 1n\n.ends other\n")
    with pytest.raises(OscillatorNoiseError):
        osc_noise.coil_inductance(path)


# ==============================================================================
# Kick plan
# ==============================================================================

def test_kick_plan_counts():
    plan = osc_noise.kick_plan(250e-12)
    nodes = [node for _, node, scale in plan if scale == 1.0]
    doubles = [node for _, node, scale in plan if scale == 2.0]
    assert len(plan) == 2 * osc_noise.KICKS_EACH + osc_noise.LINEARITY_KICKS
    assert nodes.count("tp") == nodes.count("tn") == osc_noise.KICKS_EACH
    assert doubles == ["tp"] * osc_noise.LINEARITY_KICKS
    assert 20 <= len(plan) <= 50


def test_kick_plan_fills_each_stratum_once():
    period = 250e-12
    plan = osc_noise.kick_plan(period)
    for node in ("tp", "tn"):
        times = np.array([start for start, kicked, scale in plan if kicked == node and scale == 1])
        fractions = np.mod((times - osc_noise.SETTLE_S) / period, 1.0)
        strata = np.floor(fractions * osc_noise.KICKS_EACH).astype(int)
        assert sorted(strata) == list(range(osc_noise.KICKS_EACH))


def test_kicks_leave_time_to_settle():
    period = 250e-12
    starts = np.array([start for start, _, _ in osc_noise.kick_plan(period)])
    assert np.min(np.diff(starts)) > (osc_noise.KICK_SPACING - 1) * period
    assert starts[0] >= osc_noise.SETTLE_S


# ==============================================================================
# Noise modes
# ==============================================================================

def test_opposite_currents_are_differential():
    # i_p = -i_n = i: the difference carries 4 i^2.
    density = {"p": np.array([2.0]), "n": np.array([2.0]), "d": np.array([8.0])}
    modes = osc_noise.modes(density)
    assert modes["pn"] == pytest.approx([-2.0])
    assert modes["common"] == pytest.approx([0.0])
    assert modes["differential"] == pytest.approx([2.0])


def test_equal_currents_are_common():
    density = {"p": np.array([3.0]), "n": np.array([3.0]), "d": np.array([0.0])}
    modes = osc_noise.modes(density)
    assert modes["pn"] == pytest.approx([3.0])
    assert modes["common"] == pytest.approx([3.0])
    assert modes["differential"] == pytest.approx([0.0])


def test_one_sided_current_splits_between_modes():
    density = {"p": np.array([4.0]), "n": np.array([0.0]), "d": np.array([4.0])}
    modes = osc_noise.modes(density)
    assert modes["common"] == pytest.approx([1.0])
    assert modes["differential"] == pytest.approx([1.0])


def test_upconversion_of_a_common_source():
    # A stationary common current through Gamma_cm = 0.2 + cos x, and a
    # differential one through an odd Gamma_diff that carries no mean.
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    gamma_c = 0.2 + np.cos(phases)
    gamma_d = np.sin(phases)
    common = np.full((16, 1), 5e-20)
    differential = np.full((16, 1), 7e-20)
    weight = osc_noise._upconverted(gamma_c, gamma_d, common, differential)
    assert weight == pytest.approx([0.04 * 5e-20], rel=1e-9)


def test_upconverted_modes_add_with_the_larger_sign():
    weight = osc_noise._upconverted(np.full(8, 0.1), np.full(8, -0.3),
                                    np.full((8, 1), 1.0), np.full((8, 1), 1.0))
    assert weight == pytest.approx([0.16])


# ==============================================================================
# Noise files
# ==============================================================================

def write_noise(folder, point, key, f, amplitude):
    lines = [" frequency       noise1.onoise_spectrum"]
    lines += [f" {x:.8e}  {y:.8e}" for x, y in zip(f, amplitude)]
    (folder / osc_noise._noise_file(point, key)).write_text("\n".join(lines) + "\n")


def test_noise_files_give_densities(tmp_path):
    f = np.array([1e3, 1e4, 1e5])
    for point in range(2):
        for key, level in (("p", 2e-11), ("n", 1e-11), ("d", 3e-11)):
            write_noise(tmp_path, point, key, f, np.full(3, level * (point + 1)))
    grid, density = osc_noise.stack_spectra(osc_noise.read_noise(tmp_path, 2), 2)
    assert grid == pytest.approx(f)
    assert density["p"][1] == pytest.approx(np.full(3, 16e-22))
    assert density["d"].shape == (2, 3)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    f = np.array([1e3, 1e4, 1e5])
    for key in ("p", "n"):
        write_noise(tmp_path, 0, key, f, np.ones(3))
    with pytest.raises(vcolib.measure.MeasureError):
        osc_noise.read_noise(tmp_path, 1)
    (tmp_path / osc_noise._noise_file(0, "d")).write_text(" frequency x\n 1e3 1e-9 5\n")
    with pytest.raises(vcolib.measure.MeasureError):
        osc_noise.read_noise(tmp_path, 1)


def test_noise_runs_on_different_grids_fail(tmp_path):
    for key in ("p", "n", "d"):
        write_noise(tmp_path, 0, key, np.array([1e3, 1e4]), np.ones(2))
        write_noise(tmp_path, 1, key, np.array([1e3, 2e4]), np.ones(2))
    with pytest.raises(OscillatorNoiseError):
        osc_noise.stack_spectra(osc_noise.read_noise(tmp_path, 2), 2)


# ==============================================================================
# Interface
# ==============================================================================

def test_errors_are_oscillator_bench_errors():
    assert issubclass(OscillatorNoiseError, vcolib.OscillatorError)


def test_bad_offset_grid_fails_before_any_run(tmp_path):
    with pytest.raises(OscillatorNoiseError):
        osc_noise.oscillator_source("header", "netlist", tmp_path, 1.71, 125.0, 13, 0.78,
                                    np.array([1e6, 1e5]))
    with pytest.raises(OscillatorNoiseError):
        osc_noise.oscillator_source("header", "netlist", tmp_path, 1.71, 125.0, 13, 0.78,
                                    np.array([0.0, 1e5]))
