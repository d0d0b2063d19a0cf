# ==============================================================================
# test_tracker_disturbance.py : known answers for the tracking run's measurements
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import tracking  # noqa: E402

from tracking import TrackingError  # noqa: E402

PS = 1e-12
T_REF = 8e-9


def edges(count):
    return np.arange(count) * T_REF


# ==============================================================================
# Disturbance
# ==============================================================================

def test_disturbance_is_the_largest_change_from_the_mean_before():
    ref = edges(200)
    errors = np.full(ref.size, 20 * PS)
    errors[120] = 26 * PS
    errors[150] = 12 * PS
    change, peak, centre, spread = tracking.disturbance(ref, errors, ref[100])
    assert change == pytest.approx(8 * PS, rel=1e-9)
    assert peak == ref[150]
    assert centre == pytest.approx(20 * PS, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("first, second, expected", [(+5, -3, 5), (-5, +3, 5), (+3, -5, 5)])
def test_disturbance_takes_either_sign_in_either_order(first, second, expected):
    ref = edges(200)
    errors = np.zeros(ref.size)
    errors[110] = first * PS
    errors[160] = second * PS
    assert tracking.disturbance(ref, errors, ref[100])[0] == pytest.approx(expected * PS)


def test_disturbance_baseline_is_the_last_cycles_before_the_start():
    ref = edges(200)
    errors = np.where(ref < ref[50], 100 * PS, 10 * PS)
    errors[150] = 14 * PS
    change, _, centre, _ = tracking.disturbance(ref, errors, ref[100], baseline=40)
    assert centre == pytest.approx(10 * PS)
    assert change == pytest.approx(4 * PS)


def test_disturbance_needs_a_whole_baseline():
    ref = edges(60)
    with pytest.raises(TrackingError):
        tracking.disturbance(ref, np.zeros(60), ref[20], baseline=40)


@pytest.mark.parametrize("ref, errors", [
    (edges(100), np.zeros(99)),
    (edges(100)[::-1], np.zeros(100)),
    (edges(100), np.where(np.arange(100) == 70, np.nan, 0.0)),
])
def test_disturbance_rejects_garbled_inputs(ref, errors):
    with pytest.raises(TrackingError):
        tracking.disturbance(ref, errors, 50 * T_REF, baseline=40)


def test_disturbance_needs_cycles_after_the_start():
    ref = edges(100)
    with pytest.raises(TrackingError):
        tracking.disturbance(ref, np.zeros(100), ref[-1] + T_REF, baseline=40)


# ==============================================================================
# Expected pull
# ==============================================================================

def test_expected_pull_of_one_time_constant():
    assert tracking.expected_pull(60e-3, 10e-6, 10e-6) == pytest.approx(60e-3 * (1 - math.exp(-1)))


def test_expected_pull_keeps_the_offset_sign():
    assert tracking.expected_pull(-60e-3, 10e-6, 2e-6) < 0


@pytest.mark.parametrize("args", [(60e-3, 0.0, 1e-6), (60e-3, 1e-5, -1e-6),
                                  (float("nan"), 1e-5, 1e-6), (None, 1e-5, 1e-6)])
def test_expected_pull_rejects_bad_inputs(args):
    with pytest.raises(TrackingError):
        tracking.expected_pull(*args)


# ==============================================================================
# Fitted curve
# ==============================================================================

def test_fit_frequency_evaluates_the_cubic_below_the_centre():
    point = {"fit": [4e9, 2e8, -1e8, -1.5e8], "centre": 0.9, "window": (0.45, 1.35)}
    x = 0.75 - 0.9
    expected = 4e9 + 2e8 * x - 1e8 * x ** 2 - 1.5e8 * x ** 3
    assert tracking.fit_frequency(point, 0.75) == pytest.approx(expected, rel=1e-15)


def test_fit_frequency_clamps_to_the_window():
    point = {"fit": [4e9, 2e8, 0.0, 0.0], "centre": 0.9, "window": (0.45, 1.35)}
    assert tracking.fit_frequency(point, 2.0) == pytest.approx(4e9 + 2e8 * 0.45)
    assert tracking.fit_frequency(point, 0.0) == pytest.approx(4e9 - 2e8 * 0.45)


# ==============================================================================
# Behavioural oscillator with a tracking input
# ==============================================================================

MODEL_DECK = """* vco_track_model known answer
.include {model}
Vdd    vdd    0 1.8
Vctrl  vctrl  0 {vctrl}
Vtrack vtrack 0 {vtrack}
Xvco tp tn vctrl vtrack phase vdd 0 vco_track_model carrier=4e9 centre=0.9 f0=4.05e9
+ f1=2.3e8 f2=-1.3e8 f3=-1.5e8 vlow=0.45 vhigh=1.35 kt=4e8 offset=-1e6
.control
set num_threads=1
tran 10p 10n 0 10p
let last = v(phase)[length(v(phase)) - 1]
print last
.endc
.end
"""


@pytest.mark.parametrize("vctrl, vtrack", [(0.75, 0.9), (0.75, 1.0), (1.2, 0.8)])
def test_track_model_frequency_below_and_above_the_centre(tmp_path, vctrl, vtrack):
    import re
    import subprocess
    model = pathlib.Path(__file__).resolve().parents[1] / "benches" / "models" / \
        "vco_track_model.spice"
    deck = tmp_path / "model.sp"
    deck.write_text(MODEL_DECK.format(model=model, vctrl=vctrl, vtrack=vtrack))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    found = re.search(r"^last\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    x = vctrl - 0.9
    offset_hz = (4.05e9 + 2.3e8 * x - 1.3e8 * x ** 2 - 1.5e8 * x ** 3
                 + 4e8 * (vtrack - 0.9) - 1e6 - 4e9)
    # One volt of the phase net is one cycle against the carrier.
    assert float(found.group(1)) / 10e-9 == pytest.approx(offset_hz, rel=1e-5)
