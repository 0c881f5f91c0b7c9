# ==============================================================================
# paths.py  Timed paths of a mapped design against ngspice
# ==============================================================================

import hashlib
import itertools
from dataclasses import dataclass

from vexarc.measure.edges import thresholds
from vexarc.measure.path import measure_path
from vexarc.spice.deck import Edge, Schedule, edge_scale, fill, max_step, on_grid, port_nodes, ps, ramp_scale, settle_time, \
    si, subckt_text
from vexarc.spice.runner import Job
from vexarc.sta.netlist import NetlistError, order, simulate

PATH_PERCENT = 10.0            # whole-path bound against ngspice
CANDIDATES   = 20              # paths OpenSTA lists per report, slowest first

# design of the statistical delay modelling paper, section 4, Example 2
DESIGN = "tests/cases/adder2.v"
TOP    = "adder2"
CARRY  = ("cin", "cout")


def reports(carry=CARRY) -> dict:
    """report_checks arguments of the carry path and of the worst path, each ending rising and falling."""
    start, end = carry
    listed = f"-unconstrained -group_path_count {CANDIDATES} -endpoint_path_count {CANDIDATES}"
    return {"carry_rise": f"{listed} -from [get_ports {start}] -rise_to [get_ports {end}]",
            "carry_fall": f"{listed} -from [get_ports {start}] -fall_to [get_ports {end}]",
            "worst_rise": f"{listed} -rise_to [all_outputs]",
            "worst_fall": f"{listed} -fall_to [all_outputs]"}


class PathError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sensitisation
# ------------------------------------------------------------------------------

def _levels(edge: str) -> tuple:
    return (0, 1) if edge == "rise" else (1, 0)


def sensitise(path, netlist, logic: dict) -> tuple:
    """Values of the other inputs under which the launch edge runs along the path, and how.

    Every path net must take the path's edge. Where some assignment also holds
    every other input of every path cell still, the path is sensitised
    statically and the first such assignment (counting order of the sorted input
    names) is taken. Paths through reconvergent logic, such as the two halves of
    an XOR, have none; the first assignment that moves every path net then
    stands, with the kind given as "dynamic".
    """
    launch = path.launch.pin
    if launch not in netlist.inputs:
        raise PathError(f"{path.name}: {launch} is not an input of {netlist.top}")
    others = sorted(name for name in netlist.inputs if name != launch)
    nets = [(point.pin, point.edge) for point in path.points[1:]]
    stages = path.stages
    if not stages:
        raise PathError(f"{path.name}: the path passes no cell")
    before_value, after_value = _levels(path.launch.edge)
    ordered = order(netlist, logic)
    dynamic = None
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        before = simulate(netlist, logic, {**side, launch: before_value}, ordered)
        after = simulate(netlist, logic, {**side, launch: after_value}, ordered)
        if not _follows(path, nets, netlist, before, after):
            continue
        if _stable(stages, netlist, logic, before, after):
            return side, "static"
        dynamic = dynamic or side
    if dynamic is None:
        raise PathError(f"{path.name}: no assignment of {', '.join(others)} moves every net of the path")
    return dynamic, "dynamic"


def _net(pin: str, netlist) -> str:
    """Net of a path point: a port's own net, or the net on an instance pin."""
    if "/" not in pin:
        return pin
    instance, name = pin.rsplit("/", 1)
    connections = netlist.instance(instance).pins
    if name not in connections:
        raise PathError(f"{instance} has no pin {name}")
    return connections[name]


def _follows(path, nets, netlist, before: dict, after: dict) -> bool:
    for pin, edge in nets:
        net = _net(pin, netlist)
        if (before[net], after[net]) != _levels(edge):
            return False
    return True


def _stable(stages, netlist, logic, before: dict, after: dict) -> bool:
    for instance_name, pin, _ in stages:
        instance = netlist.instance(instance_name)
        for other in logic[instance.cell].inputs:
            if other != pin and before[instance.pins[other]] != after[instance.pins[other]]:
                return False
    return True


def true_path(paths: list, netlist, logic: dict) -> tuple:
    """The slowest listed path that some input assignment sensitises, its sensitisation, and the
    false paths listed above it."""
    false = []
    for path in paths:
        try:
            return path, sensitise(path, netlist, logic), false
        except PathError:
            false.append(path)
    raise PathError(f"{paths[0].name}: none of the {len(paths)} paths OpenSTA listed can be sensitised")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def measured_points(path) -> list:
    """The output of every cell on the path; the last one drives the end port."""
    outputs = {f"{instance}/{pin}" for instance, _, pin in path.stages}
    return [point for point in path.points[1:] if point.pin in outputs]


