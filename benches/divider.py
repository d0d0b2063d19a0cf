#!/usr/bin/env python3
# =============================================================================
# divider.py : prescaler and counters speed, ratio and mc timing
# =============================================================================

import os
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

# 4.0 GHz is the operating point, 4.84 GHz 10% above the top band, and
# 5.3 GHz the point above the row. make divider-sweep passes a finer list
# down to the lowest band in DIVIDER_SWEEP_GHZ, outside CI. Every point is
# run at the tank frequency it reaches, measured from the tank.
FREQUENCIES_GHZ = ([float(f) for f in os.environ.get("DIVIDER_SWEEP_GHZ", "").split()]
                   or [4.0, 4.84, 5.3])
ROW_GHZ         = 4.84
POINT_GHZ       = 4.0

PROGRAM         = 15
SWALLOW_FIRST   = 1             # N = 31
SWALLOW_SECOND  = 2             # N = 32

# Tank drive
# The bank's top band reaches only 4.10 to 4.38 GHz at VDD/2 on the chip's
# coil, so only the first point runs on that coil. The deck measures the
# tank frequency of that run and sets the coil of every later point to
# (reached/target)^2 of the chip's, with the Q it has on the chip, so the
# tank runs just above the point (4.89 GHz for the row's 4.84 GHz).
TARGET_ABOVE    = 1.005         # tank frequency over the listed point
BAND            = 15
VCTRL_SHARE     = 0.5           # of vdd
KICK_A          = 1e-3          # into tp for 100 ps, starts the tank within 3 ns
KICK_S          = 100e-12
SOURCE_OHM      = 1000          # codes, controls and vctrl
TANK_CYCLES     = 40            # tank cycles the frequency is taken over, at least
TANK_SPREAD     = 0.05          # largest spread of the tank period, of its mean

# Record, in input cycles
RELEASE_CYCLES  = 16            # six counter clocks of reset at the slowest divide
FIRST_FB_CYCLES = 37            # release to the first counted fb edge, 30 to 37
SWITCH_CYCLES   = 46            # release to the swallow code's move
TAIL_CYCLES     = 4
SETTLED_CYCLES  = 20            # edges before this are start-up

EDGE_S          = 100e-12
STEPS_PER_CYCLE = 25
RATIO_TOLERANCE = 0.25          # input cycles


def schedule(frequency):
    """Release, swallow switch and stop times for one frequency."""
    period = 1.0 / frequency
    first = 2 * PROGRAM + SWALLOW_FIRST
    second = 2 * PROGRAM + SWALLOW_SECOND
    release = RELEASE_CYCLES * period
    # s moves inside the first whole N = 31 period, after its load at 30 to
    # 37 cycles and before the next at 61, for a tank up to 10% above the point
    switch = release + SWITCH_CYCLES * period
    stop = release + (FIRST_FB_CYCLES + first + second + TAIL_CYCLES) * period
    return release, switch, stop


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def code_sources(name, first, second, vdd):
    """4-bit code through 1 kohm, moving from first to second at {switch}."""
    lines = []
    for bit in range(3, -1, -1):
        low = vdd if (first >> bit) & 1 else 0.0
        high = vdd if (second >> bit) & 1 else 0.0
        if low == high:
            lines.append(f"V{name}{bit} {name}{bit}_source 0 {low:.6g}")
        else:
            lines.append(f"V{name}{bit} {name}{bit}_source 0 PWL(0 {low:.6g} "
                         f"{{switch}} {low:.6g} {{switch + {EDGE_S:g}}} {high:.6g})")
        lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return lines


def tag(frequency_ghz):
    return f"f{round(frequency_ghz * 1000):05d}"


def bias_lines(netlist):
    """The bias cell at the corner, every CML client and the core fed from it."""
    feeds = {name: name for name in ("ib_vco", "ib_buf1", "ib_buf2", "ib_pre", "ib_c2c")}
    try:
        return vcolib.bias_cell(netlist, "vdd_bias", feeds)
    except vcolib.OscillatorError as error:
        raise BenchError(str(error)) from None


