#!/usr/bin/env python3
# =============================================================================
# counters.py : window reset, freeze, residue and ratio checks
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import vcolib  # noqa: E402
from ngspice_run import BenchError, measure  # noqa: E402

LOADS = Path(__file__).resolve().parent / "loads"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

CLOCK_HZ        = 2.42e9        # prescaler output at 4.84 GHz
EDGE_S          = 100e-12
STEPS_PER_CYCLE = 16            # logic levels only, no frequency is measured
RESET_CYCLES    = 10
LONG_HOLD_S     = 16e-9         # the logic reads within two reference cycles
SHORT_HOLD_S    = 3e-9
READ_AFTER_S    = 2e-9          # first residue read after freeze

# Control edges sit in the middle of the clock's low phase
PHASE           = 0.7

# (program, swallow, counted edges, hold)
# 30 edges at p = 15 freeze on the reload edge itself, with its fb edge in
# flight. That window alone holds for the full two reference cycles.
CASES = [
    (15, 2,  7, SHORT_HOLD_S),
    (15, 1, 37, SHORT_HOLD_S),
    (15, 2, 30, LONG_HOLD_S),
    (15, 2, 29, SHORT_HOLD_S),
    (12, 5, 20, SHORT_HOLD_S),
    (8,  0, 16, SHORT_HOLD_S),
]


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def schedule():
    """Start, release and freeze times of every case, on the clock grid."""
    period = 1.0 / CLOCK_HZ
    windows = []
    cycle = 2
    for program, swallow, counted, hold in CASES:
        start = (cycle + PHASE) * period
        release = start + RESET_CYCLES * period
        freeze = release + counted * period
        windows.append({"program": program, "swallow": swallow, "counted": counted,
                        "start": start, "release": release, "freeze": freeze,
                        "end": freeze + hold})
        cycle += RESET_CYCLES + counted + int(np.ceil(hold / period))
    return windows


def pwl(points, vdd):
    """PWL text of a 0/1 sequence [(time, level)] with 100 ps edges."""
    text = [f"0 {points[0][1] * vdd:.6g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time:.6g} {level * vdd:.6g} {time + EDGE_S:.6g} {new * vdd:.6g}")
        level = new
    return "PWL(" + " ".join(text) + ")"


