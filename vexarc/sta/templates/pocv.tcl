# ==============================================================================
# pocv.tcl  OpenSTA sigma reports of one cell arc
# ==============================================================================

# The mode is set before read_liberty, because OpenSTA 3.1.0 crashed when it
# was changed after a report had been run.
set sta_pocv_mode ${mode}
read_liberty ${library}
read_verilog ${netlist}
link_design ${top}
set_input_transition ${slew} [get_ports ${launch}]
set_load ${load} [get_ports ${capture}]

# output rising
puts "=== rise_max"
report_checks -from [get_ports ${launch}] -rise_to [get_ports ${capture}] -unconstrained -path_delay max \
    -format full -fields {slew variation input_pin} -digits 6
puts "=== rise_min"
report_checks -from [get_ports ${launch}] -rise_to [get_ports ${capture}] -unconstrained -path_delay min \
    -format full -fields {slew variation input_pin} -digits 6

# output falling
puts "=== fall_max"
report_checks -from [get_ports ${launch}] -fall_to [get_ports ${capture}] -unconstrained -path_delay max \
    -format full -fields {slew variation input_pin} -digits 6
puts "=== fall_min"
report_checks -from [get_ports ${launch}] -fall_to [get_ports ${capture}] -unconstrained -path_delay min \
    -format full -fields {slew variation input_pin} -digits 6

puts "=== quantile"
puts [set sta_pocv_quantile]
