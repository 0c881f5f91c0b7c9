# ==============================================================================
# coverage.py  Kit timing arcs covered by discovery and written Liberty
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from vexarc.kit.paths import KitError
from vexarc.kit.reference import KitArc, kit_arcs, library_arcs
from vexarc.logic.arcs import NON_UNATE, CellLogic
from vexarc.logic.boolean import BooleanError, evaluate
from vexarc.logic.switch import assignments
from vexarc.report.pending import corner_rows, read_pending

PENDING_PREFIX = "project:coverage:"


class CoverageError(Exception):
    pass


@dataclass
class CoverageRow:
    cell: str
    pin: str
    output: str
    sense: str
    when: str
    covered: int
    total: int
    uncovered: list[dict] = field(default_factory=list)

    @property
    def arc(self) -> str:
        return f"{self.cell} {self.pin}-{self.output}"

    @property
    def item(self) -> str:
        return f"{self.cell}/{self.pin}-{self.output}"

    @property
    def complete(self) -> bool:
        return self.covered == self.total

    def title(self) -> str:
        condition = f" when {self.when}" if self.when else ""
        return f"{self.arc} {self.sense}{condition}"


# ------------------------------------------------------------------------------
# Written Liberty
# ------------------------------------------------------------------------------

def written_arcs(path) -> dict[str, list[KitArc]]:
    path = Path(path)
    if not path.is_file():
        raise CoverageError(f"written Liberty {path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CoverageError(f"written Liberty {path} could not be read: {error}") from error
    if getattr(library, "group_name", None) != "library":
        raise CoverageError(f"written Liberty {path} holds no library group")
    try:
        return library_arcs(library, source=f"written Liberty {path}")
    except KitError as error:
        raise CoverageError(str(error)) from error


# ------------------------------------------------------------------------------
# Conditions of one kit group
# ------------------------------------------------------------------------------

def _holds(expr: str, member: dict, where: str) -> bool:
    if not expr:
        return True
    try:
        return bool(evaluate(expr, member))
    except BooleanError as error:
        raise CoverageError(f"{where}: {error}") from error


def _sensitising(arc: KitArc, member: dict) -> bool:
    where = f"{arc.cell} {arc.pin}-{arc.output} kit function"
    if not arc.function:
        raise CoverageError(f"{where} is missing")
    low = _holds(arc.function, {**member, arc.pin: 0}, where)
    high = _holds(arc.function, {**member, arc.pin: 1}, where)
    return low != high


def kit_conditions(arc: KitArc) -> list[dict]:
    # Take the total from the kit function rather than from discovery, so an
    # assignment that discovery dropped still counts against the arc.
    sides = [name for name in arc.inputs if name != arc.pin]
    where = f"{arc.cell} {arc.pin}-{arc.output} kit when"
    return [member for member in assignments(sides)
            if _holds(arc.when, member, where) and _sensitising(arc, member)]


def _discovered(logic: CellLogic | None, arc: KitArc) -> list[tuple]:
    if logic is None:
        return []
    try:
        found = logic.arc(arc.pin, arc.output)
    except KeyError:
        return []
    return [(member, item.sense) for item in found.classes for member in item.members]


def _in_logic(member: dict, discovered: list[tuple], sense: str) -> bool:
    return any(held == member and (sense == NON_UNATE or held_sense == sense)
               for held, held_sense in discovered)


def _in_liberty(member: dict, groups: list[KitArc], arc: KitArc) -> bool:
    for group in groups:
        if group.pin != arc.pin or group.output != arc.output:
            continue
        if group.sense not in (arc.sense, NON_UNATE):
            continue
        if _holds(group.when, member, f"{group.cell} {group.pin}-{group.output} written when"):
            return True
    return False


def coverage(kit: dict, logic_by_cell: dict, written: dict) -> list[CoverageRow]:
    rows = []
    for cell, arcs in kit.items():
        logic = logic_by_cell.get(cell)
        groups = written.get(cell, [])
        for arc in arcs:
            discovered = _discovered(logic, arc)
            conditions = kit_conditions(arc)
            uncovered = [member for member in conditions
                         if not (_in_logic(member, discovered, arc.sense) and _in_liberty(member, groups, arc))]
            rows.append(CoverageRow(cell, arc.pin, arc.output, arc.sense, arc.when,
                                    len(conditions) - len(uncovered), len(conditions), uncovered))
    return rows


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def _assignment(member: dict) -> str:
    if not member:
        return "no side inputs"
    return "&".join(pin if value else f"!{pin}" for pin, value in member.items())


def coverage_verdict(rows: list[CoverageRow], pending_rows: list, corner: str) -> tuple[list[str], bool]:
    """A row project:coverage:CELL/PIN-OUT holds at every corner, and CELL/PIN-OUT/CORNER at one; PIN-OUT
    may be * for every arc of a cell left out whole."""
    pending = corner_rows(pending_rows, PENDING_PREFIX, corner)
    lines = [f"{row.title()}: {row.covered} of {row.total}" for row in rows]

    # Arcs not fully covered
    short = [row for row in rows if not row.complete]
    lines.append(f"kit arcs not fully covered: {len(short)}")
    failed = False
    for row in short:
        missing = ", ".join(_assignment(member) for member in row.uncovered)
        item = pending.get(row.item) or pending.get(f"{row.cell}/*")
        status = "pending" if item else "not covered"
        lines.append(f"  {status}: {row.title()}: {row.covered} of {row.total}, missing {missing}")
        if item:
            lines.append(f"    pending line {item.line}: {item.reason}")
        failed = failed or item is None

    # Pending rows with nothing under them, among the cells checked here
    short_items = {row.item for row in short} | {f"{row.cell}/*" for row in short}
    checked = {row.cell for row in rows}
    for name, item in pending.items():
        if name not in short_items and name.split("/")[0] in checked:
            lines.append(f"pending row {item.key} (line {item.line}) can be removed, "
                         f"{name.replace('/', ' ', 1)} has no uncovered kit arc at {corner}")
    return lines, failed


def check_coverage(kit_library_path, liberty_path, logic_by_cell: dict, pending_path,
                   corner: str) -> tuple[list[str], bool]:
    kit = kit_arcs(kit_library_path, list(logic_by_cell))
    written = written_arcs(liberty_path)
    pending_rows = read_pending(pending_path) if pending_path is not None else []
    return coverage_verdict(coverage(kit, logic_by_cell, written), pending_rows, corner)
