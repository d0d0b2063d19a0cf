#!/usr/bin/env python3
# =============================================================================
# tracker.py : tracking integrator, range ends, hold and noise
# =============================================================================

import math

import numpy as np

import ngspice_run as spice
import vcolib

# =============================================================================
# Bench settings
# =============================================================================

VREF_OHM     = 22e3          # ladder resistance at the mid tap, noise kept
VCTRL_OHM    = 10e3          # filter's R2; the loop's own noise, so noiseless here
VMID_OHM     = 22e3
EDGE_S       = 100e-9
NOISE_SENSE  = 1e6           # V per A of the output current in the noise run
CT_AT_HZ     = 100e3
NOISE_AT_HZ  = (10e3, 100e3)
VREF_CODE    = 11            # preset code of the main runs, nfet half
HALF_CODES   = (0, 5, 6, 15) # either side of the half select and the ladder ends

# Transient plan in seconds: reset, hold, two gm slopes, up ramp, hold,
# down ramp, hold, reset, hold. Two preset codes of drive make the ramps.
RESET_END    = 10e-6
TRACK_START  = 14e-6
SLOPE_FLIP   = 26e-6
RAMP_UP      = 40e-6
HOLD_TOP     = 640e-6
RAMP_DOWN    = 1640e-6
HOLD_BOTTOM  = 2640e-6
RESET_AGAIN  = 3640e-6
HOLD_MID     = 3660e-6
STOP         = 4660e-6
HOLD_S       = 1e-3
PLUS_WINDOW  = (16e-6, 25e-6)
MINUS_WINDOW = (28e-6, 37e-6)
MAXSTEP_S    = 1e-6


class Plan:
    """Level of each bench source against time, as PWL corners."""

    def __init__(self, vdd):
        self.vdd = vdd
        small, step = vdd / 60, vdd / 15
        self.small, self.step = small, step
        self.delta = [(0, small), (SLOPE_FLIP, small), (SLOPE_FLIP + EDGE_S, -small),
                      (RAMP_UP, -small), (RAMP_UP + EDGE_S, step),
                      (RAMP_DOWN, step), (RAMP_DOWN + EDGE_S, -step)]
        self.enable = [(0, 0), (TRACK_START, 0), (TRACK_START + EDGE_S, vdd),
                       (HOLD_TOP, vdd), (HOLD_TOP + EDGE_S, 0),
                       (RAMP_DOWN, 0), (RAMP_DOWN + EDGE_S, vdd),
                       (HOLD_BOTTOM, vdd), (HOLD_BOTTOM + EDGE_S, 0)]
        self.reset = [(0, vdd), (RESET_END, vdd), (RESET_END + EDGE_S, 0),
                      (RESET_AGAIN, 0), (RESET_AGAIN + EDGE_S, vdd),
                      (HOLD_MID, vdd), (HOLD_MID + EDGE_S, 0)]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


# =============================================================================
# Decks
# =============================================================================

def circuit(corner, vref, delta, enable, reset):
    """The tracker on the bias cell, its inputs through bench impedances."""
    vdd = corner.vdd
    lines = ["",
             "* Supplies",
             f"Vdd      vdd          0 {vdd:.6g}",
             f"Vbias    vdd_bias     0 {vdd:.6g}"]
    lines += vcolib.bias_cell(corner.netlist, "vdd_bias", {"ib_trk": "ib"})
    lines += ["",
              "* Inputs",
              f"Vref     vref_source  0 {vref:.6g}",
              f"Rref     vref_source  vref {VREF_OHM:g}",
              f"Vdelta   vctrl_source vref_source {delta}",
              f"Rctrl    vctrl_source vctrl {VCTRL_OHM:g} noisy=0",
              f"Vmid     vmid_source  0 {vdd / 2:.6g}",
              f"Rmid     vmid_source  vmid {VMID_OHM:g}",
              f"Ven      track_en     0 {enable}",
              f"Vrst     track_rst    0 {reset}",
              "",
              "* Tracker",
              "Xdut vctrl vref vmid track_en track_rst vtrack track_lo track_hi ib vdd 0 tracker"]
    return lines


