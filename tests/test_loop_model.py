# ==============================================================================
# test_loop_model.py : known answers of the loop model and noise
# ==============================================================================

import dataclasses
import math
import pathlib
import sys

import control
import numpy as np
import pytest
from scipy import integrate

from denim import loop_model, noise
from denim.loop_model import LoopParameters, ModelError
from denim.noise import NoiseError

NOMINAL = dict(icp_a=400e-6, pump_slope=1.0, kvco_hz_per_v=150e6, n=32,
               r2_ohm=10.6e3, c2_f=22.4e-12, c3_f=1.18e-12)


def second_order(zeta, k_hz=1e6, f_ref_hz=125e6):
    """Type-2 loop with C3 = 0, so K = Icp Kvco R2 / N and wn^2 = Icp Kvco / (N C2)."""
    k = 2 * np.pi * k_hz
    wn = k / (2 * zeta)
    icp, r2 = 1e-3, 1e3
    kvco = k / (icp * r2)
    return LoopParameters(icp_a=icp, pump_slope=1.0, kvco_hz_per_v=kvco, n=1, r2_ohm=r2,
                          c2_f=icp * kvco / wn ** 2, c3_f=0.0, f_ref_hz=f_ref_hz)


def peak_placed(b=20.0, **changes):
    """Third-order loop with K at the geometric mean of zero and pole."""
    values = dict(NOMINAL, c3_f=NOMINAL["c2_f"] / (b - 1), **changes)
    params = LoopParameters(**values)
    target = 1 / math.sqrt(params.tau2_s * params.tau3_s)
    kvco = params.kvco_hz_per_v * target / params.gain_k
    return dataclasses.replace(params, kvco_hz_per_v=kvco)


# ==============================================================================
# Second-order type-2 loop (Gardner, Phaselock Techniques, section 3.2)
# ==============================================================================

@pytest.mark.parametrize("zeta, ratio, margin", [(0.707, 1.099, 65.5), (1.0, 1.029, 76.3)])
def test_second_order_crossover_and_margin(zeta, ratio, margin):
    params = second_order(zeta)
    k = 2 * zeta * math.sqrt(params.icp_a * params.kvco_hz_per_v / (params.n * params.c2_f))
    assert params.gain_k == pytest.approx(k, rel=1e-12)
    crossover = 2 * np.pi * loop_model.crossover_hz(params, sampled=False)
    assert crossover / k == pytest.approx(ratio, abs=6e-4)
    assert loop_model.phase_margin_deg(params, sampled=False) == pytest.approx(margin, abs=0.06)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_noise_bandwidth(zeta):
    params = second_order(zeta)
    wn = params.gain_k / (2 * zeta)
    expected = wn * (zeta + 1 / (4 * zeta)) / 2

    def power(f):
        return abs(loop_model.closed_loop_h(params, f, sampled=False)) ** 2

    # Octave pieces, because |H|^2 spans decades
    edges = np.geomspace(1e-6, 1e5, 80) * params.gain_k
    total = edges[0] + sum(integrate.quad(power, a, b, limit=200)[0]
                           for a, b in zip(edges[:-1], edges[1:]))
    assert total == pytest.approx(expected, rel=1e-4)

    grid = np.geomspace(edges[0], edges[-1], 20000)
    summed = edges[0] + noise.integrated_power(grid, power(grid), grid[0], grid[-1])
    assert summed == pytest.approx(expected, rel=1e-3)


def test_sampled_tends_to_continuous():
    gaps = []
    for f_ref in (125e6, 1.25e9, 12.5e9):
        params = LoopParameters(**dict(NOMINAL, f_ref_hz=f_ref))
        crossover = (loop_model.crossover_hz(params) / loop_model.crossover_hz(params, False))
        margin = loop_model.phase_margin_deg(params) - loop_model.phase_margin_deg(params, False)
        gaps.append((abs(crossover - 1), abs(margin)))
    assert all(later[1] < earlier[1] for earlier, later in zip(gaps, gaps[1:]))
    assert gaps[-1][0] < 1e-5 and gaps[-1][1] < 1e-3
    assert 0.1 < gaps[0][1] < 1.0


