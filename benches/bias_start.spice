bias_start testbench: the bias cell with the core's stacks as its loads, the supply ramped from 0 V with every node at 0 V
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}

{{bias_cell}}

* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {{vdd}} pwl(0 0 {{rise}} {{vdd}})

* bias cell with EN tied to VDD, its supply sensed, and the top level's bypasses and gate resistors
vcell vdd cell_vdd dc 0
xbias cell_vdd 0 vdd bias1 bias3 casc1 casc2 {{cell}}
cb1 casc1 0 {{bypass}}
cb2 casc2 0 {{bypass}}
rb1 bias1 gate1 {{rb1}}
rb3 bias3 gate3 {{rb3}}

* both stacks, each spiral as its dc resistance
rls source1 0 {{ls_ohm}}
{{stage_1}}
vstage1 vdd supply1 dc 0
rld1 supply1 drain2 {{ld1_ohm}}
{{stage_2}}
vstage2 vdd supply2 dc 0
rld2 supply2 drain4 {{ld2_ohm}}

.temp {{temp}}

.control
op
let stage_1 = i(vstage1)
let stage_2 = i(vstage2)
let cell = i(vcell)
let reference = {{reference}}
let reference_v = v(xbias.rtop)
print stage_1 stage_2 cell reference reference_v

* the operating point's currents carry over into the transient's plot as variables
set target_1 = "$&stage_1"
set target_2 = "$&stage_2"
tran {{step}} {{stop}} 0 {{step}} uic
let error_1 = abs(i(vstage1) / $target_1 - 1)
let error_2 = abs(i(vstage2) / $target_2 - 1)
let outside = (error_1 gt {{tolerance}}) | (error_2 gt {{tolerance}})
let last_outside = vecmax(outside * time)
let final_error_1 = error_1[length(error_1) - 1]
let final_error_2 = error_2[length(error_2) - 1]
print last_outside final_error_1 final_error_2
.endc

.end
