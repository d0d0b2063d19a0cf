#!/usr/bin/env python3
# =============================================================================
# tracking_choice.py : numbers that decide analog against digital tracking
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from denim import loop_model, tracking  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "tuning_temperature"
ENDS   = ("n40C", "125C")


def end_tables(process):
    """The process's tables at both temperature ends and both supplies."""
    paths = sorted(path for path in TABLES.glob(f"{process}_*.csv")
                   if path.stem.split("_")[1] in ENDS)
    if len(paths) != 4:
        sys.exit(f"{TABLES} holds {len(paths)} {process} tables at the temperature ends, needs 4")
    return {path.stem: tracking.TrackingTable.from_csv(path) for path in paths}


def load_run(folder):
    """Loop parameters and tracker figures that the model bench wrote at its corner."""
    path = Path(folder) / "model_loop.json"
    try:
        record = json.loads(path.read_text())
        loops = [loop_model.LoopParameters(**values) for values in record["loops"]]
        tracker = record["tracker"]
        return record["corner"], record["vdd"], loops, tracker
    except (OSError, ValueError, KeyError, TypeError, loop_model.ModelError) as error:
        sys.exit(f"{path}: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the model bench's run folder at one corner")
    parser.add_argument("--process", default="tt")
    arguments = parser.parse_args()

    corner, vdd, loops, tracker = load_run(arguments.run)
    tables = end_tables(arguments.process)
    try:
        cases = tracking.drift_cases(tables)
        figures = tracking.choice_figures(loops, cases, vdd, tracker["noise_f_hz"],
                                          tracker["noise_a2_per_hz"], tracker["gm_s"])
    except (tracking.TrackingError, loop_model.ModelError) as error:
        sys.exit(f"tracking choice: {error}")

    print(f"loop from the model bench at {corner}, drift from the {arguments.process} tables")
    print("calibrated      run             band code  drift_mhz  vtrack_v  margin_pct")
    for case in cases:
        print(f"{case.calibrated:15s} {case.run:15s} {case.band:4d} {case.preset_code:4d} "
              f"{case.drift_hz / 1e6:10.2f} {case.vtrack_v:9.4f} {case.margin_percent:10.1f}")
    ranges = [tracking.track_range_hz(tables[case.run], case.band, case.tap_v) for case in cases]
    figures["range_low_mhz"] = min(ranges) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
