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
Iesd 0 VDD pwl(0 0 10n 1.33 110n 1.33 120n 0)
.tran 0.1n 400n
.control
run
meas tran rail_peak max v(VDD)
let margin = v(xdut.trig) - 0.5 * v(VDD)
meas tran hold when margin=0 fall=1 td=1n
let rail_peak_v = rail_peak
let hold_ns = hold * 1e9
print rail_peak_v hold_ns
.endc
"}
