# ==============================================================================
# netlist.py  Mapped gate-level Verilog and its logic
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from vexarc.kit.reference import liberty_text as text
from vexarc.logic.boolean import BooleanError, evaluate_bits, pins as expression_pins

TOKEN = re.compile(r"""
    (?P<space>    \s+ | //[^\n]* | /\*.*?\*/ )
  | (?P<escaped>  \\\S+ )
  | (?P<constant> \d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+ )
  | (?P<number>   \d+ )
  | (?P<name>     [A-Za-z_][A-Za-z0-9_$]* )
  | (?P<symbol>   [()\[\]{}.,:;=\#] )
""", re.S | re.X)

BASE         = {"b": 2, "o": 8, "d": 10, "h": 16}
CLOSING      = {"(": ")", "[": "]", "{": "}"}
DECLARATIONS = ("input", "output", "wire")
UNSUPPORTED  = {"inout", "reg", "tri", "wand", "wor", "supply0", "supply1", "integer", "parameter",
                "localparam", "genvar", "real", "always", "initial", "generate"}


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
    inputs: list                    # port bits, in declaration order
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
# Statements
# ------------------------------------------------------------------------------

@dataclass
class _Token:
    kind: str
    text: str
    start: int
    end: int


@dataclass
class _Select:
    name: str
    left: int | None = None         # None for the whole net
    right: int | None = None


@dataclass
class _Constant:
    bits: list                      # MSB first


def _tokens(path: Path, source: str) -> list:
    tokens, position = [], 0
    while position < len(source):
        match = TOKEN.match(source, position)
        if match is None:
            line = source.count("\n", 0, position) + 1
            shown = source.splitlines()[line - 1].strip()
            raise NetlistError(f"{path}: line {line}: {source[position]!r} not understood: {shown!r}")
        if match.lastgroup != "space":
            tokens.append(_Token(match.lastgroup, match[0], match.start(), match.end()))
        position = match.end()
    return tokens


def _statements(path: Path, source: str) -> list:
    """Token lists split at semicolons; endmodule stands alone."""
    statements, current = [], []
    for token in _tokens(path, source):
        if token.text == ";":
            if current:
                statements.append(_Statement(path, source, current))
            current = []
        elif token.text == "endmodule" and not current:
            statements.append(_Statement(path, source, [token]))
        else:
            current.append(token)
    if current:
        raise _Statement(path, source, current).fail("statement has no closing semicolon")
    return statements


class _Statement:
    """One statement's tokens, read from left to right."""

    def __init__(self, path: Path, source: str, tokens: list):
        self.path, self.tokens, self.position = path, tokens, 0
        self.text = " ".join(source[tokens[0].start:tokens[-1].end].split())
        self.keyword = tokens[0].text if tokens[0].kind == "name" else None

    def fail(self, reason: str) -> NetlistError:
        return NetlistError(f"{self.path}: {reason}: {self.text!r}")

    def balance(self) -> None:
        open_brackets = []
        for token in self.tokens:
            if token.text in CLOSING:
                open_brackets.append(CLOSING[token.text])
            elif token.text in CLOSING.values():
                if not open_brackets or open_brackets.pop() != token.text:
                    raise self.fail("unbalanced parenthesis")
        if open_brackets:
            raise self.fail("unbalanced parenthesis")

    def peek(self) -> str | None:
        return self.tokens[self.position].text if self.position < len(self.tokens) else None

    def take(self, expected: str = None, reason: str = "statement not understood") -> _Token:
        if self.position >= len(self.tokens) or (expected and self.tokens[self.position].text != expected):
            raise self.fail(reason)
        self.position += 1
        return self.tokens[self.position - 1]

    def done(self, reason: str = "statement not understood") -> None:
        if self.position != len(self.tokens):
            raise self.fail(reason)

    def name(self, reason: str = "statement not understood") -> str:
        token = self.take(reason=reason)
        if token.kind == "name":
            return token.text
        if token.kind != "escaped":
            raise self.fail(reason)
        # A bit is named name[index], so an escaped name of just that form would read as a bit of a bus;
        # generate blocks leave names such as u_row[1].sum, which cannot.
        if re.fullmatch(r"\\[A-Za-z_][A-Za-z0-9_$]*\[\d+\]", token.text):
            raise self.fail(f"escaped name {token.text} reads as a bit of a bus")
        return token.text[1:]

    def number(self, reason: str) -> int:
        token = self.take(reason=reason)
        if token.kind != "number":
            raise self.fail(reason)
        return int(token.text)

    def range(self) -> tuple | None:
        if self.peek() != "[":
            return None
        self.take("[")
        left = self.number("range not understood")
        self.take(":", "range not understood")
        right = self.number("range not understood")
        self.take("]", "range not understood")
        return left, right

    def expression(self, reason: str) -> list:
        """Parts of a net expression, MSB first: selects and constants."""
        if self.peek() == "{":
            self.take("{")
            parts = self.expression(reason)
            while self.peek() == ",":
                self.take(",")
                parts += self.expression(reason)
            self.take("}", reason)
            return parts
        token = self.tokens[self.position] if self.position < len(self.tokens) else None
        if token is not None and token.kind == "constant":
            self.take()
            return [_Constant(self.constant(token.text))]
        if token is not None and token.kind == "number":
            raise self.fail(f"constant {token.text} has no width")
        name = self.name(reason)
        if self.peek() != "[":
            return [_Select(name)]
        self.take("[")
        left = self.number(reason)
        right = left
        if self.peek() == ":":
            self.take(":")
            right = self.number(reason)
        self.take("]", reason)
        return [_Select(name, left, right)]

    def constant(self, literal: str) -> list:
        width, _, rest = literal.partition("'")
        rest = rest.lstrip("sS")
        digits = rest[1:].replace("_", "")
        if not width or int(width) == 0:
            raise self.fail(f"constant {literal} has no width")
        if set(digits.lower()) & set("xz?"):
            raise self.fail(f"constant {literal} holds x or z bits")
        try:
            value = int(digits, BASE[rest[0].lower()])
        except ValueError:
            raise self.fail(f"constant {literal} not understood") from None
        if value >> int(width):
            raise self.fail(f"constant {literal} does not fit its width")
        return [(value >> bit) & 1 for bit in reversed(range(int(width)))]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _indices(left: int, right: int) -> list:
    return list(range(left, right - 1, -1)) if left >= right else list(range(left, right + 1))


