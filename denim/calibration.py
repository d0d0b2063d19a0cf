# ==============================================================================
# calibration.py : calibration rule, lock-time event model and registers
# ==============================================================================

import csv
import dataclasses
import math
import pathlib

import numpy as np

from denim import params as p


class CalibrationError(Exception):
    pass


# ==============================================================================
# Plant
# ==============================================================================

def preset_voltage(code, vdd):
    return vdd / p.PRESET_BASE_PER_VDD + code * vdd / p.PRESET_STEPS_PER_VDD


class TuningTable:
    """Oscillator frequency against band and control voltage at one supply."""

    def __init__(self, vdd, frequency):
        if not vdd > 0:
            raise CalibrationError(f"supply must be positive, got {vdd}")
        self.vdd = float(vdd)
        self.frequency = frequency

    @classmethod
    def from_csv(cls, path):
        path = pathlib.Path(path)
        rows = {}
        # a generated table opens with a line that names its generator
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
        header = next((i for i, line in enumerate(lines) if line.startswith("band,")), 0)
        reader = csv.DictReader(lines[header:])
        needed = {"band", "vctrl_v", "frequency_hz"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise CalibrationError(f"{path} lacks the columns {sorted(needed)}")
        for row in reader:
            try:
                band = int(row["band"])
                vctrl = float(row["vctrl_v"])
                frequency = float(row["frequency_hz"])
            except (TypeError, ValueError) as error:
                raise CalibrationError(f"{path}: bad row {row}: {error}") from None
            if not (math.isfinite(vctrl) and math.isfinite(frequency) and frequency > 0):
                raise CalibrationError(f"{path}: bad row {row}")
            rows.setdefault(band, []).append((vctrl, frequency))
        if sorted(rows) != list(range(p.BANDS)):
            raise CalibrationError(f"{path} holds bands {sorted(rows)}, needs 0 to {p.BANDS - 1}")

        curves = {}
        for band, points in rows.items():
            # VDD/4 and 3VDD/4 may be listed twice, once on the preset grid
            points = sorted(set(points))
            voltages = np.array([v for v, _ in points])
            if len(voltages) < 2 or np.any(np.diff(voltages) <= 0):
                raise CalibrationError(f"{path}: band {band} needs distinct voltages")
            curves[band] = (voltages, np.array([f for _, f in points]))
        # the preset grid spans VDD/4 to 3VDD/4, so its centre is VDD/2
        vdd = 2 * float(np.mean([curves[0][0][0], curves[0][0][-1]]))

        def frequency(band, vctrl_v):
            voltages, values = curves[band]
            return float(np.interp(vctrl_v, voltages, values))

        return cls(vdd, frequency)


def ideal_count(frequency_hz, n, cycles, program=p.PROGRAM):
    """Prescaler cycles in a window of reference cycles, counted from a clean start."""
    return int(math.floor(frequency_hz * program / n * cycles / p.REF_HZ))


def table_counter(table, n, program=p.PROGRAM):
    def count(band, preset_code, cycles):
        frequency = table.frequency(band, preset_voltage(preset_code, table.vdd))
        return ideal_count(frequency, n, cycles, program)
    return count


# ==============================================================================
# Calibration rule
# ==============================================================================

@dataclasses.dataclass
class Calibration:
    band: int
    preset_code: int
    preset_v: float
    span_codes: tuple
    delta_count: int
    pump_code: int
    failed: bool
    reason: str
    reason_code: int
    windows: list
    counts: list


def window_target(cycles, program=p.PROGRAM):
    return cycles * program


def successive_search(measure, target):
    """Four-step search over a rising 4-bit code; the measured code nearest the
    target, or code 0 when every trial ran fast."""
    code, kept = 0, False
    best, best_error = None, None
    for bit in (8, 4, 2, 1):
        trial = code | bit
        count = measure(trial)
        error = abs(count - target)
        if best is None or error < best_error:
            best, best_error = trial, error
        if count <= target:
            code, kept = trial, True
    return best if kept else 0


def pump_code(delta_count, span):
    code = (2 * p.TRIM_CONSTANT * span + delta_count) // (2 * delta_count)
    return min(max(code, p.ICP_MIN), p.ICP_MAX)


def calibrate(table, n, program=p.PROGRAM, counter=None,
              band_override=None, preset_override=None, icp_override=None):
    """The sequencer's calibration, window by window, in prescaler counts."""
    if counter is None:
        counter = table_counter(table, n, program)
    windows, counts = [], []

    def measure(kind, band, preset, cycles):
        count = int(counter(band, preset, cycles))
        windows.append((kind, cycles))
        counts.append((kind, band, preset, cycles, count))
        return count

    def finish(band, preset, span=(0, 0), delta=0, code=p.ICP_NOMINAL,
               reason_code=p.REASON_NONE, reason=""):
        return Calibration(band, preset, preset_voltage(preset, table.vdd), span, delta,
                           code, reason_code != p.REASON_NONE, reason, reason_code,
                           windows, counts)

    search_target = window_target(p.SEARCH_CYCLES, program)

    # Band search
    if band_override is None:
        band = successive_search(
            lambda trial: measure("band", trial, p.SEARCH_PRESET, p.SEARCH_CYCLES),
            search_target)
    else:
        band = band_override

    # Lock-voltage search, with one move to the adjacent band
    retries = 0
    while True:
        if preset_override is not None:
            preset = preset_override
            break
        preset = successive_search(
            lambda trial: measure("preset", band, trial, p.SEARCH_CYCLES), search_target)
        if band_override is not None or retries >= p.BAND_RETRIES:
            break
        if preset < p.RESERVE_CODES and band > 0:
            band -= 1
        elif preset > p.PRESET_CODES - 1 - p.RESERVE_CODES and band < p.BANDS - 1:
            band += 1
        else:
            break
        retries += 1

    # End-band check
    if band_override is None:
        if band == 0:
            count = measure("end", band, 0, p.SEARCH_CYCLES)
            if count > search_target:
                return finish(band, preset, reason_code=p.REASON_BELOW_BANK,
                              reason="target below the bottom band at VDD/4")
        elif band == p.BANDS - 1:
            count = measure("end", band, p.PRESET_CODES - 1, p.SEARCH_CYCLES)
            if count < search_target:
                return finish(band, preset, reason_code=p.REASON_ABOVE_BANK,
                              reason="target above the top band at 3VDD/4")

    # Gain and pump trim
    low = max(preset - p.SPAN_CODES, 0)
    high = min(preset + p.SPAN_CODES, p.PRESET_CODES - 1)
    if icp_override is not None:
        return finish(band, preset, (low, high), 0, icp_override)
    low_count = measure("gain", band, low, p.GAIN_CYCLES)
    delta = measure("gain", band, high, p.GAIN_CYCLES) - low_count
    if delta <= 0:
        return finish(band, preset, (low, high), delta, reason_code=p.REASON_NO_GAIN,
                      reason="no frequency rise across the gain span")
    return finish(band, preset, (low, high), delta, pump_code(delta, high - low))


# ==============================================================================
# Lock-time event model
# ==============================================================================

def window_cycles(cycles):
    return p.SETTLE_CYCLES + cycles + p.CAPTURE_CYCLES + p.PIPELINE_CYCLES + p.DECIDE_CYCLES


def calibration_cycles(calibration):
    """Reference cycles from the start of the band search to the release, for
    a calibration without overrides."""
    kinds = [kind for kind, _ in calibration.windows]
    steps = sum(math.ceil(kinds.count(kind) / p.BAND_BITS) for kind in ("band", "preset"))
    steps += ("end" in kinds) + ("gain" in kinds)
    cycles = sum(window_cycles(length) for _, length in calibration.windows)
    cycles += steps * p.STEP_CYCLES
    if "end" not in kinds:
        cycles += p.SKIP_CYCLES
    return cycles + (0 if calibration.failed else p.TRIM_CYCLES)


def lock_cycles(acquire_us=0.0):
    """Reference cycles from the release to lock when the last hit falls
    acquire_us after it."""
    return math.ceil(acquire_us * p.CYCLES_PER_US) + p.LOCK_PERSIST + p.LOCK_LATENCY_CYCLES


def lock_time_us(table, n, program=p.PROGRAM, acquire_us=2.0, counter=None):
    """Power-up to lock: start-up wait, calibration windows, trim, phase
    acquisition and the lock persistence."""
    calibration = calibrate(table, n, program, counter)
    if calibration.failed:
        return math.inf
    cycles = p.STARTUP_CYCLES + calibration_cycles(calibration) + lock_cycles(acquire_us)
    return cycles / p.CYCLES_PER_US


# ==============================================================================
# Register map
# ==============================================================================

def _field(value, low, width):
    return (value >> low) & ((1 << width) - 1)


def lock_outcome(table, n, calibration):
    """Locked when the table reaches N x fref inside the monitor window."""
    target = n * p.REF_HZ
    low, high = table.vdd / 4, 3 * table.vdd / 4
    if (table.frequency(calibration.band, low) <= target
            <= table.frequency(calibration.band, high)):
        return "locked"
    return "lost"


class Registers:
    """Register block of the logic, backed by the calibration rule.

    counter(band, preset_code, cycles, n, program) gives each window's count,
    and acquisition(calibration, n) gives "locked", "lost" or "timeout" after
    the release. Both default to the tuning table. A "lost" acquisition holds
    vctrl outside the window, which is a warning and ends in the time-out,
    because no window exit latches a loss.

    The events that the logic holds in STATUS until software clears them
    are raised by window_exit, range_end and reference_stopped."""

    def __init__(self, table, counter=None, acquisition=None, power_up_ctrl=p.CTRL_RESET):
        self.table = table
        self.counter = counter
        self.acquisition = acquisition or (lambda result, n: lock_outcome(table, n, result))
        self.ctrl = p.CTRL_RESET
        self.lock_cfg = (p.PERSIST_LOG2 | p.HIT_WINDOW_LOG2 << 4
                         | p.HIT_LIMIT_LOG2 << 8 | p.TIMEOUT_US << 12)
        self.overrides = {}
        self.calibrated = {p.ADDR_BAND: 0, p.ADDR_PRESET: p.SEARCH_PRESET,
                           p.ADDR_ICP: p.ICP_NOMINAL}
        self.program, self.swallow = p.PROGRAM, self._swallow()
        self.state, self.reason = p.STATE_IDLE, p.REASON_NONE
        self.locked = self.lost = self.done = self.failed = False
        self.warning = self.track_low = self.track_high = self.ref_stopped = False
        self.last_count = 0
        self.counted = False
        self.calibration = None
        # CTRL can be written during the start-up wait, before the first calibration
        self.ctrl = power_up_ctrl & 0xB
        if self.ctrl & 1:
            self.start()

    # --------------------------------------------------------------------------
    # Sequence
    # --------------------------------------------------------------------------
    def _swallow(self):
        return p.SWALLOW_N32 if self.ctrl & 2 else p.SWALLOW_N31

    def start(self):
        if p.ADDR_DIVIDER in self.overrides:
            self.program, self.swallow = self.overrides[p.ADDR_DIVIDER]
        else:
            self.program, self.swallow = p.PROGRAM, self._swallow()
        n = 2 * self.program + self.swallow
        counter = None
        if self.counter is not None:
            def counter(band, preset, cycles):
                return self.counter(band, preset, cycles, n, self.program)
        self.locked = self.lost = self.done = self.failed = False
        result = calibrate(self.table, n, self.program, counter,
                        self.overrides.get(p.ADDR_BAND), self.overrides.get(p.ADDR_PRESET),
                        self.overrides.get(p.ADDR_ICP))
        self.calibration = result
        self.calibrated[p.ADDR_BAND] = result.band
        self.calibrated[p.ADDR_PRESET] = result.preset_code
        # a failure before the trim leaves the pump code as it was
        if not result.failed:
            self.calibrated[p.ADDR_ICP] = result.pump_code
        if result.counts:
            self.last_count = result.counts[-1][-1]
            self.counted = True
        self.done = True
        if result.failed:
            self.state, self.failed, self.reason = p.STATE_FAILED, True, result.reason_code
            return result
        outcome = self.acquisition(result, n)
        if outcome == "locked":
            self.state, self.locked, self.reason = p.STATE_LOCKED, True, p.REASON_NONE
        elif outcome == "lost":
            self.state, self.failed, self.reason = p.STATE_FAILED, True, p.REASON_TIMEOUT
            self.warning = True
        elif outcome == "timeout":
            self.state, self.failed, self.reason = p.STATE_FAILED, True, p.REASON_TIMEOUT
        else:
            raise CalibrationError(f"unknown acquisition outcome {outcome!r}")
        return result

    def lose_lock(self):
        """Loss after lock: latched, and a new calibration when relock is set."""
        if self.state != p.STATE_LOCKED:
            return
        self.locked, self.lost, self.state = False, True, p.STATE_LOST
        if self.ctrl & 8:
            self.start()

    def window_exit(self):
        """A filtered window exit while locked: a warning only."""
        if self.state == p.STATE_LOCKED:
            self.warning = True

    def range_end(self, high):
        """The tracker at a range end, which counts only while locked."""
        if self.state != p.STATE_LOCKED:
            return
        if high:
            self.track_high = True
        else:
            self.track_low = True

    def reference_stopped(self):
        """A stop of the reference, seen once it returns; a loss when locked."""
        self.ref_stopped = True
        self.lose_lock()

    # --------------------------------------------------------------------------
    # Port
    # --------------------------------------------------------------------------
    def read(self, address):
        override = 1 << p.OVERRIDE_BIT
        if address == p.ADDR_CTRL:
            return self.ctrl & 0xB
        if address == p.ADDR_STATUS:
            return (self.state | self.locked << 4 | self.lost << 5 | self.done << 6
                    | self.failed << 7 | self.reason << 8 | self.warning << 11
                    | self.track_low << 12 | self.track_high << 13 | self.ref_stopped << 14)
        if address in self.calibrated:
            if address in self.overrides:
                return self.overrides[address] | override
            return self.calibrated[address]
        if address == p.ADDR_DIVIDER:
            flag = override if p.ADDR_DIVIDER in self.overrides else 0
            return self.swallow | self.program << 4 | flag
        if address == p.ADDR_LOCK_CFG:
            return self.lock_cfg
        if address == p.ADDR_COUNT:
            # reads its reset value until a window has been counted
            if not self.counted:
                return 0
            edges, rest = divmod(self.last_count, self.program)
            return (edges & 0xFFF) << 4 | (self.program - rest)
        return 0

    def write(self, address, value):
        value &= 0xFFFF
        override = bool(value >> p.OVERRIDE_BIT & 1)
        if address == p.ADDR_CTRL:
            self.ctrl = value & 0xB
            if not self.ctrl & 1:
                self.state, self.locked = p.STATE_IDLE, False
            elif value & 4:
                self.start()
        elif address in (p.ADDR_BAND, p.ADDR_PRESET, p.ADDR_ICP):
            width = {p.ADDR_BAND: p.BAND_BITS, p.ADDR_PRESET: p.PRESET_BITS,
                     p.ADDR_ICP: p.ICP_BITS}[address]
            if override:
                self.overrides[address] = _field(value, 0, width)
            else:
                self.overrides.pop(address, None)
        elif address == p.ADDR_DIVIDER:
            if override:
                self.overrides[p.ADDR_DIVIDER] = (_field(value, 4, 4), _field(value, 0, 4))
            else:
                self.overrides.pop(p.ADDR_DIVIDER, None)
        elif address == p.ADDR_LOCK_CFG:
            self.lock_cfg = value
        elif address == p.ADDR_STATUS:
            # events are cleared by writing 1 to their bits
            self.warning &= not value >> 11 & 1
            self.track_low &= not value >> 12 & 1
            self.track_high &= not value >> 13 & 1
            self.ref_stopped &= not value >> 14 & 1

