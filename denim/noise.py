# ==============================================================================
# noise.py : noise transfers and timing jitter of the loop
# ==============================================================================

import math

import numpy as np

from denim import loop_model

BOLTZMANN      = 1.380649e-23

# Jitter band and carrier of the specification's row
BAND_LOW_HZ    = 10e3
BAND_HIGH_HZ   = 62.5e6
CARRIER_N      = 32

# The reference is taken as a 125 MHz crystal oscillator whose phase noise is
# its floor alone, -150 dBc/Hz at every offset in the band. Close-in crystal
# noise lies below 10 kHz or far under the floor once multiplied by N.
REFERENCE_FLOOR_DBC = -150.0

GRID_POINTS    = 4000

# A node spectrum must fall faster than 1/f by this margin at its last
# point, and its extrapolated tail hold less than this share of its power.
ROLL_OFF_MARGIN = 0.1
ROLL_OFF_SHARE  = 0.05

# Sinc lobes of a gated source's window counted in full
GATE_LOBES     = 10


class NoiseError(ValueError):
    pass


# ==============================================================================
# Spectra
# ==============================================================================

def phase_psd_from_ssb(l_dbc_per_hz):
    """S_phi in rad^2/Hz, one-sided, from L(f) = S_phi / 2."""
    level = np.asarray(l_dbc_per_hz, dtype=float)
    if not np.all(np.isfinite(level)):
        raise NoiseError("phase noise level is not finite")
    return 2 * 10 ** (level / 10)


def ssb_from_phase_psd(s_phi):
    s_phi = _spectrum(s_phi, "S_phi")
    if np.any(s_phi <= 0):
        raise NoiseError("S_phi must be positive to be given in dBc/Hz")
    return 10 * np.log10(s_phi / 2)


def reference_source(f):
    """Phase noise of the reference crystal oscillator, rad^2/Hz at 125 MHz."""
    f = _grid(f)
    return np.full(f.shape, float(phase_psd_from_ssb(REFERENCE_FLOOR_DBC)))


def resistor_noise(params, temperature_c):
    """Thermal noise voltage of R2, V^2/Hz one-sided."""
    kelvin = float(temperature_c) + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise NoiseError(f"temperature {temperature_c} degC is not physical")
    return 4 * BOLTZMANN * kelvin * params.r2_ohm


