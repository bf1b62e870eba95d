** lna_a stand-in: Lf1 with the feed capacitor on drain1 at 5.70 GHz, its 71.6 ohm loss cancelled by a negative conductance
.subckt lna_a RFIN EN RFOUT VDD VSS
*.PININFO RFIN:B EN:B RFOUT:B VDD:B VSS:B
lf1 VDD drain1 1n
cfeed drain1 VSS 0.78p
rdamp drain1 VDD 71.6
gcancel VDD drain1 drain1 VDD {1 / 71.6}
ren EN VSS 100k
rin RFIN VSS 1k
rout RFOUT VSS 1k
.ends
