# ==============================================================================
# cocotb_bench.py : cocotb cases of the logic around the plant
# ==============================================================================

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from denim import calibration  # noqa: E402
from denim import params as p  # noqa: E402
from tests.logic import cases as bench_cases  # noqa: E402
from tests.logic.plant import REF_PERIOD_PS, FbDriver, Plant, edges_between  # noqa: E402

RESET_CYCLES   = 4
HOLD_CYCLES    = 600
SETTLED_CYCLES = 40
MAX_CYCLES     = 12000
SCRIPT_AT      = 20          # cycles after reset for start-up writes
SETTLE_PHASE   = 1
STOP_AFTER     = 100         # cycles from lock to a stopped reference
STOP_FB_EDGES  = 32          # fb edges while the reference is held
STOPPED_FB_PS  = 8300.0      # fb period as vctrl falls with the reference stopped
REGISTERS      = ["CTRL", "STATUS", "BAND", "PRESET", "ICP", "DIVIDER", "LOCK_CFG", "COUNT"]
OUTPUTS        = ["band", "icp", "preset", "preset_en", "pfd_en", "p", "s",
                  "cnt_rst_n", "freeze", "div_en", "lock", "track_en", "track_rst"]
CALIBRATING    = (p.STATE_BAND, p.STATE_PRESET, p.STATE_END_CHECK, p.STATE_GAIN, p.STATE_TRIM)

# STATUS events against the case's expectations
EVENTS         = {"warning": 11, "tracker low end": 12, "tracker high end": 13,
                  "reference stopped": 14}


class ReplayError(Exception):
    pass


def now_ps():
    return get_sim_time(unit="ps")


# ==============================================================================
# Register port
# ==============================================================================

def drive_write(dut, pending):
    """One register write a cycle, driven on the falling edge."""
    dut.reg_write.value = 0
    if pending:
        address, value = pending.pop(0)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1


async def read_registers(dut):
    values = []
    for address in range(len(REGISTERS)):
        dut.reg_addr.value = address
        await Timer(400, unit="ps")
        values.append(int(dut.reg_rdata.value))
    return values


# ==============================================================================
# Python model of the same case
# ==============================================================================

def replay_counter(windows):
    queue = list(windows)

    def counter(band, preset, cycles, n, program):
        if not queue:
            raise ReplayError(f"model asks for a window at band {band} preset {preset} "
                              "that the logic never counted")
        window = queue.pop(0)
        if (window["band"], window["preset"], window["cycles"]) != (band, preset, cycles):
            raise ReplayError(f"model window (band {band}, preset {preset}, {cycles} cycles) "
                              f"against logic {window}")
        return window["count"]
    return counter, queue


def model_registers(case, windows):
    counter, left = replay_counter(windows)
    def acquisition(result, n):
        return case.acquisition or calibration.lock_outcome(case.table, n, result)

    # the start-up writes reach the logic before its wait ends
    power_up = bench_cases.CTRL_N31 if case.n == 31 else bench_cases.CTRL_N32
    registers = calibration.Registers(case.table, counter, acquisition, power_up_ctrl=0)
    for event, address, value in case.script:
        if event == "startup" and address == p.ADDR_CTRL:
            power_up = value
        elif event == "startup":
            registers.write(address, value)
    registers.write(p.ADDR_CTRL, power_up | bench_cases.START)
    for event, address, value in case.script:
        if event == "locked":
            registers.write(address, value)
    if case.warning:
        registers.window_exit()
    if case.range_end:
        registers.range_end(case.range_end == "high")
    if case.reference_stop:
        registers.reference_stopped()
    elif case.hits_after_lock > p.HIT_LIMIT or case.loses_lock:
        registers.lose_lock()
    if left:
        raise ReplayError(f"logic counted {len(left)} windows the model never asked for")
    return [registers.read(address) for address in range(len(REGISTERS))], registers


# ==============================================================================
# Stopped reference
# ==============================================================================

async def stop_reference(dut, clock, driver, last_rise_ps):
    """Holds ref_clk low for STOP_FB_EDGES fb edges while fb runs on, then
    starts it again. Returns the fb edges from the last reference edge to the
    fall of div_en (None if it never fell) and any misses."""
    misses = []
    clock.stop()
    dut.ref_clk.value = 0
    time = driver.last_time() + 1000.0
    edge_times = []
    for _ in range(STOP_FB_EDGES):
        driver.schedule(time)
        edge_times.append(time)
        time += STOPPED_FB_PS

    # div_en read 100 ps after each fb edge
    fall_ps = None
    for edge_ps in edge_times:
        await Timer(round(edge_ps + 100.0 - now_ps()), unit="ps")
        await ReadOnly()
        if fall_ps is None and not int(dut.div_en.value):
            fall_ps = edge_ps
        elif fall_ps is not None and int(dut.div_en.value):
            misses.append("div_en rose again with the reference stopped")
    await Timer(round(STOPPED_FB_PS), unit="ps")
    clock.start(start_high=True)

    if fall_ps is None:
        return None, misses + ["div_en stayed high with the reference stopped"]
    return edges_between(driver.rises, last_rise_ps, fall_ps), misses


