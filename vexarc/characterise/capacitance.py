# ==============================================================================
# capacitance.py  Delay-matched pin capacitance and fan-out check
# ==============================================================================

import hashlib
from dataclasses import dataclass

import numpy as np

from vexarc.characterise.nominal import ARC_PERCENT, ARC_SECONDS, MIDDLE, Member, kit_grid, members
from vexarc.measure.fanout import fanout_request, measure_fanout
from vexarc.measure.interpolate import bilinear
from vexarc.spice.deck import fanout_deck
from vexarc.spice.runner import Job

DRIVER      = "sg13g2_inv_1"
FANOUT      = 4
METHOD_SLEW = MIDDLE            # kit slew index of the matching decks
CHECK_SLEWS = (1, 5)            # kit slew indices of the fan-out check, both unused by the method
PROBE_SLEWS = (0, 6)            # the ends of the slew axis, measured and reported but not gated
REFERENCES  = [2e-15 * step for step in range(1, 41)]     # reference capacitors, 2 fF to 80 fF

EDGES = ("rise", "fall")


class CapacitanceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def driver_member(members: list) -> Member:
    if len(members) != 1:
        raise CapacitanceError(f"the driver {DRIVER} must have exactly one sensitising member, "
                               f"not {len(members)}")
    return members[0]


def fanout_job(driver, drive: Member, cell, member: Member, slew: float, references: list,
               corner, header, load: float) -> Job:
    deck, plan = fanout_deck(driver, (drive.pin, drive.output, dict(drive.side)), cell, member.pin,
                             member.output, dict(member.side), FANOUT, load, slew, references, corner, header)
    request = fanout_request(plan, corner.vdd, drive.sense, header)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    kind = "match" if references else "check"
    job = Job(f"fanout_{kind}_{member.label}_{slew * 1e12:.4g}p_{digest}", deck, request, measure_fanout)
    job.member, job.slew = member, slew
    return job


# ------------------------------------------------------------------------------
# Delay match
# ------------------------------------------------------------------------------

def matched(edge: dict) -> float:
    """Per pin, the capacitance that gives the driver the delay it has into the real pins."""
    references = sorted((value, entry["delay"]) for value, entry in edge["references"])
    if len(references) < 2:
        raise CapacitanceError("a delay match needs at least two reference capacitors")
    capacitances = np.array([value for value, _ in references])
    delays = np.array([delay for _, delay in references])
    if np.any(np.diff(delays) <= 0):
        raise CapacitanceError("driver delay does not grow with the reference capacitance")
    target = edge["pins"]["delay"]
    if not delays[0] <= target <= delays[-1]:
        raise CapacitanceError(f"driver delay {target * 1e12:.2f} ps into the pins lies outside the "
                               f"reference sweep ({delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps)")
    return float(np.interp(target, delays, capacitances)) / FANOUT


def pin_edges(result: dict) -> dict:
    """Matched capacitance per pin edge (the driver's output edge) from one matching deck."""
    found = {}
    for edge in result["edges"]:
        if edge["output"] in found:
            raise CapacitanceError(f"two {edge['output']} edges in one matching deck")
        found[edge["output"]] = matched(edge)
    if set(found) != set(EDGES):
        raise CapacitanceError(f"matching deck gave edges {sorted(found)}, not rise and fall")
    return found


def pin_capacitance(by_member: dict, pin: str) -> dict:
    """Largest matched capacitance over the pin's sensitising members, per edge."""
    chosen = {member: values for member, values in by_member.items() if member.pin == pin}
    if not chosen:
        raise CapacitanceError(f"pin {pin} has no member to measure its capacitance")
    return {edge: max(values[edge] for values in chosen.values()) for edge in EDGES}


# ------------------------------------------------------------------------------
# Fan-out check
# ------------------------------------------------------------------------------

@dataclass
class DriverTables:
    slews: list                 # s
    loads: list                 # F
    tables: dict                # kind -> array [slew][load] in s


@dataclass
class FanoutPoint:
    cell: str
    pin: str
    member: str
    slew: float                 # driver input slew (s)
    edge: str                   # edge at the driven pins
    kind: str                   # delay or transition
    load: float                 # summed written capacitance (F)
    simulated: float
    table: float
    gated: bool = True          # False at the probe slews

    @property
    def error(self) -> float:
        return self.table - self.simulated

    @property
    def bound(self) -> float:
        return max(ARC_PERCENT / 100 * abs(self.simulated), ARC_SECONDS)

    @property
    def fails(self) -> bool:
        return abs(self.error) > self.bound

    @property
    def percent(self) -> float:
        return 100 * self.error / self.simulated

    @property
    def label(self) -> str:
        return f"{self.cell}/{self.pin}/{self.edge}/{self.kind}"


def fanout_points(member: Member, slew: float, result: dict, driver: DriverTables, written: dict,
                  gated: bool = True) -> list:
    """written: edge -> the pin's capacitance as written (F)."""
    points = []
    seen = set()
    for edge in result["edges"]:
        direction = edge["output"]
        if direction in seen:
            raise CapacitanceError(f"two {direction} edges in one fan-out deck")
        seen.add(direction)
        load = FANOUT * written[direction]
        for kind, table in (("delay", f"cell_{direction}"), ("transition", f"{direction}_transition")):
            value = bilinear(driver.slews, driver.loads, driver.tables[table], slew, load)
            points.append(FanoutPoint(member.cell, member.pin, member.label, slew, direction, kind, load,
                                      float(edge["pins"][kind]), value, gated))
    if seen != set(EDGES):
        raise CapacitanceError(f"fan-out deck gave edges {sorted(seen)}, not rise and fall")
    return points


