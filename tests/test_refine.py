# ==============================================================================
# test_refine.py  Centre bound, grid refinement and class tables
# ==============================================================================
import dataclasses

import numpy as np
import pytest

from vexarc.characterise import flow
from vexarc.characterise.capacitance import FANOUT, PinEdge
from vexarc.characterise.nominal import (KINDS, MAX_POINTS, CentreError, Grid, Member, PointStore,
                                         TimingGroup, _slowest, _split, centre_grid, choose_refinement,
                                         class_table, edge_points, edge_ratios, kit_grid, limit, refine)
from vexarc.characterise.flow import characterise, left_out, worst_per_kind
from vexarc.logic.arcs import analyse
from vexarc.spice.deck import on_grid, ramp_scale
from vexarc.spice.runner import JobResult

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


def test_split_gives_every_failing_interval_a_point(grid):
    # 10 parts for interval 4 and 2 for interval 1 would pass 13 points, so
    # interval 1 takes its one point and interval 4 every other free point
    for intervals in ({1: 2.0, 4: 50.0}, {4: 50.0, 1: 2.0}):
        loads = _split(grid.loads, intervals)
        added = sorted(set(loads) - set(grid.loads))
        assert len(loads) == MAX_POINTS
        assert sum(grid.loads[1] < load < grid.loads[2] for load in added) == 1
        assert sum(grid.loads[4] < load < grid.loads[5] for load in added) == MAX_POINTS - len(grid.loads) - 1


def test_split_worst_interval_first_when_points_run_short(grid):
    # five free points for six failing intervals: the least ratio goes without
    slews = list(grid.slews) + [grid.slews[-1] * 1.1 ** k for k in range(1, 2)]
    intervals = {index: 10.0 + index for index in range(6)}
    for order in (intervals, dict(reversed(list(intervals.items())))):
        refined = _split(slews, order)
        assert len(refined) == MAX_POINTS
        assert not any(slews[0] < slew < slews[1] for slew in refined)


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
def curved(along: str, slew: float, load: float) -> float:
    unit_slew, unit_load = slew / 1e-9, load / 1e-12
    if along == "slew":
        return (30 + 40 * np.sqrt(unit_slew) + 3 * unit_load) * PS
    return (30 + 20 * unit_slew + 600 * np.sqrt(unit_load)) * PS


def curved_group(grid, centre, along: str) -> tuple:
    member = Member("curved", "A", "Y", "negative_unate", (), 0, 0)
    store = PointStore()
    for slew in grid.slews + centre.slews:
        for load in grid.loads + centre.loads:
            store.add(member, slew, load, {kind: curved(along, slew, load) for kind in KINDS})
    values = np.array([[curved(along, slew, load) for load in grid.loads] for slew in grid.slews])
    tables = {kind: values for kind in KINDS}
    group = TimingGroup("A", "Y", "negative_unate", "", tables, grid.slews, grid.loads, f"curved {along}", [member])
    return group, store


@pytest.mark.parametrize("along", ["slew", "load"])
def test_choose_refinement_follows_curvature(grid, header, along):
    centre = centre_grid(grid, ramp_scale(header))
    group, store = curved_group(grid, centre, along)
    failure = CentreError(group.label, "cell_rise", 2, 2, 100 * PS, 110 * PS)
    slew_intervals, load_intervals = choose_refinement([group], [failure], store, centre)
    chosen, other = (slew_intervals, load_intervals) if along == "slew" else (load_intervals, slew_intervals)
    assert list(chosen) == [2] and chosen[2] == pytest.approx(4.0)
    assert other == {}


def test_edge_points_surround_each_failure(grid, header):
    centre = centre_grid(grid, ramp_scale(header))
    group, _ = curved_group(grid, centre, "slew")
    failure = CentreError(group.label, "cell_rise", 1, 3, 100 * PS, 110 * PS)
    points = edge_points([group], [failure], centre)
    assert points == {group.members[0]: {(centre.slews[1], grid.loads[3]), (centre.slews[1], grid.loads[4]),
                                         (grid.slews[1], centre.loads[3]), (grid.slews[2], centre.loads[3])}}


