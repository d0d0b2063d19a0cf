# =============================================================================
# vcolib.py : oscillator transient runs and tuning tables
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from denim import measure  # noqa: E402

# =============================================================================
# Run settings
# =============================================================================

CYCLES         = 16        # measured periods
F_FLOOR_HZ     = 3.0e9     # lowest frequency the window must hold
MAXSTEP_S      = 4e-12     # under period/50 up to 5 GHz
KICK_V         = 0.1       # differential initial condition
MIN_SWING_V    = 0.3       # differential peak-to-peak that counts as running
STARTUP_KICK_V = 1e-3      # stands in for noise and mismatch
STARTUP_STOP_S = 30e-9
EDGE_S         = 100e-12   # bench pulse edges
BUFFER_CYCLES  = 24
RUN_LIMIT_S    = 1800      # a stuck run is stopped and counted as failed
BAND_CODES     = range(16)
WINDOW         = (0.25, 0.5, 0.75)
POINT_VECTORS  = ["v(tp)", "v(tn)", "v(pre_p)", "v(pre_n)", "i(vcore)", "i(vbuf)"]

# Band sweeps
PRESET_RUNS    = (12e-9, 8e-9)  # runs that set the tail and ib nodes, the first from the operating point
SWEEP_SETTLE_S = 12e-9          # first band, after those runs
CARRY_SETTLE_S = 5e-9           # next band, same vctrl, started from the last band's tail and ib
JUMP_SETTLE_S  = 12e-9          # a band started from a state at another vctrl or band
STEP_RAMP_S    = 0.1e-9         # control step between levels
STEP_SETTLE_S  = 1.6e-9         # after a step, before its window
SWEEP_CYCLES   = 8              # measured periods a level
SWEEP_WINDOW_S = (SWEEP_CYCLES + 1) / F_FLOOR_HZ
SWEEP_TMAX_S   = 4.3e-12        # 50 steps a cycle up to 4.65 GHz

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\bsingular matrix\b|timestep too small",
                           re.IGNORECASE | re.MULTILINE)
TEMPERATURE   = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")
SWEEP_END     = re.compile(r"^sweep_end((?:\s+[-+0-9.eE]+)+)\s*$", re.MULTILINE)
BIAS_OP       = re.compile(r"^bias_op\s+([-+0-9.eE]+)\s*$", re.MULTILINE)


class OscillatorError(RuntimeError):
    pass


# =============================================================================
# Deck pieces
# =============================================================================

# Bias cell outputs in port order, and the ib input of a client block
BIAS_OUTPUTS = ("ib_cp", "ib_preset", "ib_vco", "ib_buf1", "ib_buf2", "ib_pre", "ib_c2c",
                "ib_trk")
CLIENT_DIODE = "sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def _has_cell(netlist, name):
    """The netlist, or a file the run's header includes, defines the subcircuit.

    A configuration's [spice] include reaches the deck through the header,
    as the bias cell does beside the drawn core.
    """
    texts = [Path(netlist).read_text()]
    header = os.environ.get("SIGNOFF_HEADER")
    if header and Path(header).is_file():
        for match in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', Path(header).read_text(),
                                 re.IGNORECASE | re.MULTILINE):
            path = Path(match.group(1))
            if path.is_file() and path.suffix == ".spice" and "/cells/" in str(path):
                texts.append(path.read_text())
    pattern = re.compile(rf"^\s*\.subckt\s+{name}\b", re.IGNORECASE | re.MULTILINE)
    return any(pattern.search(text) for text in texts)


