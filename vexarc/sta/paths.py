# ==============================================================================
# paths.py  Timed paths of a mapped design against ngspice
# ==============================================================================

import hashlib
import re
from dataclasses import dataclass, field

from vexarc.measure.edges import thresholds
from vexarc.measure.path import measure_path
from vexarc.spice.deck import Edge, Schedule, edge_scale, fill, max_step, on_grid, port_nodes, ps, ramp_scale, settle_time, \
    si, subckt_text
from vexarc.spice.runner import Job
from vexarc.sta.netlist import NetlistError, order, simulate

PATH_PERCENT = 10.0            # bound on every arrival of a path against ngspice
LISTED       = 10000           # paths OpenSTA lists per report, slowest first; the search stops past them
INPUTS       = 20              # side inputs varied per path, every assignment of them simulated at once
STATIC       = 2               # static assignments tried per path before its first dynamic one
DECKS        = 12              # ngspice decks per report before hazards stop the search


@dataclass(frozen=True)
class Design:
    file: str
    top: str
    pair: tuple = ()            # (start port, end port) of a named path, timed rising and falling
    pair_name: str = "pair"


# design of the statistical delay modelling paper, section 4, Example 2
ADDER      = Design("tests/cases/adder2.v", "adder2", ("cin", "cout"), "carry")
MULTIPLIER = Design("tests/cases/mult4.v", "mult4", ("a[0]", "p[7]"), "carry")
DESIGNS    = (ADDER, MULTIPLIER)
DESIGN, TOP, CARRY = ADDER.file, ADDER.top, ADDER.pair


def reports(design: Design = ADDER, count: int = LISTED) -> dict:
    """report_checks arguments of the named path and of the worst path, each ending rising and falling."""
    listed = f"-unconstrained -group_path_count {count} -endpoint_path_count {count}"
    found = {}
    if design.pair:
        start, end = design.pair
        found[f"{design.pair_name}_rise"] = f"{listed} -from [get_ports {{{start}}}] -rise_to [get_ports {{{end}}}]"
        found[f"{design.pair_name}_fall"] = f"{listed} -from [get_ports {{{start}}}] -fall_to [get_ports {{{end}}}]"
    found["worst_rise"] = f"{listed} -rise_to [all_outputs]"
    found["worst_fall"] = f"{listed} -fall_to [all_outputs]"
    return found


class PathError(Exception):
    pass


class SearchError(PathError):
    """A listed path that the search cannot judge, which stops the search rather than passing it over."""


# ------------------------------------------------------------------------------
# Sensitisation
# ------------------------------------------------------------------------------

def _levels(edge: str) -> tuple:
    return (0, 1) if edge == "rise" else (1, 0)


def patterns(count: int) -> tuple:
    """Bit vectors of count inputs over all their assignments, the first input the most significant."""
    size = 1 << count
    found = []
    for index in range(count):
        half = 1 << (count - 1 - index)
        pattern, length = ((1 << half) - 1) << half, 2 * half
        while length < size:
            pattern |= pattern << length
            length *= 2
        found.append(pattern)
    return found, (1 << size) - 1


class Simulation:
    """Every net of a mapped design over every assignment of the inputs other than one launch input.

    Where the design has more than INPUTS + 1 inputs, only those that reach a path's cells are varied,
    and the others are held low.
    """

    def __init__(self, netlist, logic: dict):
        self.netlist, self.logic = netlist, logic
        self.ordered = order(netlist, logic)
        self.drivers = {instance.pins[logic[instance.cell].output]: instance for instance in self.ordered}
        self.found = {}

    def cone(self, nets: set) -> set:
        """The design inputs that reach any of nets."""
        seen, queue, found = set(), list(nets), set()
        while queue:
            net = queue.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in self.netlist.inputs:
                found.add(net)
            elif net in self.drivers:
                instance = self.drivers[net]
                queue += [instance.pins[pin] for pin in self.logic[instance.cell].inputs]
        return found

    def varied(self, path) -> list:
        """The inputs other than the launch that sensitisation varies for a path, sorted."""
        launch = path.launch.pin
        if len(self.netlist.inputs) <= INPUTS + 1:
            return sorted(net for net in self.netlist.inputs if net != launch)
        nets = set()
        for instance_name, _, _ in path.stages:
            instance = self.netlist.instance(instance_name)
            nets |= {instance.pins[pin] for pin in self.logic[instance.cell].inputs}
        others = sorted(self.cone(nets) - {launch})
        if len(others) > INPUTS:
            raise SearchError(f"{path.name}: {len(others)} inputs besides {launch} reach the path's cells; "
                            f"sensitisation tries every assignment of them and stops at {INPUTS}")
        return others

    def launch(self, name: str, others: list = None) -> tuple:
        """(varied inputs, mask, nets with the launch low, nets with it high); inputs not varied are low."""
        others = sorted(net for net in self.netlist.inputs if net != name) if others is None else others
        key = (name, tuple(others))
        if key not in self.found:
            bits, mask = patterns(len(others))
            values = {net: 0 for net in self.netlist.inputs}
            values.update(zip(others, bits))
            self.found[key] = (others, mask, self.nets({**values, name: 0}, mask),
                               self.nets({**values, name: mask}, mask))
        return self.found[key]

    def nets(self, values: dict, mask: int) -> dict:
        return simulate(self.netlist, self.logic, values, self.ordered, mask)