# ==============================================================================
# Third-order filter (Gardner, Phaselock Techniques, section 12.3)
# ==============================================================================

def test_filter_impedance_matches_network():
    params = LoopParameters(**NOMINAL)
    f = np.geomspace(1e3, 1e9, 50)
    s = 2j * np.pi * f
    branch = params.r2_ohm + 1 / (s * params.c2_f)
    shunt = 1 / (s * params.c3_f)
    network = branch * shunt / (branch + shunt)
    assert loop_model.filter_impedance(params, f) == pytest.approx(network, rel=1e-12)
    assert params.pole_ratio == pytest.approx(1 + 22.4 / 1.18, rel=1e-12)


def test_gain_carries_the_pole_ratio_factor():
    # Between zero and pole the filter is R2 (b - 1)/b, so with K placed at
    # the geometric mean the crossover is exactly K. Dropping (b - 1)/b moves
    # it by 5% at b = 20.
    for b in (4.0, 20.0):
        params = peak_placed(b)
        expected = (params.icp_a * params.kvco_hz_per_v * params.r2_ohm * (b - 1) / b
                    / params.n)
        assert params.gain_k == pytest.approx(expected, rel=1e-12)
        crossover = 2 * np.pi * loop_model.crossover_hz(params, sampled=False)
        assert crossover == pytest.approx(params.gain_k, rel=1e-6)
        peak = math.degrees(math.atan((b - 1) / (2 * math.sqrt(b))))
        assert loop_model.phase_margin_deg(params, sampled=False) == pytest.approx(peak, abs=1e-4)


def test_nominal_design():
    params = LoopParameters(**NOMINAL)
    assert loop_model.crossover_hz(params, False) == pytest.approx(3.0e6, rel=0.01)
    assert loop_model.phase_margin_deg(params, False) == pytest.approx(64.8, abs=0.1)


def test_crossover_scales_with_pump_slope():
    low = LoopParameters(**dict(NOMINAL, pump_slope=0.9))
    high = LoopParameters(**dict(NOMINAL, pump_slope=1.1))
    assert loop_model.crossover_hz(low) < loop_model.crossover_hz(high)
    assert loop_model.crossover_hz(high) / loop_model.crossover_hz(low) == pytest.approx(
        1.1 / 0.9, rel=0.06)


def test_delay_costs_its_phase():
    plain = LoopParameters(**NOMINAL)
    late = LoopParameters(**dict(NOMINAL, divider_delay_s=1e-9, on_time_s=0.4e-9))
    crossover = loop_model.crossover_hz(plain, False)
    expected = 360 * crossover * 1.2e-9
    drop = (loop_model.phase_margin_deg(plain, False)
            - loop_model.phase_margin_deg(late, False))
    assert drop == pytest.approx(expected, rel=1e-6)

    # The sampled loop's images turn less with the delay than the baseband term.
    drop = loop_model.phase_margin_deg(plain) - loop_model.phase_margin_deg(late)
    assert 0.6 * expected < drop < expected


# ==============================================================================
# Sampled loop
# ==============================================================================

@pytest.mark.parametrize("delay", [0.0, 1.5e-9])
def test_sampled_open_loop_is_the_aliased_sum(delay):
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=delay))
    f = np.array([1e5, 1e6, 3e6, 2e7, 5e7])
    images = np.arange(-4000, 4001) * params.f_ref_hz
    aliased = [np.sum(loop_model.open_loop_continuous(params, np.abs(x + images))
                      * np.where(x + images < 0, 0, 1))
               for x in f]
    # The continuous response at negative frequencies is the conjugate.
    for index, x in enumerate(f):
        negative = images[x + images < 0] + x
        aliased[index] += np.sum(np.conj(loop_model.open_loop_continuous(params, -negative)))
    assert loop_model.open_loop(params, f) == pytest.approx(np.array(aliased), rel=2e-4)


