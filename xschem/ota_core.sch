v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -670 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -700 0 0 {name=p3 lab=out}
C {iopin.sym} 200 -730 0 0 {name=p9 lab=cz}
C {ipin.sym} 60 -640 0 0 {name=p4 lab=vbp}
C {ipin.sym} 60 -610 0 0 {name=p5 lab=vbn}
C {iopin.sym} 200 -670 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -640 0 0 {name=p7 lab=vdd_tail}
C {iopin.sym} 200 -610 0 0 {name=p8 lab=vss}
C {ota.sym} 400 -400 0 0 {name=xota}
C {lab_pin.sym} 280 -460 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 280 -420 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 520 -420 0 0 {name=l3 lab=out}
C {lab_pin.sym} 520 -380 0 0 {name=l4 lab=tail}
C {lab_pin.sym} 520 -340 0 0 {name=l22 lab=cz}
C {lab_pin.sym} 280 -380 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 -340 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 360 -520 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 440 -520 0 0 {name=l7 lab=vdd_tail}
C {lab_pin.sym} 400 -280 0 0 {name=l8 lab=vss}
C {abias.sym} 800 -400 0 0 {name=xabias}
C {lab_pin.sym} 680 -460 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 680 -420 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 920 -380 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 920 -420 0 0 {name=l12 lab=out}
C {lab_pin.sym} 680 -380 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 760 -520 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 840 -520 0 0 {name=l15 lab=vdd_tail}
C {lab_pin.sym} 800 -280 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -400 0 0 {name=Cinp model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -430 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 1240 -370 0 0 {name=l24 lab=vss}
T {1 pF on the common-mode input: the pair's gate needs a capacitance of its own, or the noise on the held charge never rolls off} 1260 -410 0 0 0.2 0.2 {}
