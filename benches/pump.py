#!/usr/bin/env python3
# =============================================================================
# pump.py : PFD and pump bench, phase error, slope and spur
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import calibration  # noqa: E402
from denim import measure  # noqa: E402
from denim import params  # noqa: E402
import ngspice_run  # noqa: E402
import pumplib  # noqa: E402
import vcolib  # noqa: E402
from ngspice_run import BenchError, figure  # noqa: E402
from pumplib import FB_SHORT, FB_WIDE, PERIOD, F_REF  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

PUMP_CODE     = 32          # 400 uA at 1.8 V
KVCO_STEP     = 0.05        # vctrl step either side of the point
POINTS        = (("lo", 0.25), ("mid", 0.5), ("hi", 0.75))
ENDS          = ("lo", "hi")

RATIOS        = (31, 32)    # divide ratios of the two output frequencies
FOLLOWER_STEPS = 9          # vctrl points from VDD/4 to 3VDD/4 of the follower check

# Lead cycles at zero offset before the scanned ones. A run starts from the
# operating point, and its first cycle carries up to 0.9 fC more than the
# later ones (about 2 ps at tt_025C_1v80), against 0.3 fC from the second
# on. The mismatch samples accept those 2 ps to stay in the CPU budget. The
# slope scans keep their lead, since without it a zero near the end of the
# scan is fitted on the first cycle and the on-time is read after an offset.
SCAN_LEAD     = 1
SIGN_LEAD     = 1
SAMPLE_LEAD   = 0

# Sign check, one cycle an offset. The offsets rise through the run, so the
# wide fb pulse of one cycle never runs into the rise of the next.
SIGN_OFFSETS  = (-3e-9, -2e-9, -1e-9, -0.6e-9, -0.3e-9, 0.3e-9, 0.6e-9, 1e-9, 2e-9, 3e-9)

# Lock run at the zero-charge offset
LOCK_SETTLE   = 1           # cycles before the ripple window
LOCK_WINDOW   = 3           # cycles of the ripple window


# =============================================================================
# Runs
# =============================================================================

def oscillator_gain(corner, vctrl, tag):
    """Kvco in Hz/V of the middle band around vctrl, and the tank common mode."""
    runs = [vcolib.oscillator_run(corner.header, corner.netlist, corner.folder, corner.vdd,
                                  pumplib.BAND, vctrl + sign * KVCO_STEP, f"{tag}_kvco_{name}")
            for sign, name in ((-1, "low"), (1, "high"))]
    kvco = (runs[1]["frequency_hz"] - runs[0]["frequency_hz"]) / (2 * KVCO_STEP)
    tank = (runs[0]["tank_common_v"] + runs[1]["tank_common_v"]) / 2
    return kvco, tank


def lowest_code(vdd, kvco_list):
    """Lowest pump code that the trim rule gives on the measured gains, over both ratios."""
    if len(kvco_list) == 0 or not np.all(np.isfinite(kvco_list)):
        raise BenchError(f"no usable oscillator gain in {list(kvco_list)}")
    span = 2 * params.SPAN_CODES
    span_v = span * vdd / params.PRESET_STEPS_PER_VDD
    codes = []
    for kvco in kvco_list:
        for n in RATIOS:
            target = n * params.REF_HZ
            delta = calibration.ideal_count(target + kvco * span_v, n, params.GAIN_CYCLES) - \
                calibration.ideal_count(target, n, params.GAIN_CYCLES)
            if delta <= 0:
                raise BenchError(f"oscillator gain {kvco:.4g} Hz/V gives no count across the span")
            codes.append(calibration.pump_code(delta, span))
    return min(codes)


def lock_run(corner, vctrl, offset, tank, tag):
    """Ripple amplitude at 125 MHz on vctrl and the PFD and pump supply power, fb at the zero."""
    cycles = LOCK_SETTLE + LOCK_WINDOW
    wave = pumplib.sweep(corner, f"{tag}_lock", PUMP_CODE, [vctrl], [offset] * cycles,
                         [FB_WIDE] * cycles, ["v(vctrl)", pumplib.PUMP_SUPPLY], tank)[0]
    t, v = wave["time"], wave["v(vctrl)"]
    start = t[-1] - LOCK_WINDOW * PERIOD
    inside = t >= start
    t_window, v_window = t[inside], v[inside]
    power = -corner.vdd * np.trapezoid(wave[pumplib.PUMP_SUPPLY][inside], t_window) / \
        (t_window[-1] - t_window[0])

    # Remove the residual drift so only the ripple reaches the DFT
    trend = np.polyfit(t_window - start, v_window, 1)
    v_window = v_window - np.polyval(trend, t_window - start)
    return measure.ripple_amplitude(t_window, v_window, F_REF), power


def wrong_signs(corner, tank):
    """Cycles whose net charge has the wrong sign, with the short and the wide fb pulse."""
    offsets = [0.0] * SIGN_LEAD + list(SIGN_OFFSETS) * 2
    widths = [FB_WIDE] * SIGN_LEAD + [FB_SHORT] * len(SIGN_OFFSETS) + \
             [FB_WIDE] * len(SIGN_OFFSETS)
    wave = pumplib.sweep(corner, "sign", PUMP_CODE, [corner.vdd / 2], offsets, widths,
                         [pumplib.UP_CURRENT, pumplib.DN_CURRENT], tank)[0]
    charges = pumplib.cycle_charges(wave, len(offsets))[SIGN_LEAD:]

    with open(corner.folder / "sign_charge.txt", "w") as table:
        table.write("fb_width_ns offset_ns charge_fc\n")
        for width, offset, value in zip(widths[SIGN_LEAD:], offsets[SIGN_LEAD:], charges):
            table.write(f"{width * 1e9:6.2f} {offset * 1e9:9.2f} {value * 1e15:9.1f}\n")

    # fb lagging needs UP (positive charge), fb leading needs DN
    wrong = np.sign(charges) != np.sign(offsets[SIGN_LEAD:])
    count = len(SIGN_OFFSETS)
    return int(np.count_nonzero(wrong[:count])), int(np.count_nonzero(wrong[count:]))


