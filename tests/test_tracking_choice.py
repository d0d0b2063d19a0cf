# ==============================================================================
# test_tracking_choice.py : the tool that prints the analog-against-digital numbers
# ==============================================================================

import dataclasses
import importlib.util
import json
import pathlib
import sys

import numpy as np
import pytest

from denim import loop_model
from denim.loop_model import LoopParameters
from test_tracking import LOOP, synthetic, write_csv

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tracking_choice",
                                              ROOT / "tools" / "tracking_choice.py")
tracking_choice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tracking_choice)


def write_run(folder, loops, **changes):
    record = {"corner": "tt_025C_1v80", "vdd": 1.8,
              "loops": [dataclasses.asdict(loop) for loop in loops],
              "tracker": {"gm_s": 2e-6, "ct_f": 15e-12, "noise_f_hz": [1e3, 1e7],
                          "noise_a2_per_hz": [1e-25, 1e-25]}}
    record.update(changes)
    (folder / "model_loop.json").write_text(json.dumps(record))


def tracked_loop():
    params = LoopParameters(**LOOP)
    return dataclasses.replace(params,
                               tracking_rad_s=2 * np.pi * loop_model.crossover_hz(params) / 60)


def test_tool_prints_every_figure(monkeypatch, tmp_path, capsys):
    for name, temperature in (("tt_n40C_1v71", -40.0), ("tt_125C_1v71", 125.0),
                              ("tt_n40C_1v89", -40.0), ("tt_125C_1v89", 125.0),
                              ("tt_025C_1v71", 25.0)):
        write_csv(tmp_path / f"{name}.csv", synthetic(temperature), temperature)
    monkeypatch.setattr(tracking_choice, "TABLES", tmp_path)
    write_run(tmp_path, [tracked_loop()])
    monkeypatch.setattr(sys, "argv", ["tracking_choice.py", str(tmp_path)])
    tracking_choice.main()
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    # Four tables at the ends give twelve cases; the table at 25 degC is left out
    assert sum(1 for line in lines if line.startswith("tt_")) == 12
    for name in ("drift_mhz", "drift_vtrack_v", "crossover_share_percent", "analog_pull_ps",
                 "analog_noise_fs", "digital_8bit_step_ps", "range_low_mhz"):
        assert float(figures[name]) > 0
    assert float(figures["crossover_share_percent"]) == pytest.approx(100 / 60, rel=2e-3)


@pytest.mark.parametrize("change", [{"loops": [{"icp_a": 1.0}]}, {"tracker": None},
                                    {"corner": None}])
def test_garbled_run_fails(tmp_path, change):
    write_run(tmp_path, [tracked_loop()])
    record = json.loads((tmp_path / "model_loop.json").read_text())
    for key, value in change.items():
        if value is None:
            del record[key]
        else:
            record[key] = value
    (tmp_path / "model_loop.json").write_text(json.dumps(record))
    with pytest.raises(SystemExit):
        tracking_choice.load_run(tmp_path)


def test_missing_tables_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(tracking_choice, "TABLES", tmp_path)
    with pytest.raises(SystemExit):
        tracking_choice.end_tables("tt")
