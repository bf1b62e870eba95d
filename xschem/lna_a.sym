v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
T {RFIN} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {EN} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {RFOUT} 55 -26 0 1 0.2 0.2 {}
L 4 -40 -70 -40 -50 {}
T {VDD} -37 -47 0 0 0.2 0.2 {}
L 4 -40 50 -40 70 {}
T {VSS} -37 35 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFIN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=RFOUT dir=inout}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDD dir=inout}
B 5 -42.5 67.5 -37.5 72.5 {name=VSS dir=inout}
T {@symname} -55 75 0 0 0.3 0.3 {}
T {@name} -60 -85 0 0 0.2 0.2 {}
