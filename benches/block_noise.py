# =============================================================================
# block_noise.py : pump, detector, divider and filter noise sources
# =============================================================================

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import measure, noise  # noqa: E402
from denim import params as logic  # noqa: E402
import blockparams  # noqa: E402
import pumplib  # noqa: E402
import vcolib  # noqa: E402

LOADS = ROOT / "benches" / "loads"

# =============================================================================
# Settings
# =============================================================================

F_REF          = 125e6
NOISE_START    = 1e3
NOISE_STOP     = 1e11
NOISE_POINTS   = 20           # a decade

# Stage bias servo. The stage input follows the output error through 1 GH
# into 1 F, so the operating point puts the output at its crossing level,
# while from 1 kHz up the input is held still and the loop is open.
SERVO_GAIN     = 1e3
SERVO_L        = 1e9
SERVO_C        = 1.0
SERVO_ERROR    = 0.02         # V, largest crossing error accepted

# Edge search in the transients
EDGE_MARGIN    = 30e-12       # an output may cross this much before its input
EDGE_REACH     = 3e-9         # and must cross within this much after it
LOOP_SHARE     = 0.1          # of vdd, a loop node's largest distance from its rail

# Detector transient: the first reference cycle, fb on time
DETECTOR_STEP  = 2e-12
DETECTOR_AFTER = 3e-9         # run past the first edges

# Divider transient: release, then the first fb edge, about 42 cycles on
DIVIDER_STEP   = 4e-12
RELEASE_CYCLES = 16
FB_CYCLES      = 50
TANK_SOURCE    = 50.0         # ohm, each side

# The pump's on-state current must come within this share of the model's Icp
ICP_TOLERANCE  = 0.2
SPOT_HZ        = 1e6          # spot noise figures
OPTRAN_STOP    = 1e-5         # s, unused while the transient op is off
SHUNT_OHM      = 1e12         # on every node of a noise run

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\bsingular matrix\b|timestep too small|simulation\(s\) aborted"
    r"|no convergence|ac input not found",
    re.IGNORECASE | re.MULTILINE)
TEMPERATURE   = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")
SOLVER        = re.compile(r"Using (\S+) .*as Direct Linear Solver")
TRANSIENT_OP  = re.compile(r"Transient op started", re.IGNORECASE)
ECHO          = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class NoiseBenchError(RuntimeError):
    pass


# =============================================================================
# Stages of the edge paths
# =============================================================================

@dataclass(frozen=True)
class Stage:
    """One switching node of an edge path and the bias that holds it at its crossing.

    output and drive are a node or a (plus, minus) pair. The servo moves
    drive until output sits at its crossing level; a stage without drive
    crosses by itself at its operating point. held gives nodes forced to
    their state at that edge ('high', 'low' or a level the transient gives),
    inputs the static level of the detector's primary inputs. loop gives
    nodes that close a regenerative loop around the output, held like the
    others and checked against the transient at the edge.
    """
    name:      str
    output:    object
    edge:      str
    drive:     object = None
    inverting: bool = True
    held:      dict = field(default_factory=dict)
    inputs:    dict = field(default_factory=dict)
    loop:      dict = field(default_factory=dict)


# Reference edge through the PFD to the UP switch gate, and fb edge to the
# DN switch gate. The reset path ends UP and DN together, so its noise
# moves no net charge and is left out.
REFERENCE_PATH = (
    Stage("ref_bar", "xpfd.ref_bar", "fall", "ref",
          held={"xpfd.up_hold": "low", "xpfd.dn_hold": "low"}, inputs={"fb": "low"}),
    Stage("ref_clock", "xpfd.ref_clock", "rise", "xpfd.ref_bar",
          held={"xpfd.up_hold": "low", "xpfd.dn_hold": "low"}, inputs={"fb": "low"}),
    Stage("up_sample", "xpfd.up_sample", "fall", "xpfd.ref_clock",
          held={"xpfd.up_hold": "low", "xpfd.dn_hold": "low", "xpfd.up_charge": "high"},
          inputs={"fb": "low"}),
    Stage("up_hold", "xpfd.up_hold", "rise", "xpfd.up_sample",
          held={"xpfd.dn_hold": "low", "xpfd.up_charge": "high"},
          inputs={"ref": "high", "fb": "low"}),
    Stage("up_flop", "xpfd.up_flop", "fall", "xpfd.up_hold",
          held={"xpfd.dn_hold": "low", "xpfd.up_charge": "high"},
          inputs={"ref": "high", "fb": "low"}),
    Stage("up", "up", "rise", "xpfd.up_flop",
          held={"xpfd.dn_hold": "low", "xpfd.up_charge": "high"},
          inputs={"ref": "high", "fb": "low"}),
    Stage("up_on", "xcp.up_on", "fall", "up",
          held={"xpfd.dn_hold": "low", "xpfd.up_charge": "high"},
          inputs={"ref": "high", "fb": "low"}),
)

