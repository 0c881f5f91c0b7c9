# ==============================================================================
# aocv.tcl  OpenSTA playback of a depth table on one cell chain
# ==============================================================================

read_liberty ${library}
read_verilog ${netlist}
link_design ${top}
set_input_transition ${slew} [get_ports ${launch}]
set_load ${extra} [get_ports {${outputs}}]

# paths without derates
${nominal}

# each depth's table values, then that depth's paths
${derated}
