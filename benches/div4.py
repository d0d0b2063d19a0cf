#!/usr/bin/env python3
# =============================================================================
# div4.py : divide-by-4 speed, enable sweep, power-on clear and power
# =============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import vcolib  # noqa: E402
from ngspice_run import BenchError, measure  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# 4.84 GHz is 10% above the top band at the slow corner
FREQUENCIES_GHZ = [3.0, 3.6, 4.0, 4.4, 4.84, 5.4, 6.0]
SPEED_CYCLES    = 56            # input cycles of each speed run, six whole periods checked
SPEED_SKIP      = 24            # input cycles left for start-up and the enable
POWER_GHZ       = 4.0

# Each enable pulse starts one step later in the divided clock's phase than
# the one before, so the steps cover one whole 2 GHz period at 4 GHz.
SWEEP_GHZ       = 4.0
SWEEP_STEPS     = 20
SWEEP_STEP_S    = 25e-12
SWEEP_START_S   = 4e-9          # enable low until here
ENABLE_HIGH_S   = 2.0e-9
ENABLE_LOW_S    = 2.0e-9

# Power-on case: the divider's supply ramps with rst_n low, rst_n rises once
# the supply has settled, and en rises last. A fast ramp is the harder case,
# since the start state's charge then lasts until the fabric driver wakes.
POWER_ON_GHZ    = 4.0
SUPPLY_RAMP_S   = 10e-9
RESET_RISE_S    = 11e-9
ENABLE_RISE_S   = 13e-9
POWER_ON_STOP_S = 18e-9
POWER_ON_RUNS   = 3             # clk_out rises needed after en, or the case proves nothing

# Start state that gave a pulse before the enable: both synchroniser flops and
# the toggle holding 1. A flop's output goes by its net in the divider, since
# ngspice has no name for a port inside the flop.
POWER_ON_STATE = {
    "xsync1.m": 1, "xsync1.mb": 0, "xsync1.mf": 1, "xsync1.s": 0, "xsync1.sf": 0, "en1": 1,
    "xsync2.m": 1, "xsync2.mb": 0, "xsync2.mf": 1, "xsync2.s": 0, "xsync2.sf": 0, "en2": 1,
    "xtoggle.m": 0, "xtoggle.mb": 1, "xtoggle.mf": 0, "xtoggle.s": 0, "xtoggle.sf": 0,
    "q": 1, "qb": 0,
}

# The tank itself sits near 0.57 VDD with 0.6 to 0.8 V a side. The sine is
# lower and smaller, which leaves the buffer's tail less headroom and its
# pair less overdrive than on the chip.
TANK_COMMON     = 0.5           # share of vdd
TANK_AMPLITUDE  = 0.3           # V on each side
FABRIC_LOAD     = "100f"        # fabric clock tree input
EDGE_S          = 100e-12
STEPS_PER_CYCLE = 50
RATIO_TOLERANCE = 0.25          # input cycles


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def sine(common, amplitude, frequency):
    return f"{common:.6g} {amplitude:.6g} {frequency:.9g}"


def enable_points(vdd, steps):
    """Enable pulses, each shifted by one step against the input clock."""
    points = ["0 0"]
    for index in range(steps):
        on = SWEEP_START_S + index * (ENABLE_HIGH_S + ENABLE_LOW_S + SWEEP_STEP_S)
        off = on + ENABLE_HIGH_S
        points.append(f"{on - EDGE_S / 2:.6g} 0 {on + EDGE_S / 2:.6g} {vdd:.6g} "
                      f"{off - EDGE_S / 2:.6g} {vdd:.6g} {off + EDGE_S / 2:.6g} 0")
    return " ".join(points)


def sweep_stop(steps):
    return SWEEP_START_S + steps * (ENABLE_HIGH_S + ENABLE_LOW_S + SWEEP_STEP_S)


def speed_stop(frequency):
    return SPEED_CYCLES / frequency