FEEDBACK_PATH = (
    Stage("fb_bar", "xpfd.fb_bar", "fall", "fb",
          held={"xpfd.up_hold": "low", "xpfd.dn_hold": "low"}, inputs={"ref": "low"}),
    Stage("fb_clock", "xpfd.fb_clock", "rise", "xpfd.fb_bar",
          held={"xpfd.up_hold": "low", "xpfd.dn_hold": "low"}, inputs={"ref": "low"}),
    Stage("dn_sample", "xpfd.dn_sample", "fall", "xpfd.fb_clock",
          held={"xpfd.up_hold": "low", "xpfd.dn_hold": "low", "xpfd.dn_charge": "high"},
          inputs={"ref": "low"}),
    Stage("dn_hold", "xpfd.dn_hold", "rise", "xpfd.dn_sample",
          held={"xpfd.up_hold": "low", "xpfd.dn_charge": "high"},
          inputs={"ref": "low", "fb": "high"}),
    Stage("dn_flop", "xpfd.dn_flop", "fall", "xpfd.dn_hold",
          held={"xpfd.up_hold": "low", "xpfd.dn_charge": "high"},
          inputs={"ref": "low", "fb": "high"}),
    Stage("dnb", "dnb", "fall", "xpfd.dn_flop", inverting=False,
          held={"xpfd.up_hold": "low", "xpfd.dn_charge": "high"},
          inputs={"ref": "low", "fb": "high"}),
    Stage("dn_on", "xcp.dn_on", "rise", "dnb",
          held={"xpfd.up_hold": "low", "xpfd.dn_charge": "high"},
          inputs={"ref": "low", "fb": "high"}),
)

# Tank to fb: buffer, clock coupling, the Q1 latch, the CMOS output, the
# counters' clock gate and the fb flop. Each latch and flop stands at the
# state it has when the edge that makes fb passes.
#
# The fb flop's keeper closes a loop from fbq through fbqb. With that loop
# closed the static transfer has no stable crossing at ss_n40C_1v71 (fbq
# rises once b falls below 0.535 V and falls once b rises past 0.76 V), so
# the servo was left on the unstable branch. fbqb is held high, as it is
# until fbq has crossed, so the keeper's nfet pulls against the rise as on
# the edge. The noise of fbqb through the keeper gate is left out, which is
# small while fbqb sits at the rail.
DIVIDER_PATH = (
    Stage("buffer", ("pre_p", "pre_n"), "fall", ("tank_p", "tank_n"), inverting=False),
    Stage("clock", ("xpre.ckp", "xpre.ckn"), "fall",
          held={"pre_p": "pre_common", "pre_n": "pre_common"}),
    Stage("latch", ("xpre.q1p", "xpre.q1n"), "rise", ("xpre.m1p", "xpre.m1n"),
          inverting=False, held={"xpre.ckn": "clock_high", "xpre.ckp": "clock_low"}),
    Stage("converter", "xpre.cout", "rise", ("xpre.q1p", "xpre.q1n"), inverting=False),
    Stage("inverter", "xpre.b1", "fall", "xpre.cout"),
    Stage("clock_out", "clk", "rise", "xpre.b1"),
    Stage("clock_gate", "xcnt.gateb", "fall", "clk", held={"xcnt.enable": "high"}),
    Stage("clock_driver", "xcnt.clk_gated", "rise", "xcnt.gateb", held={"clk": "high"}),
    Stage("flop_sample", "xcnt.xfbflop.b", "fall", "xcnt.clk_gated", held={"clk": "high"}),
    Stage("flop_state", "xcnt.fbq", "rise", "xcnt.xfbflop.b",
          held={"clk": "high", "xcnt.clk_gated": "high"}, loop={"xcnt.fbqb": "high"}),
    Stage("flop_output", "xcnt.fbqb", "fall", "xcnt.fbq", held={"clk": "high"}),
    Stage("fb", "fb", "rise", "xcnt.fbqb", held={"clk": "high"}),
)

# With the gated clock at mid-swing the whole counters has no operating point
# that Newton, gmin or source stepping reaches in minutes. The stages run
# with the counters' own instances that touch these nets, named as in the
# full hierarchy, and every other net of theirs tied to ground. The flops
# then load the clocks as in the cell, and the fb flop sees wrapb low, as on
# the edge that raises fb.
COUNTERS_NETS  = ("clk", "enable", "gateb", "clk_gated", "fbq", "fbqb", "fb")
COUNTERS_PORTS = {"clk": "clk", "fb": "fb", "vdd": "vdd", "vss": "0"}


def _pair(node):
    return node if isinstance(node, tuple) else None


def _vector(node):
    pair = _pair(node)
    return f"v({pair[0]}, {pair[1]})" if pair else f"v({node})"


def _probes(node):
    pair = _pair(node)
    return [f"v({name})" for name in pair] if pair else [f"v({node})"]


