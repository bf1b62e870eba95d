bias_two_stage testbench: both stages of the sized lna_a biased by the bias cell, supply currents and S21 at 24 GHz
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}
.include "{{spiral_model}}"

{{bias_cell}}

vsrc src 0 dc 0 ac 1
rsrc src pad 50
vdd vdd 0 dc {{vdd}}

* bias cell with EN high and its supply sensed, cb1 and cb2 standing for the top level's cap_cmim bypasses
vcell vdd cell_vdd dc 0
xbias cell_vdd 0 vdd bias1 bias3 casc1 casc2 {{cell}}
cb1 casc1 0 {{bypass}}
cb2 casc2 0 {{bypass}}

* pad, dc block, gate inductor and RB1
cpad pad 0 {{c1}}
rpad pad 0 {{r1}}
rci pad plate {{r_cmim}}
ci plate block {{ci}}
xlg block gate1 0 inductor w={{lg_w}} s={{lg_s}} d={{lg_d}} nr_r={{lg_turns}}
rb1 gate1 bias1 {{rb1}}

* stage 1: M1 with CGS and LS under M2, LD1 to the sensed supply
cgs gate1 source1 {{cgs}}
xls source1 0 0 inductor w={{ls_w}} s={{ls_s}} d={{ls_d}} nr_r={{ls_turns}} branch=0
{{stage_1}}
vstage1 vdd supply1 dc 0
xld1 drain2 supply1 0 inductor w={{ld1_w}} s={{ld1_s}} d={{ld1_d}} nr_r={{ld1_turns}}

* CC into stage 2, whose gate takes BIAS3 through RB3
rcc drain2 cplate {{r_cmim}}
cc cplate gate3 {{cc}}
rb3 gate3 bias3 {{rb3}}
{{stage_2}}
vstage2 vdd supply2 dc 0
xld2 drain4 supply2 0 inductor w={{ld2_w}} s={{ld2_s}} d={{ld2_d}} nr_r={{ld2_turns}}

* output capacitor into a 50 ohm port
rcout drain4 oplate {{r_cmim}}
cout oplate out {{cout}}
rload out 0 50

.temp {{temp}}

.control
op
let stage_1 = i(vstage1)
let stage_2 = i(vstage2)
let cell = i(vcell)
let reference = {{reference}}
let reference_v = v(xbias.rtop)
let mirror_v = v(xbias.mirror)
let middle_v = v(middle1)
print stage_1 stage_2 cell reference reference_v mirror_v middle_v
ac lin 1 {{frequency}} {{frequency}}
let gain = 2 * v(out) / v(src)
let s21_real = real(gain)
let s21_imag = imag(gain)
let z = 50 * v(pad) / (v(src) - v(pad))
let z_real = real(z)
let z_imag = imag(z)
print s21_real s21_imag z_real z_imag
.endc

.end