@pytest.mark.parametrize("along", ["slew", "load"])
def test_choose_refinement_keeps_largest_ratio_in_both_orders(grid, header, along):
    # two failing centres share interval 2 of the curved axis, at 4 and 8 times their bound
    centre = centre_grid(grid, ramp_scale(header))
    group, store = curved_group(grid, centre, along)
    cells = [(2, 2), (2, 3)] if along == "slew" else [(2, 2), (3, 2)]
    failures = [CentreError(group.label, "cell_rise", i, j, 100 * PS, interpolated * PS)
                for (i, j), interpolated in zip(cells, (110, 120))]
    for order in (failures, failures[::-1]):
        slew_intervals, load_intervals = choose_refinement([group], order, store, centre)
        chosen, other = (slew_intervals, load_intervals) if along == "slew" else (load_intervals, slew_intervals)
        assert chosen == {2: pytest.approx(8.0)} and other == {}


# ------------------------------------------------------------------------------
# Edge midpoints
# ------------------------------------------------------------------------------
FLAT_SLEWS  = [10 * PS, 30 * PS]
FLAT_LOADS  = [1e-15, 3e-15]
FLAT_CENTRE = Grid([20 * PS], [2e-15])
MIDPOINTS   = [(FLAT_CENTRE.slews[0], FLAT_LOADS[0]), (FLAT_CENTRE.slews[0], FLAT_LOADS[1]),
               (FLAT_SLEWS[0], FLAT_CENTRE.loads[0]), (FLAT_SLEWS[1], FLAT_CENTRE.loads[0])]
FLAT_MISS   = CentreError("flat A->Y", "cell_rise", 0, 0, 20 * PS, 30 * PS)


def flat_cell(midpoint_values: list) -> tuple:
    """A 20 ps table on one cell, with one member per list of values (ps) at MIDPOINTS."""
    store = PointStore()
    cell_members = []
    for number, values in enumerate(midpoint_values):
        member = Member("flat", "A", "Y", "negative_unate", (("B", number),), 0, 0)
        for (slew, load), value in zip(MIDPOINTS, values):
            store.add(member, slew, load, {"cell_rise": value * PS})
        cell_members.append(member)
    tables = {"cell_rise": np.full((2, 2), 20 * PS)}
    group = TimingGroup("A", "Y", "negative_unate", "", tables, FLAT_SLEWS, FLAT_LOADS, "flat A->Y", cell_members)
    return group, store


def test_edge_ratios_take_larger_edge_in_both_orders():
    # Below 40 ps half the bound is 1 ps, so each ps off the table is one unit of ratio.
    # Along slew the two loads are 2 and 3 ps off, along load the two slews 1 and 4.5 ps.
    for along_slew in ([22.0, 23.0], [23.0, 22.0]):
        for along_load in ([21.0, 24.5], [24.5, 21.0]):
            group, store = flat_cell([along_slew + along_load])
            assert edge_ratios(group, FLAT_MISS, store, FLAT_CENTRE) == pytest.approx((3.0, 4.5))


def test_slowest_member_in_both_orders():
    # each member is the slower one at two of the four midpoints
    group, store = flat_cell([[22.0, 19.0, 21.0, 20.0], [18.0, 23.0, 16.0, 24.5]])
    for order in (group.members, group.members[::-1]):
        ordered = dataclasses.replace(group, members=order)
        slowest = [_slowest(store, ordered, "cell_rise", slew, load) for slew, load in MIDPOINTS]
        assert slowest == pytest.approx([22.0 * PS, 23.0 * PS, 21.0 * PS, 24.5 * PS], rel=1e-12)
        assert edge_ratios(ordered, FLAT_MISS, store, FLAT_CENTRE) == pytest.approx((3.0, 4.5))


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


# ------------------------------------------------------------------------------
# Worst centre per table kind
# ------------------------------------------------------------------------------
def test_worst_per_kind_in_both_orders():
    # 4 ps against 2.5 ps is the larger error but the smaller share of its bound than 2 ps against 1 ps
    errors = []
    for kind in KINDS:
        errors += [CentreError("cell", kind, 0, 0, 100 * PS, 104 * PS),
                   CentreError("cell", kind, 1, 1, 20 * PS, 22 * PS)]
    for order in (errors, errors[::-1]):
        worst = worst_per_kind(order)
        assert [error.kind for error in worst] == list(KINDS)
        assert [(error.slew, error.load) for error in worst] == [(1, 1)] * len(KINDS)


