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
from denim import calibration, loop_model, measure, params  # noqa: E402
import blockparams  # noqa: E402
import ngspice_run  # noqa: E402
import pumplib  # noqa: E402
import vcolib  # noqa: E402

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
SPAN_CODES           = 2              # gain span either side of the lock preset
LOCK_FIT_WEIGHT      = 10             # of the points beside the lock in the oscillator fit

# =============================================================================
# Run timing
# =============================================================================

T_COUNT              = 4e-9           # counters released, oscillator settled
T_RELEASE            = 34e-9          # earliest release of the preset and the PFD
SETTLE               = 1.0e-6         # after release
INITIAL_ERROR        = 500e-12        # fb behind ref at the first compared edge
LAST_CYCLES          = 20             # lock error and power window
EDGE                 = 100e-12
# 8 ps is 1/31 of the oscillator period. Against 5 ps it cut the in-lock
# run's CPU by 44% at tt and moved its figures by under 0.2%, the sign
# margin aside (101 to 109 ps).
STEP_OSCILLATOR      = 8e-12
STEP_MODEL           = 20e-12         # behavioural oscillator and divider
KICK_V               = 0.1            # differential start of the tank

# Operating point runs
OSCILLATOR_START     = 5e-9           # start-up from the kick
OSCILLATOR_CYCLES    = 16             # measured periods
OSCILLATOR_STOP      = OSCILLATOR_START + 20 / 3.0e9
OSCILLATOR_STEP      = 4e-12
MIN_SWING_V          = 0.3

# Port capacitance: vctrl stepped after the frequency runs have stopped
PORT_STEP_TIME       = 12e-9
PORT_STEP_V          = 10e-3
PORT_RAMP            = 200e-12
PORT_CYCLES          = 24

# Split form (b): one in-lock run, paused after the first fb pulse
PAUSE                = 16e-9          # then in 2 ns steps until the first fb pulse is over
PAUSE_LIMIT          = 30e-9
PLACEHOLDER_EDGE     = 2e-9
IN_LOCK_LIMIT_CYCLES = 14             # tran stop, beyond the last compared edge
IN_LOCK_CYCLES       = 10
APPLIED_ERROR        = 150e-12        # either side of the static phase error
CLK_OUT_DIVIDE       = 4
CLK_OUT_MIN_PULSE    = 450e-12

# The whole loop on transistors costs about 3.5 CPU seconds per simulated
# nanosecond at typical, near an hour for the settling run. The split form
# stands in for it, with settling on the behavioural oscillator and dividers
# and ten reference cycles on transistors alone. make lock-whole sets the
# full form.
FORM                 = os.environ.get("DENIM_LOOP_FORM", "split")

FABRIC_LOAD          = "100f"         # clk_out load, fabric clock tree input
SOLVER_OPTIONS       = "klu"          # split form transients, same figures, faster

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


MODEL_ERRORS = (blockparams.BlockError, pumplib.BenchError, vcolib.OscillatorError,
                ngspice_run.BenchError, loop_model.ModelError, measure.MeasureError)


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


