# ==============================================================================
# netlist.py  Mapped gate-level Verilog and its logic
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from vexarc.kit.reference import liberty_text as text
from vexarc.logic.boolean import BooleanError, evaluate, pins as expression_pins

NAME     = r"[A-Za-z_][A-Za-z0-9_$]*"
CONSTANT = {"1'h0": 0, "1'h1": 1, "1'b0": 0, "1'b1": 1}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                      # pin -> net


@dataclass
class GateNetlist:
    top: str
    inputs: list
    outputs: list
    instances: list
    constants: dict = field(default_factory=dict)   # net -> 0 or 1

    @property
    def cells(self) -> list:
        return sorted({instance.cell for instance in self.instances})

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise NetlistError(f"{self.top} has no instance {name}")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _statements(text: str) -> list:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "\\" in text:
        raise NetlistError("escaped identifiers are not supported in a mapped netlist")
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


def read_netlist(path) -> GateNetlist:
    """The one module of a netlist that Yosys wrote with -noattr -noexpr."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path} does not exist")
    top, inputs, outputs, instances, aliases, constants = None, [], [], [], {}, {}
    for statement in _statements(path.read_text()):
        words = statement.split(" ", 1)
        keyword = words[0]
        if keyword == "module":
            match = re.fullmatch(rf"module ({NAME}) ?\((.*)\)", statement)
            if match is None or top is not None:
                raise NetlistError(f"{path}: module header not understood: {statement!r}")
            top = match[1]
        elif keyword in ("input", "output", "wire"):
            match = re.fullmatch(rf"(input|output|wire) ({NAME})", statement)
            if match is None:
                raise NetlistError(f"{path}: only scalar declarations are supported: {statement!r}")
            {"input": inputs, "output": outputs, "wire": []}[keyword].append(match[2])
        elif keyword == "assign":
            match = re.fullmatch(rf"assign ({NAME}) = ({NAME}|1'[hb][01])", statement)
            if match is None:
                raise NetlistError(f"{path}: assignment not understood: {statement!r}")
            if match[2] in CONSTANT:
                constants[match[1]] = CONSTANT[match[2]]
            else:
                aliases[match[1]] = match[2]
        elif keyword == "endmodule":
            continue
        else:
            match = re.fullmatch(rf"({NAME}) ({NAME}) ?\((.*)\)", statement)
            if match is None:
                raise NetlistError(f"{path}: statement not understood: {statement!r}")
            pins = {}
            for connection in match[3].split(","):
                found = re.fullmatch(rf" ?\.({NAME})\(({NAME}|1'[hb][01])\) ?", connection)
                if found is None:
                    raise NetlistError(f"{path}: {match[2]}: connection not understood: {connection!r}")
                pins[found[1]] = found[2]
            instances.append(Instance(match[2], match[1], pins))
    if top is None:
        raise NetlistError(f"{path} holds no module")
    if not instances:
        raise NetlistError(f"{path}: {top} has no cell instances")

    # One name per electrical net: an assigned port takes over its driver's net.
    renamed = {}
    for port, net in aliases.items():
        if net in inputs or net in renamed or port in inputs:
            raise NetlistError(f"{path}: assign {port} = {net} joins two ports, which is not supported")
        renamed[net] = port
    for instance in instances:
        for pin, net in instance.pins.items():
            if net in CONSTANT:
                constant = f"const{CONSTANT[net]}"
                constants[constant] = CONSTANT[net]
                instance.pins[pin] = constant
            else:
                instance.pins[pin] = renamed.get(net, net)
    return GateNetlist(top, inputs, outputs, instances, constants)


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

@dataclass
class CellLogic:
    inputs: list
    output: str
    function: str


def order(netlist: GateNetlist, logic: dict) -> list:
    """Instances in topological order of their nets."""
    graph = nx.DiGraph()
    for instance in netlist.instances:
        if instance.cell not in logic:
            raise NetlistError(f"{instance.name}: cell {instance.cell} is not in the library")
        cell = logic[instance.cell]
        graph.add_node(instance.name)
        for pin in cell.inputs:
            if pin not in instance.pins:
                raise NetlistError(f"{instance.name}: input {pin} of {instance.cell} is not connected")
            graph.add_edge(("net", instance.pins[pin]), instance.name)
        graph.add_edge(instance.name, ("net", instance.pins[cell.output]))
    try:
        names = [node for node in nx.topological_sort(graph) if isinstance(node, str)]
    except nx.NetworkXUnfeasible as error:
        raise NetlistError(f"{netlist.top} has a combinational loop") from error
    return [netlist.instance(name) for name in names]


def simulate(netlist: GateNetlist, logic: dict, values: dict, ordered: list = None) -> dict:
    """Every net's value for one assignment of the primary inputs; ordered as order() gives it."""
    missing = [name for name in netlist.inputs if name not in values]
    if missing:
        raise NetlistError(f"no value for the inputs {', '.join(missing)}")
    nets = dict(netlist.constants)
    nets.update(values)
    for instance in ordered or order(netlist, logic):
        cell = logic[instance.cell]
        known = {pin: nets[instance.pins[pin]] for pin in cell.inputs}
        try:
            nets[instance.pins[cell.output]] = evaluate(cell.function, known)
        except (BooleanError, KeyError) as error:
            raise NetlistError(f"{instance.name}: {cell.function!r} cannot be evaluated: {error}") from error
    return nets


def cell_logic(library) -> dict:
    """Per cell of a parsed Liberty, its inputs, one output and its function."""
    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        inputs, outputs = [], []
        for pin in cell.get_groups("pin"):
            direction = text(pin["direction"])
            if direction == "input":
                inputs.append(text(pin.args[0]))
            elif direction == "output" and pin["function"] is not None:
                outputs.append((text(pin.args[0]), text(pin["function"])))
        if len(outputs) != 1:
            continue
        output, function = outputs[0]
        unknown = set(expression_pins(function)) - set(inputs)
        if unknown:
            raise NetlistError(f"{name}: function {function!r} names pins {sorted(unknown)} that are not inputs")
        found[name] = CellLogic(inputs, output, function)
    return found
