# OpenSTA timing of the mapped netlist, run by sta/map

foreach library [split $::env(MAP_LIBERTY) \n] {
    read_liberty $library
}
read_verilog $::env(MAP_NETLIST)
link_design $::env(MAP_TOP)

# virtual clock, times in ps and loads in fF
create_clock -name virtual -period 1000
set_input_delay 100 -clock virtual [all_inputs]
set_output_delay 100 -clock virtual [all_outputs]
set_input_transition 20 [all_inputs]
set_load 8 [all_outputs]

check_setup -verbose
report_checks -path_delay min_max -group_path_count 1000 -endpoint_path_count 1 \
    -fields {capacitance slew input_pin} -digits 2
