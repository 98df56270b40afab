* rumble-couple CCS noise dc_current: {{title}}
* Sources force the stage's input (vin) and output (vout), and the output is swept inside the input, both
* from {{v_least}} to {{v_most}} V in steps of {{v_step}} V. The current that the stage drives into its output
* node flows into vout's + node, i(vout), and is echoed point by point as i_K, K = input step * count + output
* step. rshunt holds the nets that lost their transistors in a stage's copy of the cell.
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}
.option {{options}} rshunt=1e12
xdut {{nodes}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{held}}
vin {{input}} 0 0
vout {{output}} 0 0
.control
dc vout {{v_least}} {{v_most}} {{v_step}} vin {{v_least}} {{v_most}} {{v_step}}
let current = i(vout)
let count = length(current)
let k = 0
while k < count
  let value = current[k]
  echo i_$&k = $&value
  let k = k + 1
end
.endc
.end