# =============================================================================
# Bench
# =============================================================================

def sample_run(corner):
    """A mismatch sample reads the static phase error at the window ends, at code 32
    and at the lowest code of the trim on its own oscillator gain."""
    fractions = dict(POINTS)

    # The gain falls across the window at every corner (5 to 71 MHz/V at
    # 3VDD/4 against 200 to 304 MHz/V at VDD/4), so the lowest code comes from
    # VDD/4 and a sample measures the gain there only.
    kvco, tank = oscillator_gain(corner, fractions["lo"] * corner.vdd, "lo")
    figure("kvco_lo_mhz_per_v", kvco / 1e6)
    low_code = lowest_code(corner.vdd, [kvco])
    figure("low_code", low_code)

    # Both codes at both ends in one ngspice process
    runs = [(code, suffix, tag) for code, suffix in ((PUMP_CODE, ""), (low_code, "_low"))
            for tag in ENDS]
    zeros = pumplib.zero_offsets(corner, PUMP_CODE,
                                 [fractions[tag] * corner.vdd for _, _, tag in runs], "zero",
                                 tank, SAMPLE_LEAD, [code for code, _, _ in runs])
    for (_, suffix, tag), zero in zip(runs, zeros):
        figure(f"spe_{tag}{suffix}_ps", zero * 1e12)
    figure("static_phase_error_ps", max(abs(zero) for zero in zeros) * 1e12)


def corner_run(corner):
    vdd = corner.vdd
    fractions = dict(POINTS)
    gains = {tag: oscillator_gain(corner, fractions[tag] * vdd, tag) for tag in ENDS}
    tank = float(np.mean([gains[tag][1] for tag in ENDS]))

    # Slope, currents and zero offset at the three points
    points = pumplib.slope_points(corner, PUMP_CODE, [fraction * vdd for _, fraction in POINTS],
                                  "slope", tank, SCAN_LEAD)
    points = dict(zip((tag for tag, _ in POINTS), points))
    for tag, _ in POINTS:
        point = points[tag]
        figure(f"slope_ratio_{tag}", point["ratio"])
        figure(f"icp_{tag}_ua", point["icp"] * 1e6)

    # Slope and zero offset at the lowest trim code, window ends only
    low_code = lowest_code(vdd, [gains[tag][0] for tag in ENDS])
    low = pumplib.slope_points(corner, low_code, [fractions[tag] * vdd for tag in ENDS],
                               "slope_low", tank, SCAN_LEAD)
    low = dict(zip(ENDS, low))
    figure("low_code", low_code)
    for tag in ENDS:
        figure(f"slope_ratio_{tag}_low", low[tag]["ratio"])
        figure(f"icp_{tag}_low_ua", low[tag]["icp"] * 1e6)
        figure(f"spe_{tag}_low_ps", low[tag]["zero"] * 1e12)
    both = list(points.values()) + list(low.values())
    figure("slope_error_pct", max(abs(point["ratio"] - 1) for point in both) * 100)

    # Phase error, spur, on-time and mismatch at the window ends
    spurs = {}
    for tag in ENDS:
        point = points[tag]
        kvco = gains[tag][0]
        ripple, power = lock_run(corner, fractions[tag] * vdd, point["zero"], tank, tag)
        spurs[tag] = measure.spur_dbc(ripple, kvco, F_REF)
        figure(f"spe_{tag}_ps", point["zero"] * 1e12)
        figure(f"spur_{tag}_dbc", spurs[tag])
        figure(f"ripple_{tag}_uv", ripple * 1e6)
        figure(f"kvco_{tag}_mhz_per_v", kvco / 1e6)
        figure(f"on_time_{tag}_ps", point["on_time"] * 1e12)
        figure(f"mismatch_{tag}_pct", (point["up"] - point["down"]) / point["down"] * 100)
        figure(f"power_{tag}_mw", power * 1e3)

    # Buffer and servo inputs over the window
    window = np.linspace(vdd / 4, 3 * vdd / 4, FOLLOWER_STEPS)
    for amplifier, (offset, vctrl) in pumplib.follower_offsets(corner, PUMP_CODE,
                                                               window).items():
        figure(f"{amplifier}_offset_mv", abs(offset) * 1e3)
        figure(f"{amplifier}_offset_at_v", vctrl)

    short, wide = wrong_signs(corner, tank)
    figure("pfd_wrong_sign_short", short)
    figure("pfd_wrong_sign_wide", wide)
    figure("pfd_wrong_sign", short + wide)

    figure("static_phase_error_ps",
           max(abs(result[tag]["zero"]) for result in (points, low) for tag in ENDS) * 1e12)
    figure("spur_dbc", max(spurs.values()))
    figure("on_time_ps", max(points[tag]["on_time"] for tag in ENDS) * 1e12)
    figure("mismatch_pct", max(abs(points[tag]["up"] - points[tag]["down"]) / points[tag]["down"]
                               for tag in ENDS) * 100)


def main(corner):
    if os.environ.get("SIGNOFF_SEED"):
        sample_run(corner)
    else:
        corner_run(corner)


if __name__ == "__main__":
    try:
        ngspice_run.main(main)
    except vcolib.OscillatorError as error:
        sys.exit(f"pump.py: {error}")
