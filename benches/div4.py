#!/usr/bin/env python3
# =============================================================================
# div4.py : divide-by-4 speed, enable sweep and power
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
from ngspice_run import BenchError, measure  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

FREQUENCIES_GHZ = [3.0, 3.6, 4.0, 4.4, 4.84, 5.4, 6.0]
SPEED_CYCLES    = 72            # input cycles of each speed run
SPEED_SKIP      = 24            # input cycles left for start-up and the enable

SWEEP_GHZ       = 4.0
SWEEP_STEPS     = 10
SWEEP_STEP_S    = 25e-12        # ten steps cover one 4 GHz period
ENABLE_HIGH_S   = 4e-9          # enable stays high this long in each sweep run

TANK_COMMON     = 0.5           # share of vdd
TANK_AMPLITUDE  = 0.3           # V on each side
FABRIC_LOAD     = "200f"        # estimate of the fabric clock input
EDGE_S          = 100e-12
STEPS_PER_CYCLE = 50
RATIO_TOLERANCE = 0.25          # input cycles


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(corner, frequency, stop, enable):
    """enable is a list of (time, level) with level 0 or 1."""
    vdd = corner.vdd
    common = TANK_COMMON * vdd
    step = 1.0 / frequency / STEPS_PER_CYCLE
    points = [f"0 {enable[0][1] * vdd:.6g}"]
    for (time, level), (_, previous) in zip(enable[1:], enable[:-1]):
        points.append(f"{time:.6g} {previous * vdd:.6g} {time + EDGE_S:.6g} {level * vdd:.6g}")
    return [
        "",
        "* Supplies, one for each block so their powers read apart",
        f"Vbuf vdd_buf 0 {vdd:.6g}",
        f"Vc2c vdd_c2c 0 {vdd:.6g}",
        f"Vdiv vdd_div 0 {vdd:.6g}",
        "Ibuf vdd_buf ib_buf 20u",
        "Ic2c vdd_c2c ib_c2c 20u",
        "",
        "* Tank-like differential sine through 50 ohm",
        f"Vtp tank_p_source 0 SIN({common:.6g} {TANK_AMPLITUDE:.6g} {frequency:.9g})",
        f"Vtn tank_n_source 0 SIN({common:.6g} {-TANK_AMPLITUDE:.6g} {frequency:.9g})",
        "Rtp tank_p_source tank_p 50",
        "Rtn tank_n_source tank_n 50",
        "",
        "* Enable through 1 kohm",
        f"Ven en_source 0 PWL({' '.join(points)})",
        "Ren en_source en 1k",
        "",
        "* Output chain",
        "Xbuf tank_p tank_n out_p out_n ib_buf vdd_buf 0 vco_buf",
        "Xc2c out_p out_n c2c ib_c2c vdd_c2c 0 cml2cmos",
        "Xdiv c2c en clk_out vdd_div 0 div4",
        f"Cfabric clk_out 0 {FABRIC_LOAD}",
        "",
        ".option method=trap",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(out_p) v(out_n) v(c2c) v(xdiv.q4) v(clk_out) i(vc2c) i(vdiv)",
        "quit",
        ".endc",
        ".end",
    ]


def simulate(corner, tag, frequency, stop, enable):
    ngspice_run.run(corner, tag, deck(corner, frequency, stop, enable))
    wave = ngspice_run.read(corner, "wave.txt")
    (corner.folder / "wave.txt").rename(corner.folder / f"{tag}.txt")
    return wave


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def speed_run(corner, frequency_ghz):
    """True when every clk_out period is exactly four input cycles."""
    frequency = frequency_ghz * 1e9
    stop = SPEED_CYCLES / frequency
    wave = simulate(corner, f"speed{round(frequency_ghz * 1000):05d}", frequency, stop,
                    [(0.0, 1)])
    edges = measure.edges(wave["time"], wave["v(clk_out)"], corner.vdd / 2, "rise")
    edges = edges[edges > SPEED_SKIP / frequency]
    cycles = np.diff(edges) * frequency
    expected = (SPEED_CYCLES - SPEED_SKIP) / 4 - 2
    exact = len(cycles) >= expected and bool(np.all(np.abs(cycles - 4) < RATIO_TOLERANCE))
    return exact, cycles, wave


def pulses(t, v, level):
    """Widths of every complete high and low pulse."""
    rises = measure.edges(t, v, level, "rise")
    falls = measure.edges(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            widths.append(later[0] - fall)
    return widths


def sweep(corner):
    """Shortest clk_out pulse with the enable edges stepped across a q4 falling edge."""
    frequency = SWEEP_GHZ * 1e9
    period = 1.0 / frequency
    mid = corner.vdd / 2

    # A first run with the output enabled finds the phase of q4
    start = 12 * period
    probe = simulate(corner, "sweep_phase", frequency, start + ENABLE_HIGH_S + 8 * period,
                     [(0.0, 1)])
    falls = measure.edges(probe["time"], probe["v(xdiv.q4)"], mid, "fall")
    rise_centre = falls[np.searchsorted(falls, start)]
    fall_centre = falls[np.searchsorted(falls, rise_centre + ENABLE_HIGH_S)]

    shortest = []
    offsets = (np.arange(SWEEP_STEPS) - SWEEP_STEPS // 2) * SWEEP_STEP_S
    for index, offset in enumerate(offsets):
        # the 1 kohm driver's 50% point lands on the offset
        on = rise_centre + offset - EDGE_S / 2
        off = fall_centre + offset - EDGE_S / 2
        stop = off + 10 * 4 * period
        wave = simulate(corner, f"sweep{index:02d}", frequency, stop,
                        [(0.0, 0), (on, 1), (off, 0)])
        widths = pulses(wave["time"], wave["v(clk_out)"], mid)
        if len(widths) < 4:
            raise BenchError(f"sweep run {index}: clk_out shows {len(widths)} pulses")
        shortest.append(min(widths))
    return min(shortest), shortest


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice_run.Corner()
    figures = {}
    fmax = None
    with open(corner.folder / "div4_results.log", "w") as log:
        for frequency_ghz in FREQUENCIES_GHZ:
            exact, cycles, wave = speed_run(corner, frequency_ghz)
            log.write(f"{frequency_ghz:.2f} GHz exact={exact} "
                      f"cycles={np.round(cycles, 2).tolist()}\n")
            if frequency_ghz == SWEEP_GHZ and exact:
                t = wave["time"]
                start = SPEED_SKIP / (frequency_ghz * 1e9)
                power = (measure.average_power(t, wave["i(vc2c)"], corner.vdd, start, t[-1])
                         + measure.average_power(t, wave["i(vdiv)"], corner.vdd, start, t[-1]))
                figures["div4_power_mw"] = power * 1e3
            if not exact:
                log.write("higher frequencies not run: fmax is set by the first miss\n")
                break
            fmax = frequency_ghz

        if fmax is None or "div4_power_mw" not in figures:
            raise BenchError(f"the divide-by-4 fails at or below {SWEEP_GHZ} GHz; "
                             f"see {corner.folder / 'div4_results.log'}")
        shortest, per_step = sweep(corner)
        log.write("sweep shortest pulses (ps): "
                  f"{[round(width * 1e12, 1) for width in per_step]}\n")

    figures["div4_fmax_ghz"] = fmax
    figures["div4_min_pulse_ps"] = shortest * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"div4: {error}")
