# ==============================================================================
# regime.py  Regime chain lines of one pin in OpenSTA
# ==============================================================================

from vexarc.sta.chains import instance, module, path_arrivals, time_lines

TOP = "regime_chain"


def regime_netlist(driver: tuple, cell: tuple, keys: list) -> str:
    """driver and cell: (name, pin, output, side); one line per key, every stage output a port.

    Line k starts at port a<k>, and stage i of it drives y<k>_<i>.
    """
    ports, body = [], []
    for number, key in sorted({key.number: key for key in keys}.items()):
        source = f"a{number}"
        ports.append(source)
        into = source
        for stage, each in enumerate([driver] * (key.stages - 1) + [cell], 1):
            node = f"y{number}_{stage}"
            ports.append(node)
            body.append(instance(each, f"u{number}_{stage}", into, node))
            into = node
    return module(TOP, ports, body)


def stage_pins(number: int, stages: int, cell_output: str, driver_output: str) -> list:
    """Output pin of every stage of line number, stage 1 first."""
    return [f"u{number}_{stage}/{cell_output if stage == stages else driver_output}"
            for stage in range(1, stages + 1)]


def time_regime(library, driver: tuple, cell: tuple, keys: list, slews: list, pin_load: float, folder,
                time_scale: float, capacitance_scale: float) -> dict:
    """(line number, slew, launch edge, stage) -> (early, late) arrival at that stage's output (s)."""
    lines = sorted({key.number: key for key in keys}.items())
    loads = []
    for number, key in lines:
        loads.append(f"set_load {key.net / capacitance_scale:.9g} [get_ports y{number}_1]")
        loads.append(f"set_load {pin_load / capacitance_scale:.9g} [get_ports y{number}_{key.stages}]")
    timed = {number: (f"y{number}_{key.stages}",
                      list(zip(key.nodes, stage_pins(number, key.stages, cell[2], driver[2]))))
             for number, key in lines}
    return time_lines(library, (driver, cell), TOP, "regime.tcl", regime_netlist(driver, cell, keys), loads, timed,
                      slews, folder, time_scale)


def stage_arrivals(name: str, text: str, number: int, stages: int, launch: str, cell_output: str,
                   driver_output: str, time_scale: float) -> list:
    """Arrival at each stage output of one reported path, stage 1 first."""
    return path_arrivals(name, text, f"a{number}", launch, stage_pins(number, stages, cell_output, driver_output),
                         time_scale)
