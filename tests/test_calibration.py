# ==============================================================================
# test_calibration.py : known answers of the calibration rule and registers
# ==============================================================================

import math

import pytest

from denim import calibration, params
from denim import params as p
from denim.calibration import CalibrationError, TuningTable, calibrate
from tests.logic import synthetic_tuning

REF = p.REF_HZ
VDD = 1.8


# ==============================================================================
# Plants
# ==============================================================================

def linear_table(kvco_hz_per_v, centre_hz=3.9e9, step=0.0138, vdd=VDD):
    def frequency(band, vctrl_v):
        return centre_hz * (1 + step) ** (band - 7) + kvco_hz_per_v * (vctrl_v - vdd / 2)
    return TuningTable(vdd, frequency)


def table_locking_at(n, band, preset, kvco_hz_per_v=150e6, vdd=VDD):
    """Linear table whose target sits exactly on one band's preset voltage."""
    step = 0.0138
    target = n * REF
    voltage = calibration.preset_voltage(preset, vdd)

    def frequency(b, vctrl_v):
        return target * (1 + step) ** (b - band) + kvco_hz_per_v * (vctrl_v - voltage)
    return TuningTable(vdd, frequency)


def counters(frequency_hz, n, cycles, start_state, reset=True, program=p.PROGRAM):
    """Program counter counting prescaler cycles down from P to 1, from the
    state it held or loaded by the window reset. Returns fb edges and residue."""
    state = program if reset else start_state
    edges = 0
    for _ in range(calibration.ideal_count(frequency_hz, n, cycles, program)):
        state -= 1
        if state == 0:
            state = program
            edges += 1
    return edges, state


# ==============================================================================
# Counts
# ==============================================================================

@pytest.mark.parametrize("n", [31, 32])
def test_exact_target_counts_64_p(n):
    assert calibration.ideal_count(n * REF, n, p.SEARCH_CYCLES) == 64 * p.PROGRAM
    assert calibration.ideal_count(n * REF, n, p.GAIN_CYCLES) == 512 * p.PROGRAM


@pytest.mark.parametrize("n", [31, 32])
@pytest.mark.parametrize("start_state", [1, 7, 14])
def test_count_from_edges_and_residue(n, start_state):
    edges, residue = counters(n * REF, n, p.SEARCH_CYCLES, start_state)
    assert edges * p.PROGRAM + p.PROGRAM - residue == 64 * p.PROGRAM
    edges, residue = counters(n * REF * 1.01, n, p.SEARCH_CYCLES, start_state)
    assert edges * p.PROGRAM + p.PROGRAM - residue == 969
    edges, residue = counters(n * REF, n, p.SEARCH_CYCLES, start_state, reset=False)
    assert edges * p.PROGRAM + p.PROGRAM - residue != 64 * p.PROGRAM


@pytest.mark.parametrize("n", [31, 32])
def test_known_gain_gives_delta_count(n):
    kvco = 150e6
    result = calibrate(table_locking_at(n, 7, 7, kvco), n)
    low, high = result.span_codes
    delta_f = kvco * (high - low) * VDD / 30
    expected = delta_f * p.GAIN_CYCLES / REF * p.PROGRAM / n
    assert abs(result.delta_count - expected) <= 1


def test_count_scale_is_program_over_n():
    # a scale of 2 counts per VDD cycle pair would be 3 to 6 % off
    n = 31
    count = calibration.ideal_count(4.0e9, n, p.GAIN_CYCLES)
    assert count == math.floor(4.0e9 * p.PROGRAM / n * p.GAIN_CYCLES / REF)
    assert abs(count - 4.0e9 / 2 * p.GAIN_CYCLES / REF) > 0.03 * count


# ==============================================================================
# Trim
# ==============================================================================

def test_trim_constant_from_the_loop_design():
    ratio = 12.5e-6 * 10.6e3 / 1.8
    value = (2 * math.pi * 3.0e6 * 20 * 512 * 15) / (125e6 * ratio * 30 * 19)
    assert params.TRIM_CONSTANT == round(value) == 552


def test_code_32_at_typical_gain():
    result = calibrate(table_locking_at(32, 7, 7, 150e6), 32)
    assert result.span_codes == (5, 9)
    assert result.pump_code == 32


@pytest.mark.parametrize("kvco, code", [(80e6, 60), (250e6, 19)])
def test_code_follows_gain(kvco, code):
    result = calibrate(table_locking_at(32, 7, 7, kvco), 32)
    assert abs(result.pump_code - code) <= 1


@pytest.mark.parametrize("kvco, code", [(60e6, p.ICP_MAX), (600e6, p.ICP_MIN)])
def test_code_clamped(kvco, code):
    assert calibrate(table_locking_at(32, 7, 7, kvco), 32).pump_code == code


