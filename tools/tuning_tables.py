#!/usr/bin/env python3
# =============================================================================
# tuning_tables.py : writes the oscillator's tuning tables under tests/cases
# =============================================================================

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import vcolib  # noqa: E402
from denim import tracking  # noqa: E402

OUTPUT   = ROOT / "tests" / "cases" / "tuning"
TRACKED  = ROOT / "tests" / "cases" / "tuning_temperature"
CONFIG   = ROOT / "build" / "dev" / "tuning.toml"
RUNS     = ROOT / "build" / "tuning"
PARTS    = ROOT / "signoff" / "parts"
PARALLEL = 3      # ngspice processes at once

# Name, signoff corner, supply and temperature overrides
CONDITIONS = {
    "tt_025C_1v80": ("tt_025C_1v80", None, None),
    "ss_125C_1v71": ("ss_125C_1v71", None, None),
    "ff_n40C_1v89": ("ff_n40C_1v89", None, None),
    "tt_n40C_1v71": ("tt_025C_1v80", 1.71, -40.0),
    "tt_125C_1v71": ("tt_025C_1v80", 1.71, 125.0),
}

# Tables with the vtrack dimension: tt at five temperatures and both
# supply ends, ss and ff at the temperature ends
TEMPERATURES = (-40.0, 0.0, 25.0, 85.0, 125.0)
SUPPLIES     = (1.71, 1.89)
PROCESSES    = {"tt": "tt_025C_1v80", "ss": "ss_125C_1v71", "ff": "ff_n40C_1v89"}


def condition_name(process, vdd, temperature):
    degrees = f"n{-temperature:02.0f}" if temperature < 0 else f"{temperature:03.0f}"
    return f"{process}_{degrees}C_{vdd:.2f}".replace(".", "v")


def tracked_conditions():
    conditions = {}
    for process, corner in PROCESSES.items():
        temperatures = TEMPERATURES if process == "tt" else (TEMPERATURES[0], TEMPERATURES[-1])
        for vdd in SUPPLIES:
            for temperature in temperatures:
                conditions[condition_name(process, vdd, temperature)] = (corner, vdd, temperature)
    return conditions


TRACKED_CONDITIONS = tracked_conditions()

PRESET_CODES = range(16)

# vtrack over its range in steps of VDD/15, VDD/2 among them
TRACK_STEPS  = 12

# Cross points, where both controls are off the centre, that check the sum
CROSS_BANDS  = (2, 8, 14)
CROSS_CODES  = (2, 13)
CROSS_TRACK  = (0.2, 0.8)


def bench_name(condition, tracked=False):
    return ("tracked_" if tracked else "tuning_") + condition


def levels(vdd):
    """Preset voltages, plus the window edges where they are off that grid."""
    points = [(code, vdd / 4 + code * vdd / 30) for code in PRESET_CODES]
    for edge in (vdd / 4, 3 * vdd / 4):
        if all(abs(edge - level) > 1e-9 for _, level in points):
            points.append((None, edge))
    return sorted(points, key=lambda point: point[1])


def track_levels(vdd):
    low, high = tracking.range_ends(vdd)
    return [low + step * (high - low) / TRACK_STEPS for step in range(TRACK_STEPS + 1)]


def tracked_plan(vdd):
    """Every point of a tracked table as (kind, band, code, vctrl, vtrack), in run order.

    The vctrl curves run first, every band snaking over the taps and VDD/2
    at vtrack = VDD/2, then the vtrack curves at vctrl = VDD/2, then the
    cross points, so every step within a band's transient stays small.
    """
    mid = vdd / 2
    taps = [(code, level) for code, level in levels(vdd)] + [(None, mid)]
    taps.sort(key=lambda point: point[1])
    plan = []
    for index, band in enumerate(vcolib.BAND_CODES):
        order = taps if index % 2 == 0 else taps[::-1]
        plan += [("vctrl", band, code, level, mid) for code, level in order]
    for index, band in enumerate(vcolib.BAND_CODES):
        order = track_levels(vdd) if index % 2 == 0 else track_levels(vdd)[::-1]
        plan += [("vtrack", band, None, mid, level) for level in order]
    for band in CROSS_BANDS:
        for code in CROSS_CODES:
            for share in CROSS_TRACK:
                plan.append(("cross", band, code, vdd / 4 + code * vdd / 30, share * vdd))
    return plan


