# ==============================================================================
# capacitance.py  Delay-matched pin capacitance, ranges and fan-out check
# ==============================================================================

import hashlib
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from vexarc.characterise.nominal import ARC_PERCENT, ARC_SECONDS, MIDDLE, Member, kit_grid, members
from vexarc.measure.edges import output_edge
from vexarc.measure.fanout import fanout_request, measure_fanout
from vexarc.measure.interpolate import bilinear
from vexarc.spice.deck import fanout_deck
from vexarc.spice.runner import Job

DRIVER         = "sg13g2_inv_1"
FANOUT         = 4
METHOD_SLEW    = MIDDLE         # kit slew index of a pin's one value
METHOD_LOAD    = MIDDLE         # kit load index on each copy for a pin's one value
LIGHT_LOAD     = 5e-15          # the light load on each copy (F)
SPREAD_PERCENT = 10.0           # class bound of a ranged pin's early and late delay against ngspice
END_SHARE      = 0.9            # share of the arc bound at which a range's end holds its point
REFERENCES     = [4e-15 * 24 ** (step / 15) for step in range(16)]     # 4 fF to 96 fF, geometric

EDGES = ("rise", "fall")


class CapacitanceError(Exception):
    pass


def check_loads(header) -> list:
    """The capacitor on each driven copy's output at every check point, light first."""
    return [LIGHT_LOAD, kit_grid(header).loads[METHOD_LOAD]]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def driver_member(members: list) -> Member:
    if len(members) != 1:
        raise CapacitanceError(f"the driver {DRIVER} must have exactly one sensitising member, "
                               f"not {len(members)}")
    return members[0]


def fanout_job(driver, drive: Member, cell, member: Member, slew: float, corner, header, load: float) -> Job:
    deck, plan = fanout_deck(driver, (drive.pin, drive.output, dict(drive.side)), cell, member.pin,
                             member.output, dict(member.side), FANOUT, load, slew, REFERENCES, corner, header)
    request = fanout_request(plan, corner.vdd, drive.sense, header, member.sense)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"fanout_{member.label}_{slew * 1e12:.4g}p_{load * 1e15:.4g}f_{digest}", deck, request,
              measure_fanout)
    job.member, job.slew, job.load = member, slew, load
    return job


def fanout_jobs(driver, drive: Member, loads: list, corner, header) -> list:
    """Every (subckt, member) in loads at every kit slew and both check loads."""
    return [fanout_job(driver, drive, subckt, member, slew, corner, header, load)
            for subckt, member in loads for slew in kit_grid(header).slews for load in check_loads(header)]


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
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise CapacitanceError("driver delay does not grow with the reference capacitance")
    target = edge["pins"]["delay"]
    if not delays[0] <= target <= delays[-1]:
        raise CapacitanceError(f"driver delay {target * 1e12:.2f} ps into the pins lies outside the "
                               f"reference sweep ({delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps)")
    return float(np.interp(target, delays, capacitances)) / FANOUT


@dataclass(frozen=True)
class Measured:
    member: Member
    slew: float                 # driver input slew (s)
    load: float                 # capacitor on each copy's output (F)
    edge: str                   # edge at the driven pins
    delay: float                # driver delay into the pins (s)
    transition: float           # driver slew at the pins (s)
    receiver: float             # the first copy's delay from the pins to its output (s)
    matched: float              # delay-matched capacitance per pin (F)

    @property
    def key(self) -> tuple:
        return (self.member.cell, self.member.pin, self.edge)

    @property
    def order(self) -> tuple:
        return (self.member.label, self.slew, self.load)


def measured_edges(job, result: dict) -> list:
    """Both edges of one fan-out deck, each with its delay-matched capacitance."""
    found = {}
    for edge in result["edges"]:
        direction = edge["output"]
        if direction in found:
            raise CapacitanceError(f"{job.name}: two {direction} edges in one fan-out deck")
        found[direction] = Measured(job.member, job.slew, job.load, direction, float(edge["pins"]["delay"]),
                                    float(edge["pins"]["transition"]), float(edge["receiver"]), matched(edge))
    if set(found) != set(EDGES):
        raise CapacitanceError(f"{job.name}: fan-out deck gave edges {sorted(found)}, not rise and fall")
    return [found[edge] for edge in EDGES]


