# ==============================================================================
# deck.py  ngspice deck writer from templates
# ==============================================================================

from dataclasses import dataclass, field
from importlib import resources
from string import Template

from vexarc.kit.paths import Corner
from vexarc.netlist.reader import Subckt

OPTIONS = "method=gear reltol=1e-3 rshunt=1e12"


# ------------------------------------------------------------------------------
# Templates and subcircuits
# ------------------------------------------------------------------------------

def template(name: str) -> Template:
    text = resources.files("vexarc.spice").joinpath("templates", f"{name}.sp").read_text()
    return Template(text)


def subckt_text(subckt: Subckt) -> str:
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        name = device.name if device.name[:1].upper() == "X" else "X" + device.name
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} {params}")
    lines.append(".ends")
    return "\n".join(lines)


def si(value: float) -> str:
    return f"{value:.6g}"


def ps(value: float) -> str:
    return f"{round(value / 1e-12)}p"


# ------------------------------------------------------------------------------
# Edge schedule
# ------------------------------------------------------------------------------

def ramp_scale(header) -> float:
    """Full-swing ramp time per unit of table slew, from the kit's slew convention."""
    for edge in ("rise", "fall"):
        if (header.slew_lower[edge], header.slew_upper[edge]) != (header.slew_lower["rise"], header.slew_upper["rise"]):
            raise ValueError("rise and fall slew thresholds differ; one ramp cannot serve both")
    span = (header.slew_upper["rise"] - header.slew_lower["rise"]) / 100
    return header.slew_derate / span


@dataclass
class Edge:
    slew: float          # table slew (s)
    ramp: float          # full-swing ramp time (s)
    direction: str       # input edge, "rise" or "fall"
    start: float         # ramp start (s)
    stop: float          # window end (s)


@dataclass
class Schedule:
    edges: list = field(default_factory=list)
    stop: float = 0.0

    def pwl(self, vdd: float) -> str:
        points = [(0.0, 0.0)]
        level = 0.0
        for edge in self.edges:
            target = vdd if edge.direction == "rise" else 0.0
            points.append((edge.start, level))
            points.append((edge.start + edge.ramp, target))
            level = target
        points.append((self.stop, level))
        return " ".join(f"{ps(time)} {si(value)}" for time, value in points)


# Every PWL corner is placed on a whole picosecond. Corners off that grid
# stopped ngspice 45 with "timestep too small" at the ramp start.
TIME_GRID = 1e-12


def on_grid(time: float) -> float:
    return round(time / TIME_GRID) * TIME_GRID


def snap_slew(slew: float, scale: float) -> float:
    """The table slew whose full ramp is a whole number of picoseconds."""
    return on_grid(slew * scale) / scale


def settle_time(load: float, corner: Corner) -> float:
    """Window after the ramp for the output to reach its rail."""
    per_farad = 25e-12 / 1e-15
    factor = {"tt": 1.0, "ss": 2.0, "ff": 0.8}[corner.process]
    return on_grid(max(0.3e-9, per_farad * load * factor))


def schedule(slews: list, load: float, corner: Corner, scale: float, lead: float = 100e-12) -> Schedule:
    plan = Schedule()
    time = lead
    for slew in slews:
        for direction in ("rise", "fall"):
            edge = Edge(slew, on_grid(slew * scale), direction, time, 0.0)
            edge.stop = time + edge.ramp + settle_time(load, corner)
            plan.edges.append(edge)
            time = edge.stop
    # a short tail keeps the last window inside the samples after rounding
    plan.stop = time + 100e-12
    return plan


# ------------------------------------------------------------------------------
# Nominal deck
# ------------------------------------------------------------------------------

def connections(subckt: Subckt, pin: str, output: str, side: dict) -> str:
    nodes = []
    for port in subckt.ports:
        if port == pin:
            nodes.append("in")
        elif port == output:
            nodes.append("out")
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port.upper() == "VSS":
            nodes.append("0")
        elif port in side:
            nodes.append("vdd" if side[port] else "0")
        else:
            raise ValueError(f"{subckt.name}: port {port} has no connection in the deck")
    return " ".join(nodes)


def max_step(slews: list, scale: float) -> float:
    fastest = min(slews) * scale
    return 2e-12 if min(slews) <= 100e-12 else max(2e-12, 0.01 * fastest)


def nominal_deck(subckt: Subckt, pin: str, output: str, side: dict, load: float,
                 slews: list, corner: Corner, header) -> tuple[str, Schedule]:
    scale = ramp_scale(header)
    plan = schedule(slews, load, corner, scale)
    side_text = " ".join(f"{name}={value}" for name, value in sorted(side.items())) or "none"
    text = template("nominal").substitute(
        cell=subckt.name,
        pin=pin,
        output=output,
        side=side_text,
        load_ff=f"{load * 1e15:.4g}",
        corner=corner.name,
        section=corner.section,
        subckt=subckt_text(subckt),
        temperature=f"{corner.temperature:g}",
        options=OPTIONS,
        vdd=f"{corner.vdd:g}",
        pwl=plan.pwl(corner.vdd),
        connections=connections(subckt, pin, output, side),
        load=si(load),
        step="1p",
        stop=ps(plan.stop),
        max_step=si(max_step(slews, scale)),
    )
    return text, plan
