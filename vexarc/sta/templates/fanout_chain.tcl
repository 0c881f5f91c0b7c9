# ==============================================================================
# fanout_chain.tcl  OpenSTA arrivals along the fan-out chain lines of one pin
# ==============================================================================

read_liberty ${library}
read_verilog ${netlist}
link_design ${top}

# the line's capacitor on every copy off the main path and on every last-level copy
${loads}

# per kit slew, every line's slowest and fastest path to its last-level copy
${reports}
