# ==============================================================================
# regime.py  Regime chain lines of one pin in OpenSTA
# ==============================================================================

from pathlib import Path

from vexarc.sta.pocv import _check_cell
from vexarc.sta.tools import ToolError, _run, log_sections, parse_path, template

TOP    = "regime_chain"
EDGES  = ("rise", "fall")
SENSES = {"late": "max", "early": "min"}


def regime_netlist(driver: tuple, cell: tuple, keys: list) -> str:
    """driver and cell: (name, pin, output, side); one line per key, every stage output a port.

    Line k starts at port a<k>, and stage i of it drives y<k>_<i>.
    """
    lines = sorted({key.number: key for key in keys}.items())
    ports, body = [], []
    for number, key in lines:
        source = f"a{number}"
        ports.append(source)
        into = source
        names = [driver] * (key.stages - 1) + [cell]
        for stage, (name, pin, output, side) in enumerate(names, 1):
            node = f"y{number}_{stage}"
            ports.append(node)
            ties = "".join(f", .{tied}(1'b{value})" for tied, value in sorted(side.items()))
            body.append(f"  {name} u{number}_{stage} (.{pin}({into}){ties}, .{output}({node}));")
            into = node
    inputs = [port for port in ports if port.startswith("a")]
    outputs = [port for port in ports if port.startswith("y")]
    return "\n".join([f"module {TOP} ({', '.join(ports)});",
                      f"  input {', '.join(inputs)};",
                      f"  output {', '.join(outputs)};"] + body + ["endmodule"]) + "\n"


def _name(number: int, slew_index: int, launch: str, sense: str) -> str:
    return f"line{number}_slew{slew_index}_{launch}_{sense}"


def time_regime(library, driver: tuple, cell: tuple, keys: list, slews: list, pin_load: float, folder,
                time_scale: float, capacitance_scale: float) -> dict:
    """(line number, slew, launch edge, stage) -> (early, late) arrival at that stage's output (s)."""
    library, folder = Path(library).resolve(), Path(folder)
    for name, pin, output, side in (driver, cell):
        _check_cell(library, name, pin, output, side)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.write_text(regime_netlist(driver, cell, keys))

    lines = sorted({key.number: key for key in keys}.items())
    loads = []
    for number, key in lines:
        loads.append(f"set_load {key.net / capacitance_scale:.9g} [get_ports y{number}_1]")
        loads.append(f"set_load {pin_load / capacitance_scale:.9g} [get_ports y{number}_{key.stages}]")
    reports = []
    for slew_index, slew in enumerate(slews):
        reports.append(f"set_input_transition {slew / time_scale:.9g} [all_inputs]")
        for number, key in lines:
            for launch in EDGES:
                for sense, path_delay in SENSES.items():
                    reports.append(f'puts "=== {_name(number, slew_index, launch, sense)}"')
                    reports.append(f"report_checks -{launch}_from [get_ports a{number}] "
                                   f"-to [get_ports y{number}_{key.stages}] -unconstrained -path_delay {path_delay} "
                                   "-format full -fields {input_pins slew} -digits 6")
    script = template("regime.tcl").substitute(library=library, netlist=netlist.name, top=TOP,
                                               loads="\n".join(loads), reports="\n".join(reports))
    (folder / f"{TOP}.tcl").write_text(script)
    log = _run(["sta", "-no_init", "-no_splash", "-exit", f"{TOP}.tcl"], folder, f"{TOP}.log")
    source = folder / f"{TOP}.log"

    sections = log_sections(log, source)

    found = {}
    for slew_index, slew in enumerate(slews):
        for number, key in lines:
            for launch in EDGES:
                arrivals = {}
                for sense in SENSES:
                    name = _name(number, slew_index, launch, sense)
                    if name not in sections:
                        raise ToolError(f"{source}: OpenSTA printed no report {name}")
                    arrivals[sense] = stage_arrivals(name, sections[name], number, key.stages, launch, cell[2],
                                                     driver[2], time_scale)
                for stage in range(1, key.stages + 1):
                    found[number, slew, launch, stage] = (arrivals["early"][stage - 1], arrivals["late"][stage - 1])
    return found


def stage_arrivals(name: str, text: str, number: int, stages: int, launch: str, cell_output: str,
                   driver_output: str, time_scale: float) -> list:
    """Arrival at each stage output of one reported path, stage 1 first."""
    path = parse_path(name, text, time_scale)
    if path.launch.pin != f"a{number}" or path.launch.edge != launch:
        raise ToolError(f"{name}: the path starts {path.launch.edge} at {path.launch.pin}, not {launch} at a{number}")
    arrivals = []
    for stage in range(1, stages + 1):
        output = cell_output if stage == stages else driver_output
        pin = f"u{number}_{stage}/{output}"
        found = [point for point in path.points if point.pin == pin]
        if len(found) != 1:
            raise ToolError(f"{name}: the path passes {pin} {len(found)} times, not once")
        arrivals.append(found[0].time)
    return arrivals
