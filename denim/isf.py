# ==============================================================================
# isf.py : impulse sensitivity function and oscillator phase noise
# ==============================================================================

# Relations of "A General Theory of Phase Noise in Electrical Oscillators"
# (IEEE Journal of Solid-State Circuits, 1998), sections III and IV. Spectra
# are one-sided: a current noise density i^2 in A^2/Hz, the phase density
# S_phi in rad^2/Hz, and L = S_phi / 2.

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


def hajimiri_coefficients(coefficients):
    """c0, c_n and theta_n of Gamma(x) = c0/2 + sum(c_n cos(n x + theta_n))."""
    coefficients, _ = _harmonics(coefficients)
    a, b = coefficients[1::2], coefficients[2::2]
    return 2 * coefficients[0], np.hypot(a, b), np.arctan2(-b, a)


# ==============================================================================
# Noise sources
# ==============================================================================

def fit_white_flicker(f, psd):
    """a and b of i^2 = a + b/f, least squares in relative error."""
    f = _frequencies(f)
    psd = _vector(psd, "noise density")
    if psd.size != f.size or f.size < 3:
        raise IsfError("noise fit needs three or more points, one density each")
    if np.any(psd <= 0):
        raise IsfError("noise density must be positive")
    basis = np.column_stack((np.ones_like(f), 1 / f)) / psd[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return float(a), float(b)


def fit_misfit(f, psd, a, b):
    """Largest relative error of a white plus flicker fit."""
    f = _frequencies(f)
    psd = _vector(psd, "noise density")
    return float(np.max(np.abs((a + b / f) / psd - 1)))


def density_at(f, psd, frequency):
    """Density at one frequency, straight between points on log-log axes."""
    f = _frequencies(f)
    psd = _vector(psd, "noise density")
    if np.any(np.diff(f) <= 0):
        raise IsfError("frequency grid must increase")
    if np.any(psd <= 0):
        raise IsfError("noise density must be positive")
    if not f[0] <= frequency <= f[-1]:
        raise IsfError(f"{frequency:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(f), np.log(psd))))


def modulation(levels):
    """Cyclostationary alpha(x) = sqrt(i^2(x) / max i^2), so that max alpha = 1."""
    levels = _vector(levels, "noise levels")
    if np.any(levels < 0) or np.max(levels) <= 0:
        raise IsfError("noise levels must be non-negative and not all zero")
    return np.sqrt(levels / np.max(levels))


def effective_isf(gamma, alpha):
    """Gamma_eff(x) = Gamma(x) alpha(x), sampled on one grid of phases."""
    gamma = _vector(gamma, "ISF samples")
    alpha = _vector(alpha, "modulation")
    if gamma.size != alpha.size:
        raise IsfError(f"{gamma.size} ISF samples for {alpha.size} modulation samples")
    return gamma * alpha


# ==============================================================================
# Phase noise
# ==============================================================================

def white_phase_noise(f, gamma_rms, current_psd, q_max):
    """S_phi = Gamma_rms^2 i^2 / (q_max^2 (2 pi f)^2), the 1/f^2 region."""
    f = _frequencies(f)
    omega = 2 * np.pi * f
    return gamma_rms ** 2 * _non_negative(current_psd) / (_positive(q_max, "q_max") * omega) ** 2


def flicker_phase_noise(f, gamma_dc, flicker_coefficient, q_max):
    """S_phi = Gamma_dc^2 (b/f) / (q_max^2 (2 pi f)^2) for i^2 = b/f, the 1/f^3 region."""
    f = _frequencies(f)
    omega = 2 * np.pi * f
    return (gamma_dc ** 2 * _non_negative(flicker_coefficient) / f
            / (_positive(q_max, "q_max") * omega) ** 2)


def corner_1f3(gamma_rms, gamma_dc, white_psd, flicker_coefficient):
    """Offset where the two regions meet: f_1/f (Gamma_dc / Gamma_rms)^2."""
    white = _positive(white_psd, "white density") * _positive(gamma_rms, "gamma_rms") ** 2
    return _non_negative(flicker_coefficient) * gamma_dc ** 2 / white


def ssb_dbc(s_phi):
    """L in dBc/Hz from one-sided S_phi."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise IsfError("S_phi must be finite and positive")
    return 10 * np.log10(s_phi / 2)


def _non_negative(x):
    value = float(x)
    if not math.isfinite(value) or value < 0:
        raise IsfError(f"noise term must be finite and not negative, got {x}")
    return value
