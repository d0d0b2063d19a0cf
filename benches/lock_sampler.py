#!/usr/bin/env python3
# =============================================================================
# lock_sampler.py : hits of the lock sampler against pulse placement
# =============================================================================

import numpy as np

import ngspice_run as spice

# =============================================================================
# Stimulus
# =============================================================================

PERIOD_S    = 8e-9        # 125 MHz reference
EDGE_S      = 100e-12     # every source edge, 0 to 100 %
SOURCE_OHM  = 1000        # up and dn drive
READ_S      = 3e-9        # after the falling edge, hit is read here
MAXSTEP_S   = 10e-12

# Pulses as (start, end) in ps from the falling edge of ref, at 50 % points.
# A pulse that ends at least 100 ps before the edge, or starts at least
# 100 ps after it, must give no hit. One that spans the edge by at least
# 100 ps on both sides must give a hit.
CLEAR = [
    (-4000, -3750),       # reset pulse in lock, at the rising edge
    (-4000, -3850),       # short reset pulse
    (-350,  -100),        # reset pulse just clear of the edge
    (-200,  -100),
    (-3900, -100),        # long error ending just clear
    (-2150, -1900),
    (100,   350),         # reset pulse just after the edge
    (100,   200),
    (100,   3500),
]
SPAN = [
    (-100,  100),         # narrowest span
    (-150,  150),
    (-1000, 1000),
    (-3900, 100),         # error of nearly half a period
    (-100,  3800),
    (-2000, 2000),
]

# Aperture sweeps, not judged: 1 ns pulses whose end, then whose start,
# steps across the edge in 10 ps
SWEEP_PS = list(range(-100, 101, 10))
END_SWEEP = [(end - 1000, end) for end in SWEEP_PS]
START_SWEEP = [(start, start + 1000) for start in SWEEP_PS]

# =============================================================================
# Deck
# =============================================================================

def falling_edge(index):
    """50 % point of the falling reference edge in the cycle of case index."""
    return (index + 1.5) * PERIOD_S + EDGE_S / 2


def pulse_train(cases, vdd):
    points = [(0.0, 0.0)]
    for index, (start, end) in enumerate(cases):
        fall = falling_edge(index)
        for edge_ps, low, high in ((start, 0.0, vdd), (end, vdd, 0.0)):
            centre = fall + edge_ps * 1e-12
            points += [(centre - EDGE_S / 2, low), (centre + EDGE_S / 2, high)]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def deck(corner, up_cases, dn_cases):
    vdd = corner.vdd
    stop = (len(up_cases) + 2) * PERIOD_S
    inverter_n = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88"
    inverter_p = "sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    return [
        "Vdd vdd 0 {vdd}",

        # Reference through 50 ohm, rising at the start of each cycle
        f"Vref ref_source 0 pulse(0 {vdd} 0 {EDGE_S} {EDGE_S} {PERIOD_S / 2 - EDGE_S} {PERIOD_S})",
        "Rref ref_source ref 50",

        # PFD outputs through 1 kohm
        f"Vup up_source 0 pwl({pulse_train(up_cases, vdd)})",
        f"Rup up_source up {SOURCE_OHM}",
        f"Vdn dn_source 0 pwl({pulse_train(dn_cases, vdd)})",
        f"Rdn dn_source dn {SOURCE_OHM}",

        "Xdut up dn ref hit_up hit_dn vdd 0 lock_sampler",

        # Logic flop inputs, one inverter of kit devices each
        f"Xload_up_n load_up hit_up 0 0 {inverter_n}",
        f"Xload_up_p load_up hit_up vdd vdd {inverter_p}",
        f"Xload_dn_n load_dn hit_dn 0 0 {inverter_n}",
        f"Xload_dn_p load_dn hit_dn vdd vdd {inverter_p}",

        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4e} 0 {MAXSTEP_S:.1e}",
        "wrdata sampler.txt v(ref) v(up) v(dn) v(hit_up) v(hit_dn)",
        ".endc",
        ".end",
    ]

# =============================================================================
# Judgement
# =============================================================================

def hits(t, v, count, vdd):
    times = [falling_edge(index) + READ_S for index in range(count)]
    return [bool(np.interp(when, t, v) > vdd / 2) for when in times]


def aperture(seen, sweep):
    """Edge placement in ps where the sweep turns from no hit to hit or back."""
    changes = [0.5 * (sweep[k] + sweep[k + 1]) for k in range(len(sweep) - 1) if seen[k] != seen[k + 1]]
    if len(changes) != 1:
        raise spice.BenchError(f"aperture sweep changes {len(changes)} times, expected once")
    return changes[0]


def bench(corner):
    cases = [(case, False) for case in CLEAR] + [(case, True) for case in SPAN]
    half = len(cases) // 2
    up_cases = cases + [(case, None) for case in END_SWEEP]
    dn_cases = cases[half:] + cases[:half] + [(case, None) for case in START_SWEEP]

    spice.run(corner, "sampler", deck(corner, [c for c, _ in up_cases], [c for c, _ in dn_cases]))
    waves = spice.read(corner, "sampler.txt")
    t = waves["time"]

    false_hits = 0
    missed_hits = 0
    sweeps = {}
    with open(corner.folder / "cases.txt", "w") as report:
        for output, ordered in (("hit_up", up_cases), ("hit_dn", dn_cases)):
            seen = hits(t, waves[f"v({output})"], len(ordered), corner.vdd)
            for ((start, end), expected), hit in zip(ordered, seen):
                if expected is None:
                    verdict = "sweep"
                else:
                    verdict = "ok" if hit == expected else ("missed" if expected else "false hit")
                    false_hits += int(hit and not expected)
                    missed_hits += int(expected and not hit)
                report.write(f"{output:<7} {start:>6} {end:>6} ps  expect {expected!s:<5}"
                             f"  got {int(hit)}  {verdict}\n")
            sweeps[output] = seen[len(cases):]

    spice.figure("sampler_false_hits", false_hits)
    spice.figure("sampler_missed_hits", missed_hits)
    spice.figure("sampler_cases", 2 * len(cases))

    # A pulse must end after this to be caught, and start before the other
    end_limit = aperture(sweeps["hit_up"], SWEEP_PS)
    start_limit = aperture(sweeps["hit_dn"], SWEEP_PS)
    spice.figure("sampler_end_limit_ps", end_limit)
    spice.figure("sampler_start_limit_ps", start_limit)


if __name__ == "__main__":
    spice.main(bench)
