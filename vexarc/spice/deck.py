# ==============================================================================
# deck.py  ngspice deck writer from templates
# ==============================================================================

from dataclasses import dataclass, field
from importlib import resources
from string import Template

from vexarc.kit.paths import Corner
from vexarc.measure.edges import output_edge
from vexarc.netlist.reader import Subckt
from vexarc.spice.edge import EDGE

OPTIONS = "reltol=1e-3"
MIDDLE  = 3                     # index of the middle kit slew and load


# ------------------------------------------------------------------------------
# Templates and subcircuits
# ------------------------------------------------------------------------------

def template(name: str) -> Template:
    text = resources.files("vexarc.spice").joinpath("templates", f"{name}.sp").read_text()
    return Template(text)


def fill(name: str, corner: Corner, **fields) -> str:
    """Template text with the corner's cards and the fixed simulator settings."""
    settings = dict(corner=corner.name, section=corner.section, temperature=f"{corner.temperature:g}",
                    options=OPTIONS, vdd=f"{corner.vdd:g}", step="1p")
    settings.update(fields)
    return template(name).substitute(**settings)


def device_params(subckt: Subckt, device) -> dict:
    """A device's parameters as every deck writes them, which Monte Carlo also standardises by."""
    return dict(device.params)


def subckt_text(subckt: Subckt) -> str:
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        name = device.name if device.name[:1].upper() == "X" else "X" + device.name
        params = " ".join(f"{key}={value}" for key, value in device_params(subckt, device).items())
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
    """Full-swing ramp time per unit of table slew, from the kit's slew convention.

    Refined slews are snapped on it, as the kit's own index slews are.
    """
    edge_thresholds(header)
    span = (header.slew_upper["rise"] - header.slew_lower["rise"]) / 100
    return header.slew_derate / span


def edge_thresholds(header) -> tuple[float, float, float]:
    """Slew thresholds as shares of the swing, and the derate, from the kit's slew convention."""
    for edge in ("rise", "fall"):
        if (header.slew_lower[edge], header.slew_upper[edge]) != (header.slew_lower["rise"], header.slew_upper["rise"]):
            raise ValueError("rise and fall slew thresholds differ; one edge cannot serve both")
    return header.slew_lower["rise"] / 100, header.slew_upper["rise"] / 100, header.slew_derate


def edge_scale(header, shape=None) -> float:
    """Whole input edge, rail to rail, per unit of table slew."""
    lower, upper, derate = edge_thresholds(header)
    return (shape or EDGE).length(lower, upper, derate)


@dataclass
class Edge:
    slew: float          # table slew (s)
    length: float        # whole edge, rail to rail (s)
    direction: str       # input edge, "rise" or "fall"
    start: float         # edge start (s)
    stop: float          # window end (s)


def edge_voltages(edge: Edge, vdd: float, shape=None) -> list:
    """(time, voltage) of the edge's shape stretched over its length."""
    return (shape or EDGE).stretched(edge.start, edge.length, edge.direction, vdd)


def level_pwl(points: list) -> str:
    return " ".join(f"{time * 1e12:.4f}p {si(value)}" for time, value in points)


def source_pwl(edge: Edge, vdd: float, stop: float, shape=None) -> str:
    """One edge held at its rails from time 0 and to stop."""
    shaped = edge_voltages(edge, vdd, shape)
    return level_pwl([(0.0, shaped[0][1])] + shaped + [(stop, shaped[-1][1])])


@dataclass
class Schedule:
    edges: list = field(default_factory=list)
    stop: float = 0.0

    def pwl(self, edge: Edge, vdd: float) -> str:
        return source_pwl(edge, vdd, self.stop)


# Windows end on whole picoseconds, and refined slews are snapped so that a
# ramp of the kit's convention would be whole picoseconds, as the kit's
# index slews are.
TIME_GRID = 1e-12


def on_grid(time: float) -> float:
    return round(time / TIME_GRID) * TIME_GRID


def snap_slew(slew: float, scale: float) -> float:
    """The table slew whose full ramp is a whole number of picoseconds."""
    return on_grid(slew * scale) / scale


def settle_time(load: float, corner: Corner) -> float:
    """Window after the ramp for the output to reach its rail."""
    per_farad = 30e-12 / 1e-15
    factor = {"tt": 1.0, "ss": 2.0, "ff": 0.8}[corner.process]
    return on_grid((0.3e-9 + per_farad * load) * factor)


