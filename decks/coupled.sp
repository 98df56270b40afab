* rumble-couple coupled: {{title}}
* Copies of a whole bus side by side. In each copy every line's kit cell drives its RC ladder into its
* receivers, and the ladders are joined by their coupling capacitors (put to ground in a grounded deck). The
* victim's input crosses its threshold at the same time in every copy, and each switching aggressor's input
* crosses its own tau later, one tau a copy. Held lines sit at a rail. The victim's pins are read at their last
* crossing on its edge, and again at the end of the window to see that they have settled.
.include "{{models}}"
{{includes}}
.temp {{temp}}
.option {{options}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{copies}}
.tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.end
