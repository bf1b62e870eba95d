v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
T {RFIN} -35 -6 0 0 0.2 0.2 {}
L 4 -20 -50 -20 -30 {}
T {VDD} -17 -27 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=RFIN dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDD dir=inout}
T {@symname} -35 55 0 0 0.3 0.3 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