def _bit(name: str, index: int | None) -> str:
    return name if index is None else f"{name}[{index}]"


class _Module:
    """Declarations, assignments and instances of the one module, resolved to bits."""

    def __init__(self, path: Path):
        self.path = path
        self.top = None
        self.ended = False
        self.ranges = {}                # net -> declared (left, right) or None
        self.ports = {}                 # port -> input or output
        self.inputs, self.outputs = [], []
        self.assigned = []              # (lhs bit, rhs bit or 0 or 1, statement)
        self.instances = []

    def read(self, statement: _Statement) -> None:
        statement.balance()
        keyword = statement.keyword
        if keyword == "module":
            if self.top is not None:
                raise statement.fail(f"{self.top} is followed by a second module, which is not supported")
            self.header(statement)
        elif self.top is None or self.ended:
            raise statement.fail("statement outside a module")
        elif keyword == "endmodule":
            statement.take()
            self.ended = True
        elif keyword in DECLARATIONS:
            self.declare(statement)
        elif keyword == "assign":
            self.assign(statement)
        elif keyword in UNSUPPORTED:
            raise statement.fail(f"{keyword} declarations and statements are not supported")
        else:
            self.instance(statement)

    def header(self, statement: _Statement) -> None:
        reason = "module header not understood"
        statement.take("module")
        self.top = statement.name(reason)
        if statement.peek() == "(":
            statement.take("(")
            while statement.peek() != ")":
                statement.name(reason)
                if statement.peek() != ")":
                    statement.take(",", reason)
            statement.take(")", reason)
        statement.done(reason)

    def declare(self, statement: _Statement) -> None:
        kind = statement.take().text
        if statement.peek() == "signed":
            statement.take()
        declared = statement.range()
        names = [statement.name("declaration not understood")]
        while statement.peek() == ",":
            statement.take(",")
            names.append(statement.name("declaration not understood"))
        statement.done("declaration not understood")
        for name in names:
            if name in self.ranges and self.ranges[name] != declared:
                raise statement.fail(f"{name} is declared again with another range")
            self.ranges[name] = declared
            if kind == "wire":
                continue
            if name in self.ports:
                raise statement.fail(f"{name} is declared as a port twice")
            self.ports[name] = kind
            bits = [_bit(name, index) for index in (_indices(*declared) if declared else [None])]
            (self.inputs if kind == "input" else self.outputs).extend(bits)

    def bits(self, statement: _Statement, parts: list) -> list:
        """Net names and constant values of an expression, MSB first."""
        found = []
        for part in parts:
            if isinstance(part, _Constant):
                found += part.bits
                continue
            declared = self.ranges.get(part.name)
            if part.left is None:
                found += [_bit(part.name, index) for index in (_indices(*declared) if declared else [None])]
                continue
            if declared is None:
                raise statement.fail(f"{part.name} is not declared as a vector")
            span = _indices(*declared)
            if part.left not in span or part.right not in span:
                raise statement.fail(f"{part.name}[{part.left}:{part.right}] is outside [{declared[0]}:{declared[1]}]")
            if len(span) > 1 and part.left != part.right and (part.left > part.right) != (span[0] > span[-1]):
                raise statement.fail(f"{part.name}[{part.left}:{part.right}] runs against its declared range")
            found += [_bit(part.name, index) for index in _indices(part.left, part.right)]
        return found

    def assign(self, statement: _Statement) -> None:
        reason = "assignment not understood"
        statement.take("assign")
        while True:
            targets = statement.expression(reason)
            statement.take("=", reason)
            values = statement.expression(reason)
            left, right = self.bits(statement, targets), self.bits(statement, values)
            if any(isinstance(bit, int) for bit in left):
                raise statement.fail("assignment to a constant")
            if len(left) != len(right):
                raise statement.fail(f"assignment sets {len(left)} bits from {len(right)}")
            self.assigned += [(target, value, statement) for target, value in zip(left, right)]
            if statement.peek() != ",":
                break
            statement.take(",")
        statement.done(reason)

    def instance(self, statement: _Statement) -> None:
        cell = statement.name()
        name = statement.name()
        reason = f"{name}: connection not understood"
        statement.take("(")
        pins = {}
        while statement.peek() != ")":
            statement.take(".", reason)
            pin = statement.name(reason)
            statement.take("(", reason)
            if statement.peek() != ")":
                net = self.bits(statement, statement.expression(reason))
                if len(net) != 1:
                    raise statement.fail(f"{name}: pin {pin} is connected to {len(net)} bits")
                if pin in pins:
                    raise statement.fail(f"{name}: pin {pin} is connected twice")
                pins[pin] = net[0]
            statement.take(")", reason)
            if statement.peek() != ")":
                statement.take(",", reason)
        statement.take(")")
        statement.done()
        if any(instance.name == name for instance in self.instances):
            raise statement.fail(f"instance {name} is declared twice")
        self.instances.append(Instance(name, cell, pins))

    def names(self) -> tuple:
        """Net -> its one name, and the constant nets under those names.

        A port takes over the nets assigned to or from it; nets joined without a
        port take the name of the one net that is not assigned.
        """
        leader, port, constants = {}, {}, {}
        input_bits = set(self.inputs)
        port_bits = input_bits | set(self.outputs)

        def head(net):
            while net in leader:
                net = leader[net]
            return net

        def owner(net):
            return port[net] if net in port else (net if net in port_bits else None)

        targets = set()
        for target, value, statement in self.assigned:
            if target in targets:
                raise statement.fail(f"{target} is assigned twice")
            targets.add(target)
            if target in input_bits:
                raise statement.fail(f"assign {target} = {value} drives an input port, which is not supported")
            if isinstance(value, int):
                constants[target] = value
                continue
            source = head(value)
            if source == target:
                raise statement.fail(f"assign {target} = {value} closes a loop of assignments")
            found = [name for name in (owner(target), owner(source)) if name]
            if len(found) == 2:
                raise statement.fail(f"assign {target} = {value} joins two ports, which is not supported")
            leader[target] = source
            port[source] = found[0] if found else None

        named = {}
        for net in set(leader) | set(port) | set(constants):
            source = head(net)
            named[net] = owner(source) or source
        return named, {named.get(net, net): value for net, value in constants.items()}