def _first(bits: int, count: int) -> list:
    found = []
    while bits and len(found) < count:
        lowest = bits & -bits
        found.append(lowest.bit_length() - 1)
        bits ^= lowest
    return found


def assignments(path, netlist, logic: dict, simulation: Simulation = None) -> list:
    """(side inputs, kind) under which the launch edge runs along the path, in the order they are tried.

    Every path net must take the path's edge. An assignment that also holds every other input of every
    path cell still sensitises the path statically; the first STATIC of these in counting order of the
    sorted input names come first. Paths through reconvergent logic, such as the two halves of an XOR,
    may have none; the first assignment that moves every path net without holding the side inputs
    still comes last, with the kind given as "dynamic".
    """
    launch = path.launch.pin
    if launch not in netlist.inputs:
        raise PathError(f"{path.name}: {launch} is not an input of {netlist.top}")
    if not path.stages:
        raise PathError(f"{path.name}: the path passes no cell")
    simulation = simulation or Simulation(netlist, logic)
    others, mask, low, high = simulation.launch(launch, simulation.varied(path))
    held = {net: 0 for net in netlist.inputs if net != launch and net not in others}
    before, after = (low, high) if path.launch.edge == "rise" else (high, low)

    follows = mask
    for point in path.points[1:]:
        net = _net(point.pin, netlist)
        first, second = _levels(point.edge)
        follows &= (before[net] if first else mask ^ before[net]) & (after[net] if second else mask ^ after[net])
    if not follows:
        raise PathError(f"{path.name}: no assignment of {', '.join(others) or 'no other input'} moves every "
                        "net of the path")
    still = mask
    for instance_name, pin, _ in path.stages:
        instance = netlist.instance(instance_name)
        for other in logic[instance.cell].inputs:
            if other != pin:
                net = instance.pins[other]
                still &= mask ^ (before[net] ^ after[net])

    def side(index: int) -> dict:
        return {**held, **{name: (index >> (len(others) - 1 - place)) & 1 for place, name in enumerate(others)}}

    return ([(side(index), "static") for index in _first(follows & still, STATIC)] +
            [(side(index), "dynamic") for index in _first(follows & (mask ^ still), 1)])


def sensitise(path, netlist, logic: dict, simulation: Simulation = None) -> tuple:
    """The first assignment tried for a path: (side inputs, "static" or "dynamic")."""
    return assignments(path, netlist, logic, simulation)[0]


def _net(pin: str, netlist) -> str:
    """Net of a path point: a port's own net, or the net on an instance pin."""
    if "/" not in pin:
        if pin not in netlist.inputs and pin not in netlist.outputs:
            raise PathError(f"{pin} is not a port of {netlist.top}")
        return pin
    instance, name = pin.rsplit("/", 1)
    connections = netlist.instance(instance).pins
    if name not in connections:
        raise PathError(f"{instance} has no pin {name}")
    return connections[name]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclass
class Refused:
    path: object                # TimedPath
    side: dict
    kind: str
    hazards: list               # per node that crossed more than once: {"pin", "crossings", "times"}


