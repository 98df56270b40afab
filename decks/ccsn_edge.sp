* rumble-couple CCS noise edge: {{title}}
* The whole cell, its input driven by {{drive}}, into a lumped load. Each watched node's crossings of the
* vector levels are read at their last crossing, after any Miller bump.
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
.option {{options}}
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vin {{pin}} 0 pwl({{wave}})
cload {{out}} 0 {{load}}
.tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.end
