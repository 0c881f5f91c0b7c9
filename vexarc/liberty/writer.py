# ==============================================================================
# writer.py  Liberty writer in Liberty's own names
# ==============================================================================

from pathlib import Path

import numpy as np

from vexarc.logic.boolean import sdf_condition
from vexarc.liberty.aocv import DEPTHS, EDGES, SENSES, value_text
from vexarc.spice.edge import EDGE

INDENT = "  "


def _numbers(values, scale: float) -> str:
    return ", ".join(f"{value / scale:.6g}" for value in values)


def _lookup(name: str, template: str, slews, loads, table, scale_time: float, scale_load: float, depth: int,
            attributes: tuple = ()) -> list:
    pad = INDENT * depth
    rows = [f'"{_numbers(row, scale_time)}"' for row in table]
    lines = [f"{pad}{name} ({template}) {{"]
    lines += [f"{pad}{INDENT}{key} : {value};" for key, value in attributes]
    lines += [f'{pad}{INDENT}index_1 ("{_numbers(slews, scale_time)}");',
              f'{pad}{INDENT}index_2 ("{_numbers(loads, scale_load)}");',
              f"{pad}{INDENT}values ( \\"]
    for k, row in enumerate(rows):
        ending = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f"{pad}{INDENT * 2}{row}{ending}")
    lines += [f"{pad}{INDENT});", f"{pad}}}"]
    return lines


def _table(kind: str, template: str, group, scale_time: float, scale_load: float, depth: int) -> list:
    return _lookup(kind, template, group.slews, group.loads, group.tables[kind], scale_time, scale_load, depth)


def template_name(cell: str) -> str:
    return f"delay_{cell}"


SIGMA_TYPES = ("early", "late")


def sigma_template(grid) -> str:
    return f"sigma_{len(grid.slews)}x{len(grid.loads)}"


def _sigma_tables(group, scale_time: float, scale_load: float, depth: int) -> list:
    """Both sigma types carry the one regression sigma, because the spread is taken as normal."""
    grid = group.sigma_grid
    if grid is None:
        raise ValueError(f"{group.label}: sigma tables without their grid")
    for kind, table in group.sigma.items():
        if np.shape(table) != (len(grid.slews), len(grid.loads)):
            raise ValueError(f"{group.label}: {kind} sigma table is {np.shape(table)}, its grid "
                             f"{len(grid.slews)}x{len(grid.loads)}")
    lines = []
    for kind in (kind for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                 if kind in group.sigma):
        for sigma_type in SIGMA_TYPES:
            lines += _lookup(f"ocv_sigma_{kind}", sigma_template(grid), grid.slews, grid.loads, group.sigma[kind],
                             scale_time, scale_load, depth, (("sigma_type", sigma_type),))
    return lines


WAVEFORM_TEMPLATE = "vexarc_input_edge"


def driver_waveform(header, shape=EDGE) -> list:
    """The decks' input edge as the library's default normalized_driver_waveform, one row a kit slew."""
    slews = [value * header.time_scale for value in header.delay_index_1]
    lower, upper = header.slew_lower["rise"] / 100, header.slew_upper["rise"] / 100
    shares = ", ".join(f"{share:.8g}" for share in shape.shares)
    rows = ['"' + ", ".join(f"{time / header.time_scale:.8g}"
                            for time, _ in shape.scaled(slew, lower, upper, header.slew_derate)) + '"'
            for slew in slews]
    index = _numbers(slews, header.time_scale)
    out = [f"{INDENT}lu_table_template ({WAVEFORM_TEMPLATE}) {{",
           f"{INDENT * 2}variable_1 : input_net_transition;",
           f"{INDENT * 2}variable_2 : normalized_voltage;",
           f'{INDENT * 2}index_1 ("{index}");',
           f'{INDENT * 2}index_2 ("{shares}");',
           f"{INDENT}}}",
           f"{INDENT}normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{",
           f'{INDENT * 2}index_1 ("{index}");',
           f'{INDENT * 2}index_2 ("{shares}");',
           f"{INDENT * 2}values ( \\"]
    out += [f"{INDENT * 3}{row}{', ' if k < len(rows) - 1 else ' '}\\" for k, row in enumerate(rows)]
    out += [f"{INDENT * 2});", f"{INDENT}}}"]
    return out


DEPTH_TEMPLATE = f"aocv_depth_{len(DEPTHS)}"


def derate_group(cell: str) -> str:
    return f"aocv_{cell}"


