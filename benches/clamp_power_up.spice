clamp ramp testbench: VDD of the whole clamp ramped from 0 V to the supply, a slow power-up
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}

{{clamp}}
xclamp vdd 0 clamp
vramp vdd 0 pwl(0 0 {{ramp}} {{supply}})

.temp {{temp}}

.control
set numdgt=12
tran {{step}} {{end}}
let discharge = i(v.xclamp.vdischarge)
let supply = -i(vramp)
meas tran m_current max discharge
meas tran m_current_at max_at discharge
meas tran m_trig max v(xclamp.trig)
meas tran m_supply max supply

let peak_current = m_current
let peak_at = m_current_at
let peak_trig = m_trig
let peak_supply = m_supply
print peak_current peak_at peak_trig peak_supply
.endc

.end
