zin testbench: lna_a with EN high between 50 ohm ports, the impedance into RFIN at one frequency
{{libraries}}

{{cells}}

* RFIN rests at 0 V through the source
vdd VDD 0 dc {{vdd}}
xdut RFIN VDD RFOUT VDD 0 lna_a
vsrc src 0 dc 0 ac 1
rsrc src RFIN 50
rload RFOUT 0 50

.control
ac lin 1 {{frequency}} {{frequency}}
let z = 50 * v(RFIN) / (v(src) - v(RFIN))
let z_real = real(z)
let z_imag = imag(z)
print z_real z_imag
.endc

.end