# =============================================================================
# Measurement, run by signoff at one condition
# =============================================================================

def measure(condition):
    _, vdd_override, temp = CONDITIONS[condition]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = vdd_override if vdd_override is not None else float(os.environ["SIGNOFF_VDD"])

    points = levels(vdd)
    plan = [(band, [level for _, level in points]) for band in vcolib.BAND_CODES]
    curves = vcolib.band_sweep(header, netlist, folder, vdd, plan, "sweep", temp=temp)

    with open(folder / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "preset_code", "vctrl_v", "frequency_hz"])
        for (band, _), curve in zip(plan, curves):
            for (code, level), run in zip(points, curve):
                writer.writerow([band, "" if code is None else code, f"{level:.6f}",
                                 f"{run['frequency_hz']:.6e}"])

    frequencies = [run["frequency_hz"] for curve in curves for run in curve]
    print(f"points = {len(frequencies)}")
    print(f"band_low_ghz = {min(frequencies) / 1e9:.6g}")
    print(f"band_high_ghz = {max(frequencies) / 1e9:.6g}")


def measure_tracked(condition):
    """A table with the vtrack dimension, every point in one ngspice process."""
    process, vdd, temp = condition.split("_")[0], *TRACKED_CONDITIONS[condition][1:]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    plan = tracked_plan(vdd)
    records = vcolib.point_sweep(header, netlist, folder, vdd,
                                 [(band, vctrl, vtrack) for _, band, _, vctrl, vtrack in plan],
                                 "points", temp=temp)
    if len(records) != len(plan):
        raise vcolib.OscillatorError(f"{len(records)} records for {len(plan)} points")
    rows = [(kind, band, code, vctrl, vtrack, record["frequency_hz"])
            for (kind, band, code, vctrl, vtrack), record in zip(plan, records)]
    write_tracked(folder / "table.csv", process, vdd, temp, rows)

    table = tracking.TrackingTable.from_csv(folder / "table.csv")
    errors = [abs(error) for error in table.cross_errors()]
    print(f"points = {len(rows)}")
    print(f"cross_error_ppm = {max(errors) * 1e6:.6g}")
    print(f"centre_repeat_ppm = {max(abs(value) for value in centre_repeats(rows, vdd)) * 1e6:.6g}")
    print(f"kt_mid_mhz_per_v = {table.track_gain(8, vdd / 2) / 1e6:.6g}")


def centre_repeats(rows, vdd):
    """Each band's VDD/2, VDD/2 point from its vtrack sweep against its vctrl sweep, less one."""
    mid = vdd / 2
    found = {}
    for kind, band, _, vctrl, vtrack, frequency in rows:
        if kind in ("vctrl", "vtrack") and abs(vctrl - mid) < 1e-9 and abs(vtrack - mid) < 1e-9:
            found.setdefault(band, {})[kind] = frequency
    repeats = [pair["vtrack"] / pair["vctrl"] - 1 for pair in found.values() if len(pair) == 2]
    if len(repeats) != len(vcolib.BAND_CODES):
        raise tracking.TrackingError(f"{len(repeats)} bands hold the centre point in both sweeps")
    return repeats


