# ==============================================================================
# test_bringup.py : register header and bring-up code against the model
# ==============================================================================

import ctypes
import math
import pathlib
import re
import shutil

import pytest

from denim import params as p
from denim.calibration import (Calibration, TuningTable, calibrate, calibration_cycles,
                               lock_cycles, lock_outcome, lock_time_us)
from tests.register_plant import ACQUIRE_US, TimedRegisters

ROOT     = pathlib.Path(__file__).resolve().parents[1]
HEADER   = ROOT / "sw" / "denim_tank.h"
API      = ROOT / "sw" / "bringup.h"
SOURCES  = [ROOT / "sw" / "bringup.c", API, HEADER]
LIBRARY  = ROOT / "build" / "sw" / "libdenim_bringup.so"
DOC      = ROOT / "doc" / "registers.rst"
TABLES   = sorted((ROOT / "tests" / "cases" / "tuning").glob("*.csv"))

DEFINE = re.compile(r"^\s*#\s*define\s+(\w+)(?:\s+(\S.*?))?\s*(?://.*)?$")


# ==============================================================================
# Header parsing
# ==============================================================================

def defines(path):
    """Every valued #define of a header as an integer. A value that is not a
    plain literal fails, so the header can't hold a define the test skips."""
    values = {}
    for line in path.read_text().splitlines():
        match = DEFINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if value is None:
            continue
        try:
            values[name] = int(value, 0)
        except ValueError:
            pytest.fail(f"{path.name}: {name} = {value!r} is not an integer literal")
    return values


def return_codes():
    text = API.read_text()
    body = re.search(r"enum\s+denim_return\s*\{(.*?)\};", text, re.S)
    assert body, "bringup.h holds no enum denim_return"
    codes = dict(re.findall(r"DENIM_(\w+)\s*=\s*(\d+)", body.group(1)))
    assert codes, "enum denim_return has no values"
    return {name: int(value) for name, value in codes.items()}


def struct_fields(name):
    body = re.search(r"struct\s+" + name + r"\s*\{(.*?)\};", API.read_text(), re.S)
    assert body, f"bringup.h holds no struct {name}"
    return re.findall(r"(\w+)\s*;", body.group(1))


def register_map():
    """Fields of the map table in doc/registers.rst as
    {(register, field text): (low bit, width, reset)}."""
    lines = DOC.read_text().splitlines()
    heading = next((i for i, line in enumerate(lines) if line.startswith("Address Register")), None)
    assert heading is not None, "no map table in the register document"
    rule = lines[heading - 1]
    spans = [match.span() for match in re.finditer(r"=+", rule)]
    assert len(spans) == 6, f"map table has {len(spans)} columns, expected 6"

    fields, register = {}, None
    for line in lines[heading + 2:]:
        if line.startswith("="):
            break
        cells = [line[begin:end if index < 5 else None].strip()
                 for index, (begin, end) in enumerate(spans)]
        address, name, bits, text, access, reset = cells
        if address:
            register = name
        assert register and bits and text and access, f"unparsed map row {line!r}"
        high, _, low = bits.partition(":")
        low = int(low or high)
        fields[(register, text)] = (low, int(high) - low + 1, int(reset, 0))
    assert fields, "map table has no rows"
    return fields


# header field: register and the start of its field text in the map
FIELDS = {
    "CTRL_ENABLE":      ("CTRL", "enable"),
    "CTRL_N_SELECT":    ("CTRL", "N select"),
    "CTRL_START":       ("CTRL", "start calibration"),
    "CTRL_RELOCK":      ("CTRL", "automatic relock"),
    "STATUS_STATE":     ("STATUS", "sequencer state"),
    "STATUS_LOCKED":    ("STATUS", "locked"),
    "STATUS_LOST":      ("STATUS", "lock lost"),
    "STATUS_DONE":      ("STATUS", "calibration done"),
    "STATUS_FAILED":    ("STATUS", "calibration failed"),
    "STATUS_REASON":    ("STATUS", "failure reason"),
    "STATUS_WARNING":   ("STATUS", "window warning"),
    "STATUS_TRACK_LOW": ("STATUS", "tracker at its low end"),
    "STATUS_TRACK_HIGH": ("STATUS", "tracker at its high end"),
    "STATUS_REF_STOPPED": ("STATUS", "reference stopped"),
    "BAND_VALUE":       ("BAND", "band in use"),
    "BAND_OVERRIDE":    ("BAND", "band override"),
    "PRESET_VALUE":     ("PRESET", "preset code in use"),
    "PRESET_OVERRIDE":  ("PRESET", "preset override"),
    "ICP_VALUE":        ("ICP", "pump code in use"),
    "ICP_OVERRIDE":     ("ICP", "pump code override"),
    "DIVIDER_SWALLOW":  ("DIVIDER", "S in use"),
    "DIVIDER_PROGRAM":  ("DIVIDER", "P in use"),
    "DIVIDER_OVERRIDE": ("DIVIDER", "divider override"),
    "LOCK_CFG_PERSIST": ("LOCK_CFG", "log2 of the lock persistence"),
    "LOCK_CFG_WINDOW":  ("LOCK_CFG", "log2 of the hit window"),
    "LOCK_CFG_LIMIT":   ("LOCK_CFG", "log2 of the hit limit"),
    "LOCK_CFG_TIMEOUT": ("LOCK_CFG", "lock time-out"),
    "COUNT_RESIDUE":    ("COUNT", "residue"),
    "COUNT_EDGES":      ("COUNT", "fb edges"),
}

