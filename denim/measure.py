# ==============================================================================
# measure.py : waveform measurements for the PLL benches
# ==============================================================================

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# ==============================================================================
# Input checks
# ==============================================================================

def _vector(x, name, minimum=1):
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name} holds {array[index]} at index {index}")
    return array


def _pair(t, v, names=("t", "v"), minimum=2):
    t = _vector(t, names[0], minimum)
    v = _vector(v, names[1], minimum)
    if t.size != v.size:
        raise MeasureError(
            f"{names[0]} has {t.size} points but {names[1]} has {v.size}")
    return t, v


def _scalar(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(x, name):
    value = _scalar(x, name)
    if value <= 0.0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _nondecreasing(t, name):
    steps = np.diff(t)
    if np.any(steps < 0.0):
        index = int(np.flatnonzero(steps < 0.0)[0])
        raise MeasureError(
            f"{name} decreases at index {index + 1}: {t[index]} then {t[index + 1]}")


def _increasing(x, name):
    steps = np.diff(x)
    if np.any(steps <= 0.0):
        index = int(np.flatnonzero(steps <= 0.0)[0])
        raise MeasureError(
            f"{name} is not increasing at index {index + 1}: "
            f"{x[index]} then {x[index + 1]}")


# ==============================================================================
# ngspice wrdata files
# ==============================================================================

def read_wrdata(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()

    # Header
    # Leading '#' lines carry the banner of a generated case file.
    first = 0
    while first < len(lines) and (not lines[first].strip()
                                  or lines[first].lstrip().startswith("#")):
        first += 1
    if first == len(lines):
        raise MeasureError(f"{path}: empty file")
    names = lines[first].split()
    if _is_number(names[0]):
        raise MeasureError(
            f"{path}:{first + 1}: no header of vector names "
            "(set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise MeasureError(
            f"{path}:{first + 1}: repeated vector names {names} "
            "(set wr_singlescale before wrdata)")
    body = lines[first + 1:]
    if not any(line.strip() for line in body):
        raise MeasureError(f"{path}: header but no data")

    # Data
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        _diagnose(path, body, first + 2, len(names))

    def line_number(row):
        filled = [number for number, line in enumerate(body, first + 2) if line.strip()]
        return filled[row]

    finite = np.isfinite(data)
    if not np.all(finite):
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(
            f"{path}:{line_number(row)}: {names[column]} is {data[row, column]}")

    # Time order
    # ngspice writes a breakpoint twice with the same time, so equal steps pass.
    steps = np.diff(data[:, 0])
    if np.any(steps < 0.0):
        row = int(np.flatnonzero(steps < 0.0)[0]) + 1
        raise MeasureError(
            f"{path}:{line_number(row)}: {names[0]} decreases from "
            f"{data[row - 1, 0]} to {data[row, 0]}")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _diagnose(path, body, start, width):
    for number, line in enumerate(body, start):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {width}")
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{path}:{number}: not a number: {field!r}")
    raise MeasureError(f"{path}: data that NumPy can not read as numbers")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ==============================================================================
# Edges and frequency
# ==============================================================================

def edges(t, v, level, direction="rise"):
    t, v = _pair(t, v)
    level = _scalar(level, "level")
    _nondecreasing(t, "t")
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(
            f"direction must be 'rise', 'fall' or 'both', got {direction!r}")

    # A sample exactly at the level counts as above it.
    above = v >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if direction == "rise":
        index = rising
    elif direction == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate((rising, falling)))

    # Linear interpolation
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=2):
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise MeasureError(f"skip must be a non-negative integer, got {skip!r}")
    rising = edges(t, v, level, "rise")[skip:]
    if rising.size < 3:
        raise MeasureError(
            f"{rising.size} rising edges through {level} after skipping {skip}, "
            "need at least 3")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    return 1.0 / period


# ==============================================================================
# Phase error
# ==============================================================================