def write_tracked(path, process, vdd, temperature, rows, banner=None):
    lines = [] if banner is None else [banner]
    lines.append(f"# process {process}, vdd_v {vdd:g}, temperature_c {temperature:g}")
    lines.append("kind,band,preset_code,vctrl_v,vtrack_v,frequency_hz")
    for kind, band, code, vctrl, vtrack, frequency in rows:
        lines.append(f"{kind},{band},{'' if code is None else code},{vctrl:.6f},{vtrack:.6f},"
                     f"{frequency:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


# =============================================================================
# Generation
# =============================================================================

def write_config():
    lines = ['include = ["signoff/denim_tank.toml"]', ""]
    benches = [(condition, False) for condition in CONDITIONS]
    benches += [(condition, True) for condition in TRACKED_CONDITIONS]
    for condition, tracked in benches:
        option = "--measure-tracked" if tracked else "--measure"
        lines += ["[[bench]]",
                  f'name    = "{bench_name(condition, tracked)}"',
                  f'command = "python3 benches/timed.py tools/tuning_tables.py {option} {condition}"',
                  'cell    = ["bias", "vco_core", "vco_buf", "prescaler", "cml2cmos"]',
                  "minutes = 60",
                  ""]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


# Sources of a table; each must be as committed, so that the banner's commit names them
SOURCES = ["cells/vco_core.spice", "cells/vco_buf.spice", "cells/bias.spice", "cells/coil.spice",
           "cells/prescaler.spice", "cells/cml2cmos.spice", "layout/vco_core.tcl",
           "benches/vcolib.py", "tools/tuning_tables.py"]


def commit():
    """The checked-out commit; stops while a table's source differs from it."""
    changed = subprocess.run(["git", "status", "--porcelain", "--"] + SOURCES, cwd=ROOT,
                             capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if changed.returncode != 0 or head.returncode != 0:
        sys.exit("git cannot name the commit of the tables")
    if changed.stdout.strip():
        sys.exit(f"commit these first, the tables would not match a commit:\n{changed.stdout}")
    return head.stdout.strip()


def core_view():
    for part in sorted(PARTS.glob("*.toml")):
        for cell in tomllib.loads(part.read_text()).get("cell", []):
            if cell.get("name") == "vco_core":
                return "extracted" if cell.get("layout") else "schematic"
    sys.exit(f"no vco_core cell in {PARTS}")


def generate(condition, source, tracked):
    corner, vdd, temp = (TRACKED_CONDITIONS if tracked else CONDITIONS)[condition]
    name = bench_name(condition, tracked)
    out = RUNS / name
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), name,
               "--corner", corner, "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = out / "spec" / name / corner
    table = run / "table.csv"
    if result.returncode != 0 or not table.is_file():
        return f"{condition}: signoff sim failed\n{result.stdout}{result.stderr}"

    settings = [f"corner {corner}"]
    if vdd is not None:
        settings.append(f"VDD {vdd:g} V")
    if temp is not None:
        settings.append(f"{temp:g} degC")
    sweep = "point sweep" if tracked else "transient sweep"
    banner = (f"# Generated by tools/tuning_tables.py from a {sweep} of the {core_view()} "
              f"vco_core with its coil, buffers and divider loads ({', '.join(settings)}), "
              f"commit {source}; do not edit")
    output = TRACKED if tracked else OUTPUT
    output.mkdir(parents=True, exist_ok=True)
    (output / f"{condition}.csv").write_text(banner + "\n" + table.read_text())
    return f"{condition}: {(run / 'timing.json').read_text().strip()}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("conditions", nargs="*")
    parser.add_argument("--tracked", action="store_true",
                        help="every table with the vtrack dimension")
    parser.add_argument("--measure", metavar="CONDITION")
    parser.add_argument("--measure-tracked", metavar="CONDITION")
    parser.add_argument("--jobs", type=int, default=PARALLEL)
    arguments = parser.parse_args()

    if arguments.measure or arguments.measure_tracked:
        try:
            if arguments.measure_tracked:
                measure_tracked(arguments.measure_tracked)
            else:
                measure(arguments.measure)
        except (vcolib.OscillatorError, vcolib.measure.MeasureError, tracking.TrackingError,
                KeyError, OSError) as error:
            sys.exit(f"tuning sweep failed: {error}")
        return

    known = TRACKED_CONDITIONS if arguments.tracked else CONDITIONS
    conditions = arguments.conditions or list(known)
    unknown = [name for name in conditions if name not in known]
    if unknown:
        sys.exit(f"unknown conditions: {', '.join(unknown)}")
    if arguments.jobs > PARALLEL:
        sys.exit(f"at most {PARALLEL} ngspice processes at once")
    source = commit()
    write_config()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for message in pool.map(lambda condition: generate(condition, source, arguments.tracked),
                                conditions):
            print(message)


if __name__ == "__main__":
    main()
