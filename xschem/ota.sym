v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out}
B 5 117.5 17.5 122.5 22.5 {name=tail dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=cz dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=vdd_tail dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 30 0 0 0.3 0.3 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
T {inp} -95 -65 0 0 0.2 0.2 {}
T {inn} -95 -25 0 0 0.2 0.2 {}
T {vbp} -95 15 0 0 0.2 0.2 {}
T {vbn} -95 55 0 0 0.2 0.2 {}
T {out} 95 -25 0 1 0.2 0.2 {}
T {tail} 95 15 0 1 0.2 0.2 {}
T {cz} 95 55 0 1 0.2 0.2 {}
T {vdd} -55 -95 0 0 0.2 0.2 {}
T {vdd_tail} 25 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
