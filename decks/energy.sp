* rumble-couple energy: {{title}}
* The output rises and then falls, each edge behind a straight input ramp of the table's slew and followed by
* a quiet span long enough for the supply to settle. An edge's energy is the supply's charge over its span,
* less the current standing just before its ramp over the same span, times the supply; the load's C V^2
* comes off the rise. The charge to the middle of the quiet time after each ramp shows whether the supply
* has settled.
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
.option {{options}}
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vin {{pin}} 0 pwl(0 {{v_from}} {{t_rise}} {{v_from}} {{t_rise_end}} {{v_to}} {{t_fall}} {{v_to}} {{t_fall_end}} {{v_from}})
cload {{out}} 0 {{load}}
.tran {{step}} {{stop}} 0 {{step}}
.meas tran i_before_rise find i(vvdd) at={{t_rise}}
.meas tran q_rise integ i(vvdd) from={{t_rise}} to={{t_fall}}
.meas tran q_rise_half integ i(vvdd) from={{t_rise}} to={{t_rise_half}}
.meas tran v_risen find v({{out}}) at={{t_fall}}
.meas tran i_before_fall find i(vvdd) at={{t_fall}}
.meas tran q_fall integ i(vvdd) from={{t_fall}} to={{t_read}}
.meas tran q_fall_half integ i(vvdd) from={{t_fall}} to={{t_fall_half}}
.meas tran i_fall_end find i(vvdd) at={{t_read}}
.meas tran v_fallen find v({{out}}) at={{t_read}}
.end
