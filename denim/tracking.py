# ==============================================================================
# tracking.py : temperature tracker, tables over temperature and ramp runs
# ==============================================================================

import csv
import dataclasses
import math
import pathlib
import re

import numpy as np
from scipy import interpolate, linalg

from denim import calibration, loop_model, noise
from denim import params as p

# Range of vtrack as shares of VDD, and the margin every drift case keeps
RANGE_LOW      = 0.1
RANGE_HIGH     = 0.9
MARGIN_PERCENT = 30.0

# Crossover of the tracker at most this share of the loop's
CROSSOVER_SHARE_PERCENT = 2.0

# Lock sampler: a PFD pulse still high at the reference's falling edge
HIT_ERROR_SHARE = 0.5

# Fine grid of each curve, resampled by a monotone cubic
CURVE_STEP_V   = 1e-3

CONDITION      = re.compile(r"^#\s*process\s+(\w+),\s*vdd_v\s+([-+0-9.eE]+),\s*"
                            r"temperature_c\s+([-+0-9.eE]+)\s*$")
KINDS          = ("vctrl", "vtrack", "cross")


class TrackingError(ValueError):
    pass


# ==============================================================================
# Range and crossover
# ==============================================================================

def range_ends(vdd):
    return RANGE_LOW * vdd, RANGE_HIGH * vdd


def range_margin_percent(vtrack, vdd):
    """100 (1 - |vtrack - VDD/2| / 0.4 VDD): 100 at the centre, 0 at a range end."""
    vtrack = _finite(vtrack, "vtrack")
    vdd = _positive(vdd, "supply")
    half_range = (RANGE_HIGH - RANGE_LOW) * vdd / 2
    return 100 * (1 - abs(vtrack - vdd / 2) / half_range)


def tracking_rate(kt_hz_per_v, gm_s, ct_f, kvco_hz_per_v):
    """w_t = Kt gm / (Kvco Ct), in rad/s."""
    kt = _positive(kt_hz_per_v, "Kt")
    return (kt * _positive(gm_s, "gm") / (_positive(kvco_hz_per_v, "Kvco")
                                           * _positive(ct_f, "Ct")))


def crossover_share_percent(params):
    """f_t / fc in percent, fc of the loop with the tracker on."""
    if not params.tracking_rad_s > 0:
        raise TrackingError("the loop parameters carry no tracker")
    return 100 * params.tracking_hz / loop_model.crossover_hz(params)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrackingError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrackingError(f"{name} is {number}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise TrackingError(f"{name} must be positive, got {number}")
    return number


# ==============================================================================
# Tables with the vtrack dimension
# ==============================================================================

def _smooth(voltages, frequencies, name):
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.size < 2 or voltages.shape != frequencies.shape:
        raise TrackingError(f"{name}: needs two or more points of voltage and frequency")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))
            and np.all(frequencies > 0)):
        raise TrackingError(f"{name}: voltages and frequencies must be finite, "
                            "frequencies positive")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(voltages) <= 0):
        raise TrackingError(f"{name}: a voltage is listed twice")
    grid = np.arange(voltages[0], voltages[-1] + CURVE_STEP_V / 2, CURVE_STEP_V)
    grid[-1] = voltages[-1]
    curve = interpolate.PchipInterpolator(voltages, 1 / frequencies ** 2)
    return grid, curve(grid)


