* rumble-couple delay and slew: {{title}}
* Straight input ramp from {{t_start}} to {{t_end}} s; the table's slew is its 10-90 % time, so the ramp
* lasts slew / 0.8. Delay is read from the input's threshold to the output's, slew between the output's
* lower and upper thresholds, divided by the library's slew derate. The supply's charge over the edge, less
* the standing current at the end, gives the energy drawn; the characteriser takes off the load's C V^2 where
* the output rises (internal energy, Liberty's rise_power). The charge to the middle of the time after the
* ramp shows whether the supply has settled, and the energy is taken only where it has.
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
.meas tran t_mid when v({{out}})={{v_mid}} {{edge}}=1
.meas tran t_mid_last when v({{out}})={{v_mid}} {{edge}}=LAST
.meas tran t_first when v({{out}})={{v_first}} {{edge}}=1
.meas tran t_second when v({{out}})={{v_second}} {{edge}}=1
.meas tran v_end find v({{out}}) at={{t_read}}
.meas tran q_vdd integ i(vvdd) from={{t_start}} to={{t_read}}
.meas tran q_vdd_half integ i(vvdd) from={{t_start}} to={{t_half}}
.meas tran i_vdd_end find i(vvdd) at={{t_read}}
.end