def _subckt_nets(netlist, name):
    """Every word inside one subcircuit of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return set(match.group(1).lower().split()) if match else set()


def _preamble(title, header, netlist, vdd, temp):
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* Corner overrides",
             "* The last .param and .temp of a deck win, so these replace the header's.",
             f".param vdd={vdd:.6g}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return lines


def bias_cell(netlist, supply, feeds):
    """The bias cell on its own supply; feeds maps an output to the ib net it drives.

    Every other output works into a client diode, as in the chip, so each
    mirror sees a real load and the cell draws its full current.
    """
    if not _has_cell(netlist, "bias"):
        raise OscillatorError(f"{netlist} has no bias cell to feed the ib pins")
    return bias_cell_lines(feeds, supply)


def bias_cell_lines(feeds, supply="vdd_bias"):
    unknown = set(feeds) - set(BIAS_OUTPUTS)
    if unknown:
        raise OscillatorError(f"the bias cell has no output {', '.join(sorted(unknown))}")
    nets = [feeds.get(output, f"{output}_idle") for output in BIAS_OUTPUTS]
    lines = ["",
             "* Bias cell",
             f"Xbias  {' '.join(nets)} {supply} 0 bias"]
    for output in BIAS_OUTPUTS:
        if output not in feeds:
            lines.append(f"X{output}_diode {output}_idle {output}_idle 0 0 {CLIENT_DIODE}")
    return lines


def _bias(vdd, clients, netlist=None):
    """The bias cell on vdd_bias, each client ib net on its output of the chip.

    The core's net keeps the name ib_core and hangs on ib_vco.
    """
    feeds = {("ib_vco" if client == "ib_core" else client): client for client in clients}
    lines = ["", f"Vbias  vdd_bias 0 {vdd:.6g}"]
    if netlist is None:
        return lines + bias_cell_lines(feeds)
    return lines + bias_cell(netlist, "vdd_bias", feeds)


def _loads(netlist, prescaler_side, output_side=None, stand_in=False):
    """Prescaler and cml2cmos inputs, or a kit nfet pair where a cell is missing."""
    lines = ["", "* Next-stage loads"]
    if _has_cell(netlist, "prescaler") and not stand_in:
        lines += ["Vmc    mc_source 0 0",
                  "Rmc    mc_source mc 1k",
                  f"Xprescaler {prescaler_side[0]} {prescaler_side[1]} mc pre_out ib_pre vdd_load 0 prescaler",
                  "Cpre_out pre_out 0 5f $ counters input, estimate"]
    else:
        lines += _estimated_load("pre", *prescaler_side, "ib_pre")
    if output_side is None:
        return lines
    if _has_cell(netlist, "cml2cmos") and not stand_in:
        lines += [f"Xcml2cmos {output_side[0]} {output_side[1]} c2c_out ib_c2c vdd_load 0 cml2cmos",
                  "Cc2c_out c2c_out 0 5f $ divide-by-4 input, estimate"]
    else:
        lines += _estimated_load("c2c", *output_side, "ib_c2c")
    return lines


def _estimated_load(name, plus, minus, bias):
    """Stand-in for a CML input stage: one kit nfet pair on its own tail."""
    fet = "sky130_fd_pr__nfet_01v8"
    pair = "w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74"
    return [f"X{name}_diode {bias} {bias} 0 0 {fet} w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"X{name}_tail {name}_tail {bias} 0 0 {fet} w=100 l=0.5 nf=50 "
            "ad=14.5 as=15.08 pd=114.5 ps=119.1",
            f"X{name}_plus vdd_load {plus} {name}_tail 0 {fet} {pair}",
            f"X{name}_minus vdd_load {minus} {name}_tail 0 {fet} {pair}"]


def _transient(stop, start, vectors):
    return [".option method=trap",
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(vectors)}",
            f"tran 1p {stop:.6g} {start:.6g} {MAXSTEP_S:.6g}",
            f"wrdata wave.txt {' '.join(vectors)}",
            "quit",
            ".endc",
            ".end"]


def _oscillator_circuit(header, netlist, vdd, band, vctrl, kick, temp, loads, title):
    lines = _preamble(title, header, netlist, vdd, temp)
    lines += _oscillator_body(netlist, vdd, band, vctrl, loads)
    half = vdd / 2
    lines += ["",
              "* Start-up kick",
              f".ic v(tp)={half + kick / 2:.6g} v(tn)={half - kick / 2:.6g}"]
    return lines


def _oscillator_body(netlist, vdd, band, vctrl, loads, stand_in=False):
    """Supplies, bias, codes, coil, core, buffers and loads, on nets tp and tn."""
    lines = ["",
             "* Supplies",
             f"Vcore  vdd      0 {vdd:.6g}",
             f"Vbuf   vdd_buf  0 {vdd:.6g}",
             f"Vload  vdd_load 0 {vdd:.6g}"]
    clients = ["ib_vco", "ib_buf1", "ib_buf2"] + (["ib_pre", "ib_c2c"] if loads else [])
    lines += _bias(vdd, clients, netlist)
    lines += ["Vib_core ib_vco ib_core 0 $ ammeter of the core's bias"]

    lines += ["", "* Band code and control"]
    for bit in range(3, -1, -1):
        level = vdd if (band >> bit) & 1 else 0.0
        lines += [f"Vband{bit} band{bit}_source 0 {level:.6g}",
                  f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += [f"Vctrl  vctrl 0 {vctrl:.6g}",
              "Vtrack vtrack 0 {vdd/2}",
              "",
              "* Oscillator and buffers",
              "Xcoil  tp tn 0 coil",
              "Xcore  tp tn vctrl vtrack band3 band2 band1 band0 ib_core vdd 0 vco_core",
              "Xbuf1  tp tn pre_p pre_n ib_buf1 vdd_buf 0 vco_buf",
              "Xbuf2  tp tn out_p out_n ib_buf2 vdd_buf 0 vco_buf"]
    if loads:
        lines += _loads(netlist, ("pre_p", "pre_n"), ("out_p", "out_n"), stand_in)
    return lines


def _oscillator_deck(header, netlist, vdd, band, vctrl, stop, start, kick, temp, loads):
    lines = _oscillator_circuit(header, netlist, vdd, band, vctrl, kick, temp, loads,
                                f"oscillator run: band {band}, vctrl {vctrl:.4f} V, vdd {vdd:.4f} V")
    lines += _transient(stop, start, POINT_VECTORS)
    return "\n".join(lines) + "\n"


# Core nodes a sweep carries from one band to the next, each under its
# parameter's stem; the filtered tail gate only where the core has one.
# The tail gate's filter settles in hundreds of ns, and the tail's step at
# start-up kicks it through the gate-drain capacitance, so it is held at its
# operating point, where no DC current leaves it, and never carried from a
# run. The tail and ib nodes start the first band at the levels of two short
# runs before it: the first run's own kick leaves its tail a few tens of mV
# low, and the second, started there, leaves a kick of a few tenths of a mV.
CARRIED_NODES = {"ib_core": "ib", "xcore.tail": "tail", "xcore.tail_gate": "gate"}
HELD_STEMS    = {"gate"}


def _carried_nodes(netlist):
    nets = _subckt_nets(netlist, "vco_core")
    if "tail" not in nets:
        raise OscillatorError(f"{netlist}: vco_core has no tail net to start from")
    return [node for node in CARRIED_NODES
            if not node.startswith("xcore.") or node[len("xcore."):] in nets]


def _sweep_timeline(levels, settle):
    """PWL corners of the controls and the measurement window of each level.

    A level is a (vctrl, vtrack) pair; both sources step together.
    """
    corners = [(0.0, levels[0])]
    windows = []
    start = settle
    for index, level in enumerate(levels):
        if index:
            corners += [(start, levels[index - 1]), (start + STEP_RAMP_S, level)]
            start += STEP_RAMP_S + STEP_SETTLE_S
        windows.append((start, start + SWEEP_WINDOW_S))
        start += SWEEP_WINDOW_S
    return corners, windows


def _pwl(corners, source):
    return " ".join(f"{time:.6g} {level[source]:.6g}" for time, level in corners)


def _band_sweep_deck(header, netlist, vdd, plan, settles, start, temp, loads, nodes):
    """One deck with a transient a band; the controls step through its levels inside it.

    A band switch inside a running transient leaves the bank nodes settling
    for tens of ns, so every band gets a transient of its own. Each band after
    the first starts the tail and ib nodes where the last band left them,
    through .ic parameters changed by alterparam and reset, and the tail gate
    at its operating point. Within a band, a vctrl step settles to 0.1 MHz in
    under 2 ns.
    """
    first_band, first_levels = plan[0]
    lines = _oscillator_circuit(header, netlist, vdd, first_band, first_levels[0][0], KICK_V,
                                temp, loads,
                                f"oscillator band sweep: {len(plan)} bands, vdd {vdd:.4f} V")
    first = _sweep_timeline(first_levels, settles[0])[0]
    sources = {"Vctrl": f"Vctrl  vctrl 0 PWL({_pwl(first, 0)})",
               "Vtrack": f"Vtrack vtrack 0 PWL({_pwl(first, 1)})"}
    lines = [sources.get(line.split()[0], line) if line.split() else line for line in lines]
    half = vdd / 2
    stems = [CARRIED_NODES[node] for node in nodes]
    values = start if start else (0.0,) * len(nodes)
    lines = [line for line in lines if not line.startswith(".ic ")]
    lines += [".param " + " ".join(f"{stem}_start={value:.6g}" for stem, value in zip(stems, values)),
              f".ic v(tp)={half + KICK_V / 2:.6g} v(tn)={half - KICK_V / 2:.6g} "
              + " ".join(f"v({node})={{{stem}_start}}" for node, stem in zip(nodes, stems)),
              ".option method=trap",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    running = [(node, stem) for node, stem in zip(nodes, stems) if stem not in HELD_STEMS]
    if not start:
        lines += ["",
                  "* First band from the operating point",
                  "op"]
        lines += [f"let {stem}_end = v({node})" for node, stem in zip(nodes, stems)]
        lines += ["let bias_end = i(vib_core)",
                  "echo bias_op $&bias_end"]
        lines += [f"alterparam {stem}_start = $&{stem}_end" for stem in stems]
        lines += [f"set {stem}_hold = $&{stem}_end" for stem in stems if stem in HELD_STEMS]
        lines += ["destroy all"]
        for index, length in enumerate(PRESET_RUNS):
            lines += ["",
                      f"* Running levels of the tail and ib nodes, first band, run {index + 1}",
                      "reset",
                      f"alter @vctrl[pwl] = [ 0 {first_levels[0][0]:.6g} 1 {first_levels[0][0]:.6g} ]",
                      f"alter @vtrack[pwl] = [ 0 {first_levels[0][1]:.6g} 1 {first_levels[0][1]:.6g} ]",
                      f"save {' '.join(f'v({node})' for node, _ in running)}",
                      f"tran 1p {length:.6g} 0 {SWEEP_TMAX_S:.6g}"]
            lines += [f"meas tran {stem}_end avg v({node}) from={length - 1e-9:.6g} to={length:.6g}"
                      for node, stem in running]
            lines += [f"alterparam {stem}_start = $&{stem}_end" for _, stem in running]
            lines += ["destroy all"]
    else:
        lines += [f"set {stem}_hold = {value:.6g}"
                  for stem, value in zip(stems, start) if stem in HELD_STEMS]
    for index, ((band, levels), settle) in enumerate(zip(plan, settles)):
        corners, windows = _sweep_timeline(levels, settle)
        stop = windows[-1][1]
        lines += ["",
                  f"* Band {band}, {len(levels)} levels",
                  "reset"]
        lines += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0.0:.6g}"
                  for bit in range(3, -1, -1)]
        lines += [f"alter @vctrl[pwl] = [ {_pwl(corners, 0)} ]",
                  f"alter @vtrack[pwl] = [ {_pwl(corners, 1)} ]",
                  f"save {' '.join(POINT_VECTORS + [f'v({node})' for node in nodes])}",
                  f"tran 1p {stop:.6g} {windows[0][0]:.6g} {SWEEP_TMAX_S:.6g}",
                  f"wrdata {_sweep_file(index)} {' '.join(POINT_VECTORS)}"]
        lines += [f"meas tran {stem}_end avg v({node}) from={stop - 1e-9:.6g} to={stop:.6g}"
                  for node, stem in running]
        lines += [f"alterparam {stem}_start = $&{stem}_end" for _, stem in running]
        lines += ["echo sweep_end " + " ".join(f"${stem}_hold" if stem in HELD_STEMS
                                               else f"$&{stem}_end" for stem in stems),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep_file(index):
    return f"sweep{index:02d}.txt"


def _run_deck(folder, deck, temp, outputs):
    """Run one deck in its own folder; every expected output must be written."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    for name in outputs:
        if (folder / name).exists():
            (folder / name).unlink()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise OscillatorError(f"{folder}: no result within {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise OscillatorError(f"ngspice exited with {result.returncode} in {folder}, see ngspice.log")
    error = NGSPICE_ERROR.search(log)
    if error:
        raise OscillatorError(f"ngspice reported '{error.group(0).strip()}' in {folder}")
    if temp is not None:
        simulated = [float(value) for value in TEMPERATURE.findall(log)]
        if not simulated or any(abs(value - temp) > 1e-6 for value in simulated):
            raise OscillatorError(f"{folder}: ran at {simulated} degC, not the {temp} degC asked for")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise OscillatorError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return log


def _simulate(folder, deck, temp):
    """Run one deck in its own folder and return its waveforms."""
    _run_deck(folder, deck, temp, ["wave.txt"])
    return measure.read_wrdata(folder / "wave.txt")


# =============================================================================
# Single runs
# =============================================================================

def _measure_point(wave, vdd, source, cycles=CYCLES, span=None):
    """Frequency, swing and supply power from one point's record."""
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    rising = measure.edges(time, tank, 0.0, "rise")
    if span is not None:
        rising = rising[(rising >= span[0]) & (rising <= span[1])]
    if rising.size < cycles + 1:
        raise OscillatorError(
            f"{source}: {rising.size} rising edges in the window, "
            f"need {cycles + 1} (stopped or below {F_FLOOR_HZ:g} Hz)")
    t0, t1 = rising[0], rising[cycles]
    window = (time >= t0) & (time <= t1)
    frequency = measure.frequency(time[window], tank[window], 0.0, skip=0)

    swing = float(np.ptp(tank[window]))
    if swing < MIN_SWING_V:
        raise OscillatorError(f"{source}: tank swing {swing:.3f} V is below {MIN_SWING_V} V")
    buffer = wave["v(pre_p)"] - wave["v(pre_n)"]
    return {"frequency_hz": float(frequency),
            "tank_swing_v": swing,
            "buffer_swing_v": float(np.ptp(buffer[window])),
            "tank_common_v": float(np.mean(wave["v(tp)"][window] + wave["v(tn)"][window]) / 2),
            "core_power_w": measure.average_power(time, wave["i(vcore)"], vdd, t0, t1),
            "buffer_power_w": measure.average_power(time, wave["i(vbuf)"], vdd, t0, t1)}


def oscillator_run(header, netlist, workdir, vdd, band, vctrl, tag, loads=True, temp=None):
    """Frequency, swing and supply power of one band at one control voltage.

    The point runs as a one-point sweep, so its tail gate starts settled.
    """
    if band not in BAND_CODES:
        raise OscillatorError(f"band code {band} outside 0..15")
    return point_sweep(header, netlist, workdir, vdd, [(band, vctrl, vdd / 2)], tag, loads,
                       temp)[0]


def band_sweep(header, netlist, workdir, vdd, plan, tag, loads=True, temp=None,
               carry_settle=CARRY_SETTLE_S, state=None):
    """Tuning curves in one ngspice process: plan is a list of (band, vctrl levels).

    Order the plan so that each band starts near where the last one ended (the
    next band, levels in the reverse order); a larger jump needs a longer
    carry_settle. A state dict carries the tail and ib nodes from one call to
    the next at the same supply and temperature, so that only the first call
    starts from the operating point; that call also leaves the core's bias
    current there under ib_core_a. vtrack stays at VDD/2. Returns one point
    record a level.
    """
    plan = [(int(band), [(float(level), vdd / 2) for level in levels]) for band, levels in plan]
    return _sweep(header, netlist, workdir, vdd, plan, tag, loads, temp, carry_settle, state)


def point_sweep(header, netlist, workdir, vdd, points, tag, loads=True, temp=None,
                carry_settle=JUMP_SETTLE_S, state=None):
    """One record for each (band, vctrl, vtrack) point, all in one ngspice process.

    Neighbouring points of the same band share a transient, as the levels of
    band_sweep do, so order the points by band and then by the controls. The
    state dict works as in band_sweep. Records come back in the order given.
    """
    plan = group_points(points, vdd)
    curves = _sweep(header, netlist, workdir, vdd, plan, tag, loads, temp, carry_settle, state)
    return [record for curve in curves for record in curve]


def group_points(points, vdd):
    """Plan of (band, [(vctrl, vtrack), ...]) from points, each run of one band a group."""
    plan = []
    for point in points:
        if len(point) != 3:
            raise OscillatorError(f"point {point!r} is not (band, vctrl, vtrack)")
        band, vctrl, vtrack = int(point[0]), float(point[1]), float(point[2])
        for name, value in (("vctrl", vctrl), ("vtrack", vtrack)):
            if not (np.isfinite(value) and 0.0 <= value <= vdd):
                raise OscillatorError(f"{name} {value} V outside 0 to {vdd} V")
        if plan and plan[-1][0] == band:
            plan[-1][1].append((vctrl, vtrack))
        else:
            plan.append((band, [(vctrl, vtrack)]))
    return plan


def _sweep(header, netlist, workdir, vdd, plan, tag, loads, temp, carry_settle, state):
    if not plan or not all(levels for _, levels in plan):
        raise OscillatorError(f"{tag}: empty sweep plan")
    for band, _ in plan:
        if band not in BAND_CODES:
            raise OscillatorError(f"band code {band} outside 0..15")
    nodes = _carried_nodes(netlist)
    start = state.get("end") if state is not None else None
    if start and len(start) != len(nodes):
        raise OscillatorError(f"{tag}: {len(start)} carried node voltages for {len(nodes)} nodes")
    settles = [JUMP_SETTLE_S if start else SWEEP_SETTLE_S] + [carry_settle] * (len(plan) - 1)
    folder = Path(workdir) / tag
    outputs = [_sweep_file(index) for index in range(len(plan))]
    log = _run_deck(folder, _band_sweep_deck(header, netlist, vdd, plan, settles, start, temp,
                                             loads, nodes), temp, outputs)
    if state is not None:
        ends = [match.split() for match in SWEEP_END.findall(log)]
        if len(ends) != len(plan) or any(len(end) != len(nodes) for end in ends):
            raise OscillatorError(f"{folder}: {len(ends)} end states for {len(plan)} bands")
        state["end"] = tuple(float(value) for value in ends[-1])
        if not start:
            state["ib_core_a"] = bias_at_start(log, folder)

    curves = []
    for (band, levels), settle, name in zip(plan, settles, outputs):
        wave = measure.read_wrdata(folder / name)
        windows = _sweep_timeline(levels, settle)[1]
        curves.append([_measure_point(wave, vdd, f"{folder / name} (band {band}, "
                                      f"{vctrl:.4f} V, vtrack {vtrack:.4f} V)",
                                      SWEEP_CYCLES, window)
                       for (vctrl, vtrack), window in zip(levels, windows)])
    return curves


def bias_at_start(log, source):
    """The core's ib current echoed at a sweep's operating point, in A."""
    found = BIAS_OP.findall(log)
    if len(found) != 1:
        raise OscillatorError(f"{source}: {len(found)} core bias currents in the log, need one")
    current = abs(float(found[0]))
    if not current > 0:
        raise OscillatorError(f"{source}: the core's bias carries no current")
    return current


def snake(bands, levels):
    """Plan of every band over the same levels, each band reversing the last."""
    return [(band, list(levels) if index % 2 == 0 else list(reversed(levels)))
            for index, band in enumerate(bands)]


def vco_frequency(header, netlist, workdir, vdd, band, vctrl, tag, loads=True):
    """Oscillation frequency in Hz of one band at one control voltage."""
    return oscillator_run(header, netlist, workdir, vdd, band, vctrl, tag, loads)["frequency_hz"]


def startup_time(header, netlist, workdir, vdd, band, vctrl, tag, temp=None):
    """Time from a 1 mV kick to 90% of the settled tank swing."""
    folder = Path(workdir) / tag
    wave = _simulate(folder, _oscillator_deck(header, netlist, vdd, band, vctrl, STARTUP_STOP_S,
                                              0.0, STARTUP_KICK_V, temp, True), temp)
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]

    # Envelope from the peak of each half cycle
    crossings = measure.edges(time, tank, 0.0, "both")
    if crossings.size < 10:
        raise OscillatorError(f"{folder}: the tank did not start within {STARTUP_STOP_S:g} s")
    index = np.searchsorted(time, crossings)
    peaks = np.array([np.max(np.abs(tank[a:b])) for a, b in zip(index[:-1], index[1:])])
    settled = np.mean(peaks[-8:])
    if settled < MIN_SWING_V / 2:
        raise OscillatorError(f"{folder}: tank amplitude {settled:.3f} V at the end of the run")
    reached = np.flatnonzero(peaks >= 0.9 * settled)
    return float(crossings[reached[0] + 1])


