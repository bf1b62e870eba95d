v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -20 -80 -20 {lab=RFIN}
N 80 -20 200 -20 {lab=RFOUT}
N -120 20 -80 20 {lab=VDD}
N -40 -100 -40 -70 {lab=VDD}
N -40 70 -40 100 {lab=0}
N -200 40 -200 60 {lab=0}
N 200 40 200 60 {lab=0}
C {lna_a.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -200 10 0 0 {name=Vport1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {vsource.sym} 200 10 0 0 {name=Vport2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
C {gnd.sym} -200 60 0 0 {name=l1 lab=0}
C {gnd.sym} 200 60 0 0 {name=l2 lab=0}
C {gnd.sym} -40 100 0 0 {name=l3 lab=0}
C {lab_pin.sym} -40 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -120 20 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -140 -20 0 0 {name=l6 lab=RFIN}
C {lab_pin.sym} 140 -20 0 1 {name=l7 lab=RFOUT}
C {code_shown.sym} 100 -260 0 0 {name=commands only_toplevel=true value="
Vvdd VDD 0 \{vdd\}
.control
sp lin 50 1g 50g
* the figures at 24 GHz are read by frequency, and an interpolated point must not pass for one
let grid_miss = vecmin(abs(real(frequency) - 24g))
if grid_miss > 1
echo Error: the sp grid has no point at 24 GHz
end
meas sp gain_24g find vdb(S_2_1) at=24g
meas sp input_24g find vdb(S_1_1) at=24g
meas sp output_24g find vdb(S_2_2) at=24g
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1))
let s21_db = gain_24g
let s11_db = input_24g
let s22_db = output_24g
let mu_min = vecmin(real(mu))
print s21_db s11_db s22_db mu_min
.endc
"}