def schedule(slews: list, load: float, corner: Corner, scale: float, lead: float = 100e-12,
             longest: float | None = None) -> Schedule:
    """One edge per cell copy, each from its own DC operating point.

    longest: the table slew whose window sets the deck's stop, if not the slowest edge's.
    """
    plan = Schedule()
    for slew in slews:
        for direction in ("rise", "fall"):
            length = slew * scale
            plan.edges.append(Edge(slew, length, direction, lead, on_grid(lead + length + settle_time(load, corner))))
    last = max(edge.stop for edge in plan.edges)
    if longest is not None:
        if longest < max(slews):
            raise ValueError(f"a deck stop set by {longest * 1e12:.4g} ps cannot hold a "
                             f"{max(slews) * 1e12:.4g} ps edge")
        last = on_grid(lead + longest * scale + settle_time(load, corner))

    # a short tail keeps the last window inside the samples after rounding
    plan.stop = last + 100e-12
    return plan


# Nominal decks group their slews into fixed bands, upper bounds of the table
# slew below. A deck holds one band and stops after the window of the band's
# upper bound, so a refined slew gets the same deck text whichever pass adds
# it. Three bands cost less than six, because every deck also pays for its
# own start (reports/step-study.md). The last bound lies above the kit's
# largest index slew (2.5074 ns).
SLEW_BANDS = (250e-12, 900e-12, 2600e-12)


def slew_bands(slews: list) -> dict:
    """Upper bound -> the slews of its band, lower bound excluded, for the bands that hold a slew."""
    bands = {}
    for slew in slews:
        upper = next((bound for bound in SLEW_BANDS if slew <= bound), None)
        if upper is None or not slew > 0:
            raise ValueError(f"slew {slew * 1e12:.4g} ps lies outside the nominal decks' bands "
                             f"(0 to {SLEW_BANDS[-1] * 1e12:g} ps)")
        bands.setdefault(upper, []).append(slew)
    return {upper: sorted(found) for upper, found in sorted(bands.items())}


# ------------------------------------------------------------------------------
# Nominal deck
# ------------------------------------------------------------------------------

def port_nodes(subckt: Subckt, nodes: dict, side: dict) -> str:
    """Deck nodes in port order: named nodes, the supplies, then side inputs at a rail."""
    found = []
    for port in subckt.ports:
        if port in nodes:
            found.append(nodes[port])
        elif port.upper() == "VDD":
            found.append("vdd")
        elif port.upper() == "VSS":
            found.append("0")
        elif port in side:
            found.append("vdd" if side[port] else "0")
        else:
            raise ValueError(f"{subckt.name}: port {port} has no connection in the deck")
    return " ".join(found)


def connections(subckt: Subckt, pin: str, output: str, side: dict, copy: int) -> str:
    return port_nodes(subckt, {pin: f"in{copy}", output: f"out{copy}"}, side)


def stimulus(subckt: Subckt, pin: str, output: str, side: dict, load: float, plan: Schedule,
             vdd: float) -> tuple[str, str]:
    lines, saved = [], []
    for copy, edge in enumerate(plan.edges):
        lines += [f"vin{copy} in{copy} 0 pwl({plan.pwl(edge, vdd)})",
                  f"xdut{copy} {connections(subckt, pin, output, side, copy)} {subckt.name}",
                  f"cload{copy} out{copy} 0 {si(load)}"]
        saved += [f"v(in{copy})", f"v(out{copy})"]
    return "\n".join(lines), " ".join(saved)


def load_step(load: float) -> float:
    """2 ps, widened by 2 ps per 23.4 fF of load.

    An output edge slows in proportion to its load (reports/step-study.md gives the measured error).
    """
    return max(2e-12, 2e-12 * load / 23.4e-15)


def max_step(slews: list, load: float, scale: float) -> float:
    """The load step, or 1% of the fastest ramp above 100 ps where that is wider.

    Nominal decks keep the load step, because a step taken from a slow edge's
    own ramp lost up to 1.2% of its transition at fast_1p32V_m40C.
    """
    by_slew = 2e-12 if min(slews) <= 100e-12 else max(2e-12, 0.01 * min(slews) * scale)
    return max(by_slew, load_step(load))


