#!/usr/bin/env python3
# =============================================================================
# divider.py : prescaler and counters speed, ratio and timing
# =============================================================================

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

# 4.84 GHz is 10% above the top band; 4.0 GHz is the operating point
FREQUENCIES_GHZ = [3.0, 3.6, 4.0, 4.4, 4.84, 5.4, 6.0]
ROW_GHZ         = 4.84
POINT_GHZ       = 4.0

PROGRAM         = 15
SWALLOW_FIRST   = 1             # N = 31
SWALLOW_SECOND  = 2             # N = 32
PERIODS_EACH    = 2             # fb periods checked for each N

# Tank-like drive into the buffer, below the tank's own swing
TANK_COMMON     = 0.5           # share of vdd
TANK_AMPLITUDE  = 0.3           # V on each side

RELEASE_S       = 2e-9          # rst_n rises here
EDGE_S          = 100e-12
STEPS_PER_CYCLE = 50
RATIO_TOLERANCE = 0.25          # input cycles
LATENCY         = 8             # input cycles from release to the first count


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def code_sources(name, value, vdd, switch=None):
    """4-bit code through 1 kohm, optionally moving to a second value at a time."""
    lines = []
    for bit in range(3, -1, -1):
        first = vdd if (value[0] >> bit) & 1 else 0.0
        if switch is None or ((value[1] >> bit) & 1) == ((value[0] >> bit) & 1):
            lines.append(f"V{name}{bit} {name}{bit}_source 0 {first:.6g}")
        else:
            second = vdd - first
            lines.append(f"V{name}{bit} {name}{bit}_source 0 PWL(0 {first:.6g} "
                         f"{switch:.6g} {first:.6g} {switch + EDGE_S:.6g} {second:.6g})")
        lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return lines


