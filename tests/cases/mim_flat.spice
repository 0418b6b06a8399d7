* two MIM units of one size between a and b and one of another between c and vss, with the
* plate overlap that Magic counts in the wiring capacitors, as its flat extraction writes them
.subckt cell a b c g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 c vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a b 20.5f
C1 b a 0.002p
C2 c vss 4.25f $ **FLOATING
C3 a c 0.5f
.ends