@dataclasses.dataclass
class TrackingTable:
    """Frequency against band, vctrl and vtrack at one process, supply and temperature.

    The main and tracking varactors load the same tank, so their
    capacitances add and 1/f^2 is a sum:
    1/f^2(v, t) = 1/f^2(v, mid) + 1/f^2(mid, t) - 1/f^2(mid, mid), where the
    vtrack curve is run at vctrl = mid and the vctrl curve at vtrack = VDD/2.
    """
    process: str
    vdd: float
    temperature_c: float
    vctrl_curves: dict
    vtrack_curves: dict
    vctrl_mid: float
    cross: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        self.vdd = _positive(self.vdd, "supply")
        self.temperature_c = _finite(self.temperature_c, "temperature")
        self.vctrl_mid = _finite(self.vctrl_mid, "vctrl of the vtrack sweep")
        bands = list(range(p.BANDS))
        for name, curves in (("vctrl", self.vctrl_curves), ("vtrack", self.vtrack_curves)):
            if sorted(curves) != bands:
                raise TrackingError(f"{name} curves hold bands {sorted(curves)}, need 0 to "
                                    f"{p.BANDS - 1}")
        self._vctrl = {band: _smooth(*self.vctrl_curves[band], f"band {band} vctrl curve")
                       for band in bands}
        self._vtrack = {band: _smooth(*self.vtrack_curves[band], f"band {band} vtrack curve")
                        for band in bands}
        for band in bands:
            for axis, (grid, _), value in (("vctrl", self._vctrl[band], self.vctrl_mid),
                                           ("vtrack", self._vtrack[band], self.vdd / 2)):
                if not grid[0] <= value <= grid[-1]:
                    raise TrackingError(f"band {band}: the {axis} curve does not reach "
                                        f"{value:.4f} V, where the other sweep runs")

    # Lookup
    def inverse_square(self, band, vctrl, vtrack):
        """1/f^2 in s^2, each curve held flat past its ends."""
        if band not in self._vctrl:
            raise TrackingError(f"band {band} is not in the table")
        grid, values = self._vctrl[band]
        track_grid, track_values = self._vtrack[band]
        main = np.interp(vctrl, grid, values)
        centre = np.interp(self.vctrl_mid, grid, values)
        return main + np.interp(vtrack, track_grid, track_values) - centre

    def frequency(self, band, vctrl, vtrack=None):
        vtrack = self.vdd / 2 if vtrack is None else vtrack
        return 1 / np.sqrt(self.inverse_square(band, vctrl, vtrack))

    def tuning_table(self, vtrack=None):
        """The table at a fixed vtrack, for the logic's calibration."""
        return calibration.TuningTable(
            self.vdd, lambda band, vctrl: float(self.frequency(band, vctrl, vtrack)))

    def cross_errors(self):
        """Relative error of the sum against every measured cross point."""
        return [float(self.frequency(band, vctrl, vtrack) / frequency - 1)
                for band, vctrl, vtrack, frequency in self.cross]

    def track_gain(self, band, vctrl, step=0.03):
        """Kt in Hz/V at vtrack = VDD/2, from a chord of two steps."""
        mid = self.vdd / 2
        return float((self.frequency(band, vctrl, mid + step)
                      - self.frequency(band, vctrl, mid - step)) / (2 * step))

    # File
    @classmethod
    def from_csv(cls, path):
        path = pathlib.Path(path)
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise TrackingError(f"{path}: {error}") from None
        condition = [CONDITION.match(line) for line in lines if line.startswith("#")]
        condition = [match for match in condition if match]
        if len(condition) != 1:
            raise TrackingError(f"{path}: needs one '# process P, vdd_v V, temperature_c T' line")
        process, vdd, temperature = condition[0].groups()
        rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
        needed = ["kind", "band", "preset_code", "vctrl_v", "vtrack_v", "frequency_hz"]
        if not rows or list(rows[0]) != needed:
            raise TrackingError(f"{path}: needs the columns {needed}")

        points = {kind: {} for kind in KINDS}
        mids = set()
        cross = []
        for row in rows:
            try:
                kind = row["kind"]
                band = int(row["band"])
                vctrl = float(row["vctrl_v"])
                vtrack = float(row["vtrack_v"])
                frequency = float(row["frequency_hz"])
            except (TypeError, ValueError) as error:
                raise TrackingError(f"{path}: bad row {row}: {error}") from None
            if kind not in KINDS:
                raise TrackingError(f"{path}: unknown kind in {row}")
            if not all(math.isfinite(value) for value in (vctrl, vtrack, frequency)):
                raise TrackingError(f"{path}: bad row {row}")
            if kind == "vctrl":
                if abs(vtrack - float(vdd) / 2) > 1e-6:
                    raise TrackingError(f"{path}: a vctrl row off vtrack = VDD/2: {row}")
                points[kind].setdefault(band, []).append((vctrl, frequency))
            elif kind == "vtrack":
                mids.add(round(vctrl, 6))
                points[kind].setdefault(band, []).append((vtrack, frequency))
            else:
                cross.append((band, vctrl, vtrack, frequency))
        if len(mids) != 1:
            raise TrackingError(f"{path}: the vtrack rows need one vctrl, found {sorted(mids)}")

        def curves(kind):
            return {band: ([v for v, _ in values], [f for _, f in values])
                    for band, values in points[kind].items()}

        return cls(process, float(vdd), float(temperature), curves("vctrl"), curves("vtrack"),
                   mids.pop(), cross)


