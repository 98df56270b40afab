* rumble-couple CCS noise Miller capacitance: {{title}}
* The stage's output stands at {{v_held}} V, where its edge ends, while its input ramps from {{v_from}} to
* {{v_to}} V. The charge into vout from the ramp's start to {{t_read}} s less the stage's DC current over the
* same time is the charge that the input pushed through to the output. The DC part comes from a sweep of the
* input at the same output: over the ramp it is the ramp's length times the sweep's integral over the swing,
* and after it the current at {{t_read}} s.
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
.option {{options}} rshunt=1e12
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vin {{input}} 0 pwl(0 {{v_from}} {{t_start}} {{v_from}} {{t_end}} {{v_to}})
vout {{output}} 0 {{v_held}}
.control
tran {{step}} {{stop}} 0 {{step}}
meas tran q_out integ i(vout) from={{t_start}} to={{t_read}}
meas tran i_end find i(vout) at={{t_read}}
dc vin 0 {{vdd}} {{v_step}}
meas dc q_dc integ i(vout) from=0 to={{vdd}}
.endc
.end
