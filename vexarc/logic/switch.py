# ==============================================================================
# switch.py  Switch-level evaluation of channel-connected components
# ==============================================================================

from __future__ import annotations

import itertools

import networkx as nx

from vexarc.netlist.ccc import Ccc, build_cccs
from vexarc.netlist.reader import Device, Subckt, is_supply

FLOAT = "Z"

RAIL_VALUES = {
    "VDD": 1,
    "VSS": 0,
}


class SwitchError(Exception):
    pass


def _node(net: str) -> str:
    return net.upper() if is_supply(net) else net


def _gate_value(device: Device, values: dict) -> int:
    if is_supply(device.gate):
        return RAIL_VALUES[device.gate.upper()]
    if device.gate not in values:
        raise SwitchError(f"device {device.name}: gate net {device.gate} has no value")
    value = values[device.gate]
    if value not in (0, 1):
        raise SwitchError(f"device {device.name}: gate net {device.gate} is {value!r}")
    return value


def is_on(device: Device, values: dict) -> bool:
    gate = _gate_value(device, values)
    return gate == 1 if device.polarity == "n" else gate == 0


# ------------------------------------------------------------------------------
# One component
# ------------------------------------------------------------------------------

def on_graph(ccc: Ccc, values: dict) -> nx.MultiGraph:
    graph = nx.MultiGraph()
    graph.add_nodes_from(RAIL_VALUES)
    graph.add_nodes_from(ccc.nets)
    for device in ccc.devices:
        if is_on(device, values):
            graph.add_edge(_node(device.drain), _node(device.source), key=device.name, device=device)
    return graph


def evaluate_ccc(ccc: Ccc, values: dict) -> dict[str, int | str]:
    graph = on_graph(ccc, values)
    if nx.has_path(graph, "VDD", "VSS"):
        path = nx.shortest_path(graph, "VDD", "VSS")
        raise SwitchError(
            f"component driving {', '.join(ccc.outputs) or ccc.nets[0]}: VDD and VSS both conduct "
            f"through {' - '.join(path)} for gates {_describe(ccc, values)}")

    pulled_up = nx.node_connected_component(graph, "VDD")
    pulled_down = nx.node_connected_component(graph, "VSS")
    result = {}
    for net in ccc.nets:
        result[net] = 1 if net in pulled_up else 0 if net in pulled_down else FLOAT
    return result


def _describe(ccc: Ccc, values: dict) -> str:
    return " ".join(f"{net}={values[net]}" for net in ccc.inputs if net in values)


def conducting_paths(ccc: Ccc, values: dict, net: str, rail: str) -> list[list[Device]]:
    """Every simple path of on devices from net to rail, listed from net outwards."""
    graph = on_graph(ccc, values)
    other = "VSS" if rail == "VDD" else "VDD"
    graph.remove_node(other)
    if net not in graph or not nx.has_path(graph, net, rail):
        return []
    return [[graph.edges[edge]["device"] for edge in path]
            for path in nx.all_simple_edge_paths(graph, net, rail)]


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def simulate(cccs: list[Ccc], inputs: dict[str, int]) -> dict[str, int | str]:
    values = dict(inputs)
    for ccc in cccs:
        values.update(evaluate_ccc(ccc, values))
    return values


def assignments(pins: list[str]):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def truth_tables(subckt: Subckt, cccs: list[Ccc] | None = None) -> dict[str, tuple]:
    """Output values over every input assignment, the first input being the most significant bit."""
    cccs = build_cccs(subckt) if cccs is None else cccs
    inputs, outputs = subckt.inputs(), subckt.outputs()
    tables = {output: [] for output in outputs}
    for assignment in assignments(inputs):
        values = simulate(cccs, assignment)
        for output in outputs:
            tables[output].append(values[output])
    return {output: tuple(table) for output, table in tables.items()}
