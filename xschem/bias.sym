v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ibias dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=vbp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=vbn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {ibias} -38 -27 0 0 0.15 0.15 {}
T {en} -38 13 0 0 0.15 0.15 {}
T {vbp} 38 -27 0 1 0.15 0.15 {}
T {vbn} 38 13 0 1 0.15 0.15 {}
T {vdd} 3 -57 0 0 0.15 0.15 {}
T {vss} 3 45 0 0 0.15 0.15 {}
