# ==============================================================================
# test_model_cases.py : loop model on the oscillator's tuning tables
# ==============================================================================

import itertools
import pathlib
import sys

import numpy as np
import pytest

from denim import calibration, loop_model
from denim import params as p

ROOT = pathlib.Path(__file__).resolve().parents[1]
TUNING = ROOT / "tests" / "cases" / "tuning"
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

CORNERS      = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
COLD, HOT    = "tt_n40C_1v71", "tt_125C_1v71"
SHARES       = model_bench.SWEEP_SHARES
DRIFT_SHARES = (-0.5, -0.25, 0.0, 0.25, 0.5)

# Filter of the design. C3 is 1.18 pF with the varactor port at 0.47 pF;
# the port moves from 0.71 pF at VDD/4 to 0.22 pF at 3VDD/4.
C2_F         = 22.4e-12
C3_F         = 1.18e-12
PORT_F       = (0.71e-12, 0.47e-12, 0.22e-12)

BANDWIDTH    = tuple(limit * 1e6 for limit in model_bench.row_limits("bandwidth"))
BUDGET       = (2.7e6, 3.3e6)

# Highest gain of the trim cases, above every lock gain of the tuning tables
KVCO_TOP     = 300e6
MARGIN_DEG   = model_bench.row_limits("phase_margin")[0]


# ==============================================================================
# Plant and loop
# ==============================================================================

def load_table(name):
    path = TUNING / f"{name}.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; tools/tuning_tables.py writes it")
    return calibration.TuningTable.from_csv(path)


def shifted(table, shift):
    """The plant as a target moved by `shift` of N x fref sees it."""
    return calibration.TuningTable(table.vdd,
                                   lambda band, vctrl: table.frequency(band, vctrl) / (1 + shift))


def curve(table, band, points=241):
    voltages = np.linspace(table.vdd / 4, 3 * table.vdd / 4, points)
    return voltages, np.array([table.frequency(band, v) for v in voltages])


