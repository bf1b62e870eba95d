* esd_dp at 2 fingers, written for the diode table's measurement test in the form Magic writes
.subckt esd_dp_n2 RFIN VDD
X0 RFIN VDD dpantenna l=1u w=0.48u
X1 RFIN VDD dpantenna l=1u w=0.48u
Cw0 RFIN VDD 2.0f
Cw1 VDD RFIN 1.5f
.ends esd_dp_n2