def test_h_plus_e_is_one():
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=0.7e-9, on_time_s=0.2e-9))
    f = np.geomspace(1e3, 62.5e6, 300)
    for sampled in (True, False):
        total = (loop_model.closed_loop_h(params, f, sampled)
                 + loop_model.error_e(params, f, sampled))
        assert total == pytest.approx(np.ones(f.size), abs=1e-12)
        assert abs(loop_model.closed_loop_h(params, 1e3, sampled)) == pytest.approx(1, abs=1e-4)
        assert abs(loop_model.error_e(params, 62.4e6, sampled)) > 0.9


def test_step_response():
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9))
    error = loop_model.step_response(params, 500e-12, 400)
    assert error.shape == (400,)
    assert error[0] == pytest.approx(500e-12, rel=1e-12)

    # First correction: Icp g Kvco T w(T - td) / N
    t = params.period_s - params.loop_delay_s
    lead = params.tau2_s - params.tau3_s
    w = (t + lead * (1 - math.exp(-t / params.tau3_s))) / params.c_total_f
    first = params.icp_a * params.kvco_hz_per_v * params.period_s * w / params.n
    assert error[1] == pytest.approx(500e-12 * (1 - first), rel=1e-9)
    assert error[1] < error[0]
    assert abs(error[-1]) < 1e-3 * 500e-12
    assert loop_model.step_response(params, -500e-12, 400) == pytest.approx(-error, abs=1e-24)


def test_step_response_follows_the_gain():
    slow = loop_model.step_response(LoopParameters(**dict(NOMINAL, icp_a=200e-6)), 1e-9, 30)
    fast = loop_model.step_response(LoopParameters(**dict(NOMINAL, icp_a=800e-6)), 1e-9, 30)
    assert fast[3] < slow[3]


def test_step_response_without_frequency_error_is_unchanged():
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9))
    time = np.arange(200) * params.period_s
    plain = control.forced_response(control.feedback(1, loop_model.sampled_open_loop(params)),
                                    time, np.full(time.size, 500e-12))
    expected = np.asarray(plain.outputs, dtype=float).reshape(-1)
    error = loop_model.step_response(params, 500e-12, 200, initial_frequency_error_hz=0.0)
    assert np.array_equal(error, expected)


def test_frequency_step_settles_to_zero():
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9))
    offset = -4e6
    error = loop_model.step_response(params, 0.0, 2000, initial_frequency_error_hz=offset)

    # No charge at edge 0, so edge 1 carries one cycle of the slow oscillator
    drift = -params.period_s ** 2 * offset / params.n
    assert error[0] == 0.0
    assert error[1] == pytest.approx(drift, rel=1e-12)
    assert abs(error[-1]) < 1e-6 * drift

    # Type 2: the pump's whole charge takes vctrl to where the offset is cancelled
    charge = params.icp_a * params.pump_slope * np.sum(error)
    assert charge == pytest.approx(-offset * params.c_total_f / params.kvco_hz_per_v, rel=1e-6)


def test_phase_and_frequency_steps_add():
    params = LoopParameters(**NOMINAL)
    both = loop_model.step_response(params, 300e-12, 100, initial_frequency_error_hz=2e6)
    phase = loop_model.step_response(params, 300e-12, 100)
    frequency = loop_model.step_response(params, 0.0, 100, initial_frequency_error_hz=2e6)
    assert both == pytest.approx(phase + frequency, abs=1e-21)


# ==============================================================================
# Tracking path
# ==============================================================================

def tracked(share=50.0, **changes):
    """The nominal loop with the tracker's crossover at fc / share."""
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9, **changes))
    crossover = loop_model.crossover_hz(params, sampled=False)
    return dataclasses.replace(params, tracking_rad_s=2 * np.pi * crossover / share)


def test_tracker_off_leaves_the_loop_unchanged():
    params = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9))
    assert params.tracking_rad_s == 0.0
    f = np.geomspace(1e4, 62e6, 40)
    polynomial = loop_model.sampled_open_loop(params)(np.exp(2j * np.pi * f * params.period_s))
    assert loop_model.open_loop(params, f) == pytest.approx(polynomial, rel=1e-9)


