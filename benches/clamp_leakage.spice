clamp leakage testbench: supply current of one device, stack or cell held as in the disabled block
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}
.lib cornerDIO.lib dio_{{process}}

{{devices}}
vsupply vdd 0 dc {{vdd}}
vpad pad 0 dc {{pad_v}}

.temp {{temp}}

.control
set numdgt=12
op
let leakage = -i(vsupply)
print leakage
.endc

.end
