# ==============================================================================
# reference.py  Combinational timing arcs of the kit Liberty
# ==============================================================================

from __future__ import annotations

from dataclasses import dataclass

from vexarc.kit.header import parsed_liberty
from vexarc.kit.paths import KitError

COMBINATIONAL = {"", "combinational"}      # no timing_type means combinational


@dataclass(frozen=True)
class KitArc:
    cell: str
    output: str
    pin: str                           # related pin
    sense: str
    when: str                          # "" for the default group
    function: str                      # output function, "" when absent
    inputs: tuple                      # input pins of the cell, in Liberty order


def liberty_text(value) -> str:
    if value is None:
        return ""
    return str(getattr(value, "value", value)).strip('"').strip()


# ------------------------------------------------------------------------------
# Timing groups of one cell
# ------------------------------------------------------------------------------

def cell_arcs(cell) -> list[KitArc]:
    name = liberty_text(cell.args[0])
    pins = cell.get_groups("pin")
    inputs = tuple(liberty_text(pin.args[0]) for pin in pins if liberty_text(pin["direction"]) == "input")

    arcs = []
    for pin in pins:
        output = liberty_text(pin.args[0])
        function = liberty_text(pin["function"])
        for timing in pin.get_groups("timing"):
            if liberty_text(timing["timing_type"]) not in COMBINATIONAL:
                continue
            related = liberty_text(timing["related_pin"]).split()
            sense = liberty_text(timing["timing_sense"])
            if not related or not sense:
                raise KitError(f"{name} pin {output}: timing group without related_pin or timing_sense")
            when = liberty_text(timing["when"])
            arcs += [KitArc(name, output, item, sense, when, function, inputs) for item in related]
    return arcs


def library_arcs(library, cells=None, source: str = "Liberty") -> dict[str, list[KitArc]]:
    found = {liberty_text(cell.args[0]): cell for cell in library.get_groups("cell")}
    names = list(found) if cells is None else list(cells)
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{source} has no cell {', '.join(missing)}")
    return {name: cell_arcs(found[name]) for name in names}


def kit_arcs(path, cells) -> dict[str, list[KitArc]]:
    return library_arcs(parsed_liberty(str(path)), cells, f"kit Liberty {path}")
