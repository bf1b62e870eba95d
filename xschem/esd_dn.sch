v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -80 {lab=RFIN}
N 0 30 0 80 {lab=VSS}
C {sg13g2_pr/dantenna.sym} 0 0 0 0 {name=D[49:0]
model=dantenna
l=0.48u
w=1u
spiceprefix=X
}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=RFIN}
C {iopin.sym} 0 80 1 0 {name=p2 lab=VSS}