def deck(corner, frequency, stop, swallow_switch):
    vdd = corner.vdd
    common = TANK_COMMON * vdd
    step = 1.0 / frequency / STEPS_PER_CYCLE
    lines = [
        "",
        "* Supplies, one for each block so their powers read apart",
        f"Vbuf   vdd_buf 0 {vdd:.6g}",
        f"Vpre   vdd_pre 0 {vdd:.6g}",
        f"Vcnt   vdd_cnt 0 {vdd:.6g}",
        f"Vload  vdd     0 {vdd:.6g}",
        "Ibuf   vdd_buf ib_buf 20u",
        "Ipre   vdd_pre ib_pre 20u",
        "",
        "* Tank-like differential sine through 50 ohm",
        f"Vtp tank_p_source 0 SIN({common:.6g} {TANK_AMPLITUDE:.6g} {frequency:.9g})",
        f"Vtn tank_n_source 0 SIN({common:.6g} {-TANK_AMPLITUDE:.6g} {frequency:.9g})",
        "Rtp tank_p_source tank_p 50",
        "Rtn tank_n_source tank_n 50",
        "",
        "* Codes and controls",
    ]
    lines += code_sources("p", (PROGRAM, PROGRAM), vdd)
    lines += code_sources("s", (SWALLOW_FIRST, SWALLOW_SECOND), vdd, swallow_switch)
    lines += [
        f"Vrst rst_source 0 PWL(0 0 {RELEASE_S:.6g} 0 {RELEASE_S + EDGE_S:.6g} {vdd:.6g})",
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
        ".option method=trap",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(pre_p) v(pre_n) v(clk) v(mc) v(fb) "
        "v(xpre.ckp) v(xpre.ckn) v(xpre.m1p) v(xpre.m1n) v(xpre.q2p) v(xpre.q2n) "
        "i(vpre) i(vcnt)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def last_before(times, t):
    index = np.searchsorted(times, t) - 1
    if index < 0:
        raise BenchError(f"no reference edge before {t:.4g} s")
    return times[index]


def first_after(times, t):
    index = np.searchsorted(times, t)
    if index >= len(times):
        raise BenchError(f"no edge after {t:.4g} s")
    return times[index]


def mc_margin(wave, mid):
    """Smallest time from an mc edge to the clock edge that starts its decision.

    The first latch weighs Q2 and mc in the track phase that ends on the
    first falling clock with Q2 high after mc has moved. The modulus branch
    must be steered before that phase opens, so the margin is taken to the
    rising clock that opens it.
    """
    t = wave["time"]
    clock = wave["v(xpre.ckp)"] - wave["v(xpre.ckn)"]
    q2 = wave["v(xpre.q2p)"] - wave["v(xpre.q2n)"]
    closing = measure.edges(t, clock, 0.0, "fall")
    opening = measure.edges(t, clock, 0.0, "rise")
    deciding = closing[np.interp(closing, t, q2) > 0]
    margins = []
    for direction in ("rise", "fall"):
        for edge in measure.edges(t, wave["v(mc)"], mid, direction):
            if edge < RELEASE_S + 2e-9:
                continue
            later = deciding[deciding > edge]
            if len(later):
                margins.append(last_before(opening, later[0]) - edge)
    if not margins:
        raise BenchError("no mc transition to time")
    return min(margins)


def delays(wave, mid):
    t = wave["time"]
    # The counter clock is taken from the first master latch, which opens on
    # the rising input.
    inputs = measure.edges(t, wave["v(pre_p)"] - wave["v(pre_n)"], 0.0, "rise")
    master = measure.edges(t, wave["v(xpre.m1p)"] - wave["v(xpre.m1n)"], 0.0, "rise")
    clock = measure.edges(t, wave["v(clk)"], mid, "rise")
    fb = measure.edges(t, wave["v(fb)"], mid, "rise")
    mc = np.concatenate([measure.edges(t, wave["v(mc)"], mid, "rise"),
                         measure.edges(t, wave["v(mc)"], mid, "fall")])
    settled = RELEASE_S + 2e-9
    # master edges too close to the end of the record have no clock edge yet
    master = master[(master > settled) & (master < clock[-1])]
    prescaler = [first_after(clock, m) - last_before(inputs, m) for m in master]
    feedback = [f - last_before(clock, f) for f in fb]
    control = [m - last_before(clock, m) for m in mc if m > settled]
    if not prescaler or not feedback or not control:
        raise BenchError("too few edges to time the chain")
    return (float(np.mean(prescaler)), float(np.mean(feedback)), float(np.mean(control)))


def run_frequency(corner, frequency_ghz):
    frequency = frequency_ghz * 1e9
    first = 2 * PROGRAM + SWALLOW_FIRST
    second = 2 * PROGRAM + SWALLOW_SECOND
    # The first fb edge comes about LATENCY input cycles late, and s moves
    # halfway through the last N = 31 period, away from any load.
    swallow_switch = RELEASE_S + (LATENCY + (PERIODS_EACH + 0.5) * first) / frequency
    stop = RELEASE_S + (2 * LATENCY + PERIODS_EACH * (first + second) + first) / frequency
    tag = f"f{round(frequency_ghz * 1000):05d}"
    ngspice_run.run(corner, tag, deck(corner, frequency, stop, swallow_switch))
    wave = ngspice_run.read(corner, "wave.txt")
    (corner.folder / "wave.txt").rename(corner.folder / f"{tag}.txt")

    mid = corner.vdd / 2
    fb = measure.edges(wave["time"], wave["v(fb)"], mid, "rise")
    cycles = np.diff(fb) * frequency
    starts = fb[:-1]
    expected = np.where(starts < swallow_switch, first, second)
    checked = {first: int(np.sum(expected == first)), second: int(np.sum(expected == second))}
    exact = (checked[first] >= PERIODS_EACH and checked[second] >= PERIODS_EACH
             and bool(np.all(np.abs(cycles - expected) < RATIO_TOLERANCE)))
    result = {"exact": exact, "cycles": cycles, "expected": expected, "wave": wave}
    return result


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice_run.Corner()
    log = open(corner.folder / "divider_results.log", "w")
    mid = corner.vdd / 2
    fmax = None
    figures = {}
    # Every listed frequency runs, so the margin at the row frequency is
    # always measured; fmax stops at the first miss.
    missed = False
    for frequency_ghz in FREQUENCIES_GHZ:
        result = run_frequency(corner, frequency_ghz)
        log.write(f"{frequency_ghz:.2f} GHz exact={result['exact']} "
                  f"cycles={np.round(result['cycles'], 2).tolist()} "
                  f"expected={result['expected'].tolist()}\n")
        if frequency_ghz == ROW_GHZ:
            figures["divider_mc_margin_ps"] = mc_margin(result["wave"], mid) * 1e12
        if frequency_ghz == POINT_GHZ and result["exact"]:
            wave = result["wave"]
            prescaler, feedback, control = delays(wave, mid)
            t = wave["time"]
            start = RELEASE_S + 2e-9
            figures["divider_prescaler_delay_ps"] = prescaler * 1e12
            figures["divider_fb_delay_ps"] = feedback * 1e12
            figures["divider_mc_delay_ps"] = control * 1e12
            figures["divider_prescaler_power_mw"] = measure.average_power(
                t, wave["i(vpre)"], corner.vdd, start, t[-1]) * 1e3
            figures["divider_counters_power_mw"] = measure.average_power(
                t, wave["i(vcnt)"], corner.vdd, start, t[-1]) * 1e3
        missed = missed or not result["exact"]
        if not missed:
            fmax = frequency_ghz
        if missed and frequency_ghz >= ROW_GHZ:
            log.write("higher frequencies not run: fmax is set by the first miss\n")
            break
    log.close()

    if fmax is None:
        raise BenchError(f"the divider is not exact at {FREQUENCIES_GHZ[0]} GHz; "
                         f"see {corner.folder / 'divider_results.log'}")
    for name in ("divider_prescaler_delay_ps", "divider_mc_margin_ps"):
        if name not in figures:
            raise BenchError(f"{name} not measured: the divider fails below its frequency")
    figures["divider_fmax_ghz"] = fmax
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"divider: {error}")