def bias_lines(netlist, vdd):
    """The bias cell at the corner, its output-side buffer and converter outputs fed."""
    try:
        lines = vcolib.bias_cell(netlist, "vdd_bias", {"ib_buf2": "ib_buf", "ib_c2c": "ib_c2c"})
    except vcolib.OscillatorError as error:
        raise BenchError(str(error)) from None
    return ["", f"Vbias vdd_bias 0 {vdd:.6g}"] + lines


def circuit(corner, frequency, divider_supply, enable, reset):
    """Bias, tank-like input, output chain and divider, with the three named sources."""
    vdd = corner.vdd
    common = TANK_COMMON * vdd
    lines = [
        "",
        "* Supplies, one for each block so their powers read apart",
        f"Vbuf vdd_buf 0 {vdd:.6g}",
        f"Vc2c vdd_c2c 0 {vdd:.6g}",
        f"Vdiv vdd_div 0 {divider_supply}",
    ]
    lines += bias_lines(corner.netlist, vdd)
    lines += [
        "",
        "* Tank-like differential sine through 50 ohm",
        f"Vtp tank_p_source 0 SIN({sine(common, TANK_AMPLITUDE, frequency)})",
        f"Vtn tank_n_source 0 SIN({sine(common, -TANK_AMPLITUDE, frequency)})",
        "Rtp tank_p_source tank_p 50",
        "Rtn tank_n_source tank_n 50",
        "",
        "* Enable and power-on reset through 1 kohm",
        f"Ven en_source 0 {enable}",
        "Ren en_source en 1k",
        f"Vrst rst_source 0 {reset}",
        "Rrst rst_source rst_n 1k",
        "",
        "* Output chain",
        "Xbuf tank_p tank_n out_p out_n ib_buf vdd_buf 0 vco_buf",
        "Xc2c out_p out_n clk_2g ib_c2c vdd_c2c 0 cml2cmos",
        "Xdiv clk_2g en rst_n clk_out vdd_div 0 div4",
        f"Cfabric clk_out 0 {FABRIC_LOAD}",
    ]
    return lines


def deck(corner):
    vdd = corner.vdd
    common = TANK_COMMON * vdd
    lines = circuit(corner, FREQUENCIES_GHZ[0] * 1e9, f"{vdd:.6g}",
                    f"PWL(0 {vdd:.6g})", f"{vdd:.6g}")
    lines += [
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_out) v(en) i(vc2c) i(vdiv)",
    ]

    # speed runs with the enable high throughout
    for frequency_ghz in FREQUENCIES_GHZ:
        frequency = frequency_ghz * 1e9
        step = 1.0 / frequency / STEPS_PER_CYCLE
        lines += [f"alter @vtp[sin] = [ {sine(common, TANK_AMPLITUDE, frequency)} ]",
                  f"alter @vtn[sin] = [ {sine(common, -TANK_AMPLITUDE, frequency)} ]",
                  f"tran {step:.6g} {speed_stop(frequency):.6g} 0 {step:.6g}",
                  f"wrdata {speed_file(frequency_ghz)} v(clk_out) i(vc2c) i(vdiv)",
                  "destroy all"]

    # enable sweep
    frequency = SWEEP_GHZ * 1e9
    step = 1.0 / frequency / STEPS_PER_CYCLE
    lines += [f"alter @vtp[sin] = [ {sine(common, TANK_AMPLITUDE, frequency)} ]",
              f"alter @vtn[sin] = [ {sine(common, -TANK_AMPLITUDE, frequency)} ]",
              f"alter @ven[pwl] = [ {enable_points(vdd, SWEEP_STEPS)} ]",
              f"tran {step:.6g} {sweep_stop(SWEEP_STEPS):.6g} 0 {step:.6g}",
              "wrdata sweep.txt v(clk_out) v(en)",
              "quit",
              ".endc",
              ".end"]
    return lines


def step_up(at, vdd):
    """A PWL source that is low until at and high after one edge."""
    return f"PWL(0 0 {at - EDGE_S / 2:.6g} 0 {at + EDGE_S / 2:.6g} {vdd:.6g})"


