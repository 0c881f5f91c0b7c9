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

def _value(node, values: dict) -> int:
    kind = node.data
    children = node.children

    if kind == "pin":
        name = str(children[0])
        if name not in values:
            raise BooleanError(f"no value given for pin {name}")
        return 1 if values[name] else 0
    if kind == "constant":
        return int(str(children[0]))
    if kind == "not_op":
        return 1 - _value(children[0], values)

    left, right = _value(children[0], values), _value(children[-1], values)
    if kind == "or_op":
        return left | right
    if kind == "and_op":
        return left & right
    if kind == "xor_op":
        return left ^ right
    raise BooleanError(f"unexpected node {kind}")


def evaluate(expr: str, values: dict[str, int]) -> int:
    return _value(parse(expr), values)


def truth_table(expr: str, pins_in_order) -> tuple:
    """Output for every assignment of pins_in_order, the first pin being the most significant bit."""
    names = list(pins_in_order)
    unknown = [name for name in pins(expr) if name not in names]
    if unknown:
        raise BooleanError(f"{expr!r} uses pins {unknown} outside {names}")
    tree = parse(expr)
    return tuple(_value(tree, dict(zip(names, bits)))
                 for bits in itertools.product((0, 1), repeat=len(names)))
