v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=BIAS1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BIAS3 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=CASC1 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=CASC2 dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
T {EN} -55 -6 0 0 0.2 0.2 {}
T {BIAS1} 55 -66 0 1 0.2 0.2 {}
T {BIAS3} 55 -26 0 1 0.2 0.2 {}
T {CASC1} 55 14 0 1 0.2 0.2 {}
T {CASC2} 55 54 0 1 0.2 0.2 {}
