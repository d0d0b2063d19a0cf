# =============================================================================
# blockparams.py : loop parameters measured on the blocks at a corner
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import loop_model, measure  # noqa: E402
import pumplib  # noqa: E402
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

F_REF          = 125e6
TOP            = ROOT / "cells" / "denim_tank.spice"

# Oscillator at the lock voltage, stepped either side of it
LOCK_STEP_V    = 0.03
LOCK_SETTLE    = 5e-9         # start-up at the lower step
LOCK_WINDOW    = 3e-9         # frequency and charge window of each step
LOCK_RAMP      = 0.5e-9
LOCK_REST      = 0.5e-9       # after each ramp, before the next window
LOCK_WINDOWS   = 5            # low, high, low, high, low

# Filter and port loads, small signal
AC_START       = 1e3
AC_STOP        = 1e9
AC_POINTS      = 10           # a decade
LOAD_BAND      = (1e6, 30e6)  # where the loads' capacitance is read

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\bsingular matrix\b|timestep too small",
                           re.IGNORECASE | re.MULTILINE)


class BlockError(RuntimeError):
    pass


# =============================================================================
# ngspice
# =============================================================================

def simulate(folder, lines, outputs):
    """Run a deck in its own folder; every listed output must appear."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    for name in outputs:
        if (folder / name).exists():
            (folder / name).unlink()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} in {folder}, see ngspice.log")
    error = NGSPICE_ERROR.search(log)
    if error:
        raise BlockError(f"ngspice reported '{error.group(0).strip()}' in {folder}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise BlockError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return log


def preamble(title, corner):
    return [f"* {title}",
            f".include {corner.header}",
            f".include {corner.netlist}"]


def code_lines(name, value, width, vdd):
    """Static code bits through 1 kohm."""
    lines = []
    for bit in range(width - 1, -1, -1):
        level = vdd if (value >> bit) & 1 else 0.0
        lines += [f"V{name}{bit} {name}{bit}_source 0 {level:.6g}",
                  f"R{name}{bit} {name}{bit}_source {name}{bit} 1k"]
    return lines


def vctrl_wire():
    """The top's estimated wire load on vctrl."""
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "cw_vctrl":
            return fields[3]
    raise BlockError(f"{TOP} has no Cw_vctrl wire load")


# =============================================================================
# Oscillator
# =============================================================================

def oscillator_frequencies(corner, points, tag, state):
    """Frequency of each (band, vctrl) point, one ngspice process for all.

    state carries the core's settled tail and ib nodes from one call to the
    next, so only the first call starts from the operating point.
    """
    levels = {}
    for band, vctrl in points:
        levels.setdefault(int(band), set()).add(float(vctrl))

    # Each band runs its levels in the order that ends nearest the next band's start
    plan = [(band, sorted(levels[band], reverse=index % 2 == 1))
            for index, band in enumerate(sorted(levels))]
    curves = vcolib.band_sweep(corner.header, corner.netlist, corner.folder / "oscillator",
                               corner.vdd, plan, tag, state=state,
                               carry_settle=vcolib.JUMP_SETTLE_S)
    found = {(band, level): run["frequency_hz"]
             for (band, band_levels), runs in zip(plan, curves)
             for level, run in zip(band_levels, runs)}
    return [found[(int(band), float(vctrl))] for band, vctrl in points]