def _trace(wave, node):
    pair = _pair(node)
    if pair:
        return wave[f"v({pair[0]})"] - wave[f"v({pair[1]})"]
    return wave[f"v({node})"]


# =============================================================================
# ngspice
# =============================================================================

def simulate(folder, lines, outputs, noise_run=False):
    """Run a deck in its own folder; returns the log and the temperature it ran at."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    for name in outputs:
        if (folder / name).exists():
            (folder / name).unlink()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise NoiseBenchError(f"{folder}: no result within 1800 s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise NoiseBenchError(f"ngspice exited with {result.returncode} in {folder}, "
                              "see ngspice.log")
    error = NGSPICE_ERROR.search(log)
    if error:
        raise NoiseBenchError(f"ngspice reported '{error.group(0).strip()}' in {folder}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise NoiseBenchError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    if noise_run and TRANSIENT_OP.search(log):
        raise NoiseBenchError(f"{folder}: the operating point came from a transient")
    solvers = set(SOLVER.findall(log))
    if noise_run and solvers != {"SPARSE"}:
        raise NoiseBenchError(f"{folder}: .noise ran on {sorted(solvers) or 'no'} solver, "
                              "needs SPARSE (KLU breaks .noise)")
    temperatures = {float(value) for value in TEMPERATURE.findall(log)}
    if len(temperatures) != 1:
        raise NoiseBenchError(f"{folder}: ran at temperatures {sorted(temperatures)}")
    return log, temperatures.pop()


def echoed(log, folder):
    values = {}
    for name, value in ECHO.findall(log):
        try:
            values[name] = float(value)
        except ValueError:
            raise NoiseBenchError(f"{folder}: '{name} = {value}' is not a number") from None
    return values


def noise_control(output, probe_lines):
    """Operating point, then the output noise spectrum into spectrum.txt."""
    # A step of 0 turns off the transient operating point that follows a
    # failed source stepping. Its end state need not be a DC solution, and
    # it ran to the time-out at ss_n40C_1v71. A failed op then ends the run
    # after gmin and source stepping, within their iteration limits.
    # The pump's gate amplifier left the PFD stages with no DC solution at
    # ss_n40C_1v71 in ngspice's hsa mode. A 1 Tohm shunt on every node lets
    # the stepping through, at 1.7 pA and 0.13 fA/rtHz a node.
    return [f".option rshunt={SHUNT_OHM:g}",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"optran 1 1 1 0 {OPTRAN_STOP:g} 0",
            "op"] + probe_lines + [
            f"noise {output} vnoise_in dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
            "setplot noise1",
            "wrdata spectrum.txt onoise_spectrum",
            "quit",
            ".endc",
            ".end"]


def read_spectrum(folder):
    """One-sided noise in V^2/Hz; ngspice writes V/sqrt(Hz)."""
    data = measure.read_wrdata(folder / "spectrum.txt")
    names = list(data)
    if len(names) != 2:
        raise NoiseBenchError(f"{folder}: spectrum.txt has columns {names}")
    return data[names[0]], data[names[1]] ** 2


def preamble(title, corner):
    return [f"* {title}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            "",
            "* Input of the noise analysis, apart from the circuit",
            "Vnoise_in noise_in 0 dc 0 ac 1",
            "Rnoise_in noise_in 0 1"]


def source_lines(name, node, level):
    return [f"V{name} {node} 0 {level:.6g}"]


# =============================================================================
# Edges in a transient
# =============================================================================

def crossing(wave, node, level, after, before, direction):
    """Times of the node's crossings of level between two instants."""
    t = wave["time"]
    v = _trace(wave, node)
    times = measure.edges(t, v, level, direction)
    inside = times[(times > after) & (times < before)]
    return inside


def slope_at(wave, node, instant):
    """dV/dt over the samples either side of a crossing."""
    t = wave["time"]
    v = _trace(wave, node)
    index = int(np.clip(np.searchsorted(t, instant), 1, t.size - 1))
    return float((v[index] - v[index - 1]) / (t[index] - t[index - 1]))


def levels(wave, node, start, stop):
    """Crossing level and swing of a node: a pair crosses zero, a node its mid-swing."""
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    v = _trace(wave, node)[window]
    if v.size < 2:
        raise NoiseBenchError(f"no samples of {node} between {start:g} and {stop:g} s")
    level = 0.0 if _pair(node) else float((v.min() + v.max()) / 2)
    return level, float(np.ptp(v))


def forward_edges(wave, path, start, window):
    """Each stage's edge after the one before it, starting from the path input."""
    result = []
    instant = start
    for stage in path:
        level, swing = levels(wave, stage.output, *window)
        found = crossing(wave, stage.output, level, instant - EDGE_MARGIN,
                         instant + EDGE_REACH, stage.edge)
        if found.size == 0:
            raise NoiseBenchError(f"{stage.name}: no crossing of {stage.output} within "
                                  f"{EDGE_REACH:g} s after {instant:g} s")
        instant = float(found[0])
        result.append(_edge(wave, stage, level, swing, instant, window))
    return result