def nominal_deck(subckt: Subckt, pin: str, output: str, side: dict, load: float,
                 slews: list, corner: Corner, header) -> tuple[str, Schedule]:
    """One deck of one slew band; the band's upper bound sets the stop."""
    scale = edge_scale(header)
    bands = slew_bands(slews)
    if len(bands) != 1:
        raise ValueError(f"slews {[round(slew * 1e12, 4) for slew in slews]} ps span {len(bands)} deck bands")
    [upper] = bands
    plan = schedule(slews, load, corner, scale, longest=upper)
    stimulus_text, saved = stimulus(subckt, pin, output, side, load, plan, corner.vdd)
    side_text = " ".join(f"{name}={value}" for name, value in sorted(side.items())) or "none"
    text = fill("nominal", corner,
        cell=subckt.name,
        pin=pin,
        output=output,
        side=side_text,
        load_ff=f"{load * 1e15:.4g}",
        subckt=subckt_text(subckt),
        stimulus=stimulus_text,
        saved=saved,
        stop=ps(plan.stop),
        max_step=si(load_step(load)),
    )
    return text, plan


# ------------------------------------------------------------------------------
# Toggle deck
# ------------------------------------------------------------------------------

@dataclass
class Toggle:
    label: str           # member label
    pin: str
    output: str
    response: dict       # input edge -> expected output edge
    edges: list          # input rise, then input fall


def toggle_deck(subckt: Subckt, members: list, corner: Corner, header) -> tuple[str, list]:
    if not members:
        raise ValueError(f"{subckt.name}: no members to toggle")
    for member in members:
        if member.cell != subckt.name:
            raise ValueError(f"member {member.label} does not belong to {subckt.name}")

    # middle kit slew and load
    slew = header.delay_index_1[MIDDLE] * header.time_scale
    load = header.delay_index_2[MIDDLE] * header.capacitance_scale

    # input rise, then input fall, each with its own window
    length = slew * edge_scale(header)
    settle = settle_time(load, corner)
    lead = 100e-12
    rise = Edge(slew, length, "rise", lead, on_grid(lead + length + settle))
    fall = Edge(slew, length, "fall", rise.stop, on_grid(rise.stop + length + settle))
    stop = fall.stop + 100e-12
    vdd = corner.vdd
    pwl = level_pwl([(0.0, 0.0)] + edge_voltages(rise, vdd) + edge_voltages(fall, vdd) + [(stop, 0.0)])

    plan, lines, saved = [], [], []
    for copy, member in enumerate(members):
        if member.sense == "positive_unate":
            response = {"rise": "rise", "fall": "fall"}
        else:
            response = {"rise": "fall", "fall": "rise"}
        plan.append(Toggle(member.label, member.pin, member.output, response, [rise, fall]))
        nodes = connections(subckt, member.pin, member.output, dict(member.side), copy)
        lines += [f"* {member.label}",
                  f"vin{copy} in{copy} 0 pwl({pwl})",
                  f"xdut{copy} {nodes} {subckt.name}",
                  f"cload{copy} out{copy} 0 {si(load)}"]
        saved += [f"v(in{copy})", f"v(out{copy})"]

    text = fill("toggle", corner,
        cell=subckt.name,
        count=len(members),
        slew_ps=f"{slew * 1e12:.4g}",
        load_ff=f"{load * 1e15:.4g}",
        subckt=subckt_text(subckt),
        stimulus="\n".join(lines),
        saved=" ".join(saved),
        stop=ps(stop),
        max_step=si(max_step([slew], load, ramp_scale(header))),
    )
    return text, plan


# ------------------------------------------------------------------------------
# Fan-out deck
# ------------------------------------------------------------------------------

@dataclass
class Fanout:
    edges: list          # driver input rise, then fall
    pins: list           # per edge, the node of the driven pins
    references: list     # per edge, (node, capacitance) of each reference copy
    receivers: list = field(default_factory=list)   # per edge, the output node of the first copy


