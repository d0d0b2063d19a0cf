# ==============================================================================
# cases.py : logic bench cases and the tables they run on
# ==============================================================================

import dataclasses
import pathlib

from denim import params as p
from denim.calibration import TuningTable, calibrate, preset_voltage
from tests.logic.plant import PlantOptions

ROOT = pathlib.Path(__file__).resolve().parents[2]
MEASURED = ROOT / "tests" / "cases" / "tuning"
SYNTHETIC = ROOT / "tests" / "cases" / "tuning_synthetic"

CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
HALF_BAND_STEP = 0.0069
CTRL_N31 = 0x1
CTRL_N32 = 0x3
START = 0x4
RELOCK = 0x8


def load_table(corner):
    """The oscillator's table of a corner, or the synthetic one until it exists."""
    measured = MEASURED / f"{corner}.csv"
    path = measured if measured.exists() else SYNTHETIC / f"{corner}.csv"
    return TuningTable.from_csv(path), path


@dataclasses.dataclass
class Case:
    name: str
    corner: str
    n: int
    expect: str                       # locked, failed or lost
    scale: float = 1.0
    table: TuningTable = None
    options: PlantOptions = dataclasses.field(default_factory=PlantOptions)
    script: list = dataclasses.field(default_factory=list)   # (event, address, value)
    hits_after_lock: int = 0
    relock_from: int = None
    never_lock: bool = False
    acquisition: str = None           # outcome after release where the table cannot tell
    flat_count: bool = False
    known_gain_hz_per_v: float = None
    hold_cycles: int = 600            # lock held this long before the case ends
    after_lock: dict = dataclasses.field(default_factory=dict)   # plant events, cycles after lock
    warning: bool = False             # window warning expected in STATUS, None as the model has it
    range_end: str = None             # tracker range end expected, "low" or "high"
    loses_lock: bool = False          # loss latched after lock by the plant's events
    reference_stop: bool = False      # ref_clk held for a while after lock
    tracks_back: bool = False         # vctrl back within a preset step of the held tap


def scaled(table, factor):
    return TuningTable(table.vdd, lambda band, v: factor * table.frequency(band, v))


def linear(vdd, kvco, n, band, preset):
    """A linear table whose target sits on one band's preset."""
    target = n * p.REF_HZ
    voltage = preset_voltage(preset, vdd)
    return TuningTable(vdd, lambda b, v: target * (1.0138 ** (b - band)) + kvco * (v - voltage))


def calibrated_codes(table, n):
    """Start-up writes that override the band, preset and pump code with those
    the calibration finds, so a case about the lock skips the searches."""
    result = calibrate(table, n)
    override = 1 << p.OVERRIDE_BIT
    return [("startup", p.ADDR_BAND, override | result.band),
            ("startup", p.ADDR_PRESET, override | result.preset_code),
            ("startup", p.ADDR_ICP, override | result.pump_code)]