# field widths that the package gives
WIDTHS = {
    "BAND_VALUE":      p.BAND_BITS,
    "PRESET_VALUE":    p.PRESET_BITS,
    "ICP_VALUE":       p.ICP_BITS,
    "DIVIDER_SWALLOW": p.DIVIDER_BITS,
    "DIVIDER_PROGRAM": p.DIVIDER_BITS,
    "COUNT_RESIDUE":   p.DIVIDER_BITS,
    "COUNT_EDGES":     p.EDGE_BITS,
}

# reset values that the package gives
RESETS = {
    "CTRL":     p.CTRL_RESET,
    "STATUS":   p.STATE_STARTUP,
    "PRESET":   p.SEARCH_PRESET,
    "ICP":      p.ICP_NOMINAL,
    "DIVIDER":  p.PROGRAM << 4 | (p.SWALLOW_N32 if p.CTRL_RESET & 2 else p.SWALLOW_N31),
    "LOCK_CFG": (p.PERSIST_LOG2 | p.HIT_WINDOW_LOG2 << 4 | p.HIT_LIMIT_LOG2 << 8
                 | p.TIMEOUT_US << 12),
}


def map_row(header_field, fields):
    register, start = FIELDS[header_field]
    found = [(name, text) for name, text in fields if name == register and text.startswith(start)]
    assert len(found) == 1, f"{header_field}: {len(found)} map rows match {register} '{start}'"
    return found[0]


def map_field(header_field, fields):
    return fields[map_row(header_field, fields)]


# ==============================================================================
# Header
# ==============================================================================

def test_header_values_match_package():
    values = defines(HEADER)
    fields = register_map()
    unchecked = []
    for name, value in values.items():
        assert name.startswith("DENIM_"), f"{name} lacks the DENIM_ prefix"
        key = name[len("DENIM_"):]
        if key in p.__all__:
            assert value == getattr(p, key), f"{name} = {value}, package {getattr(p, key)}"
        elif key.endswith(("_SHIFT", "_MASK")):
            header_field = key.rsplit("_", 1)[0]
            assert header_field in FIELDS, f"{name} names no field of the map"
            low, width, _ = map_field(header_field, fields)
            expected = low if key.endswith("_SHIFT") else ((1 << width) - 1) << low
            assert value == expected, f"{name} = {value:#x}, map {expected:#x}"
        elif key.endswith("_RESET"):
            register = key[:-len("_RESET")]
            rows = [(low, reset) for (name_, _), (low, _, reset) in fields.items()
                    if name_ == register]
            assert rows, f"{name} names no register of the map"
            expected = sum(reset << low for low, reset in rows)
            assert value == expected, f"{name} = {value:#x}, map {expected:#x}"
            if register in RESETS:
                assert value == RESETS[register], f"{name} = {value:#x}, package {RESETS[register]:#x}"
        else:
            unchecked.append(name)
    assert not unchecked, f"defines with nothing to check against: {unchecked}"


