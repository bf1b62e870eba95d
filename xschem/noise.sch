v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 -20 -270 -20 {lab=SRC}
N -210 -20 -80 -20 {lab=RFIN}
N 80 -20 200 -20 {lab=RFOUT}
N -120 20 -80 20 {lab=VDD}
N -40 -100 -40 -70 {lab=VDD}
N -40 70 -40 100 {lab=0}
N -320 40 -320 60 {lab=0}
N 200 40 200 60 {lab=0}
C {lna_a.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -320 10 0 0 {name=Vsrc value="dc 0 ac 1" savecurrent=false}
C {res.sym} -240 -20 1 0 {name=Rsrc value=50 footprint=1206 device=resistor m=1}
C {res.sym} 200 10 0 0 {name=Rload value="50 noisy=0" footprint=1206 device=resistor m=1}
C {gnd.sym} -320 60 0 0 {name=l1 lab=0}
C {gnd.sym} 200 60 0 0 {name=l2 lab=0}
C {gnd.sym} -40 100 0 0 {name=l3 lab=0}
C {lab_pin.sym} -40 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -120 20 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -140 -20 0 0 {name=l6 lab=RFIN}
C {lab_pin.sym} 140 -20 0 1 {name=l7 lab=RFOUT}
C {lab_pin.sym} -300 -20 0 1 {name=l8 lab=SRC}
C {code_shown.sym} 100 -280 0 0 {name=commands only_toplevel=true value="
Vvdd VDD 0 \{vdd\}
.control
op
* hold the source at 290 K by dtemp from the corner temperature, which rsrc reports after op. ngspice 45
* takes an instance temp as an offset from tnom in noise, and dtemp=\{16.85 - temper\} turns rsrc into a
* noiseless behavioural source.
let source_dtemp = 16.85 - @rsrc[temp]
alter rsrc dtemp = source_dtemp
noise v(RFOUT) vsrc lin 1 24g 24g
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
"}
