input_stage testbench: M1 with its input network from a 50 ohm source, against the sizing's predicted S11 and NF
.lib cornerMOSlv.lib mos_{{process}}
.include "{{spiral_model}}"

* source at 290 K: ngspice 45 takes an instance temp as an offset from tnom in noise, so dtemp holds it
vsrc src 0 dc 0 ac 1
rsrc src pad 50 dtemp={{source_dtemp}}

* pad shunt, dc block with its plate resistance, gate inductor, and RB1 to the gate bias
cpad pad 0 {{c1}}
rpad pad 0 {{r1}}
rci pad plate {{r_ci}}
ci plate block {{ci}}
xlg block gate 0 inductor w={{lg_w}} s={{lg_s}} d={{lg_d}} nr_r={{lg_turns}}
rb1 gate bias {{rb1}}
vbias bias 0 dc {{vgs}}

* M1 as repeated instances, CGS across gate and source, LS in the source without its shunt branch
cgs gate source {{cgs}}
xls source 0 0 inductor w={{ls_w}} s={{ls_s}} d={{ls_d}} nr_r={{ls_turns}} branch=0
{{devices}}

* the drain held at VDS1 through a choke and loaded by a noiseless resistor for M2's source
ldrain drain supply 1
vdrain supply 0 dc {{vds1}}
cload drain load 1
rload load 0 {{load}} noisy=0

.temp {{temp}}

.control
ac lin 1 {{frequency}} {{frequency}}
let z = 50 * v(pad) / (v(src) - v(pad))
let z_real = real(z)
let z_imag = imag(z)
print z_real z_imag
noise v(load) vsrc lin 1 {{frequency}} {{frequency}}
let input_noise = inoise_spectrum
print input_noise
.endc

.end
