# OpenSTA reads a design with the SDF of `rumble-couple delay --sdf` and reports what it annotated

foreach liberty $::env(SDF_LIBERTY) {
    read_liberty $liberty
}

# Mark the end of the Liberty, because the kit's files draw warnings of their own
puts "== read_verilog"
read_verilog $::env(SDF_VERILOG)
link_design $::env(SDF_TOP)
read_spef $::env(SDF_SPEF)

# Port load in the library's capacitance unit, the one the receivers' arcs were timed at
set_load $::env(SDF_PORT_LOAD) [all_outputs]

# Arrival at an output is then the sum of the SDF values along the path
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

read_sdf $::env(SDF_FILE)

puts "== report_annotated_delay"
report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_unannotated

# One path a net and output edge
set names {}
foreach port [all_outputs] {
    lappend names [get_full_name $port]
}
foreach name [lsort -dictionary $names] {
    foreach edge {rise fall} {
        puts "== path to $name $edge"
        report_checks -${edge}_to [get_ports $name] -path_delay max -format full -fields {input_pin} -digits 4
    }
}
