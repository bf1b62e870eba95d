diode_cap testbench: small-signal admittance of an esd diode cell seen at rfin
.include "{{cell_netlist}}"
.include "{{diodes_lib}}"

* rfin carries the ac drive, the other port is held at dc and is ac ground
xdut {{nodes}} {{cell}}
vrf rfin 0 dc {{rfin_v}} ac 1
vother other 0 dc {{other_v}}

.temp 27

.control
ac lin 1 1meg 1meg
let y = -i(vrf) / v(rfin)
let c_1meg = imag(y) / (2 * pi * real(frequency))
let g_1meg = real(y)
print c_1meg g_1meg

ac lin 1 24g 24g
let y = -i(vrf) / v(rfin)
let c_24g = imag(y) / (2 * pi * real(frequency))
let g_24g = real(y)
print c_24g g_24g
.endc

.end