def test_header_covers_map_and_package():
    values = defines(HEADER)
    fields = register_map()

    # every map field, with its package width
    for header_field in FIELDS:
        assert f"DENIM_{header_field}_SHIFT" in values and f"DENIM_{header_field}_MASK" in values
    covered = {map_row(header_field, fields) for header_field in FIELDS}
    assert len(covered) == len(fields), "map rows without a header field"
    for header_field, width in WIDTHS.items():
        _, found, _ = map_field(header_field, fields)
        assert found == width, f"{header_field} is {found} bits, package {width}"
    for header_field in ("BAND_OVERRIDE", "PRESET_OVERRIDE", "ICP_OVERRIDE", "DIVIDER_OVERRIDE"):
        assert values[f"DENIM_{header_field}_SHIFT"] == p.OVERRIDE_BIT

    # states and reasons fit their fields
    state_width = map_field("STATUS_STATE", fields)[1]
    reason_width = map_field("STATUS_REASON", fields)[1]
    for prefix in ("ADDR_", "STATE_", "REASON_"):
        for name in (key for key in p.__all__ if key.startswith(prefix)):
            assert f"DENIM_{name}" in values, f"header lacks DENIM_{name}"
    assert max(getattr(p, k) for k in p.__all__ if k.startswith("STATE_")) < 2 ** state_width
    assert max(getattr(p, k) for k in p.__all__ if k.startswith("REASON_")) < 2 ** reason_width

    # every register address has a reset value
    for name in (key for key in p.__all__ if key.startswith("ADDR_")):
        assert f"DENIM_{name[len('ADDR_'):]}_RESET" in values


def test_header_has_c_linkage_guards():
    text = HEADER.read_text()
    assert re.search(r'#ifdef __cplusplus\s*extern "C" \{\s*#endif', text)
    assert re.search(r"#ifdef __cplusplus\s*\}\s*#endif", text)


# ==============================================================================
# Library
# ==============================================================================

READ  = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint16)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint16, ctypes.c_uint16)
WAIT  = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read16", READ), ("write16", WRITE),
                ("wait_us", WAIT)]


class Result(ctypes.Structure):
    _fields_ = [(name, ctypes.c_int) for name in
                ("state", "locked", "lost", "done", "failed", "reason", "warning", "track_low",
                 "track_high", "ref_stopped", "band", "preset", "pump_code", "program",
                 "swallow")]
    _fields_ += [("count", ctypes.c_uint32), ("polls", ctypes.c_uint32)]


class Settings(ctypes.Structure):
    _fields_ = [(name, ctypes.c_int) for name in
                ("enable", "n_select", "auto_relock", "band_override", "band",
                 "preset_override", "preset", "pump_override", "pump_code", "divider_override",
                 "program", "swallow", "persist_log2", "window_log2", "limit_log2", "timeout_us")]

    def as_dict(self):
        return {name: getattr(self, name) for name, _ in self._fields_}


@pytest.fixture(scope="module")
def library():
    # A missing compiler or library fails the module, never skips it.
    if shutil.which("g++") is None:
        pytest.fail("g++ is not on the path, so the bring-up library can't be built")
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing (make bringup)")
    newest = max(source.stat().st_mtime for source in SOURCES)
    if LIBRARY.stat().st_mtime < newest:
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is older than its sources (make bringup)")

    lib = ctypes.CDLL(str(LIBRARY))
    for name in ("denim_power_up", "denim_relock"):
        getattr(lib, name).argtypes = [ctypes.POINTER(Bus), ctypes.c_int, ctypes.POINTER(Result)]
        getattr(lib, name).restype = ctypes.c_int
    for name in ("denim_read_status", "denim_clear_events"):
        getattr(lib, name).argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Result)]
        getattr(lib, name).restype = ctypes.c_int
    lib.denim_write_settings.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Settings)]
    lib.denim_write_settings.restype = ctypes.c_int
    lib.denim_read_settings.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Settings)]
    lib.denim_read_settings.restype = ctypes.c_int
    lib.denim_calibration_cycles.argtypes = []
    lib.denim_calibration_cycles.restype = ctypes.c_uint32
    lib.denim_poll_limit.argtypes = [ctypes.c_int, ctypes.c_int]
    lib.denim_poll_limit.restype = ctypes.c_uint32
    return lib


CODES = return_codes()
API_VALUES = defines(API)


