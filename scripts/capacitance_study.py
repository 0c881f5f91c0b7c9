# ==============================================================================
# capacitance_study.py  Pin capacitance against driver slew and load
# ==============================================================================
"""Delay- and slew-matched pin capacitance of every cell of a configuration,
at every kit slew and at four loads on the driven copies. Usage:

    python3 scripts/capacitance_study.py [--workers N] [--config PATH] [--output PATH]
"""

import argparse
import hashlib
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vexarc.characterise.capacitance import DRIVER, EDGES, FANOUT, METHOD_SLEW, CapacitanceError, driver_member, matched
from vexarc.characterise.nominal import ARC_PERCENT, ARC_SECONDS, Member, kit_grid, members
from vexarc.cli import discover
from vexarc.config import load as load_config
from vexarc.kit.header import read_header
from vexarc.measure.fanout import fanout_request, measure_fanout
from vexarc.report.record import new_record
from vexarc.spice.deck import MIDDLE, fanout_deck
from vexarc.spice.runner import Job, Runner

ROOT = Path(__file__).resolve().parent.parent
PS   = 1e-12
FF   = 1e-15

# The light receiver load is not on the kit's load axis, so it is added to the
# kit's first, middle and last loads by hand.
LIGHT        = 5 * FF           # on each driven copy's output
SLEW_PERCENT = 10.0             # widest slew class bound
REFERENCES   = [2 * FF * step for step in range(1, 41)]     # 2 fF to 80 fF, finer than the flow's sweep

# ------------------------------------------------------------------------------
# Per-pin capacitance axis
# ------------------------------------------------------------------------------
RESOLUTION = 0.001 * FF         # per pin
LOWEST     = REFERENCES[0] / FANOUT
HIGHEST    = REFERENCES[-1] / FANOUT
AXIS       = np.linspace(LOWEST, HIGHEST, int(round((HIGHEST - LOWEST) / RESOLUTION)) + 1)


# ------------------------------------------------------------------------------
# Measured points
# ------------------------------------------------------------------------------

@dataclass
class Point:
    member: Member
    slew: float                 # driver input slew (s)
    load: float                 # on each driven copy's output (F)
    edge: str                   # edge at the driven pins
    pins: dict                  # driver delay and transition into the pins (s)
    curves: dict                # kind -> (total reference capacitance, value) arrays
    raw: dict                   # the fan-out edge as measured

    def bound(self, kind: str, percent: float | None = None) -> float:
        if percent is not None:
            return percent / 100 * abs(self.pins[kind])
        return max(ARC_PERCENT / 100 * abs(self.pins[kind]), ARC_SECONDS)

    def reference(self, kind: str, capacitance: float) -> float:
        """The driver's delay or slew into a capacitor of FANOUT pin capacitances."""
        capacitances, values = self.curves[kind]
        return float(np.interp(FANOUT * capacitance, capacitances, values))

    def match(self, kind: str) -> float | str:
        capacitances, values = self.curves[kind]
        target = self.pins[kind]
        if np.any(np.diff(values) <= 0):
            raise CapacitanceError(f"{self.member.label}: driver {kind} does not grow with the reference "
                                   f"capacitance at {self.slew / PS:.4g} ps, {self.load / FF:.4g} fF")
        if target < values[0]:
            return "below the sweep"
        if target > values[-1]:
            return "above the sweep"
        if kind == "delay":
            return matched(self.raw)
        return float(np.interp(target, values, capacitances)) / FANOUT

    def within(self, kind: str, percent: float | None = None) -> np.ndarray:
        capacitances, values = self.curves[kind]
        fine = np.interp(FANOUT * AXIS, capacitances, values)
        return np.abs(fine - self.pins[kind]) <= self.bound(kind, percent)

    def error(self, kind: str, capacitance: float) -> float:
        """Percent, the capacitor reading against the pins."""
        return 100 * (self.reference(kind, capacitance) - self.pins[kind]) / self.pins[kind]


