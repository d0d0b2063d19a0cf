#!/usr/bin/env python3
# =============================================================================
# loop.py : closed-loop lock bench of the whole PLL
# =============================================================================

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT                 = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import measure  # noqa: E402

# =============================================================================
# Frequency plan and loop settings
# =============================================================================

F_REFERENCE          = 125e6
T_REFERENCE          = 1 / F_REFERENCE
F_TARGET             = 4.000e9
PROGRAM              = 15
SWALLOW              = 2
MODULUS              = 2 * PROGRAM + SWALLOW

KVCO_NOMINAL         = 150e6          # Hz/V at pump code 32
PUMP_CODE_LOW        = 18
PUMP_CODE_HIGH       = 61
DRIFT_RESERVE_V      = 0.2
BANDS                = 16
CURVE_POINTS         = 7              # VDD/4 to 3VDD/4 in VDD/12 steps

# =============================================================================
# Run timing
# =============================================================================

T_COUNT              = 4e-9           # counters released, oscillator settled
T_RELEASE            = 34e-9          # earliest release of the preset and the PFD
SETTLE               = 1.0e-6         # after release
INITIAL_ERROR        = 500e-12        # fb behind ref at the first compared edge
LAST_CYCLES          = 20             # lock error and power window
EDGE                 = 100e-12
STEP_OSCILLATOR      = 5e-12          # 1/50 of the oscillator period
STEP_MODEL           = 10e-12         # behavioural oscillator and divider
KICK_V               = 0.1            # differential start of the tank

# Split form (b)
IN_LOCK_CYCLES       = 10
APPLIED_ERRORS       = (+100e-12, -100e-12)
# Within the static phase error limit the pump's own offset may outweigh the
# correction, so only larger phase errors are judged for their sign.
SIGN_THRESHOLD       = 50e-12

# The whole loop on transistors costs about 3.5 CPU seconds per simulated
# nanosecond at typical, near an hour for the settling run, so the split form
# stands in for it: settling on the behavioural oscillator and dividers, and
# ten reference cycles on transistors alone.
FORM                 = "split"

FABRIC_LOAD          = "100f"         # clk_out load, fabric clock tree input
VARACTOR_CAPACITANCE = 350e-15        # vctrl port of the oscillator, estimate for its model

# =============================================================================
# Blocks
# =============================================================================

# Blocks of the settling run that run as behavioural models in the split form.
SETTLING_MODELS      = {"vco_core", "coil", "vco_buf", "prescaler", "counters", "cml2cmos",
                        "div4"}

MODELS               = ROOT / "benches" / "models"
TOP                  = ROOT / "cells" / "denim_tank.spice"


class LoopError(RuntimeError):
    pass


# =============================================================================
# Environment
# =============================================================================

def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise LoopError(f"environment variable {missing} is not set") from None
    return header, netlist, folder, vdd


# =============================================================================
# ngspice
# =============================================================================

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|op failed",
    re.IGNORECASE | re.MULTILINE)

def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or NGSPICE_ERROR.search(log):
        raise LoopError(f"ngspice failed in {folder}, see ngspice.log")
    return cpu


def record(folder, title, timing):
    """Title and timing of a run, for the lock plot."""
    (folder / "run.json").write_text(json.dumps(
        {"title": title, "corner": os.environ.get("SIGNOFF_CORNER", ""), **timing}) + "\n")


def read_wave(folder, stop):
    wave = measure.read_wrdata(folder / "wave.txt")
    # The deck states the stop time to six digits, so a few ps short is whole.
    if wave["time"][-1] < stop - 100e-12:
        raise LoopError(f"{folder}: the run ends at {wave['time'][-1]:g} s, short of {stop:g} s")
    return {name.lower(): values for name, values in wave.items()}


# =============================================================================
# Oscillator operating point
# =============================================================================