def deck(corner, windows):
    vdd = corner.vdd
    period = 1.0 / CLOCK_HZ
    stop = windows[-1]["end"]
    step = period / STEPS_PER_CYCLE

    reset = [(0.0, 0)]
    freeze = [(0.0, 0)]
    for window in windows:
        reset += [(window["start"], 0), (window["release"], 1)]
        freeze += [(window["start"], 0), (window["freeze"], 1)]
    # codes change one cycle into each reset
    codes = {}
    for name, key in (("p", "program"), ("s", "swallow")):
        for bit in range(4):
            points = [(0.0, (windows[0][key] >> bit) & 1)]
            points += [(w["start"] + period, (w[key] >> bit) & 1) for w in windows]
            codes[f"{name}{bit}"] = points

    lines = [
        "",
        "* Supplies",
        f"Vcnt  vdd_cnt 0 {vdd:.6g}",
        f"Vload vdd     0 {vdd:.6g}",
    ]
    lines += vcolib._bias(vdd, ["ib_pre"])
    lines += [
        "",
        "* Prescaler output stand-in: pulse clock through 50 ohm",
        f"Vclk clk_source 0 PULSE(0 {vdd:.6g} 0 {EDGE_S:g} {EDGE_S:g} "
        f"{period / 2 - EDGE_S:.6g} {period:.6g})",
        "Rclk clk_source clk 50",
        "",
        "* Codes and controls through 1 kohm",
    ]
    for name, points in codes.items():
        lines += [f"V{name} {name}_source 0 {pwl(points, vdd)}",
                  f"R{name} {name}_source {name} 1k"]
    lines += [
        f"Vrst rst_source 0 {pwl(reset, vdd)}",
        "Rrst rst_source rst_n 1k",
        f"Vfreeze freeze_source 0 {pwl(freeze, vdd)}",
        "Rfreeze freeze_source freeze 1k",
        "",
        "* Counters",
        "Xcnt clk p3 p2 p1 p0 s3 s2 s1 s0 rst_n freeze mc fb "
        "residue3 residue2 residue1 residue0 vdd_cnt 0 counters",
        "",
        "* Loads: the prescaler's mc input, the PFD's fb input, an inverter for each logic input",
        f"Vcml cml 0 {vdd - 0.25:.6g}",
        "Xpre cml cml mc pre_out ib_pre vdd 0 prescaler",
        "Vref ref 0 0",
        "Ven  en  0 0",
        "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
        f".include {LOADS / 'logic_input.spice'}",
        "Xlfb fb vdd 0 logic_input",
        "Xlr3 residue3 vdd 0 logic_input",
        "Xlr2 residue2 vdd 0 logic_input",
        "Xlr1 residue1 vdd 0 logic_input",
        "Xlr0 residue0 vdd 0 logic_input",
        "Cw_fb fb 0 20f",
        "",
        "* KLU gave the same edges as the default solver on the divider deck at 60% of its CPU",
        ".option method=trap klu",
        f".tran {step:.6g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(clk) v(mc) v(fb) v(residue3) v(residue2) v(residue1) v(residue0) "
        "i(vcnt)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def vectors(wave, names):
    """Time and the named vectors of a record, refused if missing or garbled."""
    if "time" not in wave:
        raise BenchError("record has no time vector")
    t = np.asarray(wave["time"], dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise BenchError("time vector is empty or not finite")
    if np.any(np.diff(t) < 0):
        raise BenchError("time vector decreases")
    values = []
    for name in names:
        if name not in wave:
            raise BenchError(f"record has no {name}")
        v = np.asarray(wave[name], dtype=float)
        if v.shape != t.shape:
            raise BenchError(f"{name} has {v.size} samples against {t.size} times")
        if not np.all(np.isfinite(v)):
            raise BenchError(f"{name} is not finite")
        values.append(v)
    return t, values


def residue_at(wave, time, mid):
    """Residue code read from the four residue bits at a time inside the record."""
    t, bits = vectors(wave, [f"v(residue{bit})" for bit in range(4)])
    if not t[0] <= time <= t[-1]:
        raise BenchError(f"no sample at {time:.4g} s")
    index = min(np.searchsorted(t, time), t.size - 1)
    return sum(1 << bit for bit, v in enumerate(bits) if v[index] > mid)


def check_window(wave, window, mid, log):
    """Mismatches of one window: residue twice, fb count, and fb held after a reload."""
    t, (fb,) = vectors(wave, ["v(fb)"])
    program, counted = window["program"], window["counted"]
    expected = program - counted % program
    errors = 0

    for read in (window["freeze"] + READ_AFTER_S, window["end"] - 1e-9):
        value = residue_at(wave, read, mid)
        if value != expected:
            errors += 1
        log.write(f"  residue at {read * 1e9:8.2f} ns: {value:2d} expected {expected:2d}\n")

    rises = measure.edges(t, fb, mid, "rise")
    inside = rises[(rises > window["release"]) & (rises < window["freeze"] + READ_AFTER_S)]
    if len(inside) != counted // program:
        errors += 1
    log.write(f"  fb edges: {len(inside)} expected {counted // program}\n")

    if counted % program == 0:
        held = [np.interp(read, t, fb) for read in
                (window["freeze"] + READ_AFTER_S, window["end"] - 1e-9)]
        complete = all(level > 0.9 * 2 * mid for level in held)
        if not complete:
            errors += 1
        log.write(f"  fb after the reload edge: {['%.3f' % v for v in held]} V, "
                  f"complete {complete}\n")
    return errors


def fb_high(wave, windows, mid):
    """High time of every fb pulse at P = 15 that ends before its window freezes."""
    t, (fb,) = vectors(wave, ["v(fb)"])
    rises = measure.edges(t, fb, mid, "rise")
    falls = measure.edges(t, fb, mid, "fall")
    highs = []
    for window in [w for w in windows if w["program"] == 15]:
        for edge in rises[(rises > window["release"]) & (rises < window["freeze"])]:
            later = falls[(falls > edge) & (falls < window["freeze"])]
            if len(later):
                highs.append(later[0] - edge)
    if not highs:
        raise BenchError("no complete fb pulse to time")
    return highs


def check_ratio(wave, window, mid, log):
    """fb period in clock cycles and mc-high cycles in it, for each full period."""
    t, (clk, fb, mc) = vectors(wave, ["v(clk)", "v(fb)", "v(mc)"])
    period = 1.0 / CLOCK_HZ
    program, swallow = window["program"], window["swallow"]
    clock = measure.edges(t, clk, mid, "rise")
    rises = measure.edges(t, fb, mid, "rise")
    inside = rises[(rises > window["release"]) & (rises < window["freeze"] + READ_AFTER_S)]

    # each fb edge is timed from the clock edge that launched it
    launch = []
    for edge in inside:
        index = np.searchsorted(clock, edge)
        if index == 0:
            raise BenchError(f"no clock edge before the fb edge at {edge * 1e9:.4g} ns")
        launch.append(clock[index - 1])

    errors, periods = 0, 0
    for first, second in zip(launch[:-1], launch[1:]):
        cycles = round((second - first) / period, 2)
        # mc repeats every fb period, so its high time over any whole period
        # is S clock cycles whatever its latency
        inside_period = (t >= first) & (t <= second)
        above = (mc[inside_period] > mid).astype(float)
        high = round(float(np.trapezoid(above, t[inside_period])) / period)
        if abs(cycles - program) > 0.1 or high != swallow:
            errors += 1
        periods += 1
        log.write(f"  fb period {cycles} cycles expected {program}, "
                  f"mc high {high} expected {swallow}\n")
    return errors, periods


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice_run.Corner()
    if not corner.has_cell("bias"):
        raise BenchError(f"{corner.netlist} has no bias cell to feed the ib pins")
    windows = schedule()
    ngspice_run.run(corner, "counters", deck(corner, windows))
    wave = ngspice_run.read(corner, "wave.txt")
    mid = corner.vdd / 2

    residue_errors = 0
    ratio_errors = 0
    ratio_periods = {31: 0, 32: 0}
    with open(corner.folder / "counters_results.log", "w") as log:
        for window in windows:
            log.write(f"p = {window['program']}, s = {window['swallow']}, "
                      f"{window['counted']} edges\n")
            residue_errors += check_window(wave, window, mid, log)
            errors, periods = check_ratio(wave, window, mid, log)
            ratio_errors += errors
            ratio = 2 * window["program"] + window["swallow"]
            if ratio in ratio_periods:
                ratio_periods[ratio] += periods

        # a ratio with no whole period to check counts as one error
        for ratio, periods in ratio_periods.items():
            if periods == 0:
                ratio_errors += 1
                log.write(f"no whole fb period at N = {ratio}\n")

    # power while counting the longest window
    longest = max(windows, key=lambda w: w["counted"])
    t, (supply,) = vectors(wave, ["i(vcnt)"])
    power = measure.average_power(t, supply, corner.vdd, longest["release"], longest["freeze"])

    highs = fb_high(wave, windows, mid)

    print(f"counters_residue_errors = {residue_errors}")
    print(f"counters_ratio_errors = {ratio_errors}")
    print(f"counters_power_mw = {power * 1e3:.6g}")
    print(f"fb_high_ns = {float(np.mean(highs)) * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"counters: {error}")
