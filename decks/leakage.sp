* rumble-couple leakage: {{title}}
* Inputs held at one state; the standing currents of the supply and of each held input source. gmin is
* lowered so that ngspice's own conductances do not add to the cell's leakage.
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
.option {{options}} gmin=1e-15
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{inputs}}
cload {{out}} 0 {{load}}
.tran 1p 10p
.meas tran i_vdd find i(vvdd) at=10p
.meas tran v_out find v({{out}}) at=10p
.end