def test_tracker_multiplies_the_continuous_gain():
    params = tracked()
    plain = dataclasses.replace(params, tracking_rad_s=0.0)
    f = np.geomspace(1e2, 1e8, 30)
    s = 2j * np.pi * f
    expected = loop_model.open_loop_continuous(plain, f) * (1 + params.tracking_rad_s / s)
    assert loop_model.open_loop_continuous(params, f) == pytest.approx(expected, rel=1e-12)
    assert params.tracking_hz == pytest.approx(params.tracking_rad_s / (2 * np.pi), rel=1e-15)


def test_tracked_sampled_loop_holds_the_charge_integral():
    params = tracked()
    period, delay = params.period_s, params.loop_delay_s
    lead, tau3 = params.tau2_s - params.tau3_s, params.tau3_s
    t = np.arange(1, 41) * period - delay
    first = t + lead * (1 - np.exp(-t / tau3))
    second = t ** 2 / 2 + lead * t - lead * tau3 * (1 - np.exp(-t / tau3))
    scale = params.icp_a * params.pump_slope * params.kvco_hz_per_v * period / (
        params.n * params.c_total_f)
    expected = scale * (first + params.tracking_rad_s * second)

    # control's discrete impulse is 1/T high
    response = control.impulse_response(loop_model.sampled_open_loop(params),
                                        np.arange(41) * period)
    samples = np.asarray(response.outputs, dtype=float).reshape(-1) * period
    assert samples[0] == 0.0
    assert samples[1:] == pytest.approx(expected, rel=1e-9)

    f = np.geomspace(1e5, 62e6, 30)
    polynomial = loop_model.sampled_open_loop(params)(np.exp(2j * np.pi * f * period))
    assert loop_model.open_loop(params, f) == pytest.approx(polynomial, rel=1e-7)


def test_tracked_sampled_loop_tends_to_continuous():
    params = tracked()
    f = np.geomspace(1e2, 1e5, 10)
    ratio = loop_model.open_loop(params, f) / loop_model.open_loop(params, f, sampled=False)
    assert ratio == pytest.approx(np.ones(f.size), abs=1e-4)


def test_tracker_costs_its_phase():
    # At fc/50 the tracker's zero takes atan(1/50) = 1.146 deg at the crossover
    params = tracked()
    plain = dataclasses.replace(params, tracking_rad_s=0.0)
    drop = (loop_model.phase_margin_deg(plain, sampled=False)
            - loop_model.phase_margin_deg(params, sampled=False))
    assert drop == pytest.approx(math.degrees(math.atan(1 / 50)), abs=0.01)
    moved = loop_model.crossover_hz(params) / loop_model.crossover_hz(plain) - 1
    assert 0 < moved < 1e-3

    doubled = tracked(share=25.0)
    drop = (loop_model.phase_margin_deg(plain, sampled=False)
            - loop_model.phase_margin_deg(doubled, sampled=False))
    assert drop == pytest.approx(math.degrees(math.atan(1 / 25)), abs=0.03)


def test_frequency_ramp_error():
    # Type 2: a ramp R leaves -T (C2 + C3) R / (Icp g Kvco); the tracker takes it to zero
    ramp = 2e11
    plain = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9))
    error = loop_model.step_response(plain, 0.0, 3000, frequency_ramp_hz_per_s=ramp)
    held = -plain.period_s * plain.c_total_f * ramp / (
        plain.icp_a * plain.pump_slope * plain.kvco_hz_per_v)
    assert error[-1] == pytest.approx(held, rel=1e-3)
    assert error[0] == 0.0 and error[1] == 0.0
    assert error[2] == pytest.approx(-plain.period_s ** 3 * ramp / plain.n, rel=1e-12)

    params = tracked()
    cycles = int(30 / (params.tracking_rad_s * params.period_s))
    error = loop_model.step_response(params, 0.0, cycles, frequency_ramp_hz_per_s=ramp)
    assert np.min(error) < 0.5 * held
    assert abs(error[-1]) < 1e-3 * abs(held)

    rising = loop_model.step_response(params, 0.0, 500, frequency_ramp_hz_per_s=ramp)
    falling = loop_model.step_response(params, 0.0, 500, frequency_ramp_hz_per_s=-ramp)
    assert falling == pytest.approx(-rising, abs=1e-24)