def coil_settings(start):
    """Control lines that size the coil of every later point from the first run.

    The tank frequency goes as 1/sqrt(L) with the core's capacitance fixed,
    and the loss goes as sqrt(L), which keeps the Q at the new frequency.
    """
    lines = ["let tank = v(tp) - v(tn)",
             f"meas tran tank_first when tank=0 rise=1 td={start:.6g}",
             f"meas tran tank_last when tank=0 rise={TANK_CYCLES + 1} td={start:.6g}",
             f"let tank_hz = {TANK_CYCLES} / (tank_last - tank_first)"]
    for index, frequency_ghz in enumerate(FREQUENCIES_GHZ[1:], start=1):
        target = frequency_ghz * 1e9 * TARGET_ABOVE
        lines += [f"let scale = (tank_hz / {target:.9g})^2",
                  "let coil_l = @l.xcoil.lcoil[inductance] * scale",
                  "let coil_r = @r.xcoil.rcoil[resistance] * sqrt(scale)",
                  f"set coil_l{index} = \"$&coil_l\"",
                  f"set coil_r{index} = \"$&coil_r\""]
    return lines


def deck(corner):
    vdd = corner.vdd
    release, switch, _ = schedule(FREQUENCIES_GHZ[0] * 1e9)
    band = " ".join("code_high" if (BAND >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    lines = [
        "",
        f".param release={release:.6g} switch={switch:.6g}",
        "",
        "* Supplies, one for each block so their powers read apart",
        f"Vbias  vdd_bias 0 {vdd:.6g}",
        f"Vosc   vdd_osc  0 {vdd:.6g}",
        f"Vbuf   vdd_buf  0 {vdd:.6g}",
        f"Vpre   vdd_pre  0 {vdd:.6g}",
        f"Vcnt   vdd_cnt  0 {vdd:.6g}",
        f"Vload  vdd      0 {vdd:.6g}",
        f"Vhigh  code_high 0 {vdd:.6g}",
    ]
    lines += bias_lines(corner.netlist)
    lines += [
        "",
        "* Oscillator on the top band, vctrl held through the filter's last capacitor",
        f"Vvctrl vctrl_source 0 {VCTRL_SHARE * vdd:.6g}",
        f"Rvctrl vctrl_source vctrl {SOURCE_OHM}",
        "Cvctrl vctrl 0 0.6p",
    ]
    for bit, level in zip((3, 2, 1, 0), band.split()):
        lines.append(f"Rband{bit} {level} band{bit} {SOURCE_OHM}")
    lines += [
        "Vtrack vtrack 0 {vdd/2}",
        "Xcore tp tn vctrl vtrack band3 band2 band1 band0 ib_vco vdd_osc 0 vco_core",
        "Xcoil tp tn 0 coil",
        "Cw_tp tp 0 10f",
        "Cw_tn tn 0 10f",
        "",
        "* The symmetric tank would rest at its balance point, so a 0.1 pC kick starts it",
        f"Ikick 0 tp PULSE(0 {KICK_A:g} 100p 20p 20p {KICK_S:g} 1)",
        "",
        "* Output buffer on the tank, into a stand-in for the CML-to-CMOS clock pair",
        "Xbuf_out tp tn out_p out_n ib_buf2 vdd 0 vco_buf",
        "Xc2c_diode ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Xc2c_tail  c2c_tail ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 "
        "ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "Xc2c_plus  vdd out_p c2c_tail 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 "
        "ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "Xc2c_minus vdd out_n c2c_tail 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 "
        "ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "",
        "* Codes and controls",
    ]
    lines += code_sources("p", PROGRAM, PROGRAM, vdd)
    lines += code_sources("s", SWALLOW_FIRST, SWALLOW_SECOND, vdd)
    lines += [
        f"Vrst rst_source 0 PWL(0 0 {{release}} 0 {{release + {EDGE_S:g}}} {vdd:.6g})",
        "Rrst rst_source rst_n 1k",
        "Vfreeze freeze_source 0 0",
        "Rfreeze freeze_source freeze 1k",
        "",
        "* Divider chain",
        "Xbuf  tp tn pre_p pre_n ib_buf1 vdd_buf 0 vco_buf",
        "Xpre  pre_p pre_n mc clk ib_pre vdd_pre 0 prescaler",
        "Xcnt  clk p3 p2 p1 p0 s3 s2 s1 s0 rst_n freeze mc fb "
        "residue3 residue2 residue1 residue0 vdd_cnt 0 counters",
        "",
        "* Loads: the PFD's fb input, and an inverter standing in for each logic input",
        "Vref  ref 0 0",
        "Ven   en  0 0",
        "Xpfd  ref fb en up upb dn dnb vdd 0 pfd",
        f".include {LOADS / 'logic_input.spice'}",
        "Xlfb fb vdd 0 logic_input",
        "Xlr3 residue3 vdd 0 logic_input",
        "Xlr2 residue2 vdd 0 logic_input",
        "Xlr1 residue1 vdd 0 logic_input",
        "Xlr0 residue0 vdd 0 logic_input",
        "Cw_fb fb 0 20f",
        "",
        "* A perfectly symmetric operating point would hold the CML latches still",
        f".nodeset v(xpre.q1p)={vdd:.6g} v(xpre.q1n)={vdd - 0.4:.6g}",
        "",
        "* KLU gave the same edges as the default solver on this deck at 60% of its CPU",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # one ngspice process, so the kit loads once for every frequency
    first = FREQUENCIES_GHZ[0] * 1e9
    settled = schedule(first)[0] + SETTLED_CYCLES / first
    for index, frequency_ghz in enumerate(FREQUENCIES_GHZ):
        frequency = frequency_ghz * 1e9
        release, switch, stop = schedule(frequency)
        # A stop on a whole number of steps ended the 5.0 GHz run in a time
        # step too small at its last point, so it runs half a step longer
        step = 1.0 / frequency / STEPS_PER_CYCLE
        lines += [f"alterparam release={release:.6g}",
                  f"alterparam switch={switch:.6g}",
                  "reset"]
        if index:
            lines += [f"alter l.xcoil.lcoil = $coil_l{index}",
                      f"alter r.xcoil.rcoil = $coil_r{index}"]
        lines += [
            f"tran {step:.6g} {stop + step / 2:.6g} 0 {step:.6g}",
            f"wrdata {tag(frequency_ghz)}.txt v(tp) v(tn) v(pre_p) v(pre_n) v(clk) v(mc) v(fb) "
            "v(xpre.ckp) v(xpre.ckn) v(xpre.q1p) v(xpre.q1n) v(xpre.b1) "
            "v(xpre.mcl) v(xpre.mclb) i(vpre) i(vcnt)",
        ]
        if not index:
            lines += coil_settings(settled)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return lines


# -----------------------------------------------------------------------------
# Measurements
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


def both_edges(t, v, level):
    return np.sort(np.concatenate([edges(t, v, level, "rise"), edges(t, v, level, "fall")]))


def first_after(times, t):
    index = np.searchsorted(times, t, side="right")
    if index >= len(times):
        raise BenchError(f"no edge after {t:.4g} s")
    return times[index]


def tank_frequency(wave, start):
    """Mean tank frequency after start, from the rising zero crossings of tp - tn."""
    t = vector(wave, "time")
    crossings = edges(t, vector(wave, "v(tp)") - vector(wave, "v(tn)"), 0.0, "rise")
    crossings = crossings[crossings > start]
    if len(crossings) < TANK_CYCLES + 1:
        raise BenchError(f"{len(crossings)} tank cycles after {start:.4g} s, "
                         f"needs {TANK_CYCLES}; the tank stopped or never started")
    periods = np.diff(crossings)
    if np.ptp(periods) > TANK_SPREAD * np.mean(periods):
        raise BenchError(f"tank period moves from {periods.min():.4g} to "
                         f"{periods.max():.4g} s, so the drive is not steady")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def ratio(wave, frequency, reached, mid):
    """fb periods in tank cycles, with the ratio each should have, and fb high times.

    frequency is the listed point that set the deck's schedule, and reached
    the tank's own frequency that turns time into cycles.
    """
    release, switch, _ = schedule(frequency)
    t = vector(wave, "time")
    fb = vector(wave, "v(fb)")
    rises = edges(t, fb, mid, "rise")
    rises = rises[rises > release + SETTLED_CYCLES / frequency]
    cycles = np.diff(rises) * reached
    expected = np.where(rises[:-1] < switch, 2 * PROGRAM + SWALLOW_FIRST,
                        2 * PROGRAM + SWALLOW_SECOND)
    falls = edges(t, fb, mid, "fall")
    highs = [first_after(falls, edge) - edge for edge in rises
             if len(falls) and edge < falls[-1]]
    return cycles, expected, highs


def exact_division(cycles, expected):
    """True when both ratios occur and every fb period is its ratio to the tolerance."""
    if len(cycles) != len(expected):
        raise BenchError(f"{len(cycles)} fb periods against {len(expected)} ratios")
    counted = {n: int(np.sum(expected == n)) for n in set(np.asarray(expected).tolist())}
    return (len(counted) == 2 and min(counted.values()) >= 1
            and bool(np.all(np.abs(np.asarray(cycles) - expected) < RATIO_TOLERANCE)))


def highest_exact(results):
    """Highest frequency that divides exactly with every lower one, 0 if the lowest fails.

    results maps a frequency to whether it divides exactly.
    """
    if not results:
        raise BenchError("no frequency to judge")
    highest = 0.0
    for frequency in sorted(results):
        if not results[frequency]:
            break
        highest = frequency
    return highest


def mc_margins(wave, frequency, mid):
    """Set-up of mc at the prescaler's flop and of the flop at the CML latch.

    The flop takes mc on the rising b1, as the counter clock falls. The CML
    latch takes the flop output when ckp falls with Q1 high, at the end of
    the Q1-high state, and the first latch decides half a period later.
    """
    release, _, _ = schedule(frequency)
    t = vector(wave, "time")
    settled = release + SETTLED_CYCLES / frequency
    clock = edges(t, vector(wave, "v(xpre.b1)"), mid, "rise")
    if not len(clock):
        raise BenchError("no counter clock edge to time mc against")
    mc = both_edges(t, vector(wave, "v(mc)"), mid)
    mc = mc[(mc > settled) & (mc < clock[-1])]

    held = vector(wave, "v(xpre.mcl)") - vector(wave, "v(xpre.mclb)")
    q1 = vector(wave, "v(xpre.q1p)") - vector(wave, "v(xpre.q1n)")
    falls = edges(t, vector(wave, "v(xpre.ckp)") - vector(wave, "v(xpre.ckn)"), 0.0, "fall")
    closing = falls[np.interp(falls, t, q1) > 0]
    if not len(closing):
        raise BenchError("Q1 never high at a falling clock")
    retimed = both_edges(t, held, 0.0)
    retimed = retimed[(retimed > settled) & (retimed < closing[-1])]
    if not len(mc) or not len(retimed):
        raise BenchError("no mc transition to time")
    flop = min(first_after(clock, edge) - edge for edge in mc)
    latch = min(first_after(closing, edge) - edge for edge in retimed)
    return flop, latch


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice_run.Corner()
    ngspice_run.run(corner, "divider", deck(corner))
    mid = corner.vdd / 2
    figures = {}
    results = {}
    with open(corner.folder / "divider_results.log", "w") as log:
        for frequency_ghz in FREQUENCIES_GHZ:
            frequency = frequency_ghz * 1e9
            wave = ngspice_run.read(corner, f"{tag(frequency_ghz)}.txt")
            settled = schedule(frequency)[0] + SETTLED_CYCLES / frequency
            reached = tank_frequency(wave, settled)
            if reached < frequency:
                raise BenchError(f"the tank reaches {reached / 1e9:.4f} GHz for the "
                                 f"{frequency_ghz:.2f} GHz point")
            figures[f"divider_tank_{tag(frequency_ghz)}_ghz"] = reached / 1e9
            cycles, expected, highs = ratio(wave, frequency, reached, mid)
            exact = exact_division(cycles, expected)
            log.write(f"{frequency_ghz:.2f} GHz tank={reached / 1e9:.4f} GHz exact={exact} "
                      f"cycles={np.round(cycles, 2).tolist()} expected={expected.tolist()}\n")
            results[frequency_ghz] = exact

            # A chain that does not divide leaves no margin to print, and
            # its row then fails as unmeasured while fmax is still printed
            if frequency_ghz == ROW_GHZ:
                try:
                    flop, latch = mc_margins(wave, frequency, mid)
                except BenchError as error:
                    log.write(f"  mc set-up not measured: {error}\n")
                else:
                    log.write(f"  mc set-up at the flop {flop * 1e12:.1f} ps, "
                              f"at the CML latch {latch * 1e12:.1f} ps\n")
                    figures["divider_mc_margin_ps"] = min(flop, latch) * 1e12
            if frequency_ghz == POINT_GHZ:
                t = wave["time"]
                if highs:
                    figures["divider_fb_high_ns"] = float(np.mean(highs)) * 1e9
                figures["divider_prescaler_power_mw"] = measure.average_power(
                    t, wave["i(vpre)"], corner.vdd, settled, t[-1]) * 1e3
                figures["divider_counters_power_mw"] = measure.average_power(
                    t, wave["i(vcnt)"], corner.vdd, settled, t[-1]) * 1e3

    figures["divider_fmax_ghz"] = highest_exact(results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"divider: {error}")
