* rumble-couple path: {{title}}
* A timed path of kit cells, each driving its line's RC ladder (couplings grounded) into the next stage's pin,
* the last line into INVx1 and the tapped lines into INVx1 side loads, all their outputs open. The input rises,
* and once every pin has settled it falls along the same ramp. Each pin's last crossings of its delay and slew
* thresholds are read inside each half, named by the input's edge in that half.
.include "{{models}}"
{{includes}}
.temp {{temp}}
.option {{options}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl({{input}})
{{cells}}
{{ladders}}
.tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.end
