# ==============================================================================
# test_refine.py  Centre bound, grid refinement and class tables
# ==============================================================================
import numpy as np
import pytest

from vexarc.characterise.nominal import (KINDS, MAX_POINTS, CentreError, Grid, Member, PointStore,
                                         TimingGroup, _split, choose_refinement, class_table, kit_grid,
                                         limit, refine)
from vexarc.spice.deck import on_grid, ramp_scale

PS = 1e-12


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value, half", [
    (100 * PS, 2.5 * PS),              # 2.5 % above the crossover
    (40 * PS,  1.0 * PS),
    (20 * PS,  1.0 * PS),              # 1 ps floor below it
    (-20 * PS, 1.0 * PS),
])
def test_limit(value, half):
    assert limit(value) == pytest.approx(half, rel=1e-12)


@pytest.mark.parametrize("simulated, half", [(100 * PS, 2.5 * PS), (20 * PS, 1.0 * PS)])
def test_centre_error_fails_past_half_bound(simulated, half):
    def error(offset):
        return CentreError("cell", "cell_rise", 0, 0, simulated, simulated + offset)

    assert not error(0.99 * half).fails and not error(-0.99 * half).fails
    assert error(1.01 * half).fails and error(-1.01 * half).fails


# ------------------------------------------------------------------------------
# Splitting
# ------------------------------------------------------------------------------
@pytest.fixture
def grid(header):
    return kit_grid(header)


def test_split_keeps_points_and_cap(grid):
    slews = _split(grid.slews, {index: 400.0 for index in range(6)})
    assert len(slews) == MAX_POINTS
    assert set(grid.slews) <= set(slews)
    assert slews == sorted(set(slews))


def test_split_worst_interval_first(grid):
    # 8 parts for interval 4 and 2 for interval 1 would pass 13 points, so
    # interval 4 takes every free point and interval 1 takes none
    loads = _split(grid.loads, {1: 4.0, 4: 50.0})
    added = sorted(set(loads) - set(grid.loads))
    assert len(added) == MAX_POINTS - len(grid.loads)
    assert all(grid.loads[4] < load < grid.loads[5] for load in added)


def test_refine_snaps_slews(grid, header):
    scale = ramp_scale(header)
    refined = refine(grid, {0: 9.0, 3: 2.0}, {2: 2.0}, scale)
    added = set(refined.slews) - set(grid.slews)

    # ratio 9 aims at half the threshold with ceil(sqrt(18)) = 5 parts, ratio 2 with 2
    assert len(added) == 4 + 1
    assert all(on_grid(slew * scale) == pytest.approx(slew * scale, abs=1e-18) for slew in added)
    assert len(refined.loads) == len(grid.loads) + 1
    assert set(grid.loads) <= set(refined.loads)


# ------------------------------------------------------------------------------
# Axis choice
# ------------------------------------------------------------------------------
def curved_group(grid, along: str) -> TimingGroup:
    slew, load = np.meshgrid(grid.slews, grid.loads, indexing="ij")
    unit_slew, unit_load = slew / 1e-9, load / 1e-12
    if along == "slew":
        values = (30 + 40 * np.sqrt(unit_slew) + 3 * unit_load) * PS
    else:
        values = (30 + 20 * unit_slew + 600 * np.sqrt(unit_load)) * PS
    tables = {kind: values for kind in KINDS}
    return TimingGroup("A", "Y", "negative_unate", "", tables, grid.slews, grid.loads, f"curved {along}")


@pytest.mark.parametrize("along", ["slew", "load"])
def test_choose_refinement_follows_curvature(grid, along):
    group = curved_group(grid, along)
    failure = CentreError(group.label, "cell_rise", 2, 2, 100 * PS, 110 * PS)
    slew_intervals, load_intervals = choose_refinement([group], [failure])
    chosen, other = (slew_intervals, load_intervals) if along == "slew" else (load_intervals, slew_intervals)
    assert chosen == {2: pytest.approx(4.0)}
    assert other == {}


# ------------------------------------------------------------------------------
# Class tables
# ------------------------------------------------------------------------------
def test_class_table_takes_slowest_member():
    slews, loads = [10 * PS, 100 * PS], [1e-15, 10e-15]
    first = Member("cell", "A", "Y", "negative_unate", (("B", 1),), 0, 0)
    second = Member("cell", "A", "Y", "negative_unate", (("B", 0),), 0, 0)
    tables = {first: np.array([[30.0, 50.0], [20.0, 90.0]]) * PS,
              second: np.array([[40.0, 45.0], [25.0, 80.0]]) * PS}
    store = PointStore()
    for member, table in tables.items():
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                store.add(member, slew, load, {"cell_rise": table[i, j]})

    slowest = np.maximum(tables[first], tables[second])
    for order in ([first, second], [second, first]):
        assert np.array_equal(class_table(store, order, "cell_rise", slews, loads), slowest)


# ------------------------------------------------------------------------------
# Refinement adds only new decks
# ------------------------------------------------------------------------------
def test_refinement_asks_only_for_new_points(grid, header):
    member = Member("sg13g2_inv_1", "A", "Y", "negative_unate", (), 0, 0)
    store = PointStore()
    for slew, load in grid.points():
        store.add(member, slew, load, {})
    assert store.missing(member, grid.points()) == {}

    refined = refine(grid, {0: 4.0}, {2: 4.0}, ramp_scale(header))
    new_slews = sorted(set(refined.slews) - set(grid.slews))
    new_loads = sorted(set(refined.loads) - set(grid.loads))
    missing = store.missing(member, refined.points())

    # old loads get a block of the new slews, new loads every slew
    for load in grid.loads:
        assert missing[load] == new_slews
    for load in new_loads:
        assert missing[load] == sorted(refined.slews)
    assert set(missing) == set(grid.loads) | set(new_loads)