class PathSearch:
    """Listed paths of one report in order, each with its assignments, until one is measured clean.

    An assignment whose deck shows a hazard is refused and the path's next one is tried; a path with
    none left stands as hazardous and the next listed path is taken.
    """

    def __init__(self, name: str, listed: list, netlist, logic: dict, simulation: Simulation,
                 count: int = LISTED, decks: int = DECKS):
        self.name, self.listed, self.count, self.decks = name, listed, count, decks
        self.netlist, self.logic, self.simulation = netlist, logic, simulation
        self.false, self.refused, self.hazardous, self.tried = [], [], [], 0
        self._walk = self._candidates()

    def _candidates(self):
        for path in self.listed[:self.count]:
            try:
                found = assignments(path, self.netlist, self.logic, self.simulation)
            except SearchError:
                raise
            except PathError:
                self.false.append(path)
                continue
            yield from ((path, side, kind) for side, kind in found)
            self.hazardous.append(path)

    def next(self) -> tuple:
        """(path, side inputs, kind) of the next deck to measure."""
        if self.tried >= self.decks:
            raise PathError(f"{self.name}: {self.tried} decks measured hazards; the search stops at {self.decks}")
        try:
            found = next(self._walk)
        except StopIteration:
            listed = min(self.count, len(self.listed))
            if not self.refused:
                raise PathError(f"{self.name}: none of the first {listed} paths OpenSTA listed can be sensitised "
                                f"(the search stops at {self.count})") from None
            raise PathError(f"{self.name}: none of the first {listed} paths OpenSTA listed has an assignment "
                            f"free of hazards ({len(self.refused)} refused)") from None
        self.tried += 1
        return found

    def refuse(self, path, side: dict, kind: str, hazards: list) -> None:
        self.refused.append(Refused(path, side, kind, hazards))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def measured_points(path) -> list:
    """The output of every cell on the path; the last one drives the end port."""
    outputs = {f"{instance}/{pin}" for instance, _, pin in path.stages}
    return [point for point in path.points[1:] if point.pin in outputs]


def node_names(netlist) -> dict:
    """A SPICE node per net: lower case, with every character but letters, digits and _ written as _.

    SPICE folds case and reads brackets and dots of bus bits and flattened names as syntax, so two nets
    that would share a node are refused.
    """
    nets = set(netlist.inputs) | set(netlist.outputs) | set(netlist.constants)
    for instance in netlist.instances:
        nets |= set(instance.pins.values())
    nodes = {net: "n" + re.sub(r"[^a-z0-9_]", "_", net.lower()) for net in sorted(nets)}
    if len(set(nodes.values())) != len(nodes):
        shared = {}
        for net, node in nodes.items():
            shared.setdefault(node, []).append(net)
        clash = next(names for names in shared.values() if len(names) > 1)
        raise NetlistError(f"{netlist.top}: nets {', '.join(clash)} would share the SPICE node {nodes[clash[0]]}")
    return nodes


def path_deck(path, netlist, subckts: dict, side: dict, corner, header, slew: float, load: float,
              kind: str = "static") -> tuple:
    """Deck and measurement request of one timed path; subckts: cell name -> Subckt.

    Under a static assignment every other input of a path cell is held, so the request names them, and
    one that leaves its rail is a hazard.
    """
    nodes = node_names(netlist)
    length = slew * edge_scale(header)
    lead = 100e-12
    # OpenSTA's arrival sets the window, and the measurement fails if the path has not settled
    stop = on_grid(lead + length + 2 * path.arrival + settle_time(load, corner))
    edge = Edge(slew, length, path.launch.edge, lead, stop)
    timing = Schedule([edge], stop + 100e-12)

    cells = []
    instance_names = {instance.name: re.sub(r"[^A-Za-z0-9_]", "_", instance.name) for instance in netlist.instances}
    if len({name.lower() for name in instance_names.values()}) != len(instance_names):
        raise NetlistError(f"{netlist.top}: two instance names would share one SPICE name")
    for instance in netlist.instances:
        if instance.cell not in subckts:
            raise PathError(f"{instance.name}: no transistor netlist for {instance.cell}")
        connected = {pin: nodes[net] for pin, net in instance.pins.items()}
        cells.append(f"x{instance_names[instance.name]} {port_nodes(subckts[instance.cell], connected, {})} {instance.cell}")

    launch = nodes[path.launch.pin]
    lines = [f"vlaunch {launch} 0 pwl({timing.pwl(edge, corner.vdd)})"]
    held = {**side, **netlist.constants}
    for net, value in sorted(held.items()):
        lines.append(f"vhold_{nodes[net]} {nodes[net]} 0 {si(value * corner.vdd)}")
    for net in netlist.outputs:
        lines.append(f"cload_{nodes[net]} {nodes[net]} 0 {si(load)}")

    points = [{"pin": point.pin, "node": nodes[_net(point.pin, netlist)], "output": point.edge}
              for point in measured_points(path)]
    if not points or points[-1]["node"] != nodes[path.end.pin]:
        raise PathError(f"{path.name}: the last cell of the path does not drive {path.end.pin}")
    held = []
    if kind == "static":
        for instance_name, pin, _ in path.stages:
            instance = netlist.instance(instance_name)
            held += [{"pin": f"{instance_name}/{other}", "node": nodes[net]}
                     for other, net in sorted(instance.pins.items())
                     if other != pin and other in subckts[instance.cell].inputs()]
    saved = " ".join(f"v({name})" for name in
                     [launch] + sorted({point["node"] for point in points} | {item["node"] for item in held}))

    text = fill("path", corner,
        path=path.name,
        top=netlist.top,
        launch=path.launch.pin,
        edge=path.launch.edge,
        slew_ps=f"{slew * 1e12:.4g}",
        side=" ".join(f"{name}={value}" for name, value in sorted(side.items())) or "none",
        load_ff=f"{load * 1e15:.4g}",
        subckts="\n\n".join(subckt_text(subckts[name]) for name in netlist.cells),
        cells="\n".join(cells),
        stimulus="\n".join(lines),
        saved=saved,
        stop=ps(timing.stop),
        max_step=si(max_step([slew], load, ramp_scale(header))),
    )
    request = {"kind": "path", **thresholds(corner.vdd, header), "launch": launch, "input": path.launch.edge,
               "slew": slew, "start": lead, "stop": stop, "points": points, "held": held}
    return text, request


