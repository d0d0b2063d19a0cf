# ==============================================================================
# plant.py : oscillator, counters and phase model around the logic
# ==============================================================================

import collections
import dataclasses
import math
import random

from denim import params as p
from denim.calibration import preset_voltage

REF_PERIOD_PS = 1e12 / p.REF_HZ
FB_HIGH_PS    = REF_PERIOD_PS / 2     # fb as widened by the counters
CONTROL_PS    = 1500                  # counters' own synchroniser on reset and freeze

# Loop gains of the phase model, a damped type-2 loop near 3 MHz at 150 MHz/V
PROPORTIONAL_V = 3.0
INTEGRAL_V     = 0.12
PUMP_MARGIN_V  = 0.40

# Tracker: vtrack moves by this share of vctrl - vref each reference cycle and
# the oscillator rises by TRACK_PER_V of its frequency for each volt of vtrack.
# At 150 MHz/V that pulls vctrl back with a time constant near 750 cycles,
# far slower than the loop, as the tracker is.
TRACK_RATE     = 1.0e-3
TRACK_PER_V    = 0.05
TRACK_SPAN     = 0.4                  # range ends at VDD/2 +- this share of VDD

# vtrack starts discharged and track_rst closes this share of the gap to VDD/2
# each cycle, so track_lo is high for the first few cycles after reset
TRACK_RESET    = 0.2


@dataclasses.dataclass
class PlantOptions:
    fb_delay_ps: float = 1000.0
    release_phase: float = None       # prescaler phase at each release, random if None
    flat_hz: float = None             # one frequency for every band and preset
    initial_error: float = 0.0625     # phase step at release, in reference periods
    rail_error: float = None          # after release: vctrl at a rail, this relative error
    rail_from: int = 0                # closed-loop cycle at which the rail starts
    hits_masked: bool = False         # lock sampler held quiet
    injected_hits: dict = dataclasses.field(default_factory=dict)
    window_lows: set = dataclasses.field(default_factory=set)   # closed-loop cycles forced out
    drift: tuple = None               # (first closed-loop cycle, cycles, relative change)
    track_span: float = TRACK_SPAN
    seed: int = 1


def edges_between(rises, after_ps, until_ps):
    """fb rising edges later than after_ps and no later than until_ps."""
    if until_ps < after_ps:
        raise ValueError(f"interval ends at {until_ps} ps before it starts at {after_ps} ps")
    return sum(1 for rise in rises if after_ps < rise <= until_ps)


class FbDriver:
    """Drives fb from a queue of timed levels and keeps the times of its
    latest rising edges."""

    def __init__(self, dut, cocotb_module, timer, now):
        self.dut = dut
        self.queue = collections.deque()
        self.rises = collections.deque(maxlen=64)
        self.in_flight = None
        self.timer = timer
        self.now = now
        self.wake = cocotb_module.triggers.Event()

    def schedule(self, time_ps):
        self.queue.append((time_ps, 1))
        self.queue.append((time_ps + FB_HIGH_PS, 0))
        self.wake.set()

    def last_time(self):
        """Time of the last level queued or on its way."""
        times = [self.now()] + [self.in_flight] * (self.in_flight is not None)
        if self.queue:
            times.append(self.queue[-1][0])
        return max(times)

    async def run(self):
        while True:
            if not self.queue:
                self.wake.clear()
                await self.wake.wait()
                continue
            time_ps, level = self.queue.popleft()
            self.in_flight = time_ps
            delay = time_ps - self.now()
            if delay > 0:
                await self.timer(round(delay), unit="ps")
            self.dut.fb.value = level
            self.in_flight = None
            if level:
                self.rises.append(self.now())