def solve_vtrack(table, band, vctrl, target_hz):
    """vtrack at which the band reaches target_hz at vctrl, or None past the curve."""
    grid, values = table._vtrack[band]
    main = table.inverse_square(band, vctrl, table.vdd / 2) - np.interp(
        table.vdd / 2, grid, values)
    needed = 1 / _positive(target_hz, "target") ** 2 - main
    # The frequency rises with vtrack, so 1/f^2 falls
    falling = values[::-1]
    if not falling[0] <= needed <= falling[-1]:
        return None
    return float(np.interp(needed, falling, grid[::-1]))


def lock_voltage(table, band, target_hz, vtrack=None):
    """vctrl at which the band reaches target_hz, or None past the curve."""
    grid, _ = table._vctrl[band]
    frequency = table.frequency(band, grid, vtrack)
    if not frequency[0] <= target_hz <= frequency[-1]:
        return None
    return float(np.interp(target_hz, frequency, grid))


# ==============================================================================
# Tables over temperature
# ==============================================================================

class TemperatureTables:
    """Tables of one process and supply at several temperatures, straight between them."""

    def __init__(self, tables):
        tables = sorted(tables, key=lambda table: table.temperature_c)
        if len(tables) < 2:
            raise TrackingError("needs tables at two or more temperatures")
        if len({(table.process, table.vdd) for table in tables}) != 1:
            raise TrackingError("tables over temperature must share process and supply")
        temperatures = [table.temperature_c for table in tables]
        if len(set(temperatures)) != len(temperatures):
            raise TrackingError(f"a temperature is listed twice: {temperatures}")
        self.tables = tables
        self.temperatures = np.array(temperatures)
        self.vdd = tables[0].vdd
        self.process = tables[0].process

    def at(self, temperature_c):
        """The table at a listed temperature."""
        for table in self.tables:
            if table.temperature_c == temperature_c:
                return table
        raise TrackingError(f"no table at {temperature_c} degC")

    def weights(self, temperature_c):
        temperature = _finite(temperature_c, "temperature")
        if not self.temperatures[0] <= temperature <= self.temperatures[-1]:
            raise TrackingError(f"{temperature} degC is outside the tables' "
                                f"{self.temperatures[0]} to {self.temperatures[-1]} degC")
        upper = int(np.clip(np.searchsorted(self.temperatures, temperature), 1,
                            self.temperatures.size - 1))
        low, high = self.temperatures[upper - 1], self.temperatures[upper]
        share = (temperature - low) / (high - low)
        return upper - 1, upper, share

    def frequency(self, band, vctrl, vtrack, temperature_c):
        lower, upper, share = self.weights(temperature_c)
        return ((1 - share) * self.tables[lower].frequency(band, vctrl, vtrack)
                + share * self.tables[upper].frequency(band, vctrl, vtrack))


