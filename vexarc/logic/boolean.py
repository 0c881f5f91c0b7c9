# ==============================================================================
# boolean.py  Liberty Boolean function parser and evaluator
# ==============================================================================

from __future__ import annotations

import itertools
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Tree
from lark.exceptions import UnexpectedInput


class BooleanError(ValueError):
    pass


@lru_cache(maxsize=1)
def _parser() -> Lark:
    grammar = Path(__file__).with_name("boolean.lark").read_text()
    return Lark(grammar, parser="lalr")


@lru_cache(maxsize=4096)
def parse(expr: str) -> Tree | Token:
    if not isinstance(expr, str) or not expr.strip():
        raise BooleanError(f"empty Boolean function: {expr!r}")
    try:
        return _parser().parse(expr)
    except UnexpectedInput as error:
        column = getattr(error, "column", "?")
        raise BooleanError(f"cannot parse Boolean function {expr!r} at column {column}") from None


def pins(expr: str) -> list[str]:
    found = []
    for token in parse(expr).scan_values(lambda value: isinstance(value, Token) and value.type == "PIN"):
        if str(token) not in found:
            found.append(str(token))
    return found


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

def evaluate(expr: str, values: dict[str, int]) -> int:
    return _bits(parse(expr), {name: 1 if value else 0 for name, value in values.items()}, 1)


def truth_table(expr: str, pins_in_order) -> tuple:
    """Output for every assignment of pins_in_order, the first pin being the most significant bit."""
    names = list(pins_in_order)
    unknown = [name for name in pins(expr) if name not in names]
    if unknown:
        raise BooleanError(f"{expr!r} uses pins {unknown} outside {names}")
    tree = parse(expr)
    return tuple(_bits(tree, dict(zip(names, bits)), 1)
                 for bits in itertools.product((0, 1), repeat=len(names)))


def _bits(node, values: dict, mask: int) -> int:
    kind = node.data
    children = node.children

    if kind == "pin":
        name = str(children[0])
        if name not in values:
            raise BooleanError(f"no value given for pin {name}")
        return values[name] & mask
    if kind == "constant":
        return mask if str(children[0]) == "1" else 0
    if kind == "not_op":
        return mask ^ _bits(children[0], values, mask)

    left, right = _bits(children[0], values, mask), _bits(children[-1], values, mask)
    if kind == "or_op":
        return left | right
    if kind == "and_op":
        return left & right
    if kind == "xor_op":
        return left ^ right
    raise BooleanError(f"unexpected node {kind}")


def evaluate_bits(expr: str, values: dict[str, int], mask: int) -> int:
    """The function over many assignments at once: bit k of each value and of the result is assignment k."""
    return _bits(parse(expr), values, mask)


# ------------------------------------------------------------------------------
# SDF conditions
# ------------------------------------------------------------------------------

def _condition(node, inside: str = "") -> str:
    kind = node.data
    children = node.children
    if kind == "pin":
        return f"{children[0]} == 1'b1"
    if kind == "constant":
        return f"1'b{children[0]}"
    if kind == "not_op" and children[0].data == "pin":
        return f"{children[0].children[0]} == 1'b0"
    if kind == "not_op":
        return f"!({_condition(children[0])})"
    operator = {"or_op": "||", "and_op": "&&", "xor_op": "^"}.get(kind)
    if operator is None:
        raise BooleanError(f"unexpected node {kind}")
    text = f"{_condition(children[0], kind)} {operator} {_condition(children[-1], kind)}"
    return f"({text})" if inside and inside != kind else text


def sdf_condition(expr: str) -> str:
    """A when condition written as an SDF COND expression, as Liberty's sdf_cond gives it."""
    return _condition(parse(expr))
