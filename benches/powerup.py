#!/usr/bin/env python3
# =============================================================================
# powerup.py : bias and oscillator start-up from VDD ramps
# =============================================================================

from pathlib import Path

import numpy as np

import ngspice_run as spice

# =============================================================================
# Settings
# =============================================================================

FAST_RAMP_S     = 1e-6
SPLITS_S        = (0.65e-6, 0.5e-6)   # large steps up to here while the core's bias is off
SPLIT_MAXSTEP_S = 1e-9
IDLE_A          = 0.5e-6              # ib_vco below this: the tail cannot start the tank
SLOW_RAMP_S     = 1e-3
FAST_AFTER_S    = (0.1e-6, 0.5e-6)    # run past the fast ramp's end, longer if unsettled
SLOW_AFTER_S    = 50e-6               # run past the slow ramp's end
OSC_RUN_S       = (60e-9, 0.5e-6)     # oscillator start from the settled bias, likewise
OSC_MAXSTEP_S   = 5e-12               # 50 steps of a 4 GHz cycle
SLOW_MAXSTEP_S  = 100e-9
SETTLE_BAND     = 0.10                # every output within 10 % of its final value
ENVELOPE_S      = 1e-9                # window of the swing envelope and current averages
MIN_SWING_V     = 0.2                 # differential peak that counts as oscillating
KICK_A          = 10e-6               # into tp for 50 ps, about 0.5 mV on the tank
KICK_S          = 50e-12
SOURCE_OHM      = 1000                # code and control inputs
BAND_CODE       = 8                   # middle of the bank

# The coil's inner node is left to the operating point. Forced even a
# nanovolt apart from tp, the inductor takes a large current that kicks the
# tank when the transient starts.
FREE_NODES = {"xcoil.mid"}

OUTPUTS = ["ib_cp", "ib_preset", "ib_vco", "ib_buf1", "ib_buf2", "ib_pre", "ib_c2c", "ib_trk"]
FAST_VECTORS = ["v(tp)", "v(tn)", "i(vbias_supply)"] + [f"i(v{name})" for name in OUTPUTS]
BIAS_NODES = ["pgate", "ngate", "start", "rsrc"]

# Client ib input, and the gate of a CML input pair
DIODE = "sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"
GATE  = "sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58"

# =============================================================================
# Netlist pieces
# =============================================================================

def supplies(vdd, ramp_s, from_s=0.0):
    """Bias and the rest on separate sources, so the bias power is read alone.
    A ramp resumed at from_s starts at that time's level."""
    if ramp_s:
        level = vdd * from_s / ramp_s
        wave = f"pwl(0 {level:.6g} {ramp_s - from_s:.4e} {vdd})"
        half = f"pwl(0 {level / 2:.6g} {ramp_s - from_s:.4e} {vdd / 2})"
        high = wave
    else:
        wave, half, high = f"dc {vdd}", f"dc {vdd / 2}", f"dc {vdd}"
    return [f"Vbias_supply vdd_bias 0 {wave}",
            f"Vsupply vdd 0 {wave}",
            f"Vhalf vctrl_source 0 {half}",
            f"Vhigh code_high 0 {high}"]


def bias(real_clients):
    """The bias with an ammeter on every output; outputs without a real client get its diode."""
    lines = ["Xbias " + " ".join(f"{name}_pin" for name in OUTPUTS) + " vdd_bias 0 bias"]
    for name in OUTPUTS:
        lines.append(f"V{name} {name}_pin {name} 0")
        if name not in real_clients:
            lines.append(f"X{name}_diode {name} {name} 0 0 {DIODE}")
    return lines


