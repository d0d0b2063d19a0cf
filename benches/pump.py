#!/usr/bin/env python3
# =============================================================================
# pump.py : PFD and pump bench, static phase error and spur
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import measure  # noqa: E402
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

F_REF         = 125e6
PERIOD        = 1 / F_REF
EDGE          = 100e-12     # every source edge
FIRST_EDGE    = 1e-9        # first reference rise
ENABLE_EDGE   = 0.3e-9      # en rise, as after power-up
PUMP_CODE     = 32          # 400 uA at 1.8 V
BIAS          = 20e-6       # every ib pin
BAND          = 8           # middle band for the oscillator gain
KVCO_STEP     = 0.05        # vctrl step either side of the point
POINTS        = (("lo", 0.25), ("hi", 0.75))

# Phase scan: fb lags ref by each offset for one segment of cycles
OFFSETS       = (-120e-12, -60e-12, -20e-12, 20e-12, 60e-12, 120e-12)
WIDE_OFFSETS  = (-480e-12, -240e-12, 240e-12, 480e-12)   # run only when the first scan has no zero
LEAD          = 1           # cycles at zero offset before the first segment
SEGMENT       = 6           # cycles a segment
SETTLE        = 2           # cycles of a segment left out of its slope

# Sign check: fb as the counters give it, a short pulse each period
SIGN_OFFSETS  = (-0.3e-9, 0.3e-9, -0.6e-9, 0.6e-9, -1e-9, 1e-9, -2e-9, 2e-9, -3e-9, 3e-9)
FB_WIDTH      = 0.65e-9     # fb high time of the counters, at half swing
SIGN_SAMPLE   = 0.55        # filter sampled this far into each period

# Lock run at the zero-charge offset
LOCK_SETTLE   = 3           # cycles before the ripple window
LOCK_WINDOW   = 6           # cycles of the ripple window
MAXSTEP       = 100e-12
C2            = 22.4e-12    # filter design values, to weight its two nodes
C3            = 1.18e-12

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\bsingular matrix\b|timestep too small",
                           re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# =============================================================================
# Deck
# =============================================================================