def buffer_swing(header, netlist, workdir, vdd, frequency, common, amplitude, tag, temp=None):
    """Differential output swing of one vco_buf driven at a given frequency."""
    period = 1.0 / frequency
    width = max(period / 2 - EDGE_S, 1e-12)
    folder = Path(workdir) / tag
    lines = _preamble(f"buffer run at {frequency / 1e9:.3f} GHz", header, netlist, vdd, temp)
    low, high = common - amplitude, common + amplitude
    lines += ["",
              "* Supplies and tank-like drive",
              f"Vbuf   vdd_buf  0 {vdd:.6g}",
              f"Vload  vdd_load 0 {vdd:.6g}",
              f"Vinp   drive_p  0 PULSE({low:.6g} {high:.6g} 0 {EDGE_S:g} {EDGE_S:g} {width:.6g} {period:.6g})",
              f"Vinn   drive_n  0 PULSE({high:.6g} {low:.6g} 0 {EDGE_S:g} {EDGE_S:g} {width:.6g} {period:.6g})",
              "Rinp   drive_p  inp 50",
              "Rinn   drive_n  inn 50"]
    lines += _bias(vdd, ["ib_buf1", "ib_pre"], netlist)
    lines += ["", "* Buffer", "Xbuf1  inp inn pre_p pre_n ib_buf1 vdd_buf 0 vco_buf"]
    lines += _loads(netlist, ("pre_p", "pre_n"))
    stop = BUFFER_CYCLES * period
    lines += _transient(stop, stop - 8 * period, ["v(pre_p)", "v(pre_n)"])
    wave = _simulate(folder, "\n".join(lines) + "\n", temp)
    return float(np.ptp(wave["v(pre_p)"] - wave["v(pre_n)"]))


# =============================================================================
# Tables and curves
# =============================================================================

def tuning_table(header, netlist, workdir, vdd, bands=BAND_CODES, fractions=WINDOW, temp=None):
    """Frequency of each band at vctrl = fraction x VDD, keyed (band, fraction)."""
    table = {}
    for band in bands:
        for fraction in fractions:
            tag = f"band{band:02d}_at{round(fraction * 1000):04d}"
            table[(band, fraction)] = oscillator_run(
                header, netlist, workdir, vdd, band, fraction * vdd, tag, temp=temp)["frequency_hz"]
    return table


def tuning_curve(header, netlist, workdir, vdd, band, vctrl_list, temp=None):
    """Frequency of one band at each control voltage, in the order given."""
    curve = []
    for vctrl in vctrl_list:
        tag = f"curve_band{band:02d}_vdd{round(vdd * 1e3):04d}_{round(vctrl * 1e4):05d}"
        if temp is not None:
            tag += f"_t{round(temp):+d}"
        curve.append(oscillator_run(header, netlist, workdir, vdd, band, vctrl, tag,
                                    temp=temp)["frequency_hz"])
    return np.array(curve)