class Session:
    """ngspice in pipe mode, so that one kit load serves a series of runs."""

    def __init__(self, folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        self.folder = folder
        self.log = open(folder / "ngspice.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("source deck.sp", "set num_threads=1", "set wr_singlescale",
                     "set wr_vecnames")

    def command(self, *lines):
        """Send commands and return their output, up to an echoed marker."""
        self.count += 1
        marker = f"end_of_batch_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise LoopError(f"ngspice ended early in {self.folder}, see ngspice.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        if NGSPICE_ERROR.search(text):
            raise LoopError(f"ngspice failed in {self.folder}, see ngspice.log")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def record(folder, title, timing, cpu, point):
    """Title, timing and CPU of a run, for the lock plot and the comparison."""
    (folder / "run.json").write_text(json.dumps(
        {"title": title, "corner": os.environ.get("SIGNOFF_CORNER", ""), "cpu_s": round(cpu, 1),
         "kvco_hz_per_v": point["kvco"],
         **{name: value for name, value in timing.items() if name != "reference"}}) + "\n")


def read_wave(folder, stop):
    wave = measure.read_wrdata(folder / "wave.txt")
    # The deck states the stop time to six digits, so a few ps short is whole.
    if wave["time"][-1] < stop - 100e-12:
        raise LoopError(f"{folder}: the run ends at {wave['time'][-1]:g} s, short of {stop:g} s")
    return {name.lower(): values for name, values in wave.items()}


# =============================================================================
# Oscillator operating point
# =============================================================================

class Oscillator:
    """Oscillator runs at any band and vctrl, all in one ngspice process."""

    def __init__(self, header, netlist, folder, vdd):
        self.vdd = vdd
        self.cache = {}
        lines = vcolib._preamble("oscillator runs of the loop operating point", header,
                                 netlist, vdd, None)
        lines += ["",
                  "* Supplies",
                  f"Vcore  vdd      0 {vdd:.6g}",
                  f"Vbuf   vdd_buf  0 {vdd:.6g}",
                  f"Vload  vdd_load 0 {vdd:.6g}"]
        lines += vcolib._bias(vdd, ["ib_core", "ib_buf1", "ib_buf2", "ib_pre", "ib_c2c"])
        lines += ["", "* Band code and control"]
        for bit in range(3, -1, -1):
            lines += [f"Vband{bit} band{bit}_source 0 0",
                      f"Rband{bit} band{bit}_source band{bit} 1k"]
        # The step comes after the frequency runs stop, so only the port run sees it.
        lines += [f"Vctrl  vctrl_dc 0 {vdd / 2:.6g}",
                  f"Vstep  vctrl vctrl_dc PWL(0 0 {PORT_STEP_TIME:.6g} 0 "
                  f"{PORT_STEP_TIME + PORT_RAMP:.6g} {PORT_STEP_V:.6g})",
                  "",
                  "* Oscillator and buffers",
                  "Xcoil  tp tn 0 coil",
                  f"Vtrack vtrack 0 {vdd / 2:.6g}",
              "Xcore  tp tn vctrl vtrack band3 band2 band1 band0 ib_core vdd 0 vco_core",
                  "Xbuf1  tp tn pre_p pre_n ib_buf1 vdd_buf 0 vco_buf",
                  "Xbuf2  tp tn out_p out_n ib_buf2 vdd_buf 0 vco_buf"]
        lines += vcolib._loads(netlist, ("pre_p", "pre_n"), ("out_p", "out_n"))
        half = vdd / 2
        lines += ["",
                  "* Start-up kick",
                  f".ic v(tp)={half + KICK_V / 2:.6g} v(tn)={half - KICK_V / 2:.6g}",
                  ".option method=trap",
                  ".end"]
        self.session = Session(folder, "\n".join(lines) + "\n")
        self.session.command("save v(tp) v(tn) i(vstep)")
        self.runs = 0

    def run(self, band, vctrl, stop):
        self.runs += 1
        name = f"wave{self.runs:02d}.txt"
        levels = [self.vdd if (band >> bit) & 1 else 0.0 for bit in range(4)]
        self.session.command(*[f"alter @vband{bit}[dc] = {level:.6g}"
                               for bit, level in enumerate(levels)],
                             f"alter @vctrl[dc] = {vctrl:.6g}",
                             f"tran 1p {stop:.6g} {OSCILLATOR_START:.6g} {OSCILLATOR_STEP:.6g}",
                             f"wrdata {name} v(tp) v(tn) i(vstep)",
                             "destroy all")
        wave = measure.read_wrdata(self.session.folder / name)
        if wave["time"][-1] < stop - 10e-12:
            raise LoopError(f"oscillator run at band {band}, {vctrl:.4f} V stopped early")
        tank = wave["v(tp)"] - wave["v(tn)"]
        rising = measure.edges(wave["time"], tank, 0.0, "rise")
        if rising.size < OSCILLATOR_CYCLES + 1:
            raise LoopError(f"band {band} at {vctrl:.4f} V: {rising.size} tank periods, "
                            "stopped or too slow")
        swing = float(np.ptp(tank[wave["time"] >= rising[0]]))
        if swing < MIN_SWING_V:
            raise LoopError(f"band {band} at {vctrl:.4f} V: tank swing {swing:.3f} V")
        return wave, rising

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.cache:
            _, rising = self.run(band, vctrl, OSCILLATOR_STOP)
            self.cache[key] = OSCILLATOR_CYCLES / float(rising[OSCILLATOR_CYCLES] - rising[0])
        return self.cache[key]

    def port_capacitance(self, band, vctrl):
        """Charge drawn by a small vctrl step, over whole tank periods."""
        stop = PORT_STEP_TIME + (PORT_CYCLES + 4) / F_TARGET
        wave, rising = self.run(band, vctrl, stop)
        before = np.flatnonzero(rising < PORT_STEP_TIME)
        if before.size <= PORT_CYCLES or rising.size < before[-1] + PORT_CYCLES + 1:
            raise LoopError(f"port run at band {band}: too few tank periods around the step")
        last = before[-1]
        time, current = wave["time"], wave["i(vstep)"]

        def charge(t0, t1):
            inside = (time >= t0) & (time <= t1)
            grid = np.concatenate(([t0], time[inside], [t1]))
            values = np.interp(grid, time, current)
            return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))

        # Equal whole periods before and across the step, so the varactor
        # ripple cancels and only the step charge remains.
        quiet = charge(rising[last - PORT_CYCLES], rising[last])
        stepped = charge(rising[last], rising[last + PORT_CYCLES])
        return -(stepped - quiet) / PORT_STEP_V

    def close(self):
        self.session.close()


