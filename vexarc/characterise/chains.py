# ==============================================================================
# chains.py  Pieces shared by the regime and fan-out chains
# ==============================================================================

import hashlib
from dataclasses import dataclass
from typing import Callable

from vexarc.characterise.nominal import members
from vexarc.measure.stages import measure_stages, stage_request
from vexarc.spice.deck import stage_deck
from vexarc.spice.runner import Job

DRIVER        = "sg13g2_inv_1"
BOUND_PERCENT = 10.0


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class ChainCheck:
    name: str                   # as the console and the errors give it
    folder: str                 # OpenSTA runs go under build/FOLDER/CORNER/MEMBER
    slews: Callable             # header -> source slews (s)
    job: Callable               # (driver, drive, cell, member, slew, corner, header) -> Job
    timed: Callable             # (library, drive, member, header, folder) -> OpenSTA arrivals
    points: Callable            # (job, result, timed) -> points
    left_out: str               # pending-row prefix that leaves a cell with a miss out of the released library


# ------------------------------------------------------------------------------
# Driver and pins
# ------------------------------------------------------------------------------

def driver_member(cells: dict, check: str) -> tuple:
    if DRIVER not in cells:
        raise ChainError(f"the {check}'s driver {DRIVER} is not in the configuration")
    subckt, logic = cells[DRIVER]
    found = members(logic)
    if len(found) != 1:
        raise ChainError(f"the driver {DRIVER} must have exactly one sensitising member, not {len(found)}")
    return subckt, found[0]


def selected_members(cells: dict, entries: list, written: set, check: str) -> tuple[list, list]:
    """(subckt, member) of the configured pins of written cells, and a note for each configured cell not written."""
    named = {}
    for entry in entries:
        if entry == "*":
            continue
        cell, _, pin = entry.partition("/")
        if cell not in cells:
            raise ChainError(f"chains entry {entry!r} names no configured cell")
        pins = {member.pin for member in members(cells[cell][1])}
        if pin not in pins:
            raise ChainError(f"chains entry {entry!r}: {cell} has no input {pin}")
        named.setdefault(cell, set()).add(pin)
    chosen, notes = [], []
    for name, (subckt, logic) in cells.items():
        pins = None if "*" in entries else named.get(name)
        if pins is None and "*" not in entries:
            continue
        if name not in written:
            notes.append(f"{name}: not in the check library, so its {check} was not run")
            continue
        chosen += [(subckt, member) for member in members(logic) if pins is None or member.pin in pins]
    return chosen, notes


def sta_cell(member) -> tuple:
    """(cell, pin, output, side) of a member, as the OpenSTA runs take it."""
    return member.cell, member.pin, member.output, dict(member.side)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def lines_job(prefix: str, title: str, member, slew: float, keys: list, lines: list, corner, header,
              template: str = "stages") -> Job:
    """One deck of a pin member's lines at one source slew, on the named deck template."""
    text, plans = stage_deck(lines, corner, header, title, name=template)
    request = stage_request(plans, corner.vdd, header)
    digest = hashlib.sha256(text.encode()).hexdigest()[:10]
    job = Job(f"{prefix}_{member.label}_{slew * 1e12:.4g}p_{digest}", text, request, measure_stages)
    job.member, job.slew, job.keys = member, slew, keys
    return job


