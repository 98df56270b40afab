* rumble-couple receiver capacitance: {{title}}
* Charge that the input source delivers before and after its threshold crossing, for CCS receiver_capacitance.
* The charge at the middle of the time after the ramp shows whether the input current has settled.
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
.meas tran q_first integ i(vin) from={{t_start}} to={{t_mid}}
.meas tran q_in integ i(vin) from={{t_start}} to={{t_read}}
.meas tran q_half integ i(vin) from={{t_start}} to={{t_half}}
.meas tran i_in_end find i(vin) at={{t_read}}
.meas tran v_end find v({{out}}) at={{t_read}}
.end
