# OpenSTA on one timed path, with our SDF or one of its own delay calculators, run by `rumble-couple prove paths`

foreach name {LIBERTY VERILOG TOP SPEF INPUT INPUT_EDGE SLEW_PS PORT_LOAD PINS} {
    if {![info exists ::env(PATH_$name)] || $::env(PATH_$name) eq ""} {
        error "PATH_$name is not set"
    }
}
set sdf [expr {[info exists ::env(PATH_SDF)] && $::env(PATH_SDF) ne ""}]
set calculator [expr {[info exists ::env(PATH_CALCULATOR)] && $::env(PATH_CALCULATOR) ne ""}]
if {$sdf == $calculator} {
    error "exactly one of PATH_SDF and PATH_CALCULATOR must be set"
}
set input_edge $::env(PATH_INPUT_EDGE)
if {$input_edge ni {rise fall}} {
    error "PATH_INPUT_EDGE is '$input_edge', not rise or fall"
}

# Pins and their edges
set pins {}
foreach word $::env(PATH_PINS) {
    set parts [split $word :]
    if {[llength $parts] != 2 || [lindex $parts 1] ni {rise fall}} {
        error "PATH_PINS: '$word' is not PIN:rise or PIN:fall"
    }
    lappend pins {*}$parts
}

# Design and parasitics
foreach liberty $::env(PATH_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(PATH_VERILOG)
link_design $::env(PATH_TOP)

# Any non-zero factor grounds the whole coupling capacitor in OpenSTA 3.1, so 1 is given, as in
# sta/stage_points.tcl.
read_spef -coupling_reduction_factor 1 $::env(PATH_SPEF)

# Delays
if {$sdf} {
    read_sdf $::env(PATH_SDF)
} else {
    set_delay_calculator $::env(PATH_CALCULATOR)
}
set_cmd_units -time ps

# Port load in the library's capacitance unit
set_load $::env(PATH_PORT_LOAD) [all_outputs]

# Stimulus on one input edge
# The other edge of the input port gets no arrival, so a pin asked on the wrong edge has none and fails below.
set port [get_ports $::env(PATH_INPUT)]
if {[llength $port] != 1} {
    error "PATH_INPUT: no port $::env(PATH_INPUT)"
}
set_input_delay -$input_edge 0 $port
set_input_transition -$input_edge $::env(PATH_SLEW_PS) $port

# Asking a pin's arrival before the first timing update crashes OpenSTA 3.1
sta::find_delays

# One line per pin
foreach {name edge} $pins {
    set pin [get_pins -quiet $name]
    if {[llength $pin] != 1} {
        error "$name: no such pin"
    }
    set arrival [get_property $pin arrival_max_$edge]
    set slew [get_property $pin slew_max_$edge]
    foreach value [list $arrival $slew] {
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "$name $edge: '$value' is not a time"
        }
    }
    puts "pin $name $edge arrival_ps $arrival slew_ps $slew"
}