class Chip:
    """The C code on a timed model plant. An exception in a callback is kept
    and raised after the call, because ctypes would otherwise print it and
    hand 0 back to the C code."""

    def __init__(self, lib, plant):
        self.lib = lib
        self.plant = plant
        self.errors = []
        self.callbacks = (READ(self._guard(lambda _, address: plant.read16(address))),
                          WRITE(self._guard(lambda _, address, value: plant.write16(address, value))),
                          WAIT(self._guard(lambda _, us: plant.wait_us(us))))
        self.bus = Bus(None, *self.callbacks)

    def _guard(self, function):
        def call(*args):
            try:
                return function(*args) or 0
            except Exception as error:
                self.errors.append(error)
                return 0
        return call

    def _call(self, name, *args):
        code = getattr(self.lib, name)(ctypes.byref(self.bus), *args)
        if self.errors:
            raise self.errors[0]
        return code

    def power_up(self, n):
        result = Result()
        return self._call("denim_power_up", n, ctypes.byref(result)), result

    def relock(self, n):
        result = Result()
        return self._call("denim_relock", n, ctypes.byref(result)), result

    def read_status(self):
        result = Result()
        return self._call("denim_read_status", ctypes.byref(result)), result

    def clear_events(self):
        result = Result()
        return self._call("denim_clear_events", ctypes.byref(result)), result

    def read_settings(self):
        settings = Settings()
        assert self._call("denim_read_settings", ctypes.byref(settings)) == CODES["OK"]
        return settings

    def write_settings(self, settings):
        return self._call("denim_write_settings", ctypes.byref(settings))

    def change_settings(self, **changes):
        settings = self.read_settings()
        for name, value in changes.items():
            setattr(settings, name, value)
        assert self.write_settings(settings) == CODES["OK"]


def table(path):
    return TuningTable.from_csv(path)


def scaled_table(path, factor):
    base = TuningTable.from_csv(path)
    return TuningTable(base.vdd, lambda band, vctrl_v: factor * base.frequency(band, vctrl_v))


def assert_matches_model(result, expected):
    assert (result.band, result.preset, result.pump_code) == \
        (expected.band, expected.preset_code, expected.pump_code)


def assert_is_last_window(result, expected):
    assert result.count == expected.counts[-1][-1]


def full_calibration():
    windows = ([("band", p.SEARCH_CYCLES)] * p.BAND_BITS
               + [("preset", p.SEARCH_CYCLES)] * p.PRESET_BITS * (1 + p.BAND_RETRIES)
               + [("end", p.SEARCH_CYCLES)] + [("gain", p.GAIN_CYCLES)] * 2)
    return Calibration(0, 0, 0.0, (0, 0), 1, p.ICP_NOMINAL, False, "", p.REASON_NONE,
                       windows, [])


# ==============================================================================
# Binding and poll limit
# ==============================================================================

def test_structures_follow_header():
    assert [name for name, _ in Result._fields_] == struct_fields("denim_result")
    assert [name for name, _ in Settings._fields_] == struct_fields("denim_settings")
    assert [name for name, _ in Bus._fields_] == ["context", "read16", "write16", "wait_us"]


def test_calibration_bound_is_the_longest_calibration(library):
    bound = library.denim_calibration_cycles()
    assert bound == calibration_cycles(full_calibration())
    for path in TABLES:
        for n in (31, 32):
            assert calibration_cycles(calibrate(table(path), n)) <= bound


@pytest.mark.parametrize("timeout_us", [0, 1, p.TIMEOUT_US, 15])
@pytest.mark.parametrize("from_reset", [0, 1])
def test_poll_limit_follows_timeout_field(library, timeout_us, from_reset):
    limit = library.denim_poll_limit(timeout_us, from_reset)
    longest = (library.denim_calibration_cycles() + p.LOCK_LATENCY_CYCLES
               + from_reset * p.STARTUP_CYCLES + timeout_us * p.CYCLES_PER_US)
    spent = limit * API_VALUES["DENIM_POLL_US"] * p.CYCLES_PER_US
    assert longest <= spent <= longest + (API_VALUES["DENIM_POLL_MARGIN_US"] + 1) * p.CYCLES_PER_US
    assert limit - library.denim_poll_limit(0, from_reset) == timeout_us


# ==============================================================================
# Power-up and relock
# ==============================================================================