def test_error_response_is_the_step_response():
    params = tracked()
    disturbance = np.full(300, 400e-12)
    assert loop_model.error_response(params, disturbance) == pytest.approx(
        loop_model.step_response(params, 400e-12, 300), abs=1e-24)


@pytest.mark.parametrize("value", [-1.0, math.nan, math.inf, "slow", None])
def test_garbled_tracking_fails(value):
    with pytest.raises(ModelError):
        LoopParameters(**dict(NOMINAL, tracking_rad_s=value))


@pytest.mark.parametrize("ramp", [math.nan, math.inf, "fast", None])
def test_garbled_ramp_fails(ramp):
    with pytest.raises(ModelError):
        loop_model.step_response(LoopParameters(**NOMINAL), 0.0, 10,
                                 frequency_ramp_hz_per_s=ramp)


@pytest.mark.parametrize("disturbance", [[], [1e-12, math.nan], [math.inf]])
def test_garbled_disturbance_fails(disturbance):
    with pytest.raises(ModelError):
        loop_model.error_response(LoopParameters(**NOMINAL), disturbance)


# ==============================================================================
# Worst case
# ==============================================================================

def test_worst_case_in_both_orders():
    assert loop_model.worst_case([2.5, 3.3], low=2.4, high=3.6) == 2.5
    assert loop_model.worst_case([3.3, 2.5], low=2.4, high=3.6) == 2.5
    assert loop_model.worst_case([2.7, 3.55], low=2.4, high=3.6) == 3.55
    assert loop_model.worst_case([3.55, 2.7], low=2.4, high=3.6) == 3.55
    assert loop_model.worst_case([61.0, 57.5], low=55) == 57.5
    assert loop_model.worst_case([57.5, 61.0], low=55) == 57.5
    assert loop_model.worst_case([3.0, 3.9, 2.2], low=2.4, high=3.6) == 3.9


def test_worst_case_rejects_bad_input():
    with pytest.raises(ModelError):
        loop_model.worst_case([], low=1)
    with pytest.raises(ModelError):
        loop_model.worst_case([1.0, math.nan], low=1)
    with pytest.raises(ModelError):
        loop_model.worst_case([1.0])


# ==============================================================================
# Missing and garbled input
# ==============================================================================

@pytest.mark.parametrize("name, value", [("icp_a", math.nan), ("kvco_hz_per_v", -150e6),
                                         ("c2_f", 0.0), ("c3_f", -1e-12), ("n", 31.5),
                                         ("r2_ohm", "10k"), ("pump_slope", None),
                                         ("on_time_s", math.inf), ("divider_delay_s", 9e-9),
                                         ("n", True)])
def test_garbled_parameters_fail(name, value):
    with pytest.raises(ModelError):
        LoopParameters(**dict(NOMINAL, **{name: value}))


def test_missing_parameter_fails():
    values = dict(NOMINAL)
    del values["c3_f"]
    with pytest.raises(TypeError):
        LoopParameters(**values)


@pytest.mark.parametrize("cycles, initial", [(0, 1e-9), (2.5, 1e-9), (10, math.nan),
                                             (10, "fast")])
def test_garbled_step_fails(cycles, initial):
    with pytest.raises(ModelError):
        loop_model.step_response(LoopParameters(**NOMINAL), initial, cycles)


@pytest.mark.parametrize("offset", [math.inf, math.nan, "slow", None])
def test_garbled_frequency_step_fails(offset):
    with pytest.raises(ModelError):
        loop_model.step_response(LoopParameters(**NOMINAL), 1e-9, 10,
                                 initial_frequency_error_hz=offset)


