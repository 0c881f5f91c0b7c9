# ==============================================================================
# fanout_chain.py  Fan-out chain lines of one pin in OpenSTA
# ==============================================================================

from vexarc.sta.chains import instance, module, time_lines

TOP = "fanout_chain"


def copy_node(number: int, level: int, copy: int) -> str:
    return f"y{number}_{level}_{copy}"


def fanout_chain_netlist(driver: tuple, cell: tuple, keys: list, fanout: int, depth: int) -> str:
    """driver and cell: (name, pin, output, side); one line per load, every copy's output a port.

    Line k starts at port a<k> into u<k>_0, which drives y<k>_0. Copy c of level l is u<k>_<l>_<c> and drives
    y<k>_<l>_<c>, and copy 0 feeds the next level.
    """
    ports, body = [], []
    for number in sorted({key.number for key in keys}):
        ports += [f"a{number}", f"y{number}_0"]
        body.append(instance(driver, f"u{number}_0", f"a{number}", f"y{number}_0"))
        into = f"y{number}_0"
        for level in range(1, depth + 1):
            for copy in range(fanout):
                node = copy_node(number, level, copy)
                ports.append(node)
                body.append(instance(cell, f"u{number}_{level}_{copy}", into, node))
            into = copy_node(number, level, 0)
    return module(TOP, ports, body)


def loaded_ports(number: int, fanout: int, depth: int) -> list:
    """Ports that carry the line's capacitor: the siblings of every level, and every copy of the last."""
    return [copy_node(number, level, copy) for level in range(1, depth + 1) for copy in range(fanout)
            if copy > 0 or level == depth]


def time_fanout_chain(library, driver: tuple, cell: tuple, keys: list, slews: list, fanout: int, depth: int,
                      folder, time_scale: float, capacitance_scale: float) -> dict:
    """(line number, slew, launch edge, level) -> (early, late) arrival at that level's main-path output (s).

    Level 0 is the driver's output.
    """
    lines = sorted({key.number: key for key in keys}.items())
    loads, timed = [], {}
    for number, key in lines:
        loads += [f"set_load {key.load / capacitance_scale:.9g} [get_ports {port}]"
                  for port in loaded_ports(number, fanout, depth)]
        pins = [(0, f"u{number}_0/{driver[2]}")] + [(level, f"u{number}_{level}_0/{cell[2]}")
                                                    for level in range(1, depth + 1)]
        timed[number] = (copy_node(number, depth, 0), pins)
    return time_lines(library, (driver, cell), TOP, "fanout_chain.tcl",
                      fanout_chain_netlist(driver, cell, keys, fanout, depth), loads, timed, slews, folder, time_scale)
