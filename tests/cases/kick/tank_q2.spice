** lna_a stand-in: Lf1 with the feed capacitor on drain1 at 5.70 GHz, damped to Q = 2.0
.subckt lna_a RFIN EN RFOUT VDD VSS
*.PININFO RFIN:B EN:B RFOUT:B VDD:B VSS:B
lf1 VDD drain1 1n
cfeed drain1 VSS 0.78p
rdamp drain1 VDD 71.6
ren EN VSS 100k
rin RFIN VSS 1k
rout RFOUT VSS 1k
.ends