@pytest.mark.parametrize("preset, span", [(0, (0, 2)), (1, (0, 3)),
                                          (14, (12, 15)), (15, (13, 15))])
def test_clamped_span_divides_by_span_used(preset, span):
    # End band 0 or 15 holds a preset near the ladder end without a band move.
    band = 0 if preset < 8 else p.BANDS - 1
    table = table_locking_at(32, band, preset, 150e6)
    result = calibrate(table, 32, preset_override=preset, band_override=band)
    assert result.span_codes == span
    assert abs(result.pump_code - 32) <= 1
    if span == (0, 2):
        # dividing by the nominal span would double the code
        assert calibration.pump_code(result.delta_count, 2 * p.SPAN_CODES) == p.ICP_MAX


def test_no_gain_fails():
    table = TuningTable(VDD, lambda band, v: 3.9e9 * (1 + 0.0138) ** (band - 7))
    result = calibrate(table, 31)
    assert result.failed and result.reason_code == p.REASON_NO_GAIN


# ==============================================================================
# Searches
# ==============================================================================

def test_successive_search_nearest():
    counts = {code: 900 + 8 * code for code in range(16)}
    measured = []

    def measure(code):
        measured.append(code)
        return counts[code]
    assert calibration.successive_search(measure, 959) == 7
    assert measured == [8, 4, 6, 7]
    assert calibration.successive_search(measure, 963) == 8
    # a tie keeps the code measured first
    assert calibration.successive_search(measure, 960) == 8


def test_successive_search_all_fast_gives_zero():
    assert calibration.successive_search(lambda code: 2000, 960) == 0
    assert calibration.successive_search(lambda code: 10 * code, 960) == 15


@pytest.mark.parametrize("corner", sorted(synthetic_tuning.CORNERS))
@pytest.mark.parametrize("n", [31, 32])
def test_synthetic_corners_lock_inside_reserve(corner, n):
    table = synthetic_tuning.table(corner)
    result = calibrate(table, n)
    assert not result.failed
    assert p.RESERVE_CODES <= result.preset_code <= p.PRESET_CODES - 1 - p.RESERVE_CODES
    assert table.frequency(result.band, table.vdd / 4) < n * REF < table.frequency(
        result.band, 3 * table.vdd / 4)


def test_adjacent_band_taken_near_window_edge():
    # At 60 MHz/V a band step is 15 presets, so the band found at the search
    # preset locks at code 1 and the band below is taken, once.
    result = calibrate(table_locking_at(32, 6, 1, 60e6), 32)
    assert [kind for kind, _ in result.windows].count("preset") == 8
    assert result.band == 5 and result.preset_code == 15 and not result.failed


@pytest.mark.parametrize("beyond_hz", [1e6, 5e6, 30e6])
def test_target_beyond_top_band(beyond_hz):
    base = synthetic_tuning.table("tt_025C_1v80")
    scale = (32 * REF - beyond_hz) / base.frequency(15, 3 * VDD / 4)
    table = TuningTable(VDD, lambda band, v: scale * base.frequency(band, v))
    result = calibrate(table, 32)
    assert result.band == 15
    if beyond_hz >= 5e6:
        assert result.failed and result.reason_code == p.REASON_ABOVE_BANK
    assert calibration.lock_outcome(table, 32, result) == "lost"


@pytest.mark.parametrize("beyond_hz", [5e6, 30e6])
def test_target_beyond_bottom_band(beyond_hz):
    base = synthetic_tuning.table("tt_025C_1v80")
    scale = (31 * REF + beyond_hz) / base.frequency(0, VDD / 4)
    table = TuningTable(VDD, lambda band, v: scale * base.frequency(band, v))
    result = calibrate(table, 31)
    assert result.band == 0 and result.failed and result.reason_code == p.REASON_BELOW_BANK


# ==============================================================================
# Tables, parameters, lock time
# ==============================================================================

def test_csv_round_trip():
    table = TuningTable.from_csv(synthetic_tuning.FOLDER / "tt_025C_1v80.csv")
    assert table.vdd == pytest.approx(1.8)
    direct = synthetic_tuning.table("tt_025C_1v80")
    assert table.frequency(9, 0.75) == pytest.approx(direct.frequency(9, 0.75), rel=1e-4)


def test_csv_title_line(tmp_path):
    text = (synthetic_tuning.FOLDER / "tt_025C_1v80.csv").read_text().splitlines()[1:]
    path = tmp_path / "titled.csv"
    path.write_text("\n".join(["generated by a tool, not measured"] + text) + "\n")
    assert TuningTable.from_csv(path).vdd == pytest.approx(1.8)


