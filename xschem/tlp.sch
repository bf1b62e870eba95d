v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -20 -80 -20 {lab=RFIN}
N 80 -20 200 -20 {lab=RFOUT}
N -120 20 -80 20 {lab=VSS}
N -40 -100 -40 -70 {lab=VDD}
N -40 70 -40 100 {lab=VSS}
C {lna_a.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -40 100 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -120 20 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -140 -20 0 0 {name=l4 lab=RFIN}
C {lab_pin.sym} 140 -20 0 1 {name=l5 lab=RFOUT}
C {code_shown.sym} 320 -200 0 0 {name=commands only_toplevel=true value="
* the pulse is the only source, so the block is unpowered and the corner's supply is not used
.param pulse_a=1.33
.param sense=1 rvdd=1g rvss=1m
Ipad 0 RFIN pwl(0 0 10n \{sense * pulse_a\} 110n \{sense * pulse_a\} 120n 0)
* the returning rail sits on ground through 1 mohm and the floating one through 1 Gohm, which carries
* 1 uA at 1 kV; RFOUT is left open behind 1 Gohm
Rvdd VDD 0 \{rvdd\}
Rvss VSS 0 \{rvss\}
Rout RFOUT VSS 1g
.control
* the pad voltage is the peak of |V(RFIN) - V(return rail)| from 0 to 120 ns, and M1's the peak of
* |V(gate1) - V(source1)| and |V(gate1) - V(drain1)| over the same time
let run_ps = 1
let run_pd = 1
let run_ns = 1
let run_nd = 1

* PS, VSS returns
if run_ps
alterparam sense=1
alterparam rvdd=1g
alterparam rvss=1m
reset
tran 0.1n 120n
let pad = abs(v(RFIN) - v(VSS))
let vgs = abs(v(xdut.gate1) - v(xdut.source1))
let vgd = abs(v(xdut.gate1) - v(xdut.drain1))
meas tran pad_peak max pad
meas tran vgs_peak max vgs
meas tran vgd_peak max vgd
let pad_ps_v = pad_peak
let m1_vgs_ps_v = vgs_peak
let m1_vgd_ps_v = vgd_peak
print pad_ps_v m1_vgs_ps_v m1_vgd_ps_v
end

* PD, VDD returns
if run_pd
alterparam sense=1
alterparam rvdd=1m
alterparam rvss=1g
reset
tran 0.1n 120n
let pad = abs(v(RFIN) - v(VDD))
let vgs = abs(v(xdut.gate1) - v(xdut.source1))
let vgd = abs(v(xdut.gate1) - v(xdut.drain1))
meas tran pad_peak max pad
meas tran vgs_peak max vgs
meas tran vgd_peak max vgd
let pad_pd_v = pad_peak
let m1_vgs_pd_v = vgs_peak
let m1_vgd_pd_v = vgd_peak
print pad_pd_v m1_vgs_pd_v m1_vgd_pd_v
end

* NS, VSS returns
if run_ns
alterparam sense=-1
alterparam rvdd=1g
alterparam rvss=1m
reset
tran 0.1n 120n
let pad = abs(v(RFIN) - v(VSS))
let vgs = abs(v(xdut.gate1) - v(xdut.source1))
let vgd = abs(v(xdut.gate1) - v(xdut.drain1))
meas tran pad_peak max pad
meas tran vgs_peak max vgs
meas tran vgd_peak max vgd
let pad_ns_v = pad_peak
let m1_vgs_ns_v = vgs_peak
let m1_vgd_ns_v = vgd_peak
print pad_ns_v m1_vgs_ns_v m1_vgd_ns_v
end

* ND, VDD returns
if run_nd
alterparam sense=-1
alterparam rvdd=1m
alterparam rvss=1g
reset
tran 0.1n 120n
let pad = abs(v(RFIN) - v(VDD))
let vgs = abs(v(xdut.gate1) - v(xdut.source1))
let vgd = abs(v(xdut.gate1) - v(xdut.drain1))
meas tran pad_peak max pad
meas tran vgs_peak max vgs
meas tran vgd_peak max vgd
let pad_nd_v = pad_peak
let m1_vgs_nd_v = vgs_peak
let m1_vgd_nd_v = vgd_peak
print pad_nd_v m1_vgs_nd_v m1_vgd_nd_v
end
.endc
"}
