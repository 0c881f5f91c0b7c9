# ==============================================================================
# interpolate.py  NLDM table lookup as OpenSTA does it
# ==============================================================================
from __future__ import annotations

import math

import numpy as np


# ------------------------------------------------------------------------------
# Axis checks
# ------------------------------------------------------------------------------
def _axis(index, name: str) -> np.ndarray:
    axis = np.asarray(index, dtype=np.float64)
    if axis.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {axis.shape}")
    if axis.size < 2:
        raise ValueError(f"{name} needs at least two points, got {axis.size}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds NaN or infinite entries")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def _interval(axis: np.ndarray, point: float) -> int:
    # Points past either end use the outer interval, so the lookup extrapolates linearly.
    if point <= axis[0]:
        return 0
    if point >= axis[-1]:
        return axis.size - 2
    return int(np.searchsorted(axis, point, side="right")) - 1


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
def bilinear(index_1, index_2, values, x, y) -> float:
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = np.asarray(values, dtype=np.float64)
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"values shape {table.shape} does not match "
                         f"index_1 x index_2 ({axis_1.size}, {axis_2.size})")
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold NaN or infinite entries")
    x, y = float(x), float(y)
    if not (math.isfinite(x) and math.isfinite(y)):
        raise ValueError(f"lookup point ({x}, {y}) is not finite")

    row = _interval(axis_1, x)
    column = _interval(axis_2, y)
    dx = (x - axis_1[row]) / (axis_1[row + 1] - axis_1[row])
    dy = (y - axis_2[column]) / (axis_2[column + 1] - axis_2[column])

    y00 = table[row, column]
    y10 = table[row + 1, column]
    y01 = table[row, column + 1]
    y11 = table[row + 1, column + 1]
    return float((1 - dx) * (1 - dy) * y00
                 + dx * (1 - dy) * y10
                 + dx * dy * y11
                 + (1 - dx) * dy * y01)


def centres(index) -> list[float]:
    axis = _axis(index, "index")
    return [float(value) for value in 0.5 * (axis[1:] + axis[:-1])]