def backward_edges(wave, path, end, window):
    """Each stage's last edge before the one after it, back from the path output."""
    result = []
    instant = end
    for stage in reversed(path):
        level, swing = levels(wave, stage.output, *window)
        found = crossing(wave, stage.output, level, instant - EDGE_REACH,
                         instant + EDGE_MARGIN, stage.edge)
        if found.size == 0:
            raise NoiseBenchError(f"{stage.name}: no crossing of {stage.output} within "
                                  f"{EDGE_REACH:g} s before {instant:g} s")
        instant = float(found[-1])
        result.append(_edge(wave, stage, level, swing, instant, window))
    return result[::-1]


def _edge(wave, stage, level, swing, instant, window):
    slope = slope_at(wave, stage.output, instant)
    direction = "rise" if slope > 0 else "fall"
    if direction != stage.edge:
        raise NoiseBenchError(f"{stage.name}: {stage.output} makes a {direction} edge at "
                              f"{instant:g} s, the path expects a {stage.edge}")
    drive = None
    if stage.drive is not None and not _pair(stage.drive):
        drive = levels(wave, stage.drive, *window)[0]
    return {"level": level, "swing": swing, "time": instant, "slope": abs(slope),
            "drive_level": drive}


def check_loops(wave, path, edges, vdd):
    """Each loop node must sit at its rail in the transient when its stage's edge passes."""
    for stage, edge in zip(path, edges):
        for node, state in stage.loop.items():
            rail = {"high": vdd, "low": 0.0}.get(state)
            if rail is None:
                raise NoiseBenchError(f"{stage.name}: loop node {node} has state '{state}', "
                                      "not high or low")
            if f"v({node})" not in wave:
                raise NoiseBenchError(f"{stage.name}: the transient has no v({node})")
            t = wave["time"]
            value = float(np.interp(edge["time"], t, wave[f"v({node})"]))
            away = rail - value if state == "high" else value - rail
            if away > LOOP_SHARE * vdd:
                raise NoiseBenchError(f"{stage.name}: {node} is at {value:.3f} V on the edge "
                                      f"at {edge['time']:g} s, the stage holds it {state}")


# =============================================================================
# Stage noise at the crossing
# =============================================================================

# Each stage's output noise is taken from .noise at the operating point that
# holds it at its crossing, and divided by the slope of its edge in the
# transient (noise.timing_noise). At that point the stage has its full DC
# gain for as long as the noise lasts, while a real edge passes in tens of
# ps, so the estimate errs high. That matters most for flicker, which
# dominates every stage in the band.

def stage_lines(stage, edge, vdd, swings):
    """Held nodes and the bias servo of one stage, with a start near the crossing."""
    values = {"high": vdd, "low": 0.0}
    values.update(swings)
    lines = ["", f"* Held nodes of stage {stage.name}"]
    held = {**stage.held, **stage.loop}
    for index, (node, state) in enumerate(held.items()):
        lines += source_lines(f"held{index}", node, values[state])
    if stage.drive is None:
        return lines
    level = edge["level"]

    # Servo: the drive moves against the output error, with the stage's sign
    gain = SERVO_GAIN if stage.inverting else -SERVO_GAIN
    lines.append("* Bias servo")
    plus, minus = _pair(stage.output) or (stage.output, "servo_target")
    if not _pair(stage.output):
        lines.append(f"Vservo_target servo_target 0 {level:.6g}")
    lines += [f"Eservo servo_out 0 {plus} {minus} {gain:g}",
              f"Lservo servo_out servo_hold {SERVO_L:g}",
              f"Cservo servo_hold 0 {SERVO_C:g}"]
    # Without a start near the crossing the operating point falls back on
    # gmin and source stepping, which took 40 s on one PFD stage.
    drive = _pair(stage.drive)
    if drive:
        common = swings[f"common:{stage.name}"]
        lines += [f"Vservo_common servo_common 0 {common:.6g}",
                  f"Eservo_plus {drive[0]} servo_common servo_hold 0 0.5",
                  f"Eservo_minus {drive[1]} servo_common servo_hold 0 -0.5",
                  ".nodeset v(servo_hold)=0 v(servo_out)=0"]
    else:
        start = edge["drive_level"]
        lines += [f"Eservo_drive {stage.drive} 0 servo_hold 0 1",
                  f".nodeset v(servo_hold)={start:.6g} v(servo_out)={start:.6g} "
                  f"v({stage.drive})={start:.6g} v({stage.output})={level:.6g}"]
    return lines