@pytest.mark.parametrize("n", [31, 32])
@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_power_up_locks(library, path, n):
    plant = TimedRegisters(table(path))
    chip = Chip(library, plant)
    code, result = chip.power_up(n)
    expected = calibrate(table(path), n)

    assert lock_outcome(table(path), n, expected) == "locked"
    assert code == CODES["OK"]
    assert (result.state, result.locked, result.failed, result.reason) == (p.STATE_LOCKED, 1, 0, 0)
    assert_matches_model(result, expected)
    assert_is_last_window(result, expected)
    assert (result.program, 2 * result.program + result.swallow) == (p.PROGRAM, n)

    # one calibration after the start-up wait, seen at the first poll after lock
    assert result.polls == math.ceil(lock_time_us(table(path), n, acquire_us=ACQUIRE_US))
    assert result.polls <= library.denim_poll_limit(p.TIMEOUT_US, 1)
    assert not any(address == p.ADDR_CTRL and value & 4 for address, value in plant.writes)


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_power_up_after_startup_wait(library, path):
    plant = TimedRegisters(table(path))
    plant.wait_us(50)
    assert plant.registers.state == p.STATE_LOCKED and plant.registers.swallow == p.SWALLOW_N32

    code, result = Chip(library, plant).power_up(31)
    expected = calibrate(table(path), 31)
    assert code == CODES["OK"] and result.locked == 1
    assert_matches_model(result, expected)
    assert result.swallow == p.SWALLOW_N31


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_power_up_as_startup_wait_ends(library, path):
    # STATUS reads STARTUP, and the wait ends during the next two reads.
    plant = TimedRegisters(table(path), access_cycles=2)
    plant.advance(p.STARTUP_CYCLES - 3)
    chip = Chip(library, plant)
    code, result = chip.power_up(31)
    expected = calibrate(table(path), 31)

    assert code == CODES["OK"] and result.locked == 1
    assert_matches_model(result, expected)
    assert result.swallow == p.SWALLOW_N31
    starts = [value for address, value in plant.writes if address == p.ADDR_CTRL and value & 4]
    assert len(starts) == 1


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_relock_31_to_32(library, path):
    plant = TimedRegisters(table(path))
    chip = Chip(library, plant)
    assert chip.power_up(31)[0] == CODES["OK"]
    code, result = chip.relock(32)
    expected = calibrate(table(path), 32)

    assert code == CODES["OK"]
    assert (result.state, result.locked, result.swallow) == (p.STATE_LOCKED, 1, p.SWALLOW_N32)
    assert_matches_model(result, expected)
    assert_is_last_window(result, expected)

    # the first poll after the new lock, none taken from the old one
    cycles = calibration_cycles(expected) + lock_cycles(ACQUIRE_US)
    assert result.polls == math.ceil(cycles / p.CYCLES_PER_US)


def test_bad_arguments_write_nothing(library):
    plant = TimedRegisters(table(TABLES[0]))
    chip = Chip(library, plant)
    assert chip.power_up(33)[0] == CODES["BAD_ARGUMENT"]
    assert chip.relock(30)[0] == CODES["BAD_ARGUMENT"]
    settings = chip.read_settings()
    settings.pump_code = 64
    assert chip.write_settings(settings) == CODES["BAD_ARGUMENT"]
    settings.pump_code, settings.timeout_us = 32, -1
    assert chip.write_settings(settings) == CODES["BAD_ARGUMENT"]
    assert plant.writes == []


# ==============================================================================
# Failures and time-outs
# ==============================================================================

@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_divider_override_above_bank_fails(library, path):
    plant = TimedRegisters(table(path))
    chip = Chip(library, plant)
    chip.change_settings(divider_override=1, program=p.PROGRAM, swallow=15)
    code, result = chip.power_up(32)
    expected = calibrate(table(path), 2 * p.PROGRAM + 15)

    assert expected.reason_code == p.REASON_ABOVE_BANK
    assert code == CODES["FAILED"]
    assert (result.state, result.failed, result.reason) == (p.STATE_FAILED, 1, expected.reason_code)
    assert (result.locked, result.program, result.swallow) == (0, p.PROGRAM, 15)


@pytest.mark.parametrize("factor, reason", [(0.8, p.REASON_ABOVE_BANK),
                                            (1.25, p.REASON_BELOW_BANK)])
@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_table_out_of_reach_fails(library, path, factor, reason):
    plant_table = scaled_table(path, factor)
    for n in (31, 32):
        assert calibrate(plant_table, n).reason_code == reason

    plant = TimedRegisters(plant_table)
    chip = Chip(library, plant)
    code, result = chip.power_up(31)
    assert code == CODES["FAILED"]
    assert (result.state, result.failed, result.reason, result.locked) == \
        (p.STATE_FAILED, 1, reason, 0)

    code, result = chip.relock(32)
    assert code == CODES["FAILED"] and result.reason == reason and result.locked == 0