def test_bad_frequency_fails():
    params = LoopParameters(**NOMINAL)
    with pytest.raises(ModelError):
        loop_model.open_loop(params, [1e6, -1e6])
    with pytest.raises(ModelError):
        loop_model.closed_loop_h(params, [math.nan])


def test_loop_without_crossover_fails():
    weak = LoopParameters(**dict(NOMINAL, icp_a=1e-15))
    with pytest.raises(ModelError):
        loop_model.crossover_hz(weak)


# ==============================================================================
# Noise transfers and jitter (Gardner, Phaselock Techniques, appendix 7E)
# ==============================================================================

def test_ssb_level_is_half_the_phase_spectrum():
    assert noise.phase_psd_from_ssb(-150.0) == pytest.approx(2e-15, rel=1e-12)
    assert noise.ssb_from_phase_psd(2e-15) == pytest.approx(-150.0, abs=1e-12)
    f = noise.band_grid()
    assert noise.reference_source(f) == pytest.approx(np.full(f.size, 2e-15), rel=1e-12)


def test_flat_spectrum_jitter():
    f = noise.band_grid()
    s0 = 1e-12
    expected = math.sqrt(s0 * (62.5e6 - 10e3)) / (2 * np.pi * 4e9)
    assert noise.rms_jitter_s(f, np.full(f.size, s0), 4e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.3145e-12, rel=1e-3)


def test_band_edges_between_grid_points():
    f = np.geomspace(1e3, 1e8, 50)
    s = np.full(f.size, 3e-13)
    assert noise.integrated_power(f, s, 12.3e3, 45.6e6) == pytest.approx(
        3e-13 * (45.6e6 - 12.3e3), rel=1e-9)


def test_white_fm_period_jitter():
    # S_phi = h / f^2 gives sigma_tau^2 = h tau / (2 f0^2).
    h, tau, carrier = 1e2, 1 / 4e9, 4e9
    f = np.geomspace(1e3 / tau * 1e-6, 1e4 / tau, 200000)
    jitter = noise.period_jitter_s(f, h / f ** 2, carrier, tau, f[0], f[-1])
    assert jitter == pytest.approx(math.sqrt(h * tau / (2 * carrier ** 2)), rel=2e-3)


def test_oscillator_noise_through_e():
    # S = a / f^2 through the second-order |E|^2 integrates to a pi^2 / (2 zeta wn).
    zeta = 0.707
    params = second_order(zeta, k_hz=1e5, f_ref_hz=1e12)
    wn = params.gain_k / (2 * zeta)
    f = np.geomspace(1e-4, 1e5, 40000) * params.gain_k
    a = 1e3
    shares = noise.output_phase_noise(params, f, {"oscillator": a / f ** 2}, sampled=False)
    total = noise.integrated_power(f, shares["oscillator"], f[0], f[-1])
    assert total == pytest.approx(a * np.pi ** 2 / (2 * zeta * wn), rel=2e-3)


def test_reference_noise_through_h():
    # White reference noise multiplies by N^2 and the noise bandwidth.
    zeta = 1.0
    params = dataclasses.replace(second_order(zeta, k_hz=1e5, f_ref_hz=1e12), n=8)
    params = dataclasses.replace(params, kvco_hz_per_v=params.kvco_hz_per_v * 8)
    wn = params.gain_k / (2 * zeta)
    f = np.geomspace(1e-4, 1e5, 40000) * params.gain_k
    s0 = 1e-14
    shares = noise.output_phase_noise(params, f, {"reference": np.full(f.size, s0),
                                                  "divider": np.full(f.size, s0)},
                                      sampled=False)
    expected = 64 * s0 * wn * (zeta + 1 / (4 * zeta)) / 2
    for name in ("reference", "divider"):
        assert noise.integrated_power(f, shares[name], f[0], f[-1]) == pytest.approx(
            expected, rel=2e-3)


