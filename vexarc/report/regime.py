# ==============================================================================
# regime.py  Regime chain report
# ==============================================================================

from vexarc.characterise.regime import BOUND_PERCENT, DRIVER, REGIMES, worst_points
from vexarc.report.chains import chain_markdown, console_lines

DESCRIPTION = (
    f"The input edge reaches each pin from {DRIVER} in two regimes. In the heavy line the driver carries the pin "
    "beside a 64.8 fF or 300 fF net. In the light line a second copy of the driver, fed across that net, carries "
    "the pin alone. The pin's cell has 23.4 fF on its output. Every kit slew is run at the line's source, both "
    f"edges, and OpenSTA's early and late arrival at every stage output must lie within {BOUND_PERCENT:g}% of "
    "ngspice. The tables give each pin member's worst point per line, as OpenSTA minus ngspice over ngspice. Bold "
    "figures are past the bound.")


def _worst(points: list) -> list:
    """Per pin member, heavy lines before light, each in net order."""
    found = worst_points(points).items()
    return [point for _, point in sorted(found, key=lambda item: (item[0][0], REGIMES.index(item[0][1]), item[0][2]))]


def regime_lines(points: list) -> list:
    """One line per pin member and line: its worst point over slews, edges, stages and both analyses."""
    return console_lines(_worst(points))


def regime_markdown(record: dict, sections: list) -> str:
    """sections: (corner, points, notes, problems)."""
    return chain_markdown("Regime chain", DESCRIPTION, record, sections, _worst)