def oscillator_at_lock(corner, points, tag, start=None):
    """Local gain, vctrl port capacitance and tank common mode at lock voltages.

    Each (band, vctrl) point runs from its own start-up in one ngspice
    process, with vctrl stepping between LOCK_STEP_V below and above the
    point. start gives the core's settled ib and tail voltages; the tank
    still settles after its kick (a few MHz over 10 ns from the operating
    point), so the step is fitted together with a level, slope and
    curvature over five windows. The port charge is averaged over whole
    oscillator cycles, which removes the varactors' charge ripple at twice
    the tank frequency.
    """
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise BlockError(f"{tag}: no lock points to run")
    rise, width, period, starts = lock_timing()
    stop = starts[-1] + LOCK_WINDOW
    band, vctrl = points[0]
    circuit = vcolib._oscillator_circuit(corner.header, corner.netlist, corner.vdd, band,
                                         vctrl, vcolib.KICK_V, None, True,
                                         f"oscillator at {len(points)} lock voltages")
    source = [index for index, line in enumerate(circuit) if line.split()[:1] == ["Vctrl"]]
    if len(source) != 1:
        raise BlockError("the oscillator deck has no single Vctrl source")
    circuit[source[0]:source[0] + 1] = [
        f"Vctrl  vctrl lock_step 0 PULSE({-LOCK_STEP_V:.6g} {LOCK_STEP_V:.6g} {rise:.6g} "
        f"{LOCK_RAMP:.6g} {LOCK_RAMP:.6g} {width:.6g} {period:.6g})",
        f"Vlock  lock_step 0 {vctrl:.6g}"]
    if start is not None:
        circuit.append(f".ic v(ib_core)={start[0]:.6g} v(xcore.tail)={start[1]:.6g}")
    vectors = ["v(tp)", "v(tn)", "i(vctrl)"]
    lines = circuit + [".option method=trap",
                       ".control",
                       "set num_threads=1",
                       "set wr_singlescale",
                       "set wr_vecnames",
                       f"save {' '.join(vectors)}"]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alter vband{bit} dc = {corner.vdd if (band >> bit) & 1 else 0.0:.6g}"
                  for bit in range(3, -1, -1)]
        lines += [f"alter vlock dc = {vctrl:.6g}",
                  f"tran 1p {stop:.6g} 0 {vcolib.MAXSTEP_S:.6g}",
                  f"wrdata point{index:02d}.txt {' '.join(vectors)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    folder = corner.folder / "lock_point" / tag
    outputs = [f"point{index:02d}.txt" for index in range(len(points))]
    simulate(folder, lines, outputs)
    return [lock_point(folder / name, starts) for name in outputs]


def window_mean(time, values, first, last):
    """Time average between two instants, ends interpolated."""
    inside = (time > first) & (time < last)
    times = np.concatenate(([first], time[inside], [last]))
    points = np.concatenate(([np.interp(first, time, values)], values[inside],
                             [np.interp(last, time, values)]))
    return float(np.trapezoid(points, times) / (last - first))


def lock_timing():
    """First rise, high time and period of the vctrl step, and the window starts.

    Every window follows a ramp and a rest.
    """
    segment = LOCK_RAMP + LOCK_REST + LOCK_WINDOW
    rise = LOCK_SETTLE + LOCK_WINDOW
    starts = [LOCK_SETTLE + index * segment for index in range(LOCK_WINDOWS)]
    return rise, segment - LOCK_RAMP, 2 * segment, starts


def lock_point(path, starts):
    wave = measure.read_wrdata(path)
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    rising = measure.edges(time, tank, 0.0, "rise")

    # Charge drawn from the vctrl source, sign as the port takes it
    current = wave["i(vctrl)"]
    charge = -np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))

    def window(start):
        edges = rising[(rising >= start) & (rising <= start + LOCK_WINDOW)]
        if edges.size < 8:
            raise BlockError(f"{path}: {edges.size} tank cycles in the window at "
                             f"{start:g} s; the oscillator is not running")
        first, last = edges[0], edges[-1]
        return ((edges.size - 1) / (last - first),
                window_mean(time, charge, first, last),
                window_mean(time, (wave["v(tp)"] + wave["v(tn)"]) / 2, first, last))

    # Step, level, slope and curvature fitted together
    windows = np.array([window(start) for start in starts])
    centre = np.array(starts) + LOCK_WINDOW / 2
    centre = (centre - centre.mean()) / LOCK_WINDOW
    step = np.where(np.arange(len(starts)) % 2, 1.0, -1.0) * LOCK_STEP_V
    basis = np.column_stack([step, np.ones(len(starts)), centre, centre ** 2])
    fit = np.linalg.lstsq(basis, windows, rcond=None)[0]
    kvco, capacitance = fit[0, 0], fit[0, 1]
    if not capacitance > 0:
        raise BlockError(f"{path}: vctrl port capacitance {capacitance:g} F is not positive")
    return {"kvco_hz_per_v": float(kvco),
            "frequency_hz": float(np.mean(windows[:, 0])),
            "port_capacitance_f": float(capacitance),
            "tank_common_v": float(np.mean(windows[:, 2]))}