@pytest.mark.parametrize("timeout_us", [p.TIMEOUT_US, 15])
def test_lock_never_comes(library, timeout_us):
    plant = TimedRegisters(table(TABLES[0]), acquisition="stuck")
    chip = Chip(library, plant)
    chip.change_settings(timeout_us=timeout_us)
    limit = library.denim_poll_limit(timeout_us, 1)

    reads = plant.status_reads
    code, result = chip.power_up(31)
    assert code == CODES["TIMEOUT"]
    assert result.polls == limit
    assert plant.status_reads - reads == limit + 1
    assert (result.state, result.locked, result.failed) == (p.STATE_ACQUIRE, 0, 0)

    reads = plant.status_reads
    code, result = chip.relock(32)
    assert code == CODES["TIMEOUT"]
    assert result.polls == plant.status_reads - reads == library.denim_poll_limit(timeout_us, 0)
    assert result.locked == 0


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_chip_timeout_is_a_failure(library, path):
    plant = TimedRegisters(table(path), acquisition="never")
    chip = Chip(library, plant)
    code, result = chip.power_up(32)
    assert code == CODES["FAILED"]
    assert (result.state, result.failed, result.reason, result.locked) == \
        (p.STATE_FAILED, 1, p.REASON_TIMEOUT, 0)

    # the time-out after release, in polls of the chip's own span
    cycles = (p.STARTUP_CYCLES + calibration_cycles(calibrate(table(path), 32))
              + p.LOCK_TIMEOUT + 1)
    assert result.polls == math.ceil(cycles / p.CYCLES_PER_US)


def test_short_timeout_field_fails_a_good_lock(library):
    # One microsecond is shorter than the lock persistence of 256 cycles.
    plant = TimedRegisters(table(TABLES[0]))
    chip = Chip(library, plant)
    assert chip.power_up(31)[0] == CODES["OK"]
    chip.change_settings(timeout_us=1)
    code, result = chip.relock(32)
    assert code == CODES["FAILED"]
    assert (result.reason, result.locked) == (p.REASON_TIMEOUT, 0)

    chip.change_settings(timeout_us=p.TIMEOUT_US)
    assert chip.relock(32)[0] == CODES["OK"]


def test_loss_after_lock(library):
    plant = TimedRegisters(table(TABLES[0]), lose_after_us=0)
    code, result = Chip(library, plant).power_up(31)
    assert code == CODES["LOST"]
    assert (result.state, result.locked, result.lost) == (p.STATE_LOST, 0, 1)


def test_power_up_keeps_automatic_relock(library):
    plant = TimedRegisters(table(TABLES[0]), lose_after_us=5)
    chip = Chip(library, plant)
    chip.change_settings(auto_relock=1)
    code, result = chip.power_up(31)
    assert code == CODES["OK"] and result.locked == 1
    assert chip.read_settings().auto_relock == 1

    # the loss 5 us after lock, and the chip's own relock
    plant.wait_us(40)
    assert plant.losses == 0
    code, result = chip.read_status()
    assert (result.state, result.locked, result.swallow) == (p.STATE_LOCKED, 1, p.SWALLOW_N31)


# ==============================================================================
# Read-back
# ==============================================================================

def test_read_back_every_rw_field(library):
    plant = TimedRegisters(table(TABLES[0]))
    chip = Chip(library, plant)
    assert chip.power_up(32)[0] == CODES["OK"]
    model = plant.registers

    # DIVIDER reads P and S in use, which a calibration takes from the override.
    first = dict(enable=1, n_select=0, auto_relock=1, band_override=1, band=0xA,
                 preset_override=1, preset=0x5, pump_override=1, pump_code=0x2B,
                 divider_override=1, program=0xC, swallow=0x3, persist_log2=0x9,
                 window_log2=0x7, limit_log2=0x3, timeout_us=0xE)
    lowest = {name: 0 for name, _ in Settings._fields_}
    lowest.update(enable=1, band_override=1, preset_override=1, pump_override=1,
                  divider_override=1, program=1)
    highest = dict(enable=1, n_select=1, auto_relock=1, band_override=1, band=0xF,
                   preset_override=1, preset=0xF, pump_override=1, pump_code=0x3F,
                   divider_override=1, program=0xF, swallow=0xF, persist_log2=0xF,
                   window_log2=0xF, limit_log2=0xF, timeout_us=0xF)
    for values in (first, lowest, highest):
        in_use = dict(values, program=model.program, swallow=model.swallow)
        assert chip.write_settings(Settings(**values)) == CODES["OK"]
        assert chip.read_settings().as_dict() == in_use

        code = chip.relock(32 if values["n_select"] else 31)[0]
        assert code in (CODES["OK"], CODES["FAILED"])
        assert chip.read_settings().as_dict() == values

    # overrides cleared: the codes in use of the last calibration
    cleared = dict(first, band_override=0, preset_override=0, pump_override=0,
                   divider_override=0, timeout_us=p.TIMEOUT_US)
    assert chip.write_settings(Settings(**cleared)) == CODES["OK"]
    assert chip.relock(31)[0] == CODES["OK"]
    read = chip.read_settings()
    assert (read.band, read.preset, read.pump_code) == \
        (model.calibrated[p.ADDR_BAND], model.calibrated[p.ADDR_PRESET],
         model.calibrated[p.ADDR_ICP])
    assert (read.program, read.swallow) == (p.PROGRAM, p.SWALLOW_N31)
    assert (read.band_override, read.preset_override, read.pump_override,
            read.divider_override) == (0, 0, 0, 0)

    # enable low
    assert chip.write_settings(Settings(**dict(cleared, enable=0))) == CODES["OK"]
    plant.wait_us(1)
    assert chip.read_settings().enable == 0
    assert chip.read_status()[1].state == p.STATE_IDLE