# ==============================================================================
# Drift cases
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class DriftCase:
    calibrated: str
    run: str
    band: int
    preset_code: int
    tap_v: float
    drift_hz: float
    vtrack_v: float
    margin_percent: float


def drift_cases(tables, n=32):
    """Calibrated at each table, held at the tap and run at every other table.

    tables maps a condition name to its TrackingTable, all of one process.
    drift_hz is N f_ref less the frequency at the tap with vtrack at VDD/2,
    and vtrack_v the level that cancels it; a case past the curve has no
    vtrack and a margin of minus infinity.
    """
    if len(tables) < 2:
        raise TrackingError("drift cases need two or more tables")
    target = n * p.REF_HZ
    cases = []
    for calibrated, table in tables.items():
        result = calibration.calibrate(table.tuning_table(), n)
        if result.failed:
            raise TrackingError(f"calibration at {calibrated} failed: {result.reason}")
        tap = calibration.preset_voltage(result.preset_code, table.vdd)
        for run, other in tables.items():
            if run == calibrated:
                continue
            if abs(other.vdd - table.vdd) > 1e-9:
                tap_run = calibration.preset_voltage(result.preset_code, other.vdd)
            else:
                tap_run = tap
            vtrack = solve_vtrack(other, result.band, tap_run, target)
            margin = -math.inf if vtrack is None else range_margin_percent(vtrack, other.vdd)
            drift = target - float(other.frequency(result.band, tap_run))
            cases.append(DriftCase(calibrated, run, result.band, result.preset_code, tap_run,
                                   drift, math.nan if vtrack is None else vtrack, margin))
    return cases


# ==============================================================================
# Disturbance and noise of the two forms
# ==============================================================================

def _cycles(value):
    if isinstance(value, bool) or value != int(value) or value < 1:
        raise TrackingError(f"cycles must be a positive whole number, got {value!r}")
    return int(value)


def lsb_step_error_s(params, lsb_hz, cycles=4000):
    """Largest PFD timing error after one digital LSB step of lsb_hz."""
    error = loop_model.step_response(params, 0.0, _cycles(cycles),
                                     initial_frequency_error_hz=_positive(lsb_hz, "LSB"))
    return float(np.max(np.abs(error)))


def lsb_for_bits(span_hz, bits):
    """LSB of a DAC of that many bits over span_hz."""
    if isinstance(bits, bool) or bits != int(bits) or bits < 1:
        raise TrackingError(f"bits must be a positive whole number, got {bits!r}")
    return _positive(span_hz, "span") / 2 ** int(bits)


def offset_pull_error_s(params, offset_v, cycles=None):
    """Largest PFD timing error while the tracker pulls vctrl in from offset_v.

    Released with vctrl offset_v from the tap, the tracker's own output ramps
    the frequency at Kvco w_t offset_v until the loop and the tracker move
    vctrl back; that ramp is the disturbance.
    """
    if not params.tracking_rad_s > 0:
        raise TrackingError("the loop parameters carry no tracker")
    if cycles is None:
        cycles = int(math.ceil(5 / (params.tracking_rad_s * params.period_s)))
    ramp = params.kvco_hz_per_v * params.tracking_rad_s * _finite(offset_v, "offset")
    error = loop_model.step_response(params, 0.0, _cycles(cycles),
                                     frequency_ramp_hz_per_s=ramp)
    return float(np.max(np.abs(error)))


