* esd_dn, extracted by Magic
.subckt esd_dn RFIN VSS
X0 VSS RFIN dantenna l=1u w=0.48u
Cw0 RFIN VSS 3.0e-14
Cw1 VSS RFIN 12f
Cw2 VSS untied_substrate 5e-15
Rfloat0 untied_substrate 0 1e15
.ends esd_dn