# ==============================================================================
# One case
# ==============================================================================

def hold_after_lock(plant, events):
    """Keeps the plant events that are timed from the first lock out of the
    acquisition."""
    if "rail_from" in events:
        plant.options.rail_from = math.inf


def apply_after_lock(plant, events):
    """Plant events timed from the first lock, in closed-loop cycles."""
    now = plant.cycles_closed
    for name, value in events.items():
        if name == "rail_from":
            plant.options.rail_from = now + value
        elif name == "window_lows":
            start, count = value
            plant.options.window_lows = set(range(now + start, now + start + count))
        elif name == "drift":
            start, cycles, change = value
            plant.options.drift = (now + start, cycles, change)
        else:
            raise ValueError(f"unknown plant event {name}")


async def run_case(dut, case, clock):
    misses = []
    plant = Plant(case.table, case.options)
    hold_after_lock(plant, case.after_lock)
    driver = FbDriver(dut, cocotb, Timer, now_ps)
    fb_task = cocotb.start_soon(driver.run())

    # reset
    dut.rst_n.value = 0
    dut.fb.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.hit_up.value = 0
    dut.hit_dn.value = 0
    dut.in_window.value = 1
    dut.track_lo.value = 0
    dut.track_hi.value = 0
    dut.residue.value = plant.state
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1

    startup_writes = [s for s in case.script if s[0] == "startup"]
    if case.n == 31 and not startup_writes:
        startup_writes = [("startup", p.ADDR_CTRL, bench_cases.CTRL_N31)]
    lock_writes = [s for s in case.script if s[0] == "locked"]

    windows = []
    window = None
    lock_seen = 0
    first_lock = None
    settled = 0
    calibration_start = None
    release_cycles = []
    lock_drop = None
    write_cycle = None
    hits_pending = case.hits_after_lock
    previous_state = None
    previous_pfd = 0
    previous_lock = 0
    pending = []
    hits_injected = bool(case.options.injected_hits)
    lock_delays = []
    reported = set()
    last_hit = 0
    relocks = any(value & bench_cases.RELOCK for _, _, value in case.script)
    lock_cycle = None
    stop_at = None
    stop_edges = None
    reference_gap = False
    locked_band = None

    for cycle in range(MAX_CYCLES):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
        state = int(dut.sequencer.current.value)
        start_ps = now_ps()

        # windows as the logic counts them
        if window is None and int(dut.freq_counter.phase.value) == SETTLE_PHASE:
            window = {"cycles": 0}
        if window is not None:
            if outputs["cnt_rst_n"] and not outputs["freeze"]:
                window["cycles"] += 1
            if outputs["freeze"] and "band" not in window:
                window.update(band=outputs["band"], preset=outputs["preset"])
            if int(dut.freq_counter.done.value):
                window["count"] = int(dut.freq_counter.count.value)
                window["plant"] = plant.window_counts[-1] if plant.window_counts else None
                windows.append(window)
                window = None

        # calibration start and release
        if state == p.STATE_BAND and previous_state != p.STATE_BAND:
            calibration_start = cycle
            # cycle 0 is the first edge after the reset
            if previous_state == p.STATE_STARTUP and cycle + 1 != p.STARTUP_CYCLES:
                misses.append(f"start-up wait of {cycle + 1} cycles, "
                              f"model {p.STARTUP_CYCLES}")
        if outputs["pfd_en"] and not previous_pfd:
            release_cycles.append((calibration_start, cycle))
        entered = state != previous_state
        previous_state, previous_pfd = state, outputs["pfd_en"]

        # monitors, each reported once
        if outputs["div_en"] and not outputs["lock"] and "enable" not in reported:
            misses.append(f"div_en high without lock at cycle {cycle}"
                          + (" before the first lock" if lock_cycle is None else ""))
            reported.add("enable")
        if outputs["lock"] and not outputs["div_en"] and not reference_gap \
                and "gated" not in reported:
            misses.append(f"div_en low with lock held at cycle {cycle}")
            reported.add("gated")
        if not outputs["lock"]:
            reference_gap = False
        if outputs["track_en"] != outputs["lock"] and "track_en" not in reported:
            misses.append(f"track_en {outputs['track_en']} differs from lock at cycle {cycle}")
            reported.add("track_en")
        # track_rst follows the state a cycle late
        if (state in CALIBRATING and not entered and not outputs["track_rst"]
                and "track_rst" not in reported):
            misses.append(f"track_rst low during calibration at cycle {cycle}")
            reported.add("track_rst")
        if outputs["lock"]:
            if locked_band is None:
                locked_band = outputs["band"]
            elif outputs["band"] != locked_band and "band" not in reported:
                misses.append(f"band moved from {locked_band} to {outputs['band']} while locked")
                reported.add("band")
        else:
            locked_band = None
        if case.never_lock and (outputs["lock"] or outputs["div_en"]) and "lock" not in reported:
            misses.append(f"lock or div_en raised at cycle {cycle}")
            reported.add("lock")
        if outputs["lock"] and not previous_lock:
            quiet = cycle - last_hit
            closed = cycle - release_cycles[-1][1] if release_cycles else 0
            if min(quiet, closed) < p.LOCK_PERSIST:
                misses.append(f"lock set {quiet} cycles after a hit and {closed} after "
                              f"the release, fewer than {p.LOCK_PERSIST}")
            lock_delays.append(closed)
            if not hits_injected and closed != calibration.lock_cycles():
                misses.append(f"lock set {closed} cycles after the release, "
                              f"model {calibration.lock_cycles()}")
        previous_lock = outputs["lock"]
        if outputs["lock"]:
            lock_seen += 1
            if lock_cycle is None:
                lock_cycle = cycle
                apply_after_lock(plant, case.after_lock)
                if case.reference_stop:
                    stop_at = cycle + STOP_AFTER
            if first_lock is None:
                first_lock = cycle
                if hits_pending:
                    # whole burst inside one hit window of the detector
                    first = (plant.cycles_closed // p.HIT_WINDOW + 2) * p.HIT_WINDOW + 8
                    plant.options.injected_hits = {first + k: 1 for k in range(hits_pending)}
                    hits_pending = 0
        if write_cycle is not None and lock_drop is None and not outputs["lock"]:
            lock_drop = cycle - write_cycle

        plant.step(start_ps, outputs, driver)

        await FallingEdge(dut.ref_clk)
        drive_write(dut, pending)
        inputs = plant.falling_inputs()
        for name, value in inputs.items():
            getattr(dut, name).value = value
        if inputs["hit_up"] or inputs["hit_dn"]:
            last_hit = cycle

        # scripted writes
        if cycle == SCRIPT_AT and startup_writes:
            pending += [(address, value) for _, address, value in startup_writes]
        if lock_writes and first_lock is not None and cycle == first_lock + 50:
            pending += [(address, value) for _, address, value in lock_writes]
            lock_writes = []
            write_cycle = cycle
            first_lock = None

        if cycle == stop_at:
            stop_edges, stop_misses = await stop_reference(dut, clock, driver, start_ps)
            misses += stop_misses
            reference_gap = True

        # stop once the outcome has held
        if state == p.STATE_LOCKED and lock_seen >= case.hold_cycles and not lock_writes:
            break
        if state in (p.STATE_FAILED, p.STATE_LOST) and not relocks:
            settled += 1
            if settled >= SETTLED_CYCLES:
                break
        elif state in (p.STATE_FAILED, p.STATE_LOST):
            settled += 1
            if settled >= HOLD_CYCLES:
                break
        else:
            settled = 0
    else:
        misses.append(f"no settled outcome after {MAX_CYCLES} cycles (state {state})")

    fb_task.cancel()
    logic_values = await read_registers(dut)
    misses += check_case(case, windows, logic_values, release_cycles, lock_drop)
    misses += check_tracking(case, plant, logic_values, stop_edges)
    return misses, logic_values, windows, lock_delays, stop_edges


# ==============================================================================
# Checks
# ==============================================================================

def check_case(case, windows, logic_values, release_cycles, lock_drop):
    misses = []

    # counts against the plant's own prescaler edges
    for index, window in enumerate(windows):
        if window["cycles"] not in (p.SEARCH_CYCLES, p.GAIN_CYCLES):
            misses.append(f"window {index} ran {window['cycles']} cycles")
        if window["count"] != window["plant"]:
            misses.append(f"window {index} counted {window['count']}, "
                          f"the counters saw {window['plant']} prescaler cycles")
        if case.flat_count and window["count"] != window["cycles"] * p.PROGRAM:
            misses.append(f"window {index} at N x fref counted {window['count']}, "
                          f"not {window['cycles'] * p.PROGRAM}")

    # known gain
    if case.known_gain_hz_per_v is not None:
        gain = [w for w in windows if w["cycles"] == p.GAIN_CYCLES]
        if len(gain) != 2:
            misses.append(f"{len(gain)} gain windows")
        else:
            span_v = (gain[1]["preset"] - gain[0]["preset"]) * case.table.vdd / 30
            exact = (case.known_gain_hz_per_v * span_v * p.GAIN_CYCLES / p.REF_HZ
                     * p.PROGRAM / case.n)
            delta = gain[1]["count"] - gain[0]["count"]
            if abs(delta - exact) > 1:
                misses.append(f"delta count {delta} against {exact:.2f}")

    # registers against the model
    try:
        model_values, registers = model_registers(case, windows)
    except (ReplayError, calibration.CalibrationError) as error:
        return misses + [f"model: {error}"]
    for name, logic_value, model_value in zip(REGISTERS, logic_values, model_values):
        if logic_value != model_value:
            misses.append(f"{name} reads 0x{logic_value:04x}, model 0x{model_value:04x}")

    # outcome
    status = logic_values[p.ADDR_STATUS]
    state = status & 0xF
    expected = {"locked": p.STATE_LOCKED, "failed": p.STATE_FAILED}
    if case.expect == "lost":
        if not (status >> 5 & 1) or status >> 4 & 1:
            misses.append(f"status 0x{status:04x} shows no latched loss")
    elif state != expected[case.expect]:
        misses.append(f"ends in state {state}, expected {case.expect}")

    # calibration length against the event model, which takes no override
    if registers.calibration is not None and release_cycles and not registers.overrides:
        start, release = release_cycles[-1]
        if start is not None:
            model = calibration.calibration_cycles(registers.calibration)
            if release - start != model:
                misses.append(f"calibration took {release - start} cycles, model {model}")

    if case.relock_from is not None and (lock_drop is None or lock_drop > 2 * p.SEARCH_CYCLES):
        misses.append(f"lock cleared {lock_drop} cycles after the new N was written")
    return misses


def check_tracking(case, plant, logic_values, stop_edges):
    """Events, tracker and stopped reference against the case."""
    misses = []
    status = logic_values[p.ADDR_STATUS]
    expected = {"warning": case.warning, "tracker low end": case.range_end == "low",
                "tracker high end": case.range_end == "high",
                "reference stopped": case.reference_stop}
    for name, bit in EVENTS.items():
        if expected[name] is not None and bool(status >> bit & 1) != expected[name]:
            misses.append(f"STATUS {name} bit reads {status >> bit & 1}, "
                          f"expected {int(expected[name])}")

    vdd = plant.table.vdd
    if case.tracks_back:
        if abs(plant.vctrl - plant.vref) > vdd / p.PRESET_STEPS_PER_VDD:
            misses.append(f"vctrl {plant.vctrl:.3f} V is more than a preset step from the "
                          f"held tap {plant.vref:.3f} V")
        if not plant.vtrack > vdd / 2:
            misses.append(f"vtrack {plant.vtrack:.3f} V did not rise for a falling frequency")

    if case.reference_stop:
        shortest = p.REF_STOP_EDGES
        longest = p.REF_STOP_EDGES + p.REF_SYNC_EDGES
        if stop_edges is None:
            misses.append("no stopped reference was seen")
        elif not shortest <= stop_edges <= longest:
            misses.append(f"div_en fell {stop_edges} fb edges after the last reference edge, "
                          f"outside {shortest} to {longest}")
    return misses


# ==============================================================================
# Test
# ==============================================================================

@cocotb.test()
async def logic_cases(dut):
    clock = Clock(dut.ref_clk, round(REF_PERIOD_PS), unit="ps")
    clock.start()
    selected = os.environ.get("LOGIC_CASES")
    results = []
    for case in bench_cases.build():
        if selected and case.name not in selected.split(","):
            continue
        misses, values, windows, lock_delays, stop_edges = await run_case(dut, case, clock)
        results.append({"case": case.name, "misses": misses, "lock_delays": lock_delays,
                        "registers": {n: f"0x{v:04x}" for n, v in zip(REGISTERS, values)},
                        "windows": len(windows), "stop_edges": stop_edges})
        dut._log.info("%s: %s", case.name, "; ".join(misses) or "met")
    Path(os.environ.get("LOGIC_RESULTS", "logic_results.json")).write_text(
        json.dumps(results, indent=1) + "\n")
