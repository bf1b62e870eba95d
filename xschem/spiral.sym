v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist inductor w=@w s=@s d=@d nr_r=@nr_r"
lvs_format="L@name @pinlist inductor w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=X
w=8u
s=2.1u
d=130u
nr_r=2"
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
L 4 7.5 -26.25 7.5 -21.25 {}
L 4 5 -23.75 10 -23.75 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout propag=1 sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout propag=0 sim_pinnumber=2}
B 5 27.5 27.5 32.5 32.5 {name=sub dir=inout sim_pinnumber=3}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 15 -38.75 0 0 0.2 0.2 {}
T {w=@w
s=@s
d=@d
nr_r=@nr_r} 15 -26.25 0 0 0.2 0.2 {layer=13}
T {p} -10 -30 0 1 0.15 0.15 {layer=7}
T {m} -10 20 0 1 0.15 0.15 {layer=7}
T {sub} 40 30 0 1 0.15 0.15 {layer=7}
