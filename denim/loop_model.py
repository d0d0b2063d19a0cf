# ==============================================================================
# loop_model.py : phase-domain model of the sampled charge-pump loop
# ==============================================================================

import math
from dataclasses import dataclass, fields

import control
import numpy as np

# Lowest frequency of the crossover search, as a share of the reference
SEARCH_FLOOR  = 1e-7
SEARCH_POINTS = 2000


class ModelError(ValueError):
    pass


# ==============================================================================
# Parameters
# ==============================================================================

@dataclass(frozen=True)
class LoopParameters:
    icp_a:           float
    pump_slope:      float
    kvco_hz_per_v:   float
    n:               int
    r2_ohm:          float
    c2_f:            float
    c3_f:            float
    f_ref_hz:        float = 125e6
    on_time_s:       float = 0.0
    divider_delay_s: float = 0.0
    tracking_rad_s:  float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating,
                                                                 np.integer)):
                raise ModelError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
        for name in ("icp_a", "pump_slope", "kvco_hz_per_v", "r2_ohm", "c2_f", "f_ref_hz"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("c3_f", "on_time_s", "divider_delay_s", "tracking_rad_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")
        if self.n != int(self.n) or self.n < 1:
            raise ModelError(f"n must be a whole divide ratio, got {self.n}")
        if self.loop_delay_s >= self.period_s:
            raise ModelError(f"loop delay {self.loop_delay_s:g} s is not below the "
                             f"reference period {self.period_s:g} s")

    # Filter (Gardner, Phaselock Techniques, section 12.3)
    @property
    def c_total_f(self):
        return self.c2_f + self.c3_f

    @property
    def tau2_s(self):
        return self.r2_ohm * self.c2_f

    @property
    def tau3_s(self):
        return self.r2_ohm * self.c2_f * self.c3_f / self.c_total_f

    @property
    def pole_ratio(self):
        return math.inf if self.c3_f == 0 else 1 + self.c2_f / self.c3_f

    # Loop
    @property
    def period_s(self):
        return 1 / self.f_ref_hz

    @property
    def loop_delay_s(self):
        # The net charge of a small phase error arrives while both pump
        # branches switch, so it is placed at the middle of the on-time.
        return self.divider_delay_s + self.on_time_s / 2

    @property
    def tracking_hz(self):
        return self.tracking_rad_s / (2 * math.pi)

    @property
    def gain_k(self):
        """K in rad/s, the loop gain between zero and pole."""
        b = self.pole_ratio
        share = 1.0 if math.isinf(b) else (b - 1) / b
        return (self.icp_a * self.pump_slope * self.kvco_hz_per_v * self.r2_ohm * share
                / self.n)


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be finite and positive")
    return f


# ==============================================================================
# Continuous loop
# ==============================================================================

def filter_impedance(params, f):
    """Z(s) = (1 + s tau2) / (s (C2 + C3) (1 + s tau3)), in ohm."""
    s = 2j * np.pi * _frequencies(f)
    return (1 + s * params.tau2_s) / (s * params.c_total_f * (1 + s * params.tau3_s))


def oscillator_gain(params, f):
    """Kvco (1 + w_t / s): the tracker integrates vctrl onto its own varactor."""
    s = 2j * np.pi * _frequencies(f)
    return params.kvco_hz_per_v * (1 + params.tracking_rad_s / s)


def open_loop_continuous(params, f):
    """Averaged open loop, Icp g Kvco (1 + w_t / s) Z(s) exp(-s td) / (N s)."""
    s = 2j * np.pi * _frequencies(f)
    gain = params.icp_a * params.pump_slope * oscillator_gain(params, f) / params.n
    return gain * filter_impedance(params, f) / s * np.exp(-s * params.loop_delay_s)


# ==============================================================================
# Sampled loop
# ==============================================================================

def sampled_open_loop(params):
    """G(z) of the timing error, one pump charge Icp g dt a reference cycle.

    A charge q gives the filter voltage integral
    w(t) = (t + (tau2 - tau3) (1 - exp(-t/tau3))) / (C2 + C3), so the fb edge
    of cycle k moves by Icp g Kvco T w(kT - td) / N. The tracker adds
    w_t times the integral of w, whose samples at kT - td hold k^2, k, a
    constant and the same exponential.
    """
    period = params.period_s
    delay = params.loop_delay_s
    scale = params.icp_a * params.pump_slope * params.kvco_hz_per_v * period / (
        params.n * params.c_total_f)
    lead = params.tau2_s - params.tau3_s
    if params.tau3_s > 0:
        a = math.exp(-period / params.tau3_s)
        tail = lead * math.exp(-(period - delay) / params.tau3_s)
    else:
        a = tail = 0.0

    # Sum of T z^-1/(1 - z^-1)^2, (lead - td) z^-1/(1 - z^-1) and
    # -tail z^-1/(1 - a z^-1), over one denominator in powers of z
    ramp = period * np.polymul([1, 0], [1, -a])
    step = (lead - delay) * np.polymul([1, -1], [1, -a])
    decay = -tail * np.polymul([1, -1], [1, -1])
    numerator = ramp + step + decay
    denominator = np.polymul(np.polymul([1, -1], [1, -1]), [1, -a])
    if params.tracking_rad_s == 0:
        return control.TransferFunction(scale * numerator, denominator, period)

    # Tracking terms over (z - 1)^3 (z - a): (kT - td)^2 / 2, lead (kT - td),
    # -lead tau3 and lead tau3 exp(-(kT - td)/tau3)
    cube = np.polymul(denominator, [1, -1])
    square = period ** 2 / 2 * np.polymul(np.polymul([1, 0], [1, 1]), [1, -a])
    linear = (lead * period - period * delay) * np.polymul(np.polymul([1, 0], [1, -1]),
                                                            [1, -a])
    constant = (delay ** 2 / 2 - lead * delay - lead * params.tau3_s) * np.polymul(
        np.polymul([1, -1], [1, -1]), [1, -a])
    exponential = params.tau3_s * tail * np.polymul(np.polymul([1, -1], [1, -1]), [1, -1])
    tracking = square + linear + constant + exponential
    numerator = np.polyadd(np.polymul(numerator, [1, -1]), params.tracking_rad_s * tracking)
    return control.TransferFunction(scale * numerator, cube, period)


def sampled_open_loop_at(params, f):
    """G(z) of sampled_open_loop on the unit circle, term by term.

    Each term is taken over its own power of z - 1, from expm1, because the
    tracker's (z - 1)^3 cancels to rounding noise in one polynomial below
    about 10 kHz.
    """
    period = params.period_s
    delay = params.loop_delay_s
    scale = params.icp_a * params.pump_slope * params.kvco_hz_per_v * period / (
        params.n * params.c_total_f)
    lead = params.tau2_s - params.tau3_s
    if params.tau3_s > 0:
        a = math.exp(-period / params.tau3_s)
        tail = lead * math.exp(-(period - delay) / params.tau3_s)
    else:
        a = tail = 0.0
    near = np.expm1(2j * np.pi * _frequencies(f) * period)
    z = 1 + near
    decay = 1 / (near + (1 - a))
    g = period * z / near ** 2 + (lead - delay) / near - tail * decay
    if params.tracking_rad_s:
        constant = delay ** 2 / 2 - lead * delay - lead * params.tau3_s
        g = g + params.tracking_rad_s * (period ** 2 / 2 * z * (z + 1) / near ** 3
                                         + (lead - delay) * period * z / near ** 2
                                         + constant / near
                                         + params.tau3_s * tail * decay)
    return scale * g


def open_loop(params, f, sampled=True):
    if not sampled:
        return open_loop_continuous(params, f)
    return sampled_open_loop_at(params, f)


def closed_loop_h(params, f, sampled=True):
    g = open_loop(params, f, sampled)
    return g / (1 + g)


def error_e(params, f, sampled=True):
    return 1 / (1 + open_loop(params, f, sampled))


# ==============================================================================
# Crossover and margin
# ==============================================================================

def crossover_hz(params, sampled=True):
    """Lowest frequency of unity open-loop gain, below half the reference."""
    top = params.f_ref_hz / 2 * (1 - 1e-9)
    grid = np.geomspace(params.f_ref_hz * SEARCH_FLOOR, top, SEARCH_POINTS)
    level = np.log(np.abs(open_loop(params, grid, sampled)))
    if level[0] <= 0:
        raise ModelError(f"open-loop gain is below one at {grid[0]:g} Hz")
    below = np.flatnonzero(level <= 0)
    if below.size == 0:
        raise ModelError(f"open-loop gain stays above one up to {top:g} Hz")
    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])

    def excess(x):
        return math.log(abs(open_loop(params, math.exp(x), sampled)))

    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def phase_margin_deg(params, sampled=True):
    crossover = crossover_hz(params, sampled)
    phase = math.degrees(np.angle(open_loop(params, crossover, sampled)))
    return phase % 360 - 180