def worst_points(points: list, gated: bool = True) -> dict:
    """Per cell, pin, edge and kind, the point with the largest error against its bound."""
    worst = {}
    for point in (point for point in points if point.gated is gated):
        key = (point.cell, point.pin, point.edge, point.kind)
        if key not in worst or abs(point.error) / point.bound > abs(worst[key].error) / worst[key].bound:
            worst[key] = point
    return worst


def check_jobs(driver, drive: Member, loads: list, corner, header) -> list:
    """Check and probe decks of every (subckt, member) in loads, at the middle kit load."""
    kit = kit_grid(header)
    return [fanout_job(driver, drive, subckt, member, kit.slews[index], [], corner, header, kit.loads[MIDDLE])
            for subckt, member in loads for index in CHECK_SLEWS + PROBE_SLEWS]


def check_points(jobs: list, results: dict, driver: DriverTables, capacitances: dict, header) -> list:
    """capacitances: cell -> pin -> edge -> F, as the driver's tables will see them."""
    gated = {kit_grid(header).slews[index] for index in CHECK_SLEWS}
    points = []
    for job in jobs:
        if job.name not in results:
            raise CapacitanceError(f"no result for the fan-out deck {job.name}")
        points += fanout_points(job.member, job.slew, results[job.name].result, driver,
                                capacitances[job.member.cell][job.member.pin], job.slew in gated)
    return points


# ------------------------------------------------------------------------------
# Report lines
# ------------------------------------------------------------------------------

def fanout_lines(points: list, gated: bool = True) -> list:
    """One line per cell, pin, edge and kind: its worst point over members and check (or probe) slews."""
    lines = [f"{'cell':<18}{'pin':<5}{'edge':<6}{'kind':<12}{'ngspice ps':>11}{'table ps':>10}{'error':>8}"
             f"{'bound ps':>10}{'slew ps':>9}  member"]
    for point in worst_points(points, gated).values():
        mark = ("  miss" if gated else "  past the bound") if point.fails else ""
        lines.append(f"{point.cell:<18}{point.pin:<5}{point.edge:<6}{point.kind:<12}"
                     f"{point.simulated * 1e12:>11.2f}{point.table * 1e12:>10.2f}{point.percent:>+7.1f}%"
                     f"{point.bound * 1e12:>10.2f}{point.slew * 1e12:>9.4g}  {point.member}{mark}")
    return lines


# ------------------------------------------------------------------------------
# Check of a written library
# ------------------------------------------------------------------------------

SLEW_PREFIX = "project:fanout_slew:"


def slew_key(point, corner: str) -> str:
    return f"{SLEW_PREFIX}{point.cell}/{corner}/{point.pin}/{point.edge}"


def check_library(runner, corner, header, cells: dict, capacitances: dict, arcs: dict, rows: list) -> tuple:
    """Fan-out check of the cells a written library holds; returns (points, problems, notes).

    capacitances and arcs come from the written Liberty; rows are the pending list. A delay
    miss is a problem. A slew miss must have its row, and a row must have its miss.
    """
    if DRIVER not in cells or DRIVER not in capacitances:
        raise CapacitanceError(f"the fan-out driver {DRIVER} is not in the configuration and written library")
    driver, driver_logic = cells[DRIVER]
    drive = driver_member(members(driver_logic))
    key = (DRIVER, drive.pin, drive.output)
    if key not in arcs:
        raise CapacitanceError(f"the written library has no default timing group {DRIVER} {drive.pin}->{drive.output}")

    notes = [f"{name}: not in the written library, so not checked" for name in cells if name not in capacitances]
    loads = [(subckt, member) for name, (subckt, logic) in cells.items() if name in capacitances
             for member in members(logic)]
    jobs = check_jobs(driver, drive, loads, corner, header)
    results = runner.run(jobs, f"ngspice {corner.name} fan-out check of the written library")
    points = check_points(jobs, results, arcs[key], capacitances, header)

    problems = [f"{point.label} at {point.slew * 1e12:.4g} ps ({point.member}): table "
                f"{point.table * 1e12:.2f} ps, ngspice {point.simulated * 1e12:.2f} ps, "
                f"{point.percent:+.1f}% against {point.bound * 1e12:.2f} ps"
                for point in points if point.gated and point.kind == "delay" and point.fails]
    slow = {}
    for point in worst_points(points).values():
        if point.kind == "transition" and point.fails:
            slow[slew_key(point, corner.name)] = point
    checked = {f"{SLEW_PREFIX}{name}/{corner.name}/" for name in capacitances if name in cells}
    listed = {row.key for row in rows if any(row.key.startswith(prefix) for prefix in checked)}
    for missing in sorted(set(slow) - listed):
        point = slow[missing]
        problems.append(f"{missing}: slew misses by {point.percent:+.1f}% at {point.slew * 1e12:.4g} ps "
                        f"and is not on the pending list")
    for stale in sorted(listed - set(slow)):
        problems.append(f"{stale}: on the pending list, but the slew now meets the bound; remove the row")
    notes += [f"{key}: slew {point.percent:+.1f}% at {point.slew * 1e12:.4g} ps, on the pending list"
              for key, point in sorted(slow.items()) if key in listed]
    return points, problems, notes