def read_netlist(path) -> GateNetlist:
    """The one module of a netlist that Yosys wrote with -noattr -noexpr."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path} does not exist")
    statements = _statements(path, path.read_text())
    if not any(statement.keyword == "module" for statement in statements):
        raise NetlistError(f"{path} holds no module")
    module = _Module(path)
    for statement in statements:
        module.read(statement)
    if not module.ended:
        raise NetlistError(f"{path}: {module.top} has no endmodule")
    if not module.outputs:
        raise NetlistError(f"{path}: {module.top} has no output port")
    if not module.instances:
        raise NetlistError(f"{path}: {module.top} has no cell instances")

    named, constants = module.names()
    for instance in module.instances:
        for pin, net in instance.pins.items():
            if isinstance(net, int):
                constants[f"const{net}"] = net
                instance.pins[pin] = f"const{net}"
            else:
                instance.pins[pin] = named.get(net, net)
    return GateNetlist(module.top, module.inputs, module.outputs, module.instances, constants)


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


def simulate(netlist: GateNetlist, logic: dict, values: dict, ordered: list = None, mask: int = 1) -> dict:
    """Every net's value for an assignment of the primary inputs; ordered as order() gives it.

    With mask wider than one bit, each value is a bit vector and bit k is one assignment of many.
    """
    missing = [name for name in netlist.inputs if name not in values]
    if missing:
        raise NetlistError(f"no value for the inputs {', '.join(missing)}")
    nets = {net: mask if value else 0 for net, value in netlist.constants.items()}
    nets.update(values)
    for instance in ordered or order(netlist, logic):
        cell = logic[instance.cell]
        known = {}
        for pin in cell.inputs:
            if instance.pins[pin] not in nets:
                raise NetlistError(f"{instance.name}: net {instance.pins[pin]} on {pin} has no driver")
            known[pin] = nets[instance.pins[pin]]
        try:
            nets[instance.pins[cell.output]] = evaluate_bits(cell.function, known, mask)
        except BooleanError as error:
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
