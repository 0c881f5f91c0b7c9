# ==============================================================================
# toggle.py  Toggle check of every sensitising member
# ==============================================================================

import hashlib
from dataclasses import dataclass

from vexarc.characterise.nominal import members
from vexarc.measure.toggle import measure_toggle, toggle_request
from vexarc.spice.deck import toggle_deck
from vexarc.spice.runner import Job


@dataclass
class ToggleRow:
    cell: str
    pin: str
    output: str
    side: tuple                 # ((pin, value), ...)
    sense: str
    edge: str                   # input edge, "rise" or "fall"
    passed: bool
    reason: str


def side_text(side: tuple) -> str:
    return " ".join(f"{name}={value}" for name, value in side) or "none"


# ------------------------------------------------------------------------------
# Jobs and rows
# ------------------------------------------------------------------------------

def toggle_jobs(subckt, logic, corner, header) -> list:
    found = members(logic)
    if not found:
        return []
    deck, plan = toggle_deck(subckt, found, corner, header)
    request = toggle_request(plan, corner.vdd)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"{logic.cell}_toggle_{digest}", deck, request, measure_toggle)
    job.members = found
    return [job]


def check_toggles(runner, corner, header, cells: dict) -> list:
    """cells: name -> (subckt, logic); one deck per cell, one row per member and input edge."""
    jobs = [job for subckt, logic in cells.values() for job in toggle_jobs(subckt, logic, corner, header)]
    results = runner.run(jobs)

    rows = []
    for job in jobs:
        copies = results[job.name].result["copies"]
        labels = [copy["label"] for copy in copies]
        if labels != [member.label for member in job.members]:
            raise ValueError(f"{job.name}: result copies {labels} do not match the deck's members")
        for member, copy in zip(job.members, copies):
            for verdict in copy["edges"]:
                rows.append(ToggleRow(member.cell, member.pin, member.output, member.side, member.sense,
                                      verdict["input"], verdict["passed"], verdict["reason"]))
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def toggle_lines(rows: list) -> list:
    by_member = {}
    for row in rows:
        by_member.setdefault((row.cell, row.pin, row.output, row.side), []).append(row.passed)
    counts = {}
    for (cell, *_), passed in by_member.items():
        toggled, total = counts.get(cell, (0, 0))
        counts[cell] = (toggled + all(passed), total + 1)

    # members toggled per cell
    width = max([len("cell")] + [len(cell) for cell in counts])
    lines = [f"{'cell':<{width}}  toggled"]
    lines += [f"{cell:<{width}}  {toggled} of {total}" for cell, (toggled, total) in counts.items()]

    # one line per failed edge
    failed = [row for row in rows if not row.passed]
    if failed:
        columns = [[row.cell, f"{row.pin}->{row.output}", side_text(row.side), f"input {row.edge}"]
                   for row in failed]
        widths = [max(len(entry[index]) for entry in columns) for index in range(4)]
        for row, entry in zip(failed, columns):
            fields = "  ".join(text.ljust(size) for text, size in zip(entry, widths))
            lines.append(f"FAILED  {fields}  {row.reason}")
    return lines