def operating_point(header, netlist, folder, vdd):
    """Band, lock voltage, gain and codes by the calibration's own rules."""
    import vcolib

    work = folder / "oscillator"
    cache = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in cache:
            tag = f"band{band:02d}_{round(vctrl * 1e4):05d}"
            cache[key] = vcolib.vco_frequency(header, netlist, work, vdd, band, vctrl, tag)
        return cache[key]

    # Band search at VDD/2
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, vdd / 2) < F_TARGET:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(frequency(b, vdd / 2) - F_TARGET))

    # Lock voltage, adjacent band when inside the drift reserve
    window = np.linspace(vdd / 4, 3 * vdd / 4, CURVE_POINTS)
    tried = {}
    while True:
        curve = np.array([frequency(band, v) for v in window])
        if not np.all(np.diff(curve) > 0):
            raise LoopError(f"band {band}: frequency not rising with vctrl: {curve}")
        lock = lock_voltage(window, curve)
        tried[band] = (lock, curve)
        if lock is None:
            step = -1 if curve[0] > F_TARGET else +1
        elif lock < vdd / 4 + DRIFT_RESERVE_V:
            step = -1
        elif lock > 3 * vdd / 4 - DRIFT_RESERVE_V:
            step = +1
        else:
            break
        if band + step in tried or not 0 <= band + step < BANDS:
            break
        band += step
    if tried[band][0] is None:
        reached = [b for b, (v, _) in tried.items() if v is not None]
        if not reached:
            raise LoopError(f"no band reaches {F_TARGET:g} Hz (tried {sorted(tried)})")
        band = min(reached, key=lambda b: abs(tried[b][0] - vdd / 2))
    lock, curve = tried[band]

    # Gain at the lock voltage
    span = vdd / 12
    low_v, high_v = max(lock - span, vdd / 4), min(lock + span, 3 * vdd / 4)
    kvco = (frequency(band, high_v) - frequency(band, low_v)) / (high_v - low_v)

    pump_code = int(round(32 * KVCO_NOMINAL / kvco))
    pump_code = min(max(pump_code, PUMP_CODE_LOW), PUMP_CODE_HIGH)
    preset_code = int(round((lock - vdd / 4) / (vdd / 30)))
    preset_code = min(max(preset_code, 0), 15)
    preset_v = vdd / 4 + preset_code * vdd / 30

    # Cubic through the curve for the behavioural oscillator
    centre = vdd / 2
    coefficients = np.polyfit(window - centre, curve, 3)
    return {"band": band, "lock_v": lock, "kvco": kvco, "pump_code": pump_code,
            "preset_code": preset_code, "preset_v": preset_v, "centre": centre,
            "fit": coefficients[::-1], "window": (window[0], window[-1])}


def lock_voltage(window, curve):
    if not curve[0] <= F_TARGET <= curve[-1]:
        return None
    return float(np.interp(F_TARGET, curve, window))


# =============================================================================
# Deck pieces
# =============================================================================

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_drivers(vdd, point):
    """Static codes through 1 kohm from their own supply."""
    lines = ["* Codes", f"Vcodes code_high 0 {vdd:.6g}"]
    groups = (("band", point["band"], 4), ("icp", point["pump_code"], 6),
              ("preset", point["preset_code"], 4), ("p", PROGRAM, 4), ("s", SWALLOW, 4))
    for name, value, width in groups:
        for bit, level in zip(range(width - 1, -1, -1), bits(value, width)):
            source = "code_high" if level else "0"
            lines.append(f"R{name}{bit} {source} {name}{bit} 1k")
    return lines


def control_drivers(vdd, release, preset_on):
    """Sequencer controls, 100 ps edges through 1 kohm."""
    def step(name, start, time, end):
        return [f"V{name} {name}_source 0 PWL(0 {start:.6g} {time:.6g} {start:.6g} "
                f"{time + EDGE:.6g} {end:.6g})",
                f"R{name} {name}_source {name} 1k"]

    lines = ["* Controls"]
    if preset_on:
        lines += step("preset_en", vdd, release, 0)
    else:
        lines += ["Rpreset_en 0 preset_en 1k"]
    lines += step("pfd_en", 0, release, vdd)
    lines += step("cnt_rst_n", 0, T_COUNT, vdd)
    lines += step("div_en", 0, T_COUNT, vdd)
    lines += ["Rfreeze 0 freeze 1k"]
    return lines


def reference(vdd, first_edge):
    """125 MHz reference whose mid-swing crossings fall on first_edge + k T."""
    delay = (first_edge - EDGE / 2) % T_REFERENCE
    high = T_REFERENCE / 2 - EDGE
    return ["* Reference",
            f"Vref ref_source 0 PULSE(0 {vdd:.6g} {delay:.6g} {EDGE:g} {EDGE:g} "
            f"{high:.6g} {T_REFERENCE:.6g})",
            "Rref ref_source ref_clk 50"]


