# ==============================================================================
# flow.py  Nominal characterisation of a cell set
# ==============================================================================

import dataclasses
from dataclasses import dataclass, field

from vexarc.characterise.capacitance import (DRIVER, CapacitanceError, DriverTables, by_pin_edge, collect,
                                             driver_member, fanout_jobs, judge, pin_models, receiver_lookup)
from vexarc.characterise.nominal import (MAX_PASSES, MIDDLE, Grid, PointStore, centre_errors, centre_grid,
                                         choose_refinement, class_spreads, edge_points, jobs_for, kit_grid,
                                         members, refine, store_results, timing_groups)
from vexarc.spice.deck import ramp_scale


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
    fanout: list = field(default_factory=list)    # FanoutPoint per member, slew, load and edge
    values: dict = field(default_factory=dict)    # member -> {(slew, load): measured entry}
    derates: dict = field(default_factory=dict)   # (output edge, sense) -> AOCV derates at depths 1 to 8
    ranges: dict = field(default_factory=dict)    # pin -> {edge: (low, high)} of the pins written with a range

    @property
    def fanout_misses(self) -> list:
        return [point for point in self.fanout if point.fails]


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


def _simulate(runner, store, states, corner, header, which, stage: str) -> None:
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
    results = _run_jobs(runner, jobs, owner, f"ngspice {corner.name} {stage}")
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

    _simulate(runner, store, states, corner, header, lambda state: state.grid, "grid")
    while True:
        active = [state for state in states if not state.done]
        if not active:
            break
        _simulate(runner, store, active, corner, header, lambda state: centre_grid(state.grid, scale),
                  "centres")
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
                  lambda state: edge_points(state.groups, state.failures, centre_grid(state.grid, scale)),
                  "edge midpoints")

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
            _simulate(runner, store, refining, corner, header, lambda state: state.grid, "refined grid")

    for state in states:
        state.groups = timing_groups(state.logic, state.members, store, state.grid.slews, state.grid.loads)
    models, points = fanout(runner, states, corner, header)

    results = {}
    for state in states:
        grid = state.grid
        worst = worst_per_kind(state.errors)
        misses = state.failures
        spreads = class_spreads(state.logic, state.members, store, grid.slews, grid.loads)
        capacitance = {pin: {edge: written.value for edge, written in edges.items()}
                       for pin, edges in models[state.cell].items()}
        ranges = {pin: {edge: (written.low, written.high) for edge, written in edges.items() if written.ranged}
                  for pin, edges in models[state.cell].items()}
        results[state.cell] = CellResult(state.cell, state.logic, areas[state.cell], grid, state.groups,
                                         capacitance, state.passes, worst, misses, state.processes,
                                         state.core_seconds, spreads, points[state.cell],
                                         {member: store.values.get(member, {}) for member in state.members},
                                         ranges={pin: found for pin, found in ranges.items() if found})
    return results


def _run_jobs(runner, jobs: list, owner: dict, label: str) -> dict:
    results = runner.run(jobs, label)
    for job in jobs:
        outcome = results[job.name]
        if not outcome.cached:
            owner[job.name].processes += 1
            owner[job.name].core_seconds += outcome.seconds
    return results


def fanout(runner, states: list, corner, header) -> tuple[dict, dict]:
    """Delay-matched pin capacitance of every cell at every kit slew and both check loads, its one
    value or range, and the fan-out points under it."""
    by_name = {state.cell: state for state in states}
    if DRIVER not in by_name:
        raise CapacitanceError(f"the fan-out driver {DRIVER} must be in the cell set")
    driver = by_name[DRIVER]
    drive = driver_member(driver.members)

    jobs = fanout_jobs(driver.subckt, drive, [(state.subckt, member) for state in states
                                              for member in state.members], corner, header)
    owner = {job.name: by_name[job.member.cell] for job in jobs}
    results = _run_jobs(runner, jobs, owner, f"ngspice {corner.name} pin capacitance and fan-out")
    measured = collect(jobs, results)

    [group] = [group for group in driver.groups if group.pin == drive.pin and not group.when]
    tables = DriverTables(group.slews, group.loads, group.tables)
    models = pin_models(measured, {state.cell: state.logic.inputs for state in states}, tables, header)
    receiver = _receiver_lookup(states)
    points = {state.cell: [] for state in states}
    for (cell, pin, edge), entries in by_pin_edge(measured).items():
        points[cell] += judge(entries, models[cell][pin][edge], tables, receiver)
    return models, points


def _receiver_lookup(states: list):
    """The receiver stage read on the timing group of the member's own class."""
    groups = {(state.cell, group.pin, group.output, group.when or ""): DriverTables(group.slews, group.loads,
                                                                                    group.tables)
              for state in states for group in state.groups}
    return receiver_lookup(groups, {state.cell: state.logic for state in states})


def refit_points(results: dict) -> dict:
    """Copies of the results with their fan-out points judged again under the pin models they now hold."""
    from vexarc.characterise.fit import rejudge

    if DRIVER not in results:
        raise CapacitanceError(f"the fan-out driver {DRIVER} must be in the cell set")
    drive = driver_member(members(results[DRIVER].logic))
    [group] = [group for group in results[DRIVER].groups if group.pin == drive.pin and not group.when]
    tables = DriverTables(group.slews, group.loads, group.tables)
    groups = {(result.cell, group.pin, group.output, group.when or ""): DriverTables(group.slews, group.loads,
                                                                                     group.tables)
              for result in results.values() for group in result.groups}
    receiver = receiver_lookup(groups, {result.cell: result.logic for result in results.values()})
    entries = by_pin_edge([point.measured for result in results.values() for point in result.fanout])
    return {name: dataclasses.replace(result, fanout=rejudge(result, entries, tables, receiver))
            for name, result in results.items()}


def left_out(results: dict) -> tuple[dict, list]:
    """Cells that met every centre and every fan-out delay, and one line per miss of the others."""
    written = {name: result for name, result in results.items() if not result.misses and not result.fanout_misses}
    lines = []
    for result in results.values():
        for miss in result.misses:
            lines.append(f"{miss.label} {miss.kind} centre ({miss.slew},{miss.load}) error "
                         f"{miss.error * 1e12:.2f} ps against {miss.bound * 1e12:.2f} ps")
        for point in result.fanout_misses:
            lines.append(f"fan-out {point.describe()}")
    return written, lines