def run_corner(check: ChainCheck, runner, corner, header, library, driver: tuple, chosen: list,
               folder) -> tuple[list, str]:
    """Points of every chosen member at one corner, and a note of the ngspice cost."""
    subckt, drive = driver
    jobs = [check.job(subckt, drive, cell, member, slew, corner, header)
            for cell, member in chosen for slew in check.slews(header)]
    label = f"ngspice {corner.name} {check.name}"
    results = runner.run(jobs, label)
    cost = (f"ngspice: {len(jobs)} decks, {runner.stage_seconds.get(label, 0.0):.0f} core-seconds, "
            f"{runner.wall_seconds / 60:.1f} min wall (a cached deck counts nothing)")
    points = []
    for _, member in chosen:
        timed = check.timed(library, drive, member, header, folder / member.label)
        for job in (job for job in jobs if job.member == member):
            points += check.points(job, results[job.name].result, timed)
    return points, cost


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class LinePoint:
    """OpenSTA's early and late arrival at one node of a line against ngspice's, in percent of ngspice."""
    member: object
    key: object                 # the line, which names its nodes
    slew: float                 # kit slew at the line's source (s)
    node: int                   # arrival number along the line
    simulated: float            # ngspice arrival at the node (s)
    early: float                # OpenSTA min-path arrival (s)
    late: float                 # OpenSTA max-path arrival (s)

    @property
    def errors(self) -> dict:
        return {"early": 100 * (self.early - self.simulated) / self.simulated,
                "late": 100 * (self.late - self.simulated) / self.simulated}

    @property
    def worst(self) -> tuple[str, float]:
        return max(self.errors.items(), key=lambda item: abs(item[1]))

    @property
    def fails(self) -> bool:
        return abs(self.worst[1]) > BOUND_PERCENT

    def text(self) -> str:
        return (f"{self.member.label} {self.key.text()} {self.key.direction} at {self.slew * 1e12:.4g} ps, "
                f"{self.key.node(self.node)}")

    def problem(self) -> str:
        return (f"{self.text()}: ngspice {self.simulated * 1e12:.2f} ps, OpenSTA early {self.errors['early']:+.1f}%, "
                f"late {self.errors['late']:+.1f}%")


def line_points(job, result: dict, timed: dict, kind=LinePoint) -> list:
    """Every measured arrival of a job beside OpenSTA's, as points of the given kind.

    Each job key names its arrivals (key.nodes, their numbers in order, and key.node(number));
    timed: (line number, slew, source edge, node number) -> (early, late).
    """
    if len(result["lines"]) != len(job.keys):
        raise ChainError(f"{job.name}: {len(result['lines'])} measured lines for {len(job.keys)}")
    points = []
    for key, line in zip(job.keys, result["lines"]):
        if len(line["arrivals"]) != len(key.nodes):
            raise ChainError(f"{job.name}: {key.text()} measured {len(line['arrivals'])} stages, "
                             f"not {len(key.nodes)}")
        for number, arrival in zip(key.nodes, line["arrivals"]):
            if not arrival > 0:
                raise ChainError(f"{job.name}: {key.text()} {key.direction} {key.node(number)} arrives at "
                                 f"{arrival:.4g} s, not after its source")
            found = timed.get((key.number, job.slew, key.direction, number))
            if found is None:
                raise ChainError(f"no OpenSTA arrival for {job.member.label} {key.text()} {key.direction} "
                                 f"{key.node(number)} at {job.slew * 1e12:.4g} ps")
            points.append(kind(job.member, key, job.slew, number, arrival, *found))
    return points


def worst_by(points: list, group) -> dict:
    """group(point) -> the point of that group with the largest error."""
    worst = {}
    for point in points:
        key = group(point)
        if key not in worst or abs(point.worst[1]) > abs(worst[key].worst[1]):
            worst[key] = point
    return worst


def left_out_cells(rows: list, prefix: str) -> dict:
    """CELL -> reason of every pending row under prefix, each leaving its cell out of the build."""
    return {row.key[len(prefix):]: row.reason for row in rows if row.key.startswith(prefix)}


def left_out_misses(points: list, rows: list, prefix: str, checked: dict, inputs: dict) -> tuple[list, list]:
    """A cell with a miss must stand on the pending list as PREFIX CELL, which leaves it out of the
    released library, and such a row must still have a miss once every input of its cell was checked.

    checked: cell -> the pins run here; inputs: cell -> every input pin. Returns (problems, notes).
    """
    worst = worst_by([point for point in points if point.fails], lambda point: point.member.cell)
    listed = left_out_cells(rows, prefix)
    problems = [f"{prefix}{cell}: {worst[cell].problem()}, and it is not on the pending list"
                for cell in sorted(set(worst) - set(listed))]
    notes = [f"{prefix}{cell}: {worst[cell].problem()}, on the pending list, so it is left out of the released "
             "library" for cell in sorted(set(worst) & set(listed))]
    for cell in sorted(set(listed) & set(checked) - set(worst)):
        unchecked = sorted(set(inputs[cell]) - set(checked[cell]))
        if unchecked:
            notes.append(f"{prefix}{cell}: no miss on the pins run here, and pins {', '.join(unchecked)} were not "
                         "run, so the row stands")
        else:
            problems.append(f"{prefix}{cell}: on the pending list, but every point of every pin now meets the "
                            "bound; remove the row")
    return problems, notes