# =============================================================================
# Filter and the other loads on vctrl
# =============================================================================

def filter_and_loads(corner, vctrl, preset_code):
    """R2, C2 and C3 of the filter cell, and the pump, preset and monitor load.

    Both circuits sit in one deck, each on its own AC source at the lock
    voltage; the pump is idle and the preset buffer off, as in lock.
    """
    vdd = corner.vdd
    lines = preamble(f"filter and vctrl loads at {vctrl:.4f} V", corner)
    lines += ["",
              "* Filter alone",
              f"Vfilter filter_node 0 dc {vctrl:.6g} ac 1",
              "Xlpf filter_node 0 lpf",
              "",
              "* Loads on vctrl in lock",
              f"Vsupply vdd 0 {vdd:.6g}",
              f"Vload load_node 0 dc {vctrl:.6g} ac 1",
              f"Cw_vctrl load_node 0 {vctrl_wire()} $ est. wire"]
    lines += vcolib.bias_cell(corner.netlist, "vdd", {"ib_cp": "ib_cp", "ib_preset": "ib_preset"})
    idle = [("up", 0.0), ("upb", vdd), ("dn", 0.0), ("dnb", vdd), ("preset_en", 0.0),
            ("ref", 0.0)]
    for name, level in idle:
        lines += [f"V{name} {name}_source 0 {level:.6g}", f"R{name} {name}_source {name} 1k"]
    lines += code_lines("icp", 32, 6, vdd)
    lines += code_lines("preset", preset_code, 4, vdd)
    lines += ["Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 load_node ib_cp vdd 0 cp",
              "Xpreset preset3 preset2 preset1 preset0 preset_en load_node tap_lo tap_hi "
              "vref vmid ib_preset vdd 0 preset",
              "Xmon load_node tap_lo tap_hi ref in_window vdd 0 vctrl_mon",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
              "let filter_re = real(-i(vfilter))",
              "let filter_im = imag(-i(vfilter))",
              "let load_re = real(-i(vload))",
              "let load_im = imag(-i(vload))",
              "wrdata admittance.txt filter_re filter_im load_re load_im",
              "quit",
              ".endc",
              ".end"]
    folder = corner.folder / "filter"
    simulate(folder, lines, ["admittance.txt"])
    data = measure.read_wrdata(folder / "admittance.txt")
    names = list(data)
    f = np.real(data[names[0]])
    columns = {name.split("(")[-1].rstrip(")"): data[name] for name in names[1:]}
    try:
        filter_y = columns["filter_re"] + 1j * columns["filter_im"]
        load_y = columns["load_re"] + 1j * columns["load_im"]
    except KeyError as missing:
        raise BlockError(f"{folder}: no column {missing} in admittance.txt") from None
    r2, c2, c3 = fit_filter(f, filter_y)
    band = (f >= LOAD_BAND[0]) & (f <= LOAD_BAND[1])
    if not np.any(band):
        raise BlockError(f"{folder}: no AC points between {LOAD_BAND[0]:g} and {LOAD_BAND[1]:g} Hz")
    loads = float(np.mean(np.imag(load_y[band]) / (2 * np.pi * f[band])))
    if not loads > 0:
        raise BlockError(f"{folder}: vctrl load capacitance {loads:g} F is not positive")
    return {"r2_ohm": r2, "c2_f": c2, "c3_filter_f": c3, "load_f": loads}