def dither_jitter_s(params, lsb_hz, interval_cycles, periods=8):
    """rms PFD timing error of a tracker that toggles one LSB every interval.

    The digital form's limit cycle: the code steps up one LSB, holds an
    interval, steps back and holds. The rms is taken over the last period.
    """
    interval = _cycles(interval_cycles)
    lsb = _positive(lsb_hz, "LSB")
    total = 2 * interval * _cycles(periods)
    index = np.arange(total)
    frequency = np.where((index // interval) % 2 == 0, lsb / 2, -lsb / 2)
    frequency[0] = 0.0
    fb = -params.period_s ** 2 * np.cumsum(np.concatenate(([0.0], frequency[:-1]))) / params.n
    error = loop_model.error_response(params, fb)
    last = error[-2 * interval:]
    return float(np.sqrt(np.mean((last - np.mean(last)) ** 2)))


# ==============================================================================
# Lock detector and clk_out
# ==============================================================================

class LockMonitor:
    """The lock detector's rules after lock, one reference cycle a step.

    A hit is a PFD pulse longer than half the period. More than HIT_LIMIT
    hits in a HIT_WINDOW-cycle window, or a LOCK_PERSIST-cycle frame whose
    fb edges miss LOCK_PERSIST by more than EDGE_TOLERANCE, latch loss, and
    clk_out is gated from then on. WINDOW_FILTER consecutive cycles with
    vctrl outside VDD/4 to 3VDD/4 make one warning, which gates nothing.
    """

    def __init__(self, vdd, period_s):
        self.low, self.high = vdd / 4, 3 * vdd / 4
        self.period = _positive(period_s, "period")
        self.hit_error = HIT_ERROR_SHARE * self.period
        self.cycle = 0
        self.hits = 0
        self.window_cycle = 0
        self.frame_cycle = 0
        self.frame_edges = 0
        self.outside = 0
        self.losses = 0
        self.hit_losses = 0
        self.frame_losses = 0
        self.warnings = 0
        self.gated = 0
        self.lost = False
        self.last_error = 0.0

    def step(self, error_s, vctrl):
        error = _finite(error_s, "timing error")
        if self.lost:
            self.gated += 1

        # Hit rule
        if abs(error) > self.hit_error:
            self.hits += 1
        self.window_cycle += 1
        if self.window_cycle == p.HIT_WINDOW:
            if self.hits > p.HIT_LIMIT:
                self.hit_losses += 1
                self._lose()
            self.hits = self.window_cycle = 0

        # fb edges in the frame: an fb edge crosses a cycle boundary as the error wraps
        self.frame_edges += 1 + math.floor((self.last_error - error) / self.period + 0.5)
        self.last_error = error
        self.frame_cycle += 1
        if self.frame_cycle == p.LOCK_PERSIST:
            if abs(self.frame_edges - p.LOCK_PERSIST) > p.EDGE_TOLERANCE:
                self.frame_losses += 1
                self._lose()
            self.frame_cycle = self.frame_edges = 0

        # Filtered window
        if self.low <= vctrl <= self.high:
            self.outside = 0
        else:
            self.outside += 1
            if self.outside == p.WINDOW_FILTER:
                self.warnings += 1
        self.cycle += 1

    def _lose(self):
        if not self.lost:
            self.lost = True
            self.losses += 1


# ==============================================================================
# Ramp run
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class RampLoop:
    """What the ramp run takes from the loop and the tracker; Icp is a code's share."""
    icp_per_code_a: float
    pump_slope: float
    r2_ohm: float
    c2_f: float
    c3_f: float
    gm_s: float
    ct_f: float
    loop_delay_s: float
    n: int = 32

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "loop_delay_s":
                if not (_finite(value, field.name) >= 0):
                    raise TrackingError("loop delay must not be negative")
            else:
                _positive(value, field.name)
        if self.loop_delay_s >= 1 / p.REF_HZ:
            raise TrackingError("loop delay must be below the reference period")


def _propagators(loop, period):
    """Exact steps of [C2 voltage, vctrl, vtrack, integral of vctrl, integral of vtrack].

    Voltages are taken from the tap, so the tracker's input is vctrl itself.
    """
    r2c2, r2c3 = loop.r2_ohm * loop.c2_f, loop.r2_ohm * loop.c3_f
    rate = loop.gm_s / loop.ct_f
    a = np.zeros((5, 5))
    a[0, 0], a[0, 1] = -1 / r2c2, 1 / r2c2
    a[1, 0], a[1, 1] = 1 / r2c3, -1 / r2c3
    a[2, 1] = rate
    a[3, 1] = 1.0
    a[4, 2] = 1.0
    return linalg.expm(a * loop.loop_delay_s), linalg.expm(a * (period - loop.loop_delay_s))


def triangle(start_c, end_c, cycles):
    """Temperature at each cycle, from start_c to end_c and back in `cycles` cycles."""
    count = _cycles(cycles)
    share = np.abs(np.linspace(-1.0, 1.0, count))
    return end_c + (start_c - end_c) * share


def ramp_run(tables, loop, temperatures, record=False):
    """Lock at the first temperature, then follow the die through `temperatures`.

    Each reference cycle the pump charge of the last edge's error lands
    after the loop delay, the filter and the tracker integrate exactly
    between charges, and the fb edge moves by the cycle's mean frequency
    error, read from the tables at the cycle's vctrl, vtrack and
    temperature. vtrack stops at its range ends. Returns the figures of
    the run and the lock monitor, with the error, vctrl and vtrack of every
    cycle when record is set.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    if temperatures.ndim != 1 or temperatures.size < 2 or not np.all(
            np.isfinite(temperatures)):
        raise TrackingError("the run needs a finite temperature for every cycle")
    start = float(temperatures[0])
    table = tables.at(start)
    target = loop.n * p.REF_HZ
    result = calibration.calibrate(table.tuning_table(), loop.n)
    if result.failed:
        raise TrackingError(f"calibration at {start} degC failed: {result.reason}")
    vdd = tables.vdd
    band = result.band
    tap = calibration.preset_voltage(result.preset_code, vdd)
    lock = lock_voltage(table, band, target)
    if lock is None:
        raise TrackingError(f"band {band} does not reach {target:g} Hz at {start} degC")

    period = 1 / p.REF_HZ
    before, after = _propagators(loop, period)
    icp = loop.icp_per_code_a * result.pump_code
    charge_gain = icp * loop.pump_slope / loop.c3_f
    low, high = range_ends(vdd)
    mid = vdd / 2
    monitor = LockMonitor(vdd, period)

    # Locked at the calibration: vctrl at the lock voltage, vtrack at VDD/2
    state = np.array([lock - tap, lock - tap, mid, 0.0, 0.0])
    error = 0.0
    worst_error = 0.0
    worst_offset = 0.0
    least_margin = math.inf
    ended = 0
    trace = np.zeros((temperatures.size, 3)) if record else None
    for index, temperature in enumerate(temperatures):
        state[3] = state[4] = 0.0
        state = before @ state
        state[1] += charge_gain * error
        state = after @ state
        if state[2] < low or state[2] > high:
            state[2] = min(max(state[2], low), high)
            ended += 1
        vctrl = tap + state[3] / period
        vtrack = state[4] / period
        frequency = tables.frequency(band, vctrl, vtrack, temperature)
        error = error - period * (frequency - target) * period / loop.n
        monitor.step(error, tap + state[1])
        worst_error = max(worst_error, abs(error))
        worst_offset = max(worst_offset, abs(state[1]))
        least_margin = min(least_margin, range_margin_percent(state[2], vdd))
        if record:
            trace[index] = error, tap + state[1], state[2]
    figures = {"band": band, "preset_code": result.preset_code, "pump_code": result.pump_code,
            "lock_v": lock, "tap_v": tap, "losses": monitor.losses,
            "gated_cycles": monitor.gated, "warnings": monitor.warnings,
            "range_end_cycles": ended, "least_margin_percent": least_margin,
            "worst_error_s": worst_error, "worst_offset_v": worst_offset,
            "end_vtrack_v": float(state[2]), "icp_a": icp}
    if record:
        figures["trace"] = trace
    return figures


# ==============================================================================
# Analog against digital
# ==============================================================================

# A digital tracker would span the drift both ways with a DAC of these widths,
# and step at most once a lock frame
DAC_BITS        = (6, 7, 8)
DIGITAL_INTERVAL = p.LOCK_PERSIST


def track_range_hz(table, band, vctrl):
    """Frequency covered by vtrack from VDD/10 to 9VDD/10 at a band and vctrl."""
    low, high = range_ends(table.vdd)
    return float(table.frequency(band, vctrl, high) - table.frequency(band, vctrl, low))


# A tracker's noise run must reach past the loop's crossover
NOISE_TOP_HZ    = 5e6


def input_noise(f_hz, current_a2_per_hz, gm_s, grid):
    """The tracker's output current over gm squared on the grid, V^2/Hz at its input.

    Past the top of its noise run the current is held at its last value.
    Its share falls as 1/f^4 above the tracker's crossover, so the hold
    matters only for a run that ends below the loop's crossover, which is
    refused.
    """
    f = np.asarray(f_hz, dtype=float)
    current = np.asarray(current_a2_per_hz, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != current.shape:
        raise TrackingError("the tracker's noise run is not one spectrum")
    if not (f[0] <= grid[0] and f[-1] >= NOISE_TOP_HZ):
        raise TrackingError(f"the noise run spans {f[0]:g} to {f[-1]:g} Hz; it must cover "
                            f"{grid[0]:g} to {NOISE_TOP_HZ:g} Hz")
    inside = grid <= f[-1]
    source = np.full(grid.shape, current[-1])
    try:
        source[inside] = noise.resample(f, current, grid[inside])
    except noise.NoiseError as error:
        raise TrackingError(str(error)) from None
    return source / _positive(gm_s, "gm") ** 2


def choice_figures(loops, cases, vdd, noise_f_hz=None, noise_a2_per_hz=None, gm_s=None):
    """The numbers that decide between the analog and the digital tracker.

    loops are the loop's parameters with the analog tracker on; the digital
    form's steps run on the same loops with it off. cases are drift cases.
    Each figure is the worst over the loops and cases.
    """
    loops = list(loops)
    cases = list(cases)
    if not loops or not cases:
        raise TrackingError("the choice needs loop parameters and drift cases")
    vdd = _positive(vdd, "supply")
    drift = max(abs(case.drift_hz) for case in cases)
    shifts = [abs(case.vtrack_v - vdd / 2) if math.isfinite(case.vtrack_v) else math.inf
              for case in cases]
    figures = {"drift_mhz": drift / 1e6,
               "drift_vtrack_v": max(shifts),
               "least_margin_percent": min(case.margin_percent for case in cases),
               "crossover_share_percent": max(crossover_share_percent(loop) for loop in loops)}

    untracked = [dataclasses.replace(loop, tracking_rad_s=0.0) for loop in loops]
    for bits in DAC_BITS:
        lsb = lsb_for_bits(2 * drift, bits)
        figures[f"digital_{bits}bit_lsb_khz"] = lsb / 1e3
        figures[f"digital_{bits}bit_step_ps"] = max(lsb_step_error_s(loop, lsb)
                                                    for loop in untracked) * 1e12
        figures[f"digital_{bits}bit_dither_fs"] = max(
            dither_jitter_s(loop, lsb, DIGITAL_INTERVAL) for loop in untracked) * 1e15
    figures["analog_pull_ps"] = max(offset_pull_error_s(loop, vdd / p.PRESET_STEPS_PER_VDD)
                                    for loop in loops) * 1e12

    if noise_f_hz is not None:
        grid = noise.band_grid()
        source = input_noise(noise_f_hz, noise_a2_per_hz, gm_s, grid)
        figures["analog_noise_fs"] = max(
            noise.jitter_budget(loop, grid, {"tracker": source})["tracker"]
            for loop in loops) * 1e15
    return figures
