# ==============================================================================
# ccc.py  Channel-connected components of a cell
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from vexarc.netlist.reader import Device, NetlistError, Subckt, is_supply


class CccError(NetlistError):
    pass


# ------------------------------------------------------------------------------
# Channel-connected components
# ------------------------------------------------------------------------------

@dataclass
class Ccc:
    index: int
    devices: list[Device]
    nets: list[str]
    outputs: list[str]
    inputs: list[str]

    @property
    def output(self) -> str:
        if len(self.outputs) != 1:
            raise CccError(f"component {self.index} has outputs {self.outputs}, expected exactly one")
        return self.outputs[0]

    def gated_by(self, net: str) -> list[Device]:
        return [device for device in self.devices if device.gate == net]


def _unique(items) -> list:
    return list(dict.fromkeys(items))


def build_cccs(subckt: Subckt) -> list[Ccc]:
    subckt.check()

    # Channel graph without supplies
    graph = nx.MultiGraph()
    for device in subckt.devices:
        ends = [net for net in device.channel() if not is_supply(net)]
        graph.add_nodes_from(ends)
        if len(ends) == 2:
            graph.add_edge(*ends, key=device.name)

    # Group devices, numbered by first appearance in the netlist
    component_of: dict[str, int] = {}
    groups: list[list[Device]] = []
    for device in subckt.devices:
        ends = [net for net in device.channel() if not is_supply(net)]
        if not ends:
            continue
        if ends[0] not in component_of:
            for net in nx.node_connected_component(graph, ends[0]):
                component_of[net] = len(groups)
            groups.append([])
        groups[component_of[ends[0]]].append(device)

    # Outputs and gate inputs
    cell_outputs = set(subckt.outputs())
    cell_inputs = set(subckt.inputs())
    port_rank = {port: index for index, port in enumerate(subckt.ports)}
    components = []
    for index, devices in enumerate(groups):
        nets = _unique(net for device in devices for net in device.channel() if not is_supply(net))
        foreign_gates = {device.gate for other in groups if other is not devices for device in other}
        outputs = [net for net in nets if net in cell_outputs or net in foreign_gates]
        inputs = sorted(_unique(device.gate for device in devices),
                        key=lambda net: port_rank.get(net, len(port_rank)))
        for net in inputs:
            if net not in cell_inputs and net not in component_of and not is_supply(net):
                raise CccError(f"{subckt.name}: gate net {net} is driven by nothing")
        components.append(Ccc(index, devices, nets, outputs, inputs))

    # Order by gate dependence
    dependence = nx.DiGraph()
    dependence.add_nodes_from(range(len(components)))
    for component in components:
        for net in component.inputs:
            if net in component_of:
                dependence.add_edge(component_of[net], component.index)
    loops = list(nx.simple_cycles(dependence))
    if loops:
        looped = {index for loop in loops for index in loop}
        nets = sorted({net for index in looped for net in components[index].inputs
                       if component_of.get(net) in looped})
        raise CccError(f"{subckt.name}: feedback through nets {', '.join(nets)}; "
                       f"only combinational cells can be ordered")
    order = nx.lexicographical_topological_sort(dependence)
    return [components[index] for index in order]


def driver_map(cccs: list[Ccc]) -> dict[str, Ccc]:
    return {net: ccc for ccc in cccs for net in ccc.nets}
