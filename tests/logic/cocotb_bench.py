# ==============================================================================
# cocotb_bench.py : cocotb cases of the logic around the plant
# ==============================================================================

import json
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
from tests.logic.plant import REF_PERIOD_PS, FbDriver, Plant  # noqa: E402

RESET_CYCLES   = 4
HOLD_CYCLES    = 600
SETTLED_CYCLES = 40
MAX_CYCLES     = 12000
SCRIPT_AT      = 20          # cycles after reset for start-up writes
SETTLE_PHASE   = 1
REGISTERS      = ["CTRL", "STATUS", "BAND", "PRESET", "ICP", "DIVIDER", "LOCK_CFG", "COUNT"]
OUTPUTS        = ["band", "icp", "preset", "preset_en", "pfd_en", "p", "s",
                  "cnt_rst_n", "freeze", "div_en", "lock"]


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

    power_up = bench_cases.CTRL_N31 if case.n == 31 else bench_cases.CTRL_N32
    for event, address, value in case.script:
        if event == "startup":
            power_up = value
    registers = calibration.Registers(case.table, counter, acquisition, power_up_ctrl=power_up)
    for event, address, value in case.script:
        if event == "locked":
            registers.write(address, value)
    if case.hits_after_lock > p.HIT_LIMIT:
        registers.lose_lock()
    if left:
        raise ReplayError(f"logic counted {len(left)} windows the model never asked for")
    return [registers.read(address) for address in range(len(REGISTERS))], registers


# ==============================================================================
# One case
# ==============================================================================

async def run_case(dut, case):
    misses = []
    plant = Plant(case.table, case.options)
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
        previous_state, previous_pfd = state, outputs["pfd_en"]

        # monitors, each reported once
        if outputs["div_en"] != outputs["lock"] and "enable" not in reported:
            misses.append(f"div_en {outputs['div_en']} differs from lock at cycle {cycle}")
            reported.add("enable")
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

        # stop once the outcome has held
        if state == p.STATE_LOCKED and lock_seen >= HOLD_CYCLES and not lock_writes:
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
    return misses, logic_values, windows, lock_delays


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

    # calibration length against the event model
    if registers.calibration is not None and release_cycles:
        start, release = release_cycles[-1]
        if start is not None:
            model = calibration.calibration_cycles(registers.calibration)
            if release - start != model:
                misses.append(f"calibration took {release - start} cycles, model {model}")

    if case.relock_from is not None and (lock_drop is None or lock_drop > 2 * p.SEARCH_CYCLES):
        misses.append(f"lock cleared {lock_drop} cycles after the new N was written")
    return misses


# ==============================================================================
# Test
# ==============================================================================

@cocotb.test()
async def logic_cases(dut):
    Clock(dut.ref_clk, round(REF_PERIOD_PS), unit="ps").start()
    selected = os.environ.get("LOGIC_CASES")
    results = []
    for case in bench_cases.build():
        if selected and case.name not in selected.split(","):
            continue
        misses, values, windows, lock_delays = await run_case(dut, case)
        results.append({"case": case.name, "misses": misses, "lock_delays": lock_delays,
                        "registers": {n: f"0x{v:04x}" for n, v in zip(REGISTERS, values)},
                        "windows": len(windows)})
        dut._log.info("%s: %s", case.name, "; ".join(misses) or "met")
    Path(os.environ.get("LOGIC_RESULTS", "logic_results.json")).write_text(
        json.dumps(results, indent=1) + "\n")