def phase_error(ref_edges, fb_edges):
    reference = _vector(ref_edges, "ref_edges")
    feedback = _vector(fb_edges, "fb_edges")
    _increasing(reference, "ref_edges")
    _increasing(feedback, "fb_edges")

    # Nearest feedback edge
    if feedback.size == 1:
        nearest = np.zeros(reference.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
        before = after - 1
        later = feedback[after] - reference < reference - feedback[before]
        nearest = np.where(later, after, before)

    # Shared edge means a missing one
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        index = int(shared[0])
        raise MeasureError(
            f"reference edges at {reference[index]} and {reference[index + 1]} "
            f"both pair with the feedback edge at {feedback[nearest[index]]}: "
            "a feedback edge is missing")

    return feedback[nearest] - reference


# ==============================================================================
# Ripple and reference spur
# ==============================================================================

# Points per cycle of the uniform grid, at least
RIPPLE_POINTS_PER_CYCLE = 64


def ripple_amplitude(t, v, f):
    t, v = _pair(t, v)
    f = _positive(f, "f")
    _nondecreasing(t, "t")

    cycles = math.floor((t[-1] - t[0]) * f)
    if cycles < 2:
        raise MeasureError(
            f"record of {t[-1] - t[0]} s holds {cycles} cycles of {f} Hz, "
            "needs at least 2")

    # Uniform grid over the last whole cycles
    start = t[-1] - cycles / f
    inside = int(np.count_nonzero(t >= start))
    points = max(inside, RIPPLE_POINTS_PER_CYCLE * cycles)
    grid = start + np.arange(points) * (cycles / f) / points
    samples = np.interp(grid, t, v)

    # Single DFT bin at f
    phasor = np.sum(samples * np.exp(-2j * np.pi * f * (grid - start)))
    return 2.0 * abs(phasor) / points


def spur_dbc(ripple_amplitude_v, kvco_hz_per_v, f_ref):
    amplitude = _positive(ripple_amplitude_v, "ripple amplitude")
    kvco = _positive(kvco_hz_per_v, "Kvco")
    f_ref = _positive(f_ref, "reference frequency")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * f_ref))


# ==============================================================================
# Static phase error
# ==============================================================================

def zero_crossing(x, y):
    x, y = _pair(x, y, ("x", "y"))
    _increasing(x, "x")

    # A sample exactly at zero is taken as the crossing.
    sign = np.sign(y)
    change = np.flatnonzero((sign[:-1] * sign[1:] < 0.0) | (sign[:-1] == 0.0))
    if change.size == 0:
        if sign[-1] == 0.0:
            return float(x[-1])
        raise MeasureError(
            f"y never crosses zero over x from {x[0]} to {x[-1]} "
            f"(y from {y.min()} to {y.max()})")
    i = int(change[0])
    if sign[i] == 0.0:
        return float(x[i])
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# ==============================================================================
# Supply power
# ==============================================================================

def average_power(t, i_supply, vdd, t0, t1):
    t, current = _pair(t, i_supply, ("t", "i_supply"))
    vdd = _positive(vdd, "vdd")
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    _nondecreasing(t, "t")
    if not t0 < t1:
        raise MeasureError(f"empty interval [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"interval [{t0}, {t1}] lies outside the record [{t[0]}, {t[-1]}]")

    # Interpolated ends
    # An end on a repeated breakpoint keeps the sample inside the interval.
    inside = (t >= t0) & (t <= t1)
    times, values = t[inside], current[inside]
    if times.size == 0 or times[0] > t0:
        times = np.concatenate(([t0], times))
        values = np.concatenate(([np.interp(t0, t, current)], values))
    if times[-1] < t1:
        times = np.concatenate((times, [t1]))
        values = np.concatenate((values, [np.interp(t1, t, current)]))

    # Trapezoidal mean
    power = -values * vdd
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times))
    return float(energy / (t1 - t0))


# ==============================================================================
# Worst case
# ==============================================================================

def worst(values, key=abs):
    if not values:
        raise MeasureError("no values to pick the worst from")
    for name, value in values.items():
        _scalar(value, name)
    name = max(values, key=lambda name: key(values[name]))
    return name, values[name]


def peak_abs(x):
    return float(np.max(np.abs(_vector(x, "x"))))
