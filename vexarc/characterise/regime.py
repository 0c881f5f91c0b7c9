# ==============================================================================
# regime.py  Regime chain: the pin after a heavy or a light driver
# ==============================================================================

import hashlib
from dataclasses import dataclass

from vexarc.characterise.nominal import Member, kit_grid, members
from vexarc.measure.stages import measure_stages, stage_request
from vexarc.spice.deck import Line, Stage, stage_deck
from vexarc.spice.runner import Job

DRIVER        = "sg13g2_inv_1"
NETS          = (3, 6)          # kit load indices of the driver's net (64.8 fF and 300 fF)
PIN_LOAD      = 1               # kit load index on the pin cell's output (23.4 fF)
BOUND_PERCENT = 10.0
REGIMES       = ("heavy", "light")
DIRECTIONS    = ("rise", "fall")
LEFT_OUT      = "project:left_out:regime/"


class RegimeError(Exception):
    pass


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
    deck, plans = stage_deck(lines, corner, header, f"regime chain {member.label} at {slew * 1e12:.4g} ps")
    request = stage_request(plans, corner.vdd, header)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"regime_{member.label}_{slew * 1e12:.4g}p_{digest}", deck, request, measure_stages)
    job.member, job.slew, job.keys = member, slew, keys
    return job


def driver_member(cells: dict) -> tuple:
    if DRIVER not in cells:
        raise RegimeError(f"the regime chain's driver {DRIVER} is not in the configuration")
    subckt, logic = cells[DRIVER]
    found = members(logic)
    if len(found) != 1:
        raise RegimeError(f"the driver {DRIVER} must have exactly one sensitising member, not {len(found)}")
    return subckt, found[0]


def selected_members(cells: dict, entries: list, written: set) -> tuple[list, list]:
    """(subckt, member) of the configured pins of written cells, and a note for each configured cell not written."""
    named = {}
    for entry in entries:
        if entry == "*":
            continue
        cell, _, pin = entry.partition("/")
        if cell not in cells:
            raise RegimeError(f"regime entry {entry!r} names no configured cell")
        pins = {member.pin for member in members(cells[cell][1])}
        if pin not in pins:
            raise RegimeError(f"regime entry {entry!r}: {cell} has no input {pin}")
        named.setdefault(cell, set()).add(pin)
    chosen, notes = [], []
    for name, (subckt, logic) in cells.items():
        pins = None if "*" in entries else named.get(name)
        if pins is None and "*" not in entries:
            continue
        if name not in written:
            notes.append(f"{name}: not in the written library, so its regime chain was not run")
            continue
        chosen += [(subckt, member) for member in members(logic) if pins is None or member.pin in pins]
    return chosen, notes


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class RegimePoint:
    member: Member
    key: LineKey
    slew: float                 # kit slew at the line's source (s)
    stage: int                  # 1 is the first driver, the last is the pin's cell
    simulated: float            # ngspice arrival at the stage output (s)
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


def regime_points(job, result: dict, timed: dict) -> list:
    """timed: (line index, slew, source edge, stage) -> (early, late) arrivals from OpenSTA (s)."""
    if len(result["lines"]) != len(job.keys):
        raise RegimeError(f"{job.name}: {len(result['lines'])} measured lines for {len(job.keys)}")
    points = []
    for index, (key, line) in enumerate(zip(job.keys, result["lines"])):
        if len(line["arrivals"]) != key.stages:
            raise RegimeError(f"{job.name}: {key.text()} measured {len(line['arrivals'])} stages, not {key.stages}")
        for stage, arrival in enumerate(line["arrivals"], 1):
            if not arrival > 0:
                raise RegimeError(f"{job.name}: {key.text()} {key.direction} stage {stage} arrives at "
                                  f"{arrival:.4g} s, not after its source")
            found = timed.get((key.number, job.slew, key.direction, stage))
            if found is None:
                raise RegimeError(f"no OpenSTA arrival for {job.member.label} {key.text()} {key.direction} "
                                  f"stage {stage} at {job.slew * 1e12:.4g} ps")
            points.append(RegimePoint(job.member, key, job.slew, stage, arrival, *found))
    return points


def worst_points(points: list) -> dict:
    """Per member and line (regime and net), the point with the largest error."""
    worst = {}
    for point in points:
        key = (point.member.label, point.key.regime, point.key.net)
        if key not in worst or abs(point.worst[1]) > abs(worst[key].worst[1]):
            worst[key] = point
    return worst


def left_out_cells(rows: list) -> dict:
    """CELL -> reason of every pending row that leaves a cell out on its regime chain miss."""
    return {row.key[len(LEFT_OUT):]: row.reason for row in rows if row.key.startswith(LEFT_OUT)}
