# ==============================================================================
# test_interpolate.py  NLDM bilinear lookup and axis midpoints
# ==============================================================================
import math

import pytest

from vexarc.measure.interpolate import bilinear, centres

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [1.0, 2.0, 5.0]
TABLE   = [[1.0, 2.0, 4.5],
           [1.5, 3.1, 5.0],
           [2.2, 3.0, 7.9]]


# ------------------------------------------------------------------------------
# Off-grid extrapolation
# ------------------------------------------------------------------------------
def test_below_first_interval_both_axes():
    # dx = (0.05 - 0.1) / 0.2 = -1/4, dy = (0.5 - 1) / 1 = -1/2
    # 15/8 * 1.0 - 3/8 * 1.5 + 1/8 * 3.1 - 5/8 * 2.0 = 36/80
    assert abs(bilinear(INDEX_1, INDEX_2, TABLE, 0.05, 0.5) - 36 / 80) < 1e-12


def test_above_last_interval_both_axes():
    # dx = (0.9 - 0.3) / 0.4 = 3/2, dy = (6 - 2) / 3 = 4/3
    # 1/6 * 3.1 - 1/2 * 3.0 + 2 * 7.9 - 2/3 * 5.0 = 689/60
    assert abs(bilinear(INDEX_1, INDEX_2, TABLE, 0.9, 6.0) - 689 / 60) < 1e-12


def test_below_index_1_above_index_2():
    # dx = (0.05 - 0.1) / 0.2 = -1/4, dy = (6 - 2) / 3 = 4/3
    # -5/12 * 2.0 + 1/12 * 3.1 - 1/3 * 5.0 + 5/3 * 4.5 = 631/120
    assert abs(bilinear(INDEX_1, INDEX_2, TABLE, 0.05, 6.0) - 631 / 120) < 1e-12


def test_above_index_1_below_index_2():
    # dx = (0.9 - 0.3) / 0.4 = 3/2, dy = (0.5 - 1) / 1 = -1/2
    # -3/4 * 1.5 + 9/4 * 2.2 - 3/4 * 3.0 + 1/4 * 3.1 = 47/20
    assert abs(bilinear(INDEX_1, INDEX_2, TABLE, 0.9, 0.5) - 47 / 20) < 1e-12


# ------------------------------------------------------------------------------
# Inside the grid
# ------------------------------------------------------------------------------
def test_inside_first_cell():
    assert abs(bilinear(INDEX_1, INDEX_2, TABLE, 0.2, 1.5) - 7.6 / 4) < 1e-12


def test_inside_last_interval_both_axes():
    # corners 3.1, 3.0, 7.9, 5.0 all differ, so a swapped axis or corner shows
    # dx = (0.4 - 0.3) / 0.4 = 1/4, dy = (3 - 2) / 3 = 1/3
    # 1/2 * 3.1 + 1/6 * 3.0 + 1/12 * 7.9 + 1/4 * 5.0 = 95/24
    assert abs(bilinear(INDEX_1, INDEX_2, TABLE, 0.4, 3.0) - 95 / 24) < 1e-12


def test_grid_points_return_entries():
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == TABLE[row][column]


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("index_1, index_2, values, x, y", [
    ([0.3, 0.1, 0.7], INDEX_2, TABLE, 0.2, 1.5),
    (INDEX_1, [1.0, 1.0, 5.0], TABLE, 0.2, 1.5),
    (INDEX_1, INDEX_2, TABLE[:2], 0.2, 1.5),
    ([0.1], [1.0], [[1.0]], 0.1, 1.0),
    (INDEX_1, INDEX_2, [[1.0, 2.0, 4.5], [1.5, math.nan, 5.0], [2.2, 3.0, 7.9]], 0.2, 1.5),
    (INDEX_1, INDEX_2, TABLE, math.nan, 1.5),
])
def test_garbled_table_raises(index_1, index_2, values, x, y):
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, x, y)


def test_centres():
    assert centres([0.01, 0.03, 0.11]) == pytest.approx([0.02, 0.07])
    with pytest.raises(ValueError):
        centres([0.5])