def path_job(path, netlist, subckts, sensitised, corner, header, slew, load, false=()) -> Job:
    side, kind = sensitised
    deck, request = path_deck(path, netlist, subckts, side, corner, header, slew, load, kind)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"path_{netlist.top}_{path.name}_{corner.name}_{digest}", deck, request, measure_path)
    job.path, job.side, job.kind, job.false = path, side, kind, list(false)
    return job


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

@dataclass
class DesignCheck:
    design: Design
    mapping: str = "nothing"
    cells: int = 0
    checks: list = field(default_factory=list)      # PathCheck per report that found a clean path
    searches: dict = field(default_factory=dict)    # report name -> PathSearch
    problems: list = field(default_factory=list)


def check_design(design: Design, library, corner, header, spice_netlist, runner, folder, slew: float,
                 load: float, root, dont_use: tuple = ()) -> DesignCheck:
    """Map a design on a library without the cells dont_use names, time it in OpenSTA and measure its
    paths in ngspice."""
    from collections import Counter

    from vexarc.netlist.reader import read_cell
    from vexarc.spice.runner import JobError
    from vexarc.sta.netlist import read_netlist
    from vexarc.sta.tools import ToolError, map_design, time_design

    found = DesignCheck(design)
    try:
        mapped, logic = map_design(library, root / design.file, design.top, folder, dont_use)
        netlist = read_netlist(mapped)
        counts = Counter(instance.cell for instance in netlist.instances)
        found.cells = sum(counts.values())
        found.mapping = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
        timed = time_design(library, mapped, design.top, slew, load, reports(design), folder, header.time_scale,
                            header.capacitance_scale, LISTED, logic)
        subckts = {cell: read_cell(spice_netlist, cell) for cell in netlist.cells}
        simulation = Simulation(netlist, logic)
    except (ToolError, NetlistError, PathError) as error:
        found.problems.append(str(error))
        return found

    found.checks, found.searches, problems = measure_reports(timed, netlist, logic, subckts, corner, header, slew,
                                                             load, runner, simulation)
    found.problems += [f"{design.top} {problem}" for problem in problems]
    return found