def power_on_deck(corner):
    """Its own deck, since the start state would reach every run of the main one."""
    vdd = corner.vdd
    frequency = POWER_ON_GHZ * 1e9
    step = 1.0 / frequency / STEPS_PER_CYCLE
    lines = circuit(corner, frequency, f"PWL(0 0 {SUPPLY_RAMP_S:.6g} {vdd:.6g})",
                    step_up(ENABLE_RISE_S, vdd), step_up(RESET_RISE_S, vdd))

    # The op holds these nodes at their levels, so every run starts there
    # whatever state the op would find on its own.
    state = [f"v(xdiv.{node})={level * vdd:.6g}" for node, level in POWER_ON_STATE.items()]
    lines += ["", "* Start state", ".ic " + state[0]]
    lines += [f"+ {item}" for item in state[1:]]
    lines += [
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_out) v(en) v(rst_n) v(vdd_div)",
        f"tran {step:.6g} {POWER_ON_STOP_S:.6g} 0 {step:.6g}",
        "wrdata power_on.txt v(clk_out) v(en) v(rst_n) v(vdd_div)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def check_start_state(log_text):
    """ngspice only warns of an initial condition on a missing node; that run proves nothing."""
    missing = re.findall(r"IC on non-existent node - (\S+)", log_text)
    if missing:
        raise BenchError(f"the start state names nodes the divider does not have: {missing}")


def speed_file(frequency_ghz):
    return f"speed{round(frequency_ghz * 1000):05d}.txt"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def vector(wave, name):
    """One vector of a record, refused if missing, garbled or not the length of time."""
    for needed in ("time", name):
        if needed not in wave:
            raise BenchError(f"the record holds no {needed}")
    try:
        values = np.asarray(wave[name], dtype=float)
        length = np.shape(wave["time"])
    except (TypeError, ValueError) as error:
        raise BenchError(f"{name} is not numeric: {error}") from None
    if values.ndim != 1 or values.shape != length:
        raise BenchError(f"{name} holds {values.shape} samples against {length} times")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{name} holds a value that is not finite")
    return values


def edges(t, v, level, direction):
    try:
        return measure.edges(t, v, level, direction)
    except measure.MeasureError as error:
        raise BenchError(f"edges of a garbled record: {error}") from None


def division(wave, frequency, vdd):
    """clk_out periods after start-up in input cycles, and whether all are exactly 4."""
    t = vector(wave, "time")
    rises = edges(t, vector(wave, "v(clk_out)"), vdd / 2, "rise")
    rises = rises[rises > SPEED_SKIP / frequency]
    cycles = np.diff(rises) * frequency
    expected = (SPEED_CYCLES - SPEED_SKIP) / 4 - 2
    exact = len(cycles) >= expected and bool(np.all(np.abs(cycles - 4) < RATIO_TOLERANCE))
    return exact, cycles


def highest_exact(results):
    """Highest frequency that divides exactly with every lower one, 0 if the lowest fails.

    results maps a frequency to whether it divides exactly.
    """
    if not results:
        raise BenchError("no speed run to judge")
    highest = 0.0
    for frequency in sorted(results):
        if not results[frequency]:
            break
        highest = frequency
    return highest


def pulses(t, v, level):
    """Widths of every complete high and low pulse."""
    rises = edges(t, v, level, "rise")
    falls = edges(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            widths.append(later[0] - fall)
    return np.array(widths)


def sweep_pulses(wave, vdd):
    """Shortest clk_out pulse in each enable step, None where there is none."""
    t, clk_out = vector(wave, "time"), vector(wave, "v(clk_out)")
    slot = ENABLE_HIGH_S + ENABLE_LOW_S + SWEEP_STEP_S
    per_step = []
    for index in range(SWEEP_STEPS):
        start = SWEEP_START_S + index * slot - EDGE_S
        inside = (t >= start) & (t <= start + slot)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"the record holds no samples in enable step {index}")
        widths = pulses(t[inside], clk_out[inside], vdd / 2)
        per_step.append(float(widths.min()) if len(widths) else None)
    return per_step


