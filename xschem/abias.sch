v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -970 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -940 0 0 {name=p3 lab=tail}
C {opin.sym} 200 -910 0 0 {name=p4 lab=out}
C {ipin.sym} 60 -880 0 0 {name=p5 lab=vbp}
C {iopin.sym} 200 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -820 0 0 {name=p7 lab=vdd_tail}
C {iopin.sym} 200 -790 0 0 {name=p8 lab=vss}
T {replica pair} 160 -760 0 0 0.3 0.3 {}
T {rectifier, inn side (rising output)} 700 -760 0 0 0.3 0.3 {}
T {rectifier, inp side (falling output)} 1700 -760 0 0 0.3 0.3 {}
T {At balance each source exceeds its sink, so y and z rest near vdd and the boost devices are off. z rests in the knee of Mrz, 0.16 to 0.19 V below vdd, where the lvt Mtz leaks at ff_hot.} 700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=Mrt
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
C {lab_pin.sym} 220 -670 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -640 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 -610 0 1 {name=l3 lab=rtail}
C {lab_pin.sym} 220 -640 0 1 {name=l4 lab=vdd}
T {2.5 vbp units: 12.5 uA, scaled with the main tail (45/35)} 260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=Mr1
L=0.5
W=20
nf=5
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
C {lab_pin.sym} 220 -530 0 1 {name=l5 lab=rtail}
C {lab_pin.sym} 180 -500 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 -470 0 1 {name=l7 lab=ra}
C {lab_pin.sym} 220 -500 0 1 {name=l8 lab=rtail}
T {weak inversion for the most current per mV; 10 um2 keeps its offset inside the dead band} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=Mr2
L=0.5
W=20
nf=5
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
C {lab_pin.sym} 480 -530 0 1 {name=l9 lab=rtail}
C {lab_pin.sym} 440 -500 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 480 -470 0 1 {name=l11 lab=rb}
C {lab_pin.sym} 480 -500 0 1 {name=l12 lab=rtail}
T {matches Mr1} 520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=Mna
L=1
W=5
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
C {lab_pin.sym} 220 -390 0 1 {name=l13 lab=ra}
C {lab_pin.sym} 180 -360 0 0 {name=l14 lab=ra}
C {lab_pin.sym} 220 -330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -360 0 1 {name=l16 lab=vss}
T {L 1 for matching; ra still settles in about 2 ns} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -360 0 0 {name=Mnb
L=1
W=5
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
C {lab_pin.sym} 480 -390 0 1 {name=l17 lab=rb}
C {lab_pin.sym} 440 -360 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 480 -330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 -360 0 1 {name=l20 lab=vss}
T {matches Mna} 520 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -360 0 0 {name=Mny
L=1
W=25
nf=5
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
C {lab_pin.sym} 780 -390 0 1 {name=l21 lab=y}
C {lab_pin.sym} 740 -360 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 780 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -360 0 1 {name=l24 lab=vss}
T {5x Mnb: 31 uA at balance, 62 uA fully switched} 820 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -640 0 0 {name=Mry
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
C {lab_pin.sym} 780 -670 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 740 -640 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 780 -610 0 1 {name=l27 lab=y}
C {lab_pin.sym} 780 -640 0 1 {name=l28 lab=vdd}
T {9 vbp units: 45 uA against 34 uA of sink with its drain near vdd, so y rests 0.09 to 0.12 V below vdd} 820 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=Mdy
L=0.18
W=1
nf=1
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
C {lab_pin.sym} 1020 -670 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -640 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1020 -610 0 1 {name=l31 lab=y}
C {lab_pin.sym} 1020 -640 0 1 {name=l32 lab=vdd}
T {L 0.18: a seventh of the leakage of L 0.15 at ff_hot for 0.6 of its current at ss_cold} 1060 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -640 0 0 {name=Mty
L=0.18
W=40
nf=40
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
C {lab_pin.sym} 1260 -670 0 1 {name=l33 lab=vdd_tail}
C {lab_pin.sym} 1220 -640 0 0 {name=l34 lab=y}
C {lab_pin.sym} 1260 -610 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1260 -640 0 1 {name=l36 lab=vdd_tail}
T {40x Mdy: a rising boost of five at ss_cold} 1300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -640 0 0 {name=Msy
L=0.18
W=60
nf=60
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
C {lab_pin.sym} 1500 -670 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1460 -640 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1500 -610 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1500 -640 0 1 {name=l40 lab=vdd}
T {60x Mdy: the rising output must outrun the boosted tail} 1540 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -360 0 0 {name=Mnz
L=1
W=30
nf=6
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
C {lab_pin.sym} 1780 -390 0 1 {name=l41 lab=z}
C {lab_pin.sym} 1740 -360 0 0 {name=l42 lab=ra}
C {lab_pin.sym} 1780 -330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1780 -360 0 1 {name=l44 lab=vss}
T {6x Mna: 37.5 uA at balance, 75 uA fully switched, so z falls fast} 1820 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -640 0 0 {name=Mrz
L=1
W=37.5
nf=6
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
C {lab_pin.sym} 1780 -670 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1740 -640 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1780 -610 0 1 {name=l47 lab=z}
C {lab_pin.sym} 1780 -640 0 1 {name=l48 lab=vdd}
T {7.5 vbp units: 47 uA; a larger source restores the dead band but loses the falling boost} 1820 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -640 0 0 {name=Mdz
L=0.5
W=1
nf=1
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
C {lab_pin.sym} 2020 -670 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 -640 0 0 {name=l50 lab=z}
C {lab_pin.sym} 2020 -610 0 1 {name=l51 lab=z}
C {lab_pin.sym} 2020 -640 0 1 {name=l52 lab=vdd}
T {lvt: z must reach conduction within the short imbalance of a falling step} 2060 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -640 0 0 {name=Mtz
L=0.5
W=60
nf=60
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
C {lab_pin.sym} 2260 -670 0 1 {name=l53 lab=vdd_tail}
C {lab_pin.sym} 2220 -640 0 0 {name=l54 lab=z}
C {lab_pin.sym} 2260 -610 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 2260 -640 0 1 {name=l56 lab=vdd_tail}
T {60x Mdz: the falling step's imbalance is short, so this side is the stronger} 2300 -600 0 0 0.2 0.2 {}
C {capa.sym} 1000 -440 0 0 {name=Cwy value=5f m=1}
C {lab_pin.sym} 1000 -470 0 1 {name=l57 lab=y}
C {lab_pin.sym} 1000 -410 0 1 {name=l58 lab=vss}
T {wire load} 1020 -450 0 0 0.2 0.2 {}
C {capa.sym} 2000 -440 0 0 {name=Cwz value=5f m=1}
C {lab_pin.sym} 2000 -470 0 1 {name=l59 lab=z}
C {lab_pin.sym} 2000 -410 0 1 {name=l60 lab=vss}
T {wire load} 2020 -450 0 0 0.2 0.2 {}
T {typed out by xschem/ota_sheets.py, which is the source to edit} 60 -1120 0 0 0.3 0.3 {}
