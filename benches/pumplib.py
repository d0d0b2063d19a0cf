# =============================================================================
# pumplib.py : PFD and pump runs, charge against phase offset
# =============================================================================

import re

import numpy as np

from ngspice_run import BenchError, bias_current, run, read
from denim import measure

# =============================================================================
# Settings
# =============================================================================

F_REF          = 125e6
PERIOD         = 1 / F_REF
EDGE           = 100e-12     # every source edge
FIRST_EDGE     = 1e-9        # first reference rise
ENABLE_EDGE    = 0.3e-9      # en rise, as after power-up
BIAS           = bias_current()   # every ib pin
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
ZERO_OFFSETS   = (-40e-12, 0.0, 40e-12)
WIDE_OFFSETS   = (-480e-12, -240e-12, -120e-12, 120e-12, 240e-12, 480e-12)

UP_CURRENT     = "@m.xcp.xm42.msky130_fd_pr__pfet_01v8[id]"
DN_CURRENT     = "@m.xcp.xm44.msky130_fd_pr__nfet_01v8[id]"
SINK_CURRENT   = "@m.xcp.xm41.msky130_fd_pr__nfet_01v8[id]"
PUMP_SUPPLY    = "i(vsupply_pump)"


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
             f"Vsupply_pump vdd_pump 0 {vdd:.6g}",
             f"Ibias_cp     vdd ib_cp     {BIAS:g}",
             f"Ibias_preset vdd ib_preset {BIAS:g}",
             f"Ibias_core   vdd ib_core   {BIAS:g}",
             "",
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
    controls = [(f"icp{5 - i}", f"{vdd * bit:.6g}") for i, bit in enumerate(code_bits(code))]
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
              "Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi ib_preset "
              "vdd 0 preset",
              "Xmon vctrl tap_lo tap_hi ref in_window vdd 0 vctrl_mon"]

    # A running 4 GHz tank would need 5 ps steps over the whole run. The tank
    # nodes are held at the common mode of the running oscillator instead, so
    # the varactors load vctrl with their capacitance at the middle of the swing.
    lines += ["Xcore tp tn vctrl band3 band2 band1 band0 ib_core vdd 0 vco_core",
              f"Vtank_p tp 0 {tank:.6g}",
              f"Vtank_n tn 0 {tank:.6g}",
              "",
              ".param vstart=0 preset3_v=0 preset2_v=0 preset1_v=0 preset0_v=0",
              ".ic v(vctrl)={vstart} v(xlpf.zero)={vstart}",
              ".option method=trap reltol=1e-4"]
    return lines


def sweep(corner, name, code, vctrl_list, offsets, widths, probes, tank=None):
    """One transient for each vctrl, in one ngspice process; returns their waveforms."""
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
    for index, vctrl in enumerate(vctrl_list):
        preset = preset_code(vdd, vctrl)
        body.append(f"alterparam vstart={vctrl:.6g}")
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

def cycle_charges(wave, cycles):
    """Net charge into vctrl through the two output switches, one value a cycle."""
    t = wave["time"]
    current = wave[UP_CURRENT] - wave[DN_CURRENT]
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


def dc_currents(corner, code, vctrl_list, name="currents"):
    """UP and DN currents with both output switches held on and vctrl forced."""
    vdd = corner.vdd
    body = [f"Vsupply vdd 0 {vdd:.6g}",
            f"Ibias_cp vdd ib_cp {BIAS:g}",
            f"Vforce vctrl 0 {vctrl_list[0]:.6g}"]
    gates = [("up", vdd), ("upb", 0.0), ("dn", vdd), ("dnb", 0.0)]
    gates += [(f"icp{5 - i}", vdd * bit) for i, bit in enumerate(code_bits(code))]
    for gate, level in gates:
        body += [f"V{gate} {gate}_source 0 {level:.6g}", f"R{gate} {gate}_source {gate} 1k"]
    body += ["Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp",
             ".control",
             "set num_threads=1"]
    for index, vctrl in enumerate(vctrl_list):
        body += [f"alter vforce dc={vctrl:.6g}",
                 "op",
                 f"echo net_current_{index} = $&i(vforce)",
                 f"echo sink_current_{index} = $&{SINK_CURRENT}"]
    body += ["quit", ".endc", ".end"]
    text = run(corner, name, body)

    # Vforce takes the UP surplus out of vctrl, so its current is I_up - I_dn
    values = {key: float(value) for key, value
              in re.findall(r"^(\w+_current_\d+) = (\S+)", text, re.MULTILINE)}
    result = []
    for index in range(len(vctrl_list)):
        try:
            net, sink = values[f"net_current_{index}"], values[f"sink_current_{index}"]
        except KeyError:
            raise BenchError(f"pump currents missing from {name}.log") from None
        if sink <= 0:
            raise BenchError(f"DN current {sink} A is not positive")
        result.append((net + sink, sink))
    return result


