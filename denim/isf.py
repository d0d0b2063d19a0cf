# ==============================================================================
# isf.py : impulse sensitivity function and oscillator phase noise
# ==============================================================================

# Relations of "A General Theory of Phase Noise in Electrical Oscillators"
# (Hajimiri and Lee, IEEE Journal of Solid-State Circuits, vol. 33, no. 2,
# 1998), from its sections on the impulse sensitivity function, on the
# sidebands of white and 1/f noise, and on cyclostationary sources; see also
# "Phaselock Techniques" (Gardner, 3rd ed.), chapter 9. Spectra are one-sided:
# a current noise density i^2 in A^2/Hz, the phase density S_phi in rad^2/Hz,
# and L = S_phi / 2.

import math

import numpy as np


class IsfError(ValueError):
    pass


def _vector(x, name, minimum=1):
    array = np.asarray(x, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise IsfError(f"{name} must be a vector of {minimum} or more values")
    if not np.all(np.isfinite(array)):
        raise IsfError(f"{name} is not finite")
    return array


def _positive(x, name):
    value = float(x)
    if not math.isfinite(value) or value <= 0:
        raise IsfError(f"{name} must be positive, got {x}")
    return value


def _frequencies(f):
    f = _vector(f, "frequency grid")
    if np.any(f <= 0):
        raise IsfError("frequency grid must be positive")
    return f


# ==============================================================================
# Kicks
# ==============================================================================

def crossing_offset(reference, kicked, start, stop):
    """Mean of kicked minus reference crossing times inside [start, stop].

    Each kicked crossing is paired with the nearest reference crossing, and
    every pair must lie closer than a quarter of the crossing spacing.
    """
    reference = _vector(reference, "reference crossings", 2)
    kicked = _vector(kicked, "kicked crossings", 2)
    inside = kicked[(kicked >= start) & (kicked <= stop)]
    if inside.size < 2:
        raise IsfError(f"{inside.size} kicked crossings between {start:g} and {stop:g} s")
    spacing = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(reference, inside), 1, reference.size - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(inside - before < after - inside, before, after)
    offsets = inside - nearest
    if np.max(np.abs(offsets)) >= spacing / 4:
        raise IsfError(f"kicked and reference crossings apart by {np.max(np.abs(offsets)):g} s, "
                       f"spacing {spacing:g} s")
    if np.unique(nearest).size != nearest.size:
        raise IsfError("two kicked crossings pair with one reference crossing")
    return float(np.mean(offsets))


def phase_shift(offset, period):
    """Phase gained by a copy whose crossings come offset seconds after the reference's."""
    return -2 * np.pi * np.asarray(offset, dtype=float) / _positive(period, "period")


def phase_of(times, rising):
    """Phase in [0, 2 pi) of each time within the cycle of rising crossings."""
    times = _vector(times, "times")
    rising = _vector(rising, "rising crossings", 2)
    if np.any(np.diff(rising) <= 0):
        raise IsfError("rising crossings must increase")
    index = np.searchsorted(rising, times, side="right")
    if np.any(index < 1) or np.any(index >= rising.size):
        raise IsfError("a time lies outside the cycles of the rising crossings")
    start, stop = rising[index - 1], rising[index]
    return 2 * np.pi * (times - start) / (stop - start)


def isf_samples(phase_steps, charge, q_max):
    """Gamma = delta phi * q_max / delta q for each kick."""
    steps = _vector(phase_steps, "phase steps")
    charge = _vector(np.broadcast_to(charge, steps.shape), "kick charges")
    if np.any(charge == 0):
        raise IsfError("a kick carries no charge")
    return steps * _positive(q_max, "q_max") / charge


# ==============================================================================
# Fourier series
# ==============================================================================

# Coefficients are held as [a0, a1, b1, a2, b2, ...] for
# Gamma(x) = a0 + sum(a_n cos(n x) + b_n sin(n x)), so that the paper's
# c0 = 2 a0 and c_n = sqrt(a_n^2 + b_n^2).

def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series of a sampled ISF."""
    phase = _vector(phase, "phases")
    values = _vector(values, "ISF values")
    if phase.size != values.size:
        raise IsfError(f"{phase.size} phases for {values.size} values")
    if harmonics < 0 or phase.size < 2 * harmonics + 2:
        raise IsfError(f"{phase.size} samples can not fit {harmonics} harmonics with residue")
    basis = _basis(phase, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise IsfError("kick phases too clustered for the Fourier fit")
    return coefficients


def _basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    return np.column_stack(columns)


def _harmonics(coefficients):
    coefficients = _vector(coefficients, "Fourier coefficients")
    if coefficients.size % 2 != 1:
        raise IsfError("Fourier coefficients must be a0 and pairs")
    return coefficients, (coefficients.size - 1) // 2


def isf_value(coefficients, phase):
    coefficients, harmonics = _harmonics(coefficients)
    phase = np.atleast_1d(np.asarray(phase, dtype=float))
    return _basis(phase, harmonics) @ coefficients


def isf_dc(coefficients):
    """Gamma_dc = c0 / 2."""
    return float(_harmonics(coefficients)[0][0])


def isf_rms(coefficients):
    """rms over one cycle: Gamma_rms^2 = c0^2/4 + sum(c_n^2)/2."""
    coefficients, _ = _harmonics(coefficients)
    return math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2)


# ==============================================================================
# Noise sources
# ==============================================================================

def density_at(f, psd, frequencies):
    """Densities at given frequencies, straight between points on log-log axes.

    psd may hold one row a bias point; the frequencies run along its last axis.
    """
    f = _frequencies(f)
    psd = np.asarray(psd, dtype=float)
    if psd.shape[-1] != f.size or np.any(~np.isfinite(psd)) or np.any(psd <= 0):
        raise IsfError("noise density must be positive, one value a frequency")
    if np.any(np.diff(f) <= 0):
        raise IsfError("frequency grid must increase")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies < f[0]) or np.any(frequencies > f[-1]):
        raise IsfError(f"frequencies {frequencies.min():g} to {frequencies.max():g} Hz "
                       f"reach outside {f[0]:g} to {f[-1]:g} Hz")
    rows = np.log(psd.reshape(-1, f.size))
    values = np.array([np.interp(np.log(frequencies), np.log(f), row) for row in rows])
    return np.exp(values).reshape(psd.shape[:-1] + frequencies.shape)


def effective_isf(gamma, levels):
    """Gamma_eff(x) = Gamma(x) alpha(x) of a cyclostationary source, and its peak density.

    levels holds the density i^2(x) at each phase of gamma (one column a
    frequency, if two-dimensional), and alpha = sqrt(i^2(x) / max i^2).
    """
    gamma = _vector(gamma, "ISF samples")
    levels = np.asarray(levels, dtype=float)
    if levels.shape[0] != gamma.size or np.any(~np.isfinite(levels)) or np.any(levels < 0):
        raise IsfError("noise levels must be finite, not negative, one row an ISF sample")
    peak = np.max(levels, axis=0)
    if np.any(peak <= 0):
        raise IsfError("noise levels are zero over the whole cycle")
    alpha = np.sqrt(levels / peak)
    return (gamma * alpha.T).T, peak


# ==============================================================================
# Phase noise
# ==============================================================================

def white_phase_noise(f, gamma_rms, current_psd, q_max):
    """S_phi = Gamma_rms^2 i^2 / (q_max^2 (2 pi f)^2), the 1/f^2 region."""
    f = _frequencies(f)
    omega = 2 * np.pi * f
    return gamma_rms ** 2 * _non_negative(current_psd) / (_positive(q_max, "q_max") * omega) ** 2


def baseband_phase_noise(f, gamma_dc, current_psd, q_max):
    """S_phi = Gamma_dc^2 i^2(f) / (q_max^2 (2 pi f)^2), noise near DC upconverted.

    With a flicker density i^2 f_c / f, f_c the corner of the current noise,
    this is the paper's 1/f^3 region.
    """
    f = _frequencies(f)
    current_psd = np.asarray(current_psd, dtype=float)
    if np.any(~np.isfinite(current_psd)) or np.any(current_psd < 0):
        raise IsfError("baseband density must be finite and not negative")
    omega = 2 * np.pi * f
    return np.asarray(gamma_dc) ** 2 * current_psd / (_positive(q_max, "q_max") * omega) ** 2


def corner(f, first, second):
    """Lowest frequency where first falls to second, straight on log-log axes."""
    f = _frequencies(f)
    ratio = np.log(np.asarray(first, dtype=float) / np.asarray(second, dtype=float))
    if ratio.shape != f.shape or np.any(~np.isfinite(ratio)):
        raise IsfError("spectra must be positive, one value a frequency")
    below = np.flatnonzero(ratio <= 0)
    if below.size == 0 or below[0] == 0:
        raise IsfError(f"no crossing between {f[0]:g} and {f[-1]:g} Hz")
    index = below[0]
    share = ratio[index - 1] / (ratio[index - 1] - ratio[index])
    return float(np.exp(np.log(f[index - 1]) + share * np.log(f[index] / f[index - 1])))


def _non_negative(x):
    value = float(x)
    if not math.isfinite(value) or value < 0:
        raise IsfError(f"noise term must be finite and not negative, got {x}")
    return value
