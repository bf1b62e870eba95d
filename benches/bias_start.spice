bias_start testbench: the bias cell with the core's folded stage 1 and stage 2 as its loads, the supply ramped from 0 V with every node at 0 V
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}

{{bias_cell}}

* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {{vdd}} pwl(0 0 {{rise}} {{vdd}})

* bias cell with EN tied to VDD, its supply sensed, and the top level's gate resistors and bypasses
vcell vdd cell_vdd dc 0
xbias cell_vdd 0 vdd enb bias1 bias3 casc2 {{cell}}
cb4 casc2 0 {{bypass}}
rb1 bias1 gate1 {{rb1}}
rb2 bias1 gate2 {{rb2}}
cb2 gate2 0 {{cb2}}
rb3 bias3 gate3 {{rb3}}

* M1 under the header and the damped feed, M2 from LD1 to Lf2, each spiral as its dc resistance
rls source1 0 {{ls_ohm}}
{{m1}}
vstage1 vdd supply1 dc 0
xheader header 0 supply1 supply1 sg13_lv_pmos w={{header_w}} l={{header_l}} ng={{header_ng}}
rfeed header feed {{feed}}
cfeed feed 0 {{feed_c}}
rlf1 feed drain1 {{lf1_ohm}}
{{m2}}
rlf2 source2 0 {{lf2_ohm}}
vm2 vdd supply2 dc 0
rld1 supply2 drain2 {{ld1_ohm}}

* stage 2
{{stage_2}}
vstage2 vdd supply3 dc 0
rld2 supply3 drain4 {{ld2_ohm}}

.temp {{temp}}

.control
op
let stage_1 = i(vstage1)
let m2 = i(vm2)
let stage_2 = i(vstage2)
let cell = i(vcell)
let reference = {{reference}}
let reference_v = v(xbias.rtop)
print stage_1 m2 stage_2 cell reference reference_v

* the operating point's currents carry over into the transient's plot as variables
set target_1 = "$&stage_1"
set target_2 = "$&m2"
set target_3 = "$&stage_2"
* gear integration, as the trapezoidal rule stalls on ENB while the inverter swings the fold's header at power-up
option method=gear
tran {{step}} {{stop}} 0 {{step}} uic
let error_1 = abs(i(vstage1) / $target_1 - 1)
let error_2 = abs(i(vm2) / $target_2 - 1)
let error_3 = abs(i(vstage2) / $target_3 - 1)
let outside = (error_1 gt {{tolerance}}) | (error_2 gt {{tolerance}}) | (error_3 gt {{tolerance}})
let last_outside = vecmax(outside * time)
let final_error_1 = error_1[length(error_1) - 1]
let final_error_2 = error_2[length(error_2) - 1]
let final_error_3 = error_3[length(error_3) - 1]
print last_outside final_error_1 final_error_2 final_error_3
.endc

.end