def measure_reports(timed: dict, netlist, logic: dict, subckts: dict, corner, header, slew: float, load: float,
                    runner, simulation: Simulation = None) -> tuple:
    """([PathCheck], {report: PathSearch}, [problem]) of OpenSTA's listed paths measured in ngspice.

    Every report has one deck a round; a report whose deck shows a hazard takes its next assignment.
    """
    from vexarc.spice.runner import JobError

    simulation = simulation or Simulation(netlist, logic)
    searches = {name: PathSearch(name, listed, netlist, logic, simulation) for name, listed in timed.items()}
    current, checks, problems = dict(searches), {}, []
    while current:
        jobs = {}
        for name, search in list(current.items()):
            try:
                path, side, kind = search.next()
                jobs[name] = path_job(path, netlist, subckts, (side, kind), corner, header, slew, load)
            except (PathError, NetlistError) as error:
                problems.append(str(error))
                del current[name]
        if not jobs:
            break
        try:
            results = runner.run(list(jobs.values()), f"ngspice {corner.name} {netlist.top} paths")
        except JobError as error:
            problems.append(str(error))
            break
        for name, job in jobs.items():
            result = results[job.name].result
            search = current[name]
            found = result.get("hazards") or out_of_order(result.get("points", []))
            if found:
                search.refuse(job.path, job.side, job.kind, found)
                continue
            try:
                checks[name] = check_path(corner.name, job.path, job.side, job.kind, result, search.false,
                                          search.refused, search.hazardous)
            except PathError as error:
                problems.append(str(error))
            del current[name]
    return [checks[name] for name in timed if name in checks], searches, problems


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class PathCheck:
    corner: str
    path: object                # TimedPath
    side: dict
    kind: str                   # static or dynamic sensitisation
    simulated: list             # per measured point: {"pin", "arrival", "transition"}
    false: list = None          # slower listed paths that no assignment sensitises
    refused: list = field(default_factory=list)     # Refused assignments, hazards measured
    hazardous: list = field(default_factory=list)   # slower paths with no assignment free of hazards

    @property
    def spice(self) -> float:
        return self.simulated[-1]["arrival"]

    @property
    def errors(self) -> list:
        """OpenSTA minus ngspice, over ngspice, at every measured point."""
        return [(point.time - simulated["arrival"]) / simulated["arrival"]
                for point, simulated in zip(measured_points(self.path), self.simulated)]

    @property
    def error(self) -> float:
        return (self.path.arrival - self.spice) / self.spice

    @property
    def worst(self) -> tuple:
        """(pin, error) of the point furthest from ngspice; the earlier point wins a tie."""
        errors = self.errors
        index = max(range(len(errors)), key=lambda place: (abs(errors[place]), -place))
        return measured_points(self.path)[index].pin, errors[index]

    @property
    def fails(self) -> bool:
        return abs(self.worst[1]) > PATH_PERCENT / 100

    @property
    def label(self) -> str:
        return (f"{self.corner} {self.path.name}: {self.path.launch.pin} {self.path.launch.edge} to "
                f"{self.path.end.pin} {self.path.end.edge}")


def out_of_order(points: list) -> list:
    """Path nodes that cross before their predecessor on the path has begun its own edge (its arrival
    less its transition), so that the edge reached them by another path; as hazards."""
    found = []
    for before, point in zip(points, points[1:]):
        if point["arrival"] < before["arrival"] - before["transition"]:
            found.append({"pin": point["pin"], "before": before["pin"]})
    return found


def hazard_text(hazard: dict) -> str:
    if "before" in hazard:
        return f"{hazard['pin']} crosses before {hazard['before']} begins its edge"
    if "swing" in hazard:
        return f"{hazard['pin']} moves {hazard['swing']:.3g} V off its held level"
    return f"{hazard['pin']} crosses {hazard['crossings']} times"


def check_path(corner: str, path, side: dict, kind: str, result: dict, false: list = (), refused: list = (),
               hazardous: list = ()) -> PathCheck:
    """The path's arrivals against ngspice; a deck that measured a hazard gives no check at all."""
    if result.get("hazards"):
        shown = ", ".join(hazard_text(hazard) for hazard in result["hazards"])
        raise PathError(f"{corner} {path.name}: measured at a hazard ({shown}), so it is no path figure")
    simulated = result.get("points", [])
    expected = [point.pin for point in measured_points(path)]
    if [point["pin"] for point in simulated] != expected:
        raise PathError(f"{corner} {path.name}: ngspice gave points {[point['pin'] for point in simulated]}, "
                        f"not the path's {expected}")
    for point in simulated:
        if not point["arrival"] > 0:
            raise PathError(f"{corner} {path.name}: ngspice arrival {point['arrival']:.4g} s at {point['pin']} "
                            "is not positive")
    return PathCheck(corner, path, side, kind, simulated, list(false), list(refused), list(hazardous))


def path_lines(checks: list) -> list:
    lines = [f"{'corner':<17}{'path':<12}{'from':<10}{'to':<10}{'stages':>7}{'OpenSTA ps':>12}"
             f"{'ngspice ps':>12}{'error':>8}{'worst':>8}  side inputs (sensitisation)"]
    for check in checks:
        mark = "  miss" if check.fails else ""
        side = " ".join(f"{name}={value}" for name, value in sorted(check.side.items()))
        lines.append(f"{check.corner:<17}{check.path.name:<12}"
                     f"{check.path.launch.pin + (' ^' if check.path.launch.edge == 'rise' else ' v'):<10}"
                     f"{check.path.end.pin + (' ^' if check.path.end.edge == 'rise' else ' v'):<10}"
                     f"{len(check.path.stages):>7}{check.path.arrival * 1e12:>12.2f}{check.spice * 1e12:>12.2f}"
                     f"{100 * check.error:>+7.1f}%{100 * check.worst[1]:>+7.1f}%  {side} ({check.kind}){mark}")
    return lines