def study_job(driver, drive: Member, subckt, member: Member, slew: float, load: float, corner, header) -> Job:
    deck, plan = fanout_deck(driver, (drive.pin, drive.output, dict(drive.side)), subckt, member.pin,
                             member.output, dict(member.side), FANOUT, load, slew, REFERENCES, corner, header)
    request = fanout_request(plan, corner.vdd, drive.sense, header, member.sense)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"study_{member.label}_{slew / PS:.4g}p_{load / FF:.4g}f_{digest}", deck, request, measure_fanout)
    job.member, job.slew, job.load = member, slew, load
    return job


def points_from(job, result: dict) -> list:
    points = []
    for edge in result["edges"]:
        ordered = sorted((value, entry) for value, entry in edge["references"])
        curves = {kind: (np.array([value for value, _ in ordered]),
                         np.array([entry[kind] for _, entry in ordered]))
                  for kind in ("delay", "transition")}
        points.append(Point(job.member, job.slew, job.load, edge["output"], edge["pins"], curves, edge))
    return points


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def pin_text(member: Member) -> str:
    if not member.side:
        return member.pin
    return f"{member.pin} ({' '.join(f'{name}={value}' for name, value in member.side)})"


def value_text(value) -> str:
    return value if isinstance(value, str) else f"{value / FF:.3f}"


def interval_text(mask: np.ndarray) -> str:
    # An interval that reaches either end of the capacitor sweep is marked,
    # because the bound may still hold past it.
    starts = np.flatnonzero(np.diff(np.concatenate(([0], mask.astype(int)))) == 1)
    stops = np.flatnonzero(np.diff(np.concatenate((mask.astype(int), [0]))) == -1)
    if starts.size == 0:
        return "none"
    parts = [f"{AXIS[start] / FF:.2f} to {AXIS[stop] / FF:.2f}" for start, stop in zip(starts, stops)]
    return ", ".join(parts) + (" *" if mask[0] or mask[-1] else "")


def table(head: list, rows: list) -> list:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def load_text(value: float) -> str:
    return f"{value / FF:.4g} fF"


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(
        description="Delay- and slew-matched pin capacitance over the kit slews and four loads "
                    f"on the driven copies, with {DRIVER} as the driver.")
    parser.add_argument("--config", default="config/sample.toml", help="configuration (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=0,
                        help="ngspice workers, each pinned to one allowed core (default: every allowed core)")
    parser.add_argument("--output", default="reports/capacitance-study.md",
                        help="Markdown report (default: %(default)s)")
    return parser.parse_args()


