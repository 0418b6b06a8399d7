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
L 4 -40 -20 -20 -20 {}
L 4 20 -20 40 -20 {}
L 4 -40 20 -20 20 {}
L 4 0 40 0 60 {}
B 4 -20 -40 20 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=b dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=on dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {a} -18 -27 0 0 0.15 0.15 {}
T {b} 18 -27 0 1 0.15 0.15 {}
T {on} -18 13 0 0 0.15 0.15 {}
T {vss} 3 45 0 0 0.15 0.15 {}