def zero_and_slope(offsets, charges, span=SLOPE_SPAN):
    """Offset where the charge crosses zero, and the fitted slope around it."""
    order = np.argsort(offsets)
    offsets, charges = np.asarray(offsets)[order], np.asarray(charges)[order]
    zero = measure.zero_crossing(offsets, charges)
    near = np.abs(offsets - zero) <= span + 1e-15
    if np.count_nonzero(near) < 3:
        near = np.argsort(np.abs(offsets - zero))[:3]
    slope = np.polyfit(offsets[near], charges[near], 1)[0]
    return zero, slope


def scan(corner, code, vctrl_list, offsets, name, tank=None, icp_list=None):
    """Charge against offset at each vctrl; returns (offsets, charges, on-time) per point."""
    # On-time: the XM42 current above half of Icp in the last lead cycle
    cycles = [0.0] * LEAD + list(offsets)
    probes = [UP_CURRENT, DN_CURRENT]
    waves = sweep(corner, name, code, vctrl_list, cycles, [FB_WIDE] * len(cycles), probes, tank)
    results = []
    for index, wave in enumerate(waves):
        charges = cycle_charges(wave, len(cycles))[LEAD:]
        on_time = None
        if icp_list is not None:
            on_time = pulse_width(wave["time"], wave[UP_CURRENT], icp_list[index] / 2,
                                  FIRST_EDGE + (LEAD - 1.5) * PERIOD,
                                  FIRST_EDGE + (LEAD - 0.5) * PERIOD)
        results.append((np.array(offsets), charges, on_time))
    return results


def zero_offsets(corner, code, vctrl_list, name="zero", tank=None):
    """Static phase error at each vctrl, with a wider scan where the first finds no zero."""
    points = scan(corner, code, vctrl_list, ZERO_OFFSETS, name, tank)
    missing = [index for index, (_, charges, _) in enumerate(points)
               if np.all(charges > 0) or np.all(charges < 0)]
    if missing:
        wide = scan(corner, code, [vctrl_list[index] for index in missing], WIDE_OFFSETS,
                    f"{name}_wide", tank)
        for index, (offsets, charges, _) in zip(missing, wide):
            first, first_charges, on_time = points[index]
            points[index] = (np.concatenate([first, offsets]),
                             np.concatenate([first_charges, charges]), on_time)
    return [measure.zero_crossing(*_sorted(offsets, charges)) for offsets, charges, _ in points]


def _sorted(x, y):
    order = np.argsort(x)
    return np.asarray(x)[order], np.asarray(y)[order]


def slope_points(corner, code, vctrl_list, name="slope", tank=None):
    """Slope ratio, Icp, zero offset and on-time at each vctrl."""
    currents = dc_currents(corner, code, vctrl_list, f"{name}_currents")
    icp_list = [(up + down) / 2 for up, down in currents]
    points = scan(corner, code, vctrl_list, SLOPE_OFFSETS, name, tank, icp_list)
    results = []
    for vctrl, (up, down), (offsets, charges, on_time) in zip(vctrl_list, currents, points):
        if np.all(charges > 0) or np.all(charges < 0):
            # The zero lies outside the slope scan: report it from a wider scan
            # and the slope at the scan's own edge, so the row fails with a value.
            wide = scan(corner, code, [vctrl], WIDE_OFFSETS, f"{name}_wide", tank)[0]
            zero = measure.zero_crossing(*_sorted(wide[0], wide[1]))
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
