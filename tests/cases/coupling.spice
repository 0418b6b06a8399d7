* wiring capacitors of a small extracted cell, in Magic's form
.subckt cell inp inn out vss
X0 xota_o1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
C0 inp inn 1.5f
C1 inn inp 0.5f
C2 xota_o1 inp 0.003p
C3 inn xota_o1 1.2f
C4 inp vss 4f $ **FLOATING
C5 out xota_d2 0
C6 out out 2f
C7 inn vss 3e-15
.ends cell
