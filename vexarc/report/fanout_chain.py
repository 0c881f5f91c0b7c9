# ==============================================================================
# fanout_chain.py  Fan-out chain report
# ==============================================================================

from vexarc.characterise.fanout_chain import BOUND_PERCENT, DEPTH, DRIVER, FANOUT, LIGHT_LOAD, worst_points
from vexarc.report.chains import chain_markdown, console_lines

DESCRIPTION = (
    f"{DRIVER}, fed by the input edge at every kit slew but the middle one, drives {FANOUT} copies of each pin. "
    f"One copy drives {FANOUT} more at the next level, to a depth of {DEPTH} levels. The other copies of every "
    f"level, and every copy of the last, carry {LIGHT_LOAD * 1e15:g} fF in the light line and 64.8 fF in the heavy "
    "one, and the side inputs sit at the member's state. Both source edges are run. OpenSTA's early and late "
    "arrival at the driver's output and at the output of every level along the main path must lie within "
    f"{BOUND_PERCENT:g}% of ngspice. The tables give each pin member's worst point per line, as OpenSTA minus "
    "ngspice over ngspice. Bold figures are past the bound. OpenSTA times the check library, so a cell that a "
    "project:left_out:chain row leaves out of the released library is still timed.")


def _worst(points: list) -> list:
    """Per pin member, the light line before the heavy one."""
    return [point for _, point in sorted(worst_points(points).items())]


def chain_lines(points: list) -> list:
    """One line per pin member and load: its worst point over slews, edges, levels and both analyses."""
    return console_lines(_worst(points))


def fanout_chain_markdown(record: dict, sections: list) -> str:
    """sections: (corner, points, notes, problems)."""
    return chain_markdown("Fan-out chain", DESCRIPTION, record, sections, _worst)