def build():
    cases = []
    tables = {corner: load_table(corner)[0] for corner in CORNERS}
    tt = tables["tt_025C_1v80"]
    vdd = tt.vdd

    # Calibration at both N on every corner
    for corner in CORNERS:
        for n in (31, 32):
            cases.append(Case(f"calibrate_{corner}_n{n}", corner, n, "locked",
                              table=tables[corner]))

    # Relock from N = 31 to 32
    cases.append(Case("relock_31_to_32", "tt_025C_1v80", 31, "locked", table=tt,
                      script=[("locked", 0, CTRL_N32 | START)], relock_from=31))

    # No band reaches the target
    cases.append(Case("unreachable_target", "tt_025C_1v80", 32, "failed",
                      table=scaled(tt, 0.85), never_lock=True))

    # Targets beyond the end bands, at both supply limits. Whether a release
    # rails the loop, with a warning, turns on a count at the margin, so the
    # model fed with the logic's own counts decides it.
    for corner in ("ss_125C_1v71", "ff_n40C_1v89"):
        table = tables[corner]
        for beyond in (1e6, 5e6, 30e6):
            top = table.frequency(p.BANDS - 1, 3 * table.vdd / 4)
            above = scaled(table, (32 * p.REF_HZ - beyond) / top)
            cases.append(Case(f"above_top_band_{corner}_{beyond / 1e6:g}mhz", corner, 32,
                              "failed", table=above, never_lock=True, warning=None))
            bottom = table.frequency(0, table.vdd / 4)
            below = scaled(table, (31 * p.REF_HZ + beyond) / bottom)
            cases.append(Case(f"below_bottom_band_{corner}_{beyond / 1e6:g}mhz", corner, 31,
                              "failed", table=below, never_lock=True, warning=None))

    # Railed loop with a small residual error. From the release the loop never
    # qualifies lock, and since a window exit is now a warning the calibration
    # ends in the time-out. After lock the phase slips and the hit rule latches
    # the loss.
    for error in (1e-3, -1e-3, 1e-4, -1e-4):
        cases.append(Case(f"railed_{error:+g}", "tt_025C_1v80", 32, "failed", table=tt,
                          options=PlantOptions(rail_error=error), acquisition="lost",
                          never_lock=True, warning=True))

    # Cases about the lock alone start from the calibrated codes
    tt_codes = calibrated_codes(tt, 32)
    for error in (1e-3, -1e-3):
        cases.append(Case(f"railed_after_lock_{error:+g}", "tt_025C_1v80", 32, "lost", table=tt,
                          options=PlantOptions(rail_error=error), after_lock={"rail_from": 50},
                          script=tt_codes, warning=True, loses_lock=True))

    # A frequency error of 1% after lock with the lock sampler quiet, so only
    # the frame count can latch the loss
    cases.append(Case("frame_count_loss", "tt_025C_1v80", 32, "lost", table=tt,
                      options=PlantOptions(rail_error=1e-2, hits_masked=True),
                      after_lock={"rail_from": 50}, script=tt_codes, warning=True,
                      loses_lock=True))

    # Nonzero residue at each window start, exact target in every window
    for n in (31, 32):
        cases.append(Case(f"exact_target_n{n}", "tt_025C_1v80", n, "failed", table=tt,
                          options=PlantOptions(flat_hz=n * p.REF_HZ), flat_count=True,
                          never_lock=True))

    # fb 1 ns late with a program-counter wrap on the freeze edge
    for n in (31, 32):
        cases.append(Case(f"wrap_at_freeze_n{n}", "tt_025C_1v80", n, "failed", table=tt,
                          options=PlantOptions(flat_hz=n * p.REF_HZ, fb_delay_ps=1000.0,
                                               release_phase=0.01),
                          flat_count=True, never_lock=True))

    # Known linear gain
    cases.append(Case("known_gain", "tt_025C_1v80", 32, "locked",
                      table=linear(vdd, 150e6, 32, 7, 7),
                      options=PlantOptions(release_phase=0.5), known_gain_hz_per_v=150e6))

    # Nonlinear gain, targets half a band step either side of f(VDD/2)
    for sign, label in ((1, "above"), (-1, "below")):
        centre = tt.frequency(7, vdd / 2) * (1 + sign * HALF_BAND_STEP)
        cases.append(Case(f"nonlinear_gain_{label}", "tt_025C_1v80", 32, "locked",
                          table=scaled(tt, 32 * p.REF_HZ / centre)))

    # Trim with a clamped span at each end of the ladder. The lock voltage is
    # 60 mV from the window edge, so the plant starts without a phase step to
    # keep its own overshoot out of a case that is about the trim.
    for band, preset in ((0, 1), (p.BANDS - 1, 14)):
        target = tt.frequency(band, preset_voltage(preset, vdd))
        cases.append(Case(f"clamped_span_band{band}_preset{preset}", "tt_025C_1v80", 32,
                          "locked", table=scaled(tt, 32 * p.REF_HZ / target),
                          options=PlantOptions(initial_error=0.0)))

    # A phase step beyond half a period rails the plant's loop for about 40
    # cycles and takes vctrl out of the window. That exit is now a warning, so
    # the loop settles and lock follows.
    cases.append(Case("large_phase_step", "tt_025C_1v80", 32, "locked", table=tt,
                      options=PlantOptions(initial_error=0.55), warning=True))

    # Hits early in the acquisition, which must delay the lock
    cases.append(Case("hits_during_acquisition", "tt_025C_1v80", 32, "locked", table=tt,
                      options=PlantOptions(injected_hits={100 + k: 1 for k in range(8)})))

    # A hit every 200 cycles keeps lock from qualifying until the time-out
    cases.append(Case("lock_timeout", "tt_025C_1v80", 32, "failed", table=tt,
                      options=PlantOptions(injected_hits={200 * k: 1 for k in range(1, 12)}),
                      acquisition="timeout", never_lock=True))

    # Hit count at the loss limit and one above it
    cases.append(Case("hits_at_limit", "tt_025C_1v80", 32, "locked", table=tt,
                      hits_after_lock=p.HIT_LIMIT))
    cases.append(Case("hits_over_limit", "tt_025C_1v80", 32, "lost", table=tt,
                      hits_after_lock=p.HIT_LIMIT + 1))
    cases.append(Case("hits_over_limit_relock", "tt_025C_1v80", 32, "locked", table=tt,
                      hits_after_lock=p.HIT_LIMIT + 1,
                      script=[("startup", 0, CTRL_N32 | RELOCK)]))

    # in_window low after lock for one sample, one short of the filter and at it
    for lows in (1, p.WINDOW_FILTER - 1, p.WINDOW_FILTER):
        cases.append(Case(f"window_low_{lows}", "tt_025C_1v80", 32, "locked", table=tt,
                          after_lock={"window_lows": (20, lows)}, script=tt_codes,
                          warning=lows >= p.WINDOW_FILTER))

    # The die heats after lock. The drift is compressed into 300 cycles, fast
    # beside the tracker, so vctrl crosses 3VDD/4 before the tracker pulls it
    # back to the held tap. A drift of 2.3% would take vctrl to the pump's
    # rail at 1.4 V.
    drift_table = linear(vdd, 150e6, 32, 7, 7)
    drift_codes = calibrated_codes(drift_table, 32)
    cases.append(Case("drift_to_window_edge", "tt_025C_1v80", 32, "locked", table=drift_table,
                      options=PlantOptions(initial_error=0.0),
                      after_lock={"drift": (50, 300, -0.022)}, hold_cycles=2800,
                      script=drift_codes, warning=True, tracks_back=True))

    # A smaller drift on a tracker with a twentieth of VDD each side, which
    # stops at its high end with vctrl still inside the window
    cases.append(Case("tracker_range_end", "tt_025C_1v80", 32, "locked", table=drift_table,
                      options=PlantOptions(initial_error=0.0, track_span=0.05),
                      after_lock={"drift": (50, 300, -0.012)}, hold_cycles=1200,
                      script=drift_codes, range_end="high"))

    # ref_clk held for 32 fb edges, 100 cycles after lock
    cases.append(Case("reference_stopped", "tt_025C_1v80", 32, "lost", table=tt,
                      script=tt_codes, reference_stop=True, loses_lock=True))
    return cases
