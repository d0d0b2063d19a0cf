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
    oscillator = 2 * np.pi * params.kvco_hz_per_v / s
    e = loop_model.error_e(params, f, sampled)
    return np.abs(divider * oscillator * e) ** 2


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
             "divider":    divider_transfer,
             "oscillator": oscillator_transfer,
             "pump":       pump_transfer,
             "resistor":   resistor_transfer}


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