def oscillator():
    """Core, coil and both buffers, with kit-device stand-ins for the buffers' loads."""
    bits = [(BAND_CODE >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [f"Rvctrl vctrl_source vctrl {SOURCE_OHM}"]
    for bit, value in zip((3, 2, 1, 0), bits):
        lines.append(f"Rband{bit} {'code_high' if value else '0'} band{bit} {SOURCE_OHM}")
    lines += [
        "Vtrack vtrack vctrl_source 0 $ vtrack at half the supply, ramped with it as vctrl is",
        "Xcore tp tn vctrl vtrack band3 band2 band1 band0 ib_vco vdd 0 vco_core",
        "Xcoil tp tn 0 coil",
        "Xbuf_pre tp tn pre_p pre_n ib_buf1 vdd 0 vco_buf",
        "Xbuf_out tp tn out_p out_n ib_buf2 vdd 0 vco_buf",
    ]
    # Gate of an 8/0.15 nfet on each buffer output, the input pair of the
    # prescaler or of the CML-to-CMOS stage
    for node in ("pre_p", "pre_n", "out_p", "out_n"):
        lines.append(f"X{node}_load 0 {node} 0 0 {GATE}")
    # A tank built exactly symmetric never leaves its balance point in a
    # noiseless simulator. 1 fF more on tp, a tenth of its wire load, stands
    # in for the mismatch and noise that start it on silicon.
    lines.append("Cseed tp 0 1f")
    return lines


class Unsettled(spice.BenchError):
    """A run too short to judge; the bench repeats it at its longer length."""


def control(stop_s, maxstep_s, vectors, filename, from_rest=True, state=None):
    start = " uic" if from_rest else ""
    lines = [".option method=trap",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {min(maxstep_s, 1e-9):.3e} {stop_s:.4e} 0 {maxstep_s:.3e}{start}",
             f"wrdata {filename} " + " ".join(vectors)]
    if state:
        lines += ["set filetype=ascii", f"write {state}"]
    return lines + [".endc", ".end"]


def final_state(path):
    """Every node voltage at the last point of an ascii raw file."""
    text = Path(path).read_text()
    header, _, values = text.partition("Values:")
    names = []
    for line in header.split("\nVariables:")[1].strip().splitlines():
        _, name, kind = line.split()[:3]
        names.append((name, kind))
    tokens = values.split()
    last = tokens[len(tokens) - (len(names) + 1):]
    state = {}
    for (name, kind), value in zip(names, last[1:]):
        node = name[2:-1] if name.startswith("v(") else name
        if kind == "voltage" and not any(mark in node for mark in "#:") and node not in FREE_NODES:
            state[node] = float(value)
    if not state:
        raise spice.BenchError(f"{path}: no node voltages")
    return state


def ammeters():
    return [f"i(v{name})" for name in OUTPUTS]

# =============================================================================
# Measurements
# =============================================================================

def window_average(t, y, width_s):
    """Mean of y over consecutive windows, with the time each window ends."""
    ends = np.arange(t[0] + width_s, t[-1] + 0.5 * width_s, width_s)
    ends[-1] = min(ends[-1], t[-1])
    grid = np.concatenate(([t[0]], ends))
    # Integrate on the simulator's own points inside each window
    averages = []
    for start, stop in zip(grid[:-1], grid[1:]):
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        samples = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
        averages.append(np.trapezoid(samples, times) / (stop - start))
    return ends, np.array(averages)


def settle_time(t, currents, ramp_end_s, width_s):
    """Time after the ramp's end until every averaged current stays within the band,
    and the time from the ramp's start.

    Currents are averaged over width_s, because the tank couples its swing
    into the ib pins of the core and buffers through their tail devices.
    """
    latest = t[0]
    for name, current in currents.items():
        ends, average = window_average(t, current, width_s)
        final = np.mean(average[-10:])
        if abs(final) < 1e-6:
            raise spice.BenchError(f"{name} carries {final * 1e6:.3f} uA at the end; the bias never started")
        outside = np.flatnonzero(np.abs(average - final) > SETTLE_BAND * abs(final))
        if outside.size == 0:
            continue
        last = ends[outside[-1]]
        if last > t[-1] - 0.2 * (t[-1] - ramp_end_s):
            raise Unsettled(f"{name} still moving at {last * 1e6:.3f} us, late in the run")
        latest = max(latest, last)
    return max(0.0, latest - ramp_end_s), latest


def envelope(t, swing):
    starts = np.arange(t[0], t[-1] - ENVELOPE_S, ENVELOPE_S)
    peaks = []
    for start in starts:
        inside = (t >= start) & (t < start + ENVELOPE_S)
        peaks.append(np.max(np.abs(swing[inside])) if np.any(inside) else 0.0)
    return starts, np.array(peaks)


def start_time(t, swing, origin_s):
    """Time after origin until the swing stays above half its final amplitude."""
    starts, peaks = envelope(t, swing)
    final = np.median(peaks[-20:])
    if final < MIN_SWING_V:
        raise spice.BenchError(f"tank swing {final:.3f} V at the end of the run; not oscillating")
    if np.max(np.abs(peaks[-20:] - final)) > 0.1 * final:
        raise Unsettled("tank amplitude still moving at the end of the run")
    low = np.flatnonzero(peaks < 0.5 * final)
    running = starts[low[-1] + 1] if low.size else starts[0]
    return max(0.0, running - origin_s), final

# =============================================================================
# Runs
# =============================================================================

def fast_ramp(corner):
    start = ramp_start(corner)
    for after in FAST_AFTER_S:
        try:
            return fast_ramp_run(corner, start, FAST_RAMP_S + after)
        except Unsettled:
            if after == FAST_AFTER_S[-1]:
                raise


def ramp_start(corner):
    """The ramp up to the latest split with the core's bias still off, in large
    steps, or None where the bias is on at every split."""
    for split in SPLITS_S:
        spice.run(corner, "fast_first",
                  supplies(corner.vdd, FAST_RAMP_S) + fast_clients()
                  + control(split, SPLIT_MAXSTEP_S, FAST_VECTORS, "fast_first.txt",
                            state="fast_first.raw"))
        first = spice.read(corner, "fast_first.txt")
        if np.max(np.abs(first["i(vib_vco)"])) < IDLE_A:
            return split, first, final_state(corner.folder / "fast_first.raw")
    return None


def fast_clients():
    return bias(["ib_vco", "ib_buf1", "ib_buf2"]) + oscillator()


def fast_ramp_run(corner, start, stop):
    vdd = corner.vdd

    # On from the split's state at 50 steps a cycle
    if start:
        split, first, state = start
        conditions = ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items())
        spice.run(corner, "fast",
                  supplies(vdd, FAST_RAMP_S, split) + fast_clients() + [conditions]
                  + control(stop - split, OSC_MAXSTEP_S, FAST_VECTORS, "fast.txt",
                            from_rest=False))
        second = spice.read(corner, "fast.txt")
        waves = {name: np.concatenate((first[name][:-1],
                                       second[name] + (split if name == "time" else 0)))
                 for name in first}
    else:
        spice.run(corner, "fast",
                  supplies(vdd, FAST_RAMP_S) + fast_clients()
                  + control(stop, OSC_MAXSTEP_S, FAST_VECTORS, "fast.txt"))
        waves = spice.read(corner, "fast.txt")

    t = waves["time"]
    currents = {name: waves[f"i(v{name})"] for name in OUTPUTS}
    settle, ready = settle_time(t, currents, FAST_RAMP_S, ENVELOPE_S)
    start_s, amplitude = start_time(t, waves["v(tp)"] - waves["v(tn)"], FAST_RAMP_S)
    finals = {name: window_average(t, current, ENVELOPE_S)[1][-10:].mean()
              for name, current in currents.items()}
    power = -window_average(t, waves["i(vbias_supply)"], ENVELOPE_S)[1][-10:].mean() * vdd
    return settle, vdd * min(1.0, ready / FAST_RAMP_S), start_s, amplitude, finals, power


def slow_ramp(corner):
    vdd = corner.vdd
    stop = SLOW_RAMP_S + SLOW_AFTER_S
    nodes = [f"v(xbias.{node})" for node in BIAS_NODES] + [f"v({name})" for name in OUTPUTS]
    body = (supplies(vdd, SLOW_RAMP_S) + bias([])
            + control(stop, SLOW_MAXSTEP_S, ["i(vbias_supply)"] + ammeters() + nodes, "slow.txt"))
    spice.run(corner, "slow", body)
    waves = spice.read(corner, "slow.txt")
    t = waves["time"]
    currents = {name: waves[f"i(v{name})"] for name in OUTPUTS}
    settle, ready = settle_time(t, currents, SLOW_RAMP_S, 10 * SLOW_MAXSTEP_S)
    state = {node: waves[node][-1] for node in nodes}
    return settle, vdd * min(1.0, ready / SLOW_RAMP_S), state


def oscillator_from_state(corner, state):
    """The oscillator at its operating point, VDD on and the bias held at the
    slow ramp's final state, then a 0.5 fC kick into tp."""
    vdd = corner.vdd
    conditions = ".ic " + " ".join(f"{node}={value:.6f}" for node, value in state.items())
    kick = f"Ikick 0 tp pulse(0 {KICK_A} 0 10p 10p {KICK_S} 1)"
    for stop in OSC_RUN_S:
        body = (supplies(vdd, None) + bias(["ib_vco", "ib_buf1", "ib_buf2"]) + oscillator()
                + [conditions, kick]
                + control(stop, OSC_MAXSTEP_S, ["v(tp)", "v(tn)"], "oscillator.txt",
                          from_rest=False))
        spice.run(corner, "oscillator", body)
        waves = spice.read(corner, "oscillator.txt")
        try:
            return start_time(waves["time"], waves["v(tp)"] - waves["v(tn)"], 0.0)[0]
        except Unsettled:
            if stop == OSC_RUN_S[-1]:
                raise


def compliance(corner):
    """Change of ib_cp from 0.5 V to 1.0 V on its pin, other outputs on diodes."""
    vdd = corner.vdd
    body = ([f"Vbias_supply vdd_bias 0 dc {vdd}",
             "Xbias " + " ".join(f"{name}_pin" for name in OUTPUTS) + " vdd_bias 0 bias",
             "Vforce ib_cp_pin 0 dc 0.5"]
            + [f"X{name}_diode {name}_pin {name}_pin 0 0 {DIODE}" for name in OUTPUTS[1:]]
            + [".control",
               "set num_threads=1",
               "set wr_singlescale",
               "set wr_vecnames",
               "dc vforce 0.5 1.0 0.05",
               "wrdata compliance.txt i(vforce)",
               ".endc",
               ".end"])
    spice.run(corner, "compliance", body)
    current = np.abs(spice.read(corner, "compliance.txt")["i(vforce)"])
    return 100 * (np.max(current) - np.min(current)) / np.mean(current)


def bench(corner):
    settle_fast, ready_fast, start_fast, amplitude, finals, power = fast_ramp(corner)
    settle_slow, ready_slow, state = slow_ramp(corner)
    start_slow = oscillator_from_state(corner, state)
    spread = compliance(corner)

    spice.figure("bias_settle_1us_us", settle_fast * 1e6)
    spice.figure("bias_settle_1ms_us", settle_slow * 1e6)
    spice.figure("bias_ready_1us_vdd_v", ready_fast)
    spice.figure("bias_ready_1ms_vdd_v", ready_slow)
    spice.figure("osc_start_1us_us", start_fast * 1e6)
    spice.figure("osc_start_1ms_us", start_slow * 1e6)
    spice.figure("osc_swing_v", amplitude)
    spice.figure("bias_power_mw", power * 1e3)
    for name, current in finals.items():
        spice.figure(f"{name}_ua", -current * 1e6 if current < 0 else current * 1e6)
    spice.figure("bias_compliance_pct", spread)


if __name__ == "__main__":
    spice.main(bench)
