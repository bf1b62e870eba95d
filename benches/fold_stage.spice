fold_stage testbench: both stages of lna_a with the folded stage 1, between 50 ohm ports
.lib cornerMOSlv.lib mos_{{process}}
.include "{{spiral_model}}"

vdd vdd 0 dc {{vdd}}
{{ports}}

* pad, dc block, gate inductor and RB1
cpad pad 0 {{c1}}
rpad pad 0 {{r1}}
rci pad plate {{r_cmim}}
ci plate block {{ci}}
xlg block gate1 0 inductor w={{lg_w}} s={{lg_s}} d={{lg_d}} nr_r={{lg_turns}}
rb1 gate1 bias1 {{rb1}}
vbias1 bias1 0 dc {{vgs1}}

* M1 with CGS and LS, its drain fed through Lf1 from the damped feed under the EN header, on here
cgs gate1 source1 {{cgs}}
xls source1 0 0 inductor w={{ls_w}} s={{ls_s}} d={{ls_d}} nr_r={{ls_turns}} branch=0
{{m1}}
cadded drain1 gate1 {{added}}
xlf1 drain1 feed 0 inductor w={{lf_w}} s={{lf_s}} d={{lf_d}} nr_r={{lf_turns}}
rfeed feed header {{feed}}
xheader header 0 vdd vdd sg13_lv_pmos w={{header_w}} l={{header_l}} ng={{header_ng}}
cfeed feed 0 {{feed_c}}

* CF into M2's source, Lf2 to VSS, M2's gate through RB2 with its bypass, LD1 to the supply
rcf drain1 fplate {{r_cmim}}
cf fplate source2 {{cf}}
xlf2 source2 0 0 inductor w={{lf_w}} s={{lf_s}} d={{lf_d}} nr_r={{lf_turns}}
{{m2}}
rb2 gate2 bias2 {{rb2}}
cb2 gate2 0 {{cb2}}
vbias2 bias2 0 dc {{vgs2}}
xld1 drain2 vdd 0 inductor w={{ld1_w}} s={{ld1_s}} d={{ld1_d}} nr_r={{ld1_turns}}

* CC into stage 2, whose gate bias comes through a noiseless resistor far above the gate's impedance
rcc drain2 cplate {{r_cmim}}
cc cplate gate3 {{cc}}
rb3 gate3 bias3 1meg noisy=0
vbias3 bias3 0 dc {{vgs3}}
{{stage_2}}
xld2 drain4 vdd 0 inductor w={{ld2_w}} s={{ld2_s}} d={{ld2_d}} nr_r={{ld2_turns}}

* output capacitor
rcout drain4 oplate {{r_cmim}}
cout oplate out {{cout}}

.temp {{temp}}

.control
{{control}}
.endc

.end
