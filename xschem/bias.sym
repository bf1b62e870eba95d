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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ENB dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=BIAS1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=BIAS3 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=CASC2 dir=inout}
T {@symname} -30 -50 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
T {EN} -55 -26 0 0 0.2 0.2 {}
T {ENB} -55 14 0 0 0.2 0.2 {}
T {BIAS1} 55 -46 0 1 0.2 0.2 {}
T {BIAS3} 55 -6 0 1 0.2 0.2 {}
T {CASC2} 55 34 0 1 0.2 0.2 {}
