* the schematic of tests/cases/flat_fingers.spice, one level of hierarchy as xschem writes it
.subckt cell a b g vdd vss
xinner a b g vdd vss inner
.ends

.subckt inner a b g vdd vss
XM1 a g b vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 b g a vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 mult=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po_0p69 L=1.5 mult=1 m=1
.ends
