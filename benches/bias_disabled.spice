bias_disabled testbench: the bias cell alone with EN low, its supply current, the voltage of every node it pulls down and ENB
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}

{{bias_cell}}

vdd vdd 0 dc {{vdd}}
xbias vdd 0 0 enb bias1 bias3 casc2 {{cell}}

.temp {{temp}}

.control
set numdgt=12
op
let leakage = -i(vdd)
let enb_low = {{vdd}} - v(enb)
print leakage enb_low
{{nodes}}
.endc

.end
