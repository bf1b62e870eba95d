clamp candidate testbench: the discharge device alone, its rail and its gate held at dc
.lib cornerMOSlv.lib mos_{{process}}

{{devices}}
vrail rail 0 dc {{rail_v}}
vtrig trig 0 dc {{trig_v}}

.temp {{temp}}

.control
set numdgt=12
op
let current = -i(vrail)
print current
.endc

.end
