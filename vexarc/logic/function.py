# ==============================================================================
# function.py  Liberty function strings from transistor networks
# ==============================================================================

from __future__ import annotations

import itertools
from collections import Counter

from vexarc.logic import boolean
from vexarc.logic.switch import FLOAT, truth_tables
from vexarc.netlist.ccc import Ccc, build_cccs, driver_map
from vexarc.netlist.reader import Device, Subckt, is_supply


class FunctionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Expression trees
# ------------------------------------------------------------------------------
# ("pin", name), ("const", 0 or 1), ("not", term), ("and", terms), ("or", terms)

TRUE = ("const", 1)
FALSE = ("const", 0)


def negate(term):
    kind = term[0]
    if kind == "not":
        return term[1]
    if kind == "const":
        return ("const", 1 - term[1])
    return ("not", term)


def combine(kind: str, terms) -> tuple:
    absorbing, neutral = (FALSE, TRUE) if kind == "and" else (TRUE, FALSE)
    flat = []
    for term in terms:
        if term == absorbing:
            return absorbing
        if term == neutral:
            continue
        flat.extend(term[1] if term[0] == kind else [term])
    unique = list(dict.fromkeys(flat))
    if not unique:
        return neutral
    if len(unique) == 1:
        return unique[0]
    return (kind, tuple(unique))


def names(term) -> set[str]:
    kind = term[0]
    if kind == "pin":
        return {term[1]}
    if kind == "const":
        return set()
    if kind == "not":
        return names(term[1])
    return set().union(*(names(child) for child in term[1]))


def substitute(term, meaning: dict):
    kind = term[0]
    if kind == "pin":
        return meaning.get(term[1], term)
    if kind == "const":
        return term
    if kind == "not":
        return negate(substitute(term[1], meaning))
    return combine(kind, [substitute(child, meaning) for child in term[1]])


def order(term, pins: list[str]):
    """Sort AND and OR operands by the first cell pin they use."""
    kind = term[0]
    if kind in ("pin", "const"):
        return term
    if kind == "not":
        return ("not", order(term[1], pins))
    children = [order(child, pins) for child in term[1]]

    def rank(child):
        used = [pins.index(name) for name in names(child) if name in pins]
        return (min(used) if used else len(pins), len(names(child)), render(child))

    return (kind, tuple(sorted(children, key=rank)))


def render(term, parent: str = "") -> str:
    kind = term[0]
    if kind == "pin":
        return term[1]
    if kind == "const":
        return str(term[1])
    if kind == "not":
        inner = render(term[1], "not")
        return f"!{inner}" if term[1][0] in ("pin", "const") else f"!({inner})"
    operator = "&" if kind == "and" else "|"
    text = operator.join(render(child, kind) for child in term[1])

    # AND terms inside an OR are bracketed too, as the kit writes them
    return f"({text})" if parent in ("and", "or") else text


# ------------------------------------------------------------------------------
# Series-parallel reduction
# ------------------------------------------------------------------------------

def _conduction(device: Device):
    if is_supply(device.gate):
        gate = TRUE if device.gate.upper() == "VDD" else FALSE
    else:
        gate = ("pin", device.gate)
    return gate if device.polarity == "n" else negate(gate)


def _node(net: str) -> str:
    return net.upper() if is_supply(net) else net


def series_parallel(ccc: Ccc, net: str, rail: str):
    """Conduction expression of the network between net and rail, or None when it is not series-parallel."""
    other = "VDD" if rail == "VSS" else "VSS"
    edges = []
    for device in ccc.devices:
        ends = (_node(device.drain), _node(device.source))
        if other in ends or ends[0] == ends[1]:
            continue
        edges.append((ends[0], ends[1], _conduction(device)))
    terminals = (net, rail)

    while True:

        # Dead ends
        degree = Counter(end for edge in edges for end in edge[:2])
        kept = [edge for edge in edges
                if all(degree[end] > 1 or end in terminals for end in edge[:2])]
        if len(kept) != len(edges):
            edges = kept
            continue

        # Parallel pairs
        groups: dict[frozenset, list] = {}
        for edge in edges:
            groups.setdefault(frozenset(edge[:2]), []).append(edge)
        if len(groups) != len(edges):
            edges = [(group[0][0], group[0][1], combine("or", [edge[2] for edge in group]))
                     for group in groups.values()]
            continue

        # Series chains
        inner = next((node for node, count in degree.items()
                      if count == 2 and node not in terminals), None)
        if inner is None:
            break
        pair = [edge for edge in edges if inner in edge[:2]]
        ends = [edge[1] if edge[0] == inner else edge[0] for edge in pair]
        edges = [edge for edge in edges if inner not in edge[:2]]
        edges.append((ends[0], ends[1], combine("and", [edge[2] for edge in pair])))

    if not edges:
        return FALSE
    if len(edges) == 1 and set(edges[0][:2]) == set(terminals):
        return edges[0][2]
    return None


