v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -40 -60 40 120 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} 45 -80 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
L 4 -60 -40 -40 -40 {}
T {vdd} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
T {vss} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vg dir=in}
L 4 -60 0 -40 0 {}
T {vg} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=out dir=inout}
L 4 -60 20 -40 20 {}
T {out} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=xd dir=inout}
L 4 -60 40 -40 40 {}
T {xd} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=xg dir=inout}
L 4 -60 60 -40 60 {}
T {xg} -35 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=ibp dir=inout}
L 4 -60 80 -40 80 {}
T {ibp} -35 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=ab dir=inout}
L 4 -60 100 -40 100 {}
T {ab} -35 94 0 0 0.15 0.15 {}
