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
from ngspice_run import BenchError, measure  # noqa: E402

LOADS = Path(__file__).resolve().parent / "loads"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# 4.0 GHz is the operating point, 4.84 GHz 10% above the top band, and
# 5.3 GHz the point above the row. make divider-sweep passes a finer list
# down to the lowest band in DIVIDER_SWEEP_GHZ, outside CI.
FREQUENCIES_GHZ = ([float(f) for f in os.environ.get("DIVIDER_SWEEP_GHZ", "").split()]
                   or [4.0, 4.84, 5.3])
ROW_GHZ         = 4.84
POINT_GHZ       = 4.0

PROGRAM         = 15
SWALLOW_FIRST   = 1             # N = 31
SWALLOW_SECOND  = 2             # N = 32

# Tank-like drive into the buffer, below the tank's own swing
TANK_COMMON     = 0.5           # share of vdd
TANK_AMPLITUDE  = 0.3           # V on each side

# Record, in input cycles
RELEASE_CYCLES  = 16            # six counter clocks of reset at the slowest divide
FIRST_FB_CYCLES = 42            # release to the first fb edge, about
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
    # s moves halfway through the N = 31 period, away from any load
    switch = release + (FIRST_FB_CYCLES + first / 2) * period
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


def deck(corner):
    vdd = corner.vdd
    bias = ngspice_run.bias_current()
    common = TANK_COMMON * vdd
    release, switch, _ = schedule(FREQUENCIES_GHZ[0] * 1e9)
    lines = [
        "",
        f".param freq={FREQUENCIES_GHZ[0] * 1e9:.6g} release={release:.6g} switch={switch:.6g}",
        "",
        "* Supplies, one for each block so their powers read apart",
        f"Vbuf   vdd_buf 0 {vdd:.6g}",
        f"Vpre   vdd_pre 0 {vdd:.6g}",
        f"Vcnt   vdd_cnt 0 {vdd:.6g}",
        f"Vload  vdd     0 {vdd:.6g}",
        f"Ibuf   vdd_buf ib_buf {bias:g}",
        f"Ipre   vdd_pre ib_pre {bias:g}",
        "",
        "* Tank-like differential sine through 50 ohm",
        f"Vtp tank_p_source 0 SIN({common:.6g} {TANK_AMPLITUDE:.6g} {{freq}})",
        f"Vtn tank_n_source 0 SIN({common:.6g} {-TANK_AMPLITUDE:.6g} {{freq}})",
        "Rtp tank_p_source tank_p 50",
        "Rtn tank_n_source tank_n 50",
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
        "Xbuf  tank_p tank_n pre_p pre_n ib_buf vdd_buf 0 vco_buf",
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
    for frequency_ghz in FREQUENCIES_GHZ:
        frequency = frequency_ghz * 1e9
        release, switch, stop = schedule(frequency)
        step = 1.0 / frequency / STEPS_PER_CYCLE
        lines += [
            f"alterparam freq={frequency:.9g}",
            f"alterparam release={release:.6g}",
            f"alterparam switch={switch:.6g}",
            "reset",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata {tag(frequency_ghz)}.txt v(pre_p) v(pre_n) v(clk) v(mc) v(fb) "
            "v(xpre.ckp) v(xpre.ckn) v(xpre.q1p) v(xpre.q1n) v(xpre.b1) "
            "v(xpre.mcl) v(xpre.mclb) i(vpre) i(vcnt)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def first_after(times, t):
    index = np.searchsorted(times, t, side="right")
    if index >= len(times):
        raise BenchError(f"no edge after {t:.4g} s")
    return times[index]


def both_edges(t, v, level):
    return np.sort(np.concatenate([measure.edges(t, v, level, "rise"),
                                   measure.edges(t, v, level, "fall")]))


def ratio(wave, frequency, mid):
    """fb periods in input cycles, with the ratio each should have."""
    release, switch, _ = schedule(frequency)
    t = wave["time"]
    fb = measure.edges(t, wave["v(fb)"], mid, "rise")
    fb = fb[fb > release + SETTLED_CYCLES / frequency]
    cycles = np.diff(fb) * frequency
    expected = np.where(fb[:-1] < switch, 2 * PROGRAM + SWALLOW_FIRST,
                        2 * PROGRAM + SWALLOW_SECOND)
    falls = measure.edges(t, wave["v(fb)"], mid, "fall")
    highs = [first_after(falls, edge) - edge for edge in fb if edge < falls[-1]]
    return cycles, expected, highs


def mc_margins(wave, frequency, mid):
    """Set-up of mc at the prescaler's flop and of the flop at the CML latch.

    The flop takes mc on the rising b1, as the counter clock falls. The CML
    latch takes the flop output when ckp falls with Q1 high, at the end of
    the Q1-high state, and the first latch decides half a period later.
    """
    release, _, _ = schedule(frequency)
    t = wave["time"]
    settled = release + SETTLED_CYCLES / frequency
    clock = measure.edges(t, wave["v(xpre.b1)"], mid, "rise")
    if not len(clock):
        raise BenchError("no counter clock edge to time mc against")
    mc = both_edges(t, wave["v(mc)"], mid)
    mc = mc[(mc > settled) & (mc < clock[-1])]

    held = wave["v(xpre.mcl)"] - wave["v(xpre.mclb)"]
    q1 = wave["v(xpre.q1p)"] - wave["v(xpre.q1n)"]
    falls = measure.edges(t, wave["v(xpre.ckp)"] - wave["v(xpre.ckn)"], 0.0, "fall")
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
    fmax = None
    missed = False
    with open(corner.folder / "divider_results.log", "w") as log:
        for frequency_ghz in FREQUENCIES_GHZ:
            frequency = frequency_ghz * 1e9
            wave = ngspice_run.read(corner, f"{tag(frequency_ghz)}.txt")
            cycles, expected, highs = ratio(wave, frequency, mid)
            counted = {n: int(np.sum(expected == n)) for n in set(expected.tolist())}
            exact = (len(counted) == 2 and min(counted.values()) >= 1
                     and bool(np.all(np.abs(cycles - expected) < RATIO_TOLERANCE)))
            log.write(f"{frequency_ghz:.2f} GHz exact={exact} "
                      f"cycles={np.round(cycles, 2).tolist()} expected={expected.tolist()}\n")
            missed = missed or not exact
            if not missed:
                fmax = frequency_ghz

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
                start = schedule(frequency)[0] + SETTLED_CYCLES / frequency
                if highs:
                    figures["divider_fb_high_ns"] = float(np.mean(highs)) * 1e9
                figures["divider_prescaler_power_mw"] = measure.average_power(
                    t, wave["i(vpre)"], corner.vdd, start, t[-1]) * 1e3
                figures["divider_counters_power_mw"] = measure.average_power(
                    t, wave["i(vcnt)"], corner.vdd, start, t[-1]) * 1e3

    # 0 when not even the lowest listed frequency divides exactly
    figures["divider_fmax_ghz"] = fmax if fmax is not None else 0.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"divider: {error}")