def _derate_groups(results: dict) -> list:
    """Library-level depth template and one ocv_derate group a cell, in the AOCV file's values."""
    cells = [result for result in results.values() if result.derates]
    if not cells:
        return []
    out = [f"{INDENT}ocv_table_template ({DEPTH_TEMPLATE}) {{",
           f"{INDENT * 2}variable_1 : path_depth;",
           f'{INDENT * 2}index_1 ("{", ".join(str(depth) for depth in DEPTHS)}");',
           f"{INDENT}}}"]
    for result in cells:
        out.append(f"{INDENT}ocv_derate ({derate_group(result.cell)}) {{")
        for edge in EDGES:
            for sense in SENSES:
                values = result.derates.get((edge, sense))
                if values is None or len(values) != len(DEPTHS):
                    raise ValueError(f"{result.cell}: no {edge} {sense} derates at {len(DEPTHS)} depths")
                out += [f"{INDENT * 2}ocv_derate_factors ({DEPTH_TEMPLATE}) {{",
                        f"{INDENT * 3}rf_type     : {edge};",
                        f"{INDENT * 3}derate_type : {sense};",
                        f"{INDENT * 3}path_type   : clock_and_data;",
                        f'{INDENT * 3}values ("{", ".join(value_text(value) for value in values)}");',
                        f"{INDENT * 2}}}"]
        out.append(f"{INDENT}}}")
    return out


def library_text(name: str, header, corner, results: dict, record: dict, left_out: list,
                 sigma_source: str = "", derate_source: str = "", purpose: str = "", stages: tuple = ()) -> str:
    """stages: lines on the stages that were not run at this corner, for the header comment."""
    time_scale = header.time_scale
    load_scale = header.capacitance_scale
    notes = [f"Generated by {record['command']} from the kit SPICE netlists; do not edit.",
             f"Run: configuration {record['configuration']}, commit {record['commit']}, started {record['started']}.",
             f"Corner {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temperature:g} C.",
             f"Input edge of every deck: {EDGE.name}, given below as normalized_driver_waveform."]
    if purpose:
        notes.append(purpose)
    notes += list(stages)
    if corner.reference is None:
        notes.append(f"The kit has no library at this corner; units, thresholds and limits follow "
                     f"{corner.conventions}.")
    if corner.extrapolated:
        notes.append(f"Model extrapolation: {corner.temperature:g} C lies outside the qualified -40 C to 125 C.")
    if sigma_source:
        notes.append(f"POCV sigma: {sigma_source}.")
    if derate_source:
        notes.append(f"AOCV depth derates: {derate_source}.")
    for item in left_out:
        notes.append(f"Left out: {item}.")
    out = ["/*"] + [f" {line}" for line in notes] + ["*/", f"library ({name}) {{"]

    # header conventions
    load_value, load_unit = header.capacitive_load_unit
    attributes = [
        ("delay_model", "table_lookup"),
        ("time_unit", f'"{header.time_unit}"'),
        ("voltage_unit", f'"{header.voltage_unit}"'),
        ("current_unit", f'"{header.current_unit}"'),
        ("leakage_power_unit", f'"{header.leakage_power_unit}"'),
        ("pulling_resistance_unit", f'"{header.pulling_resistance_unit}"'),
        ("input_threshold_pct_rise", f"{header.input_threshold['rise']:g}"),
        ("input_threshold_pct_fall", f"{header.input_threshold['fall']:g}"),
        ("output_threshold_pct_rise", f"{header.output_threshold['rise']:g}"),
        ("output_threshold_pct_fall", f"{header.output_threshold['fall']:g}"),
        ("slew_lower_threshold_pct_rise", f"{header.slew_lower['rise']:g}"),
        ("slew_lower_threshold_pct_fall", f"{header.slew_lower['fall']:g}"),
        ("slew_upper_threshold_pct_rise", f"{header.slew_upper['rise']:g}"),
        ("slew_upper_threshold_pct_fall", f"{header.slew_upper['fall']:g}"),
        ("slew_derate_from_library", f"{header.slew_derate:g}"),
        ("nom_process", f"{header.nom_process:g}"),
        ("nom_temperature", f"{corner.temperature:g}"),
        ("nom_voltage", f"{corner.vdd:g}"),
        ("default_max_transition", f"{header.default_max_transition:g}"),
        ("default_max_capacitance", f"{header.default_max_capacitance:g}"),
        ("default_operating_conditions", corner.name),
    ]
    width = max(len(key) for key, _ in attributes)
    out.append(f"{INDENT}capacitive_load_unit ({load_value:g}, {load_unit});")
    out += [f"{INDENT}{key.ljust(width)} : {value};" for key, value in attributes]
    out += [f"{INDENT}operating_conditions ({corner.name}) {{",
            f"{INDENT * 2}process     : {header.nom_process:g};",
            f"{INDENT * 2}temperature : {corner.temperature:g};",
            f"{INDENT * 2}voltage     : {corner.vdd:g};",
            f"{INDENT}}}",
            f"{INDENT}voltage_map (VDD, {corner.vdd:g});",
            f"{INDENT}voltage_map (VSS, 0);"]

    # the input edge of every table, for tools that drive an input from it
    out += driver_waveform(header)

    # templates
    for cell, result in results.items():
        out += [f"{INDENT}lu_table_template ({template_name(cell)}) {{",
                f"{INDENT * 2}variable_1 : input_net_transition;",
                f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
                f'{INDENT * 2}index_1 ("{_numbers(result.grid.slews, time_scale)}");',
                f'{INDENT * 2}index_2 ("{_numbers(result.grid.loads, load_scale)}");',
                f"{INDENT}}}"]

    grids = {group.sigma_grid for result in results.values() for group in result.groups
             if group.sigma and group.sigma_grid is not None}
    if len(grids) > 1:
        raise ValueError("sigma tables of one library must share one grid")
    for grid in grids:
        out += [f"{INDENT}lu_table_template ({sigma_template(grid)}) {{",
                f"{INDENT * 2}variable_1 : input_net_transition;",
                f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
                f'{INDENT * 2}index_1 ("{_numbers(grid.slews, time_scale)}");',
                f'{INDENT * 2}index_2 ("{_numbers(grid.loads, load_scale)}");',
                f"{INDENT}}}"]

    out += _derate_groups(results)

    for cell, result in results.items():
        out += _cell(result, time_scale, load_scale)
    out.append("}")
    return "\n".join(out) + "\n"


