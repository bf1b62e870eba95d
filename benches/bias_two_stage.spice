bias_two_stage testbench: both stages of the sized lna_a with the folded stage 1, biased by the bias cell, supply currents and S21 at 24 GHz
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}
.include "{{spiral_model}}"

{{bias_cell}}

vsrc src 0 dc 0 ac 1
rsrc src pad 50
vdd vdd 0 dc {{vdd}}

* bias cell with EN high and its supply sensed, cb4 standing for the top level's cap_cmim on CASC2
vcell vdd cell_vdd dc 0
xbias cell_vdd 0 vdd enb bias1 bias3 casc2 {{cell}}
cb4 casc2 0 {{bypass}}

* pad, dc block, gate inductor and RB1
cpad pad 0 {{c1}}
rpad pad 0 {{r1}}
rci pad plate {{r_cmim}}
ci plate block {{ci}}
xlg block gate1 0 inductor w={{lg_w}} s={{lg_s}} d={{lg_d}} nr_r={{lg_turns}}
rb1 gate1 bias1 {{rb1}}

* M1 with CGS and LS, its drain fed through Lf1 from the damped feed under the header, on here
cgs gate1 source1 {{cgs}}
xls source1 0 0 inductor w={{ls_w}} s={{ls_s}} d={{ls_d}} nr_r={{ls_turns}} branch=0
{{m1}}
vstage1 vdd supply1 dc 0
xheader header 0 supply1 supply1 sg13_lv_pmos w={{header_w}} l={{header_l}} ng={{header_ng}}
rfeed header feed {{feed}}
cfeed feed 0 {{feed_c}}
xlf1 drain1 feed 0 inductor w={{lf1_w}} s={{lf1_s}} d={{lf1_d}} nr_r={{lf1_turns}}

* CF into M2's source and Lf2 to VSS; M2's gate takes BIAS1 through RB2 with CB2, its drain LD1
rcf drain1 fplate {{r_cmim}}
cf fplate source2 {{cf}}
xlf2 source2 0 0 inductor w={{lf2_w}} s={{lf2_s}} d={{lf2_d}} nr_r={{lf2_turns}}
{{m2}}
rb2 bias1 gate2 {{rb2}}
cb2 gate2 0 {{cb2}}
vm2 vdd supply2 dc 0
xld1 drain2 supply2 0 inductor w={{ld1_w}} s={{ld1_s}} d={{ld1_d}} nr_r={{ld1_turns}}

* CC into stage 2, whose gate takes BIAS3 through RB3
rcc drain2 cplate {{r_cmim}}
cc cplate gate3 {{cc}}
rb3 gate3 bias3 {{rb3}}
{{stage_2}}
vstage2 vdd supply3 dc 0
xld2 drain4 supply3 0 inductor w={{ld2_w}} s={{ld2_s}} d={{ld2_d}} nr_r={{ld2_turns}}

* output capacitor into a 50 ohm port
rcout drain4 oplate {{r_cmim}}
cout oplate out {{cout}}
rload out 0 50

.temp {{temp}}

.control
op
let stage_1 = i(vstage1)
let m2 = i(vm2)
let stage_2 = i(vstage2)
let cell = i(vcell)
let reference = {{reference}}
let reference_v = v(xbias.rtop)
let replica_v = v(xbias.replica)
let supply_v = v(xbias.supply)
let saturation_v = @n.xbias.xmp3.nsg13_lv_pmos[vdss]
let drain1_v = v(drain1)
let drain2_v = v(drain2)
print stage_1 m2 stage_2 cell reference reference_v replica_v supply_v saturation_v drain1_v drain2_v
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
