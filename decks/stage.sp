* rumble-couple stage: {{title}}
* The kit cell drives the line's RC ladder, built from the bus description with its couplings grounded, into
* kit cells as receivers, their side inputs tied to the rails. Delay is read from the input's threshold to each
* receiver pin's last crossing of its threshold, and slew between the pin's slew thresholds, divided by the
* library's slew derate.
.include "{{models}}"
{{includes}}
.temp {{temp}}
.option {{options}}
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vin {{pin}} 0 pwl(0 {{v_from}} {{t_start}} {{v_from}} {{t_end}} {{v_to}})
{{ladder}}
{{receivers}}
.tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.end
