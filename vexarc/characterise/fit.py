# ==============================================================================
# fit.py  Pin capacitance fitted to the in-context checks
# ==============================================================================

import dataclasses
import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from vexarc.characterise.capacitance import (END_SHARE, EDGES, CapacitanceError, DriverTables, PinEdge, judge,
                                             window)
from vexarc.characterise.chains import BOUND_PERCENT, DRIVER

CANDIDATES = 5                  # values tried per pin edge end: the fan-out model, then four across its window
TIE        = 0.01               # shares of bound closer than this count as equal

# Gates of the fan-out check that read a range's low end, and those that read its high end.
EARLY_GATES = ("below early", "early spread", "low end")
LATE_GATES  = ("above late", "late spread", "high end")
SINGLE_GATE = "delay"


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Candidates inside the fan-out check's windows
# ------------------------------------------------------------------------------

def spaced(low: float, high: float, count: int) -> list:
    return list(np.linspace(low, high, count)) if count > 1 else [low]


def candidates(entries: list, model: PinEdge, driver: DriverTables, count: int = CANDIDATES) -> list:
    """The fan-out model first, then count - 1 values or ranges that the fan-out check passes.

    A one value is tried across the windows' overlap at END_SHARE of the arc bound. A range's low end
    is tried from the low end's own point's lower window edge up to the model's low end, and its high
    end from the model's high end up to its own point's upper window edge. Each end is judged alone,
    because no gate reads both; a candidate that fails is replaced by the model.
    """
    if count < 1:
        raise FitError("a fit needs at least one candidate")
    windows = [window(entry, driver, END_SHARE) for entry in entries]
    found = [model]
    if not model.ranged:
        low, high = max(lower for lower, _ in windows), min(upper for _, upper in windows)
        values = spaced(low, high, count - 1) if low <= high else []
        for value in values:
            trial = PinEdge(float(value))
            found.append(trial if passes(entries, trial, driver) else model)
    else:
        low_point = int(np.argmin([upper for _, upper in windows]))
        high_point = int(np.argmax([lower for lower, _ in windows]))
        lows = spaced(windows[low_point][0], model.low, count - 1)
        highs = spaced(model.high, windows[high_point][1], count - 1)
        for low, high in zip(lows, highs):
            low = float(low) if passes(entries, PinEdge(model.high, float(low), model.high), driver) else model.low
            high = float(high) if passes(entries, PinEdge(float(high), model.low, float(high)), driver) else model.high
            found.append(PinEdge(high, low, high))
    return found + [model] * (count - len(found))


def passes(entries: list, written: PinEdge, driver: DriverTables) -> bool:
    return not any(point.fails for point in judge(entries, written, driver))


def fanout_ratios(entries: list, written: PinEdge, driver: DriverTables) -> tuple[float, float]:
    """The fan-out check's worst use of its bound, over the gates of each analysis."""
    early = late = 0.0
    for point in judge(entries, written, driver):
        ratios = point.ratios
        if SINGLE_GATE in ratios:
            early, late = max(early, ratios[SINGLE_GATE]), max(late, ratios[SINGLE_GATE])
            continue
        early = max([early] + [ratios[gate] for gate in EARLY_GATES if gate in ratios])
        late = max([late] + [ratios[gate] for gate in LATE_GATES if gate in ratios])
    return early, late


# ------------------------------------------------------------------------------
# Choice per pin
# ------------------------------------------------------------------------------

def chain_ratios(points: list) -> tuple[float, float]:
    """Worst early and late error of chain points as a share of the whole-path bound."""
    if not points:
        raise FitError("a pin needs chain points to be fitted")
    early = max(abs(point.errors["early"]) for point in points) / BOUND_PERCENT
    late = max(abs(point.errors["late"]) for point in points) / BOUND_PERCENT
    return early, late


@dataclass
class Choice:
    rise: PinEdge
    fall: PinEdge
    worst: float                # worst share of its bound over the chains and the fan-out check
    indices: tuple              # (early rise, early fall, late rise, late fall) candidate numbers
    best: float                 # least worst share found, which a miss does not take


