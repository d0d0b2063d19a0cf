# ==============================================================================
# test_isf.py : known answers for the ISF and phase-noise relations
# ==============================================================================

import math

import numpy as np
import pytest

from denim import isf, noise
from denim.isf import IsfError

BOLTZMANN = 1.380649e-23
NS = 1e-9
PS = 1e-12


# ==============================================================================
# Ideal LC tank
# ==============================================================================

# A lossless tank v = V sin(w t) kicked by dq at phase x keeps its inductor
# current and gains dq/C on the capacitor, so its phase moves by
# atan2(V sin x + dv, V cos x) - x, which tends to (dv/V) cos x. The ISF of
# the ideal tank is therefore cos(x), with x from the rising zero crossing.

F0 = 4e9
AMPLITUDE = 1.2
CAPACITANCE = 1e-12
Q_MAX = CAPACITANCE * AMPLITUDE


def tank_crossings(stop, kick_time=None, charge=0.0):
    """Zero crossings of the ideal tank, sampled on an uneven grid."""
    rng = np.random.default_rng(11)
    t = np.cumsum(rng.uniform(0.5, 1.5, int(stop / (0.8 * PS))) * 0.8 * PS)
    t = t[t <= stop]
    omega = 2 * np.pi * F0
    v = AMPLITUDE * np.sin(omega * t)
    if kick_time is not None:
        theta = omega * kick_time
        dv = charge / CAPACITANCE
        amplitude = math.hypot(AMPLITUDE * math.sin(theta) + dv, AMPLITUDE * math.cos(theta))
        shift = math.atan2(AMPLITUDE * math.sin(theta) + dv, AMPLITUDE * math.cos(theta)) - theta
        after = t >= kick_time
        v[after] = amplitude * np.sin(omega * t[after] + shift)
    above = v >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def tank_isf(phases, share=0.002):
    """ISF samples of the ideal tank from kicks at the given phases."""
    period = 1 / F0
    reference = tank_crossings(12 * NS)
    charge = share * Q_MAX
    steps = []
    for phase in phases:
        kick = 4 * NS + phase / (2 * np.pi) * period
        kicked = tank_crossings(12 * NS, kick, charge)
        offset = isf.crossing_offset(reference, kicked, 8 * NS, 12 * NS)
        steps.append(float(isf.phase_shift(offset, period)))
    return isf.isf_samples(np.array(steps), charge, Q_MAX)


def test_ideal_tank_isf_is_a_cosine():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    gamma = tank_isf(phases)
    assert gamma == pytest.approx(np.cos(phases), abs=0.01)


def test_ideal_tank_isf_rms_and_dc():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.05
    fit = isf.fourier_fit(phases, tank_isf(phases), 4)
    assert isf.isf_rms(fit) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(isf.isf_dc(fit)) < 0.01


def test_kick_that_advances_the_tank_gives_positive_isf():
    # A kick at the rising crossing raises the voltage, so the crossings come early.
    gamma = tank_isf(np.array([0.0]))
    assert gamma[0] > 0.9


def test_kick_phase_within_its_cycle():
    rising = np.array([0.0, 250.0, 500.0, 751.0]) * PS
    phase = isf.phase_of(np.array([125.0, 500.0, 600.0]) * PS, rising)
    assert phase == pytest.approx([np.pi, 0.0, 2 * np.pi * 100 / 251])


def test_kick_phase_outside_the_cycles_fails():
    with pytest.raises(IsfError):
        isf.phase_of(np.array([900.0]) * PS, np.array([0.0, 250.0, 500.0]) * PS)


# ==============================================================================
# Crossing offsets
# ==============================================================================

def test_offset_of_a_delayed_copy():
    reference = np.arange(100) * 125 * PS
    assert isf.crossing_offset(reference, reference + 0.3 * PS, 0, 12 * NS) == \
        pytest.approx(0.3 * PS, rel=1e-9)
    assert isf.crossing_offset(reference, reference - 0.3 * PS, 0, 12 * NS) == \
        pytest.approx(-0.3 * PS, rel=1e-9)


def test_offset_only_inside_the_window():
    reference = np.arange(100) * 125 * PS
    kicked = reference + np.where(reference < 5 * NS, 0.0, 1 * PS)
    assert isf.crossing_offset(reference, kicked, 6 * NS, 10 * NS) == pytest.approx(1 * PS)
    assert isf.crossing_offset(reference, kicked, 1 * NS, 4 * NS) == pytest.approx(0.0)


def test_offset_of_copies_a_crossing_apart_fails():
    reference = np.arange(100) * 125 * PS
    with pytest.raises(IsfError):
        isf.crossing_offset(reference, reference + 40 * PS, 0, 12 * NS)