def stage_noise(corner, folder, stage, circuit, edge, swings):
    """Noise spectrum of one stage's output at its crossing, V^2/Hz."""
    vdd = corner.vdd
    level = edge["level"]
    lines = preamble(f"stage {stage.name} at its crossing", corner) + circuit(stage)
    lines += stage_lines(stage, edge, vdd, swings)
    output = _vector(stage.output)
    pair = _pair(stage.output)
    value = f"v({pair[0]}) - v({pair[1]})" if pair else output
    probes = [f"let crossing_error = {value} - {level:.6g}",
              "echo crossing_error = $&crossing_error"]
    lines += noise_control(output, probes)
    log, temperature = simulate(folder, lines, ["spectrum.txt"], noise_run=True)
    values = echoed(log, folder)
    if "crossing_error" not in values:
        raise NoiseBenchError(f"{folder}: no crossing_error in the log")
    if abs(values["crossing_error"]) > SERVO_ERROR:
        raise NoiseBenchError(f"{stage.name}: output sits {values['crossing_error']:+.3g} V "
                              "from its crossing level at the operating point")
    f_node, s_node = read_spectrum(folder)
    return f_node, s_node, temperature


def path_noise(corner, folder, path, edges, circuit, swings, f):
    """Timing noise of a path at the PFD, s^2/Hz on f, and each stage's edge jitter."""
    total = np.zeros_like(f)
    stages = {}
    temperature = None
    for stage, edge in zip(path, edges):
        f_node, s_node, temperature = stage_noise(corner, folder / stage.name, stage, circuit,
                                                  edge, swings)
        edge_time = edge["swing"] / edge["slope"]
        total += noise.timing_noise(f_node, s_node, edge["slope"], edge_time, f, F_REF)
        stages[stage.name] = {"slope_v_per_ns": edge["slope"] * 1e-9,
                              "edge_ps": edge_time * 1e12,
                              "edge_jitter_fs": noise.edge_jitter_s(
                                  f_node, s_node, edge["slope"], edge_time) * 1e15}
    return total, stages, temperature


# =============================================================================
# Detector: reference buffer and PFD
# =============================================================================

def detector_circuit(vdd, code, lock_v, netlist):
    """PFD, pump switch drivers and their loads, all inputs static."""
    def build(stage):
        inputs = {"ref": "low", "fb": "low"}
        inputs.update(stage.inputs)
        lines = ["",
                 "* Supplies, bias and a forced vctrl",
                 f"Vsupply vdd 0 {vdd:.6g}",
                 f"Vvctrl vctrl 0 {lock_v:.6g}"]
        lines += vcolib.bias_cell(netlist, "vdd", {"ib_cp": "ib_cp"})
        lines += ["",
                  "* Static inputs",
                  f"Ven en 0 {vdd:.6g}"]
        for name, state in inputs.items():
            if name != stage.drive:
                lines.append(f"V{name} {name} 0 {vdd if state == 'high' else 0.0:.6g}")
        lines += blockparams.code_lines("icp", code, 6, vdd)
        lines += ["",
                  "* Detector, pump and the loads of up, dn and ref",
                  "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
                  "Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp",
                  "Xlock up dn ref hit_up hit_dn vdd 0 lock_sampler",
                  "Cw_up    up    0 5f  $ est. wire",
                  "Cw_upb   upb   0 5f  $ est. wire",
                  "Cw_dn    dn    0 5f  $ est. wire",
                  "Cw_dnb   dnb   0 5f  $ est. wire"]
        return lines
    return build


def detector_transient(corner, folder, code, lock_v, tank):
    """The first locked cycle of the PFD and pump, with every path node saved."""
    offsets = [0.0]
    widths = [pumplib.FB_WIDE]
    vdd = corner.vdd
    preset = pumplib.preset_code(vdd, lock_v)
    probes = sorted({probe for stage in REFERENCE_PATH + FEEDBACK_PATH
                     for probe in _probes(stage.output)} | {"v(ref)", "v(fb)"})
    stop = pumplib.FIRST_EDGE + DETECTOR_AFTER
    lines = [f"* detector edges at {lock_v:.4f} V, code {code}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += pumplib.loop_deck(vdd, code, offsets, widths, tank)
    lines += [f".param vstart={lock_v:.6g}"]
    lines += [f".param preset{bit}_v={vdd * ((preset >> bit) & 1):.6g}"
              for bit in range(3, -1, -1)]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {stop:.6g} 0 {DETECTOR_STEP:g}",
              f"wrdata wave.txt {' '.join(probes)}",
              "quit",
              ".endc",
              ".end"]
    simulate(folder, lines, ["wave.txt"])
    return measure.read_wrdata(folder / "wave.txt")


