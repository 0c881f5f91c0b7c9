# ==============================================================================
# reader.py  Kit SPICE and CDL netlist reader
# ==============================================================================

from __future__ import annotations

import copy
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token
from lark.exceptions import UnexpectedEOF, UnexpectedInput

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

MODELS = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
}

SUPPLIES = ("VDD", "VSS")

SI_PREFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

SI_PATTERN = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def is_supply(net: str) -> bool:
    return net.upper() in SUPPLIES


def parse_si(text: str) -> float:
    match = SI_PATTERN.fullmatch(text.strip())
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    number, prefix = match.groups()
    scale = SI_PREFIXES[prefix.lower()] if prefix else 1.0
    return float(number) * scale


# ------------------------------------------------------------------------------
# Netlist objects
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict

    def __hash__(self):
        return hash((self.name, self.model, self.drain, self.gate, self.source, self.bulk))

    def channel(self) -> tuple[str, str]:
        return self.drain, self.source

    def size(self, key: str) -> float:
        if key not in self.params:
            raise NetlistError(f"device {self.name} has no {key}= parameter")
        return parse_si(self.params[key])


# Cards that are not four-node transistors of a known model are kept aside, so
# a kit file with diodes still reads and only the cell that holds them fails.
@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple
    params: dict
    line: int

    def __hash__(self):
        return hash((self.name, self.model, self.nodes))


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    pininfo: dict | None = None
    foreign: list[Instance] = field(default_factory=list)
    line: int = 0

    def check(self) -> None:
        for card in self.foreign:
            if card.model.lower() not in MODELS:
                raise NetlistError(
                    f"{self.name}: device {card.name} (line {card.line}) has unknown device model "
                    f"{card.model!r}; known models are {', '.join(MODELS)}")
            raise NetlistError(
                f"{self.name}: device {card.name} (line {card.line}) has {len(card.nodes)} nodes, "
                f"a {card.model} needs 4 (drain gate source bulk)")

    def gate_nets(self) -> set[str]:
        return {device.gate for device in self.devices}

    def channel_nets(self) -> set[str]:
        return {net for device in self.devices for net in device.channel()}

    def inputs(self) -> list[str]:
        gates, channels = self.gate_nets(), self.channel_nets()
        return [port for port in self.ports
                if not is_supply(port) and port in gates and port not in channels]

    def outputs(self) -> list[str]:
        channels = self.channel_nets()
        return [port for port in self.ports if not is_supply(port) and port in channels]


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

@lru_cache(maxsize=1)
def _parser() -> Lark:
    grammar = Path(__file__).with_name("spice.lark").read_text()
    return Lark(grammar, parser="lalr", propagate_positions=True, maybe_placeholders=False)


def _describe(error: UnexpectedInput, text: str) -> str:
    lines = text.splitlines()
    line = getattr(error, "line", 0) or 0
    if isinstance(error, UnexpectedEOF) or not 0 < line <= len(lines):
        return "unexpected end of file"
    return f"line {line}: cannot parse {lines[line - 1].strip()!r}"


def _params(tokens) -> dict:
    params = {}
    for token in tokens:
        key, value = str(token).split("=", 1)
        params[key.lower()] = value
    return params


def _device(name: str, words: list[str], params: dict, line: int) -> Device | Instance:
    *nodes, model = words
    polarity = MODELS.get(model.lower())
    if polarity is None or len(nodes) != 4:
        return Instance(name, model, tuple(nodes), params, line)
    drain, gate, source, bulk = nodes
    return Device(name, model.lower(), polarity, drain, gate, source, bulk, params)


def parse_netlist(text: str, source: str = "<netlist>") -> dict[str, Subckt]:
    if not text.endswith("\n"):
        text += "\n"
    try:
        tree = _parser().parse(text)
    except UnexpectedInput as error:
        raise NetlistError(f"{source}: {_describe(error, text)}") from None

    cells: dict[str, Subckt] = {}
    current: Subckt | None = None

    for statement in tree.children:
        line = statement.meta.line
        tokens = [child for child in statement.children if isinstance(child, Token)]
        words = [str(token) for token in tokens if token.type == "WORD"]

        if statement.data == "subckt":
            if current is not None:
                raise NetlistError(
                    f"{source}: line {line}: .subckt {words[0]} opened inside .subckt "
                    f"{current.name} (line {current.line}); nested subcircuits are not supported")
            name, *ports = words
            if name in cells:
                raise NetlistError(f"{source}: line {line}: subckt {name} defined twice")
            current = Subckt(name, ports, [], None, [], line)
            continue

        if current is None:
            what = {"ends": ".ends", "pininfo": "*.PININFO", "instance": "device card"}[statement.data]
            raise NetlistError(f"{source}: line {line}: {what} with no open .subckt")

        if statement.data == "ends":
            if words and words[0] != current.name:
                raise NetlistError(
                    f"{source}: line {line}: .ends {words[0]} closes .subckt {current.name}")
            cells[current.name] = current
            current = None

        elif statement.data == "pininfo":
            pins = {}
            for token in tokens[1:]:
                pin, direction = str(token).rsplit(":", 1)
                pins[pin] = direction.upper()
            current.pininfo = {**(current.pininfo or {}), **pins}

        elif statement.data == "instance":
            name = str(tokens[0])
            params = _params(token for token in tokens if token.type == "PARAM")
            card = _device(name, words, params, line)
            if isinstance(card, Device):
                current.devices.append(card)
            else:
                current.foreign.append(card)

    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} (line {current.line}) has no .ends")
    return cells


@lru_cache(maxsize=8)
def _parse_file(path: str, stamp: tuple) -> dict[str, Subckt]:
    return parse_netlist(Path(path).read_text(), path)


def _load(path) -> dict[str, Subckt]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")

    # The kit files take a good fraction of a second to parse, so each file is
    # parsed once per modification time. Callers get copies, never the cache.
    status = path.stat()
    return _parse_file(str(path.resolve()), (status.st_mtime_ns, status.st_size))


def read_netlist(path) -> dict[str, Subckt]:
    return copy.deepcopy(_load(path))


def read_cell(path, cell: str) -> Subckt:
    cells = _load(path)
    if cell not in cells:
        raise NetlistError(f"{path}: no subckt named {cell}")
    subckt = copy.deepcopy(cells[cell])
    subckt.check()
    return subckt
