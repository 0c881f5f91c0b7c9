# ==============================================================================
# flow.py  Nominal characterisation of a cell set
# ==============================================================================

from dataclasses import dataclass, field

from vexarc.spice.deck import ramp_scale
from vexarc.characterise.nominal import (MAX_PASSES, MIDDLE, Grid, PointStore, centre_errors, centre_grid,
                                         choose_refinement, class_spreads, edge_points, jobs_for, kit_grid,
                                         members, pin_capacitance, refine, store_results, timing_groups)


@dataclass
class CellResult:
    cell: str
    logic: object
    area: float
    grid: Grid
    groups: list
    capacitance: dict                     # pin -> {"rise": F, "fall": F}
    passes: int
    worst: list                           # worst centre error per table kind, last pass
    misses: list                          # centre errors past half the arc bound after the last pass
    processes: int = 0
    core_seconds: float = 0.0
    spreads: list = field(default_factory=list)   # ClassSpread per class and table kind


@dataclass
class _State:
    cell: str
    subckt: object
    logic: object
    members: list
    grid: Grid
    passes: int = 0
    done: bool = False
    errors: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    processes: int = 0
    core_seconds: float = 0.0


def _simulate(runner, store, states, corner, header, which) -> None:
    """Run the missing points of which(state), a Grid or points per member, for every state in one pool."""
    jobs, owner = [], {}
    for state in states:
        wanted = which(state)
        if isinstance(wanted, Grid):
            wanted = {member: wanted.points() for member in state.members}
        for member, points in wanted.items():
            for job in jobs_for(member, state.subckt, store.missing(member, points), corner, header):
                jobs.append(job)
                owner[job.name] = state
    results = runner.run(jobs)
    for job in jobs:
        state = owner[job.name]
        outcome = results[job.name]
        if not outcome.cached:
            state.processes += 1
            state.core_seconds += outcome.seconds
    store_results(store, jobs, results)


def worst_per_kind(errors: list) -> list:
    """Per table kind, the centre error with the largest ratio to its bound."""
    worst = []
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        of_kind = [error for error in errors if error.kind == kind]
        worst.append(max(of_kind, key=lambda error: error.error / error.bound))
    return worst


def characterise(runner, corner, header, cells: dict, grids: dict, areas: dict, log=print) -> dict:
    """cells: name -> (subckt, logic); grids: name -> Grid or None for the kit grid."""
    scale = ramp_scale(header)
    store = PointStore()
    states = [_State(name, subckt, logic, members(logic), grids.get(name) or kit_grid(header))
              for name, (subckt, logic) in cells.items()]

    _simulate(runner, store, states, corner, header, lambda state: state.grid)
    while True:
        active = [state for state in states if not state.done]
        if not active:
            break
        _simulate(runner, store, active, corner, header, lambda state: centre_grid(state.grid, scale))
        splitting = []
        for state in active:
            grid, centre = state.grid, centre_grid(state.grid, scale)
            state.groups = timing_groups(state.logic, state.members, store, grid.slews, grid.loads)
            at_centres = timing_groups(state.logic, state.members, store, centre.slews, centre.loads)
            state.errors = centre_errors(state.groups, at_centres)
            state.failures = [error for error in state.errors if error.fails]
            log(f"  {corner.name} {state.cell}: grid {len(grid.slews)}x{len(grid.loads)}, centre pass "
                f"{state.passes + 1}: {len(state.failures)} of {len(state.errors)} centres past half the bound")
            if not state.failures or state.passes >= MAX_PASSES:
                state.done = True
            else:
                splitting.append(state)

        # Edge midpoints tell which axis a failing centre's error lies along.
        _simulate(runner, store, splitting, corner, header,
                  lambda state: edge_points(state.groups, state.failures, centre_grid(state.grid, scale)))

        for state in splitting:
            grid, centre = state.grid, centre_grid(state.grid, scale)
            refined = refine(grid, *choose_refinement(state.groups, state.failures, store, centre), scale)
            if (refined.slews, refined.loads) == (grid.slews, grid.loads):
                # the chosen axis is full, so the other one takes the split
                refined = refine(grid, *choose_refinement(state.groups, state.failures, store, centre, both=True),
                                 scale)
            if (refined.slews, refined.loads) == (grid.slews, grid.loads):
                state.done = True
                continue
            state.grid = refined
            state.passes += 1
        refining = [state for state in states if not state.done]
        if refining:
            _simulate(runner, store, refining, corner, header, lambda state: state.grid)

    kit = kit_grid(header)
    middle_slew, middle_load = kit.slews[MIDDLE], kit.loads[MIDDLE]
    results = {}
    for state in states:
        grid = state.grid
        groups = timing_groups(state.logic, state.members, store, grid.slews, grid.loads)
        capacitance = {pin: pin_capacitance(store, state.members, pin, middle_slew, middle_load, corner.vdd)
                       for pin in state.logic.inputs}
        worst = worst_per_kind(state.errors)
        misses = state.failures
        spreads = class_spreads(state.logic, state.members, store, grid.slews, grid.loads)
        results[state.cell] = CellResult(state.cell, state.logic, areas[state.cell], grid, groups, capacitance,
                                         state.passes, worst, misses, state.processes, state.core_seconds,
                                         spreads)
    return results


def left_out(results: dict) -> tuple[dict, list]:
    """Cells that met every centre, and one line per centre of the others."""
    written = {name: result for name, result in results.items() if not result.misses}
    lines = []
    for result in results.values():
        for miss in result.misses:
            lines.append(f"{miss.label} {miss.kind} centre ({miss.slew},{miss.load}) error "
                         f"{miss.error * 1e12:.2f} ps against {miss.bound * 1e12:.2f} ps")
    return written, lines
