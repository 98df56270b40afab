* rumble-couple switching energy: {{title}}
* The supply's charge over the edge, less the standing current at the end, gives the energy drawn; the
* characteriser takes off the load's C V^2 where the output rises (internal energy, Liberty's rise_power).
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
.option {{options}}
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vin {{pin}} 0 pwl(0 {{v_from}} {{t_start}} {{v_from}} {{t_end}} {{v_to}})
cload {{out}} 0 {{load}}
.tran {{step}} {{stop}} 0 {{step}}
.meas tran q_vdd integ i(vvdd) from={{t_start}} to={{t_read}}
.meas tran i_vdd_end find i(vvdd) at={{t_read}}
.meas tran v_end find v({{out}}) at={{t_read}}
.end
