v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -60 {lab=VDD}
N 0 60 0 100 {lab=0}
C {clamp.sym} 0 0 0 0 {name=xdut}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {lab_pin.sym} 0 -100 0 1 {name=l2 lab=VDD}
C {code_shown.sym} 100 -200 0 0 {name=commands only_toplevel=true value="
Vvdd VDD 0 pwl(0 0 \{rise\} \{vdd\})
.param rise=10u
.tran 5n \{1.2 * rise\}
.control
run
meas tran supply_peak min i(Vvdd)
meas tran trig_peak max v(xdut.trig)
let peak_ua = -supply_peak * 1e6
let trig_peak_v = trig_peak
print peak_ua trig_peak_v
.endc
"}
