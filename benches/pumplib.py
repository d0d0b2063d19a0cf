# =============================================================================
# pumplib.py : PFD and pump runs, charge against phase offset
# =============================================================================

import re

import numpy as np

from ngspice_run import BenchError, run, read
from denim import measure
import vcolib

# =============================================================================
# Settings
# =============================================================================

F_REF          = 125e6
PERIOD         = 1 / F_REF
EDGE           = 100e-12     # every source edge
FIRST_EDGE     = 1e-9        # first reference rise
ENABLE_EDGE    = 0.3e-9      # en rise, as after power-up
BAND           = 8           # middle band loads vctrl
TANK_FRACTION  = 0.625       # tank common mode over vdd where no oscillator run gives it
FB_WIDE        = PERIOD / 2  # fb high time of the counters
FB_SHORT       = 0.65e-9     # fb high time of the first counters
MAXSTEP        = 100e-12
LEAD           = 2           # cycles at zero offset before the first scanned one

# Charge per cycle is integrated from this share of a period before each
# reference edge, so a 3 ns lead and a 3 ns lag both fall inside one window.
WINDOW_BEFORE  = 0.475

# Slope scan: one cycle an offset, because the flops clear every cycle
SLOPE_OFFSETS  = tuple(step * 10e-12 for step in range(-4, 5))
SLOPE_SPAN     = 20e-12      # points this close to the zero are fitted
ZERO_OFFSETS   = (-60e-12, 60e-12)   # the charge is a line between them
WIDE_OFFSETS   = (-480e-12, -240e-12, -120e-12, 120e-12, 240e-12, 480e-12)

UP_CURRENT     = "@m.xcp.xm42.msky130_fd_pr__pfet_01v8_lvt[id]"
DN_CURRENT     = "@m.xcp.xm44.msky130_fd_pr__nfet_01v8[id]"
SINK_CURRENT   = "@m.xcp.xm41.msky130_fd_pr__nfet_01v8[id]"
PUMP_SUPPLY    = "i(vsupply_pump)"

# Bias cell outputs and the ib nets they feed; the rest work into client diodes
BIAS_FEEDS     = {"ib_cp": "ib_cp", "ib_preset": "ib_preset", "ib_vco": "ib_core"}


# =============================================================================
# Deck
# =============================================================================

def code_bits(code):
    if not 0 <= code < 64:
        raise BenchError(f"pump code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def preset_code(vdd, vctrl):
    """Preset DAC code nearest vctrl, as calibration leaves it."""
    return int(np.clip(round((vctrl - vdd / 4) / (vdd / 30)), 0, 15))


def fb_source(vdd, offsets, widths):
    """PWL of the fb clock, each cycle delayed by its own offset."""
    points = [(0.0, 0.0)]
    for cycle, (offset, width) in enumerate(zip(offsets, widths)):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        if rise <= points[-1][0]:
            raise BenchError(f"fb pulse of cycle {cycle} overlaps the one before")
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd),
                   (rise + width + EDGE, 0.0)]
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"Vfb fb_source 0 pwl({body})"


