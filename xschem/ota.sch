v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -970 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -940 0 0 {name=p3 lab=out}
C {iopin.sym} 200 -910 0 0 {name=p4 lab=tail}
C {iopin.sym} 200 -880 0 0 {name=p5 lab=cz}
C {ipin.sym} 60 -850 0 0 {name=p6 lab=vbp}
C {ipin.sym} 60 -820 0 0 {name=p7 lab=vbn}
C {iopin.sym} 200 -790 0 0 {name=p8 lab=vdd}
C {iopin.sym} 200 -760 0 0 {name=p9 lab=vdd_tail}
C {iopin.sym} 200 -730 0 0 {name=p10 lab=vss}
T {first stage} 260 -760 0 0 0.3 0.3 {}
T {second stage} 900 -760 0 0 0.3 0.3 {}
T {compensation} 1500 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -640 0 0 {name=Mt
L=1
W=36
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -670 0 1 {name=l1 lab=vdd_tail}
C {lab_pin.sym} 420 -640 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 460 -610 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 460 -640 0 1 {name=l4 lab=vdd_tail}
T {9 vbp units: 45 uA quiescent tail, sized with Cc from the settling budget} 500 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=M1
L=0.75
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=o1}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd_tail}
T {vsg 0.83 V with the whole boosted tail at ss_cold; L 0.75 for first-stage gain; well on vdd_tail, so the body effect lifts vsg and the drains keep 0.19 V beyond saturation at fs_hot} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -500 0 0 {name=M2
L=0.75
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 -530 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 -500 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 660 -470 0 1 {name=l11 lab=d2}
C {lab_pin.sym} 660 -500 0 1 {name=l12 lab=vdd_tail}
T {matches M1} 700 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -360 0 0 {name=M4
L=2
W=28
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -390 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 280 -360 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 320 -330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -360 0 1 {name=l16 lab=vss}
T {matches M3} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -360 0 0 {name=M3
L=2
W=28
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 -390 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 620 -360 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 660 -330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 -360 0 1 {name=l20 lab=vss}
T {W/L 14: lower vgs for the pair's headroom at fs_hot; at W/L 7 the boosted tail pushed M2 into triode there and the stage latched; L 2 for the offset that the replica reads as imbalance, which moved the falling boost; lvt makes less channel noise per gm than nfet_01v8} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=M7
L=1
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -670 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -640 0 0 {name=l22 lab=g7}
C {lab_pin.sym} 1020 -610 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1020 -640 0 1 {name=l24 lab=vdd}
T {16 times Mb7: 88 uA at about 0.1 V overdrive, so it stays saturated at 1.5 V out} 1060 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -640 0 0 {name=Mb7
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -670 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 -640 0 0 {name=l26 lab=g7b}
C {lab_pin.sym} 1320 -610 0 1 {name=l27 lab=g7b}
C {lab_pin.sym} 1320 -640 0 1 {name=l28 lab=vdd}
T {local diode of low current density for M7} 1360 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -460 0 0 {name=Mc7
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -490 0 1 {name=l29 lab=g7b}
C {lab_pin.sym} 1280 -460 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1320 -430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 -460 0 1 {name=l32 lab=vss}
T {one vbn unit: about 5.5 uA into Mb7} 1360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -460 0 0 {name=Rf
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -490 0 1 {name=l33 lab=g7b}
C {lab_pin.sym} 1100 -430 0 1 {name=l34 lab=g7}
C {lab_pin.sym} 1080 -460 0 0 {name=l35 lab=vss}
T {about 31 kohm (36 at ss_hot): with Cg7 a corner near 2 MHz, and the gate recovers within the amplify phase} 1120 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Cg7 model=cap_mim_m3_1 W=22.35 L=22.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l36 lab=g7}
C {lab_pin.sym} 1300 -270 0 1 {name=l37 lab=vdd}
T {2 pF: puts the noise of Rf and the bias below the reset crossover; two units, as the kit draws 30 um at most; bottom plate (c1) on vdd} 1320 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M6
L=1
W=120
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l38 lab=out}
C {lab_pin.sym} 980 -300 0 0 {name=l39 lab=o1}
C {lab_pin.sym} 1020 -270 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l41 lab=vss}
T {W120: gm6 well above gm7, so M7 and M6 add less at out, and the falling step ends with less overshoot at ff_hot} 1060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -560 0 0 {name=Rz
L=1.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -590 0 1 {name=l42 lab=o1}
C {lab_pin.sym} 1600 -530 0 1 {name=l43 lab=cz}
C {lab_pin.sym} 1580 -560 0 0 {name=l44 lab=vss}
T {about 1.5 kohm: of L1.25, L1.5 and L2 the shortest that kept the falling overshoot at ff_hot below 4% on the extracted core (4.2% since the replica grew); longer takes back falling boost, and the first cut of 2.9 kohm cost noise} 1620 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -420 0 0 {name=Cc model=cap_mim_m3_1 W=25.75 L=25.75 MF=3 spiceprefix=X}
C {lab_pin.sym} 1600 -450 0 1 {name=l45 lab=cz}
C {lab_pin.sym} 1600 -390 0 1 {name=l46 lab=out}
T {4 pF: the mirror and pair noise held on x falls with Cc; three units, as the kit draws 30 um at most; bottom plate (c1) on out} 1620 -440 0 0 0.2 0.2 {}
T {typed out by xschem/ota_sheets.py, which is the source to edit} 60 -1120 0 0 0.3 0.3 {}
