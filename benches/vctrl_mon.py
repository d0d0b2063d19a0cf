#!/usr/bin/env python3
# =============================================================================
# vctrl_mon.py : window comparator trip points and kickback
# =============================================================================

import numpy as np

import ngspice_run as spice

# =============================================================================
# Stimulus
# =============================================================================

PERIOD_S     = 8e-9        # 125 MHz reference
EDGE_S       = 100e-12
CYCLES       = 6           # per vctrl point, from its operating point
KICK_CYCLES  = 30          # about five filter time constants, for the kickback
MAXSTEP_S    = 50e-12      # half an edge; 20 ps gave the same decisions and kickback
LADDER_OHM   = 6800        # each quarter of the stand-in ladder, 5.1 kohm at a tap

# vctrl points in mV about each tap, 1 mV apart near it
OFFSETS_MV = [-30, -20, -12, -8] + list(range(-6, 7)) + [8, 12, 20, 30]

# Far points as (vctrl in V, expected in_window); vdd is filled in per corner
FAR_POINTS = [
    (lambda vdd: 0.15,         0),
    (lambda vdd: vdd / 2,      1),
    (lambda vdd: vdd - 0.15,   0),
]

# =============================================================================
# Deck
# =============================================================================

def deck(corner, points, cycles, prefix):
    vdd = corner.vdd
    stop = cycles * PERIOD_S
    inverter_n = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88"
    inverter_p = "sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    lines = [
        "Vdd vdd 0 {vdd}",

        # Reference through 50 ohm, falling at the middle of each cycle
        f"Vref ref_source 0 pulse(0 {vdd} 0 {EDGE_S} {EDGE_S} {PERIOD_S / 2 - EDGE_S} {PERIOD_S})",
        "Rref ref_source ref 50",

        # Stand-in for the preset ladder, taps at VDD/4 and 3VDD/4, on its own
        # source so that the cell's supply current is read alone
        "Vladder ladder 0 {vdd}",
        f"Rladder1 ladder tap_hi {LADDER_OHM}",
        f"Rladder2 tap_hi mid {LADDER_OHM}",
        f"Rladder3 mid tap_lo {LADDER_OHM}",
        f"Rladder4 tap_lo 0 {LADDER_OHM}",

        # Loop filter node held by the source, whose current is the kickback
        "Vvctrl vctrl 0 dc 0.9",

        "Xdut vctrl tap_lo tap_hi ref in_window vdd 0 vctrl_mon",

        # Logic flop input, one inverter of kit devices
        f"Xload_n load in_window 0 0 {inverter_n}",
        f"Xload_p load in_window vdd vdd {inverter_p}",

        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, value in enumerate(points):
        lines += [f"alter vvctrl dc = {value:.6f}",
                  f"tran 1p {stop:.4e} 0 {MAXSTEP_S:.1e}",
                  f"wrdata {prefix}{index}.txt v(ref) v(in_window) i(vvctrl) i(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines

# =============================================================================
# Judgement
# =============================================================================

def last_cycle(waves, vdd, cycles):
    """in_window after the last decision, the charge moved in each half of the
    last cycle, and the cell's mean supply current over it."""
    t = waves["time"]
    current = waves["i(vvctrl)"]
    rise = (cycles - 1) * PERIOD_S
    fall = rise + PERIOD_S / 2
    end = cycles * PERIOD_S

    decision = np.interp(end - 0.2e-9, t, waves["v(in_window)"]) > vdd / 2
    inside = (t >= rise) & (t <= end)
    supply = -np.trapezoid(waves["i(vdd)"][inside], t[inside]) / PERIOD_S
    charges = []
    for start, stop in ((rise, fall), (fall, end)):
        inside = (t >= start) & (t <= stop)
        charges.append(np.trapezoid(current[inside], t[inside]))
    return decision, charges, supply


def trip_offset(offsets_mv, decisions, rising_means_inside):
    """Largest distance from the tap of any change of decision in the list."""
    changes = [0.5 * (offsets_mv[k] + offsets_mv[k + 1])
               for k in range(len(offsets_mv) - 1) if decisions[k] != decisions[k + 1]]
    if not changes:
        raise spice.BenchError("no trip point inside the swept range")
    expected = [rising_means_inside == (mv > 0) for mv in offsets_mv]
    if decisions[0] != expected[0] or decisions[-1] != expected[-1]:
        raise spice.BenchError("decisions at the ends of the sweep have the wrong sense")
    return max(abs(change) for change in changes), len(changes)


def bench(corner):
    vdd = corner.vdd
    taps = {"lo": vdd / 4, "hi": 3 * vdd / 4}
    points = []
    for tap in taps.values():
        points += [tap + mv * 1e-3 for mv in OFFSETS_MV]
    points += [point(vdd) for point, _ in FAR_POINTS]

    spice.run(corner, "monitor", deck(corner, points, CYCLES, "point"))
    decisions = [last_cycle(spice.read(corner, f"point{index}.txt"), vdd, CYCLES)[0]
                 for index in range(len(points))]

    # Kickback in the periodic steady state, at both taps and mid-window
    kick_points = [taps["lo"], vdd / 2, taps["hi"]]
    spice.run(corner, "kickback", deck(corner, kick_points, KICK_CYCLES, "kick"))
    kick_half = []
    kick_net = []
    supplies = []
    for index in range(len(kick_points)):
        _, charges, supply = last_cycle(spice.read(corner, f"kick{index}.txt"), vdd, KICK_CYCLES)
        kick_half += [abs(q) for q in charges]
        kick_net.append(abs(sum(charges)))
        supplies.append(supply)

    count = len(OFFSETS_MV)
    offset_lo, changes_lo = trip_offset(OFFSETS_MV, decisions[:count], True)
    offset_hi, changes_hi = trip_offset(OFFSETS_MV, decisions[count:2 * count], False)
    window_errors = sum(int(decision != bool(expected))
                        for decision, (_, expected) in zip(decisions[2 * count:], FAR_POINTS))

    with open(corner.folder / "points.txt", "w") as report:
        for value, decision in zip(points, decisions):
            report.write(f"{value:.4f} V  in_window {int(decision)}\n")
        report.write(f"trip changes: lo {changes_lo}, hi {changes_hi}\n")

    spice.figure("mon_offset_lo_mv", offset_lo)
    spice.figure("mon_offset_hi_mv", offset_hi)
    spice.figure("mon_window_errors", window_errors)
    spice.figure("mon_kickback_fc", max(kick_half) * 1e15)
    spice.figure("mon_kickback_net_fc", max(kick_net) * 1e15)
    spice.figure("mon_supply_ua", max(supplies) * 1e6)


if __name__ == "__main__":
    spice.main(bench)