def main() -> int:
    options = arguments()
    config = load_config(options.config)
    corner = config.corners[0]
    header = read_header(config.kit.liberty(corner.reference))
    grid = kit_grid(header)
    cells = discover(config)
    if DRIVER not in cells:
        raise CapacitanceError(f"the driver {DRIVER} must be in {config.path}")
    driver, driver_logic = cells[DRIVER]
    drive = driver_member(members(driver_logic))
    middle = grid.loads[MIDDLE]
    loads = sorted([grid.loads[0], LIGHT, middle, grid.loads[-1]])

    # decks
    jobs = []
    for load in loads:
        for subckt, logic in cells.values():
            for member in members(logic):
                for slew in grid.slews:
                    jobs.append(study_job(driver, drive, subckt, member, slew, load, corner, header))

    command = " ".join(["python3", "scripts/capacitance_study.py"] + sys.argv[1:])
    record = new_record("capacitance study", command, ROOT)
    runner = Runner(config.kit, ROOT / "build" / "study", options.workers)
    results = runner.run(jobs, f"ngspice {corner.name} capacitance study")
    points = []
    for job in jobs:
        points += points_from(job, results[job.name].result)

    cores = ", ".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    lines = report(points, cells, loads, middle, grid, corner, record, runner, cores, len(jobs))
    output = ROOT / options.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output}")
    return 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(points, cells, loads, middle, grid, corner, record, runner, cores, decks) -> list:
    order = {name: index for index, name in enumerate(cells)}
    points.sort(key=lambda point: (point.load, order[point.member.cell], point.member.arc,
                                   point.member.klass, point.member.side, point.slew, EDGES.index(point.edge)))
    run = (f"Run: `{record['command']}`, commit {record['commit']}, started {record['started']}, "
           f"{runner.workers} workers on cores {cores}, {runner.version.split()[0]}. ")
    if runner.processes == 0:
        run += f"All {decks} decks were read from build/study/cache."
    elif runner.processes == decks:
        run += f"{decks} decks were simulated ({runner.core_seconds:.0f} core-seconds)."
    else:
        run += (f"Of {decks} decks, {runner.processes} were simulated ({runner.core_seconds:.0f} "
                "core-seconds) and the rest read from build/study/cache.")

    lines = ["# Pin capacitance against driver slew and load", "", run, "",
             "## 1. Testbench", "",
             f"Each deck is the fan-out deck of vexarc.characterise.capacitance at {corner.name}. {DRIVER} "
             f"drives {FANOUT} copies of the cell through the pin, with the other inputs at one sensitising "
             f"assignment and a load on each copy's output. From the same input source, {len(REFERENCES)} "
             f"further copies of the driver each drive one capacitor of {REFERENCES[0] / FF:g} fF to "
             f"{REFERENCES[-1] / FF:g} fF ({LOWEST / FF:g} fF to {HIGHEST / FF:g} fF per pin). Every "
             f"sensitising assignment of every cell is run at the {len(grid.slews)} kit slews and at "
             f"{', '.join(load_text(load) for load in loads[:-1])} and {load_text(loads[-1])} on the "
             "copies' outputs.", "",
             "The delay match is the driver's 50% delay into the pins located on its delays into the "
             f"capacitors by linear interpolation, divided by {FANOUT}. The slew match does the same with the "
             "driver's output slew. The both-bounds interval is the range of pin capacitance over which the "
             f"driver's delay and slew into {FANOUT} times that capacitance both lie within "
             f"max({ARC_PERCENT:g}%, {ARC_SECONDS / PS:g} ps) of their values into the pins. The capacitor "
             f"curves are interpolated linearly at {RESOLUTION / FF:g} fF per pin for it. Edges are those at "
             "the driven pins, and every capacitance is per pin in fF. An interval marked * reaches an end of "
             "the sweep and may extend past it.", ""]

    # per-load tables
    section = 2
    for load in loads:
        lines += [f"## {section}. Match at {load_text(load)}", "",
                  f"The table gives the matched capacitances with {load_text(load)} on each driven copy.", ""]
        rows = []
        for point in (point for point in points if point.load == load):
            both = point.within("delay") & point.within("transition")
            rows.append([point.member.cell, pin_text(point.member), point.edge, f"{point.slew / PS:.4g}",
                         value_text(point.match("delay")), value_text(point.match("transition")),
                         interval_text(both)])
        lines += table(["cell", "pin", "edge", "slew (ps)", "delay match", "slew match", "both bounds"], rows)
        lines.append("")
        section += 1

    # one capacitance over the slews
    middles = [point for point in points if point.load == middle]
    method = grid.slews[METHOD_SLEW]
    groups, by_cell = {}, {}
    for point in middles:
        groups.setdefault((point.member.cell, point.member.pin, point.edge), []).append(point)
        if point.slew == method:
            found = by_cell.setdefault(point.member.cell, {}).setdefault(point.member, {})
            found[point.edge] = point.match("delay")
    written = {(cell, pin, edge): max(values[edge] for member, values in by_cell[cell].items() if member.pin == pin)
               for cell, pin, edge in groups}
    intersections = {}
    rows = []
    for (cell, pin, edge), group in groups.items():
        delay = np.logical_and.reduce([point.within("delay") for point in group])
        both = np.logical_and.reduce([point.within("delay") & point.within("transition") for point in group])
        numbers = [value for value in (point.match("delay") for point in group) if not isinstance(value, str)]
        value = written[(cell, pin, edge)]
        inside = all(abs(point.reference("delay", value) - point.pins["delay"]) <= point.bound("delay")
                     for point in group)
        intersections[(cell, pin, edge)] = (delay, both, inside, min(numbers), max(numbers))
        rows.append([cell, pin, edge, f"{min(numbers) / FF:.3f} to {max(numbers) / FF:.3f}",
                     interval_text(delay), interval_text(both), f"{value / FF:.3f}",
                     "yes" if inside else "no"])
    lines += [f"## {section}. One capacitance over the slews at {load_text(middle)}", "",
              f"For each pin and edge at {load_text(middle)}, the table intersects the intervals over every "
              f"kit slew and every sensitising assignment of the pin. The method value is the delay match "
              f"at {method / PS:.4g} ps, the largest over the pin's assignments, as vexarc.characterise.flow "
              "computes it.", ""]
    lines += table(["cell", "pin", "edge", "delay match over slews", "delay bound at every slew",
                    "both bounds at every slew", "method value", "method value meets delay"], rows)
    lines.append("")
    section += 1

    # one capacitance over the slews the method does not use
    held_loads = (LIGHT, middle)
    held = {}
    for point in points:
        if point.load in held_loads and point.slew != method:
            key = (point.member.cell, point.member.pin, point.edge)
            held.setdefault(key, {}).setdefault(point.load, []).append(point)
    held_out = {}
    rows = []
    for key, by_load in held.items():
        for load in held_loads:
            group = by_load[load]
            delay = np.logical_and.reduce([point.within("delay") for point in group])
            slew = np.logical_and.reduce([point.within("transition", SLEW_PERCENT) for point in group])
            errors = [point.error("transition", written[key]) for point in group]
            held_out[(key, load)] = (delay & slew, errors)
            rows.append(list(key) + [load_text(load), interval_text(delay), interval_text(slew),
                                     interval_text(delay & slew), f"{min(errors):+.1f} to {max(errors):+.1f}"])
    lines += [f"## {section}. One capacitance over the slews the method does not use, at "
              f"{' and '.join(load_text(load) for load in held_loads)}", "",
              f"For each pin and edge, the table intersects the intervals over every kit slew but the method's "
              f"{method / PS:.4g} ps and every sensitising assignment of the pin, with the delay held to "
              f"max({ARC_PERCENT:g}%, {ARC_SECONDS / PS:g} ps) and the slew to {SLEW_PERCENT:g}%, and gives the "
              "slew error at the method value as table minus ngspice over ngspice.", ""]
    lines += table(["cell", "pin", "edge", "load", "delay bound", f"slew within {SLEW_PERCENT:g}%", "both",
                    "slew error at method value (%)"], rows)
    lines.append("")
    section += 1

    # rise and fall swapped on the driver's own pin
    lines += [f"## {section}. Rise and fall swapped on {DRIVER}", ""]
    swap_slew = grid.slews[MIDDLE]
    own = [point for point in middles if point.member.cell == DRIVER and point.slew == swap_slew]
    capacitance = {point.edge: point.match("delay") for point in own}
    swaps = {}
    rows = []
    for point in own:
        other = capacitance["fall" if point.edge == "rise" else "rise"]
        before = point.reference("delay", capacitance[point.edge])
        after = point.reference("delay", other)
        swaps[point.edge] = 100 * (after - before) / before
        rows.append([point.edge, f"{capacitance[point.edge] / FF:.3f}", f"{other / FF:.3f}",
                     f"{before / PS:.2f}", f"{after / PS:.2f}", f"{swaps[point.edge]:+.2f}"])
    lines += [f"The driver's delay is read on its capacitor curve at {swap_slew / PS:.4g} ps and "
              f"{load_text(middle)}, at {FANOUT} times the pin's own delay match for the edge and at "
              f"{FANOUT} times the match of the other edge.", ""]
    lines += table(["edge", "own match (fF)", "other match (fF)", "delay own (ps)", "delay swapped (ps)",
                    "change (%)"], rows)
    lines += ["", f"Swapping the two capacitances changes the driver's delay by {swaps['rise']:+.2f}% on the "
              f"rising edge and {swaps['fall']:+.2f}% on the falling edge.", ""]
    section += 1

    lines += [f"## {section}. Findings", ""] + findings(points, intersections, held_out, loads, middle) + [""]
    return lines