@pytest.mark.parametrize("acquisition", ["qualify", "never"])
@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_read_back_every_r_field(library, path, acquisition):
    plant = TimedRegisters(table(path), acquisition=acquisition)
    chip = Chip(library, plant)
    chip.power_up(31)
    code, result = chip.read_status()
    model = plant.registers
    assert code == CODES["OK"]
    assert (result.state, result.locked, result.lost, result.done, result.failed, result.reason) \
        == (model.state, model.locked, model.lost, model.done, model.failed, model.reason)
    assert (result.band, result.preset, result.pump_code) == \
        (model.calibrated[p.ADDR_BAND], model.calibrated[p.ADDR_PRESET],
         model.calibrated[p.ADDR_ICP])
    assert (result.warning, result.track_low, result.track_high, result.ref_stopped) == \
        (model.warning, model.track_low, model.track_high, model.ref_stopped)
    assert (result.program, result.swallow, result.count) == \
        (model.program, model.swallow, model.last_count)
    assert result.polls == 0


# ==============================================================================
# Lock policy
# ==============================================================================

EVENT_MASK = 0xF << 11


class EventRegisters(TimedRegisters):
    """The timed model with events after lock, each (microseconds after lock,
    action on the model's registers). A railed plant holds vctrl outside the
    window from the release, so the chip's own time-out ends its calibration.
    Every STATUS value read is kept."""

    def __init__(self, table, events=(), railed=False, **options):
        self.events = sorted(events, key=lambda event: event[0])
        self.railed = railed
        self.status_values = []
        super().__init__(table, **options)

    def _acquire(self, result, n):
        if not self.railed:
            return super()._acquire(result, n)
        self.acquire_cycles = (self.registers.lock_cfg >> 12 & 0xF) * p.CYCLES_PER_US + 1
        return "lost"

    def _status(self):
        return super()._status() | self.registers.read(p.ADDR_STATUS) & EVENT_MASK

    def _advance(self, target):
        while self.events and self.registers.state == p.STATE_LOCKED and self.segments:
            at = self.end + math.ceil(self.events[0][0] * p.CYCLES_PER_US)
            if at > target:
                break
            self.now = at
            calibration = self.registers.calibration
            self.events.pop(0)[1](self.registers)
            if self.registers.calibration is not calibration:
                self._schedule(at, startup=False)
        super()._advance(target)

    def read16(self, address):
        value = super().read16(address)
        if address == p.ADDR_STATUS:
            self.status_values.append(value)
        return value


def window_exit(registers):
    registers.window_exit()


def high_end(registers):
    registers.range_end(high=True)


def reference_stop(registers):
    registers.reference_stopped()


def railed_after_lock(registers):
    registers.window_exit()
    registers.lose_lock()


@pytest.mark.parametrize("n", [31, 32])
@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_lock_bit_low_until_first_lock(library, path, n):
    # div_en follows the lock bit, so no poll before lock may show it
    plant = EventRegisters(table(path))
    code, result = Chip(library, plant).power_up(n)
    assert code == CODES["OK"]
    states = [value & 0xF for value in plant.status_values]
    first = states.index(p.STATE_LOCKED)
    assert all(not value >> 4 & 1 for value in plant.status_values[:first])
    assert plant.status_values[first] >> 4 & 1
    assert (result.warning, result.track_low, result.track_high, result.ref_stopped) == \
        (0, 0, 0, 0)