def node_names(netlist) -> dict:
    """A SPICE node per net; SPICE folds case, so nets that differ only in case are refused."""
    nets = set(netlist.inputs) | set(netlist.outputs) | set(netlist.constants)
    for instance in netlist.instances:
        nets |= set(instance.pins.values())
    nodes = {net: f"n{net}".lower() for net in sorted(nets)}
    if len(set(nodes.values())) != len(nodes):
        raise NetlistError(f"{netlist.top}: net names differ only in case")
    return nodes


def path_deck(path, netlist, subckts: dict, side: dict, corner, header, slew: float, load: float) -> tuple:
    """Deck and measurement request of one timed path; subckts: cell name -> Subckt."""
    nodes = node_names(netlist)
    length = slew * edge_scale(header)
    lead = 100e-12
    # OpenSTA's arrival sets the window, and the measurement fails if the path has not settled
    stop = on_grid(lead + length + 2 * path.arrival + settle_time(load, corner))
    edge = Edge(slew, length, path.launch.edge, lead, stop)
    timing = Schedule([edge], stop + 100e-12)

    cells = []
    for instance in netlist.instances:
        if instance.cell not in subckts:
            raise PathError(f"{instance.name}: no transistor netlist for {instance.cell}")
        connected = {pin: nodes[net] for pin, net in instance.pins.items()}
        cells.append(f"x{instance.name} {port_nodes(subckts[instance.cell], connected, {})} {instance.cell}")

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
    saved = " ".join(f"v({name})" for name in [launch] + sorted({point["node"] for point in points}))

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
               "slew": slew, "start": lead, "stop": stop, "points": points}
    return text, request


def path_job(path, netlist, subckts, sensitised, corner, header, slew, load, false=()) -> Job:
    side, kind = sensitised
    deck, request = path_deck(path, netlist, subckts, side, corner, header, slew, load)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:10]
    job = Job(f"path_{netlist.top}_{path.name}_{corner.name}_{digest}", deck, request, measure_path)
    job.path, job.side, job.kind, job.false = path, side, kind, list(false)
    return job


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

    @property
    def spice(self) -> float:
        return self.simulated[-1]["arrival"]

    @property
    def error(self) -> float:
        return (self.path.arrival - self.spice) / self.spice

    @property
    def fails(self) -> bool:
        return abs(self.error) > PATH_PERCENT / 100

    @property
    def label(self) -> str:
        return (f"{self.corner} {self.path.name}: {self.path.launch.pin} {self.path.launch.edge} to "
                f"{self.path.end.pin} {self.path.end.edge}")


def check_path(corner: str, path, side: dict, kind: str, result: dict, false: list = ()) -> PathCheck:
    simulated = result.get("points", [])
    expected = [point.pin for point in measured_points(path)]
    if [point["pin"] for point in simulated] != expected:
        raise PathError(f"{corner} {path.name}: ngspice gave points {[point['pin'] for point in simulated]}, "
                        f"not the path's {expected}")
    if not simulated[-1]["arrival"] > 0:
        raise PathError(f"{corner} {path.name}: ngspice arrival {simulated[-1]['arrival']:.4g} s is not positive")
    return PathCheck(corner, path, side, kind, simulated, list(false))


def path_lines(checks: list) -> list:
    lines = [f"{'corner':<17}{'path':<12}{'from':<10}{'to':<10}{'stages':>7}{'OpenSTA ps':>12}"
             f"{'ngspice ps':>12}{'error':>8}  side inputs (sensitisation)"]
    for check in checks:
        mark = "  miss" if check.fails else ""
        side = " ".join(f"{name}={value}" for name, value in sorted(check.side.items()))
        lines.append(f"{check.corner:<17}{check.path.name:<12}"
                     f"{check.path.launch.pin + (' ^' if check.path.launch.edge == 'rise' else ' v'):<10}"
                     f"{check.path.end.pin + (' ^' if check.path.end.edge == 'rise' else ' v'):<10}"
                     f"{len(check.path.stages):>7}{check.path.arrival * 1e12:>12.2f}{check.spice * 1e12:>12.2f}"
                     f"{100 * check.error:>+7.1f}%  {side} ({check.kind}){mark}")
    return lines
