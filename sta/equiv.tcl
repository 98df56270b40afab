# Yosys proof that the mapped netlist equals its design, run by sta/map

set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set netlist $::env(MAP_NETLIST)
set libraries [split $::env(MAP_LIBERTY) \n]

proc step {text} {
    yosys log "sta/map step: $text"
}

# gold
step "reading the design $design"
yosys read_verilog $design
yosys prep -flatten -top $top
yosys design -stash gold

# Without -lib, read_liberty builds each cell from its function, so flattening the netlist gives logic.
foreach library $libraries {
    step "reading the cell functions of $library"
    yosys read_liberty $library
}
step "reading the mapped netlist $netlist"
yosys read_verilog $netlist
yosys prep -flatten -top $top
yosys design -stash gate

step "proving $netlist equal to $design"
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