def collect(jobs: list, results: dict) -> list:
    measured = []
    for job in jobs:
        if job.name not in results:
            raise CapacitanceError(f"no result for the fan-out deck {job.name}")
        measured += measured_edges(job, results[job.name].result)
    return measured


def method_value(measured: list, cell: str, pin: str, edge: str, header) -> float:
    """The pin edge's one value: the largest match over its members at the method slew and load."""
    kit = kit_grid(header)
    slew, load = kit.slews[METHOD_SLEW], kit.loads[METHOD_LOAD]
    values = [entry.matched for entry in measured if entry.key == (cell, pin, edge)
              and np.isclose(entry.slew, slew, rtol=1e-9, atol=0) and np.isclose(entry.load, load, rtol=1e-9, atol=0)]
    if not values:
        raise CapacitanceError(f"{cell} pin {pin} {edge}: no fan-out deck at the method slew and load")
    return max(values)


# ------------------------------------------------------------------------------
# Written value or range, judged against the driver's tables
# ------------------------------------------------------------------------------

@dataclass
class DriverTables:
    slews: list                 # s
    loads: list                 # F
    tables: dict                # kind -> array [slew][load] in s


@dataclass(frozen=True)
class PinEdge:
    value: float                # rise_capacitance or fall_capacitance (F)
    low: float | None = None    # ends of the capacitance range, when written (F)
    high: float | None = None

    @property
    def ranged(self) -> bool:
        return self.low is not None

    @property
    def early(self) -> float:
        return self.low if self.ranged else self.value

    @property
    def late(self) -> float:
        return self.high if self.ranged else self.value


@dataclass
class FanoutPoint:
    measured: Measured
    written: PinEdge
    early: float                # driver table delay at the pins' early capacitance (s)
    late: float                 # driver table delay at the pins' late capacitance (s)
    slew_table: float           # driver table slew at the late capacitance (s)
    receiver_table: float | None = None     # receiver table delay at that slew (s)
    end: str = ""               # "low", "high" or "both" at the point that sets that end of a range

    @property
    def cell(self) -> str:
        return self.measured.member.cell

    @property
    def pin(self) -> str:
        return self.measured.member.pin

    @property
    def member(self) -> str:
        return self.measured.member.label

    @property
    def edge(self) -> str:
        return self.measured.edge

    @property
    def slew(self) -> float:
        return self.measured.slew

    @property
    def simulated(self) -> float:
        return self.measured.delay

    @property
    def bound(self) -> float:
        return max(ARC_PERCENT / 100 * abs(self.simulated), ARC_SECONDS)

    @property
    def spread(self) -> float:
        return SPREAD_PERCENT / 100 * abs(self.simulated)

    @property
    def percent(self) -> dict:
        return {"early": 100 * (self.early - self.simulated) / self.simulated,
                "late": 100 * (self.late - self.simulated) / self.simulated}

    @property
    def slew_percent(self) -> float:
        return 100 * (self.slew_table - self.measured.transition) / self.measured.transition

    @property
    def receiver_percent(self) -> float | None:
        if self.receiver_table is None:
            return None
        return 100 * (self.receiver_table - self.measured.receiver) / self.measured.receiver

    @property
    def ratios(self) -> dict:
        """Each gate's use of its bound; above 1 is a miss."""
        simulated = self.simulated
        if not self.written.ranged:
            return {"delay": abs(self.late - simulated) / self.bound}
        ratios = {"above late": (simulated - self.late) / self.bound,
                  "below early": (self.early - simulated) / self.bound,
                  "late spread": (self.late - simulated) / self.spread,
                  "early spread": (simulated - self.early) / self.spread}
        if self.end in ("low", "both"):
            ratios["low end"] = abs(self.early - simulated) / self.bound
        if self.end in ("high", "both"):
            ratios["high end"] = abs(self.late - simulated) / self.bound
        return ratios

    @property
    def ratio(self) -> float:
        return max(self.ratios.values())

    @property
    def fails(self) -> bool:
        return self.ratio > 1

    @property
    def label(self) -> str:
        return f"{self.cell}/{self.pin}/{self.edge}/delay"

    def describe(self) -> str:
        gate, ratio = max(self.ratios.items(), key=lambda item: item[1])
        percent = self.percent
        figures = (f"table {self.late * 1e12:.2f} ps ({percent['late']:+.1f}%)" if not self.written.ranged else
                   f"early {self.early * 1e12:.2f} ps ({percent['early']:+.1f}%), late {self.late * 1e12:.2f} ps "
                   f"({percent['late']:+.1f}%)")
        return (f"{self.label} at {self.slew * 1e12:.4g} ps ({self.member}, {self.measured.load * 1e15:.4g} fF "
                f"a copy): ngspice {self.simulated * 1e12:.2f} ps, {figures}, {gate} at {ratio:.2f} of its bound")