class Plant:
    """Oscillator from a tuning table, program counter with freeze and
    residue, and a phase model once the loop is closed."""

    def __init__(self, table, options=None, scale=1.0):
        self.table = table
        self.scale = scale
        self.options = options or PlantOptions()
        self.random = random.Random(self.options.seed)

        # prescaler and program counter
        self.phase = self.random.random()
        self.state = self.random.randint(1, p.PROGRAM)
        self.in_reset = True
        self.frozen = False
        self.counted = 0
        self.window_counts = []

        # loop and tracker
        self.closed = False
        self.cycles_closed = 0
        self.theta = 0.0
        self.vctrl = table.vdd / 2
        self.vtrack = 0.0
        self.vref = table.vdd / 2

    # --------------------------------------------------------------------------
    # Oscillator
    # --------------------------------------------------------------------------
    def frequency(self, band, vctrl):
        if self.options.flat_hz is not None:
            return self.options.flat_hz
        vdd = self.table.vdd
        tracking = 1 + TRACK_PER_V * (self.vtrack - vdd / 2)
        return self.scale * self.drift_factor() * tracking * self.table.frequency(band, vctrl)

    def drift_factor(self):
        if self.options.drift is None:
            return 1.0
        start, cycles, change = self.options.drift
        done = min(max(self.cycles_closed - start, 0), cycles) / cycles
        return 1 + change * done

    def track(self, outputs):
        vdd = self.table.vdd
        if outputs["track_rst"]:
            self.vtrack += TRACK_RESET * (vdd / 2 - self.vtrack)
        elif outputs["track_en"]:
            self.vtrack += TRACK_RATE * (self.vctrl - self.vref)
            span = self.options.track_span * vdd
            self.vtrack = min(max(self.vtrack, vdd / 2 - span), vdd / 2 + span)

    # --------------------------------------------------------------------------
    # One reference cycle from a rising edge
    # --------------------------------------------------------------------------
    def step(self, start_ps, outputs, fb_driver):
        program = outputs["p"]
        n = 2 * program + outputs["s"]
        vdd = self.table.vdd
        closed = outputs["pfd_en"] and not outputs["preset_en"]

        # control voltage
        if closed and not self.closed:
            self.closed = True
            self.cycles_closed = 0
            self.theta = self.options.initial_error
            self.vctrl = preset_voltage(outputs["preset"], vdd)
            self.vref = self.vctrl
        elif not closed:
            self.closed = False
            if outputs["preset_en"]:
                self.vctrl = preset_voltage(outputs["preset"], vdd)

        self.track(outputs)
        if self.closed:
            wrapped = (self.theta + 1.0) % 2.0 - 1.0
            if self.options.rail_error is not None and self.cycles_closed >= self.options.rail_from:
                low = self.options.rail_error > 0
                self.vctrl = PUMP_MARGIN_V if low else vdd - PUMP_MARGIN_V
                frequency = n * p.REF_HZ * (1 + self.options.rail_error)
            else:
                self.vctrl += INTEGRAL_V * wrapped
                self.vctrl = min(max(self.vctrl, PUMP_MARGIN_V), vdd - PUMP_MARGIN_V)
                drive = min(max(self.vctrl + PROPORTIONAL_V * wrapped, PUMP_MARGIN_V),
                            vdd - PUMP_MARGIN_V)
                frequency = self.frequency(outputs["band"], drive)
        else:
            frequency = self.frequency(outputs["band"], self.vctrl)

        prescaler_hz = frequency * program / n
        advance = prescaler_hz * REF_PERIOD_PS * 1e-12

        # reset and freeze reach the counters CONTROL_PS after the edge
        reset_now = not outputs["cnt_rst_n"]
        freeze_now = bool(outputs["freeze"]) and not reset_now
        control_fraction = CONTROL_PS / REF_PERIOD_PS
        self._release_alignment(reset_now, freeze_now, advance, control_fraction)

        first = math.floor(self.phase) + 1
        last = math.floor(self.phase + advance)
        for edge in range(first, last + 1):
            fraction = (edge - self.phase) / advance
            if fraction >= control_fraction:
                self._apply_controls(reset_now, freeze_now)
            self._prescaler_edge(program, start_ps + fraction * REF_PERIOD_PS, fb_driver)
        self._apply_controls(reset_now, freeze_now)
        self.phase += advance

        if self.closed:
            self.theta -= frequency / (n * p.REF_HZ) - 1.0
            self.cycles_closed += 1

    def _release_alignment(self, reset_now, freeze_now, advance, control_fraction):
        # A fixed phase at release puts the window's last prescaler edge at a
        # chosen point before the freeze.
        if self.in_reset and not reset_now and self.options.release_phase is not None:
            at_release = self.phase + control_fraction * advance
            target = math.floor(at_release) + self.options.release_phase
            self.phase += target - at_release

    def _apply_controls(self, reset_now, freeze_now):
        if reset_now and not self.in_reset:
            # the state before a reset is whatever the last window left
            self.state = self.random.randint(1, p.PROGRAM)
        if not reset_now and self.in_reset:
            self.counted = 0
        if freeze_now and not self.frozen and not reset_now:
            self.window_counts.append(self.counted)
        self.in_reset = reset_now
        self.frozen = freeze_now

    def _prescaler_edge(self, program, time_ps, fb_driver):
        if self.in_reset:
            self.state = program
            return
        if self.frozen:
            return
        self.counted += 1
        self.state -= 1
        if self.state == 0:
            self.state = program
            fb_driver.schedule(time_ps + self.options.fb_delay_ps)

    # --------------------------------------------------------------------------
    # Inputs sampled on the falling edge
    # --------------------------------------------------------------------------
    def falling_inputs(self):
        vdd = self.table.vdd
        hit_up = hit_dn = 0
        if self.closed and not self.options.hits_masked:
            wrapped = (self.theta + 1.0) % 2.0 - 1.0
            hit_up = int(wrapped > 0.5)
            hit_dn = int(wrapped < -0.5)
        if self.closed and self.options.injected_hits.pop(self.cycles_closed, 0):
            hit_up = 1
        in_window = int(vdd / 4 <= self.vctrl <= 3 * vdd / 4)
        if self.closed and self.cycles_closed in self.options.window_lows:
            in_window = 0

        # the tracker's comparators at its range ends
        span = self.options.track_span * vdd
        track_lo = int(self.vtrack <= vdd / 2 - span + 1e-9)
        track_hi = int(self.vtrack >= vdd / 2 + span - 1e-9)
        return {"hit_up": hit_up, "hit_dn": hit_dn, "in_window": in_window,
                "residue": self.state & 0xF, "track_lo": track_lo, "track_hi": track_hi}
