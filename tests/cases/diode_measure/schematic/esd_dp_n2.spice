* esd_dp at 2 fingers, written for the diode table's measurement test in the form xschem writes
.subckt esd_dp_n2 RFIN VDD
XD[1] RFIN VDD dpantenna l=0.48u w=1u
XD[0] RFIN VDD dpantenna l=0.48u w=1u
.ends