def _cell(result, time_scale: float, load_scale: float) -> list:
    logic = result.logic
    pad = INDENT * 2
    out = [f"{INDENT}cell ({result.cell}) {{",
           f"{pad}area : {result.area:.6g};",
           *([f"{pad}ocv_derate_group : {derate_group(result.cell)};"] if result.derates else []),
           f"{pad}pg_pin (VDD) {{",
           f"{pad}{INDENT}voltage_name : VDD;",
           f"{pad}{INDENT}pg_type      : primary_power;",
           f"{pad}}}",
           f"{pad}pg_pin (VSS) {{",
           f"{pad}{INDENT}voltage_name : VSS;",
           f"{pad}{INDENT}pg_type      : primary_ground;",
           f"{pad}}}"]
    for pin in logic.inputs:
        capacitance = result.capacitance[pin]
        rise, fall = capacitance["rise"] / load_scale, capacitance["fall"] / load_scale
        out += [f"{pad}pin ({pin}) {{",
                f"{pad}{INDENT}direction          : input;",
                f"{pad}{INDENT}related_power_pin  : VDD;",
                f"{pad}{INDENT}related_ground_pin : VSS;",
                f"{pad}{INDENT}capacitance        : {0.5 * (rise + fall):.6g};",
                f"{pad}{INDENT}rise_capacitance   : {rise:.6g};",
                f"{pad}{INDENT}fall_capacitance   : {fall:.6g};"]
        for edge, (low, high) in sorted(result.ranges.get(pin, {}).items(), key=lambda item: item[0] != "rise"):
            out.append(f"{pad}{INDENT}{edge}_capacitance_range ({low / load_scale:.6g}, {high / load_scale:.6g});")
        out.append(f"{pad}}}")
    for output in logic.outputs:
        out += [f"{pad}pin ({output}) {{",
                f"{pad}{INDENT}direction          : output;",
                f'{pad}{INDENT}function           : "{logic.functions[output]}";',
                f"{pad}{INDENT}related_power_pin  : VDD;",
                f"{pad}{INDENT}related_ground_pin : VSS;",
                f"{pad}{INDENT}max_capacitance    : {max(result.grid.loads) / load_scale:.6g};"]
        for group in (g for g in result.groups if g.output == output):
            out += [f"{pad}{INDENT}timing () {{",
                    f'{pad}{INDENT * 2}related_pin  : "{group.pin}";',
                    f"{pad}{INDENT * 2}timing_sense : {group.sense};",
                    f"{pad}{INDENT * 2}timing_type  : combinational;"]
            if group.when:
                # sdf_cond carries the condition into SDF, where arcs of one pin pair are otherwise one IOPATH
                out.append(f'{pad}{INDENT * 2}when         : "{group.when}";')
                out.append(f'{pad}{INDENT * 2}sdf_cond     : "{sdf_condition(group.when)}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += _table(kind, template_name(result.cell), group, time_scale, load_scale, 4)
            if group.sigma:
                out += _sigma_tables(group, time_scale, load_scale, 4)
            out.append(f"{pad}{INDENT}}}")
        out.append(f"{pad}}}")
    out.append(f"{INDENT}}}")
    return out


def write_library(path: Path, name: str, header, corner, results: dict, record: dict, left_out: list,
                  sigma_source: str = "", derate_source: str = "", purpose: str = "", stages: tuple = ()) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(name, header, corner, results, record, left_out, sigma_source, derate_source,
                                 purpose, stages))
    return path
