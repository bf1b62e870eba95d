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
C {code_shown.sym} 320 -200 0 0 {name=commands only_toplevel=true value="
Vvdd VDD 0 \{vdd\}
* op takes the dc value, EN high, while the transient starts from the pwl with EN low
Ven EN 0 dc \{vdd\} pwl(0 0 10n 0 10.1n \{vdd\})
.control
* working state, half to twice the core's 8.6 mA with the header's drain and stage 2's cascode gate near VDD
op
let idd_final = -i(Vvdd)
let casc_least = 0.9 * v(VDD)
if idd_final gt 4.3m & idd_final lt 17.3m & v(xdut.header) gt casc_least & v(xdut.casc2) gt casc_least
* the supply current stands for the core's drain current, because device currents are lost when signoff
* renumbers an extraction. The bias cell's share, about 0.6 mA, settles ahead of the core.
tran 0.5n 310n
let band_error = abs(-i(Vvdd) / op1.idd_final - 1)
let en_margin = v(EN) - 0.5 * v(VDD)
meas tran en_rise when en_margin=0 rise=1
meas tran entry when band_error=0.02 fall=last
let worst_after = vecmax(band_error * (time gt entry))
if worst_after lt 0.02
let settle_ns = (entry - en_rise) * 1e9
print settle_ns
else
echo Error: the supply current does not stay within 2 % of the working state until 300 ns after EN rises
end
else
echo Error: the operating point with EN high is not the working state
end
.endc
"}
