# OpenSTA's delay calculation on a bus written by `rumble-couple bus`, timed by `cargo bench --bench delay_bus8`

foreach name {LIBERTY VERILOG TOP SPEF CALCULATOR SLEWS RECEIVERS} {
    if {![info exists ::env(BUS_$name)] || $::env(BUS_$name) eq ""} {
        error "BUS_$name is not set"
    }
}

sta::set_thread_count 1
read_liberty $::env(BUS_LIBERTY)
read_verilog $::env(BUS_VERILOG)
link_design $::env(BUS_TOP)
read_spef $::env(BUS_SPEF)
set_delay_calculator $::env(BUS_CALCULATOR)
set_cmd_units -time ps

# Input slew of each port, ps
foreach {port slew} $::env(BUS_SLEWS) {
    set_input_transition $slew [get_ports $port]
}

# find_delays builds the timing graph and runs the delay calculator on every arc and net, and searches no
# arrival. The bench starts a fresh process for every repeat, so no reduced network is left from an earlier one.
set start [clock microseconds]
sta::find_delays
puts "delay_calculation_us [expr {[clock microseconds] - $start}]"

# Every line was timed
foreach name $::env(BUS_RECEIVERS) {
    set pin [get_pins $name]
    puts "receiver $name rise_slew_ps [get_property $pin slew_max_rise] fall_slew_ps [get_property $pin slew_max_fall]"
}