def operating_point(header, netlist, folder, vdd):
    """Band, lock voltage, gain, codes and port capacitance by the calibration's rules."""
    oscillator = Oscillator(header, netlist, folder / "oscillator", vdd)
    try:
        point = search(oscillator, vdd)
        point["cvar"] = oscillator.port_capacitance(point["band"], point["lock_v"])
    finally:
        oscillator.close()
    if not 50e-15 < point["cvar"] < 5e-12:
        raise LoopError(f"vctrl port capacitance {point['cvar']:g} F is not plausible")
    return point


def search(oscillator, vdd):
    frequency = oscillator.frequency

    # Band search at the logic's search preset
    search_v = calibration.preset_voltage(params.SEARCH_PRESET, vdd)
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, search_v) < F_TARGET:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(frequency(b, search_v) - F_TARGET))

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
    preset_code = int(round((lock - vdd / 4) / (vdd / 30)))
    preset_code = min(max(preset_code, 0), 15)
    preset_v = vdd / 4 + preset_code * vdd / 30

    # Gain over the lock preset +-2 codes, clamped to the ladder
    low_code = max(preset_code - SPAN_CODES, 0)
    high_code = min(preset_code + SPAN_CODES, 15)
    low_v, high_v = vdd / 4 + low_code * vdd / 30, vdd / 4 + high_code * vdd / 30
    kvco = (frequency(band, high_v) - frequency(band, low_v)) / (high_v - low_v)
    pump_code = int(round(32 * KVCO_NOMINAL / kvco))
    pump_code = min(max(pump_code, PUMP_CODE_LOW), PUMP_CODE_HIGH)

    # Cubic through the curve for the behavioural oscillator. Cold on the slow
    # corner a fit over the window alone gave 13% less gain at the lock point
    # than the model's own measurement there, so two points at the model's
    # step either side of the lock weigh most.
    centre = vdd / 2
    near = np.array([lock - blockparams.LOCK_STEP_V, lock + blockparams.LOCK_STEP_V])
    voltages = np.concatenate([window, near])
    frequencies = np.concatenate([curve, [frequency(band, v) for v in near]])
    weights = np.where(np.abs(voltages - lock) <= 1.01 * blockparams.LOCK_STEP_V,
                       LOCK_FIT_WEIGHT, 1.0)
    coefficients = np.polyfit(voltages - centre, frequencies, 3, w=weights)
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


def control_drivers(vdd, release, preset_on, tracker_held=True):
    """Sequencer controls, 100 ps edges through 1 kohm.

    tracker_held holds the tracker in reset, as the logic does before the
    first lock; a bench that drives the tracker itself turns it off.
    """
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

    lines += ["Rrst_n code_high rst_n 1k"]
    if tracker_held:
        lines += ["Rtrack_rst code_high track_rst 1k",
                  "Rtrack_en 0 track_en 1k"]
    return lines


def reference_points(vdd, rises):
    """PWL corners of a reference whose mid-swing rises fall on the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + T_REFERENCE / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points[:1] + [(time, level) for time, level in points[1:] if time > 0]


def reference(vdd, timing):
    """125 MHz reference, its mid-swing rises on first_edge + k T or on listed edges."""
    if "reference" not in timing:
        delay = (timing["first_edge"] - EDGE / 2) % T_REFERENCE
        high = T_REFERENCE / 2 - EDGE
        source = (f"Vref ref_source 0 PULSE(0 {vdd:.6g} {delay:.6g} {EDGE:g} {EDGE:g} "
                  f"{high:.6g} {T_REFERENCE:.6g})")
    else:
        body = " ".join(f"{time:.9e} {level:.6g}"
                        for time, level in reference_points(vdd, timing["reference"]))
        source = f"Vref ref_source 0 PWL({body})"
    return ["* Reference", source, "Rref ref_source ref_clk 50"]


def wire_loads(nets):
    """The top's estimated wire capacitors on the given nets."""
    lines = []
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("cw_") and fields[1] in nets:
            nodes = ["0" if node == "vss" else node for node in fields[1:3]]
            lines.append(" ".join([fields[0], *nodes, fields[3]]) + " $ est. wire")
    return lines