def fb_source(vdd, offsets, cycles, width):
    """PWL of the fb clock, each cycle delayed by its own offset."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * PERIOD + offsets[cycle]
        fall = rise + width
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"Vfb fb_source 0 pwl({body})"


def deck(header, netlist, vdd, vctrl, tank, offsets, stop, probes, fb_width=PERIOD / 2):
    code = [(PUMP_CODE >> bit) & 1 for bit in range(5, -1, -1)]
    preset_code = 0 if vctrl < vdd / 2 else 15
    lines = [f"* pump run: vctrl {vctrl:.4f} V, vdd {vdd:.4f} V",
             f".include {header}",
             f".include {netlist}",
             "",
             "* Supply and bias",
             f"Vsupply vdd 0 {vdd:.6g}",
             f"Ibias_cp     vdd ib_cp     {BIAS:g}",
             f"Ibias_preset vdd ib_preset {BIAS:g}",
             f"Ibias_core   vdd ib_core   {BIAS:g}",
             "",
             "* Clocks through 50 ohm",
             f"Vref ref_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "Rref ref_source ref 50",
             fb_source(vdd, offsets, len(offsets), fb_width),
             "Rfb fb_source fb 50",
             "",
             "* Codes and controls through 1 kohm",
             f"Ven en_source 0 pulse(0 {vdd:.6g} {ENABLE_EDGE:g} {EDGE:g} {EDGE:g} 1 2)",
             "Ren en_source en 1k"]
    controls = [(f"icp{5 - i}", vdd * bit) for i, bit in enumerate(code)]
    controls += [(f"preset{bit}", vdd * ((preset_code >> bit) & 1)) for bit in range(3, -1, -1)]
    controls += [("preset_en", 0.0)]
    controls += [(f"band{bit}", vdd * ((BAND >> bit) & 1)) for bit in range(3, -1, -1)]
    for name, level in controls:
        lines += [f"V{name} {name}_source 0 {level:.6g}", f"R{name} {name}_source {name} 1k"]

    lines += ["",
              "* Detector, pump and filter",
              # The flops' hold nodes float while both clocks are low, so the
              # operating point is taken with en low to start them cleared.
              "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
              "Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp",
              "Xlpf vctrl 0 lpf",
              "Cw_up  up  0 5f $ est. wire",
              "Cw_upb upb 0 5f $ est. wire",
              "Cw_dn  dn  0 5f $ est. wire",
              "Cw_dnb dnb 0 5f $ est. wire",
              "Cw_vctrl vctrl 0 20f $ est. wire",
              "",
              "* Loads on vctrl: preset buffer (off), window monitor, oscillator",
              "Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi ib_preset "
              "vdd 0 preset",
              "Xmon vctrl tap_lo tap_hi ref in_window vdd 0 vctrl_mon"]

    # A running 4 GHz tank would need 5 ps steps over 300 ns. The tank nodes are
    # held at the common mode of the running oscillator instead, so the varactors
    # load vctrl with their capacitance at the middle of the swing.
    lines += ["Xcore tp tn vctrl band3 band2 band1 band0 ib_core vdd 0 vco_core",
              f"Vtank_p tp 0 {tank:.6g}",
              f"Vtank_n tn 0 {tank:.6g}"]

    lines += ["",
              f".ic v(vctrl)={vctrl:.6g} v(xlpf.zero)={vctrl:.6g}",
              ".option method=trap reltol=1e-4",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(probes),
              f"tran 2p {stop:.6e} 0 {MAXSTEP:g}",
              "wrdata wave.txt " + " ".join(probes),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "ngspice.log").read_text()
    if result.returncode != 0 or NGSPICE_ERROR.search(output):
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    return measure.read_wrdata(folder / "wave.txt")


# =============================================================================
# Measurements
# =============================================================================

def reference_edges(t, wave, vdd):
    return measure.edges(t, wave["v(ref)"], vdd / 2, "rise")


def phase_scan(header, netlist, workdir, vdd, vctrl, tank, tag, scan=OFFSETS):
    """Net charge slope of the filter against the fb offset, and the pump on-time."""
    offsets = [0.0] * LEAD + [offset for offset in scan for _ in range(SEGMENT)]
    cycles = len(offsets)
    stop = FIRST_EDGE + cycles * PERIOD
    probes = ["v(ref)", "v(vctrl)", "v(xlpf.zero)", "v(up)"]
    wave = simulate(Path(workdir) / f"{tag}_scan", deck(header, netlist, vdd, vctrl, tank,
                                                        offsets, stop, probes))
    t = wave["time"]

    # Filter charge just before each reference edge, as a voltage on C2 + C3.
    # The design values weight the two nodes, so the charge moving through R2
    # after each pulse drops out and a segment settles in one or two cycles.
    instants = FIRST_EDGE + np.arange(1, cycles + 1) * PERIOD - 0.1 * PERIOD
    samples = (C2 * np.interp(instants, t, wave["v(xlpf.zero)"])
               + C3 * np.interp(instants, t, wave["v(vctrl)"])) / (C2 + C3)
    slopes = []
    for segment in range(len(scan)):
        first = LEAD + segment * SEGMENT + SETTLE
        last = LEAD + (segment + 1) * SEGMENT
        index = np.arange(first, last)
        slopes.append(np.polyfit(index, samples[index], 1)[0])

    # On-time: the UP current window, where the off-branch gate up is high
    on_time = pulse_width(t, wave["v(up)"], vdd / 2, FIRST_EDGE, FIRST_EDGE + LEAD * PERIOD)
    return np.array(slopes), on_time


def sign_check(header, netlist, workdir, vdd, vctrl, tank, tag):
    """Net charge per cycle against a wide range of fb offsets, with a short fb pulse."""
    # One cycle an offset, because the flops clear every cycle
    offsets = [0.0] + list(SIGN_OFFSETS)
    cycles = len(offsets)
    stop = FIRST_EDGE + (cycles - 1 + SIGN_SAMPLE) * PERIOD + EDGE
    probes = ["v(ref)", "v(vctrl)", "v(xlpf.zero)"]
    wave = simulate(Path(workdir) / f"{tag}_sign", deck(header, netlist, vdd, vctrl, tank,
                                                        offsets, stop, probes, FB_WIDTH))
    t = wave["time"]

    # The filter is sampled 4.4 ns after each reference edge, after a 3 ns lag
    # has ended and before the next 3 ns lead begins.
    instants = FIRST_EDGE + (np.arange(cycles) + SIGN_SAMPLE) * PERIOD
    charge = (C2 * np.interp(instants, t, wave["v(xlpf.zero)"])
              + C3 * np.interp(instants, t, wave["v(vctrl)"]))
    charges = np.diff(charge)

    with open(Path(workdir) / f"{tag}_sign" / "charge.txt", "w") as table:
        table.write("offset_ns charge_fc\n")
        for offset, value in sorted(zip(SIGN_OFFSETS, charges)):
            table.write(f"{offset * 1e9:9.2f} {value * 1e15:9.1f}\n")
    # fb lagging needs UP (positive charge), fb leading needs DN
    return sum(1 for offset, value in zip(SIGN_OFFSETS, charges)
               if np.sign(value) != np.sign(offset))


def current_mismatch(header, netlist, workdir, vdd, vctrl, tag):
    """UP against DN current with both switches held on and vctrl forced."""
    code = [(PUMP_CODE >> bit) & 1 for bit in range(5, -1, -1)]
    sink = "@m.xcp.xm41.msky130_fd_pr__nfet_01v8[id]"
    lines = [f"* pump currents: vctrl {vctrl:.4f} V, vdd {vdd:.4f} V",
             f".include {header}",
             f".include {netlist}",
             f"Vsupply vdd 0 {vdd:.6g}",
             f"Ibias_cp vdd ib_cp {BIAS:g}",
             f"Vforce vctrl 0 {vctrl:.6g}"]
    gates = [("up", vdd), ("upb", 0.0), ("dn", vdd), ("dnb", 0.0)]
    gates += [(f"icp{5 - i}", vdd * bit) for i, bit in enumerate(code)]
    for name, level in gates:
        lines += [f"V{name} {name}_source 0 {level:.6g}", f"R{name} {name}_source {name} 1k"]
    lines += ["Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp",
              ".control",
              "set num_threads=1",
              "op",
              f"echo net_current = $&i(vforce)",
              f"echo sink_current = $&{sink}",
              "quit",
              ".endc",
              ".end"]
    folder = Path(workdir) / f"{tag}_currents"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "ngspice.log").read_text()
    if result.returncode != 0 or NGSPICE_ERROR.search(output):
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    values = dict(re.findall(r"^(net_current|sink_current) = (\S+)", output, re.MULTILINE))
    if len(values) != 2:
        raise BenchError(f"pump currents missing from {folder / 'ngspice.log'}")
    # Vforce takes the UP surplus out of vctrl, so its current is I_up - I_dn
    sink = float(values["sink_current"])
    if sink <= 0:
        raise BenchError(f"DN current {sink} A is not positive")
    return float(values["net_current"]) / sink


def pulse_width(t, v, level, t0, t1):
    rise = measure.edges(t, v, level, "rise")
    fall = measure.edges(t, v, level, "fall")
    rise = rise[(rise > t0) & (rise < t1)]
    widths = []
    for edge in rise:
        after = fall[fall > edge]
        if after.size:
            widths.append(after[0] - edge)
    if not widths:
        raise BenchError("no UP pulse in the lead cycle")
    return float(np.mean(widths))


def lock_ripple(header, netlist, workdir, vdd, vctrl, tank, offset, tag):
    """Amplitude of the 125 MHz part of vctrl with fb at the zero-charge offset."""
    cycles = LOCK_SETTLE + LOCK_WINDOW
    stop = FIRST_EDGE + cycles * PERIOD
    probes = ["v(ref)", "v(vctrl)"]
    wave = simulate(Path(workdir) / f"{tag}_lock", deck(header, netlist, vdd, vctrl, tank,
                                                        [offset] * cycles, stop, probes))
    t = wave["time"]
    start = stop - LOCK_WINDOW * PERIOD
    inside = t >= start
    t_window, v_window = t[inside], wave["v(vctrl)"][inside]

    # Remove the residual drift so only the ripple reaches the DFT
    trend = np.polyfit(t_window - start, v_window, 1)
    v_window = v_window - np.polyval(trend, t_window - start)
    return measure.ripple_amplitude(t_window, v_window, F_REF)


def oscillator_gain(header, netlist, workdir, vdd, vctrl, tag):
    """Kvco in Hz/V of the middle band around vctrl, and the tank common mode."""
    low = vcolib.oscillator_run(header, netlist, workdir, vdd, BAND, vctrl - KVCO_STEP,
                                f"{tag}_kvco_low")
    high = vcolib.oscillator_run(header, netlist, workdir, vdd, BAND, vctrl + KVCO_STEP,
                                 f"{tag}_kvco_high")
    kvco = (high["frequency_hz"] - low["frequency_hz"]) / (2 * KVCO_STEP)
    tank = (high["tank_common_v"] + low["tank_common_v"]) / 2
    return kvco, tank


# =============================================================================
# Main
# =============================================================================

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}
    phase_errors = {}
    spurs = {}
    tanks = []

    for tag, fraction in POINTS:
        vctrl = fraction * vdd
        kvco, tank = oscillator_gain(header, netlist, workdir, vdd, vctrl, tag)
        tanks.append(tank)
        slopes, on_time = phase_scan(header, netlist, workdir, vdd, vctrl, tank, tag)
        offsets = np.array(OFFSETS)
        if np.all(slopes > 0) or np.all(slopes < 0):
            wide, _ = phase_scan(header, netlist, workdir, vdd, vctrl, tank, f"{tag}_wide",
                                 WIDE_OFFSETS)
            offsets = np.concatenate([offsets, WIDE_OFFSETS])
            order = np.argsort(offsets)
            offsets, slopes = offsets[order], np.concatenate([slopes, wide])[order]
        offset = measure.zero_crossing(offsets, slopes)
        mismatch = current_mismatch(header, netlist, workdir, vdd, vctrl, tag)
        ripple = lock_ripple(header, netlist, workdir, vdd, vctrl, tank, offset, tag)
        spur = measure.spur_dbc(ripple, kvco, F_REF)

        phase_errors[tag] = offset
        spurs[tag] = spur
        figures[f"spe_{tag}_ps"] = offset * 1e12
        figures[f"spur_{tag}_dbc"] = spur
        figures[f"ripple_{tag}_uv"] = ripple * 1e6
        figures[f"kvco_{tag}_mhz_per_v"] = kvco / 1e6
        figures[f"on_time_{tag}_ps"] = on_time * 1e12
        figures[f"mismatch_{tag}_pct"] = mismatch * 100

    figures["pfd_wrong_sign"] = sign_check(header, netlist, workdir, vdd, vdd / 2,
                                           float(np.mean(tanks)), "mid")

    figures["static_phase_error_ps"] = abs(measure.worst(phase_errors)[1]) * 1e12
    figures["spur_dbc"] = measure.worst(spurs, key=lambda value: value)[1]
    figures["on_time_ps"] = max(figures[f"on_time_{tag}_ps"] for tag, _ in POINTS)
    figures["mismatch_pct"] = abs(measure.worst({tag: figures[f"mismatch_{tag}_pct"]
                                                 for tag, _ in POINTS})[1])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, vcolib.OscillatorError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
