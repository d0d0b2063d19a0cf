# ==============================================================================
# test_tracking_tables.py : the generator of the tables with the vtrack dimension
# ==============================================================================

import importlib.util
import pathlib

import pytest

from denim import tracking
from denim import params as p
from test_tracking import model_frequency

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tuning_tables", ROOT / "tools" / "tuning_tables.py")
tuning_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tuning_tables)


@pytest.mark.parametrize("process, vdd, temperature, name", [
    ("tt", 1.71, -40.0, "tt_n40C_1v71"), ("tt", 1.89, 0.0, "tt_000C_1v89"),
    ("tt", 1.71, 85.0, "tt_085C_1v71"), ("ss", 1.89, 125.0, "ss_125C_1v89"),
])
def test_condition_names(process, vdd, temperature, name):
    assert tuning_tables.condition_name(process, vdd, temperature) == name


def test_conditions_cover_temperature_and_supply():
    conditions = tuning_tables.TRACKED_CONDITIONS
    assert len(conditions) == 10 + 4 + 4
    assert conditions["tt_085C_1v89"] == ("tt_025C_1v80", 1.89, 85.0)
    assert conditions["ff_125C_1v71"] == ("ff_n40C_1v89", 1.71, 125.0)
    assert "ss_025C_1v71" not in conditions
    assert tuning_tables.bench_name("tt_n40C_1v71", tracked=True) != tuning_tables.bench_name(
        "tt_n40C_1v71")


def test_plan_steps_stay_small():
    vdd = 1.71
    plan = tuning_tables.tracked_plan(vdd)
    kinds = [point[0] for point in plan]
    bands = p.BANDS
    assert kinds.count("vctrl") == bands * 17
    assert kinds.count("vtrack") == bands * (tuning_tables.TRACK_STEPS + 1)
    assert kinds.count("cross") == 12
    for (kind, band, _, vctrl, vtrack), (next_kind, next_band, _, next_vctrl, next_vtrack) in zip(
            plan, plan[1:]):
        if band == next_band and kind == next_kind != "cross":
            assert abs(next_vctrl - vctrl) <= vdd / 30 + 1e-9
            assert abs(next_vtrack - vtrack) <= vdd / 15 + 1e-9
    levels = tuning_tables.track_levels(vdd)
    assert levels[0] == pytest.approx(0.1 * vdd) and levels[-1] == pytest.approx(0.9 * vdd)
    assert vdd / 2 == pytest.approx(levels[len(levels) // 2])
    codes = {code for kind, _, code, _, _ in plan if kind == "vctrl" and code is not None}
    assert codes == set(range(16))


def test_measure_writes_a_table(monkeypatch, tmp_path, capsys):
    # A plant whose capacitances add: the sum meets every cross point
    def sweep(header, netlist, workdir, vdd, points, tag, temp=None):
        assert temp == 85.0 and vdd == 1.89
        return [{"frequency_hz": float(model_frequency(band, vctrl * 1.8 / vdd,
                                                       vtrack * 1.8 / vdd, temp))}
                for band, vctrl, vtrack in points]

    monkeypatch.setattr(tuning_tables.vcolib, "point_sweep", sweep)
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    tuning_tables.measure_tracked("tt_085C_1v89")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["points"]) == len(tuning_tables.tracked_plan(1.89))
    assert float(printed["cross_error_ppm"]) < 20
    assert float(printed["centre_repeat_ppm"]) < 1e-3

    table = tracking.TrackingTable.from_csv(tmp_path / "table.csv")
    assert (table.process, table.vdd, table.temperature_c) == ("tt", 1.89, 85.0)
    assert table.frequency(5, 0.7, 1.1) == pytest.approx(
        float(model_frequency(5, 0.7 * 1.8 / 1.89, 1.1 * 1.8 / 1.89, 85.0)), rel=2e-5)


def test_short_sweep_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tuning_tables.vcolib, "point_sweep",
                        lambda *args, **kwargs: [{"frequency_hz": 4e9}])
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    with pytest.raises(tuning_tables.vcolib.OscillatorError):
        tuning_tables.measure_tracked("tt_085C_1v89")


def test_centre_repeats():
    vdd = 1.8
    rows = []
    for band in range(p.BANDS):
        rows.append(("vctrl", band, None, vdd / 2, vdd / 2, 4.0e9))
        rows.append(("vtrack", band, None, vdd / 2, vdd / 2, 4.0e9 * (1 + 1e-4 * band)))
        rows.append(("vtrack", band, None, vdd / 2, 0.3, 3.9e9))
    repeats = tuning_tables.centre_repeats(rows, vdd)
    assert repeats == pytest.approx([1e-4 * band for band in range(p.BANDS)], abs=1e-12)
    with pytest.raises(tracking.TrackingError):
        tuning_tables.centre_repeats(rows[3:], vdd)
