# ==============================================================================
# chains.py  OpenSTA runs shared by the regime and fan-out chains
# ==============================================================================

from pathlib import Path

from vexarc.sta.pocv import _check_cell
from vexarc.sta.tools import ToolError, _run, log_sections, parse_path, template

EDGES  = ("rise", "fall")
SENSES = {"late": "max", "early": "min"}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def instance(cell: tuple, name: str, into: str, node: str) -> str:
    """cell: (name, pin, output, side); side inputs are tied to constants."""
    kind, pin, output, side = cell
    ties = "".join(f", .{tied}(1'b{value})" for tied, value in sorted(side.items()))
    return f"  {kind} {name} (.{pin}({into}){ties}, .{output}({node}));"


def module(top: str, ports: list, body: list) -> str:
    """Ports named a* are inputs, every other port an output."""
    inputs = [port for port in ports if port.startswith("a")]
    outputs = [port for port in ports if not port.startswith("a")]
    return "\n".join([f"module {top} ({', '.join(ports)});",
                      f"  input {', '.join(inputs)};",
                      f"  output {', '.join(outputs)};"] + body + ["endmodule"]) + "\n"


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def report_name(number: int, slew_index: int, launch: str, sense: str) -> str:
    return f"line{number}_slew{slew_index}_{launch}_{sense}"


def time_lines(library, cells: tuple, top: str, script: str, netlist: str, loads: list, lines: dict,
               slews: list, folder, time_scale: float) -> dict:
    """lines: number -> (end port, [(node number, instance/pin), ...]) along the line from port a<number>.

    Returns (line number, slew, launch edge, node number) -> (early, late) arrival at that pin (s).
    """
    library, folder = Path(library).resolve(), Path(folder)
    for name, pin, output, side in cells:
        _check_cell(library, name, pin, output, side)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{top}.v").write_text(netlist)

    reports = []
    for slew_index, slew in enumerate(slews):
        reports.append(f"set_input_transition {slew / time_scale:.9g} [all_inputs]")
        for number, (end, _) in sorted(lines.items()):
            for launch in EDGES:
                for sense, path_delay in SENSES.items():
                    reports.append(f'puts "=== {report_name(number, slew_index, launch, sense)}"')
                    reports.append(f"report_checks -{launch}_from [get_ports a{number}] -to [get_ports {end}] "
                                   f"-unconstrained -path_delay {path_delay} -format full "
                                   "-fields {input_pins slew} -digits 6")
    text = template(script).substitute(library=library, netlist=f"{top}.v", top=top, loads="\n".join(loads),
                                       reports="\n".join(reports))
    (folder / f"{top}.tcl").write_text(text)
    log = _run(["sta", "-no_init", "-no_splash", "-exit", f"{top}.tcl"], folder, f"{top}.log")
    source = folder / f"{top}.log"
    sections = log_sections(log, source)

    found = {}
    for slew_index, slew in enumerate(slews):
        for number, (_, nodes) in sorted(lines.items()):
            pins = [pin for _, pin in nodes]
            for launch in EDGES:
                arrivals = {}
                for sense in SENSES:
                    name = report_name(number, slew_index, launch, sense)
                    if name not in sections:
                        raise ToolError(f"{source}: OpenSTA printed no report {name}")
                    arrivals[sense] = path_arrivals(name, sections[name], f"a{number}", launch, pins, time_scale)
                for index, (node, _) in enumerate(nodes):
                    found[number, slew, launch, node] = (arrivals["early"][index], arrivals["late"][index])
    return found


def path_arrivals(name: str, text: str, source: str, launch: str, pins: list, time_scale: float) -> list:
    """Arrival at each pin of one reported path, which must start with launch at port source."""
    path = parse_path(name, text, time_scale)
    if path.launch.pin != source or path.launch.edge != launch:
        raise ToolError(f"{name}: the path starts {path.launch.edge} at {path.launch.pin}, not {launch} at {source}")
    arrivals = []
    for pin in pins:
        found = [point for point in path.points if point.pin == pin]
        if len(found) != 1:
            raise ToolError(f"{name}: the path passes {pin} {len(found)} times, not once")
        arrivals.append(found[0].time)
    return arrivals
