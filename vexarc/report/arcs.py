# ==============================================================================
# arcs.py  Arc report with class spreads
# ==============================================================================

from vexarc.characterise.nominal import KINDS
from vexarc.report.record import corner_notes


def arc_report(corner, results: dict, record: dict) -> str:
    lines = [f"Arcs and stack-position classes at {corner.name}",
             f"Run: {record['command']}, configuration {record['configuration']}, commit {record['commit']}, "
             f"started {record['started']}"] + corner_notes(record, corner.name, blank=False) + [
             "Spread is the largest slowest-minus-fastest difference between the members of a class "
             "over the written grid, and its share of the slowest value at that point.",
             "",
             f"{'class':<44}{'members':>8}  {'table':<16}{'spread (ps)':>12}{'share':>8}  slowest member there"]
    single = 0
    for result in results.values():
        for spread in result.spreads:
            if spread.members == 1:
                single += 1
                continue
            lines.append(f"{spread.label:<44}{spread.members:>8}  {spread.kind:<16}"
                         f"{spread.spread * 1e12:>12.2f}{spread.share * 100:>7.1f}%  {spread.slowest}")
    lines.append(f"Classes of one member, which have no spread: {single // len(KINDS)}")
    return "\n".join(lines)
