v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -40 -60 40 20 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} 45 -80 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=hi dir=inout}
L 4 -60 -40 -40 -40 {}
T {hi} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=lo dir=inout}
L 4 -60 -20 -40 -20 {}
T {lo} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vss dir=inout}
L 4 -60 0 -40 0 {}
T {vss} -35 -6 0 0 0.15 0.15 {}