def test_pump_and_resistor_transfers():
    params = LoopParameters(**dict(NOMINAL, pump_slope=0.9))
    # In band a pump current i looks like a timing error 2 pi i / (Icp g) at the PFD.
    low = noise.pump_transfer(params, [1e3, 2e3])[0]
    assert low == pytest.approx((32 * 2 * np.pi / (400e-6 * 0.9)) ** 2, rel=1e-4)

    # Far out of band E is one and the resistor drives vctrl through C3's divider.
    f = np.array([40e6, 50e6])
    s = 2j * np.pi * f
    divider = (1 / (s * params.c3_f)) / (params.r2_ohm + 1 / (s * params.c2_f)
                                         + 1 / (s * params.c3_f))
    open_oscillator = np.abs(divider * 2 * np.pi * params.kvco_hz_per_v / s) ** 2
    e = np.abs(loop_model.error_e(params, f)) ** 2
    assert noise.resistor_transfer(params, f) == pytest.approx(open_oscillator * e, rel=1e-12)
    assert noise.resistor_noise(params, 27) == pytest.approx(
        4 * 1.380649e-23 * 300.15 * 10.6e3, rel=1e-12)


def test_tracker_noise_reaches_the_phase_through_ct():
    # i into Ct: vtrack = i / (s Ct), df = Kt vtrack, phase 2 pi df / s, then E
    kt, gm, ct = 230e6, 2e-6, 15e-12
    base = LoopParameters(**dict(NOMINAL, divider_delay_s=0.5e-9))
    params = dataclasses.replace(base, tracking_rad_s=kt * gm / (base.kvco_hz_per_v * ct))
    f = noise.band_grid()
    current = 4 * noise.BOLTZMANN * 300 * gm * np.ones(f.size)
    shares = noise.output_phase_noise(params, f, {"tracker": current / gm ** 2})
    omega = 2 * np.pi * f
    expected = ((2 * np.pi * kt / (ct * omega ** 2)) ** 2 * current
                * np.abs(loop_model.error_e(params, f)) ** 2)
    assert shares["tracker"] == pytest.approx(expected, rel=1e-9)

    # A share of its own in the budget, zero with the tracker off
    budget = noise.jitter_budget(params, f, {"tracker": current / gm ** 2,
                                             "reference": noise.reference_source(f)})
    assert 0 < budget["tracker"] < budget["total"]
    off = noise.jitter_budget(base, f, {"tracker": current / gm ** 2})
    assert off["tracker"] == 0.0


def test_resistor_noise_takes_the_tracker_path():
    params = tracked()
    plain = dataclasses.replace(params, tracking_rad_s=0.0)
    f = np.array([1e4, 2e4])
    s = 2j * np.pi * f
    path = np.abs((1 + params.tracking_rad_s / s)
                  * loop_model.error_e(params, f) / loop_model.error_e(plain, f)) ** 2
    assert noise.resistor_transfer(params, f) == pytest.approx(
        noise.resistor_transfer(plain, f) * path, rel=1e-9)


def test_reference_floor_jitter_at_the_nominal_loop():
    params = LoopParameters(**NOMINAL)
    f = noise.band_grid()
    budget = noise.jitter_budget(params, f, {"reference": noise.reference_source(f)})
    assert 0.10e-12 < budget["reference"] < 0.16e-12
    assert budget["total"] == pytest.approx(budget["reference"], rel=1e-12)


@pytest.mark.parametrize("f, s, band", [
    ([1e3, 1e4, 1e5], [1.0, math.nan, 1.0], (2e3, 5e4)),
    ([1e3, 1e5, 1e4], [1.0, 1.0, 1.0], (2e3, 5e4)),
    ([1e3, 1e4, 1e5], [1.0, -1.0, 1.0], (2e3, 5e4)),
    ([1e3, 1e4, 1e5], [1.0, 1.0], (2e3, 5e4)),
    ([1e3, 1e4, 1e5], [1.0, 1.0, 1.0], (5e2, 5e4)),
    ([1e3, 1e4, 1e5], [1.0, 1.0, 1.0], (5e4, 2e3)),
    ([1e3], [1.0], (1e3, 1e3)),
])
def test_garbled_spectrum_fails(f, s, band):
    with pytest.raises(NoiseError):
        noise.integrated_power(f, s, *band)


