# ==============================================================================
# test_crossing.py  Crossing, transition and delay checks
# ==============================================================================
import numpy as np
import pytest

from vexarc.measure.crossing import MeasureError, crossing, delay, transition
from vexarc.measure.path import crossings

PULSE_TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
PULSE_UP   = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0]
PULSE_DOWN = [1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0]


# ------------------------------------------------------------------------------
# Threshold edge cases
# ------------------------------------------------------------------------------
def test_level_just_reached_crosses():
    time = [0.0, 1.0, 2.0, 3.0]
    assert crossing(time, [0.0, 0.5, 1.0, 0.5], 1.0, "rise") == 2.0
    assert crossing(time, [1.0, 0.5, 0.0, 0.5], 0.0, "fall") == 2.0


def test_level_just_missed_does_not_cross():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        crossing(time, [0.0, 0.5, 1.0 - 1e-12, 0.5], 1.0, "rise")
    with pytest.raises(MeasureError):
        crossing(time, [1.0, 0.5, 1e-12, 0.5], 0.0, "fall")


def test_no_crossing_names_level_direction_and_window():
    with pytest.raises(MeasureError, match=r"no fall crossing of 0\.6 in window \[0, 3\]"):
        crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.2, 0.4, 0.5], 0.6, "fall")


# ------------------------------------------------------------------------------
# Direction and start pick the edge
# ------------------------------------------------------------------------------
def test_rise_then_fall():
    assert crossing(PULSE_TIME, PULSE_UP, 0.5, "rise") == 1.5
    assert crossing(PULSE_TIME, PULSE_UP, 0.5, "fall") == 3.5
    assert crossing(PULSE_TIME, PULSE_UP, 0.5, "rise", start=2.0) == 5.5
    assert crossing(PULSE_TIME, PULSE_UP, 0.5, "rise", start=1.5) == 1.5


def test_fall_then_rise():
    assert crossing(PULSE_TIME, PULSE_DOWN, 0.5, "fall") == 1.5
    assert crossing(PULSE_TIME, PULSE_DOWN, 0.5, "rise") == 3.5
    assert crossing(PULSE_TIME, PULSE_DOWN, 0.5, "fall", start=2.0) == 5.5
    with pytest.raises(MeasureError):
        crossing(PULSE_TIME, PULSE_DOWN, 0.5, "rise", start=4.0)
    with pytest.raises(MeasureError):
        crossing(PULSE_TIME, PULSE_DOWN, 0.5, "fall", start=2.0, stop=5.0)


def test_linear_interpolation_by_hand():
    # (0.84 - 0.2) / (1.0 - 0.2) = 0.8 of the way from 100 ps to 300 ps
    time = [0.0, 100e-12, 300e-12, 400e-12]
    value = [0.2, 0.2, 1.0, 1.0]
    assert crossing(time, value, 0.84, "rise") == pytest.approx(260e-12, abs=1e-24)


# ------------------------------------------------------------------------------
# Transition and delay
# ------------------------------------------------------------------------------
def test_transition_and_delay():
    time = np.linspace(0.0, 1e-9, 101)
    vin = np.clip((time - 100e-12) / 200e-12, 0.0, 1.0) * 1.2
    vout = 1.2 - np.clip((time - 250e-12) / 100e-12, 0.0, 1.0) * 1.2
    assert transition(time, vin, 0.24, 0.96, "rise") == pytest.approx(120e-12, rel=1e-9)
    assert transition(time, vout, 0.24, 0.96, "fall") == pytest.approx(60e-12, rel=1e-9)
    assert delay(time, vin, vout, 0.6, 0.6, "rise", "fall") == pytest.approx(100e-12, rel=1e-9)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("time, value, start, stop", [
    ([0.0, 2.0, 1.0, 3.0],    [0.0, 1.0, 0.0, 1.0], None, None),
    ([0.0, 1.0, 2.0],         [0.0, 1.0, 0.0, 1.0], None, None),
    ([0.0, 1.0, 2.0, 3.0],    [0.0, np.nan, 0.0, 1.0], None, None),
    ([0.0, 1.0, 2.0, 3.0],    [0.0, 1.0, 0.0, 1.0], 2.0, 2.0),
    ([0.0, 1.0, 2.0, 3.0],    [0.0, 1.0, 0.0, 1.0], 5.0, None),
])
def test_garbled_waveform_raises(time, value, start, stop):
    with pytest.raises(MeasureError):
        crossing(time, value, 0.5, "rise", start, stop)


def test_bad_direction_raises():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# ------------------------------------------------------------------------------
# Every crossing, for hazards
# ------------------------------------------------------------------------------
def test_every_crossing_in_the_window():
    # falls through 0.6 V at 1.5, rises at 2.5, falls at 3.5; the window leaves out the last
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.2, 0.9, 0.3, 0.9, 0.3])
    assert crossings(time, value, 0.6) == pytest.approx([1.5, 2.5, 3.5])
    assert crossings(time, value, 0.6, 0.0, 3.4) == pytest.approx([1.5, 2.5])
    assert crossings(time, value, 0.2) == []


def test_touch_counts_twice():
    # reaching the level and leaving it on the same side is two crossings, so it reads as a hazard
    time = np.array([0.0, 1.0, 2.0])
    assert len(crossings(time, np.array([0.0, 0.6, 0.0]), 0.6)) == 2
    assert crossings(time, np.array([0.0, 0.59, 0.0]), 0.6) == []


def test_crossings_refuse_a_garbled_waveform():
    with pytest.raises(MeasureError, match="NaN"):
        crossings([0.0, 1.0], [0.0, float("nan")], 0.6)
    with pytest.raises(MeasureError, match="samples"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.6)
