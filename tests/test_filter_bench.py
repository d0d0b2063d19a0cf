# ==============================================================================
# test_filter_bench.py : unit ratio of the filter bench on known values
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import filter as filter_bench  # noqa: E402
from denim import params  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


# ==============================================================================
# Unit ratio
# ==============================================================================

def test_design_values_give_the_design_ratio():
    ratio = filter_bench.unit_ratio(params.R2_OHM, 32 * params.ICP_UNIT_A,
                                    32 * params.ICP_UNIT_A, 32, params.VDD_NOMINAL_V)
    assert ratio == pytest.approx(params.UNIT_RATIO, rel=1e-12)
    assert filter_bench.ratio_error_pct(ratio) == pytest.approx(0.0, abs=1e-9)


def test_ratio_takes_the_mean_of_up_and_down():
    # 400 and 300 uA at code 32 on 10 kohm and 1.8 V
    ratio = filter_bench.unit_ratio(10e3, 400e-6, 300e-6, 32, 1.8)
    assert ratio == pytest.approx(350e-6 / 32 * 10e3 / 1.8, rel=1e-12)


def test_half_the_resistor_is_half_the_ratio():
    full = filter_bench.unit_ratio(10.6e3, 400e-6, 400e-6, 32, 1.8)
    half = filter_bench.unit_ratio(5.3e3, 400e-6, 400e-6, 32, 1.8)
    assert half == pytest.approx(full / 2, rel=1e-12)
    assert filter_bench.ratio_error_pct(half, full) == pytest.approx(50.0, rel=1e-9)


def test_error_is_a_distance_either_side():
    design = params.UNIT_RATIO
    assert filter_bench.ratio_error_pct(1.15 * design) == pytest.approx(15.0, rel=1e-9)
    assert filter_bench.ratio_error_pct(0.85 * design) == pytest.approx(15.0, rel=1e-9)


def test_code_and_supply_scale_the_ratio():
    base = filter_bench.unit_ratio(10e3, 400e-6, 400e-6, 32, 1.8)
    assert filter_bench.unit_ratio(10e3, 400e-6, 400e-6, 16, 1.8) == pytest.approx(2 * base)
    assert filter_bench.unit_ratio(10e3, 400e-6, 400e-6, 32, 0.9) == pytest.approx(2 * base)


@pytest.mark.parametrize("arguments", [
    (0.0, 400e-6, 400e-6, 32, 1.8),
    (10e3, -400e-6, 400e-6, 32, 1.8),
    (10e3, 400e-6, 0.0, 32, 1.8),
    (10e3, 400e-6, 400e-6, 0, 1.8),
    (10e3, 400e-6, 400e-6, 32.0, 1.8),
    (10e3, 400e-6, 400e-6, 32, 0.0),
    (float("nan"), 400e-6, 400e-6, 32, 1.8),
    (10e3, None, 400e-6, 32, 1.8),
])
def test_garbled_inputs_raise(arguments):
    with pytest.raises((BenchError, TypeError)):
        filter_bench.unit_ratio(*arguments)


@pytest.mark.parametrize("ratio, design", [(0.0, 0.07), (-0.07, 0.07), (0.07, 0.0),
                                           (float("nan"), 0.07)])
def test_garbled_ratio_raises(ratio, design):
    with pytest.raises(BenchError):
        filter_bench.ratio_error_pct(ratio, design)
