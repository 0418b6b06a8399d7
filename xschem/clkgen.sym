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
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 4 -60 -100 60 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=phi1 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=phi1_b dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=phi1e dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=phi1e_b dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=phi2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=phi2_b dir=out}
B 5 77.5 37.5 82.5 42.5 {name=track dir=out}
B 5 77.5 57.5 82.5 62.5 {name=track_b dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} 0 50 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -115 0 0 0.2 0.2 {}
T {clk} -57 -67 0 0 0.15 0.15 {}
T {en} -57 -27 0 0 0.15 0.15 {}
T {phi1} 57 -87 0 1 0.15 0.15 {}
T {phi1_b} 57 -67 0 1 0.15 0.15 {}
T {phi1e} 57 -47 0 1 0.15 0.15 {}
T {phi1e_b} 57 -27 0 1 0.15 0.15 {}
T {phi2} 57 -7 0 1 0.15 0.15 {}
T {phi2_b} 57 13 0 1 0.15 0.15 {}
T {track} 57 33 0 1 0.15 0.15 {}
T {track_b} 57 53 0 1 0.15 0.15 {}
T {vdd} 3 -117 0 0 0.15 0.15 {}
T {vss} 3 105 0 0 0.15 0.15 {}