def detector_source(corner, code, lock_v, tank, f):
    """Timing noise of the reference buffer and PFD as phase at the PFD, rad^2/Hz."""
    folder = corner.folder / "block_noise" / "detector"
    wave = detector_transient(corner, folder / "transient", code, lock_v, tank)

    # ref and fb rise together
    edge = pumplib.FIRST_EDGE
    window = (edge / 2, edge + DETECTOR_AFTER)
    starts = {}
    for name in ("ref", "fb"):
        level, _ = levels(wave, name, *window)
        found = crossing(wave, name, level, window[0], window[1], "rise")
        if found.size != 1:
            raise NoiseBenchError(f"{found.size} rising edges of {name} in the detector run")
        starts[name] = float(found[0])

    circuit = detector_circuit(corner.vdd, code, lock_v, corner.netlist)
    result = {}
    total = np.zeros_like(f)
    temperature = None
    for name, path in (("reference", REFERENCE_PATH), ("feedback", FEEDBACK_PATH)):
        edges = forward_edges(wave, path, starts["ref" if name == "reference" else "fb"],
                              window)
        timing, stages, temperature = path_noise(corner, folder / name, path, edges,
                                                 circuit, {}, f)
        total += timing
        result[name] = stages
    return {"source": noise.phase_from_timing(total, F_REF), "timing": total,
            "stages": result, "temperature_c": temperature}


# =============================================================================
# Divider: buffer, prescaler and counters
# =============================================================================

# The buffer in these runs is the prescaler's, on ib_buf1
DIVIDER_FEEDS = {"ib_buf1": "ib_buf", "ib_pre": "ib_pre"}

def tank_drive(point_file, frequency):
    """Common mode and amplitude on each side of the tank at lock, from its lock run."""
    wave = measure.read_wrdata(point_file)
    t = wave["time"]
    last = t >= t[-1] - 1e-9
    plus, minus = wave["v(tp)"][last], wave["v(tn)"][last]
    difference = plus - minus
    rising = measure.edges(t[last], difference, 0.0, "rise")
    if rising.size < 3:
        raise NoiseBenchError(f"{point_file}: the tank is not running in its last ns")
    return {"common_v": float(np.mean(plus + minus) / 2),
            "amplitude_v": float(np.ptp(difference) / 4),
            "frequency_hz": float(frequency)}


# Nets up to the prescaler's latch, where a stage sets the latch state itself
PRESCALER_FRONT = {"tank_p", "tank_n", "pre_p", "pre_n", "xpre.ckp", "xpre.ckn",
                   "xpre.m1p", "xpre.m1n", "xpre.q1p", "xpre.q1n"}


def stage_nets(stage):
    """Output and drive nets of a stage, a pair counted as its two nets."""
    nets = []
    for net in (stage.output, stage.drive):
        if net is None:
            continue
        nets += list(net) if isinstance(net, tuple) else [net]
    return nets


def clock_forced(stage):
    """True where a source sets clk, so the prescaler behind it moves no net of the stage."""
    return stage.drive == "clk" or "clk" in stage.held


def divider_circuit(vdd, tank_common, netlist):
    """Buffer, prescaler and the counters' clock cells, static, with the PFD load."""
    clock_cells = counters_clock(netlist)

    def build(stage):
        lines = ["",
                 "* Supply",
                 f"Vsupply vdd 0 {vdd:.6g}"]

        # Where a source sets clk the deck leaves out the bias cell, buffer
        # and prescaler, whose noise that source shorts anyway. With a still
        # tank the prescaler's latches and retiming flop balance, and in
        # ngspice's hsa mode that operating point ran over 18 minutes at
        # ss_n40C_1v71.
        if not clock_forced(stage):
            lines += vcolib.bias_cell(netlist, "vdd", DIVIDER_FEEDS)
            if stage.drive != ("tank_p", "tank_n"):
                lines += [f"Vtank_p tank_p 0 {tank_common:.6g}",
                          f"Vtank_n tank_n 0 {tank_common:.6g}"]
            lines += ["",
                      "* Buffer and prescaler, modulus low",
                      "Xbuf tank_p tank_n pre_p pre_n ib_buf vdd 0 vco_buf",
                      "Xpre pre_p pre_n mc clk ib_pre vdd 0 prescaler",
                      "Vmc mc 0 0"]
            if not set(stage_nets(stage)) & PRESCALER_FRONT:
                lines += ["",
                          "* A latch state for the static prescaler",
                          f".nodeset v(xpre.q1p)={vdd:.6g} v(xpre.q1n)={vdd - 0.4:.6g}"]
        lines += clock_cells
        lines += ["",
                  "* fb wire and the PFD's fb input",
                  "Cw_fb fb 0 25f $ est. wire",
                  "Vref ref 0 0",
                  "Ven  en  0 0",
                  "Xpfd ref fb en up upb dn dnb vdd 0 pfd"]
        return lines
    return build