# ------------------------------------------------------------------------------
# Refinement loop on made-up tables
# ------------------------------------------------------------------------------
class TableRunner:
    """Stands in for ngspice: every edge's delay and slew is value(slew, load)."""

    def __init__(self, value):
        self.value = value
        self.points = set()

    def run(self, jobs, label=""):
        results = {}
        for job in jobs:
            if job.request["kind"] == "fanout":
                results[job.name] = JobResult(job.name, self.fanout(job.request), False, 0.0)
                continue
            edges = []
            for edge in job.request["edges"]:
                self.points.add((edge["slew"], job.load))
                value = self.value(edge["slew"], job.load)
                edges.append({"delay": value, "transition": value})
            results[job.name] = JobResult(job.name, {"edges": edges}, False, 0.0)
        return results

    def fanout(self, request):
        # the real pins act as 2.7 fF each, and the driver's delay grows by 1 ps per fF around them
        pins = FANOUT * 2.7e-15
        edges = []
        for edge in request["edges"]:
            value = self.value(edge["slew"], pins)
            references = [[capacitance, {"delay": value + (capacitance - pins) * 1e3, "transition": value}]
                          for _, capacitance in edge["references"]]
            edges.append({"output": edge["output"], "pins": {"delay": value, "transition": value},
                          "receiver": value, "references": references})
        return {"edges": edges}


def run_loop(inverter, typical, header, value, grid=None):
    logic = analyse(inverter)
    runner = TableRunner(value)
    lines = []
    results = characterise(runner, typical, header, {"sg13g2_inv_1": (inverter, logic)},
                           {"sg13g2_inv_1": grid}, {"sg13g2_inv_1": 1.0}, log=lines.append)
    return results["sg13g2_inv_1"], lines


def bump(header, interval: int, share: float):
    """A constant with a parabola across one load interval, whose centre error is share of half the bound."""
    loads = kit_grid(header).loads
    low, high = loads[interval], loads[interval + 1]
    base = 1e-9
    height = share * 0.025 * base / (1 - share * 0.025)

    def value(slew, load):
        if low < load < high:
            return base + height * 4 * (load - low) * (high - load) / (high - low) ** 2
        return base
    return value


def test_centre_just_inside_half_bound_adds_nothing(inverter, typical, header):
    result, lines = run_loop(inverter, typical, header, bump(header, 2, 0.99))
    assert (result.grid.slews, result.grid.loads) == (kit_grid(header).slews, kit_grid(header).loads)
    assert result.passes == 0 and result.misses == []
    assert len(lines) == 1


def test_centre_just_past_half_bound_gains_a_load_point(inverter, typical, header):
    result, lines = run_loop(inverter, typical, header, bump(header, 2, 1.01))
    kit = kit_grid(header)
    added = sorted(set(result.grid.loads) - set(kit.loads))
    assert result.grid.slews == kit.slews
    assert len(added) >= 1 and all(kit.loads[2] < load < kit.loads[3] for load in added)
    assert result.passes == 1 and result.misses == []


def test_three_passes_end_the_loop_and_the_cell_is_left_out(inverter, typical, header):
    # A 100 ps step in load at no grid point leaves a 50 ps centre error, twice
    # half the bound, in whichever interval holds it, so each pass adds one point.
    def value(slew, load):
        return 1e-9 + (100e-12 if load > 47.3e-15 else 0.0)
    result, lines = run_loop(inverter, typical, header, value)
    assert result.passes == 3 and len(result.grid.loads) >= len(kit_grid(header).loads) + 3
    assert len(lines) == 4 and "centre pass 4" in lines[-1]
    assert result.misses
    written, left = left_out({"sg13g2_inv_1": result})
    assert written == {}
    assert len(left) == len(result.misses)
    assert all(line.startswith("sg13g2_inv_1 A->Y ") and " ps against " in line for line in left)


def test_full_axes_end_the_loop(inverter, typical, header, monkeypatch):
    # Ripple finer than any grid fails everywhere, so both axes fill in one pass. Its driver
    # table does not grow with load, so no fan-out window exists; the fan-out stage is left out.
    def value(slew, load):
        return 1e-9 * (1.2 + 0.3 * np.sin(slew / 7e-12) * np.sin(load / 0.9e-15))

    def no_fanout(runner, states, corner, header):
        models = {state.cell: {pin: {edge: PinEdge(2.7e-15) for edge in ("rise", "fall")}
                               for pin in state.logic.inputs} for state in states}
        return models, {state.cell: [] for state in states}
    monkeypatch.setattr(flow, "fanout", no_fanout)
    result, lines = run_loop(inverter, typical, header, value)
    assert len(result.grid.slews) == MAX_POINTS and len(result.grid.loads) == MAX_POINTS
    assert result.passes < 3 and result.misses