def shortest_pulse(per_step):
    """Shortest pulse over the steps; a step without a whole pulse leaves none."""
    missing = [index for index, width in enumerate(per_step) if width is None]
    if not per_step or missing:
        raise BenchError(f"enable steps {missing} show no whole clk_out pulse")
    return min(per_step)


def power_on_pulses(wave, vdd):
    """clk_out pulses before the first rise of en, its rises after it and its peak before it.

    A pulse is a rise through VDD/2, or a high level at the first sample.
    """
    t = vector(wave, "time")
    clk_out = vector(wave, "v(clk_out)")
    enable_rises = edges(t, vector(wave, "v(en)"), vdd / 2, "rise")
    if not len(enable_rises):
        raise BenchError("en never rises in the power-on record")
    enable = enable_rises[0]
    rises = edges(t, clk_out, vdd / 2, "rise")
    before = int(np.count_nonzero(rises < enable)) + int(clk_out[0] >= vdd / 2)
    after = int(np.count_nonzero(rises > enable))
    return before, after, float(clk_out[t < enable].max())


def power_on_figure(before, after):
    """The pulse count, refused where clk_out never starts after en."""
    if after < POWER_ON_RUNS:
        raise BenchError(f"clk_out rises {after} times after en, fewer than {POWER_ON_RUNS}, "
                         "so a clear that stops the divider would pass")
    return before


def power_mw(wave, frequency, vdd):
    t = vector(wave, "time")
    start = SPEED_SKIP / frequency
    return 1e3 * (measure.average_power(t, vector(wave, "i(vc2c)"), vdd, start, t[-1])
                  + measure.average_power(t, vector(wave, "i(vdiv)"), vdd, start, t[-1]))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice_run.Corner()
    ngspice_run.run(corner, "div4", deck(corner))
    check_start_state(ngspice_run.run(corner, "div4_power_on", power_on_deck(corner)))

    figures = {}
    results = {}
    with open(corner.folder / "div4_results.log", "w") as log:
        for frequency_ghz in FREQUENCIES_GHZ:
            frequency = frequency_ghz * 1e9
            wave = ngspice_run.read(corner, speed_file(frequency_ghz))
            exact, cycles = division(wave, frequency, corner.vdd)
            log.write(f"{frequency_ghz:.2f} GHz exact={exact} "
                      f"cycles={np.round(cycles, 2).tolist()}\n")
            if frequency_ghz == POWER_GHZ:
                figures["div4_power_mw"] = power_mw(wave, frequency, corner.vdd)
            results[frequency_ghz] = exact
        figures["div4_fmax_ghz"] = highest_exact(results)
        if not figures["div4_fmax_ghz"]:
            log.write("no listed frequency divides by exactly 4\n")

        per_step = sweep_pulses(ngspice_run.read(corner, "sweep.txt"), corner.vdd)
        rounded = [None if width is None else round(width * 1e12, 1) for width in per_step]
        log.write(f"shortest pulse in each enable step (ps): {rounded}\n")

        before, after, highest = power_on_pulses(ngspice_run.read(corner, "power_on.txt"),
                                                 corner.vdd)
        log.write(f"power-on: {before} clk_out pulses before en, {after} rises after it, "
                  f"clk_out at most {highest:.3f} V before en\n")

    # A step without a whole pulse, or a divider that never starts, leaves its
    # row unmeasured rather than passed
    try:
        figures["div4_min_pulse_ps"] = shortest_pulse(per_step) * 1e12
    except BenchError as error:
        print(f"div4: {error}, so div4_min_pulse_ps is not given", file=sys.stderr)
    try:
        figures["div4_power_on_pulse"] = power_on_figure(before, after)
    except BenchError as error:
        print(f"div4: {error}, so div4_power_on_pulse is not given", file=sys.stderr)
    for name, value in figures.items():
        ngspice_run.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"div4: {error}")
