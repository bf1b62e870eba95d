middle_node testbench: both stages of the sized lna_a with one treatment of stage 1's middle node, S21, S11 and NF with each noise source's part
.lib cornerMOSlv.lib mos_{{process}}
.include "{{spiral_model}}"

* source at 290 K by dtemp, as ngspice 45 takes an instance temp as an offset from tnom in noise
vsrc src 0 dc 0 ac 1
rsrc src pad 50 dtemp={{source_dtemp}}
vdd vdd 0 dc {{vdd}}

* pad, dc block, gate inductor and RB1
cpad pad 0 {{c1}}
rpad pad 0 {{r1}}
rci pad plate {{r_cmim}}
ci plate block {{ci}}
xlg block gate1 0 inductor w={{lg_w}} s={{lg_s}} d={{lg_d}} nr_r={{lg_turns}}
rb1 gate1 bias1 {{rb1}}
vbias1 bias1 0 dc {{vgs1}}

* stage 1: M1 with CGS and LS, the middle node as the option has it, M2 and LD1 to the supply
cgs gate1 source1 {{cgs}}
xls source1 0 0 inductor w={{ls_w}} s={{ls_s}} d={{ls_d}} nr_r={{ls_turns}} branch=0
{{stage_1}}
xld1 drain2 vdd 0 inductor w={{ld1_w}} s={{ld1_s}} d={{ld1_d}} nr_r={{ld1_turns}}

* CC into stage 2, whose gate bias comes through a noiseless resistor far above the gate's impedance
rcc drain2 cplate {{r_cmim}}
cc cplate gate3 {{cc}}
rb3 gate3 bias3 1meg noisy=0
vbias3 bias3 0 dc {{vgs3}}
{{stage_2}}
xld2 drain4 vdd 0 inductor w={{ld2_w}} s={{ld2_s}} d={{ld2_d}} nr_r={{ld2_turns}}

* output capacitor into a noiseless 50 ohm port
rcout drain4 oplate {{r_cmim}}
cout oplate out {{cout}}
rload out 0 50 noisy=0

.temp {{temp}}

.control
set numdgt=12
op
let vds1 = v({{m1_drain}}) - v(source1)
let vdsat1 = @n.xm1_1.nsg13_lv_nmos[vdss]
print vds1 vdsat1
ac lin 1 {{frequency}} {{frequency}}
let gain = 2 * v(out) / v(src)
let s21_real = real(gain)
let s21_imag = imag(gain)
let z = 50 * v(pad) / (v(src) - v(pad))
let z_real = real(z)
let z_imag = imag(z)
print s21_real s21_imag z_real z_imag

* one point a summary keeps every noise source's part of the output noise in the noise1 plot
noise v(out) vsrc lin 1 {{frequency}} {{frequency}} 1
setplot noise1
let input_noise = inoise_spectrum
print input_noise
{{noise_prints}}
.endc

.end
