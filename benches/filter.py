#!/usr/bin/env python3
# =============================================================================
# filter.py : filter and pump unit ratio bench
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import params  # noqa: E402
import blockparams  # noqa: E402
import ngspice_run  # noqa: E402
import pumplib  # noqa: E402
from ngspice_run import BenchError, figure  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

CODE        = params.ICP_NOMINAL
PRESET_CODE = 8               # preset buffer off in lock, any code serves
VCTRL_SHARE = 0.5             # of vdd, where the pump is judged in the middle


# =============================================================================
# Unit ratio
# =============================================================================

# The trim constant assumes Icp / code x R2 / VDD = UNIT_RATIO, because the
# pump's unit resistor is an R2 segment. Sheet resistance and VDD drop out
# only while that holds, and the crossover follows the ratio one for one.

def unit_ratio(r2_ohm, up_a, down_a, code, vdd):
    """Icp a code, the mean of UP and DN, times R2 over VDD."""
    values = {"R2": r2_ohm, "UP current": up_a, "DN current": down_a, "VDD": vdd}
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"{name} {value!r} is not positive")
    if not isinstance(code, int) or code <= 0:
        raise BenchError(f"pump code {code!r} is not a positive integer")
    return (up_a + down_a) / 2 / code * r2_ohm / vdd


def ratio_error_pct(ratio, design=params.UNIT_RATIO):
    """Distance of the measured ratio from the design's, in % of the design's."""
    if not ratio > 0 or not design > 0:
        raise BenchError(f"unit ratio {ratio!r} against {design!r} is not positive")
    return abs(ratio / design - 1) * 100


# =============================================================================
# Main
# =============================================================================

def main(corner):
    vctrl = VCTRL_SHARE * corner.vdd
    filt = blockparams.filter_and_loads(corner, vctrl, PRESET_CODE)
    (up, down), = pumplib.dc_currents(corner, CODE, [vctrl], "unit_currents")
    ratio = unit_ratio(filt["r2_ohm"], up, down, CODE, corner.vdd)
    figure("r2_kohm", filt["r2_ohm"] / 1e3)
    figure("c2_pf", filt["c2_f"] * 1e12)
    figure("c3_filter_pf", filt["c3_filter_f"] * 1e12)
    figure("icp_up_ua", up * 1e6)
    figure("icp_dn_ua", down * 1e6)
    figure("unit_ratio", ratio)
    figure("unit_ratio_error_pct", ratio_error_pct(ratio))


if __name__ == "__main__":
    try:
        ngspice_run.main(main)
    except (BenchError, blockparams.BlockError) as error:
        sys.exit(f"filter bench failed: {error}")
