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
    found = {edge: float(value) * header.capacitance_scale for edge, value in values.items()}
    for edge in ("rise", "fall"):
        ends = pin[f"{edge}_capacitance_range"]
        if ends is None:
            continue
        try:
            low, high = (float(value) * header.capacitance_scale for value in ends)
        except (TypeError, ValueError) as error:
            raise LibertyError(f"{path}: {cell} pin {_text(pin.args[0])} {edge}_capacitance_range "
                               f"is not two numbers") from error
        if not 0 < low <= high:
            raise LibertyError(f"{path}: {cell} pin {_text(pin.args[0])} {edge}_capacitance_range "
                               f"({low:.4g}, {high:.4g}) F is not a range")
        found[f"{edge}_range"] = (low, high)
    return found


def read_written(path, header, when: bool = False) -> tuple:
    """Per cell, {pin: {"rise": F, "fall": F}} with "rise_range" and "fall_range" where written, and
    per arc (cell, pin, output) its default timing tables, or with when, per (cell, pin, output,
    when) every timing group's tables ("" for the default group)."""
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
                condition = "" if timing["when"] is None else _text(timing["when"])
                if condition and not when:
                    continue
                key = (name, _text(timing["related_pin"]), pin_name) + ((condition,) if when else ())
                if key in arcs:
                    raise LibertyError(f"{path}: {name} has two timing groups {' '.join(key[1:])}")
                arcs[key] = _tables(path, name, timing, templates, header)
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


# ------------------------------------------------------------------------------
# POCV sigma tables
# ------------------------------------------------------------------------------

SIGMA_TYPES = ("early", "late")


def read_sigma(path, header) -> dict:
    """(cell, pin, output, when) -> {"slews", "loads", and per kind {sigma_type: table (s)}} of every timing
    group that holds ocv_sigma tables. Such a group holds both delay kinds, and each kind it holds has both
    sigma types."""
    library = _parsed(path)
    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[_text(template.args[0])] = (template.get_array("index_1")[0] * header.time_scale,
                                             template.get_array("index_2")[0] * header.capacitance_scale)
    found = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                groups = [group for kind in KINDS for group in timing.get_groups(f"ocv_sigma_{kind}")]
                if not groups:
                    continue
                when = _text(timing["when"]) if timing["when"] is not None else ""
                label = f"{name} {_text(timing['related_pin'])}->{_text(pin.args[0])}" + (f" when {when}" if when else "")
                entry = {}
                for kind in KINDS:
                    tables = {}
                    for group in timing.get_groups(f"ocv_sigma_{kind}"):
                        sigma_type = _text(group["sigma_type"]) if group["sigma_type"] is not None else ""
                        if sigma_type not in SIGMA_TYPES or sigma_type in tables:
                            raise LibertyError(f"{path}: {label} ocv_sigma_{kind} has sigma_type "
                                               f"{sigma_type or 'none'} twice or out of {SIGMA_TYPES}")
                        slews, loads, values = _sigma_values(path, label, kind, group, templates, header)
                        tables[sigma_type] = values
                        entry.setdefault("axes", set()).add((tuple(slews), tuple(loads)))
                    if not tables and kind.endswith("_transition"):
                        continue
                    if set(tables) != set(SIGMA_TYPES):
                        raise LibertyError(f"{path}: {label} has ocv_sigma_{kind} for {sorted(tables) or 'no'} "
                                           f"sigma types, not early and late")
                    entry[kind] = tables
                axes = entry.pop("axes")
                if len(axes) != 1:
                    raise LibertyError(f"{path}: {label} sigma tables have different indexes")
                slews, loads = axes.pop()
                entry["slews"], entry["loads"] = list(slews), list(loads)
                found[(name, _text(timing["related_pin"]), _text(pin.args[0]), when)] = entry
    return found


def _sigma_values(path, label: str, kind: str, group, templates: dict, header) -> tuple:
    template = _text(group.args[0])
    if template not in templates:
        raise LibertyError(f"{path}: {label} ocv_sigma_{kind} names the unknown template {template}")
    slews, loads = templates[template]
    if group["index_1"] is not None:
        slews = group.get_array("index_1")[0] * header.time_scale
    if group["index_2"] is not None:
        loads = group.get_array("index_2")[0] * header.capacitance_scale
    try:
        values = np.asarray(group.get_array("values"), dtype=float) * header.time_scale
    except ValueError as error:
        raise LibertyError(f"{path}: {label} ocv_sigma_{kind} values could not be read: {error}") from error
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{path}: {label} ocv_sigma_{kind} is {values.shape}, its index {len(slews)}x{len(loads)}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LibertyError(f"{path}: {label} ocv_sigma_{kind} holds a value that is not a positive number")
    return slews, loads, values


# ------------------------------------------------------------------------------
# AOCV depth derates
# ------------------------------------------------------------------------------

DERATE_EDGES  = ("rise", "fall")
DERATE_SENSES = ("early", "late")


def read_derates(path) -> dict:
    """cell -> (edge, sense) -> derates at depths 1 to 8, from the ocv_derate group each cell names."""
    library = _parsed(path)
    templates = {}
    for template in library.get_groups("ocv_table_template"):
        name = _text(template.args[0])
        if _text(template["variable_1"]) != "path_depth" or template["variable_2"] is not None:
            raise LibertyError(f"{path}: ocv_table_template {name} is not a table over path_depth alone")
        templates[name] = [float(value) for value in template.get_array("index_1")[0]]
    groups = {}
    for group in library.get_groups("ocv_derate"):
        name = _text(group.args[0])
        factors = {}
        for table in group.get_groups("ocv_derate_factors"):
            template = _text(table.args[0])
            edge, sense = _text(table["rf_type"]), _text(table["derate_type"])
            where = f"{path}: ocv_derate {name}"
            if template not in templates:
                raise LibertyError(f"{where} names the unknown template {template}")
            if templates[template] != [float(depth) for depth in range(1, 9)]:
                raise LibertyError(f"{where}: template {template} has depths {templates[template]}, not 1 to 8")
            if edge not in DERATE_EDGES or sense not in DERATE_SENSES:
                raise LibertyError(f"{where}: rf_type {edge!r} and derate_type {sense!r} must name one edge "
                                   f"and one sense")
            if _text(table["path_type"]) != "clock_and_data":
                raise LibertyError(f"{where}: path_type {_text(table['path_type'])!r} is not clock_and_data")
            if (edge, sense) in factors:
                raise LibertyError(f"{where} holds {edge} {sense} twice")
            try:
                values = [float(value) for value in table.get_array("values")[0]]
            except (ValueError, IndexError, TypeError) as error:
                raise LibertyError(f"{where} {edge} {sense} values could not be read: {error}") from error
            if len(values) != len(templates[template]):
                raise LibertyError(f"{where} {edge} {sense}: {len(values)} values for 8 depths")
            factors[edge, sense] = values
        groups[name] = factors

    found = {}
    for cell in library.get_groups("cell"):
        if cell["ocv_derate_group"] is None:
            continue
        name, group = _text(cell.args[0]), _text(cell["ocv_derate_group"])
        if group not in groups:
            raise LibertyError(f"{path}: {name} names the ocv_derate group {group}, which the library lacks")
        found[name] = groups[group]
    return found
