# ==============================================================================
# aocv.py  Depth table playback on a cell chain in OpenSTA
# ==============================================================================

from pathlib import Path

from vexarc.sta.pocv import _check_cell, parse_quantile
from vexarc.sta.tools import ToolError, _run, log_sections, parse_path, template

TOP     = "aocv_chain"
LAUNCH  = "n0"
EDGES   = ("rise", "fall")
SENSES  = {"late": "max", "early": "min"}


def chain_netlist(cell: str, pin: str, output: str, side: dict, depth: int, load_copy: bool = False) -> str:
    """Stage k drives the next stage's pin through an output port, so every stage output is a path end.

    load_copy puts one more copy of the cell on the last stage output, its own output left open.
    """
    ports = [LAUNCH] + [f"y{stage}" for stage in range(1, depth + 1)]
    ties = "".join(f", .{name}(1'b{value})" for name, value in sorted(side.items()))
    lines = [f"module {TOP} ({', '.join(ports)});",
             f"  input {LAUNCH};",
             f"  output {', '.join(ports[1:])};"]
    if load_copy:
        lines.append("  wire spare;")
    for stage in range(1, depth + 1):
        lines.append(f"  {cell} u{stage} (.{pin}({ports[stage - 1]}){ties}, .{output}({ports[stage]}));")
    if load_copy:
        lines.append(f"  {cell} u{depth + 1} (.{pin}({ports[depth]}){ties}, .{output}(spare));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _report(name: str, depth: int, launch: str, sense: str) -> str:
    return (f'puts "=== {name}"\n'
            f"report_checks -{launch}_from [get_ports {LAUNCH}] -to [get_ports y{depth}] -unconstrained "
            f"-path_delay {SENSES[sense]} -format full -fields {{input_pins slew}} -digits 6")


def _path(name: str, text: str, cell: str, depth: int, launch: str, time_scale: float):
    path = parse_path(name, text, time_scale)
    if path.launch.edge != launch or path.launch.pin != LAUNCH:
        raise ToolError(f"{name}: the path starts {path.launch.edge} at {path.launch.pin}, not {launch} at {LAUNCH}")
    if path.end.pin != f"y{depth}":
        raise ToolError(f"{name}: the path ends at {path.end.pin}, not y{depth}")
    stages = path.stages
    if [instance for instance, _, _ in stages] != [f"u{stage}" for stage in range(1, depth + 1)]:
        raise ToolError(f"{name}: the path runs through {[instance for instance, _, _ in stages]}, "
                        f"not the first {depth} stages")
    if any(kind not in (cell, "in", "out") for kind in (point.kind for point in path.points)):
        raise ToolError(f"{name}: the path holds a cell other than {cell}")
    return path


def derate_lines(table: dict, depth: int, arc_sense: str) -> list:
    """set_timing_derate commands that put each output edge's table value on the arcs with that output edge.

    OpenSTA 3.1.0 keys a cell delay derate by the edge at the arc's input
    (Search::timingDerate takes arc->fromEdge for cell delays), so on an
    inverting arc the fall table is set as the -rise derate.
    """
    if arc_sense not in ("positive_unate", "negative_unate"):
        raise ToolError(f"a chain of {arc_sense} arcs has no one output edge per input edge")
    lines = []
    for into in EDGES:
        out = into if arc_sense == "positive_unate" else ("fall" if into == "rise" else "rise")
        for sense in SENSES:
            lines.append(f"set_timing_derate -cell_delay -{into} -{sense} {table[out, sense][depth - 1]:.9g}")
    return lines


def time_chain(library, cell: str, pin: str, output: str, side: dict, arc_sense: str, depth: int, slew: float,
               extra: float, table: dict | None, folder, time_scale: float, capacitance_scale: float,
               mode: str = "scalar", load_copy: bool = False) -> dict:
    """(kind, depth, launch, sense) -> TimedPath to each stage output, with the quantile under ("quantile",).

    kind "nominal" is timed without derates; with a table, kind "derated" is timed
    at each depth with every cell arc derated by the table of its own output edge
    at that depth, early on min paths and late on max paths. mode is OpenSTA's
    sta_pocv_mode, so "normal" applies the library's ocv_sigma tables.
    """
    library, folder = Path(library).resolve(), Path(folder)
    _check_cell(library, cell, pin, output, side)
    if mode not in ("scalar", "normal"):
        raise ToolError(f"OpenSTA POCV mode {mode!r} is neither scalar nor normal")
    if table is not None:
        for edge in EDGES:
            for sense in SENSES:
                if len(table.get((edge, sense), [])) < depth:
                    raise ToolError(f"{cell}: no {edge} {sense} derates for {depth} depths")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.write_text(chain_netlist(cell, pin, output, side, depth, load_copy))

    kinds = ["nominal"] + ([] if table is None else ["derated"])
    nominal, derated = [], []
    for stage in range(1, depth + 1):
        for launch in EDGES:
            for sense in SENSES:
                nominal.append(_report(f"nominal_{stage}_{launch}_{sense}", stage, launch, sense))
    if table is not None:
        for stage in range(1, depth + 1):
            derated.append(f"# depth {stage}")
            derated += derate_lines(table, stage, arc_sense)
            for launch in EDGES:
                for sense in SENSES:
                    derated.append(_report(f"derated_{stage}_{launch}_{sense}", stage, launch, sense))

    script = template("aocv.tcl").substitute(mode=mode, library=library, netlist=netlist.name, top=TOP,
                                             launch=LAUNCH, slew=f"{slew / time_scale:.9g}",
                                             extra=f"{extra / capacitance_scale:.9g}",
                                             outputs=" ".join(f"y{stage}" for stage in range(1, depth + 1)),
                                             nominal="\n".join(nominal), derated="\n".join(derated))
    (folder / f"{TOP}_{mode}.tcl").write_text(script)
    log = _run(["sta", "-no_init", "-no_splash", "-exit", f"{TOP}_{mode}.tcl"], folder, f"{TOP}_{mode}.log")
    source = folder / f"{TOP}_{mode}.log"

    sections = log_sections(log, source)

    found = {("quantile",): parse_quantile(sections.get("quantile", ""))}
    for kind in kinds:
        for stage in range(1, depth + 1):
            for launch in EDGES:
                for sense in SENSES:
                    name = f"{kind}_{stage}_{launch}_{sense}"
                    if name not in sections:
                        raise ToolError(f"{source}: OpenSTA printed no report {name}")
                    found[kind, stage, launch, sense] = _path(name, sections[name], cell, stage, launch, time_scale)
    return found


def playback(library, cell: str, pin: str, output: str, side: dict, arc_sense: str, depth: int, slew: float,
             extra: float, table: dict, folder, time_scale: float, capacitance_scale: float) -> dict:
    """(depth, launch, sense) -> (nominal, derated) arrival at each stage output (s).

    table: (output edge, sense) -> derates at depths 1 to depth.
    """
    timed = time_chain(library, cell, pin, output, side, arc_sense, depth, slew, extra, table, folder, time_scale,
                       capacitance_scale)
    return {(stage, launch, sense): (timed["nominal", stage, launch, sense].arrival,
                                     timed["derated", stage, launch, sense].arrival)
            for stage in range(1, depth + 1) for launch in EDGES for sense in SENSES}
