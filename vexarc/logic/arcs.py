# ==============================================================================
# arcs.py  Timing arcs, unateness and stack positions
# ==============================================================================

from __future__ import annotations

import itertools
from dataclasses import asdict, dataclass, field

from vexarc.logic.function import minimal_sop, output_functions
from vexarc.logic.switch import assignments, conducting_paths, simulate, truth_tables
from vexarc.netlist.ccc import Ccc, build_cccs
from vexarc.netlist.reader import Subckt

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


class ArcError(Exception):
    pass


# ------------------------------------------------------------------------------
# Result objects
# ------------------------------------------------------------------------------

@dataclass
class ArcClass:
    sense: str
    positions: list
    members: list[dict]
    when: str = ""


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    classes: list[ArcClass] = field(default_factory=list)


@dataclass
class CellLogic:
    cell: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    arcs: list[Arc]

    def arc(self, pin: str, output: str) -> Arc:
        for arc in self.arcs:
            if arc.pin == pin and arc.output == output:
                return arc
        raise KeyError(f"{self.cell} has no arc {pin} -> {output}")

    def to_json(self) -> dict:
        return asdict(self)

    @classmethod
    def from_json(cls, data: dict) -> "CellLogic":
        arcs = [Arc(arc["pin"], arc["output"], arc["sense"],
                    [ArcClass(item["sense"], [dict(position) for position in item["positions"]],
                              [dict(member) for member in item["members"]], item["when"])
                     for item in arc["classes"]])
                for arc in data["arcs"]]
        return cls(data["cell"], list(data["inputs"]), list(data["outputs"]),
                   dict(data["functions"]), arcs)


# ------------------------------------------------------------------------------
# Stack positions
# ------------------------------------------------------------------------------

def _chain(cccs: list[Ccc], pin: str, output: str, low: dict, high: dict) -> list[tuple]:
    """Components the edge passes through, each with its switching output and gate nets."""
    switching = {pin}
    passed = []
    for ccc in cccs:
        gates = [net for net in ccc.inputs if net in switching]
        moved = [net for net in ccc.outputs if low[net] != high[net]]
        if gates and moved:
            switching.update(moved)
            passed.append((ccc, gates, moved))

    # Keep only the components that lead on to the output
    needed = {output}
    kept = []
    for ccc, gates, moved in reversed(passed):
        hits = [net for net in moved if net in needed]
        if hits:
            needed.update(gates)
            kept.append((ccc, hits[0], gates))
    return kept[::-1]


def _position(ccc: Ccc, node: str, state: dict, rail: str, gates: list[str], rank: dict) -> int:
    paths = conducting_paths(ccc, state, node, rail)

    # Try the latest-switching gate net first, because the transistor it drives
    # is the last to turn on and so sets the edge.
    for net in sorted(gates, key=lambda name: rank[name], reverse=True):
        found = [index + 1 for path in paths for index, device in enumerate(path)
                 if device.gate == net]
        if found:
            return min(found)
    raise ArcError(f"no conducting path from {node} to {rail} runs through a device "
                   f"gated by {', '.join(gates)}")


def stack_positions(cccs: list[Ccc], pin: str, output: str, low: dict, high: dict) -> list[dict]:
    rank = {pin: -1}
    for order, ccc in enumerate(cccs):
        for net in ccc.nets:
            rank[net] = order

    positions = []
    for ccc, node, gates in _chain(cccs, pin, output, low, high):
        rose, fell = (high, low) if high[node] == 1 else (low, high)
        positions.append({
            "ccc":  node,
            "rise": _position(ccc, node, rose, "VDD", gates, rank),
            "fall": _position(ccc, node, fell, "VSS", gates, rank),
        })
    return positions


# ------------------------------------------------------------------------------
# Arc discovery
# ------------------------------------------------------------------------------

def when_text(members: list[dict], sides: list[str]) -> str:
    """The smallest sum of products that holds for exactly these side assignments."""
    chosen = {tuple(member[name] for name in sides) for member in members}
    table = tuple(int(bits in chosen) for bits in itertools.product((0, 1), repeat=len(sides)))
    return minimal_sop(table, sides)


def find_arc(cccs: list[Ccc], inputs: list[str], pin: str, output: str) -> Arc | None:
    sides = [name for name in inputs if name != pin]
    groups: dict[tuple, ArcClass] = {}

    for member in assignments(sides):
        low = simulate(cccs, {**member, pin: 0})
        high = simulate(cccs, {**member, pin: 1})
        if low[output] == high[output]:
            continue
        sense = POSITIVE if high[output] == 1 else NEGATIVE
        positions = stack_positions(cccs, pin, output, low, high)
        key = (sense, tuple(tuple(sorted(position.items())) for position in positions))
        groups.setdefault(key, ArcClass(sense, positions, [])).members.append(member)

    if not groups:
        return None

    classes = list(groups.values())
    if len(classes) > 1:
        for item in classes:
            item.when = when_text(item.members, sides)
    senses = {item.sense for item in classes}
    sense = senses.pop() if len(senses) == 1 else NON_UNATE
    return Arc(pin, output, sense, classes)


def analyse(subckt: Subckt) -> CellLogic:
    subckt.check()
    cccs = build_cccs(subckt)
    inputs, outputs = subckt.inputs(), subckt.outputs()
    if not outputs:
        raise ArcError(f"{subckt.name} has no output driven by a transistor channel")
    tables = truth_tables(subckt, cccs)
    functions = output_functions(subckt, cccs, tables)

    arcs = []
    for output in outputs:
        for pin in inputs:
            arc = find_arc(cccs, inputs, pin, output)
            if arc is not None:
                arcs.append(arc)
    return CellLogic(subckt.name, inputs, outputs, functions, arcs)