def loop_deck(vdd, code, offsets, widths, tank):
    """PFD, pump, filter and the vctrl loads, with vctrl and the preset as parameters."""
    lines = ["",
             "* Supplies and bias",
             f"Vsupply      vdd      0 {vdd:.6g}",
             f"Vsupply_pump vdd_pump 0 {vdd:.6g}"]
    lines += vcolib.bias_cell_lines(BIAS_FEEDS, "vdd")
    lines += ["",
              "* Clocks through 50 ohm",
              f"Vref ref_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} "
              f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
              "Rref ref_source ref 50",
              fb_source(vdd, offsets, widths),
              "Rfb fb_source fb 50",
              "",
              "* Codes and controls through 1 kohm",
              f"Ven en_source 0 pulse(0 {vdd:.6g} {ENABLE_EDGE:g} {EDGE:g} {EDGE:g} 1 2)",
              "Ren en_source en 1k"]
    controls = [(f"icp{bit}", f"{{icp{bit}_v}}") for bit in range(5, -1, -1)]
    controls += [(f"preset{bit}", f"{{preset{bit}_v}}") for bit in range(3, -1, -1)]
    controls += [("preset_en", "0")]
    controls += [(f"band{bit}", f"{vdd * ((BAND >> bit) & 1):.6g}") for bit in range(3, -1, -1)]
    for name, level in controls:
        lines += [f"V{name} {name}_source 0 {level}", f"R{name} {name}_source {name} 1k"]

    # The flops' hold nodes float while both clocks are low, so the operating
    # point is taken with en low to start them cleared.
    lines += ["",
              "* Detector, pump and filter",
              "Xpfd ref fb en up upb dn dnb vdd_pump 0 pfd",
              "Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd_pump 0 cp",
              "Xlpf vctrl 0 lpf",
              "Cw_up    up    0 5f  $ est. wire",
              "Cw_upb   upb   0 5f  $ est. wire",
              "Cw_dn    dn    0 5f  $ est. wire",
              "Cw_dnb   dnb   0 5f  $ est. wire",
              "Cw_vctrl vctrl 0 20f $ est. wire",
              "",
              "* Lock sampler on up and dn",
              "Xlock up dn ref hit_up hit_dn vdd 0 lock_sampler",
              "",
              "* Loads on vctrl: preset buffer (off), window monitor, oscillator",
              "Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi vref vmid "
              "ib_preset vdd 0 preset",
              "Xmon vctrl tap_lo tap_hi ref in_window vdd 0 vctrl_mon"]

    # A running 4 GHz tank would need 5 ps steps over the whole run. The tank
    # nodes are held at the common mode of the running oscillator instead, so
    # the varactors load vctrl with their capacitance at the middle of the swing.
    lines += ["Vtrack vtrack 0 {vdd/2}",
              "Xcore tp tn vctrl vtrack band3 band2 band1 band0 ib_core vdd 0 vco_core",
              f"Vtank_p tp 0 {tank:.6g}",
              f"Vtank_n tn 0 {tank:.6g}",
              "",
              ".param vstart=0 preset3_v=0 preset2_v=0 preset1_v=0 preset0_v=0",
              ".param " + " ".join(f"icp{5 - i}_v={vdd * bit:.6g}"
                                   for i, bit in enumerate(code_bits(code))),
              ".ic v(vctrl)={vstart} v(xlpf.zero)={vstart}",
              ".option method=trap reltol=1e-4"]
    return lines