def test_offset_of_garbled_crossings_fails():
    reference = np.arange(100) * 125 * PS
    kicked = reference.copy()
    kicked[50] = np.nan
    with pytest.raises(IsfError):
        isf.crossing_offset(reference, kicked, 0, 12 * NS)
    with pytest.raises(IsfError):
        isf.crossing_offset(reference, reference, 20 * NS, 30 * NS)


def test_phase_shift_sign_and_scale():
    # Crossings a tenth of a period late lose 0.2 pi of phase.
    assert float(isf.phase_shift(25 * PS, 250 * PS)) == pytest.approx(-0.2 * np.pi)


def test_isf_from_charge_and_q_max():
    gamma = isf.isf_samples(np.array([1e-3, -2e-3]), np.array([2e-15, 4e-15]), 1e-12)
    assert gamma == pytest.approx([0.5, -0.5])
    with pytest.raises(IsfError):
        isf.isf_samples(np.array([1e-3]), 0.0, 1e-12)


# ==============================================================================
# Fourier series
# ==============================================================================

def test_sine_isf_rms_is_one_over_root_two():
    phases = np.random.default_rng(3).uniform(0, 2 * np.pi, 30)
    fit = isf.fourier_fit(phases, np.sin(phases), 4)
    assert isf.isf_rms(fit) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert isf.isf_dc(fit) == pytest.approx(0.0, abs=1e-12)


def test_dc_is_half_of_c0():
    # Gamma = c0/2 + c1 cos x + c2 cos(2x + 0.3)
    c0, c1, c2 = 0.4, 0.8, 0.25
    phases = np.linspace(0, 2 * np.pi, 17, endpoint=False)
    values = c0 / 2 + c1 * np.cos(phases) + c2 * np.cos(2 * phases + 0.3)
    fit = isf.fourier_fit(phases, values, 3)
    assert isf.isf_dc(fit) == pytest.approx(c0 / 2)
    assert isf.isf_rms(fit) == pytest.approx(math.sqrt(c0 ** 2 / 4 + (c1 ** 2 + c2 ** 2) / 2))
    assert isf.isf_value(fit, [0.7]) == pytest.approx(
        c0 / 2 + c1 * math.cos(0.7) + c2 * math.cos(1.7))


def test_isf_rms_equals_sampled_rms():
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    values = 0.1 + np.sin(phases) ** 3
    fit = isf.fourier_fit(phases, values, 5)
    assert isf.isf_rms(fit) == pytest.approx(math.sqrt(np.mean(values ** 2)), rel=1e-9)


def test_clustered_kicks_fail_the_fit():
    with pytest.raises(IsfError):
        isf.fourier_fit(np.full(20, 1.0), np.ones(20), 3)
    with pytest.raises(IsfError):
        isf.fourier_fit(np.linspace(0, 6, 7), np.ones(7), 3)


# ==============================================================================
# Phase noise against the paper
# ==============================================================================

def test_white_noise_level_of_the_paper():
    # L = Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2) with L = S_phi / 2.
    gamma_rms, current, q_max, offset = 1 / math.sqrt(2), 1e-22, 1e-12, 1e6
    paper = 10 * math.log10(gamma_rms ** 2 * current
                            / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))
    s_phi = isf.white_phase_noise(np.array([offset]), gamma_rms, current, q_max)
    assert float(noise.ssb_from_phase_psd(s_phi)[0]) == pytest.approx(paper, abs=1e-9)
    assert paper == pytest.approx(-121.984, abs=1e-3)


def test_white_noise_of_a_tank_is_leesons():
    # Parallel R across the ideal tank: 4kT/R with Gamma_rms = 1/sqrt(2) gives
    # L = kT / (R C^2 V^2 dw^2), Leeson's 2kT/Ps (w0 / 2 Q dw)^2 with Ps = V^2/2R.
    temperature, resistance, offset = 300.0, 500.0, 1e6
    kt = BOLTZMANN * temperature
    omega0, delta = 2 * math.pi * F0, 2 * math.pi * offset
    quality = omega0 * resistance * CAPACITANCE
    leeson = 2 * kt / (AMPLITUDE ** 2 / (2 * resistance)) * (omega0 / (2 * quality * delta)) ** 2

    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.05
    gamma_rms = isf.isf_rms(isf.fourier_fit(phases, tank_isf(phases), 4))
    s_phi = isf.white_phase_noise(np.array([offset]), gamma_rms, 4 * kt / resistance, Q_MAX)
    assert float(s_phi[0]) / 2 == pytest.approx(leeson, rel=0.02)


