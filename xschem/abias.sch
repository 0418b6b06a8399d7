v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica pair} 160 -760 0 0 0.3 0.3 {}
T {rectifier, inn side (rising output)} 600 -760 0 0 0.3 0.3 {}
T {rectifier, inp side (falling output)} 1440 -760 0 0 0.3 0.3 {}
T {At balance each rectifier node sits near vdd because its 13 uA source exceeds the 10 uA sink, so the boost devices are off.} 600 -240 0 0 0.2 0.2 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -870 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -900 0 0 {name=p3 lab=tail}
C {opin.sym} 200 -870 0 0 {name=p4 lab=out}
C {ipin.sym} 60 -840 0 0 {name=p5 lab=vbp}
C {iopin.sym} 200 -840 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -810 0 0 {name=p7 lab=vdd_tail}
C {iopin.sym} 200 -780 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=Mrt
L=1
W=4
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
C {lab_pin.sym} 220 -670 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -640 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 220 -610 0 0 {name=l3 lab=rtail}
C {lab_pin.sym} 220 -640 0 0 {name=l4 lab=vdd}
T {one vbp unit: 5 uA replica tail} 240 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=Mr1
L=1
W=8
nf=2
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
C {lab_pin.sym} 220 -530 0 0 {name=l5 lab=rtail}
C {lab_pin.sym} 180 -500 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 -470 0 0 {name=l7 lab=ra}
C {lab_pin.sym} 220 -500 0 0 {name=l8 lab=rtail}
T {area 8 um2 keeps its offset inside the dead band; L 1 leaves the replica tail room at ss_cold} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=Mr2
L=1
W=8
nf=2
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
C {lab_pin.sym} 420 -530 0 0 {name=l9 lab=rtail}
C {lab_pin.sym} 380 -500 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -470 0 0 {name=l11 lab=rb}
C {lab_pin.sym} 420 -500 0 0 {name=l12 lab=rtail}
T {matches Mr1} 440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=Mna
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
C {lab_pin.sym} 220 -390 0 0 {name=l13 lab=ra}
C {lab_pin.sym} 180 -360 0 0 {name=l14 lab=ra}
C {lab_pin.sym} 220 -330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -360 0 0 {name=l16 lab=vss}
T {2 um fingers, as the 4x sinks} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=Mnb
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
C {lab_pin.sym} 420 -390 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 380 -360 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 420 -330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -360 0 0 {name=l20 lab=vss}
T {matches Mna} 440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -360 0 0 {name=Mny
L=1
W=8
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
C {lab_pin.sym} 660 -390 0 0 {name=l21 lab=y}
C {lab_pin.sym} 620 -360 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 660 -330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 660 -360 0 0 {name=l24 lab=vss}
T {4x copy of Mnb: 10 uA at balance, 20 uA fully switched} 680 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -640 0 0 {name=Mry
L=1
W=10.4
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
C {lab_pin.sym} 660 -670 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -640 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 660 -610 0 0 {name=l27 lab=y}
C {lab_pin.sym} 660 -640 0 0 {name=l28 lab=vdd}
T {2.6 vbp units: 13 uA, a 3 uA dead band over the sink} 560 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -640 0 0 {name=Mdy
L=0.25
W=2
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
C {lab_pin.sym} 860 -670 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 820 -640 0 0 {name=l30 lab=y}
C {lab_pin.sym} 860 -610 0 0 {name=l31 lab=y}
C {lab_pin.sym} 860 -640 0 0 {name=l32 lab=vdd}
T {1 um fingers as the boost devices; L 0.25 keeps y fast} 800 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -640 0 0 {name=Mty
L=0.25
W=68
nf=68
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
C {lab_pin.sym} 1060 -670 0 0 {name=l33 lab=vdd_tail}
C {lab_pin.sym} 1020 -640 0 0 {name=l34 lab=y}
C {lab_pin.sym} 1060 -610 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1060 -640 0 0 {name=l36 lab=vdd_tail}
T {34x Mdy: about six times the tail in a full step} 1000 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -640 0 0 {name=Msy
L=0.25
W=120
nf=120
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
C {lab_pin.sym} 1260 -670 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 -640 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1260 -610 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1260 -640 0 0 {name=l40 lab=vdd}
T {60x Mdy: the rising output must outrun the boosted tail, else it overshoots} 1120 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -360 0 0 {name=Mnz
L=1
W=8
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
C {lab_pin.sym} 1500 -390 0 0 {name=l41 lab=z}
C {lab_pin.sym} 1460 -360 0 0 {name=l42 lab=ra}
C {lab_pin.sym} 1500 -330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1500 -360 0 0 {name=l44 lab=vss}
T {matches Mny} 1520 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -640 0 0 {name=Mrz
L=1
W=10.4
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
C {lab_pin.sym} 1500 -670 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1460 -640 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1500 -610 0 0 {name=l47 lab=z}
C {lab_pin.sym} 1500 -640 0 0 {name=l48 lab=vdd}
T {matches Mry} 1520 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -640 0 0 {name=Mdz
L=0.25
W=2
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
C {lab_pin.sym} 1700 -670 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1660 -640 0 0 {name=l50 lab=z}
C {lab_pin.sym} 1700 -610 0 0 {name=l51 lab=z}
C {lab_pin.sym} 1700 -640 0 0 {name=l52 lab=vdd}
T {matches Mdy} 1720 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -640 0 0 {name=Mtz
L=0.25
W=68
nf=68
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
C {lab_pin.sym} 1900 -670 0 0 {name=l53 lab=vdd_tail}
C {lab_pin.sym} 1860 -640 0 0 {name=l54 lab=z}
C {lab_pin.sym} 1900 -610 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1900 -640 0 0 {name=l56 lab=vdd_tail}
T {matches Mty; a falling output needs no source boost, M6 sinks it} 1800 -720 0 0 0.2 0.2 {}
C {capa.sym} 840 -440 0 0 {name=Cwy value=5f m=1}
C {lab_pin.sym} 840 -470 0 0 {name=l57 lab=y}
C {lab_pin.sym} 840 -410 0 0 {name=l58 lab=vss}
T {wire load} 860 -450 0 0 0.2 0.2 {}
C {capa.sym} 1680 -440 0 0 {name=Cwz value=5f m=1}
C {lab_pin.sym} 1680 -470 0 0 {name=l59 lab=z}
C {lab_pin.sym} 1680 -410 0 0 {name=l60 lab=vss}
T {wire load} 1700 -450 0 0 0.2 0.2 {}