def test_csv_repeated_end_points(tmp_path):
    text = (synthetic_tuning.FOLDER / "tt_025C_1v80.csv").read_text().splitlines()
    repeated = [line for line in text if line.startswith("3,0,") or line.startswith("3,15,")]
    path = tmp_path / "repeated.csv"
    path.write_text("\n".join(text + repeated) + "\n")
    assert TuningTable.from_csv(path).frequency(3, 0.45) == pytest.approx(
        synthetic_tuning.table("tt_025C_1v80").frequency(3, 0.45), rel=1e-6)


@pytest.mark.parametrize("text", ["", "band,vctrl_v\n0,0.4\n",
                                  "band,vctrl_v,frequency_hz\n0,0.4,x\n",
                                  "band,vctrl_v,frequency_hz\n0,0.4,4e9\n0,0.5,4.1e9\n"])
def test_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(CalibrationError):
        TuningTable.from_csv(path)


def test_parameter_parser():
    values = params.parse("localparam int A = 3;\nlocalparam real B = A / 2.0;\n"
                          "localparam int C = A / 2; localparam int D = int'(B + 1.0);\n"
                          "localparam int E = 'h1F; localparam int F = 2 ** A;")
    assert values == {"A": 3, "B": 1.5, "C": 1, "D": 3, "E": 31, "F": 8}
    with pytest.raises(params.ParameterError):
        params.parse("localparam int A = B + 1;")
    with pytest.raises(params.ParameterError):
        params.parse("parameter A = 1;")


def test_lock_time_budget():
    table = synthetic_tuning.table("tt_025C_1v80")
    assert 19 < calibration.lock_time_us(table, 31) < 30
    base = synthetic_tuning.table("tt_025C_1v80")
    far = TuningTable(VDD, lambda band, v: 0.5 * base.frequency(band, v))
    assert calibration.lock_time_us(far, 31) == math.inf


# ==============================================================================
# Registers
# ==============================================================================

def test_registers_after_power_up():
    table = synthetic_tuning.table("tt_025C_1v80")
    registers = calibration.Registers(table)
    result = calibrate(table, 32)
    assert registers.read(p.ADDR_CTRL) == p.CTRL_RESET
    status = registers.read(p.ADDR_STATUS)
    assert status & 0xF == p.STATE_LOCKED and status >> 4 & 1 and status >> 6 & 1
    assert registers.read(p.ADDR_BAND) == result.band
    assert registers.read(p.ADDR_PRESET) == result.preset_code
    assert registers.read(p.ADDR_ICP) == result.pump_code
    assert registers.read(p.ADDR_DIVIDER) == 15 << 4 | 2
    assert registers.read(p.ADDR_LOCK_CFG) == 0xA468


def test_registers_relock_31_to_32():
    table = synthetic_tuning.table("ss_125C_1v71")
    registers = calibration.Registers(table)
    registers.write(p.ADDR_CTRL, 0x1 | 0x4)
    assert registers.read(p.ADDR_DIVIDER) == 15 << 4 | 1
    assert registers.read(p.ADDR_BAND) == calibrate(table, 31).band
    registers.write(p.ADDR_CTRL, 0x3 | 0x4)
    assert registers.read(p.ADDR_DIVIDER) == 15 << 4 | 2
    assert registers.read(p.ADDR_BAND) == calibrate(table, 32).band
    assert registers.read(p.ADDR_STATUS) & 0x1F == p.STATE_LOCKED | 0x10


def test_registers_unreachable_target():
    base = synthetic_tuning.table("tt_025C_1v80")
    table = TuningTable(VDD, lambda band, v: 0.9 * base.frequency(band, v))
    registers = calibration.Registers(table)
    status = registers.read(p.ADDR_STATUS)
    assert status & 0xF == p.STATE_FAILED
    assert not status >> 4 & 1 and status >> 7 & 1
    assert status >> 8 & 7 == p.REASON_ABOVE_BANK


def test_register_override():
    table = synthetic_tuning.table("tt_025C_1v80")
    registers = calibration.Registers(table)
    registers.write(p.ADDR_ICP, 1 << 8 | 40)
    assert registers.read(p.ADDR_ICP) == 1 << 8 | 40
    registers.write(p.ADDR_CTRL, 0x3 | 0x4)
    assert registers.read(p.ADDR_ICP) == 1 << 8 | 40
    registers.write(p.ADDR_ICP, 0)
    registers.write(p.ADDR_CTRL, 0x3 | 0x4)
    assert registers.read(p.ADDR_ICP) == calibrate(table, 32).pump_code
