# ==============================================================================
# register_plant.py : model registers with a timed sequence
# ==============================================================================

import math

from denim import params as p
from denim.calibration import (Registers, calibration_cycles, lock_cycles, lock_outcome,
                               window_cycles)

STEP_STATES = {"band": p.STATE_BAND, "preset": p.STATE_PRESET,
               "end": p.STATE_END_CHECK, "gain": p.STATE_GAIN}

# CTRL reaches STATUS through the start register and the next state
WRITE_LATENCY_CYCLES = 2

ACQUISITIONS = ("qualify", "never", "stuck")

# last hit after the release, as the lock-time model takes it
ACQUIRE_US = 2.0


class TimedRegisters:
    """Register port of denim.calibration.Registers whose sequence takes time.

    The model calibrates at once. Here STATUS shows the start-up wait, the
    calibration steps and the acquisition until their reference cycles have
    passed on a clock that wait_us advances. BAND, PRESET, ICP, DIVIDER
    and COUNT read the model's final values throughout.

    acquisition "qualify" locks when the table reaches the target (and the
    lock persistence fits in the time-out of LOCK_CFG), "never" lets the
    chip's own time-out fire, and "stuck" holds ACQUIRE for ever, as a chip
    whose time-out never fires would. A lock is lost lose_after_us after it
    is set, losses times. Every bus access takes access_cycles, none by
    default, so that the start-up wait can end between two accesses."""

    def __init__(self, table, acquisition="qualify", acquire_us=ACQUIRE_US,
                 lose_after_us=None, losses=1, access_cycles=0):
        if acquisition not in ACQUISITIONS:
            raise ValueError(f"acquisition must be one of {ACQUISITIONS}, got {acquisition!r}")
        self.table = table
        self.mode = acquisition
        self.acquire_us = acquire_us
        self.lose_after_us = lose_after_us
        self.losses = losses
        self.access_cycles = access_cycles

        self.now = 0
        self.segments = []
        self.end = 0
        self.acquire_cycles = 0
        self.pending = None
        self.startup_begin = 0
        self.status_reads = 0
        self.writes = []

        # power-on reset, then the start-up wait and a calibration at the reset N
        self.registers = Registers(table, acquisition=self._acquire, power_up_ctrl=0)
        self.registers.ctrl = p.CTRL_RESET
        self.registers.start()
        self._schedule(0, startup=True)

    # --------------------------------------------------------------------------
    # Timeline
    # --------------------------------------------------------------------------
    def _acquire(self, result, n):
        config = self.registers.lock_cfg
        persist = 2 ** (config & 0xF)
        timeout_cycles = (config >> 12 & 0xF) * p.CYCLES_PER_US
        lock = lock_cycles(self.acquire_us) - p.LOCK_PERSIST + persist

        outcome = "timeout"
        if self.mode == "qualify":
            outcome = lock_outcome(self.table, n, result)
            if outcome == "locked" and lock > timeout_cycles:
                outcome = "timeout"
        if self.mode == "stuck":
            self.acquire_cycles = math.inf
        elif outcome == "locked":
            self.acquire_cycles = lock
        elif outcome == "lost":
            self.acquire_cycles = math.ceil(self.acquire_us * p.CYCLES_PER_US)
        else:
            self.acquire_cycles = timeout_cycles + 1
        return outcome

    def _schedule(self, begin, startup):
        calibration = self.registers.calibration
        steps = [(STEP_STATES[kind], window_cycles(cycles)) for kind, cycles in calibration.windows]
        trim = 0 if calibration.failed else p.TRIM_CYCLES

        # step and skip cycles go to the first window
        extra = calibration_cycles(calibration) - sum(cycles for _, cycles in steps) - trim
        if steps:
            steps[0] = (steps[0][0], steps[0][1] + extra)
        else:
            steps = [(p.STATE_BAND, extra)]

        sequence = [(p.STATE_STARTUP, p.STARTUP_CYCLES)] if startup else []
        sequence += steps
        if trim:
            sequence.append((p.STATE_TRIM, trim))
        if not calibration.failed:
            sequence.append((p.STATE_ACQUIRE, self.acquire_cycles))

        self.segments = []
        time = begin
        for state, cycles in sequence:
            self.segments.append((time, time + cycles, state))
            time += cycles
        self.end = time
        if startup:
            self.startup_begin = begin

    def _running_state(self):
        for begin, end, state in self.segments:
            if begin <= self.now < end:
                return state
        return None

    def _status(self):
        state = self._running_state()
        if state is None:
            return self.registers.read(p.ADDR_STATUS)
        done = state == p.STATE_ACQUIRE
        return state | done << 6

    def advance(self, cycles):
        self._advance(self.now + cycles)

    def _advance(self, target):
        while (self.lose_after_us is not None and self.losses > 0
               and self.registers.state == p.STATE_LOCKED and self.segments):
            event = self.end + math.ceil(self.lose_after_us * p.CYCLES_PER_US)
            if event > target:
                break
            self.now = event
            self.losses -= 1
            calibration = self.registers.calibration
            self.registers.lose_lock()
            self.segments = []
            if self.registers.calibration is not calibration:
                self._schedule(event, startup=False)
        self.now = target

    # --------------------------------------------------------------------------
    # Bus
    # --------------------------------------------------------------------------
    def read16(self, address):
        if address == p.ADDR_STATUS:
            self.status_reads += 1
            if self.pending and self.now < self.pending[0]:
                value = self.pending[1]
            else:
                value = self._status()
        else:
            value = self.registers.read(address)
        self.advance(self.access_cycles)
        return value

    def write16(self, address, value):
        self.writes.append((address, value))
        before = self._status()
        in_startup = (before & 0xF) == p.STATE_STARTUP
        calibration = self.registers.calibration

        self.registers.write(address, value)
        enabled = self.registers.ctrl & 1

        if self.registers.calibration is not calibration:
            self._schedule(self.now, startup=False)
        elif address == p.ADDR_CTRL and not enabled:
            self.segments = []
        elif in_startup and enabled:
            # N select and the overrides are taken when the wait ends
            self.registers.start()
            self._schedule(self.startup_begin, startup=True)
        if address == p.ADDR_CTRL:
            self.pending = (self.now + WRITE_LATENCY_CYCLES, before)
        self.advance(self.access_cycles)

    def wait_us(self, microseconds):
        self._advance(self.now + microseconds * p.CYCLES_PER_US)

    @property
    def now_us(self):
        return self.now / p.CYCLES_PER_US