def test_flicker_level_and_corner_of_the_paper():
    # L = (i^2/df) c0^2 / (8 q_max^2 dw^2) (w_1/f / dw), and the 1/f^3 corner
    # is w_1/f (c0^2/4) / Gamma_rms^2.
    white, corner_1f, q_max = 1e-22, 2e6, 1e-12
    c0, gamma_rms = 0.2, 0.7
    f = np.geomspace(1e3, 1e8, 501)
    paper = 10 * np.log10(white * c0 ** 2 / (8 * q_max ** 2 * (2 * np.pi * f) ** 2)
                          * corner_1f / f)
    flicker = isf.baseband_phase_noise(f, c0 / 2, white * corner_1f / f, q_max)
    assert noise.ssb_from_phase_psd(flicker) == pytest.approx(paper, abs=1e-9)

    white_part = isf.white_phase_noise(f, gamma_rms, white, q_max)
    expected = corner_1f * (c0 / 2) ** 2 / gamma_rms ** 2
    assert isf.corner(f, flicker, white_part) == pytest.approx(expected, rel=1e-3)


def test_corner_needs_a_crossing():
    f = np.geomspace(1e3, 1e6, 10)
    with pytest.raises(IsfError):
        isf.corner(f, np.full(10, 1.0), np.full(10, 2.0))
    with pytest.raises(IsfError):
        isf.corner(f, np.full(10, 2.0), np.full(10, 1.0))


def test_ssb_is_half_of_s_phi():
    assert float(noise.ssb_from_phase_psd(np.array([2e-12]))[0]) == pytest.approx(-120.0)


# ==============================================================================
# Cyclostationary sources
# ==============================================================================

def test_effective_isf_of_a_stationary_source_is_the_isf():
    gamma = np.sin(np.linspace(0, 2 * np.pi, 8, endpoint=False))
    effective, peak = isf.effective_isf(gamma, np.full(8, 3e-22))
    assert effective == pytest.approx(gamma)
    assert peak == pytest.approx(3e-22)


def test_effective_isf_is_gamma_times_alpha():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    gamma = np.cos(phases)
    alpha = 0.5 * (1 + np.cos(phases))
    levels = 2e-22 * alpha ** 2
    effective, peak = isf.effective_isf(gamma, levels)
    assert effective == pytest.approx(gamma * alpha)
    assert peak == pytest.approx(2e-22)
    # Gamma_eff,dc = mean(cos x (1 + cos x)/2) = 1/4
    assert np.mean(effective) == pytest.approx(0.25)


def test_effective_isf_by_frequency_columns():
    gamma = np.array([1.0, -1.0, 0.5])
    levels = np.array([[1.0, 4.0], [4.0, 4.0], [0.0, 1.0]])
    effective, peak = isf.effective_isf(gamma, levels)
    assert peak == pytest.approx([4.0, 4.0])
    assert effective[:, 0] == pytest.approx([0.5, -1.0, 0.0])
    assert effective[:, 1] == pytest.approx([1.0, -1.0, 0.25])


def test_effective_isf_of_bad_levels_fails():
    with pytest.raises(IsfError):
        isf.effective_isf(np.ones(3), np.array([1.0, -1.0, 1.0]))
    with pytest.raises(IsfError):
        isf.effective_isf(np.ones(3), np.zeros(3))
    with pytest.raises(IsfError):
        isf.effective_isf(np.ones(3), np.ones(4))


# ==============================================================================
# Noise densities
# ==============================================================================

def test_density_between_points_follows_a_power_law():
    f = np.array([1e3, 1e4, 1e5])
    psd = 1e-18 * (1e3 / f) ** 0.8
    assert isf.density_at(f, psd, [3e3, 5e4]) == pytest.approx(
        1e-18 * (1e3 / np.array([3e3, 5e4])) ** 0.8, rel=1e-9)


def test_density_of_each_bias_point():
    f = np.array([1e3, 1e5])
    psd = np.array([[1e-18, 1e-20], [4e-18, 4e-18]])
    values = isf.density_at(f, psd, [1e4])
    assert values[:, 0] == pytest.approx([1e-19, 4e-18])


def test_density_outside_the_grid_or_not_positive_fails():
    f = np.array([1e3, 1e4, 1e5])
    with pytest.raises(IsfError):
        isf.density_at(f, np.ones(3), [2e5])
    with pytest.raises(IsfError):
        isf.density_at(f, np.array([1.0, 0.0, 1.0]), [2e3])
    with pytest.raises(IsfError):
        isf.density_at(f, np.ones(2), [2e3])