def control_block(vectors, stop, maxstep, options=""):
    names = " ".join(vectors)
    return [f".option method=trap {options}".rstrip(),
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
              vctrl_start=None, tank=False, session=False):
    """The top on transistors, run in batch or driven through a session."""
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {TOP}",
             "",
             "* Supplies",
             f"Vsupply vdd 0 {vdd:.6g}"]
    lines += reference(vdd, timing)
    lines += code_drivers(vdd, point)
    lines += control_drivers(vdd, timing["release"], preset_on)
    lines += ["* Loop",
              "Xtop ref_clk band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0",
              "+ preset3 preset2 preset1 preset0 preset_en pfd_en p3 p2 p1 p0 s3 s2 s1 s0",
              "+ cnt_rst_n freeze div_en rst_n clk_out fb residue3 residue2 residue1 residue0",
              "+ hit_up hit_dn in_window track_en track_rst track_lo track_hi vctrl vtrack",
              "+ tp tn vdd 0 denim_tank",
              f"Cfabric clk_out 0 {FABRIC_LOAD}",
              ""]
    half = vdd / 2
    start = [f"v(tp)={half + KICK_V / 2:.6g}", f"v(tn)={half - KICK_V / 2:.6g}"]
    if vctrl_start is not None:
        start.append(f"v(vctrl)={vctrl_start:.6g}")
    lines.append(".ic " + " ".join(start))
    vectors = ["v(ref_clk)", "v(fb)", "v(vctrl)", "i(vsupply)"]
    if tank:
        vectors += ["v(tp)", "v(tn)", "v(clk_out)"]
    # KLU stopped the full form's prefix with an overflow in the window
    # monitor's resistor model, so only the paused in-lock run takes it.
    if session:
        lines += [f".option method=trap {SOLVER_OPTIONS}".rstrip(), ".end"]
    else:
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
    lines += reference(vdd, timing)
    lines += code_drivers(vdd, point)
    lines += control_drivers(vdd, timing["release"], preset_on=True)
    lines += ["* Phase detector, pump, preset and filter",
              f"Xbias ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c ib_trk vdd 0 {block('bias')}",
              f"Xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 {block('pfd')}",
              f"Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 {block('cp')}",
              "Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi vref vmid "
              f"ib_preset vdd 0 {block('preset')}",
              "Xtrk vctrl vref vmid track_en track_rst vtrack track_lo track_hi ib_trk vdd 0 "
              "tracker",
              f"Xlpf vctrl 0 {block('lpf')}"]
    if "vctrl_mon" not in models:
        lines.append("Xmon vctrl tap_lo tap_hi ref_clk in_window vdd 0 vctrl_mon")
    if "lock_sampler" not in models:
        lines.append("Xlock up dn ref_clk hit_up hit_dn vdd 0 lock_sampler")
    lines += wire_loads({"vctrl", "fb", "vref", "vtrack"})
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
    vectors = ["v(ref_clk)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)", "v(xcp.up_on)",
               "v(xcp.dn_on)", "i(vsupply)"]
    lines += control_block(vectors, timing["stop"], STEP_MODEL, SOLVER_OPTIONS)
    return "\n".join(lines) + "\n"


# =============================================================================
# Edges and phase error
# =============================================================================

def feedback_edges(wave, vdd):
    return measure.edges(wave["time"], wave["v(fb)"], vdd / 2, "rise")


