# ==============================================================================
# aocv.tcl  OpenSTA playback of a depth table on one cell chain
# ==============================================================================

# The mode is set before read_liberty, because OpenSTA 3.1.0 crashed when it
# was changed after a report had been run.
set sta_pocv_mode ${mode}
read_liberty ${library}
read_verilog ${netlist}
link_design ${top}
set_input_transition ${slew} [get_ports ${launch}]
set_load ${extra} [get_ports {${outputs}}]

# paths without derates
${nominal}

# each depth's table values, then that depth's paths
${derated}

puts "=== quantile"
puts [set sta_pocv_quantile]
