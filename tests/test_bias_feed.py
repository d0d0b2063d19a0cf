# ==============================================================================
# test_bias_feed.py : bias cell feeds of the oscillator and block benches
# ==============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import vcolib  # noqa: E402

CELLS = ROOT / "cells"
BENCHES = sorted(path.name for path in (ROOT / "benches").glob("*.py"))


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CELLS / "bias.spice").read_text() + (CELLS / "vco_core.spice").read_text())
    return path


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} instances of {name}"
    return found[0]


# ==============================================================================
# Bias cell instance
# ==============================================================================

def test_outputs_follow_the_cell_ports():
    text = (CELLS / "bias.spice").read_text()
    ports = re.search(r"^\.subckt\s+bias\s+(.*)$", text, re.MULTILINE).group(1).split()
    assert tuple(ports[:8]) == vcolib.BIAS_OUTPUTS
    assert ports[8:] == ["vdd", "vss"]


def test_fed_outputs_and_idle_diodes(netlist):
    lines = vcolib.bias_cell(netlist, "vdd_bias", {"ib_vco": "ib_vco", "ib_buf1": "buffer"})
    fields = instance(lines, "Xbias")
    assert fields[1:] == ["ib_cp_idle", "ib_preset_idle", "ib_vco", "buffer", "ib_buf2_idle",
                          "ib_pre_idle", "ib_c2c_idle", "ib_trk_idle", "vdd_bias", "0", "bias"]
    diodes = [line.split() for line in lines if line.endswith(vcolib.CLIENT_DIODE)]
    assert sorted(diode[0] for diode in diodes) == sorted(
        f"X{name}_diode" for name in ("ib_cp", "ib_preset", "ib_buf2", "ib_pre", "ib_c2c",
                                         "ib_trk"))
    for diode in diodes:
        assert diode[1] == diode[2] == f"{diode[0][1:-6]}_idle" and diode[3] == diode[4] == "0"


def test_every_output_fed_leaves_no_diode(netlist):
    feeds = {name: name for name in vcolib.BIAS_OUTPUTS}
    lines = vcolib.bias_cell(netlist, "vdd", feeds)
    assert not [line for line in lines if "_diode" in line]


def test_missing_bias_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CELLS / "vco_core.spice").read_text())
    with pytest.raises(vcolib.OscillatorError, match="no bias cell"):
        vcolib.bias_cell(path, "vdd", {"ib_vco": "ib_vco"})


def test_unknown_output_fails(netlist):
    with pytest.raises(vcolib.OscillatorError, match="no output ib_core"):
        vcolib.bias_cell(netlist, "vdd", {"ib_core": "ib_core"})


def test_core_net_hangs_on_ib_vco():
    fields = instance(vcolib._bias(1.8, ["ib_core", "ib_buf1"]), "Xbias")
    assert fields[3] == "ib_core" and fields[4] == "ib_buf1"


def test_oscillator_core_through_its_ammeter(netlist):
    lines = vcolib._oscillator_body(netlist, 1.8, 7, 0.9, loads=False)
    assert instance(lines, "Vib_core")[1:4] == ["ib_vco", "ib_core", "0"]
    assert instance(lines, "Xcore")[9] == "ib_core"
    fields = instance(lines, "Xbias")
    assert fields[3:6] == ["ib_vco", "ib_buf1", "ib_buf2"]
    assert instance(lines, "Vbias")[1:] == ["vdd_bias", "0", "1.8"]


def test_no_ideal_current_on_an_ib_pin():
    pattern = re.compile(r"[\"']I\w*\s+\S+\s+ib_|[\"']I\w*\s+ib_")
    assert "pump.py" in BENCHES and "divider.py" in BENCHES
    for name in BENCHES:
        text = (ROOT / "benches" / name).read_text()
        assert not pattern.search(text), f"{name} feeds an ib pin from an ideal source"
        assert "bias_current" not in text, f"{name} takes a fixed bias current"


# ==============================================================================
# Core bias at the operating point
# ==============================================================================

def test_bias_read_from_the_log():
    log = "Note: ...\nbias_op 2.02985e-05\nsweep_end 0.75 0.1\n"
    assert vcolib.bias_at_start(log, "run") == pytest.approx(20.2985e-6, rel=1e-9)


def test_bias_sign_is_dropped():
    assert vcolib.bias_at_start("bias_op -1.5e-05\n", "run") == pytest.approx(15e-6)


@pytest.mark.parametrize("log", ["sweep_end 0.75 0.1\n", "bias_op 2e-05\nbias_op 3e-05\n",
                                 "bias_op 0\n", "bias_op nan-ish\n"])
def test_missing_or_garbled_bias_fails(log):
    with pytest.raises(vcolib.OscillatorError):
        vcolib.bias_at_start(log, "run")


# ==============================================================================
# Drift worst cases
# ==============================================================================

COLD_LOW, HOT_LOW = (1.71, -40.0), (1.71, 125.0)
COLD_HIGH, HOT_HIGH = (1.89, -40.0), (1.89, 125.0)


def reserves(hot_run, supply_run):
    table = {}
    for calibration in (COLD_LOW, HOT_LOW, COLD_HIGH, HOT_HIGH):
        for running in (COLD_LOW, HOT_LOW, COLD_HIGH, HOT_HIGH):
            if calibration != running:
                table[(calibration, running)] = 0.3
    table[(COLD_LOW, HOT_LOW)] = hot_run
    table[(COLD_LOW, COLD_HIGH)] = supply_run
    table[(COLD_LOW, COLD_LOW)] = -9.0
    return table


@pytest.mark.parametrize("hot_run, supply_run", [(-0.1, 0.05), (0.05, -0.1)])
def test_worst_cases_in_both_orders(hot_run, supply_run):
    worst = drift.worst_cases(reserves(hot_run, supply_run))
    assert worst["reserve_mv"][1] == pytest.approx(min(hot_run, supply_run))
    assert worst["reserve_temperature_only_mv"] == ((COLD_LOW, HOT_LOW), hot_run)
    assert worst["reserve_supply_only_mv"] == ((COLD_LOW, COLD_HIGH), supply_run)


def test_calibration_point_is_no_case():
    worst = drift.worst_cases(reserves(0.1, 0.1))
    assert worst["reserve_mv"][1] == pytest.approx(0.1)


def test_no_case_fails():
    with pytest.raises(vcolib.OscillatorError):
        drift.worst_cases({})


# ==============================================================================
# Bias cell through the run's header
# ==============================================================================

def test_bias_cell_found_through_the_header(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "bias.spice").write_text((CELLS / "bias.spice").read_text())
    core = tmp_path / "core.spice"
    core.write_text((CELLS / "vco_core.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.include "{cells / "bias.spice"}"\n')
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert not vcolib._has_cell(core, "bias")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert vcolib._has_cell(core, "bias")
    assert not vcolib._has_cell(core, "prescaler")
    header.write_text("* tt\n")
    assert not vcolib._has_cell(core, "bias")
