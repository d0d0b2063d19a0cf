# ==============================================================================
# test_plant.py : known answers of the logic bench's plant and edge count
# ==============================================================================

import pytest

from tests.logic.cases import linear
from tests.logic.plant import (TRACK_PER_V, TRACK_RATE, PlantOptions, Plant,
                               edges_between)

VDD = 1.8


class NoFb:
    def schedule(self, time_ps):
        pass


def locked_outputs(**changes):
    outputs = dict(p=15, s=2, pfd_en=1, preset_en=0, preset=7, band=7, cnt_rst_n=1,
                   freeze=0, track_rst=0, track_en=1)
    outputs.update(changes)
    return outputs


# ==============================================================================
# Edge count
# ==============================================================================

def test_edges_between_counts_the_open_start_and_closed_end():
    rises = [1000.0, 9000.0, 17000.0, 25000.0, 33000.0]
    assert edges_between(rises, 1000.0, 25000.0) == 3
    assert edges_between(rises, 999.0, 25000.0) == 4
    assert edges_between(rises, 1000.0, 24999.0) == 2
    assert edges_between(rises, 40000.0, 40000.0) == 0


def test_edges_between_rejects_a_reversed_interval():
    with pytest.raises(ValueError):
        edges_between([1000.0, 2000.0], 2000.0, 1000.0)


# ==============================================================================
# Tracker
# ==============================================================================

def test_tracker_step_follows_vctrl_against_the_tap():
    plant = Plant(linear(VDD, 150e6, 32, 7, 7), PlantOptions(initial_error=0.0))
    plant.vtrack, plant.vctrl, plant.vref = VDD / 2, 1.0, 0.9
    plant.track(locked_outputs())
    assert plant.vtrack == pytest.approx(VDD / 2 + TRACK_RATE * 0.1)
    plant.vctrl = 0.6
    plant.track(locked_outputs())
    assert plant.vtrack == pytest.approx(VDD / 2 + TRACK_RATE * 0.1 - TRACK_RATE * 0.3)


def test_tracker_holds_resets_and_stops_at_its_ends():
    plant = Plant(linear(VDD, 150e6, 32, 7, 7), PlantOptions(track_span=0.1))
    plant.vtrack, plant.vctrl, plant.vref = 1.0, 1.5, 0.9
    plant.track(locked_outputs(track_en=0))
    assert plant.vtrack == 1.0
    for _ in range(2000):
        plant.track(locked_outputs())
    assert plant.vtrack == pytest.approx(VDD / 2 + 0.1 * VDD)
    inputs = plant.falling_inputs()
    assert (inputs["track_lo"], inputs["track_hi"]) == (0, 1)
    plant.track(locked_outputs(track_rst=1))
    assert plant.vtrack == pytest.approx(VDD / 2 + 0.8 * 0.1 * VDD)
    inputs = plant.falling_inputs()
    assert (inputs["track_lo"], inputs["track_hi"]) == (0, 0)


def test_tracker_starts_discharged_at_its_low_end():
    plant = Plant(linear(VDD, 150e6, 32, 7, 7))
    assert plant.falling_inputs()["track_lo"] == 1
    for _ in range(100):
        plant.track(locked_outputs(track_rst=1))
    assert plant.vtrack == pytest.approx(VDD / 2)
    assert plant.falling_inputs()["track_lo"] == 0


def test_tracker_and_drift_scale_the_frequency():
    table = linear(VDD, 150e6, 32, 7, 7)
    plant = Plant(table, PlantOptions(drift=(100, 300, -0.02)))
    plant.vtrack = VDD / 2
    base = table.frequency(7, 0.87)
    assert plant.frequency(7, 0.87) == pytest.approx(base)
    plant.cycles_closed = 250
    assert plant.frequency(7, 0.87) == pytest.approx(base * 0.99)
    plant.cycles_closed = 1000
    plant.vtrack = VDD / 2 + 0.2
    assert plant.frequency(7, 0.87) == pytest.approx(base * 0.98 * (1 + TRACK_PER_V * 0.2))


def test_window_lows_force_in_window_low_on_their_cycles_only():
    plant = Plant(linear(VDD, 150e6, 32, 7, 7), PlantOptions(window_lows={5}))
    plant.closed, plant.vctrl = True, 0.9
    plant.cycles_closed = 4
    assert plant.falling_inputs()["in_window"] == 1
    plant.cycles_closed = 5
    assert plant.falling_inputs()["in_window"] == 0