def fit_filter(f, y):
    """R2, C2 and C3 from Y = jw C3 + jw C2 / (1 + jw R2 C2).

    C2 + C3 comes from the lowest frequency and C3 and R2 from the highest,
    where C2 is a short. A least-squares fit over every point then sets the
    three together.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size < 20 or not np.all(np.isfinite(y)):
        raise BlockError("filter admittance is short or not finite")
    w = 2 * np.pi * f
    total = float(np.imag(y[0]) / w[0])
    top = float(np.imag(y[-1]) / w[-1])
    r2 = 1 / float(np.real(y[-1]))
    c3, c2 = top, total - top
    if not (r2 > 0 and c2 > 0 and c3 > 0):
        raise BlockError(f"filter fit failed: R2 {r2:g}, C2 {c2:g}, C3 {c3:g}")
    def residual(x):
        r, a, b = np.exp(x)
        model = 1j * w * b + 1j * w * a / (1 + 1j * w * r * a)
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([r2, c2, c3]), xtol=1e-12, ftol=1e-12)
    if not fit.success or np.max(np.abs(fit.fun)) > 1e-3:
        raise BlockError(f"filter fit does not match the AC run (worst {np.max(np.abs(fit.fun)):g})")
    r2, c2, c3 = (float(value) for value in np.exp(fit.x))
    return r2, c2, c3


# =============================================================================
# PFD and pump
# =============================================================================

def pump_slope(corner, code, vctrl, tank_common, tag):
    """Charge slope over Icp at the zero-charge offset, Icp and the PFD on-time."""
    point = pumplib.slope_points(corner, code, [vctrl], f"slope_{tag}", tank_common)[0]
    return {"pump_slope": point["ratio"], "icp_a": point["icp"], "on_time_s": point["on_time"]}


def pump_currents(corner, cases, tag):
    """Icp of each (code, vctrl), UP and DN both on into a forced vctrl.

    Both output switches conduct together, as during the on-time in lock,
    so the replica servo holds DN at UP. With one side alone the off branch
    runs away and the servo pushes DN a third above UP.
    """
    currents = {}
    for code in sorted({code for code, _ in cases}):
        voltages = [vctrl for each, vctrl in cases if each == code]
        pairs = pumplib.dc_currents(corner, code, voltages, f"currents_{tag}_{code:02d}")
        for vctrl, (up, down) in zip(voltages, pairs):
            currents[(code, vctrl)] = (up + down) / 2
    return [currents[(code, vctrl)] for code, vctrl in cases]


# =============================================================================
# Whole loop at one lock point
# =============================================================================

def loop_parameters(corner, n, band, lock_v, pump_code, preset_code, tag="loop"):
    """Every measured loop parameter at one band, lock voltage and pump code.

    The divider delay is left at zero; its 0.55 ns at typical costs about
    half a degree of margin.
    """
    state = {}
    oscillator_frequencies(corner, [(band, lock_v)], f"{tag}_start", state)
    point = oscillator_at_lock(corner, [(band, lock_v)], tag, state["end"])[0]
    elements = filter_and_loads(corner, lock_v, preset_code)
    pump = pump_slope(corner, pump_code, lock_v, point["tank_common_v"], tag)
    return loop_model.LoopParameters(
        icp_a=pump["icp_a"],
        pump_slope=pump["pump_slope"],
        kvco_hz_per_v=point["kvco_hz_per_v"],
        n=n,
        r2_ohm=elements["r2_ohm"],
        c2_f=elements["c2_f"],
        c3_f=elements["c3_filter_f"] + elements["load_f"] + point["port_capacitance_f"],
        f_ref_hz=F_REF,
        on_time_s=pump["on_time_s"],
        divider_delay_s=0.0)