def sweep(corner, name, code, vctrl_list, offsets, widths, probes, tank=None, codes=None):
    """One transient for each vctrl, in one ngspice process; returns their waveforms.

    codes, one a vctrl, sets the pump code of each run in place of code.
    """
    vdd = corner.vdd
    tank = TANK_FRACTION * vdd if tank is None else tank
    stop = FIRST_EDGE + (len(offsets) - WINDOW_BEFORE) * PERIOD
    body = loop_deck(vdd, code, offsets, widths, tank)

    # Device currents saved by .save survive the reset between runs, those
    # saved by the control block's save do not.
    body += [".save " + " ".join(probes),
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    codes = [code] * len(vctrl_list) if codes is None else list(codes)
    if len(codes) != len(vctrl_list):
        raise BenchError(f"{len(codes)} pump codes for {len(vctrl_list)} runs")
    for index, (vctrl, run_code) in enumerate(zip(vctrl_list, codes)):
        preset = preset_code(vdd, vctrl)
        body.append(f"alterparam vstart={vctrl:.6g}")
        body += [f"alterparam icp{5 - i}_v={vdd * bit:.6g}"
                 for i, bit in enumerate(code_bits(run_code))]
        body += [f"alterparam preset{bit}_v={vdd * ((preset >> bit) & 1):.6g}"
                 for bit in range(3, -1, -1)]
        body += ["reset",
                 f"tran 2p {stop:.6e} 0 {MAXSTEP:g}",
                 f"wrdata {name}_{index}.txt " + " ".join(probes)]
    body += ["quit", ".endc", ".end"]
    run(corner, name, body)
    return [read(corner, f"{name}_{index}.txt") for index in range(len(vctrl_list))]


# =============================================================================
# Measurements
# =============================================================================

def _vectors(wave, names):
    """The named vectors of a record, present, finite and of one length."""
    missing = [name for name in names if name not in wave]
    if missing:
        raise BenchError(f"record lacks {', '.join(missing)}")
    vectors = [np.asarray(wave[name], dtype=float) for name in names]
    sizes = sorted({vector.size for vector in vectors})
    if len(sizes) != 1:
        raise BenchError(f"record vectors differ in length: {sizes}")
    if sizes[0] < 2:
        raise BenchError(f"record holds {sizes[0]} points")
    for name, vector in zip(names, vectors):
        if not np.all(np.isfinite(vector)):
            raise BenchError(f"{name} holds a value that is not finite")
    return vectors


def cycle_charges(wave, cycles):
    """Net charge into vctrl through the two output switches, one value a cycle."""
    t, up, down = _vectors(wave, ["time", UP_CURRENT, DN_CURRENT])
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        raise BenchError(f"time steps back at point {back[0] + 1}: {t[back[0]]} then "
                         f"{t[back[0] + 1]}")
    current = up - down
    charges = []
    for cycle in range(cycles):
        start = FIRST_EDGE + (cycle - WINDOW_BEFORE) * PERIOD
        stop = start + PERIOD
        if t[-1] < stop - 1e-12:
            raise BenchError(f"run ends at {t[-1]:.4g} s, before cycle {cycle} closes")
        inside = (t > start) & (t < stop)
        times = np.concatenate([[start], t[inside], [stop]])
        values = np.concatenate([[np.interp(start, t, current)], current[inside],
                                 [np.interp(stop, t, current)]])
        charges.append(np.trapezoid(values, times))
    return np.array(charges)


def pulse_width(t, v, level, t0, t1):
    rise = measure.edges(t, v, level, "rise")
    fall = measure.edges(t, v, level, "fall")
    rise = rise[(rise > t0) & (rise < t1)]
    widths = [fall[fall > edge][0] - edge for edge in rise if np.any(fall > edge)]
    if not widths:
        raise BenchError("no UP current pulse in the last lead cycle")
    return float(np.mean(widths))


def forced_points(corner, code, vctrl_list, name, probes):
    """Operating points with both output switches held on and vctrl forced.

    Returns one dict a vctrl of each probe's value, keyed by the probe.
    """
    vdd = corner.vdd
    body = [f"Vsupply vdd 0 {vdd:.6g}",
            f"Vforce vctrl 0 {vctrl_list[0]:.6g}"]
    body += vcolib.bias_cell(corner.netlist, "vdd", {"ib_cp": "ib_cp"})
    gates = [("up", vdd), ("upb", 0.0), ("dn", vdd), ("dnb", 0.0)]
    gates += [(f"icp{5 - i}", vdd * bit) for i, bit in enumerate(code_bits(code))]
    for gate, level in gates:
        body += [f"V{gate} {gate}_source 0 {level:.6g}", f"R{gate} {gate}_source {gate} 1k"]
    body += ["Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp",
             ".control",
             "set num_threads=1"]
    for index, vctrl in enumerate(vctrl_list):
        body += [f"alter vforce dc={vctrl:.6g}", "op"]
        body += [f"echo point_{index}_{number} = ${probe}" for number, probe in enumerate(probes)]
    body += ["quit", ".endc", ".end"]
    text = run(corner, name, body)

    values = {(int(index), int(number)): value for index, number, value
              in re.findall(r"^point_(\d+)_(\d+) = (\S+)", text, re.MULTILINE)}
    points = []
    for index in range(len(vctrl_list)):
        point = {}
        for number, probe in enumerate(probes):
            try:
                point[probe] = float(values[(index, number)])
            except (KeyError, ValueError):
                raise BenchError(f"{probe} at point {index} missing from {name}.log") from None
        points.append(point)
    return points


def dc_currents(corner, code, vctrl_list, name="currents"):
    """UP and DN currents with both output switches held on and vctrl forced."""
    # Vforce takes the UP surplus out of vctrl, so its current is I_up - I_dn
    net, sink = "&i(vforce)", f"&{SINK_CURRENT}"
    result = []
    for point in forced_points(corner, code, vctrl_list, name, [net, sink]):
        if point[sink] <= 0:
            raise BenchError(f"DN current {point[sink]} A is not positive")
        result.append((point[net] + point[sink], point[sink]))
    return result


def follower_offsets(corner, code, vctrl_list, name="followers"):
    """Worst output-to-vctrl offset of the off-branch buffer and the replica servo, in V."""
    nodes = {"buffer": "&v(xcp.off_branch)", "servo": "&v(xcp.replica)"}
    points = forced_points(corner, code, vctrl_list, name, list(nodes.values()))
    return {amplifier: worst_offset(vctrl_list, [point[node] for point in points])
            for amplifier, node in nodes.items()}


def worst_offset(inputs, outputs):
    """Largest |output - input| of a follower over a sweep, and the input it occurs at."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size == 0 or inputs.size != outputs.size:
        raise BenchError(f"{inputs.size} inputs but {outputs.size} outputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise BenchError("a follower sweep holds a value that is not finite")
    errors = outputs - inputs
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), float(inputs[worst])


def zero_and_slope(offsets, charges, span=SLOPE_SPAN):
    """Offset where the charge crosses zero, and the fitted slope around it."""
    if np.size(offsets) != np.size(charges):
        raise BenchError(f"{np.size(offsets)} offsets but {np.size(charges)} charges")
    order = np.argsort(offsets)
    offsets, charges = np.asarray(offsets)[order], np.asarray(charges)[order]
    zero = measure.zero_crossing(offsets, charges)
    near = np.abs(offsets - zero) <= span + 1e-15
    if np.count_nonzero(near) < 3:
        near = np.argsort(np.abs(offsets - zero))[:3]
    slope = np.polyfit(offsets[near], charges[near], 1)[0]
    return zero, slope


def scan(corner, code, vctrl_list, offsets, name, tank=None, icp_list=None, lead=LEAD,
         codes=None):
    """Charge against offset at each vctrl; returns (offsets, charges, on-time) per point."""
    # On-time: the XM42 current above half of Icp in the last lead cycle, or
    # with no lead in the scanned cycle at zero offset
    cycles = [0.0] * lead + list(offsets)
    timed = lead - 1
    if icp_list is not None and lead == 0:
        if 0.0 not in cycles:
            raise BenchError("an on-time needs a lead cycle or a scanned zero offset")
        timed = cycles.index(0.0)
    probes = [UP_CURRENT, DN_CURRENT]
    waves = sweep(corner, name, code, vctrl_list, cycles, [FB_WIDE] * len(cycles), probes, tank,
                  codes)
    results = []
    for index, wave in enumerate(waves):
        charges = cycle_charges(wave, len(cycles))[lead:]
        on_time = None
        if icp_list is not None:
            on_time = pulse_width(wave["time"], wave[UP_CURRENT], icp_list[index] / 2,
                                  FIRST_EDGE + (timed - 0.5) * PERIOD,
                                  FIRST_EDGE + (timed + 0.5) * PERIOD)
        results.append((np.array(offsets), charges, on_time))
    return results


def zero_offsets(corner, code, vctrl_list, name="zero", tank=None, lead=LEAD, codes=None):
    """Static phase error at each vctrl, with a wider scan where the first finds no zero."""
    codes = [code] * len(vctrl_list) if codes is None else list(codes)
    points = scan(corner, code, vctrl_list, ZERO_OFFSETS, name, tank, lead=lead, codes=codes)
    missing = [index for index, (_, charges, _) in enumerate(points)
               if np.all(charges > 0) or np.all(charges < 0)]
    if missing:
        wide = scan(corner, code, [vctrl_list[index] for index in missing], WIDE_OFFSETS,
                    f"{name}_wide", tank, lead=lead, codes=[codes[index] for index in missing])
        for index, (offsets, charges, _) in zip(missing, wide):
            first, first_charges, on_time = points[index]
            points[index] = (np.concatenate([first, offsets]),
                             np.concatenate([first_charges, charges]), on_time)
    return [measure.zero_crossing(*_sorted(offsets, charges)) for offsets, charges, _ in points]


def _sorted(x, y):
    order = np.argsort(x)
    return np.asarray(x)[order], np.asarray(y)[order]


def slope_points(corner, code, vctrl_list, name="slope", tank=None, lead=LEAD):
    """Slope ratio, Icp, zero offset and on-time at each vctrl."""
    currents = dc_currents(corner, code, vctrl_list, f"{name}_currents")
    icp_list = [(up + down) / 2 for up, down in currents]
    points = scan(corner, code, vctrl_list, SLOPE_OFFSETS, name, tank, icp_list, lead)
    results = []
    for vctrl, (up, down), (offsets, charges, on_time) in zip(vctrl_list, currents, points):
        if np.all(charges > 0) or np.all(charges < 0):
            # The zero lies outside the slope scan: take it between the nearest
            # points of both scans and the slope at the scan's own edge, so the
            # row fails with a value.
            wide = scan(corner, code, [vctrl], WIDE_OFFSETS, f"{name}_wide", tank, lead=lead)[0]
            zero = measure.zero_crossing(*_sorted(np.concatenate([offsets, wide[0]]),
                                                  np.concatenate([charges, wide[1]])))
            end = 0 if abs(zero - offsets[0]) < abs(zero - offsets[-1]) else -1
            near = np.argsort(np.abs(offsets - offsets[end]))[:3]
            slope = np.polyfit(offsets[near], charges[near], 1)[0]
        else:
            zero, slope = zero_and_slope(offsets, charges)
        icp = (up + down) / 2
        results.append({"ratio": slope / icp, "icp": icp, "up": up, "down": down,
                        "zero": zero, "on_time": on_time})
    return results


def charge_slope(corner, vctrl_v, code, tank_v=None):
    """Charge slope at the zero-charge offset over Icp, Icp in A and that offset in s."""
    point = slope_points(corner, code, [vctrl_v], f"slope_{vctrl_v:.4f}", tank_v)[0]
    return float(point["ratio"]), float(point["icp"]), float(point["zero"])
