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

# output rising and falling, late (max) and early (min), with Tcl variables written doubled for the template
foreach {name edge delay} {rise_max -rise_to max rise_min -rise_to min fall_max -fall_to max fall_min -fall_to min} {
    puts "=== $$name"
    report_checks -from [get_ports ${launch}] $$edge [get_ports ${capture}] -unconstrained -path_delay $$delay \
        -format full -fields {slew variation input_pin} -digits 6
}

puts "=== quantile"
puts [set sta_pocv_quantile]