def lock_point(table, band, target):
    """Lock voltage and local gain, or None outside the monitor window."""
    voltages, frequencies = curve(table, band)
    if not np.all(np.diff(frequencies) > 0):
        pytest.fail(f"band {band} does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    lock_v = float(np.interp(target, frequencies, voltages))
    # Gain over one preset step either side, as the varactor curve is smooth
    step = table.vdd / p.PRESET_STEPS_PER_VDD
    low, high = max(lock_v - step, voltages[0]), min(lock_v + step, voltages[-1])
    kvco = (table.frequency(band, high) - table.frequency(band, low)) / (high - low)
    return lock_v, kvco


def pump_current(code, vdd):
    """The unit current is VDD over a resistor matched to R2."""
    return code * p.ICP_UNIT_A * vdd / p.VDD_NOMINAL_V


def c3_at(lock_v, vdd):
    port = np.interp(lock_v, (vdd / 4, vdd / 2, 3 * vdd / 4), PORT_F)
    return C3_F - PORT_F[1] + float(port)


def loop(table, n, code, lock_v, kvco, slope=1.0, pump_scale=1.0):
    return loop_model.LoopParameters(
        icp_a=pump_current(code, table.vdd) * pump_scale, pump_slope=slope,
        kvco_hz_per_v=kvco, n=n, r2_ohm=p.R2_OHM, c2_f=C2_F, c3_f=c3_at(lock_v, table.vdd),
        f_ref_hz=p.REF_HZ)


def calibrated_loop(table, n, shift, slope=1.0):
    cal = calibration.calibrate(shifted(table, shift), n)
    assert not cal.failed, cal.reason
    found = lock_point(table, cal.band, n * p.REF_HZ * (1 + shift))
    assert found is not None, f"band {cal.band} does not reach the target in the window"
    return cal, loop(table, n, cal.pump_code, *found, slope=slope)


def listed_miss(capsys, text, tie="drift_reserve"):
    with capsys.disabled():
        print(f"\nlisted miss ({tie}): {text}")
    pytest.xfail(f"listed miss tied to {tie}: {text}")


# ==============================================================================
# DR-1: targets across one band step
# ==============================================================================

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("n", (31, 32))
def test_targets_across_a_band_step(corner, n):
    table = load_table(corner)
    crossovers, margins = [], []
    for share in SHARES:
        _, params = calibrated_loop(table, n, share * model_bench.BAND_STEP)
        crossovers.append(loop_model.crossover_hz(params))
        margins.append(loop_model.phase_margin_deg(params))
    worst = loop_model.worst_case(crossovers, *BANDWIDTH)
    assert BANDWIDTH[0] <= worst <= BANDWIDTH[1], crossovers
    assert min(margins) >= MARGIN_DEG, margins


# ==============================================================================
# RR-1: pump slope at 0.9 and 1.1 of Icp
# ==============================================================================

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("slope", (0.9, 1.1))
def test_pump_slope_tolerance(corner, slope, capsys):
    table = load_table(corner)
    misses = []
    for n, share in itertools.product((31, 32), SHARES):
        cal, params = calibrated_loop(table, n, share * model_bench.BAND_STEP, slope)
        crossover = loop_model.crossover_hz(params)
        assert loop_model.phase_margin_deg(params) >= MARGIN_DEG, (n, share)
        if BANDWIDTH[0] <= crossover <= BANDWIDTH[1]:
            continue
        # A pump code at the end of its range cannot follow the gain any further.
        assert cal.pump_code in (p.ICP_MIN, p.ICP_MAX), (n, share, crossover)
        misses.append(f"N = {n}, target {share:+.3f} step, code {cal.pump_code}, "
                      f"crossover {crossover / 1e6:.3f} MHz")
    if misses:
        listed_miss(capsys, f"{corner}, slope {slope}: " + "; ".join(misses),
                    "the clamped pump trim, doc/failures.rst 7.3")


# ==============================================================================
# DR-2: calibrated at one end of the temperature range, run at the other
# ==============================================================================

@pytest.mark.parametrize("calibrated, running", [(COLD, HOT), (HOT, COLD)])
@pytest.mark.parametrize("n", (31, 32))
@pytest.mark.parametrize("share", DRIFT_SHARES)
def test_temperature_swing_after_calibration(calibrated, running, n, share, capsys):
    first, second = load_table(calibrated), load_table(running)
    assert first.vdd == pytest.approx(1.71, abs=0.01)
    assert second.vdd == pytest.approx(first.vdd, abs=1e-6)
    shift = share * model_bench.BAND_STEP
    cal = calibration.calibrate(shifted(first, shift), n)
    assert not cal.failed, cal.reason

    found = lock_point(second, cal.band, n * p.REF_HZ * (1 + shift))
    case = f"calibrated {calibrated}, run {running}, N = {n}, target {share:+.2f} step"
    if found is None:
        listed_miss(capsys, f"{case}: band {cal.band} leaves the vctrl window, so lock is lost")
    params = loop(second, n, cal.pump_code, *found)
    margin = loop_model.phase_margin_deg(params)
    crossover = loop_model.crossover_hz(params)
    if margin < MARGIN_DEG or not BANDWIDTH[0] <= crossover <= BANDWIDTH[1]:
        listed_miss(capsys, f"{case}: lock at {found[0]:.3f} V, crossover "
                            f"{crossover / 1e6:.2f} MHz, margin {margin:.1f} deg")


# ==============================================================================
# DR-6: trim resolution, supply and pump tolerance
# ==============================================================================

def linear_table(kvco, vdd):
    """Bands a step apart, each tuning linearly, the target mid-window in band 8."""
    centre = 32 * p.REF_HZ

    def frequency(band, vctrl):
        return centre * (1 + model_bench.BAND_STEP) ** (band - 8) + kvco * (vctrl - vdd / 2)
    return calibration.TuningTable(vdd, frequency)


def gain_counter(table, n, span, errors):
    """Ideal counts, with a count error on the high and low gain windows."""
    def count(band, code, cycles):
        frequency = table.frequency(band, calibration.preset_voltage(code, table.vdd))
        value = calibration.ideal_count(frequency, n, cycles)
        if cycles == p.GAIN_CYCLES:
            value += errors[0] if code == span[1] else errors[1]
        return value
    return count


def test_trim_holds_bandwidth_over_gain_supply_and_pump(capsys):
    crossovers = []
    for kvco, vdd in itertools.product((80e6, 120e6, 165e6, 250e6, KVCO_TOP),
                                       (1.71, 1.80, 1.89)):
        table = linear_table(kvco, vdd)
        plain = calibration.calibrate(table, 32)
        assert not plain.failed, plain.reason
        for errors in itertools.product((-1, 1), repeat=2):
            cal = calibration.calibrate(table, 32,
                                        counter=gain_counter(table, 32, plain.span_codes, errors))
            assert cal.delta_count == plain.delta_count + errors[0] - errors[1]
            lock_v = table.vdd / 2
            for scale in (0.95, 1.05):
                params = loop(table, 32, cal.pump_code, lock_v, kvco, pump_scale=scale)
                crossovers.append((loop_model.crossover_hz(params), kvco, vdd, errors, scale))

    values = [value for value, *_ in crossovers]
    outside = [case for case in crossovers if not BUDGET[0] <= case[0] <= BUDGET[1]]
    with capsys.disabled():
        print(f"\ntrim cases: crossover {min(values) / 1e6:.2f} to {max(values) / 1e6:.2f} MHz "
              f"over {len(values)} cases, {len(outside)} outside the "
              f"{BUDGET[0] / 1e6:.1f} to {BUDGET[1] / 1e6:.1f} MHz budget")
    assert BANDWIDTH[0] <= min(values) and max(values) <= BANDWIDTH[1]


@pytest.mark.parametrize("corner", CORNERS + (COLD, HOT))
def test_tables_lock_below_the_swept_gain(corner):
    table = load_table(corner)
    for n, share in itertools.product((31, 32), SHARES):
        shift = share * model_bench.BAND_STEP
        cal = calibration.calibrate(shifted(table, shift), n)
        found = lock_point(table, cal.band, n * p.REF_HZ * (1 + shift))
        if found is not None:
            assert found[1] <= KVCO_TOP, (n, share, found)


def test_count_errors_move_the_code_both_ways():
    table = linear_table(165e6, 1.80)
    plain = calibration.calibrate(table, 32)
    wide = calibration.calibrate(table, 32, counter=gain_counter(table, 32, plain.span_codes,
                                                                 (1, -1)))
    narrow = calibration.calibrate(table, 32, counter=gain_counter(table, 32, plain.span_codes,
                                                                   (-1, 1)))
    assert narrow.pump_code > plain.pump_code > wide.pump_code


# ==============================================================================
# Plant checks
# ==============================================================================

def test_lock_point_known_answer():
    table = linear_table(150e6, 1.80)
    lock_v, kvco = lock_point(table, 8, 32 * p.REF_HZ + 15e6)
    assert lock_v == pytest.approx(0.9 + 0.1, abs=1e-6)
    assert kvco == pytest.approx(150e6, rel=1e-9)
    assert lock_point(table, 8, 32 * p.REF_HZ + 150e6 * 0.5) is None


def test_c3_follows_the_port():
    assert c3_at(0.45, 1.8) == pytest.approx(1.42e-12, rel=1e-9)
    assert c3_at(1.35, 1.8) == pytest.approx(0.93e-12, rel=1e-9)
    assert c3_at(0.45, 1.8) > c3_at(0.9, 1.8) > c3_at(1.35, 1.8)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "TUNING", tmp_path)
    with pytest.raises(pytest.fail.Exception):
        load_table("tt_025C_1v80")
