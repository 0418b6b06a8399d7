* three fingers of one pfet in both orientations, a wider finger on the same nets, a dummy,
* a resistor and two capacitors, as Magic's flat extraction writes them
.subckt cell a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=2.32 ps=17.16 w=4 l=1
X5 a b vss sky130_fd_pr__res_high_po_0p69 l=1.5
C0 a b 1.5f
C1 g vss 0.25f $ **FLOATING
.ends