def test_unknown_source_fails():
    params = LoopParameters(**NOMINAL)
    f = noise.band_grid()
    with pytest.raises(NoiseError):
        noise.output_phase_noise(params, f, {"crystal": np.ones(f.size)})
    with pytest.raises(NoiseError):
        noise.output_phase_noise(params, f, {})


# ==============================================================================
# Block measurements of the model bench
# ==============================================================================

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blockparams  # noqa: E402


def test_filter_fit_known_answer():
    f = np.geomspace(1e3, 1e9, 61)
    w = 2 * np.pi * f
    r2, c2, c3 = 10.6e3, 22.4e-12, 0.58e-12
    y = 1j * w * c3 + 1j * w * c2 / (1 + 1j * w * r2 * c2)
    assert blockparams.fit_filter(f, y) == pytest.approx((r2, c2, c3), rel=1e-6)
    swapped = 1j * w * c2 + 1j * w * c3 / (1 + 1j * w * r2 * c3)
    assert blockparams.fit_filter(f, swapped) == pytest.approx((r2, c3, c2), rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "negative"])
def test_filter_fit_rejects_garbled_runs(change):
    f = np.geomspace(1e3, 1e9, 61)
    w = 2 * np.pi * f
    y = 1j * w * 0.58e-12 + 1j * w * 22.4e-12 / (1 + 1j * w * 10.6e3 * 22.4e-12)
    if change == "nan":
        y[10] = np.nan
    elif change == "short":
        f, y = f[:10], y[:10]
    else:
        y = -y
    with pytest.raises(blockparams.BlockError):
        blockparams.fit_filter(f, y)


def lock_record(path, kvco, capacitance, drift=(0.0, 0.0), running=True):
    """Tank and vctrl port current of the lock-point run, as ngspice writes them."""
    rise, width, period, starts = blockparams.lock_timing()
    ramp, step = blockparams.LOCK_RAMP, blockparams.LOCK_STEP_V
    stop = starts[-1] + blockparams.LOCK_WINDOW
    t = np.arange(0.0, stop + 1e-12, 2e-12)
    phase_in = np.mod(t - rise, period)
    level = np.where(phase_in < ramp, phase_in / ramp,
                     np.where(phase_in < ramp + width, 1.0,
                              np.where(phase_in < 2 * ramp + width,
                                       1 - (phase_in - ramp - width) / ramp, 0.0)))
    vctrl = np.where(t < rise, -step, -step + 2 * step * level)
    centre = t - stop / 2
    frequency = 4e9 + kvco * vctrl + drift[0] * centre + drift[1] * centre ** 2
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(t) * frequency[1:])))
    swing = 0.5 * np.sin(phase) if running else np.zeros_like(t)
    current = -capacitance * np.gradient(vctrl, t)
    rows = np.column_stack([t, 1.1 + swing, 1.1 - swing, current])
    header = "time v(tp) v(tn) i(vctrl)"
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")
    return starts


@pytest.mark.parametrize("kvco", [230e6, -80e6])
def test_lock_point_known_answer(tmp_path, kvco):
    # Start-up drift of 1 MHz/ns with curvature, as the tank shows it
    starts = lock_record(tmp_path / "point.txt", kvco, 0.5e-12, drift=(1e15, 2e22))
    point = blockparams.lock_point(tmp_path / "point.txt", starts)
    assert point["kvco_hz_per_v"] == pytest.approx(kvco, rel=0.01)
    assert point["port_capacitance_f"] == pytest.approx(0.5e-12, rel=0.01)
    assert point["tank_common_v"] == pytest.approx(1.1, abs=1e-6)


def test_lock_point_of_a_stopped_tank_fails(tmp_path):
    starts = lock_record(tmp_path / "point.txt", 230e6, 0.5e-12, running=False)
    with pytest.raises(blockparams.BlockError):
        blockparams.lock_point(tmp_path / "point.txt", starts)


def test_lock_point_without_record_fails(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        blockparams.lock_point(tmp_path / "missing.txt", blockparams.lock_timing()[3])