def fanout_deck(driver: Subckt, drive: tuple, cell: Subckt, pin: str, output: str, side: dict, fanout: int,
                load: float, slew: float, references: list, corner: Corner, header) -> tuple[str, Fanout]:
    """drive: (input, output, side) of the driver; each driven copy's output carries load."""
    driver_input, driver_output, driver_side = drive
    length = slew * edge_scale(header)
    lead = 100e-12
    # the window serves the largest reference capacitor as well as the copies' outputs
    stop = on_grid(lead + length + settle_time(max([load] + list(references)), corner))
    edges = [Edge(slew, length, direction, lead, stop) for direction in ("rise", "fall")]
    timing = Schedule(edges, stop + 100e-12)

    plan = Fanout(edges, [], [])
    lines, saved = [], []
    for copy, edge in enumerate(edges):
        node = f"p{copy}"
        lines += [f"* driver input {edge.direction}",
                  f"vin{copy} in{copy} 0 pwl({timing.pwl(edge, corner.vdd)})",
                  f"xdrive{copy} {port_nodes(driver, {driver_input: f'in{copy}', driver_output: node}, driver_side)} "
                  f"{driver.name}"]
        for index in range(fanout):
            lines += [f"xload{copy}_{index} {port_nodes(cell, {pin: node, output: f'y{copy}_{index}'}, side)} "
                      f"{cell.name}",
                      f"cload{copy}_{index} y{copy}_{index} 0 {si(load)}"]
        saved += [f"v(in{copy})", f"v({node})", f"v(y{copy}_0)"]
        plan.pins.append(node)
        plan.receivers.append(f"y{copy}_0")

        copies = []
        for index, capacitance in enumerate(references):
            reference = f"r{copy}_{index}"
            lines += [f"xref{copy}_{index} "
                      f"{port_nodes(driver, {driver_input: f'in{copy}', driver_output: reference}, driver_side)} "
                      f"{driver.name}",
                      f"cref{copy}_{index} {reference} 0 {si(capacitance)}"]
            saved.append(f"v({reference})")
            copies.append((reference, capacitance))
        plan.references.append(copies)

    bodies = [subckt_text(driver)] + ([subckt_text(cell)] if cell.name != driver.name else [])
    side_text = " ".join(f"{name}={value}" for name, value in sorted(side.items())) or "none"
    text = fill("fanout", corner,
        driver=driver.name,
        fanout=fanout,
        cell=cell.name,
        pin=pin,
        side=side_text,
        slew_ps=f"{slew * 1e12:.4g}",
        references=len(references),
        subckts="\n\n".join(bodies),
        stimulus="\n".join(lines),
        saved=" ".join(saved),
        stop=ps(timing.stop),
        max_step=si(max_step([slew], fanout * 5e-15, ramp_scale(header))),
    )
    return text, plan


# ------------------------------------------------------------------------------
# Monte Carlo deck
# ------------------------------------------------------------------------------

MISMATCH_PARAMETERS = ("delvto", "factuo", "w", "l")
SAMPLE_RAW = "sample.raw"


class MonteCarloError(Exception):
    pass


def sequential(slews: list, load: float, corner: Corner, scale: float, lead: float = 100e-12) -> Schedule:
    """Every slew as a rise then a fall on one cell copy, each edge in its own window."""
    plan = Schedule()
    start = lead
    for slew in slews:
        for direction in ("rise", "fall"):
            length = slew * scale
            stop = on_grid(start + length + settle_time(load, corner))
            plan.edges.append(Edge(slew, length, direction, start, stop))
            start = stop
    plan.stop = start + 100e-12
    return plan


def sequence_pwl(plan: Schedule, vdd: float) -> str:
    level = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}
    points = [(0.0, level[plan.edges[0].direction][0])]
    for edge in plan.edges:
        first, last = level[edge.direction]
        if abs(points[-1][1] - first) > 0:
            raise MonteCarloError(f"edge at {edge.start:g} s starts from {points[-1][1]:g} V, not {first:g} V")
        points += edge_voltages(edge, vdd)
    points.append((plan.stop, points[-1][1]))
    return level_pwl(points)


def device_path(device, instance: str = "xdut") -> tuple[str, str]:
    """ngspice name of the kit model's inner device, and a vector name for its draws."""
    name = (device.name if device.name[:1].upper() == "X" else "X" + device.name).lower()
    return f"n.{instance}.{name}.n{device.model.lower()}", name


