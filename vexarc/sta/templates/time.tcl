# vexarc timing of ${top} on ${library}
read_liberty ${library}
read_verilog ${netlist}
link_design ${top}
set_input_transition ${slew} [all_inputs]
set_load ${load} [all_outputs]

# paths as calculated
${reports}

# SDF round trip: the same paths with the written delays annotated
write_sdf -digits 6 ${sdf}
read_sdf ${sdf}
puts "=== annotated"
${reports}