def wire_loads(nets):
    """The top's estimated wire capacitors on the given nets."""
    lines = []
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("cw_") and fields[1] in nets:
            nodes = ["0" if node == "vss" else node for node in fields[1:3]]
            lines.append(" ".join([fields[0], *nodes, fields[3]]) + " $ est. wire")
    return lines


def control_block(vectors, stop, maxstep):
    names = " ".join(vectors)
    return [".option method=trap",
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {names}",
            f"tran 1p {stop:.6g} 0 {maxstep:.6g}",
            f"wrdata wave.txt {names}",
            "quit",
            ".endc",
            ".end"]


# =============================================================================
# Decks
# =============================================================================

def prefix_timing():
    """Runs up to the nominal release; the PFD stays off throughout."""
    return {"first_edge": 0.0, "release": 2 * T_RELEASE, "stop": T_RELEASE}


def full_deck(title, header, netlist, vdd, point, timing, preset_on,
              vctrl_start=None, tank=False):
    """The top on transistors."""
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {TOP}",
             "",
             "* Supplies",
             f"Vsupply vdd 0 {vdd:.6g}"]
    lines += reference(vdd, timing["first_edge"])
    lines += code_drivers(vdd, point)
    lines += control_drivers(vdd, timing["release"], preset_on)
    lines += ["* Loop",
              "Xtop ref_clk band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0",
              "+ preset3 preset2 preset1 preset0 preset_en pfd_en p3 p2 p1 p0 s3 s2 s1 s0",
              "+ cnt_rst_n freeze div_en clk_out fb residue3 residue2 residue1 residue0",
              "+ hit_up hit_dn in_window vctrl tp tn vdd 0 denim_tank",
              f"Cfabric clk_out 0 {FABRIC_LOAD}",
              ""]
    half = vdd / 2
    start = [f"v(tp)={half + KICK_V / 2:.6g}", f"v(tn)={half - KICK_V / 2:.6g}"]
    if vctrl_start is not None:
        start.append(f"v(vctrl)={vctrl_start:.6g}")
    lines.append(".ic " + " ".join(start))
    vectors = ["v(ref_clk)", "v(fb)", "v(vctrl)", "i(vsupply)"]
    if tank:
        vectors += ["v(tp)", "v(tn)"]
    lines += control_block(vectors, timing["stop"], STEP_OSCILLATOR)
    return "\n".join(lines) + "\n"


def settling_deck(title, header, netlist, vdd, point, timing, fit, models=SETTLING_MODELS):
    """The loop with the blocks in `models` as behavioural stand-ins."""
    def block(name):
        return f"{name}_model" if name in models else name

    c0, c1, c2, c3 = point["fit"]
    includes = [MODELS / f"{name}_model.spice" for name in ("bias", "pfd", "cp", "preset", "lpf")
                if name in models]
    includes += [MODELS / "vco_model.spice", MODELS / "divider_model.spice"]
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += ["",
              "* Supplies",
              f"Vsupply vdd 0 {vdd:.6g}"]
    lines += reference(vdd, timing["first_edge"])
    lines += code_drivers(vdd, point)
    lines += control_drivers(vdd, timing["release"], preset_on=True)
    lines += ["* Phase detector, pump, preset and filter",
              f"Xbias ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c vdd 0 {block('bias')}",
              f"Xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 {block('pfd')}",
              f"Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 {block('cp')}",
              "Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi "
              f"ib_preset vdd 0 {block('preset')}",
              f"Xlpf vctrl 0 {block('lpf')}"]
    if "vctrl_mon" not in models:
        lines.append("Xmon vctrl tap_lo tap_hi ref_clk in_window vdd 0 vctrl_mon")
    if "lock_sampler" not in models:
        lines.append("Xlock up dn ref_clk hit_up hit_dn vdd 0 lock_sampler")
    lines += wire_loads({"vctrl", "fb"})
    if "bias" not in models:
        lines += ["", "* Client diodes of the modelled blocks' bias outputs"]
        for client in ("ib_vco", "ib_buf1", "ib_buf2", "ib_pre", "ib_c2c"):
            lines.append(f"X{client}_diode {client} {client} 0 0 sky130_fd_pr__nfet_01v8 "
                         "w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += ["",
              "* Behavioural oscillator and divider",
              f"Xvco tp tn vctrl phase vdd 0 vco_model carrier={F_TARGET:.6g} "
              f"centre={point['centre']:.6g} f0={c0:.9g} f1={c1:.6g} f2={c2:.6g} f3={c3:.6g} "
              f"vlow={point['window'][0]:.6g} vhigh={point['window'][1]:.6g} "
              f"cvar={fit['cvar']:.6g}",
              f"Xdivider phase p3 p2 p1 p0 s3 s2 s1 s0 cnt_rst_n fb vdd 0 divider_model "
              f"carrier={F_TARGET:.6g} release={T_COUNT + EDGE / 2:.6g} "
              f"latency={fit['latency']:.6g} delay=0 width={fit['width']:.6g}",
              ""]
    vectors = ["v(ref_clk)", "v(fb)", "v(vctrl)", "i(vsupply)"]
    lines += control_block(vectors, timing["stop"], STEP_MODEL)
    return "\n".join(lines) + "\n"