# ==============================================================================
# Step response
# ==============================================================================

def step_response(params, initial_error_s, cycles, initial_frequency_error_hz=0.0,
                  frequency_ramp_hz_per_s=0.0):
    """Timing error fb - ref at each reference edge after a phase and frequency step.

    Edge 0 sees exactly initial_error_s, before the first pump charge. An
    oscillator that starts initial_frequency_error_hz away from N f_ref, and
    drifts from there at frequency_ramp_hz_per_s, moves fb by -T^2 df / N a
    cycle until the pump has corrected it.
    """
    if isinstance(cycles, bool) or cycles != int(cycles) or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, got {cycles!r}")
    start = []
    for name, value in (("initial error", initial_error_s),
                        ("initial frequency error", initial_frequency_error_hz),
                        ("frequency ramp", frequency_ramp_hz_per_s)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} is {number}")
        start.append(number)
    initial, frequency_error, ramp = start

    period = params.period_s
    index = np.arange(int(cycles))
    frequency = frequency_error * index + ramp * period * index * (index - 1) / 2
    disturbance = initial - period ** 2 * frequency / params.n
    return error_response(params, disturbance)


def error_response(params, disturbance_s):
    """Timing error at each reference edge for an fb timing disturbance, one value a cycle."""
    disturbance = np.asarray(disturbance_s, dtype=float).reshape(-1)
    if disturbance.size < 1 or not np.all(np.isfinite(disturbance)):
        raise ModelError("the disturbance must hold finite values")
    error = control.feedback(1, sampled_open_loop(params))
    time = np.arange(disturbance.size) * params.period_s
    response = control.forced_response(error, time, disturbance)
    return np.asarray(response.outputs, dtype=float).reshape(-1)


# ==============================================================================
# Worst case
# ==============================================================================

def worst_case(values, low=None, high=None):
    """The value nearest to, or furthest beyond, the row's limits."""
    if low is None and high is None:
        raise ModelError("a worst case needs at least one limit")
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError(f"no finite values to pick a worst case from: {values}")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)