def choose_pin(chains: dict, fanout: dict, ranged: dict, options: dict) -> Choice:
    """The candidates that give one pin the least worst share of bound.

    chains: (rise index, fall index) -> (early, late) chain ratio, timed with both edges at those
    candidates; fanout: edge -> [(early, late) fan-out ratio per candidate]; ranged: edge -> bool;
    options: edge -> candidate PinEdges. Early arrivals read only low ends and late only high ends,
    so a ranged edge may take its ends from different candidates; a one value serves both. Shares
    within TIE count as equal and keep the earlier candidate, the fan-out model first. Where even
    the best candidates miss a bound, the model is kept: a miss leaves the cell out either way,
    and a value moved only to shrink it would model the pin worse at every other load.
    """
    count = {edge: len(options[edge]) for edge in EDGES}
    best = model = None
    for early_rise, early_fall in itertools.product(range(count["rise"]), range(count["fall"])):
        for late_rise, late_fall in itertools.product(range(count["rise"]), range(count["fall"])):
            if (not ranged["rise"] and late_rise != early_rise) or (not ranged["fall"] and late_fall != early_fall):
                continue
            if (early_rise, early_fall) not in chains or (late_rise, late_fall) not in chains:
                raise FitError(f"no chain timing at candidates {(early_rise, early_fall)} or "
                               f"{(late_rise, late_fall)}")
            worst = max(chains[early_rise, early_fall][0], chains[late_rise, late_fall][1],
                        fanout["rise"][early_rise][0], fanout["fall"][early_fall][0],
                        fanout["rise"][late_rise][1], fanout["fall"][late_fall][1])
            indices = (early_rise, early_fall, late_rise, late_fall)
            if indices == (0, 0, 0, 0):
                model = worst
            if best is None or worst < best[0] - TIE:
                best = (worst, indices)
    least, indices = best
    worst = least
    if least > 1.0:
        worst, indices = model, (0, 0, 0, 0)
    chosen = {}
    for edge, early, late in (("rise", indices[0], indices[2]), ("fall", indices[1], indices[3])):
        low, high = options[edge][early], options[edge][late]
        chosen[edge] = PinEdge(high.high, low.low, high.high) if ranged[edge] else low
    return Choice(chosen["rise"], chosen["fall"], worst, indices, least)


# ------------------------------------------------------------------------------
# Trial libraries and OpenSTA
# ------------------------------------------------------------------------------

def with_models(results: dict, models: dict) -> dict:
    """Copies of the cell results with models ((cell, pin) -> {edge: PinEdge}) in place of their pin data."""
    copied = {}
    for name, result in results.items():
        capacitance = {pin: dict(edges) for pin, edges in result.capacitance.items()}
        ranges = {pin: dict(edges) for pin, edges in result.ranges.items()}
        for (cell, pin), edges in models.items():
            if cell != name:
                continue
            for edge, written in edges.items():
                capacitance[pin][edge] = written.value
                ranges.setdefault(pin, {}).pop(edge, None)
                if written.ranged:
                    ranges[pin][edge] = (written.low, written.high)
            if not ranges.get(pin):
                ranges.pop(pin, None)
        copied[name] = dataclasses.replace(result, capacitance=capacitance, ranges=ranges)
    return copied


def model_of(result, pin: str, edge: str) -> PinEdge:
    value = result.capacitance[pin][edge]
    if edge in result.ranges.get(pin, {}):
        low, high = result.ranges[pin][edge]
        return PinEdge(value, low, high)
    return PinEdge(value)


@dataclass
class Timer:
    """Times the chains of chosen members on a trial library, one OpenSTA run a member and check."""
    checks: tuple               # ChainCheck of each chain
    jobs: dict                  # (check name, member label) -> [(job, ngspice result)]
    drive: object               # the driver's member
    header: object
    folder: object
    workers: int
    write: object               # (path, results) -> Liberty path
    runs: int = 0

    def time(self, label: str, results: dict, members: list) -> dict:
        """member label -> its chain points on a library of results."""
        library = self.write(self.folder / label / "trial.lib", results)

        def one(task):
            check, member = task
            timed = check.timed(library, self.drive, member, self.header,
                                self.folder / label / check.folder / member.label)
            points = []
            for job, result in self.jobs[check.name, member.label]:
                points += check.points(job, result, timed)
            return member.label, points

        tasks = [(check, member) for member in members for check in self.checks]
        found = {member.label: [] for member in members}
        with ThreadPoolExecutor(max_workers=max(1, self.workers)) as pool:
            for name, points in pool.map(one, tasks):
                found[name] += points
        self.runs += len(tasks)
        return found


# ------------------------------------------------------------------------------
# Fit of one corner
# ------------------------------------------------------------------------------

@dataclass
class PinFit:
    cell: str
    pin: str
    matched: dict               # edge -> delay-matched value at the method slew and load (F)
    model: dict                 # edge -> the fan-out check's PinEdge
    chosen: dict                # edge -> the fitted PinEdge
    before: float               # worst chain share of bound on the fan-out models
    after: float                # the same on the fitted library
    fanout: float               # worst fan-out check share of bound under the fitted models
    best: float                 # least worst share that the search found
    before_point: object = None
    after_point: object = None


def worst_point(points: list):
    return max(points, key=lambda point: abs(point.worst[1]))