def judge(measured: list, written: PinEdge, driver: DriverTables, receiver=None) -> list:
    """Points of one pin edge under its written value or range.

    receiver(measured, slew at the pins) gives the receiver's own table delay, or None. A
    range's low end is set by the point where the early delay comes closest to exceeding the
    real one, and its high end where the late delay comes closest to falling short of it.
    """
    if not measured:
        raise CapacitanceError("a pin edge needs at least one fan-out point")
    points = []
    for entry in sorted(measured, key=lambda entry: entry.order):
        kinds = (f"cell_{entry.edge}", f"{entry.edge}_transition")
        early = bilinear(driver.slews, driver.loads, driver.tables[kinds[0]], entry.slew, FANOUT * written.early)
        late = bilinear(driver.slews, driver.loads, driver.tables[kinds[0]], entry.slew, FANOUT * written.late)
        slew = bilinear(driver.slews, driver.loads, driver.tables[kinds[1]], entry.slew, FANOUT * written.late)
        stage = receiver(entry, slew) if receiver else None
        points.append(FanoutPoint(entry, written, early, late, slew, stage))
    if written.ranged:
        max(points, key=lambda point: (point.early - point.simulated) / point.bound).end = "low"
        high = max(points, key=lambda point: (point.simulated - point.late) / point.bound)
        high.end = "both" if high.end == "low" else "high"
    return points


def window(entry: Measured, driver: DriverTables, share: float) -> tuple:
    """Per pin, the capacitances that put the driver's table delay share of the arc bound below
    and above the real delay at one point."""
    table = driver.tables[f"cell_{entry.edge}"]
    bound = share * max(ARC_PERCENT / 100 * entry.delay, ARC_SECONDS)
    largest = max(driver.loads) / FANOUT

    def solve(target: float) -> float:
        def excess(per_pin_ff: float) -> float:
            return (bilinear(driver.slews, driver.loads, table, entry.slew, FANOUT * per_pin_ff * 1e-15)
                    - target) * 1e12
        if not excess(0.0) < 0 < excess(largest * 1e15):
            raise CapacitanceError(f"{entry.member.label} {entry.edge} at {entry.slew * 1e12:.4g} ps: no "
                                   f"capacitance up to {largest * 1e15:.4g} fF a pin gives the driver "
                                   f"{target * 1e12:.2f} ps")
        return brentq(excess, 0.0, largest * 1e15, xtol=1e-9) * 1e-15

    return solve(entry.delay - bound), solve(entry.delay + bound)


def choose(measured: list, value: float, driver: DriverTables) -> PinEdge:
    """The one value where it holds at every point, else the narrowest range that holds every
    point within END_SHARE of the arc bound."""
    single = PinEdge(value)
    if not any(point.fails for point in judge(measured, single, driver)):
        return single
    windows = [window(entry, driver, END_SHARE) for entry in measured]
    low, high = min(upper for _, upper in windows), max(lower for lower, _ in windows)
    if high <= low:
        return PinEdge(min(max(value, high), low))
    return PinEdge(high, low, high)


