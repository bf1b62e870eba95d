clamp pulse testbench: a current pulse forced into VDD of the whole clamp, VSS at ground
.lib cornerMOSlv.lib mos_{{process}}
.lib cornerRES.lib res_{{res}}

{{clamp}}
xclamp vdd 0 clamp
* the rail starts from 0 V, as in an unpowered part
ipulse 0 vdd pwl(0 0 {{rise}} {{current}} {{end}} {{current}})

.temp {{temp}}

.control
set numdgt=12
tran {{step}} {{end}}
let margin = v(xclamp.trig) - 0.5 * v(vdd)

* the device counts as on while trig stays above half the rail
meas tran m_peak max v(vdd)
meas tran m_rail when v(vdd)={{supply}} rise=1
let check_t = m_rail + {{turn_on}}
meas tran m_hold min margin from=$&check_t to={{end}}
meas tran m_hold_at min_at margin from=$&check_t to={{end}}
meas tran m_trig_end find v(xclamp.trig) at={{end}}
meas tran m_rail_end find v(vdd) at={{end}}
meas tran m_timer_end find v(xclamp.timer) at={{end}}

let peak_v = m_peak
let rail_t = m_rail
let hold_margin = m_hold
let hold_at = m_hold_at
let trig_end = m_trig_end
let rail_end = m_rail_end
let timer_end = m_timer_end
print peak_v rail_t hold_margin hold_at trig_end rail_end timer_end
.endc

.end