def fit_pins(timer: Timer, results: dict, chosen: list, entries: dict, driver: DriverTables,
             matched: dict, log=print) -> tuple[dict, list]:
    """Fitted results and a PinFit per chained pin.

    chosen: (subckt, member) of the chained members; entries: (cell, pin, edge) -> fan-out Measured;
    matched: (cell, pin, edge) -> delay-matched one value. The driver's pin is fitted first, with
    every other pin at its model, because the regime chain of every pin passes through it; then
    every other pin at once, each timed on its own chains, which read no other fitted pin.
    """
    pins = {}
    for _, member in chosen:
        pins.setdefault((member.cell, member.pin), []).append(member)
    if not pins:
        raise FitError("no chained pin to fit")
    options, models, bests = {}, {}, {}
    for cell, pin in pins:
        models[cell, pin] = {edge: model_of(results[cell], pin, edge) for edge in EDGES}
        for edge in EDGES:
            if (cell, pin, edge) not in entries:
                raise FitError(f"{cell} pin {pin} {edge}: no fan-out point to fit on")
            options[cell, pin, edge] = candidates(entries[cell, pin, edge], models[cell, pin][edge], driver)
    members = [member for found in pins.values() for member in found]

    before = timer.time("before", results, members)
    current = dict(models)
    order = [[key for key in pins if key[0] == DRIVER], [key for key in pins if key[0] != DRIVER]]
    for number, group in enumerate(order, 1):
        if not group:
            continue
        grid = {}
        for rise, fall in itertools.product(range(CANDIDATES), range(CANDIDATES)):
            trial = dict(current)
            for cell, pin in group:
                trial[cell, pin] = {"rise": options[cell, pin, "rise"][rise], "fall": options[cell, pin, "fall"][fall]}
            timed = timer.time(f"pass{number}_{rise}{fall}", with_models(results, trial),
                               [member for key in group for member in pins[key]])
            for key in group:
                grid.setdefault(key, {})[rise, fall] = chain_ratios(
                    [point for member in pins[key] for point in timed[member.label]])
        for cell, pin in group:
            ranged = {edge: models[cell, pin][edge].ranged for edge in EDGES}
            fanout = {edge: [fanout_ratios(entries[cell, pin, edge], option, driver)
                             for option in options[cell, pin, edge]] for edge in EDGES}
            choice = choose_pin(grid[cell, pin], fanout, ranged,
                                {edge: options[cell, pin, edge] for edge in EDGES})
            current[cell, pin] = {"rise": choice.rise, "fall": choice.fall}
            bests[cell, pin] = choice.best
            kept = f"; best {choice.best:.2f} still misses, so the model is kept" if choice.best > 1.0 else ""
            log(f"  fit pass {number}: {cell} {pin} candidates {choice.indices}, worst {choice.worst:.2f} of bound"
                f"{kept}")

    fitted = with_models(results, current)
    after = timer.time("after", fitted, members)
    fits = []
    for (cell, pin), found in pins.items():
        old = [point for member in found for point in before[member.label]]
        new = [point for member in found for point in after[member.label]]
        share = max(max(fanout_ratios(entries[cell, pin, edge], current[cell, pin][edge], driver))
                    for edge in EDGES)
        fits.append(PinFit(cell, pin, {edge: matched[cell, pin, edge] for edge in EDGES}, models[cell, pin],
                           current[cell, pin], max(chain_ratios(old)), max(chain_ratios(new)), share,
                           bests[cell, pin], worst_point(old), worst_point(new)))
    return fitted, fits


def rejudge(result, entries: dict, driver: DriverTables, receiver) -> list:
    """The fan-out points of a cell under its written models."""
    points = []
    for pin in result.capacitance:
        for edge in EDGES:
            found = entries.get((result.cell, pin, edge))
            if not found:
                raise CapacitanceError(f"{result.cell} pin {pin} {edge}: no fan-out point")
            points += judge(found, model_of(result, pin, edge), driver, receiver)
    return points


# ------------------------------------------------------------------------------
# Build step
# ------------------------------------------------------------------------------

def chain_results(checks: tuple, runner, corner, header, driver: tuple, chosen: list) -> dict:
    """(check name, member label) -> [(job, ngspice result)] of every chain deck of the chosen members."""
    subckt, drive = driver
    found = {}
    for check in checks:
        jobs = [check.job(subckt, drive, cell, member, slew, corner, header)
                for cell, member in chosen for slew in check.slews(header)]
        results = runner.run(jobs, f"ngspice {corner.name} {check.name}")
        for job in jobs:
            found.setdefault((check.name, job.member.label), []).append((job, results[job.name].result))
    return found


def fit_corner(runner, corner, header, driver: tuple, chosen: list, written: dict, entries: list, folder,
               write, log=print) -> tuple[dict, list]:
    """Fit the chained pins of the written cells at one corner; returns (fitted results, PinFit list).

    driver: the chains' (subckt, member); chosen: (subckt, member) of every chained member;
    entries: every fan-out Measured of the corner; write(path, results) writes a trial Liberty.
    """
    from vexarc.characterise import fanout_chain, regime
    from vexarc.characterise.capacitance import by_pin_edge, method_value

    if DRIVER not in written:
        raise FitError(f"the chains' driver {DRIVER} is not among the cells that passed the fan-out check")
    [group] = [group for group in written[DRIVER].groups if group.pin == driver[1].pin and not group.when]
    tables = DriverTables(group.slews, group.loads, group.tables)
    checks = (regime.CHECK, fanout_chain.CHECK)
    jobs = chain_results(checks, runner, corner, header, driver, chosen)
    grouped = by_pin_edge(entries)
    matched = {key: method_value(entries, *key, header) for key in grouped}
    timer = Timer(checks, jobs, driver[1], header, folder, runner.workers, write)
    fitted, fits = fit_pins(timer, written, chosen, grouped, tables, matched, log)
    log(f"  fit at {corner.name}: {len(fits)} pins, {timer.runs} OpenSTA runs")
    return fitted, fits
