# ==============================================================================
# test_flow_bench.py : report readers of the flow bench
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

SLACKS = """Group                                    Slack
----------------------------------------------
asynchronous                            2.6990
fb                                      4.0732
ref_clk                                -7.7958
"""

PULSE = """Pin: freq_counter.fb_binary[0]$_DFF_PN0_/CLK
Check: sequential_clock_pulse_width

  Delay    Time   Description
---------------------------------------------------------
   3.84    3.84   clock fb (fall edge)
   0.59    4.42   clock network delay (propagated)
---------------------------------------------------------
           2.4515   slack (MET)

Pin: sequencer.timer[0]$_DFF_PN0_/CLK
Check: sequential_clock_pulse_width

  Delay    Time   Description
---------------------------------------------------------
   4.00    4.00   clock ref_clk (fall edge)
---------------------------------------------------------
           1.0000   slack (MET)
"""


def write(tmp_path, text):
    path = tmp_path / "report.rpt"
    path.write_text(text)
    return path


def test_worst_group_slack(tmp_path):
    assert flow.worst_group_slack(write(tmp_path, SLACKS)) == pytest.approx(-7.7958)


def test_unparsed_line_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.worst_group_slack(write(tmp_path, SLACKS + "ref_clk  n/a\n"))


def test_empty_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="no slack"):
        flow.worst_group_slack(write(tmp_path, ""))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing"):
        flow.worst_group_slack(tmp_path / "none.rpt")


def test_pulse_width_of_one_clock(tmp_path):
    assert flow.pulse_width_slack(write(tmp_path, PULSE), "fb") == (pytest.approx(2.4515), 1)


def test_pulse_width_without_the_clock_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="no pulse-width check"):
        flow.pulse_width_slack(write(tmp_path, PULSE), "vco")
