** lna_a stand-in: drain1 fed through 200 ohm with 1 pF to VSS, and gate2 through 2 kohm with its 2 pF bypass
.subckt lna_a RFIN EN RFOUT VDD VSS
*.PININFO RFIN:B EN:B RFOUT:B VDD:B VSS:B
rfeed VDD drain1 200
cfeed drain1 VSS 1p
rgate EN gate2 2k
cbypass gate2 VSS 2p
rin RFIN VSS 1k
rout RFOUT VSS 1k
.ends
