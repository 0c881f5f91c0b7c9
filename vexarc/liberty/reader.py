# ==============================================================================
# reader.py  Pin capacitances and driver tables of a written Liberty
# ==============================================================================

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from vexarc.characterise.capacitance import DriverTables
from vexarc.characterise.nominal import KINDS
from vexarc.kit.reference import liberty_text as _text


class LibertyError(Exception):
    pass


def _parsed(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path} could not be read: {error}") from error


def pin_capacitances(library, header, cells, source: str) -> dict:
    """Per listed cell of a parsed library, {pin: {"rise": F, "fall": F}} of its input pins."""
    found = {_text(cell.args[0]): cell for cell in library.get_groups("cell")}
    missing = [name for name in cells if name not in found]
    if missing:
        raise LibertyError(f"{source} has no cell {', '.join(missing)}")
    return {name: {_text(pin.args[0]): _capacitance(source, name, pin, header)
                   for pin in found[name].get_groups("pin") if _text(pin["direction"]) == "input"}
            for name in cells}


def _capacitance(path, cell: str, pin, header) -> dict:
    values = {edge: pin[f"{edge}_capacitance"] for edge in ("rise", "fall")}
    if any(value is None for value in values.values()):
        raise LibertyError(f"{path}: {cell} pin {_text(pin.args[0])} lacks rise or fall capacitance")
    return {edge: float(value) * header.capacitance_scale for edge, value in values.items()}


def read_written(path, header) -> tuple:
    """Per cell, {pin: {"rise": F, "fall": F}}, and per arc (cell, pin, output) its default timing tables."""
    library = _parsed(path)

    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[_text(template.args[0])] = (template.get_array("index_1")[0] * header.time_scale,
                                             template.get_array("index_2")[0] * header.capacitance_scale)

    capacitances, arcs = {}, {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        pins = capacitances.setdefault(name, {})
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            if _text(pin["direction"]) == "input":
                pins[pin_name] = _capacitance(path, name, pin, header)
            for timing in pin.get_groups("timing"):
                if timing["when"] is not None:
                    continue
                arcs[(name, _text(timing["related_pin"]), pin_name)] = _tables(path, name, timing, templates, header)
    return capacitances, arcs


def _tables(path, cell: str, timing, templates: dict, header) -> DriverTables:
    tables, used = {}, set()
    for kind in KINDS:
        groups = timing.get_groups(kind)
        if len(groups) != 1:
            raise LibertyError(f"{path}: {cell} has {len(groups)} {kind} tables in one timing group")
        template = _text(groups[0].args[0])
        if template not in templates:
            raise LibertyError(f"{path}: {cell} {kind} names the unknown template {template}")
        # a table's own index overrides its template's
        slews, loads = templates[template]
        if groups[0]["index_1"] is not None:
            slews = groups[0].get_array("index_1")[0] * header.time_scale
        if groups[0]["index_2"] is not None:
            loads = groups[0].get_array("index_2")[0] * header.capacitance_scale
        try:
            values = np.asarray(groups[0].get_array("values"), dtype=float) * header.time_scale
        except ValueError as error:
            raise LibertyError(f"{path}: {cell} {kind} values could not be read: {error}") from error
        if values.shape != (len(slews), len(loads)):
            raise LibertyError(f"{path}: {cell} {kind} is {values.shape}, its index {len(slews)}x{len(loads)}")
        tables[kind] = values
        used.add((tuple(slews), tuple(loads)))
    if len(used) != 1:
        raise LibertyError(f"{path}: {cell} tables of one timing group have different indexes")
    slews, loads = used.pop()
    return DriverTables(list(slews), list(loads), tables)