def montecarlo_deck(subckt: Subckt, pin: str, output: str, side: dict, runs: list, corner: Corner, header,
                    seed: int, sample: int) -> tuple[str, list]:
    """runs: (load, slews) pairs; one deck is one sample under one seed, one transient per load and slew.

    Each slew takes its own transient, so its maximum step follows the nominal
    deck's rule for that slew, and a 2507 ps ramp is not integrated at the
    2 ps step of an 18.6 ps one. Each plot is destroyed once written, because
    ngspice slows with every plot it holds: a deck of 94 transients took about
    two minutes with every plot kept and 17 s with each destroyed.
    """
    if not runs or any(not slews for _, slews in runs):
        raise MonteCarloError(f"{subckt.name}: a Monte Carlo deck needs at least one load, each with a slew")
    scale = edge_scale(header)
    plans = [(load, sequential([slew], load, corner, scale)) for load, slews in runs for slew in slews]

    lines = ["save v(in) v(out)"]
    for load, plan in plans:
        slew = plan.edges[0].slew
        lines += [f"alter cload = {si(load)}",
                  f"alter @vin[pwl] = [ {sequence_pwl(plan, corner.vdd)} ]",
                  f"tran 1p {ps(plan.stop)} 0 {si(max_step([slew], load, ramp_scale(header)))}",
                  f"write {SAMPLE_RAW} v(in) v(out)",
                  "destroy all"]

    draws, drawn = [], []
    for device in subckt.devices:
        path, name = device_path(device)
        for parameter in MISMATCH_PARAMETERS:
            draws.append(f"let {name}_{parameter} = @{path}[{parameter}]")
            drawn.append(f"{name}_{parameter}")

    first_load, first_plan = plans[0]
    side_text = " ".join(f"{name}={value}" for name, value in sorted(side.items())) or "none"
    text = fill("montecarlo", corner,
        section=corner.mismatch_section,
        cell=subckt.name,
        pin=pin,
        output=output,
        side=side_text,
        sample=sample,
        seed=seed,
        subckt=subckt_text(subckt),
        pwl=sequence_pwl(first_plan, corner.vdd),
        nodes=port_nodes(subckt, {pin: "in", output: "out"}, side),
        load=si(first_load),
        runs="\n".join(lines),
        draws="\n".join(draws),
        raw=SAMPLE_RAW,
        drawn=" ".join(drawn),
    )
    return text, plans


# ------------------------------------------------------------------------------
# Chain deck
# ------------------------------------------------------------------------------

CHAIN_LEAD = 100e-12


@dataclass
class Chain:
    depth: int
    nodes: list          # stage output nodes, stage 1 first
    edges: list          # chain input rise, then fall
    stop: float


def chain_schedule(slew: float, window: float, scale: float) -> list:
    """The chain input's rise and fall, each given the same window from its edge start."""
    length = slew * scale
    window = on_grid(window)
    if window <= length:
        raise ValueError(f"chain window {window:g} s does not hold its {length:g} s edge")
    rise = Edge(slew, length, "rise", CHAIN_LEAD, CHAIN_LEAD + window)
    fall = Edge(slew, length, "fall", rise.stop, rise.stop + window)
    return [rise, fall]


def chain_deck(subckt: Subckt, pin: str, output: str, side: dict, depth: int, extra: float, slew: float,
               window: float, step: float, corner: Corner, header, seed: int | None = None,
               load_copy: bool = False) -> tuple[str, Chain]:
    """Stages of one cell in series through pin to output; nominal models without a seed, else one mismatch draw.

    load_copy puts one more copy of the cell on the last stage output, as the load that every other stage sees.
    """
    if depth < 1:
        raise ValueError(f"a chain needs at least one stage, not {depth}")
    if extra < 0:
        raise ValueError(f"a chain's extra load cannot be negative ({extra:g} F)")
    edges = chain_schedule(slew, window, edge_scale(header))
    plan = Chain(depth, [f"n{stage}" for stage in range(1, depth + 1)], edges, edges[-1].stop + 100e-12)
    vdd = corner.vdd
    points = [(0.0, 0.0)]
    for edge in edges:
        points += edge_voltages(edge, vdd)
    points.append((plan.stop, 0.0))

    lines = []
    for stage in range(1, depth + 1):
        nodes = port_nodes(subckt, {pin: f"n{stage - 1}", output: f"n{stage}"}, side)
        lines.append(f"x{stage} {nodes} {subckt.name}")
        if extra > 0:
            lines.append(f"c{stage} n{stage} 0 {si(extra)}")
    if load_copy:
        nodes = port_nodes(subckt, {pin: f"n{depth}", output: "nload"}, side)
        lines.append(f"xload {nodes} {subckt.name}")

    if seed is None:
        section, draw, seed_option = corner.section, "nominal", ""
    else:
        section, draw, seed_option = corner.mismatch_section, f"mismatch seed {seed}", f" seed={seed}"
    side_text = " ".join(f"{name}={value}" for name, value in sorted(side.items())) or "none"
    text = fill("chain", corner,
        section=section,
        cell=subckt.name,
        pin=pin,
        output=output,
        side=side_text,
        depth=depth,
        loads=f"{extra * 1e15:.4g} fF on each stage output" + (", one more copy on the last" if load_copy else ""),
        draw=draw,
        subckt=subckt_text(subckt),
        seed=seed_option,
        pwl=level_pwl(points),
        stages="\n".join(lines),
        stop=ps(plan.stop),
        max_step=si(step),
        saved=" ".join(["v(n0)"] + [f"v({node})" for node in plan.nodes]),
    )
    return text, plan


