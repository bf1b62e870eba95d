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
Vvdd VDD 0 \{vdd\}
.control
op
let idd_ua = -i(Vvdd) * 1e6
print idd_ua
.endc
"}
