v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -80 {lab=VDD}
N 0 30 0 80 {lab=RFIN}
C {sg13g2_pr/dpantenna.sym} 0 0 0 0 {name=D[49:0]
model=dpantenna
l=0.48u
w=1u
spiceprefix=X
}
C {iopin.sym} 0 80 1 0 {name=p1 lab=RFIN}
C {iopin.sym} 0 -80 3 0 {name=p2 lab=VDD}