def reference_edges(wave, vdd):
    return measure.edges(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")


def prefix_edges(folder, wave, vdd):
    """fb rises after the counter release, the last fb period and the fb high time.

    The first period after the release holds the counters' start latency, so
    only a later one is taken as the period.
    """
    edges = feedback_edges(wave, vdd)
    edges = edges[edges > T_COUNT]
    if edges.size < 3:
        raise LoopError(f"{folder}: {edges.size} fb edges after the counter release, need 3")
    falls = measure.edges(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    falls = falls[falls > edges[-2]]
    if falls.size == 0:
        raise LoopError(f"{folder}: fb never falls after {edges[-2]:g} s")
    return edges, float(edges[-1] - edges[-2]), float(falls[0] - edges[-2])


def quiet_release(fb_fall, ref_fall, first_ref, first_fb):
    """Middle of the time where both PFD inputs are low, or None below 1 ns."""
    start = max(fb_fall, ref_fall) + EDGE
    end = min(first_ref, first_fb) - EDGE
    return (start + end) / 2 if end - start >= 1e-9 else None


def timing_after(edges, period, width, error, length):
    """Reference placed `error` ahead of fb, and the release while both inputs are low.

    Releasing between edges keeps both PFD inputs quiet at the enable.
    """
    last = edges[-1]
    cycles = math.ceil((T_RELEASE + T_REFERENCE / 2 + error - last) / period)
    while True:
        first_fb = last + cycles * period
        first = first_fb - error
        release = quiet_release(first_fb - period + width, first - T_REFERENCE / 2,
                                first, first_fb)
        if release is not None:
            break
        cycles += 1
    return {"first_edge": first, "release": release, "stop": release + length}


def phase_errors(wave, vdd, timing, tail=T_REFERENCE / 2):
    ref = reference_edges(wave, vdd)
    fb = feedback_edges(wave, vdd)
    ref = ref[(ref > timing["release"]) & (ref < timing["stop"] - tail)]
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
    return {"errors": error,
            "initial_error_ps": error[0] * 1e12,
            "vctrl_first_v": float(np.interp(ref[0] - EDGE, wave["time"], wave["v(vctrl)"])),
            "lock_error_ps": measure.peak_abs(error[-LAST_CYCLES:]) * 1e12,
            "static_error_ps": float(np.mean(error[-LAST_CYCLES:])) * 1e12,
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
    edges, period, width = prefix_edges(prefix, read_wave(prefix, T_RELEASE), vdd)
    timing = timing_after(edges, period, width, INITIAL_ERROR, SETTLE)

    run = folder / "full_settle"
    title = "settling run, whole loop on transistors"
    cpu = run_ngspice(run, full_deck(title, header, netlist, vdd, point, timing, preset_on=True))
    record(run, title, timing, cpu, point)
    figures = lock_figures(read_wave(run, timing["stop"]), vdd, timing)
    del figures["errors"]
    figures["settle_cpu_s"] = cpu
    return figures


# =============================================================================
# Split form (a): settling on behavioural oscillator and divider
# =============================================================================

def split_settling(header, netlist, folder, vdd, point, fit, models=SETTLING_MODELS):
    prefix = folder / "split_prefix"
    run_ngspice(prefix, settling_deck("loop prefix: modelled fb timing before release",
                                      header, netlist, vdd, point, prefix_timing(), fit, models))
    edges, period, width = prefix_edges(prefix, read_wave(prefix, T_RELEASE), vdd)
    timing = timing_after(edges, period, width, INITIAL_ERROR, SETTLE)

    run = folder / "split_settle"
    title = "split settling run, behavioural oscillator and dividers"
    cpu = run_ngspice(run, settling_deck(title, header, netlist, vdd, point, timing, fit, models))
    record(run, title, timing, cpu, point)
    figures = lock_figures(read_wave(run, timing["stop"]), vdd, timing)
    figures["settle_cpu_s"] = cpu
    figures["prefix_fb_period_s"] = period
    return figures


# =============================================================================
# Split form (b): ten reference cycles on transistors, started in lock
# =============================================================================

class InLockRun:
    """One transistor run, paused after the first fb pulse and resumed in lock.

    The run starts with the PFD off and the reference on a placeholder
    phase. At the pause the first fb pulse gives the fb timing and the
    divider model's latency and width. The reference and the PFD enable are
    then rewritten for the time after the pause, so the compared edges sit on
    the predicted fb edges, and the run resumes.
    """

    def __init__(self, header, netlist, folder, vdd, point):
        self.vdd = vdd
        placeholder = [PLACEHOLDER_EDGE + k * T_REFERENCE for k in range(IN_LOCK_LIMIT_CYCLES)]
        self.placeholder = placeholder
        timing = {"reference": placeholder, "release": 1.0, "stop": 0.0}
        deck = full_deck("in-lock run on transistors, fb lagging then leading", header,
                         netlist, vdd, point, timing, preset_on=False,
                         vctrl_start=point["lock_v"], tank=True, session=True)
        self.vectors = "v(ref_clk) v(fb) v(vctrl) i(vsupply) v(tp) v(tn) v(clk_out)"
        self.session = Session(folder / "inlock", deck)
        self.session.command(f"save {self.vectors}",
                             f"stop when time > {PAUSE:.6g}",
                             f"tran 1p {IN_LOCK_LIMIT_CYCLES * T_REFERENCE:.6g} 0 "
                             f"{STEP_OSCILLATOR:.6g}")
        self.paused = PAUSE

    def first_pulse(self):
        """First whole fb pulse after the counter release, and the tank frequency."""
        while True:
            self.session.command(f"wrdata prefix.txt {self.vectors}")
            wave = {name.lower(): values for name, values in
                    measure.read_wrdata(self.session.folder / "prefix.txt").items()}
            time = wave["time"]
            rises = measure.edges(time, wave["v(fb)"], self.vdd / 2, "rise")
            rises = rises[rises > T_COUNT]
            falls = measure.edges(time, wave["v(fb)"], self.vdd / 2, "fall")
            if rises.size and np.any(falls > rises[0]):
                break
            if self.paused >= PAUSE_LIMIT:
                raise LoopError(f"{self.session.folder}: no whole fb pulse by {self.paused:g} s")
            self.paused += 2e-9
            self.session.command("delete all", f"stop when time > {self.paused:.6g}", "resume")
        fall = float(falls[falls > rises[0]][0])

        # Tank frequency over the last nanoseconds, after the start-up
        tank = measure.edges(time, wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
        tank = tank[tank > time[-1] - 6e-9]
        if tank.size < 9:
            raise LoopError(f"{self.session.folder}: {tank.size} tank periods in the last 6 ns")
        frequency = (tank.size - 1) / float(tank[-1] - tank[0])
        self.prefix = {"first_fb": float(rises[0]), "period": MODULUS / frequency,
                       "latency": (rises[0] - T_COUNT - EDGE / 2) * frequency,
                       "width": (fall - rises[0]) * frequency}
        return self.prefix

    def resume(self, centre):
        """Compared edges on the predicted fb edges, fb lagging first, leading after the step.

        The PFD is enabled after the pause, in the middle of a time of at
        least 1 ns in which both of its inputs are low.
        """
        first, period = self.prefix["first_fb"], self.prefix["period"]
        width = self.prefix["width"] * period / MODULUS
        time_now = self.time_now()

        # Placeholder edges already begun are kept, so the reference is continuous.
        kept = [edge for edge in self.placeholder if edge - EDGE / 2 < time_now]
        ref_fall = max(time_now, kept[-1] + T_REFERENCE / 2 if kept else 0.0)
        while True:
            lag = centre + APPLIED_ERROR
            release = quiet_release(max(first - period + width, time_now), ref_fall,
                                    first - lag, first)
            if release is not None:
                break
            first += period
        compared = []
        for cycle in range(IN_LOCK_CYCLES):
            applied = APPLIED_ERROR if cycle < IN_LOCK_CYCLES // 2 else -APPLIED_ERROR
            compared.append(first + cycle * period - centre - applied)

        reference = kept + compared
        stop = compared[-1] + 2e-9
        pwl = " ".join(f"{time:.9e} {level:.6g}" for time, level in
                       reference_points(self.vdd, reference))
        enable = f"0 0 {release:.9e} 0 {release + EDGE:.9e} {self.vdd:.6g}"
        self.session.command(f"alter @vref[pwl] = [ {pwl} ]",
                             f"alter @vpfd_en[pwl] = [ {enable} ]",
                             "delete all",
                             f"stop when time > {stop:.6g}",
                             "resume",
                             f"wrdata wave.txt {self.vectors}")
        self.timing = {"first_edge": compared[0], "release": release, "stop": stop,
                       "pause": time_now, "reference": reference}
        return self.timing

    def time_now(self):
        output = self.session.command("let time_now = time[length(time) - 1]",
                                      "print time_now")
        found = re.search(r"=\s*([-+0-9.eE]+)", output)
        if not found:
            raise LoopError(f"{self.session.folder}: no time read at the pause")
        return float(found.group(1))

    def cpu(self):
        """CPU seconds of the session's ngspice so far."""
        fields = Path(f"/proc/{self.session.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        self.session.close()


def pump_step(time, vctrl, start, end):
    """vctrl step across one pump pulse, less the filter's own relaxation.

    C3 still relaxes into C2 through R2 after the previous pulse, so the
    trend of the 3 ns before the pulse is extrapolated and taken off. vctrl
    carries a ripple of about 33 mV at twice the oscillator frequency, so
    every mean is weighted by the time steps and taken over 1 ns.
    """
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape:
        raise LoopError(f"time has {time.size} points but vctrl has {vctrl.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))):
        raise LoopError(f"time or vctrl is not finite around the pump pulse at {start:g} s")
    if np.any(np.diff(time) < 0):
        raise LoopError("time steps back")
    if not start <= end:
        raise LoopError(f"pump pulse ends at {end:g} s, before its start at {start:g} s")

    def mean(centre):
        inside = (time >= centre - 0.5e-9) & (time <= centre + 0.5e-9)
        if np.count_nonzero(inside) < 20:
            raise LoopError(f"too few samples around the pump pulse at {start:g} s")
        return float(np.trapezoid(vctrl[inside], time[inside])
                     / (time[inside][-1] - time[inside][0]))

    before = np.array([-3.5e-9, -2.5e-9, -1.5e-9])
    slope, offset = np.polyfit(before, [mean(start + shift) for shift in before], 1)
    after = end + 1.0e-9
    return mean(after) - (offset + slope * (after - start))


def clk_out_errors(time, clk_out, tank, vdd, start, stop):
    """clk_out periods that are not four oscillator cycles, short pulses, missing periods."""
    tank = np.asarray(tank, dtype=float)
    if not start < stop:
        raise LoopError(f"clk_out window from {start:g} s to {stop:g} s is empty")
    if not np.all(np.isfinite(tank)) or np.any(np.diff(tank) <= 0):
        raise LoopError("oscillator edges are not finite and increasing")
    if not np.any((tank > start) & (tank < stop)):
        raise LoopError(f"no oscillator edge between {start:g} s and {stop:g} s")
    rises = measure.edges(time, clk_out, vdd / 2, "rise")
    falls = measure.edges(time, clk_out, vdd / 2, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    wrong = sum(1 for a, b in zip(rises[:-1], rises[1:])
                if np.count_nonzero((tank > a) & (tank <= b)) != CLK_OUT_DIVIDE)
    changes = np.sort(np.concatenate((rises, falls)))
    short = int(np.count_nonzero(np.diff(changes) < CLK_OUT_MIN_PULSE))

    # Oscillator cycles after the last rise that clk_out never divided
    last = rises[-1] if rises.size else start
    missing = max(0, int(np.count_nonzero((tank > last) & (tank < stop))) // CLK_OUT_DIVIDE - 1)
    return wrong + short + missing


def cycle_counts(fb, tank):
    """Oscillator cycles in each fb period, as its length over the mean tank period in it.

    The divider's latency can place an fb edge within a picosecond of a tank
    edge, and counting the tank edges between fb edges then reads one cycle
    short or long.
    """
    fb, tank = np.asarray(fb, dtype=float), np.asarray(tank, dtype=float)
    counts = []
    for start, end in zip(fb[:-1], fb[1:]):
        inside = tank[(tank >= start) & (tank <= end)]
        if inside.size < 3:
            raise LoopError(f"{inside.size} tank edges in the fb period from {start:g} s")
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        counts.append(int(round((end - start) / period)))
    return counts


def in_lock_figures(run, vdd, timing, centre):
    wave = read_wave(run, timing["stop"])
    time = wave["time"]

    # Count: oscillator cycles between fb edges, from the first compared one
    fb = feedback_edges(wave, vdd)
    fb = fb[fb > timing["release"]]
    tank = measure.edges(time, wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
    counts = cycle_counts(fb, tank)
    if len(counts) < IN_LOCK_CYCLES - 1:
        raise LoopError(f"{run}: {len(counts)} fb periods, need {IN_LOCK_CYCLES - 1}")

    # Sign: charge on vctrl against the phase error's side of the static phase error
    try:
        ref, error = phase_errors(wave, vdd, timing, tail=1.5e-9)
    except measure.MeasureError as failure:
        raise LoopError(f"{run}: fb periods of {counts} oscillator cycles; {failure}") from None
    sides = np.sign(error - centre)
    if not (np.any(sides > 0) and np.any(sides < 0)):
        raise LoopError(f"{run}: phase errors {np.round(error * 1e12, 1)} ps lie on one side "
                        f"of the static phase error {centre * 1e12:.1f} ps")
    sign_errors = 0
    for edge, value, side in zip(ref, error, sides):
        step = pump_step(time, wave["v(vctrl)"], min(edge, edge + value), max(edge, edge + value))
        sign_errors += int(np.sign(step) != side)

    return {"count_errors": sum(1 for count in counts if count != MODULUS),
            "sign_errors": sign_errors,
            "clk_out_errors": clk_out_errors(time, wave["v(clk_out)"], tank, vdd,
                                             T_COUNT + EDGE, timing["stop"]),
            "sign_margin_ps": float(np.min(np.abs(error - centre))) * 1e12,
            "cycles": int(ref.size),
            "power_mw": measure.average_power(time, wave["i(vsupply)"], vdd,
                                              ref[0], ref[-1]) * 1e3,
            "fvco_ghz": MODULUS / float(np.mean(np.diff(fb))) / 1e9}


# =============================================================================
# Model agreement
# =============================================================================

def model_error(point, settling):
    """Largest per-cycle difference of the model from the settling run, % of the step.

    The model starts from the settling run's own phase and frequency error.
    The frequency error is vctrl just before the first compared edge against
    the run's lock voltage, times Kvco at the lock point. The fb period before
    the release gives the same error without Kvco and is printed beside it.
    """
    corner = ngspice_run.Corner()
    params = blockparams.loop_parameters(corner, MODULUS, point["band"], point["lock_v"],
                                         point["pump_code"], point["preset_code"])
    errors = settling["errors"]
    offset = (settling["vctrl_first_v"] - settling["vctrl_lock_v"]) * params.kvco_hz_per_v
    by_period = MODULUS / settling["prefix_fb_period_s"] - MODULUS * F_REFERENCE
    model = loop_model.step_response(params, errors[0], errors.size,
                                     initial_frequency_error_hz=offset)
    rows = [f"{cycle} {run * 1e12:.3f} {fit * 1e12:.3f}"
            for cycle, (run, fit) in enumerate(zip(errors, model))]
    (corner.folder / "model_agreement.txt").write_text(
        "cycle settling_ps model_ps\n" + "\n".join(rows) + "\n")
    difference = float(np.max(np.abs(model - errors)))
    return {"model_error_pct": difference / INITIAL_ERROR * 100,
            "model_start_offset_mhz": offset / 1e6,
            "model_start_offset_by_period_mhz": by_period / 1e6,
            "model_c3_pf": params.c3_f * 1e12,
            "model_icp_ua": params.icp_a * 1e6,
            "model_pump_slope": params.pump_slope,
            "model_kvco_mhz_per_v": params.kvco_hz_per_v / 1e6}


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
               "vctrl_target_v": point["lock_v"],
               "port_capacitance_ff": point["cvar"] * 1e15}
    failures = []

    if FORM == "full":
        figures.update(full_form(header, netlist, folder, vdd, point))
    else:
        # (b) transistor run up to its first fb pulse, which fits the divider model
        fit = {"latency": MODULUS, "width": MODULUS / 2, "cvar": point["cvar"]}
        in_lock = None
        try:
            in_lock = InLockRun(header, netlist, folder, vdd, point)
            prefix = in_lock.first_pulse()
            fit.update(latency=prefix["latency"], width=prefix["width"])
            figures["divider_latency_cycles"] = prefix["latency"]
            figures["fb_width_cycles"] = prefix["width"]
        except (LoopError, measure.MeasureError) as error:
            failures.append(f"in-lock run up to its first fb pulse: {error}")
            if in_lock is not None:
                in_lock.close()
            in_lock = None

        # (a) settling on the behavioural oscillator and divider
        centre = None
        try:
            settling = split_settling(header, netlist, folder, vdd, point, fit)
            for name in ("initial_error_ps", "lock_error_ps", "fvco_ghz", "vctrl_lock_v"):
                figures[name] = settling[name]
                figures[f"split_settle_{name}"] = settling[name]
            figures["split_settle_cpu_s"] = settling["settle_cpu_s"]
            centre = settling["static_error_ps"] * 1e-12
            figures["split_sign_centre_ps"] = settling["static_error_ps"]
        except (LoopError, measure.MeasureError) as error:
            failures.append(f"settling run: {error}")
            settling = None

        # Phase-domain model fed the parameters measured at the corner
        if settling is not None:
            try:
                figures.update(model_error(point, settling))
            except MODEL_ERRORS as error:
                failures.append(f"model agreement: {type(error).__name__}: {error}")

        # (b) resumed in lock for ten compared cycles
        run = None
        if in_lock is not None:
            try:
                if centre is None:
                    raise LoopError("no static phase error from the settling run")
                timing = in_lock.resume(centre)
                cpu = in_lock.cpu()
                folder_run = in_lock.session.folder
                record(folder_run, "in-lock run on transistors, fb lagging then leading",
                       timing, cpu, point)
                run = in_lock_figures(folder_run, vdd, timing, centre)
                run["cpu_s"] = cpu
            except (LoopError, measure.MeasureError) as error:
                failures.append(f"in-lock run: {error}")
            finally:
                in_lock.close()
        if run is not None:
            figures["split_count_errors"] = run["count_errors"]
            figures["split_sign_errors"] = run["sign_errors"]
            figures["clk_out_errors"] = run["clk_out_errors"]
            figures["split_sign_margin_ps"] = run["sign_margin_ps"]
            figures["split_inlock_fvco_ghz"] = run["fvco_ghz"]
            figures["split_inlock_cpu_s"] = run["cpu_s"]
            # Every block draws its lock current only in the transistor run.
            figures["power_mw"] = run["power_mw"]
            figures["split_inlock_power_mw"] = run["power_mw"]

        # The settling run shows lock only where the transistors count and correct right.
        shown = run is not None and run["count_errors"] == 0 and run["sign_errors"] == 0
        if not shown and "lock_error_ps" in figures:
            del figures["lock_error_ps"]
            note = ("lock_error_ps withheld: the in-lock transistor run does not show the right "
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
