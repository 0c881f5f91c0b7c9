# ==============================================================================
# fanout_chain.py  Fan-out chain: four copies of the pin per level
# ==============================================================================

from dataclasses import dataclass

from vexarc.characterise import chains
from vexarc.characterise.chains import (BOUND_PERCENT, DRIVER, ChainCheck, LinePoint, line_points, lines_job,
                                       sta_cell, worst_by)
from vexarc.characterise.nominal import Member, kit_grid
from vexarc.spice.deck import MIDDLE, Line, Stage
from vexarc.spice.runner import Job
from vexarc.sta.fanout_chain import time_fanout_chain

NAME        = "fan-out chain"
FANOUT      = 4                 # copies of the pin on every net of the line
DEPTH       = 4                 # levels of copies after the driver
LIGHT_LOAD  = 5e-15             # the light line's capacitor on every copy off the main path (F)
SKIPPED     = MIDDLE            # kit slew index of the pin capacitance match, left out here
DIRECTIONS  = ("rise", "fall")
LEFT_OUT    = "project:left_out:chain/"


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ChainKey:
    number: int                 # netlist line: the light load first
    load: float                 # capacitor on every copy off the main path and on every level-4 copy (F)
    direction: str              # edge at the line's source

    @property
    def nodes(self) -> range:
        """Arrivals along the main path: the driver's output (0), then each level's."""
        return range(DEPTH + 1)

    def node(self, number: int) -> str:
        return "driver" if number == 0 else f"level {number}"

    def text(self) -> str:
        return f"{self.load * 1e15:.4g} fF"


def line_keys(header) -> list:
    loads = (LIGHT_LOAD, kit_grid(header).loads[MIDDLE])
    return [ChainKey(number, load, direction) for number, load in enumerate(loads) for direction in DIRECTIONS]


def chain_slews(header) -> list:
    slews = kit_grid(header).slews
    return [slew for index, slew in enumerate(slews) if index != SKIPPED]


def stages_of(key: ChainKey, driver, drive: Member, cell, member: Member) -> list:
    """The driver, then one copy per level on the main path with its three siblings beside it."""
    stages = [Stage(driver, drive.pin, drive.output, dict(drive.side), drive.sense, 0.0)]
    for level in range(1, DEPTH + 1):
        stages.append(Stage(cell, member.pin, member.output, dict(member.side), member.sense,
                            key.load if level == DEPTH else 0.0, FANOUT - 1, key.load))
    return stages


def chain_job(driver, drive: Member, cell, member: Member, slew: float, corner, header) -> Job:
    keys = line_keys(header)
    lines = [Line(f"{member.label} {key.text()} {key.direction}", stages_of(key, driver, drive, cell, member),
                  slew, key.direction) for key in keys]
    return lines_job("fanout_chain", f"{member.label} at {slew * 1e12:.4g} ps", member, slew, keys, lines, corner,
                     header, "fanout_chain")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

class ChainPoint(LinePoint):
    @property
    def level(self) -> int:
        """0 is the driver's output, DEPTH the loaded copy at the end of the main path."""
        return self.node


def chain_points(job, result: dict, timed: dict) -> list:
    """timed: (line number, slew, source edge, level) -> (early, late) arrivals from OpenSTA (s)."""
    return line_points(job, result, timed, ChainPoint)


def worst_points(points: list) -> dict:
    """Per member and load, the point with the largest error over slews, edges, levels and analyses."""
    return worst_by(points, lambda point: (point.member.label, point.key.load))


def left_out_cells(rows: list) -> dict:
    """CELL -> reason of every pending row that leaves a cell out on its fan-out chain miss."""
    return chains.left_out_cells(rows, LEFT_OUT)


# ------------------------------------------------------------------------------
# OpenSTA and the check
# ------------------------------------------------------------------------------

def time_member(library, drive: Member, member: Member, header, folder) -> dict:
    return time_fanout_chain(library, sta_cell(drive), sta_cell(member), line_keys(header), chain_slews(header),
                             FANOUT, DEPTH, folder, header.time_scale, header.capacitance_scale)


CHECK = ChainCheck(NAME, "fanout_chain", chain_slews, chain_job, time_member, chain_points, LEFT_OUT)
