# OpenSTA reads a bus with an SDF of (min:typ:max) triples and reports the min and max paths to one output

foreach liberty $::env(SDF_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(SDF_VERILOG)
link_design $::env(SDF_TOP)
read_spef $::env(SDF_SPEF)

# Port load in the library's capacitance unit, the one the receivers' arcs were timed at
set_load $::env(SDF_PORT_LOAD) [all_outputs]

# Arrival at the output is then the sum of the SDF values along the path, min and max alike
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

read_sdf $::env(SDF_FILE)

puts "== report_annotated_delay"
report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_unannotated

set output [get_ports $::env(SDF_OUTPUT)]
foreach edge {rise fall} {
    foreach delay {min max} {
        puts "== path to $::env(SDF_OUTPUT) $edge $delay"
        report_checks -${edge}_to $output -path_delay $delay -format full -fields {input_pin} -digits 4
    }
}
