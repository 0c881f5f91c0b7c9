# ==============================================================================
# regime.py  Regime chain: the pin after a heavy or a light driver
# ==============================================================================

from dataclasses import dataclass

from vexarc.characterise import chains
from vexarc.characterise.chains import (BOUND_PERCENT, DRIVER, ChainCheck, LinePoint, line_points, lines_job,
                                       sta_cell, worst_by)
from vexarc.characterise.nominal import Member, kit_grid
from vexarc.spice.deck import Line, Stage
from vexarc.spice.runner import Job
from vexarc.sta.regime import time_regime

NAME       = "regime chain"
NETS       = (3, 6)             # kit load indices of the driver's net (64.8 fF and 300 fF)
PIN_LOAD   = 1                  # kit load index on the pin cell's output (23.4 fF)
REGIMES    = ("heavy", "light")
DIRECTIONS = ("rise", "fall")
LEFT_OUT   = "project:left_out:regime/"

RegimeError = chains.ChainError


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LineKey:
    regime: str                 # "heavy": the pin beside the net; "light": the pin alone after the net
    net_index: int              # kit load index of the net
    net: float                  # capacitor on the heavily loaded driver's output (F)
    direction: str              # edge at the line's source

    @property
    def number(self) -> int:
        """Netlist line: heavy nets first, then light, each in NETS order."""
        return REGIMES.index(self.regime) * len(NETS) + NETS.index(self.net_index)

    @property
    def stages(self) -> int:
        return 2 if self.regime == "heavy" else 3

    @property
    def nodes(self) -> range:
        return range(1, self.stages + 1)

    def node(self, number: int) -> str:
        return f"stage {number}"

    def text(self) -> str:
        return f"{self.regime} {self.net * 1e15:.4g} fF"


def line_keys(header) -> list:
    loads = kit_grid(header).loads
    return [LineKey(regime, net, loads[net], direction) for regime in REGIMES for net in NETS
            for direction in DIRECTIONS]


def stages_of(key: LineKey, driver, drive: Member, cell, member: Member, header) -> list:
    """The heavy line is driver then pin; the light line is driver, a second driver alone, then pin."""
    pin_load = kit_grid(header).loads[PIN_LOAD]
    first = Stage(driver, drive.pin, drive.output, dict(drive.side), drive.sense, key.net)
    last = Stage(cell, member.pin, member.output, dict(member.side), member.sense, pin_load)
    if key.regime == "heavy":
        return [first, last]
    return [first, Stage(driver, drive.pin, drive.output, dict(drive.side), drive.sense, 0.0), last]


def regime_job(driver, drive: Member, cell, member: Member, slew: float, corner, header) -> Job:
    keys = line_keys(header)
    lines = [Line(f"{member.label} {key.text()} {key.direction}", stages_of(key, driver, drive, cell, member, header),
                  slew, key.direction) for key in keys]
    return lines_job("regime", f"regime chain {member.label} at {slew * 1e12:.4g} ps", member, slew, keys, lines,
                     corner, header)


def selected_members(cells: dict, entries: list, written: set) -> tuple[list, list]:
    return chains.selected_members(cells, entries, written, NAME)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

class RegimePoint(LinePoint):
    @property
    def stage(self) -> int:
        """1 is the first driver, the last is the pin's cell."""
        return self.node


def regime_points(job, result: dict, timed: dict) -> list:
    """timed: (line index, slew, source edge, stage) -> (early, late) arrivals from OpenSTA (s)."""
    return line_points(job, result, timed, RegimePoint)


def worst_points(points: list) -> dict:
    """Per member and line (regime and net), the point with the largest error."""
    return worst_by(points, lambda point: (point.member.label, point.key.regime, point.key.net))


def left_out_cells(rows: list) -> dict:
    """CELL -> reason of every pending row that leaves a cell out on its regime chain miss."""
    return chains.left_out_cells(rows, LEFT_OUT)


# ------------------------------------------------------------------------------
# OpenSTA and the check
# ------------------------------------------------------------------------------

def time_member(library, drive: Member, member: Member, header, folder) -> dict:
    grid = kit_grid(header)
    return time_regime(library, sta_cell(drive), sta_cell(member), line_keys(header), grid.slews,
                       grid.loads[PIN_LOAD], folder, header.time_scale, header.capacitance_scale)


CHECK = ChainCheck(NAME, "regime", lambda header: kit_grid(header).slews, regime_job, time_member, regime_points,
                   LEFT_OUT)
