v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} 260 -760 0 0 0.3 0.3 {}
T {second stage} 760 -760 0 0 0.3 0.3 {}
T {compensation} 980 -760 0 0 0.3 0.3 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -870 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -900 0 0 {name=p3 lab=out}
C {iopin.sym} 200 -870 0 0 {name=p4 lab=tail}
C {ipin.sym} 60 -840 0 0 {name=p5 lab=vbp}
C {iopin.sym} 200 -840 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -810 0 0 {name=p7 lab=vdd_tail}
C {iopin.sym} 200 -780 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -640 0 0 {name=Mt
L=1
W=28
nf=7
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
C {lab_pin.sym} 460 -670 0 0 {name=l1 lab=vdd_tail}
C {lab_pin.sym} 420 -640 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 460 -610 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 460 -640 0 0 {name=l4 lab=vdd_tail}
T {7 vbp units: 35 uA quiescent tail} 500 -660 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 320 -530 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=o1}
C {lab_pin.sym} 320 -500 0 0 {name=l8 lab=tail}
T {vsg 0.83 V with the whole boosted tail at ss_cold; L 0.75 for first-stage gain} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -500 0 0 {name=M2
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
C {lab_pin.sym} 600 -530 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 560 -500 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 600 -470 0 0 {name=l11 lab=d2}
C {lab_pin.sym} 600 -500 0 0 {name=l12 lab=tail}
T {matches M1} 640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M4
L=1
W=16
nf=4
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
C {lab_pin.sym} 320 -390 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 280 -360 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 320 -330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -360 0 0 {name=l16 lab=vss}
T {matches M3} 120 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -360 0 0 {name=M3
L=1
W=16
nf=4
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
C {lab_pin.sym} 600 -390 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 560 -360 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 600 -330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 600 -360 0 0 {name=l20 lab=vss}
T {weak inversion holds o1 near 0.66 V, so the pair keeps 0.35 V across it} 380 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -640 0 0 {name=M7
L=1
W=48
nf=12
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
C {lab_pin.sym} 840 -670 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 800 -640 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 840 -610 0 0 {name=l23 lab=out}
C {lab_pin.sym} 840 -640 0 0 {name=l24 lab=vdd}
T {12 vbp units: 60 uA quiescent} 880 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 0 {name=M6
L=1
W=55
nf=10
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
C {lab_pin.sym} 840 -390 0 0 {name=l25 lab=out}
C {lab_pin.sym} 800 -360 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 840 -330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 840 -360 0 0 {name=l28 lab=vss}
T {3.44x the M4 width at 3.43x its current, so o1 sits at zero systematic offset; gm6 near 1 mS} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -560 0 0 {name=Rz
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -590 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 1040 -530 0 0 {name=l30 lab=cz}
C {lab_pin.sym} 1020 -560 0 0 {name=l31 lab=vss}
T {about 2.9 kohm: zero near the second pole} 1060 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -420 0 0 {name=Cc model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -450 0 0 {name=l32 lab=cz}
C {lab_pin.sym} 1040 -390 0 0 {name=l33 lab=out}
T {2.2 pF: kT/Cc noise within budget; bottom plate (c1) on out} 1060 -440 0 0 0.2 0.2 {}
C {capa.sym} 1300 -560 0 0 {name=Cwout value=20f m=1}
C {lab_pin.sym} 1300 -590 0 0 {name=l34 lab=out}
C {lab_pin.sym} 1300 -530 0 0 {name=l35 lab=vss}
T {wire load} 1320 -570 0 0 0.2 0.2 {}
C {capa.sym} 1300 -420 0 0 {name=Cwo1 value=5f m=1}
C {lab_pin.sym} 1300 -450 0 0 {name=l36 lab=o1}
C {lab_pin.sym} 1300 -390 0 0 {name=l37 lab=vss}
T {wire load} 1320 -430 0 0 0.2 0.2 {}
C {capa.sym} 1420 -560 0 0 {name=Cwtail value=10f m=1}
C {lab_pin.sym} 1420 -590 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 1420 -530 0 0 {name=l39 lab=vss}
T {wire load} 1440 -570 0 0 0.2 0.2 {}
