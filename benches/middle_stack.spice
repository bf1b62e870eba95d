middle_stack testbench: stage 1 of lna_a as cascode stacks at the stage's bias, with M2 of several widths and as merged units
.lib cornerMOSlv.lib mos_{{process}}

* every stack's M1 gate at the stage's VGS, M2's gate and drain at vdd
vgate gate 0 dc {{vgs}}
vdd vdd 0 dc {{vdd}}

* each stack on its own drain source, with 1 A of ac current into its middle node, so v(middle) is
* that node's impedance
{{stacks}}

.temp {{temp}}

.control
set numdgt=12
op
{{op_prints}}
ac lin 1 {{frequency}} {{frequency}}
{{ac_prints}}
.endc

.end
