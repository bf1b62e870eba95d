v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -20 -80 -20 {lab=RFIN}
N 80 -20 200 -20 {lab=RFOUT}
N -120 20 -80 20 {lab=EN}
N -40 -100 -40 -70 {lab=VDD}
N -40 70 -40 100 {lab=0}
N -200 40 -200 60 {lab=0}
N 200 40 200 60 {lab=0}
C {lna_a.sym} 0 0 0 0 {name=xdut}
C {res.sym} -200 10 0 0 {name=Rin value=50 footprint=1206 device=resistor m=1}
C {res.sym} 200 10 0 0 {name=Rout value=50 footprint=1206 device=resistor m=1}
C {gnd.sym} -200 60 0 0 {name=l1 lab=0}
C {gnd.sym} 200 60 0 0 {name=l2 lab=0}
C {gnd.sym} -40 100 0 0 {name=l3 lab=0}
C {lab_pin.sym} -40 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -120 20 0 0 {name=l5 lab=EN}
C {lab_pin.sym} -140 -20 0 0 {name=l6 lab=RFIN}
C {lab_pin.sym} 140 -20 0 1 {name=l7 lab=RFOUT}
C {code_shown.sym} 100 -200 0 0 {name=commands only_toplevel=true value="
Vvdd VDD 0 pwl(0 0 \{rise\} \{vdd\})
Ven EN 0 pwl(0 0 \{rise\} \{en * vdd\})
.param rise=10u en=0
.csparam rise_s=\{rise\}
.csparam en_on=\{en\}
.tran \{rise / 2000\} \{rise + 8u\}
.control
run
* with EN on VDD its source is part of the supply
let idd = -i(Vvdd) - en_on * i(Ven)
let final = idd[length(idd) - 1]
let drift = vecmax(abs(idd - final) * (time ge rise_s + 7u))
if drift lt 0.1u
let peak_ua = (vecmax(idd) - final) * 1e6
let final_ua = final * 1e6
print peak_ua final_ua
else
echo Error: the supply current moves by more than 0.1 uA in the last microsecond of the hold
end
.endc
"}