# ------------------------------------------------------------------------------
# Stage deck
# ------------------------------------------------------------------------------

STAGE_STEP = 5e-12              # maximum step, for a fast stage after a slow one as well
PIN_SETTLE = 5e-15              # settle allowance for each pin on a stage's output net


@dataclass
class Stage:
    cell: Subckt
    pin: str
    output: str
    side: dict
    sense: str
    load: float                 # capacitor on the stage output (F)
    copies: int = 0             # more copies on the same input, off the line
    copy_load: float = 0.0      # capacitor on each of those copies' outputs (F)


@dataclass
class Line:
    label: str
    stages: list                # stage 1 is driven by the source
    slew: float                 # table slew of the source edge (s)
    direction: str              # source edge
    shape: object = None        # EdgeShape of the source, the project's edge when None


@dataclass
class LinePlan:
    label: str
    source: str
    nodes: list                 # stage outputs, stage 1 first
    outputs: list               # output edge of each stage
    edge: Edge


def stage_deck(lines: list, corner: Corner, header, title: str, lead: float = 100e-12,
               name: str = "stages") -> tuple[str, list]:
    """Independent lines of stages, each from its own source edge, in one deck; name: the deck template."""
    if not lines:
        raise ValueError(f"{title}: a stage deck needs at least one line")
    plans, text, saved, bodies = [], [], [], {}
    for index, line in enumerate(lines):
        if not line.stages:
            raise ValueError(f"{line.label}: a line needs at least one stage")
        shape = line.shape or EDGE
        length = edge_scale(header, shape) * line.slew
        pins = [1 + after.copies for after in line.stages[1:]] + [1]
        settle = sum(settle_time(stage.load + count * PIN_SETTLE, corner) for stage, count in zip(line.stages, pins))
        edge = Edge(line.slew, length, line.direction, lead, on_grid(lead + length + settle))
        source = f"s{index}_0"
        nodes, outputs, level = [], [], line.direction
        text += [f"* {line.label}, source {line.direction} at {line.slew * 1e12:.4g} ps ({shape.name})",
                 f"v{index} {source} 0 pwl({source_pwl(edge, corner.vdd, edge.stop, shape)})"]
        saved.append(f"v({source})")
        into = source
        for number, stage in enumerate(line.stages, 1):
            node = f"s{index}_{number}"
            level = output_edge(level, stage.sense)
            text.append(f"x{index}_{number} {port_nodes(stage.cell, {stage.pin: into, stage.output: node}, stage.side)} "
                        f"{stage.cell.name}")
            if stage.load > 0:
                text.append(f"c{index}_{number} {node} 0 {si(stage.load)}")
            for copy in range(1, stage.copies + 1):
                beside = f"{node}_{copy}"
                text.append(f"x{index}_{number}_{copy} "
                            f"{port_nodes(stage.cell, {stage.pin: into, stage.output: beside}, stage.side)} "
                            f"{stage.cell.name}")
                if stage.copy_load > 0:
                    text.append(f"c{index}_{number}_{copy} {beside} 0 {si(stage.copy_load)}")
            bodies.setdefault(stage.cell.name, subckt_text(stage.cell))
            nodes.append(node)
            outputs.append(level)
            saved.append(f"v({node})")
            into = node
        plans.append(LinePlan(line.label, source, nodes, outputs, edge))

    stop = max(plan.edge.stop for plan in plans) + 100e-12
    deck = fill(name, corner,
        title=title,
        count=len(lines),
        subckts="\n\n".join(bodies.values()),
        stimulus="\n".join(text),
        saved=" ".join(saved),
        stop=ps(stop),
        max_step=si(STAGE_STEP),
    )
    return deck, plans