def static_deck(corner, vref, levels):
    """dc sweeps of the output current at forced vtrack levels, Ct in hold, noise."""
    vdd = corner.vdd
    step = vdd / 30
    lines = circuit(corner, vref, "dc 0", f"dc {vdd:.6g}", "dc 0")
    lines += ["",
              "* Output held by a source; the sense source carries the output current",
              f"Vforce   vtrack_force 0 dc {vdd / 2:.6g} ac 0",
              "Vsense   vtrack vtrack_force 0",
              f"Hsense   noise_out 0 Vsense {NOISE_SENSE:g}",
              "Vnoise   noise_in 0 dc 0 ac 1",
              "Rnoise   noise_in 0 1meg noisy=0",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    for index, level in enumerate(levels):
        lines += [f"alter vforce dc = {level:.6g}",
                  f"dc vdelta {-step:.6g} {step:.6g} {step / 20:.6g}",
                  f"wrdata tracker_transfer{index}.txt i(vsense)",
                  "destroy all"]
    lines += [f"alter vforce dc = {vdd / 2:.6g}",
              "noise v(noise_out) vnoise dec 10 100 10meg",
              "setplot noise1",
              "wrdata tracker_noise.txt onoise_spectrum",
              "destroy all",
              "alter ven dc = 0",
              "alter vforce ac = 1",
              f"ac lin 1 {CT_AT_HZ:g} {CT_AT_HZ:g}",
              "let admittance_im = imag(-i(vsense))",
              "let admittance_re = real(-i(vsense))",
              "wrdata tracker_admittance.txt admittance_re admittance_im",
              "destroy all",
              ".endc",
              ".end"]
    return lines


def transient_deck(corner, vref):
    plan = Plan(corner.vdd)
    lines = circuit(corner, vref, pwl(plan.delta), pwl(plan.enable), pwl(plan.reset))
    lines += ["",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 10n {STOP:.6g} 0 {MAXSTEP_S:.6g}",
              "wrdata tracker_run.txt v(vtrack) v(track_lo) v(track_hi) i(vdd) v(vmid)",
              ".endc",
              ".end"]
    return lines


def half_deck(corner, codes):
    """Output current at one code step either side of vref, at each listed code."""
    vdd = corner.vdd
    step = vdd / 30
    lines = circuit(corner, vdd / 4, "dc 0", f"dc {vdd:.6g}", "dc 0")
    lines += ["",
              f"Vforce   vtrack 0 dc {vdd / 2:.6g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    for index, code in enumerate(codes):
        lines += [f"alter vref dc = {vdd / 4 + code * vdd / 30:.6g}",
                  f"dc vdelta {-step:.6g} {step:.6g} {step:.6g}",
                  f"wrdata tracker_half{index}.txt i(vforce)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


# =============================================================================
# Measurements
# =============================================================================

def _series(time, value, name="value"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise spice.BenchError(f"{name}: time and value must be equal vectors of 2 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise spice.BenchError(f"{name}: not finite")
    if np.any(np.diff(time) < 0):
        raise spice.BenchError(f"{name}: time steps back")
    return time, value


def slope(time, value, start, stop):
    """Least-squares slope of value over [start, stop]."""
    time, value = _series(time, value, "slope")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise spice.BenchError(f"slope: fewer than 5 samples between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside] - start, value[inside], 1)[0])


def gm_and_offset(slope_plus, slope_minus, delta, capacitance):
    """gm and input offset from the slopes at +delta and -delta.

    The output rate is gm (vctrl - vref - offset) / Ct at both points.
    """
    for name, value in (("slope_plus", slope_plus), ("slope_minus", slope_minus),
                        ("delta", delta), ("capacitance", capacitance)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise spice.BenchError(f"{name} is not a finite number: {value!r}")
    if delta <= 0 or capacitance <= 0:
        raise spice.BenchError("delta and capacitance must be positive")
    if not slope_plus > slope_minus:
        raise spice.BenchError(f"the output falls faster at +delta ({slope_plus:g} V/s) than "
                               f"at -delta ({slope_minus:g} V/s): wrong sign or no gain")
    gm = capacitance * (slope_plus - slope_minus) / (2 * delta)
    offset = -delta * (slope_plus + slope_minus) / (slope_plus - slope_minus)
    return gm, offset


def zero_crossing(delta, current):
    """Input difference where the output current crosses zero, and the slope there."""
    delta, current = _series(delta, current, "transfer")
    sign = np.sign(current)
    change = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if change.size != 1 and not (change.size == 2 and change[1] == change[0] + 1):
        raise spice.BenchError(f"transfer: output current crosses zero {change.size} times")
    k = int(change[0])
    if current[k + 1] == current[k]:
        raise spice.BenchError("transfer: flat at the zero crossing")
    crossing = delta[k] - current[k] * (delta[k + 1] - delta[k]) / (current[k + 1] - current[k])
    gm = (current[k + 1] - current[k]) / (delta[k + 1] - delta[k])
    return float(crossing), float(gm)


def capacitance(frequency, imaginary):
    if not (frequency > 0 and math.isfinite(imaginary)):
        raise spice.BenchError(f"capacitance: frequency {frequency!r}, admittance {imaginary!r}")
    value = imaginary / (2 * math.pi * frequency)
    if not value > 0:
        raise spice.BenchError(f"capacitance: {value:g} F is not positive")
    return value


def level_at_edge(time, value, flag, threshold, start, stop):
    """value at the first rise of flag through threshold inside [start, stop]."""
    time, value = _series(time, value, "level_at_edge")
    _, flag = _series(time, flag, "flag")
    inside = (time >= start) & (time <= stop)
    index = np.flatnonzero(inside[:-1] & inside[1:] & (flag[:-1] < threshold)
                           & (flag[1:] >= threshold))
    if index.size == 0:
        raise spice.BenchError(f"flag never rises between {start:g} and {stop:g} s")
    k = int(index[0])
    weight = (threshold - flag[k]) / (flag[k + 1] - flag[k])
    return float(value[k] + weight * (value[k + 1] - value[k]))


def level(time, value, at):
    time, value = _series(time, value, "level")
    if not time[0] <= at <= time[-1]:
        raise spice.BenchError(f"level: {at:g} s lies outside the run")
    return float(np.interp(at, time, value))


def window_mean(time, value, start, stop):
    time, value = _series(time, value, "window_mean")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise spice.BenchError(f"window_mean: no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log scales."""
    frequency, density = _series(frequency, density, "noise")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise spice.BenchError("noise: frequencies and densities must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise spice.BenchError(f"noise: {at:g} Hz lies outside the analysis")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


# =============================================================================
# Bench
# =============================================================================

def _column(wave, name):
    if name not in wave:
        raise spice.BenchError(f"no vector {name} in the run's output")
    return np.real(np.asarray(wave[name]))


def measure(corner):
    """Every tracker figure at the corner, and the noise table for the model."""
    vdd = corner.vdd
    vref = vdd / 4 + VREF_CODE * vdd / 30
    levels = (vdd / 10, vdd / 2, 9 * vdd / 10)
    figures = {}

    # dc transfer, Ct and noise
    spice.run(corner, "tracker_static", static_deck(corner, vref, levels))
    offsets, dc_gm = [], []
    for index in range(len(levels)):
        wave = spice.read(corner, f"tracker_transfer{index}.txt")
        names = list(wave)
        crossing, gm = zero_crossing(_column(wave, names[0]), _column(wave, names[1]))
        offsets.append(crossing)
        dc_gm.append(gm)
    wave = spice.read(corner, "tracker_admittance.txt")
    ct = capacitance(CT_AT_HZ, float(_column(wave, list(wave)[2])[0]))
    wave = spice.read(corner, "tracker_noise.txt")
    names = list(wave)
    frequency = _column(wave, names[0])
    current = _column(wave, names[1]) / NOISE_SENSE

    # Transient plan
    spice.run(corner, "tracker_transient", transient_deck(corner, vref))
    wave = spice.read(corner, "tracker_run.txt")
    time = _column(wave, "time")
    vtrack = _column(wave, "v(vtrack)")
    low_flag, high_flag = _column(wave, "v(track_lo)"), _column(wave, "v(track_hi)")
    plus = slope(time, vtrack, *PLUS_WINDOW)
    minus = slope(time, vtrack, *MINUS_WINDOW)
    if not plus > minus:
        raise WrongSign(ct * (plus - minus) / (2 * vdd / 60))
    gm, offset = gm_and_offset(plus, minus, vdd / 60, ct)

    reset_level = window_mean(time, vtrack, RESET_END - 2e-6, RESET_END)
    reset_step = level(time, vtrack, TRACK_START - 1e-6) - reset_level
    release_step = (level(time, vtrack, PLUS_WINDOW[0]) - plus * (PLUS_WINDOW[0] - TRACK_START)
                    - level(time, vtrack, TRACK_START - 1e-6))
    top = level(time, vtrack, HOLD_TOP)
    bottom = level(time, vtrack, HOLD_BOTTOM)
    droops = [level(time, vtrack, start + HOLD_S) - level(time, vtrack, start + 2e-6)
              for start in (HOLD_TOP, HOLD_BOTTOM, HOLD_MID)]
    high_threshold = level_at_edge(time, vtrack, high_flag, vdd / 2, RAMP_UP, HOLD_TOP)
    low_threshold = level_at_edge(time, vtrack, low_flag, vdd / 2, RAMP_DOWN, HOLD_BOTTOM)
    for name, flag, expected in (("track_hi", high_flag, (1, 0, 0)),
                                 ("track_lo", low_flag, (0, 1, 0))):
        states = [level(time, flag, at) > vdd / 2
                  for at in (HOLD_TOP + HOLD_S / 2, HOLD_BOTTOM + HOLD_S / 2, STOP)]
        if states != [bool(state) for state in expected]:
            raise spice.BenchError(f"{name} reads {states} at the top, bottom and middle holds")
    supply = -window_mean(time, _column(wave, "i(vdd)"), PLUS_WINDOW[0], PLUS_WINDOW[1])

    # Pair headroom: one code step either side of vref at each half's end codes
    spice.run(corner, "tracker_halves", half_deck(corner, HALF_CODES))
    linearity = []
    for index in range(len(HALF_CODES)):
        wave = spice.read(corner, f"tracker_half{index}.txt")
        current_out = _column(wave, list(wave)[1])
        if current_out.size != 3:
            raise spice.BenchError(f"tracker_half{index}.txt holds {current_out.size} points, not 3")
        swing = (current_out[2] - current_out[0]) / 2
        linearity.append(swing / (dc_gm[1] * vdd / 30))

    figures.update({
        "gm_us": gm * 1e6,
        "ct_pf": ct * 1e12,
        "rate_per_ms": gm / ct * 1e-3,
        "offset_mv": abs(offset) * 1e3,
        "offset_range_mv": max(abs(value) for value in offsets) * 1e3,
        "dc_gm_spread_pct": (max(dc_gm) - min(dc_gm)) / dc_gm[1] * 100,
        "reach_lo_pct": bottom / vdd * 100,
        "reach_hi_pct": top / vdd * 100,
        "lo_threshold_pct": low_threshold / vdd * 100,
        "hi_threshold_pct": high_threshold / vdd * 100,
        "droop_mv": max(abs(value) for value in droops) * 1e3,
        "reset_error_mv": abs(reset_level - vdd / 2) * 1e3,
        "reset_step_mv": abs(reset_step) * 1e3,
        "release_step_mv": abs(release_step) * 1e3,
        "step_gain_min": min(linearity),
        "noise_10khz_fa": density_at(frequency, current, NOISE_AT_HZ[0]) * 1e15,
        "noise_100khz_fa": density_at(frequency, current, NOISE_AT_HZ[1]) * 1e15,
        "supply_ua": supply * 1e6,
    })
    table = corner.folder / "tracker_noise_current.txt"
    table.write_text("frequency_hz current_a_per_rthz\n"
                     + "".join(f"{f:.6g} {i:.6g}\n" for f, i in zip(frequency, current)))
    return {"figures": figures, "gm_s": gm, "ct_f": ct, "offset_v": offset,
            "noise_hz": frequency, "noise_a_per_rthz": current}


class WrongSign(spice.BenchError):
    """vtrack moves away from the side that vctrl - vref asks for."""

    def __init__(self, gm):
        super().__init__(f"the transconductor drives vtrack the wrong way (gm {gm * 1e6:.4g} uS)")
        self.gm = gm


def bench(corner):
    # A wrong sign is printed as a negative gm, so its row fails on the figure;
    # the other figures are not measured and their rows fail unmeasured.
    try:
        result = measure(corner)
    except WrongSign as error:
        print(f"tracker.py: {error}; no other figure is measured")
        spice.figure("gm_us", error.gm * 1e6)
        return
    for name, value in result["figures"].items():
        spice.figure(name, value)


if __name__ == "__main__":
    spice.main(bench)
