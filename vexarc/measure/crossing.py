# ==============================================================================
# crossing.py  Threshold crossings, transitions and delays
# ==============================================================================
from __future__ import annotations

import math

import numpy as np


class MeasureError(Exception):
    pass


DIRECTIONS = ("rise", "fall")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _waveform(time, value, name: str = "value") -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=np.float64)
    value = np.asarray(value, dtype=np.float64)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples but {name} has {value.size}")
    if time.size < 2:
        raise MeasureError(f"{name} needs at least two samples, got {time.size}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or infinite samples")
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        first = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"time is not monotonic at sample {first + 1} ({time[first + 1]:g})")
    return time, value


def _window(time: np.ndarray, start, stop) -> tuple[float, float]:
    low = float(time[0]) if start is None else float(start)
    high = float(time[-1]) if stop is None else float(stop)
    if math.isnan(low) or math.isnan(high):
        raise MeasureError(f"window [{start}, {stop}] holds NaN")
    if low >= high or low > time[-1] or high < time[0]:
        raise MeasureError(f"empty window [{_show(low)}, {_show(high)}] "
                           f"for samples over [{_show(time[0])}, {_show(time[-1])}]")
    return low, high


def _direction(direction: str) -> str:
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be 'rise' or 'fall', not '{direction}'")
    return direction


def _show(number) -> str:
    return f"{float(number):.6g}"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def crossing(time, value, level, direction, start=None, stop=None) -> float:
    time, value = _waveform(time, value)
    low, high = _window(time, start, stop)
    _direction(direction)
    level = float(level)
    if math.isnan(level):
        raise MeasureError("crossing level is NaN")

    before, after = value[:-1], value[1:]
    if direction == "rise":
        edges = np.flatnonzero((before < level) & (after >= level))
    else:
        edges = np.flatnonzero((before > level) & (after <= level))

    # A sample sitting exactly on the level lands on that sample's own time.
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = value[edges], value[edges + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    times = np.where(after[edges] == level, t1, times)

    inside = times[(times >= low) & (times <= high)]
    if inside.size == 0:
        raise MeasureError(f"no {direction} crossing of {_show(level)} "
                           f"in window [{_show(low)}, {_show(high)}]")
    return float(inside[0])


def transition(time, value, low, high, direction, start=None, stop=None) -> float:
    _direction(direction)
    if not float(low) < float(high):
        raise MeasureError(f"transition thresholds out of order: low {low}, high {high}")

    first, second = (low, high) if direction == "rise" else (high, low)
    begin = crossing(time, value, first, direction, start, stop)
    end = crossing(time, value, second, direction, start, stop)
    if end <= begin:
        raise MeasureError(f"{direction} transition {_show(first)} -> {_show(second)} "
                           f"ends at {_show(end)} before it begins at {_show(begin)}")
    return end - begin


def delay(time, vin, vout, vin_level, vout_level, in_direction, out_direction,
          start=None, stop=None) -> float:
    launch = crossing(time, vin, vin_level, in_direction, start, stop)
    capture = crossing(time, vout, vout_level, out_direction, start, stop)
    return capture - launch