def by_pin_edge(measured: list) -> dict:
    grouped = {}
    for entry in measured:
        grouped.setdefault(entry.key, []).append(entry)
    return grouped


def pin_models(measured: list, inputs: dict, driver: DriverTables, header) -> dict:
    """inputs: cell -> its input pins; returns cell -> pin -> edge -> PinEdge."""
    grouped = by_pin_edge(measured)
    models = {}
    for cell, pins in inputs.items():
        for pin in pins:
            for edge in EDGES:
                if (cell, pin, edge) not in grouped:
                    raise CapacitanceError(f"{cell} pin {pin} {edge}: no fan-out point")
                value = method_value(measured, cell, pin, edge, header)
                models.setdefault(cell, {}).setdefault(pin, {})[edge] = choose(grouped[cell, pin, edge], value,
                                                                             driver)
    return models


def worst_points(points: list) -> dict:
    """Per cell, pin and edge, the point that uses the most of its bound."""
    worst = {}
    for point in points:
        key = (point.cell, point.pin, point.edge)
        if key not in worst or point.ratio > worst[key].ratio:
            worst[key] = point
    return worst


def matched_spans(points: list) -> dict:
    """Per cell, pin and edge, the least and the greatest delay-matched capacitance over its points (F)."""
    found = {}
    for point in points:
        key = (point.cell, point.pin, point.edge)
        low, high = found.get(key, (point.measured.matched, point.measured.matched))
        found[key] = (min(low, point.measured.matched), max(high, point.measured.matched))
    return found


def extreme(points: list, figure) -> dict:
    """Per cell, pin and edge, the point whose figure(point) lies furthest from zero; None figures skipped."""
    found = {}
    for point in points:
        value = figure(point)
        if value is None:
            continue
        key = (point.cell, point.pin, point.edge)
        if key not in found or abs(value) > abs(figure(found[key])):
            found[key] = point
    return found


# ------------------------------------------------------------------------------
# Receiver tables
# ------------------------------------------------------------------------------

def receiver_lookup(groups: dict, logic_of: dict):
    """groups: (cell, pin, output, when) -> DriverTables; logic_of: cell -> CellLogic.

    The receiver stage is read on the timing group of the member's own class.
    """
    def lookup(entry: Measured, slew: float):
        member = entry.member
        when = logic_of[member.cell].arcs[member.arc].classes[member.klass].when or ""
        tables = groups.get((member.cell, member.pin, member.output, when))
        if tables is None:
            raise CapacitanceError(f"no timing group {member.cell} {member.pin}->{member.output}"
                                   + (f" when {when}" if when else ""))
        kind = f"cell_{output_edge(entry.edge, member.sense)}"
        return bilinear(tables.slews, tables.loads, tables.tables[kind], slew, entry.load)
    return lookup


# ------------------------------------------------------------------------------
# Report lines
# ------------------------------------------------------------------------------

def written_text(written: PinEdge) -> str:
    if written.ranged:
        return f"{written.low * 1e15:.3f} to {written.high * 1e15:.3f}"
    return f"{written.value * 1e15:.3f}"


def fanout_lines(points: list) -> list:
    """One line per cell, pin and edge: the span of its delay-matched capacitance, its worst delay point,
    then the reported slew and receiver stage."""
    lines = [f"{'cell':<18}{'pin':<5}{'edge':<6}{'written fF':>16}{'matched fF':>16}{'ngspice ps':>11}{'early':>8}"
             f"{'late':>8}{'of bound':>9}{'slew ps':>9}  {'member':<34}{'slew':>8}{'receiver':>9}"]
    spans = matched_spans(points)
    slews = extreme(points, lambda point: point.slew_percent)
    receivers = extreme(points, lambda point: point.receiver_percent)
    for key, point in worst_points(points).items():
        percent = point.percent
        receiver = receivers.get(key)
        receiver_text = f"{receiver.receiver_percent:>+8.1f}%" if receiver else f"{'none':>9}"
        low, high = spans[key]
        lines.append(f"{point.cell:<18}{point.pin:<5}{point.edge:<6}{written_text(point.written):>16}"
                     f"{f'{low * 1e15:.3f} to {high * 1e15:.3f}':>16}{point.simulated * 1e12:>11.2f}{percent['early']:>+7.1f}%{percent['late']:>+7.1f}%"
                     f"{point.ratio:>9.2f}{point.slew * 1e12:>9.4g}  {point.member:<34}"
                     f"{slews[key].slew_percent:>+7.1f}%{receiver_text}{'  miss' if point.fails else ''}")
    return lines