def counters_clock(netlist):
    """The counters' instances on the clock, fb flop and fb nets, as top-level lines."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\s*\.subckt\s+counters\s+(.*?)$(.*?)^\s*\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseBenchError(f"{netlist} has no counters subcircuit")
    ports = match.group(1).split()
    lines = ["", "* Counters' clock cells, other nets tied to ground"]
    for line in match.group(2).splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        names = [field for field in fields[1:] if "=" not in field]
        settings = [field for field in fields[1:] if "=" in field]
        nets, cell = names[:-1], names[-1]
        if not set(nets) & set(COUNTERS_NETS):
            continue
        mapped = []
        for net in nets:
            if net in COUNTERS_PORTS:
                mapped.append(COUNTERS_PORTS[net])
            elif net in COUNTERS_NETS:
                mapped.append(f"xcnt.{net}")
            else:
                mapped.append("0")
        lines.append(" ".join([f"Xcnt.{fields[0]}"] + mapped + [cell] + settings))
    if not any(line.split()[0].lower() == "xcnt.xfbflop" for line in lines[2:]):
        raise NoiseBenchError(f"{netlist}: the counters have no Xfbflop on the fb nets")
    return lines


def divider_chain(vdd):
    lines = ["", "* Codes and controls"]
    lines += blockparams.code_lines("p", logic.PROGRAM, 4, vdd)
    lines += blockparams.code_lines("s", logic.SWALLOW_N32, 4, vdd)
    lines += [f"Vrst rst_source 0 PWL(0 0 {{release}} 0 {{release + 1e-10}} {vdd:.6g})",
              "Rrst rst_source rst_n 1k",
              "Vfreeze freeze_source 0 0",
              "Rfreeze freeze_source freeze 1k",
              "",
              "* Divider chain",
              "Xbuf tank_p tank_n pre_p pre_n ib_buf vdd 0 vco_buf",
              "Xpre pre_p pre_n mc clk ib_pre vdd 0 prescaler",
              "Xcnt clk p3 p2 p1 p0 s3 s2 s1 s0 rst_n freeze mc fb "
              "residue3 residue2 residue1 residue0 vdd 0 counters",
              "Cw_fb fb 0 25f $ est. wire",
              "Cw_mc mc 0 5f  $ est. wire",
              "",
              "* Loads: the PFD's fb input and the logic inputs",
              "Vref ref 0 0",
              "Ven  en  0 0",
              "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
              f".include {LOADS / 'logic_input.spice'}",
              "Xlr3 residue3 vdd 0 logic_input",
              "Xlr2 residue2 vdd 0 logic_input",
              "Xlr1 residue1 vdd 0 logic_input",
              "Xlr0 residue0 vdd 0 logic_input"]
    return lines


def divider_transient(corner, folder, drive):
    """The chain from a tank-like sine to the second fb edge after release."""
    vdd = corner.vdd
    period = 1 / drive["frequency_hz"]
    release = RELEASE_CYCLES * period
    stop = release + FB_CYCLES * period
    common, amplitude = drive["common_v"], drive["amplitude_v"]
    probes = sorted({probe for stage in DIVIDER_PATH for probe in _probes(stage.output)}
                    | {"v(tank_p)", "v(tank_n)", "v(xpre.m1p)", "v(xpre.m1n)", "v(fb)"})
    lines = [f"* divider edges at {drive['frequency_hz'] / 1e9:.4f} GHz",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".param release={release:.6g}",
             "",
             "* Supplies and bias",
             f"Vsupply vdd 0 {vdd:.6g}"]
    lines += vcolib.bias_cell(corner.netlist, "vdd", DIVIDER_FEEDS)
    lines += ["",
              "* Tank swing at lock through the source resistance",
              f"Vtank_p tank_p_source 0 SIN({common:.6g} {amplitude:.6g} "
              f"{drive['frequency_hz']:.9g})",
              f"Vtank_n tank_n_source 0 SIN({common:.6g} {-amplitude:.6g} "
              f"{drive['frequency_hz']:.9g})",
              f"Rtank_p tank_p_source tank_p {TANK_SOURCE:g}",
              f"Rtank_n tank_n_source tank_n {TANK_SOURCE:g}"]
    lines += divider_chain(vdd)
    lines += ["",
              "* A symmetric operating point would hold the CML latches still",
              f".nodeset v(xpre.q1p)={vdd:.6g} v(xpre.q1n)={vdd - 0.4:.6g}",
              "",
              "* KLU is fine in a transient, never in .noise",
              ".option method=trap klu",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {stop:.6g} 0 {DIVIDER_STEP:g}",
              f"wrdata wave.txt {' '.join(probes)}",
              "quit",
              ".endc",
              ".end"]
    simulate(folder, lines, ["wave.txt"])
    return measure.read_wrdata(folder / "wave.txt"), release


def divider_source(corner, point_file, frequency, f):
    """Timing noise of the fb edge as phase at the PFD, rad^2/Hz.

    A sine with the tank's common mode and swing at lock stands in for the
    tank, so the divider's own noise is counted apart from the oscillator's.
    """
    folder = corner.folder / "block_noise" / "divider"
    drive = tank_drive(point_file, frequency)
    wave, release = divider_transient(corner, folder / "transient", drive)

    # The first fb edge after release, and every stage behind it
    t = wave["time"]
    level, _ = levels(wave, "fb", release, t[-1])
    rising = crossing(wave, "fb", level, release, t[-1], "rise")
    if rising.size < 1:
        raise NoiseBenchError("no fb edge after release in the divider run")
    window = (rising[-1] - 1 / F_REF, rising[-1] + 0.1e-9)
    edges = backward_edges(wave, DIVIDER_PATH, float(rising[-1]) + EDGE_MARGIN / 2, window)
    check_loops(wave, DIVIDER_PATH, edges, corner.vdd)

    # Common modes and the latch clock levels from the run
    inside = (t >= window[0]) & (t <= window[1])
    swings = {"clock_high": float(np.max(wave["v(xpre.ckn)"][inside])),
              "clock_low": float(np.min(wave["v(xpre.ckp)"][inside])),
              "common:buffer": drive["common_v"]}
    for stage, plus in (("latch", "xpre.m1p"), ("converter", "xpre.q1p")):
        values = wave[f"v({plus})"][inside]
        swings[f"common:{stage}"] = float((values.min() + values.max()) / 2)
    pre = wave["v(pre_p)"][inside]
    swings["pre_common"] = float((pre.min() + pre.max()) / 2)

    circuit = divider_circuit(corner.vdd, drive["common_v"], corner.netlist)
    timing, stages, temperature = path_noise(corner, folder, DIVIDER_PATH, edges, circuit,
                                             swings, f)
    return {"source": noise.phase_from_timing(timing, F_REF), "timing": timing,
            "stages": stages, "drive": drive, "temperature_c": temperature}


# =============================================================================
# Pump
# =============================================================================

def pump_noise(corner, folder, code, lock_v, state):
    """Noise current of the pump into a forced vctrl, A^2/Hz, both switches on or off."""
    vdd = corner.vdd
    on = state == "on"
    gates = [("up", vdd if on else 0.0), ("upb", 0.0 if on else vdd),
             ("dn", vdd if on else 0.0), ("dnb", 0.0 if on else vdd)]
    lines = preamble(f"pump noise at code {code}, {lock_v:.4f} V, switches {state}", corner)
    lines += ["",
              "* Supply, bias and vctrl",
              f"Vsupply vdd 0 {vdd:.6g}",
              f"Vforce vctrl 0 {lock_v:.6g}"]
    lines += vcolib.bias_cell(corner.netlist, "vdd", {"ib_cp": "ib_cp"})
    lines += ["",
              "* The current into vctrl read as a voltage",
              "Hsense sense 0 vforce 1",
              "",
              "* Switch gates and code through 1 kohm"]
    for gate, level in gates:
        lines += [f"V{gate} {gate}_source 0 {level:.6g}", f"R{gate} {gate}_source {gate} 1k"]
    lines += blockparams.code_lines("icp", code, 6, vdd)
    lines += ["",
              "Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp"]
    probes = [f"echo up_current = $&{pumplib.UP_CURRENT}",
              f"echo dn_current = $&{pumplib.DN_CURRENT}",
              "echo net_current = $&i(vforce)"]
    lines += noise_control("v(sense)", probes)
    log, temperature = simulate(folder, lines, ["spectrum.txt"], noise_run=True)
    values = echoed(log, folder)
    missing = {"up_current", "dn_current", "net_current"} - set(values)
    if missing:
        raise NoiseBenchError(f"{folder}: no {', '.join(sorted(missing))} in the log")
    f_node, s_node = read_spectrum(folder)
    return f_node, s_node, values, temperature


def pump_source(corner, code, lock_v, icp_a, on_time_s, f, tag):
    """Pump noise current in lock, A^2/Hz on f.

    In lock both switches conduct into vctrl only for the on-time of each
    reference cycle, so the on-state noise is gated by that window
    (noise.gated_spectrum). The window is taken as rectangular, its width
    the UP pulse width at half Icp. Switch leakage noise flows for the rest
    of the period and is added with that share.
    """
    folder = corner.folder / "block_noise" / "pump" / tag
    f_on, s_on, on, temperature = pump_noise(corner, folder / "on", code, lock_v, "on")
    for name in ("up_current", "dn_current"):
        if abs(abs(on[name]) - icp_a) > ICP_TOLERANCE * icp_a:
            raise NoiseBenchError(f"{folder}: {name} {abs(on[name]) * 1e6:.1f} uA with the "
                                  f"switches on, the model has Icp {icp_a * 1e6:.1f} uA")
    f_off, s_off, off, _ = pump_noise(corner, folder / "off", code, lock_v, "off")

    duty = on_time_s * F_REF
    source = (noise.gated_spectrum(f_on, s_on, f, F_REF, on_time_s)
              + (1 - duty) * noise.resample(f_off, s_off, f))
    spot = [SPOT_HZ, 2 * SPOT_HZ]
    return {"source": source,
            "on_pa": float(np.sqrt(noise.resample(f_on, s_on, spot)[0])) * 1e12,
            "off_pa": float(np.sqrt(noise.resample(f_off, s_off, spot)[0])) * 1e12,
            "leakage_na": abs(off["net_current"]) * 1e9,
            "temperature_c": temperature}