def findings(points, intersections, held_out, loads, middle) -> list:
    # delay match against load at equal slew
    by_key = {}
    for point in points:
        value = point.match("delay")
        if not isinstance(value, str):
            by_key.setdefault((point.member, point.slew, point.edge), {})[point.load] = value
    moves = []
    for (member, slew, edge), values in by_key.items():
        if len(values) == len(loads):
            low, high = min(values.values()), max(values.values())
            moves.append((100 * (high - low) / low, member, slew, edge, low, high))
    percent, member, slew, edge, low, high = max(moves, key=lambda move: move[0])

    # delay match against slew at the middle load
    spreads = [(100 * (high - low) / low, key, low, high)
               for key, (_, _, _, low, high) in intersections.items()]
    widest, (cell, pin, pin_edge), narrow, wide = max(spreads, key=lambda spread: spread[0])
    total = len(intersections)
    delay_held = sum(1 for delay, *_ in intersections.values() if delay.any())
    both_held = sum(1 for _, both, *_ in intersections.values() if both.any())
    method_held = sum(1 for _, _, inside, _, _ in intersections.values() if inside)

    # both bounds per load
    empty = {load: sum(1 for point in points if point.load == load
                       and not (point.within("delay") & point.within("transition")).any())
             for load in loads}
    counted = sum(1 for point in points if point.load == middle)
    ratios = [point.match("transition") / point.match("delay") for point in points if point.load == middle
              and not isinstance(point.match("transition"), str) and not isinstance(point.match("delay"), str)]
    outside = sum(1 for point in points
                  if isinstance(point.match("transition"), str) or isinstance(point.match("delay"), str))

    first = (f"Over the kit slews at {load_text(middle)} the delay match of one pin edge spans up to "
             f"{widest:.1f}% ({cell} {pin} {pin_edge}, {narrow / FF:.3f} fF to {wide / FF:.3f} fF), while from "
             f"{load_text(loads[0])} to {load_text(loads[-1])} on the driven copies it moves by at most "
             f"{percent:.1f}% at equal slew ({member.cell} {pin_text(member)} {edge} at {slew / PS:.4g} ps, "
             f"{low / FF:.3f} fF to {high / FF:.3f} fF).")
    second = (f"At {load_text(middle)}, {delay_held} of {total} pin edges have one capacitance that meets the "
              f"delay bound at every slew and the method value does so on {method_held}, but only {both_held} "
              "have one that also meets the slew bound.")
    third = (f"The slew match is {min(ratios):.2f} to {max(ratios):.2f} times the delay match at "
             f"{load_text(middle)}, and no capacitance meets both bounds at "
             + ", ".join(f"{empty[load]} of {counted} points at {load_text(load)}" for load in loads[:-1])
             + f" and {empty[loads[-1]]} of {counted} at {load_text(loads[-1])}")
    third += "." if outside == 0 else f" ({outside} matches over the {len(loads)} loads fall outside the sweep)."

    # slews the method does not use, at the light and middle loads
    kept = {load: sum(1 for (_, held_load), (both, _) in held_out.items() if held_load == load and both.any())
            for load in (LIGHT, middle)}
    light = [error for (_, held_load), (_, errors) in held_out.items() if held_load == LIGHT for error in errors]
    fourth = (f"Over the six slews the method does not use, {kept[LIGHT]} of {total} pin edges have one capacitance that meets the "
              f"delay bound and the {SLEW_PERCENT:g}% slew bound at {load_text(LIGHT)} and {kept[middle]} at "
              f"{load_text(middle)}, and at {load_text(LIGHT)} the method value gives slew errors from "
              f"{min(light):+.1f}% to {max(light):+.1f}%.")
    return [" ".join([first, second, third, fourth])]


if __name__ == "__main__":
    sys.exit(main())