# ------------------------------------------------------------------------------
# Check of a written library
# ------------------------------------------------------------------------------

def widest_note(entries: list, driver: DriverTables) -> str:
    """The late excess that a range over every delay-matched value would give, for comparison."""
    values = [entry.matched for entry in entries]
    wide = PinEdge(max(values), min(values), max(values))
    worst = max(judge(entries, wide, driver), key=lambda point: point.percent["late"])
    return (f"{worst.cell}/{worst.pin}/{worst.edge}: a range over every delay-matched value "
            f"({written_text(wide)} fF) would put the late delay {worst.percent['late']:+.1f}% from ngspice "
            f"at {worst.slew * 1e12:.4g} ps ({worst.member}, {worst.measured.load * 1e15:.4g} fF a copy)")


def written_edge(capacitance: dict, edge: str) -> PinEdge:
    """PinEdge from a pin as the reader gives it: rise, fall and optional rise_range, fall_range."""
    value = capacitance[edge]
    if f"{edge}_range" not in capacitance:
        return PinEdge(value)
    low, high = capacitance[f"{edge}_range"]
    return PinEdge(value, low, high)


def check_library(runner, corner, header, cells: dict, capacitances: dict, groups: dict) -> tuple:
    """Fan-out check of the cells a written library holds; returns (points, problems, notes).

    capacitances and groups come from the written Liberty; groups are keyed by
    (cell, related pin, output, when), with "" for the default group.
    """
    if DRIVER not in cells or DRIVER not in capacitances:
        raise CapacitanceError(f"the fan-out driver {DRIVER} is not in the configuration and written library")
    driver, driver_logic = cells[DRIVER]
    drive = driver_member(members(driver_logic))
    key = (DRIVER, drive.pin, drive.output, "")
    if key not in groups:
        raise CapacitanceError(f"the written library has no default timing group {DRIVER} {drive.pin}->{drive.output}")
    tables = groups[key]

    notes = [f"{name}: not in the written library, so not checked" for name in cells if name not in capacitances]
    loads = [(subckt, member) for name, (subckt, logic) in cells.items() if name in capacitances
             for member in members(logic)]
    jobs = fanout_jobs(driver, drive, loads, corner, header)
    results = runner.run(jobs, f"ngspice {corner.name} fan-out check of the written library")
    measured = collect(jobs, results)
    receiver = receiver_lookup(groups, {name: logic for name, (_, logic) in cells.items()})

    points, problems = [], []
    for (cell, pin, edge), entries in by_pin_edge(measured).items():
        if pin not in capacitances[cell]:
            raise CapacitanceError(f"the written library has no input pin {cell} {pin}")
        written = written_edge(capacitances[cell][pin], edge)
        if written.ranged and not np.isclose(written.value, written.high, rtol=1e-4, atol=0):
            problems.append(f"{cell}/{pin}/{edge}: {edge}_capacitance {written.value * 1e15:.4g} fF is not the "
                            f"upper end of its range, {written.high * 1e15:.4g} fF")
        if written.ranged:
            value = method_value(measured, cell, pin, edge, header)
            if not any(point.fails for point in judge(entries, PinEdge(value), tables)):
                problems.append(f"{cell}/{pin}/{edge}: written with a range, but its one value "
                                f"{value * 1e15:.4g} fF holds at every point")
        if written.ranged:
            notes.append(widest_note(entries, tables))
        found = judge(entries, written, tables, receiver)
        points += found
        problems += [point.describe() for point in found if point.fails]
    return points, problems, notes