def test_short_window_exit_reports_nothing(library):
    # fewer low samples than the filter count raise no event in the logic
    plant = EventRegisters(table(TABLES[0]))
    chip = Chip(library, plant)
    assert chip.power_up(32)[0] == CODES["OK"]
    plant.wait_us(20)
    code, result = chip.read_status()
    assert (result.state, result.locked, result.lost, result.warning) == (p.STATE_LOCKED, 1, 0, 0)


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_window_warning_keeps_lock(library, path):
    # a drift to the window edge while the tracker pulls vctrl back
    plant = EventRegisters(table(path), events=[(1.0, window_exit)])
    chip = Chip(library, plant)
    assert chip.power_up(32)[0] == CODES["OK"]
    plant.wait_us(5)
    code, result = chip.read_status()
    assert code == CODES["OK"]
    assert (result.state, result.locked, result.lost, result.warning) == (p.STATE_LOCKED, 1, 0, 1)

    # read and clear, then the bit reads 0 with lock still held
    code, result = chip.clear_events()
    assert code == CODES["OK"] and result.warning == 1
    assert plant.writes[-1] == (p.ADDR_STATUS, 1 << 11)
    code, result = chip.read_status()
    assert (result.locked, result.warning) == (1, 0)


def test_warning_during_lock_returns_ok(library):
    plant = EventRegisters(table(TABLES[0]), events=[(0.0, window_exit)])
    code, result = Chip(library, plant).power_up(31)
    assert code == CODES["OK"]
    assert (result.locked, result.lost, result.warning) == (1, 0, 1)


def test_tracker_range_end(library):
    plant = EventRegisters(table(TABLES[0]), events=[(0.0, high_end)])
    code, result = Chip(library, plant).power_up(32)
    assert code == CODES["OK"]
    assert (result.locked, result.track_low, result.track_high, result.warning) == (1, 0, 1, 0)


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_reference_stopped_while_locked(library, path):
    plant = EventRegisters(table(path), events=[(0.0, reference_stop)])
    code, result = Chip(library, plant).power_up(32)
    assert code == CODES["LOST"]
    assert (result.state, result.locked, result.lost, result.ref_stopped) == \
        (p.STATE_LOST, 0, 1, 1)


def test_reference_stopped_later_then_cleared(library):
    plant = EventRegisters(table(TABLES[0]), events=[(3.0, reference_stop)])
    chip = Chip(library, plant)
    assert chip.power_up(31)[0] == CODES["OK"]
    plant.wait_us(10)
    code, result = chip.clear_events()
    assert (result.state, result.lost, result.ref_stopped) == (p.STATE_LOST, 1, 1)
    code, result = chip.read_status()
    assert (result.lost, result.ref_stopped) == (1, 0)


def test_railed_after_lock_is_a_loss(library):
    plant = EventRegisters(table(TABLES[0]), events=[(0.0, railed_after_lock)])
    code, result = Chip(library, plant).power_up(32)
    assert code == CODES["LOST"]
    assert (result.state, result.locked, result.lost, result.warning) == (p.STATE_LOST, 0, 1, 1)


@pytest.mark.parametrize("path", TABLES, ids=[path.stem for path in TABLES])
def test_railed_from_release_fails_on_timeout(library, path):
    plant = EventRegisters(table(path), railed=True)
    code, result = Chip(library, plant).power_up(32)
    assert code == CODES["FAILED"]
    assert (result.state, result.reason, result.locked, result.lost, result.warning) == \
        (p.STATE_FAILED, p.REASON_TIMEOUT, 0, 0, 1)
    assert all(not value >> 4 & 1 for value in plant.status_values)


def test_events_survive_a_relock(library):
    plant = EventRegisters(table(TABLES[0]), events=[(0.0, window_exit)])
    chip = Chip(library, plant)
    assert chip.power_up(31)[0] == CODES["OK"]
    code, result = chip.relock(32)
    assert code == CODES["OK"] and (result.locked, result.warning) == (1, 1)
    assert not any(address == p.ADDR_STATUS for address, _ in plant.writes)


def test_clear_events_bad_arguments(library):
    chip = Chip(library, EventRegisters(table(TABLES[0])))
    assert chip.lib.denim_clear_events(ctypes.byref(chip.bus), None) == CODES["BAD_ARGUMENT"]