def _grid(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise NoiseError("frequency grid must be a vector of two or more points")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise NoiseError("frequency grid must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("frequency grid must be increasing")
    return f


def _spectrum(s, name, size=None):
    s = np.asarray(s, dtype=float)
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError(f"{name} must be finite and not negative")
    if size is not None and s.shape != (size,):
        raise NoiseError(f"{name} has shape {s.shape}, the grid has {size} points")
    return s


def band_grid(f_low=BAND_LOW_HZ, f_high=BAND_HIGH_HZ, points=GRID_POINTS):
    if not 0 < f_low < f_high:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is empty")
    return np.geomspace(f_low, f_high, points)


# ==============================================================================
# Block sources
# ==============================================================================

def resample(f_from, s_from, f):
    """A measured spectrum at the frequencies f, straight between points on log-log axes."""
    f_from = _grid(f_from)
    s_from = _spectrum(s_from, "spectrum", f_from.size)
    f = np.asarray(f, dtype=float)
    if np.any(s_from <= 0):
        raise NoiseError("a measured spectrum must be positive to be resampled")
    if not np.all(np.isfinite(f)) or np.any(f < f_from[0]) or np.any(f > f_from[-1]):
        raise NoiseError(f"frequencies from {np.min(f):g} to {np.max(f):g} Hz are not inside "
                         f"the measured {f_from[0]:g} to {f_from[-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(f_from), np.log(s_from)))


def folded_spectrum(f_node, s_node, f, f_sample):
    """Noise of a node read once a sample period, one-sided on the grid f.

    The in-band density is kept, and everything above half the sample rate
    folds down as a white floor of 2/f_sample times its power. That floor
    holds when the node spectrum is smooth over one sample rate up there.
    """
    f_node = _grid(f_node)
    s_node = _spectrum(s_node, "node spectrum", f_node.size)
    if not math.isfinite(f_sample) or f_sample <= 0:
        raise NoiseError(f"sample rate {f_sample} Hz is not positive")
    top = f_node[-1]
    if top <= 10 * f_sample:
        raise NoiseError(f"node spectrum ends at {top:g} Hz, within a decade of the "
                         "sample rate")
    above = integrated_power(f_node, s_node, f_sample / 2, top)

    # Tail past the last point, on the slope of the last decade
    last = _power_law_value(f_node, s_node, top / 10)
    if last <= 0 or s_node[-1] <= 0:
        raise NoiseError("node spectrum reaches zero in its last decade")
    exponent = math.log10(s_node[-1] / last)
    if exponent > -1 - ROLL_OFF_MARGIN:
        raise NoiseError(f"node spectrum falls as f^{exponent:.2f} at {top:g} Hz, "
                         "not faster than 1/f, so its power past the run is unbounded")
    beyond = s_node[-1] * top / (-exponent - 1)
    if beyond > ROLL_OFF_SHARE * above:
        raise NoiseError(f"{beyond / (above + beyond):.0%} of the node noise lies past "
                         f"{top:g} Hz; the run stops short of the roll-off")
    return resample(f_node, s_node, f) + 2 * (above + beyond) / f_sample


def edge_weight(f, edge_time_s):
    """Share of the node noise at f that moves a crossing.

    The crossing averages the node noise over the edge. That average is
    taken as a single pole with its noise bandwidth, 1/(2 t_edge).
    """
    edge_time = float(edge_time_s)
    if not math.isfinite(edge_time) or edge_time <= 0:
        raise NoiseError(f"edge time {edge_time_s} s is not positive")
    return 1 / (1 + (np.pi * np.asarray(f, dtype=float) * edge_time) ** 2)


def timing_noise(f_node, s_volt, slope_v_per_s, edge_time_s, f, f_sample):
    """Edge timing noise in s^2/Hz, the folded node noise over the edge slope squared."""
    slope = _slope(slope_v_per_s)
    weighted = _spectrum(s_volt, "node spectrum") * edge_weight(f_node, edge_time_s)
    return folded_spectrum(f_node, weighted, f, f_sample) / slope ** 2


def edge_jitter_s(f_node, s_volt, slope_v_per_s, edge_time_s):
    """rms timing error of one edge, the node's noise over the slope."""
    f_node = _grid(f_node)
    slope = _slope(slope_v_per_s)
    weighted = _spectrum(s_volt, "node spectrum", f_node.size) * edge_weight(f_node,
                                                                             edge_time_s)
    return math.sqrt(integrated_power(f_node, weighted, f_node[0], f_node[-1])) / slope


def _slope(slope_v_per_s):
    slope = abs(float(slope_v_per_s))
    if not math.isfinite(slope) or slope == 0:
        raise NoiseError(f"edge slope {slope_v_per_s} V/s is not usable")
    return slope


def phase_from_timing(s_time, f_edge):
    """Phase noise in rad^2/Hz of edges at f_edge with timing noise s_time."""
    if not math.isfinite(f_edge) or f_edge <= 0:
        raise NoiseError(f"edge rate {f_edge} Hz is not positive")
    return (2 * np.pi * f_edge) ** 2 * _spectrum(s_time, "timing noise")


def gated_spectrum(f_node, s_node, f, f_ref, on_time_s):
    """Noise of a source that conducts on_time_s of every period, one-sided on f.

    The source times a window of duty d has the spectrum
    sum over k of |c_k|^2 S(|f - k f_ref|), with |c_k|^2 = d^2 sinc^2(k d).
    White noise keeps d of its density, and noise slow against the period
    keeps d^2. Lobes past GATE_LOBES / d, or past the measured grid, are
    taken at the level of the last harmonic used.
    """
    f_node = _grid(f_node)
    s_node = _spectrum(s_node, "node spectrum", f_node.size)
    f = _grid(f)
    duty = float(on_time_s) * float(f_ref)
    if not math.isfinite(duty) or not 0 < duty <= 1:
        raise NoiseError(f"on-time {on_time_s} s at {f_ref} Hz is not a duty in (0, 1]")
    if f[-1] > f_ref / 2:
        raise NoiseError(f"grid reaches {f[-1]:g} Hz, past half the period rate")
    count = min(math.ceil(GATE_LOBES / duty), int((f_node[-1] - f[-1]) // f_ref))
    if count < 1:
        raise NoiseError("node spectrum ends below the first harmonic")

    harmonics = np.arange(1, count + 1)[:, None] * f_ref
    weights = duty ** 2 * np.sinc(np.arange(1, count + 1) * duty) ** 2
    lower = resample(f_node, s_node, (harmonics - f).ravel()).reshape(count, f.size)
    upper = resample(f_node, s_node, (harmonics + f).ravel()).reshape(count, f.size)
    spectrum = duty ** 2 * resample(f_node, s_node, f) + weights @ (lower + upper)

    # Lobes past the last harmonic
    rest = (duty - duty ** 2) / 2 - float(np.sum(weights))
    return spectrum + 2 * max(rest, 0.0) * upper[-1]


# ==============================================================================
# Transfers to the oscillator phase
# ==============================================================================

# Each returns |transfer|^2 from the source's own unit to rad^2 of the
# oscillator phase. The reference and divider act at the PFD input, so they
# reach the output as N^2 |H|^2.

def reference_transfer(params, f, sampled=True):
    return params.n ** 2 * np.abs(loop_model.closed_loop_h(params, _grid(f), sampled)) ** 2


def divider_transfer(params, f, sampled=True):
    return reference_transfer(params, f, sampled)


def oscillator_transfer(params, f, sampled=True):
    return np.abs(loop_model.error_e(params, _grid(f), sampled)) ** 2


def detector_transfer(params, f, sampled=True):
    """Timing noise of the reference buffer and PFD, rad^2/Hz at the PFD input."""
    return reference_transfer(params, f, sampled)


def pump_transfer(params, f, sampled=True):
    """Pump noise current in A^2/Hz, referred to the PFD by Kd = Icp g / 2 pi."""
    detector_gain = params.icp_a * params.pump_slope / (2 * np.pi)
    h = loop_model.closed_loop_h(params, _grid(f), sampled)
    return np.abs(params.n * h / detector_gain) ** 2


def resistor_transfer(params, f, sampled=True):
    """Noise voltage in series with R2, through C3's divider and the oscillator."""
    f = _grid(f)
    s = 2j * np.pi * f
    if params.c3_f > 0:
        c3 = 1 / (s * params.c3_f)
        divider = c3 / (params.r2_ohm + 1 / (s * params.c2_f) + c3)
    else:
        divider = np.ones_like(s)
    oscillator = 2 * np.pi * loop_model.oscillator_gain(params, f) / s
    e = loop_model.error_e(params, f, sampled)
    return np.abs(divider * oscillator * e) ** 2


def tracker_transfer(params, f, sampled=True):
    """Tracker noise referred to its input, V^2/Hz: the output current over gm squared.

    A current i into Ct moves the frequency by Kt i / (s Ct), and Kt gm / Ct
    is Kvco w_t, so the input-referred voltage reaches the phase as
    2 pi Kvco w_t / s^2, then through E. With the tracker off it is zero.
    """
    f = _grid(f)
    s = 2j * np.pi * f
    path = 2 * np.pi * params.kvco_hz_per_v * params.tracking_rad_s / s ** 2
    return np.abs(path * loop_model.error_e(params, f, sampled)) ** 2


# ==============================================================================
# Integration and jitter (Gardner, Phaselock Techniques, appendix 7E)
# ==============================================================================

def integrated_power(f, s, f_low, f_high):
    """Integral of a one-sided spectrum from f_low to f_high.

    Each grid interval is taken as a power law, which is exact for the
    f^-n shapes of phase noise; an interval that touches zero is linear.
    """
    f = _grid(f)
    s = _spectrum(s, "spectrum", f.size)
    if not f[0] <= f_low < f_high <= f[-1]:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz is not inside the grid "
                         f"{f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f_low) & (f < f_high)
    points = np.concatenate(([f_low], f[inside], [f_high]))
    values = np.array([_power_law_value(f, s, x) for x in points])

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def _power_law_value(f, s, x):
    index = int(np.clip(np.searchsorted(f, x), 1, f.size - 1))
    f1, f2, s1, s2 = f[index - 1], f[index], s[index - 1], s[index]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (x - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (math.log(x / f1) / math.log(f2 / f1))


def rms_jitter_s(f, s_phi, f_carrier, f_low=BAND_LOW_HZ, f_high=BAND_HIGH_HZ):
    """Absolute jitter, sigma_phi / (2 pi f0)."""
    if not math.isfinite(f_carrier) or f_carrier <= 0:
        raise NoiseError(f"carrier {f_carrier} Hz is not positive")
    return math.sqrt(integrated_power(f, s_phi, f_low, f_high)) / (2 * np.pi * f_carrier)


def period_jitter_s(f, s_phi, f_carrier, interval_s, f_low, f_high):
    """Jitter of an interval: S_phi weighted by 4 sin^2(pi f tau)."""
    f = _grid(f)
    if not math.isfinite(interval_s) or interval_s <= 0:
        raise NoiseError(f"interval {interval_s} s is not positive")
    weighted = 4 * np.sin(np.pi * f * interval_s) ** 2 * _spectrum(s_phi, "S_phi", f.size)
    return rms_jitter_s(f, weighted, f_carrier, f_low, f_high)


# ==============================================================================
# Budget
# ==============================================================================

TRANSFERS = {"reference":  reference_transfer,
             "detector":   detector_transfer,
             "divider":    divider_transfer,
             "oscillator": oscillator_transfer,
             "pump":       pump_transfer,
             "resistor":   resistor_transfer,
             "tracker":    tracker_transfer}


def output_phase_noise(params, f, sources, sampled=True):
    """Oscillator phase noise of each source, rad^2/Hz, keyed as the sources.

    A source is a spectrum on the grid f, in the unit its transfer takes.
    """
    f = _grid(f)
    unknown = sorted(set(sources) - set(TRANSFERS))
    if unknown:
        raise NoiseError(f"no transfer for the sources {unknown}")
    if not sources:
        raise NoiseError("no noise sources given")
    return {name: TRANSFERS[name](params, f, sampled) * _spectrum(source, name, f.size)
            for name, source in sources.items()}


def jitter_budget(params, f, sources, f_low=BAND_LOW_HZ, f_high=BAND_HIGH_HZ, sampled=True):
    """rms jitter of each source and their root sum of squares, in s."""
    carrier = params.n * params.f_ref_hz
    shares = output_phase_noise(params, f, sources, sampled)
    budget = {name: rms_jitter_s(f, share, carrier, f_low, f_high)
              for name, share in shares.items()}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    return budget
