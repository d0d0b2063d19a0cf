# ==============================================================================
# test_vco_measure.py : known answers for the band coverage sums
# ==============================================================================

import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import vco  # noqa: E402
import vcolib  # noqa: E402
from denim.measure import MeasureError  # noqa: E402

FAILURES = (vcolib.OscillatorError, MeasureError)

GHZ = 1e9
MHZ = 1e6

VDD        = 1.8
BOTTOM_HZ  = 3.4 * GHZ       # band 0 at VDD/2
STEP       = 0.045           # band to band at VDD/2
KVCO_HZ_V  = 200 * MHZ


# ==============================================================================
# Table helpers
# ==============================================================================

def band_frequency(band, vctrl):
    return BOTTOM_HZ * (1 + STEP) ** band + KVCO_HZ_V * (vctrl - VDD / 2)


def table(frequency=band_frequency, vdd=VDD):
    # Keyed as run_table keys its runs, with the middle band's gain points
    return {(band, round(level, 6)): {"frequency_hz": frequency(band, level)}
            for band in vcolib.BAND_CODES
            for level in vco.band_levels(band, vdd)}


def overlap(band, frequency=band_frequency):
    return frequency(band, 0.75 * VDD) - frequency(band + 1, 0.25 * VDD)


# ==============================================================================
# Known answers
# ==============================================================================

def test_coverage_known_answer():
    figures = vco.coverage(table(), VDD)
    assert figures["band_low_ghz"] == pytest.approx(band_frequency(0, 0.25 * VDD) / GHZ,
                                                    rel=1e-12)
    assert figures["band_high_ghz"] == pytest.approx(band_frequency(15, 0.75 * VDD) / GHZ,
                                                     rel=1e-12)

    # 180 MHz of tuning against a band step that grows with the code, so the
    # top pair overlaps least.
    expected = 180.0 - BOTTOM_HZ / MHZ * (1 + STEP) ** 14 * STEP
    assert overlap(14) / MHZ == pytest.approx(expected, rel=1e-9)
    assert figures["band_overlap_mhz"] == pytest.approx(expected, rel=1e-9)


def test_coverage_overlap_is_high_edge_less_next_low_edge():
    # 180 MHz of tuning a band and bands 170 MHz apart leave 10 MHz of overlap.
    def frequency(band, vctrl):
        return 3.6 * GHZ + 170 * MHZ * band + 200 * MHZ * (vctrl - VDD / 2)

    figures = vco.coverage(table(frequency), VDD)
    assert figures["band_overlap_mhz"] == pytest.approx(10.0, rel=1e-9)
    assert figures["band_low_ghz"] == pytest.approx(3.51, rel=1e-12)
    assert figures["band_high_ghz"] == pytest.approx(3.6 + 0.17 * 15 + 0.09, rel=1e-12)


@pytest.mark.parametrize("worst", [0, 7, 14])
def test_coverage_picks_the_least_overlap(worst):
    # One pair with a gap of 5 MHz, wherever it lies in the bank
    def frequency(band, vctrl):
        shift = 15 * MHZ if band > worst else 0.0
        return 3.6 * GHZ + 170 * MHZ * band + shift + 200 * MHZ * (vctrl - VDD / 2)

    assert vco.coverage(table(frequency), VDD)["band_overlap_mhz"] == pytest.approx(-5.0, rel=1e-9)


@pytest.mark.parametrize("narrow", [3, 12])
def test_coverage_low_and_high_from_the_window_only(narrow):
    # Points outside VDD/4 to 3VDD/4 do not count, a band narrower than its
    # neighbours does not move the ends.
    runs = table()
    runs[(0, round(0.1 * VDD, 6))] = {"frequency_hz": 1.0 * GHZ}
    runs[(15, round(0.9 * VDD, 6))] = {"frequency_hz": 9.0 * GHZ}
    for level in vco.band_levels(narrow, VDD):
        key = (narrow, round(level, 6))
        runs[key] = {"frequency_hz": band_frequency(narrow, VDD / 2)
                     + 0.5 * KVCO_HZ_V * (level - VDD / 2)}
    figures = vco.coverage(runs, VDD)
    assert figures["band_low_ghz"] == pytest.approx(band_frequency(0, 0.25 * VDD) / GHZ,
                                                    rel=1e-12)
    assert figures["band_high_ghz"] == pytest.approx(band_frequency(15, 0.75 * VDD) / GHZ,
                                                     rel=1e-12)


# ==============================================================================
# Garbled tables
# ==============================================================================

@pytest.mark.parametrize("change", [
    "empty", "missing band", "missing edge", "nan", "zero", "bands reversed",
    "edges swapped", "other supply",
])
def test_coverage_rejects_garbled_tables(change):
    runs = table()
    vdd = VDD
    if change == "empty":
        runs = {}
    elif change == "missing band":
        runs = {key: run for key, run in runs.items() if key[0] != 9}
    elif change == "missing edge":
        del runs[(4, round(0.75 * VDD, 6))]
    elif change == "nan":
        runs[(6, round(0.5 * VDD, 6))] = {"frequency_hz": float("nan")}
    elif change == "zero":
        runs[(6, round(0.25 * VDD, 6))] = {"frequency_hz": 0.0}
    elif change == "bands reversed":
        runs = table(lambda band, vctrl: band_frequency(15 - band, vctrl))
    elif change == "edges swapped":
        runs = table(lambda band, vctrl: band_frequency(band, VDD - vctrl))
    elif change == "other supply":
        vdd = 1.71
    with pytest.raises(FAILURES):
        vco.coverage(runs, vdd)


# ==============================================================================
# Middle points
# ==============================================================================

def test_middle_check_passes_a_rising_table():
    vco.check_middle(table(), VDD)


@pytest.mark.parametrize("change", ["middle above edge", "middle below edge", "missing middle"])
def test_middle_check_rejects(change):
    runs = table()
    key = (11, round(0.5 * VDD, 6))
    if change == "middle above edge":
        runs[key] = {"frequency_hz": band_frequency(11, 0.8 * VDD)}
    elif change == "middle below edge":
        runs[key] = {"frequency_hz": band_frequency(11, 0.2 * VDD)}
    else:
        del runs[key]
    with pytest.raises(FAILURES):
        vco.check_middle(runs, VDD)