def net_expression(ccc: Ccc, net: str):
    pull_down = series_parallel(ccc, net, "VSS")
    if pull_down is not None:
        return negate(pull_down)
    return series_parallel(ccc, net, "VDD")


# ------------------------------------------------------------------------------
# Minimal sum of products
# ------------------------------------------------------------------------------

def _prime_implicants(minterms: list[int], width: int) -> list[tuple[int, int]]:
    current = {(term, 0) for term in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for (value_a, mask_a), (value_b, mask_b) in itertools.combinations(sorted(current), 2):
            if mask_a != mask_b:
                continue
            difference = value_a ^ value_b
            if difference and difference & (difference - 1) == 0:
                merged.add((value_a & ~difference, mask_a | difference))
                used.update({(value_a, mask_a), (value_b, mask_b)})
        primes |= current - used
        current = merged
    return sorted(primes)


def _covers(implicant: tuple[int, int], minterm: int) -> bool:
    value, mask = implicant
    return (minterm & ~mask) == value


def minimal_sop(table: tuple, pins: list[str]) -> str:
    width = len(pins)
    minterms = [index for index, value in enumerate(table) if value == 1]
    if not minterms:
        return "0"
    if len(minterms) == len(table):
        return "1"
    primes = _prime_implicants(minterms, width)

    def literals(implicant):
        return width - bin(implicant[1]).count("1")

    best = None
    for size in range(1, len(primes) + 1):
        for choice in itertools.combinations(primes, size):
            if all(any(_covers(implicant, term) for implicant in choice) for term in minterms):
                cost = sum(literals(implicant) for implicant in choice)
                if best is None or cost < best[0]:
                    best = (cost, choice)
        if best is not None:
            break

    products = []
    for value, mask in best[1]:
        factors = []
        for position, pin in enumerate(pins):
            bit = 1 << (width - 1 - position)
            if not mask & bit:
                factors.append(pin if value & bit else f"!{pin}")
        products.append(factors)
    if len(products) == 1:
        return "&".join(products[0])
    return "|".join(f"({'&'.join(factors)})" if len(factors) > 1 else factors[0]
                    for factors in products)


# ------------------------------------------------------------------------------
# Parity form
# ------------------------------------------------------------------------------

def parity_form(table: tuple, pins: list[str]) -> str | None:
    """"(A^B)" or "!(A^B)" when the table is the parity of two or more pins, else None."""
    width = len(pins)

    def bit(index, position):
        return (index >> (width - 1 - position)) & 1

    support = [position for position in range(width)
               if any(table[index] != table[index ^ (1 << (width - 1 - position))]
                      for index in range(len(table)))]
    if len(support) < 2:
        return None
    parity = [sum(bit(index, position) for position in support) % 2 for index in range(len(table))]
    text = "^".join(pins[position] for position in support)
    if list(table) == parity:
        return f"({text})"
    if list(table) == [1 - value for value in parity]:
        return f"!({text})"
    return None


# ------------------------------------------------------------------------------
# Cell functions
# ------------------------------------------------------------------------------

def _resolve(net: str, drivers: dict[str, Ccc], pins: list[str], seen: tuple = ()):
    if net in pins:
        return ("pin", net)
    if net in seen:
        raise FunctionError(f"net {net} depends on itself")
    expression = net_expression(drivers[net], net)
    if expression is None:
        return None
    meaning = {}
    for name in names(expression):
        if name not in pins:
            inner = _resolve(name, drivers, pins, seen + (net,))
            if inner is None:
                return None
            meaning[name] = inner
    return substitute(expression, meaning)


def output_functions(subckt: Subckt, cccs: list[Ccc] | None = None,
                     tables: dict[str, tuple] | None = None) -> dict[str, str]:
    cccs = build_cccs(subckt) if cccs is None else cccs
    tables = truth_tables(subckt, cccs) if tables is None else tables
    pins = subckt.inputs()
    drivers = driver_map(cccs)

    functions = {}
    for output in subckt.outputs():
        table = tables[output]
        if FLOAT in table:
            floating = [index for index, value in enumerate(table) if value == FLOAT]
            raise FunctionError(
                f"{subckt.name}: output {output} floats for {len(floating)} input assignments; "
                f"three-state outputs have no single function")

        # An XOR is written as such, as the kit does. Otherwise the series-parallel
        # form is kept only when it matches the switch-level table.
        text = parity_form(table, pins)
        if text is None:
            expression = _resolve(output, drivers, pins)
            text = render(order(expression, pins)) if expression is not None else None
        if text is None or boolean.truth_table(text, pins) != table:
            text = minimal_sop(table, pins)

        stray = [name for name in boolean.pins(text) if name not in pins]
        if stray:
            raise FunctionError(f"{subckt.name}: function {text!r} of {output} names non-pins {stray}")
        functions[output] = text
    return functions
