# ==============================================================================
# regime.tcl  OpenSTA arrivals along the regime chain lines of one pin
# ==============================================================================

read_liberty ${library}
read_verilog ${netlist}
link_design ${top}

# each net's capacitor beside the pins on it
${loads}

# per kit slew, every line's slowest and fastest path to its last stage
${reports}