# =============================================================================
# Edges and phase error
# =============================================================================

def feedback_edges(wave, vdd):
    return measure.edges(wave["time"], wave["v(fb)"], vdd / 2, "rise")


def reference_edges(wave, vdd):
    return measure.edges(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")


def prefix_edges(folder, wave, vdd):
    """fb edges after the counter release, and the last fb period.

    The first period after the release holds the counters' start latency, so
    only a later one is taken as the period.
    """
    edges = feedback_edges(wave, vdd)
    edges = edges[edges > T_COUNT]
    if edges.size < 3:
        raise LoopError(f"{folder}: {edges.size} fb edges after the counter release, need 3")
    return edges, float(edges[-1] - edges[-2])


def timing_after(edges, period, error, length):
    """Reference placed `error` ahead of fb, and the release half a period before.

    Releasing between edges keeps both PFD inputs quiet at the enable.
    """
    last = edges[-1]
    cycles = math.ceil((T_RELEASE + T_REFERENCE / 2 + error - last) / period)
    first = last + cycles * period - error
    release = first - T_REFERENCE / 2
    return {"first_edge": first, "release": release, "stop": release + length}


def phase_errors(wave, vdd, timing):
    ref = reference_edges(wave, vdd)
    fb = feedback_edges(wave, vdd)
    ref = ref[(ref > timing["release"]) & (ref < timing["stop"] - T_REFERENCE / 2)]
    fb = fb[fb > timing["release"] - T_REFERENCE / 2]
    if ref.size == 0 or fb.size == 0:
        raise LoopError("no edges to compare after the release")
    return ref, measure.phase_error(ref, fb)


def time_mean(time, value, t0, t1):
    inside = (time >= t0) & (time <= t1)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def lock_figures(wave, vdd, timing):
    ref, error = phase_errors(wave, vdd, timing)
    if ref.size < LAST_CYCLES + 2:
        raise LoopError(f"{ref.size} reference edges after the release")
    t1 = ref[-1]
    t0 = t1 - LAST_CYCLES * T_REFERENCE
    fb = feedback_edges(wave, vdd)
    fb = fb[fb > t0]
    return {"initial_error_ps": error[0] * 1e12,
            "lock_error_ps": measure.peak_abs(error[-LAST_CYCLES:]) * 1e12,
            "power_mw": measure.average_power(wave["time"], wave["i(vsupply)"], vdd,
                                              t0, t1) * 1e3,
            "vctrl_lock_v": time_mean(wave["time"], wave["v(vctrl)"], t0, t1),
            "fvco_ghz": MODULUS / float(np.mean(np.diff(fb))) / 1e9}


# =============================================================================
# Full form
# =============================================================================

def full_form(header, netlist, folder, vdd, point):
    prefix = folder / "full_prefix"
    run_ngspice(prefix, full_deck("loop prefix: fb timing before release", header, netlist,
                                  vdd, point, prefix_timing(), preset_on=True))
    edges, period = prefix_edges(prefix, read_wave(prefix, T_RELEASE), vdd)
    timing = timing_after(edges, period, INITIAL_ERROR, SETTLE)

    run = folder / "full_settle"
    title = "settling run, whole loop on transistors"
    cpu = run_ngspice(run, full_deck(title, header, netlist, vdd, point, timing, preset_on=True))
    record(run, title, timing)
    figures = lock_figures(read_wave(run, timing["stop"]), vdd, timing)
    figures["settle_cpu_s"] = cpu
    return figures


# =============================================================================
# Split form (a): settling on behavioural oscillator and divider
# =============================================================================

def split_settling(header, netlist, folder, vdd, point, fit, models=SETTLING_MODELS):
    prefix = folder / "split_prefix"
    run_ngspice(prefix, settling_deck("loop prefix: modelled fb timing before release",
                                      header, netlist, vdd, point, prefix_timing(), fit, models))
    edges, period = prefix_edges(prefix, read_wave(prefix, T_RELEASE), vdd)
    timing = timing_after(edges, period, INITIAL_ERROR, SETTLE)

    run = folder / "split_settle"
    title = "split settling run, behavioural oscillator and dividers"
    cpu = run_ngspice(run, settling_deck(title, header, netlist, vdd, point, timing, fit, models))
    record(run, title, timing)
    figures = lock_figures(read_wave(run, timing["stop"]), vdd, timing)
    figures["settle_cpu_s"] = cpu
    return figures


# =============================================================================
# Split form (b): ten reference cycles on transistors, started in lock
# =============================================================================

def in_lock_prefix(header, netlist, folder, vdd, point):
    """fb timing at the lock voltage, which also fits the divider model."""
    prefix = folder / "inlock_prefix"
    run_ngspice(prefix, full_deck("in-lock prefix: fb timing at the lock voltage", header,
                                  netlist, vdd, point, prefix_timing(), preset_on=False,
                                  vctrl_start=point["lock_v"]))
    wave = read_wave(prefix, T_RELEASE)
    edges, period = prefix_edges(prefix, wave, vdd)
    falls = measure.edges(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    falls = falls[falls > edges[-2]]
    if falls.size == 0:
        raise LoopError(f"{prefix}: fb never falls after {edges[-2]:g} s")
    fit = {"latency": (edges[0] - T_COUNT - EDGE / 2) * MODULUS / period,
           "width": (falls[0] - edges[-2]) * MODULUS / period,
           "cvar": VARACTOR_CAPACITANCE}
    return edges, period, fit


def pump_step(time, vctrl, start, end):
    """vctrl step across one pump pulse, less the filter's own relaxation.

    C3 still relaxes into C2 through R2 after the previous pulse, so the
    trend of the nanosecond before the pulse is extrapolated and taken off.
    Both sides are averaged over whole oscillator periods to drop the
    varactor's ripple.
    """
    before = (time > start - 1.3e-9) & (time < start - 0.3e-9)
    after = (time > end + 0.8e-9) & (time < end + 1.3e-9)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise LoopError(f"too few samples around the pump pulse at {start:g} s")
    slope, offset = np.polyfit(time[before] - start, vctrl[before], 1)
    trend = offset + slope * (time[after] - start)
    return float(np.mean(vctrl[after] - trend))


def in_lock_run(header, netlist, folder, vdd, point, edges, period, applied):
    timing = timing_after(edges, period, applied, (IN_LOCK_CYCLES + 0.5) * T_REFERENCE)
    run = folder / f"inlock_{'lag' if applied > 0 else 'lead'}"
    title = f"in-lock run on transistors, fb {applied * 1e12:+.0f} ps from ref"
    cpu = run_ngspice(run, full_deck(title, header, netlist, vdd, point, timing,
                                     preset_on=False, vctrl_start=point["lock_v"], tank=True))
    record(run, title, timing)
    result = in_lock_figures(run, vdd, timing)
    result["cpu_s"] = cpu
    return result


def in_lock_figures(run, vdd, timing):
    wave = read_wave(run, timing["stop"])
    time = wave["time"]

    # Count: oscillator cycles between fb edges, after the start latency
    fb = feedback_edges(wave, vdd)
    fb = fb[fb > T_COUNT][1:]
    tank = measure.edges(time, wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
    counts = [int(np.count_nonzero((tank > a) & (tank <= b))) for a, b in zip(fb[:-1], fb[1:])]
    if len(counts) < IN_LOCK_CYCLES:
        raise LoopError(f"{run}: {len(counts)} fb periods, need {IN_LOCK_CYCLES}")

    # Sign: charge on vctrl against the phase error of each compared edge
    try:
        ref, error = phase_errors(wave, vdd, timing)
    except measure.MeasureError as failure:
        raise LoopError(f"{run}: fb periods of {counts} oscillator cycles; {failure}") from None
    judged = sign_errors = 0
    for edge, value in zip(ref, error):
        if abs(value) <= SIGN_THRESHOLD:
            continue
        judged += 1
        step = pump_step(time, wave["v(vctrl)"], min(edge, edge + value), max(edge, edge + value))
        sign_errors += int(np.sign(step) != np.sign(value))
    if judged == 0:
        raise LoopError(f"{run}: no compared edge with |phase error| over "
                        f"{SIGN_THRESHOLD * 1e12:.0f} ps, so no sign can be judged")

    return {"count_errors": sum(1 for count in counts if count != MODULUS),
            "sign_errors": sign_errors,
            "initial_error_ps": error[0] * 1e12,
            "power_mw": measure.average_power(time, wave["i(vsupply)"], vdd,
                                              ref[0], ref[-1]) * 1e3,
            "fvco_ghz": MODULUS / float(np.mean(np.diff(fb))) / 1e9}


# =============================================================================
# Main
# =============================================================================

def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)

    point = operating_point(header, netlist, folder, vdd)
    figures = {"band": point["band"],
               "pump_code": point["pump_code"],
               "preset_code": point["preset_code"],
               "kvco_mhz_per_v": point["kvco"] / 1e6,
               "vctrl_target_v": point["lock_v"]}
    failures = []

    if FORM == "full":
        figures.update(full_form(header, netlist, folder, vdd, point))
    else:
        # (b) prefix on transistors, which also fits the divider model
        fit = {"latency": MODULUS, "width": MODULUS / 2, "cvar": VARACTOR_CAPACITANCE}
        try:
            edges, period, fit = in_lock_prefix(header, netlist, folder, vdd, point)
        except (LoopError, measure.MeasureError) as error:
            edges = None
            failures.append(f"in-lock prefix on transistors: {error}")

        # (a) settling on the behavioural oscillator and divider
        try:
            settling = split_settling(header, netlist, folder, vdd, point, fit)
            for name in ("initial_error_ps", "lock_error_ps", "fvco_ghz", "vctrl_lock_v"):
                figures[name] = settling[name]
                figures[f"split_settle_{name}"] = settling[name]
            figures["split_settle_cpu_s"] = settling["settle_cpu_s"]
        except (LoopError, measure.MeasureError) as error:
            failures.append(f"settling run: {error}")

        # (b) ten cycles on transistors, started in lock
        runs = []
        for applied in APPLIED_ERRORS if edges is not None else ():
            try:
                runs.append(in_lock_run(header, netlist, folder, vdd, point,
                                        edges, period, applied))
            except (LoopError, measure.MeasureError) as error:
                failures.append(f"in-lock run at {applied * 1e12:+.0f} ps: {error}")
        if runs and len(runs) == len(APPLIED_ERRORS):
            figures["split_count_errors"] = sum(run["count_errors"] for run in runs)
            figures["split_sign_errors"] = sum(run["sign_errors"] for run in runs)
            figures["split_inlock_fvco_ghz"] = runs[0]["fvco_ghz"]
            figures["split_inlock_cpu_s"] = sum(run["cpu_s"] for run in runs)
            # Every block draws its lock current only in the transistor run.
            figures["power_mw"] = runs[0]["power_mw"]
            figures["split_inlock_power_mw"] = runs[0]["power_mw"]

        # The settling run shows lock only where the transistors count and correct right.
        shown = (len(runs) == len(APPLIED_ERRORS)
                 and figures["split_count_errors"] == 0 and figures["split_sign_errors"] == 0)
        if not shown and "lock_error_ps" in figures:
            del figures["lock_error_ps"]
            note = ("lock_error_ps withheld: the in-lock transistor runs do not show the right "
                    "count and sign, so the settling run alone does not show lock\n")
            (folder / "lock_form.txt").write_text(note)
            sys.stderr.write(note)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        sys.exit("loop: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError, RuntimeError) as error:
        sys.exit(f"loop: {error}")
