* rumble-couple coupled: {{title}}
* A whole bus: every line's kit cell drives its RC ladder into its receivers, and the ladders are joined by
* their coupling capacitors (put to ground in a grounded deck). Each copy is a transient of its own in the
* control section, so that no copy takes the steps of another: its switching inputs are set, the victim's
* input crosses its threshold and each aggressor's its tau later, and held lines sit at a rail. The victim's
* pins are read at their last crossing on its edge, and again at the end of the copy's window to see that they
* have settled. Every ladder node is set to its line's starting level for the operating point, which otherwise
* takes thousands of iterations.
.include "{{models}}"
{{includes}}
.temp {{temp}}
.option {{options}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{circuit}}
{{nodesets}}
.control
{{runs}}
.endc
.end
