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
T {rectifier, inp side (falling output)} 1900 -760 0 0 0.3 0.3 {}
T {Each sink mirrors one replica branch and each source the other, so an imbalance raises the sink and lowers the source at once. At balance each source can carry 1.5 to 2 times its sink, so at balance y rests about 50 mV and z 80 to 290 mV below vdd (tt, ss_cold, ff_hot), well short of the threshold of the boost devices.} 700 -200 0 0 0.2 0.2 {}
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
W=40
nf=10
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
C {lab_pin.sym} 220 -500 0 1 {name=l8 lab=vdd}
T {40/0.5 in weak inversion for the most current per mV; 20 um2, because the replica offset led the spread of the falling boost under mismatch; well on vdd for the body effect} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=Mr2
L=0.5
W=40
nf=10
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
C {lab_pin.sym} 480 -500 0 1 {name=l12 lab=vdd}
T {matches Mr1} 520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -360 0 0 {name=Mna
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -390 0 1 {name=l13 lab=ra}
C {lab_pin.sym} 180 -360 0 0 {name=l14 lab=ra}
C {lab_pin.sym} 220 -330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -360 0 1 {name=l16 lab=vss}
T {lvt at W/L 10: a low diode voltage gives the replica pair its drain-source headroom at fs_hot; L 1 for matching} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -360 0 0 {name=Mnb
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 -390 0 1 {name=l17 lab=rb}
C {lab_pin.sym} 440 -360 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 480 -330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 -360 0 1 {name=l20 lab=vss}
T {matches Mna} 520 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -360 0 0 {name=Mny
L=1
W=40
nf=8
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
C {lab_pin.sym} 780 -390 0 1 {name=l21 lab=y}
C {lab_pin.sym} 740 -360 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 780 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -360 0 1 {name=l24 lab=vss}
T {4x Mnb: 25 uA at balance, 50 uA fully switched} 820 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -360 0 0 {name=Mmy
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -390 0 1 {name=l25 lab=gy}
C {lab_pin.sym} 980 -360 0 0 {name=l26 lab=ra}
C {lab_pin.sym} 1020 -330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 -360 0 1 {name=l28 lab=vss}
T {1x Mna into the source's diode} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=Mgy
L=0.25
W=12
nf=3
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
C {lab_pin.sym} 980 -640 0 0 {name=l30 lab=gy}
C {lab_pin.sym} 1020 -610 0 1 {name=l31 lab=gy}
C {lab_pin.sym} 1020 -640 0 1 {name=l32 lab=vdd}
T {near weak inversion; L 0.25 keeps gy fast} 1060 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -640 0 0 {name=Mry
L=0.25
W=96
nf=24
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
C {lab_pin.sym} 780 -670 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 -640 0 0 {name=l34 lab=gy}
C {lab_pin.sym} 780 -610 0 1 {name=l35 lab=y}
C {lab_pin.sym} 780 -640 0 1 {name=l36 lab=vdd}
T {8x Mgy: 50 uA at balance, twice the sink} 820 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -640 0 0 {name=Mdy
L=0.18
W=4
nf=4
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
C {lab_pin.sym} 1260 -670 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 -640 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1260 -610 0 1 {name=l39 lab=y}
C {lab_pin.sym} 1260 -640 0 1 {name=l40 lab=vdd}
T {W4: a diode of W1 let the boosted tail latch the first-stage mirror at ss_hot} 1300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -640 0 0 {name=Mty
L=0.18
W=48
nf=48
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
C {lab_pin.sym} 1500 -670 0 1 {name=l41 lab=vdd_tail}
C {lab_pin.sym} 1460 -640 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1500 -610 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1500 -640 0 1 {name=l44 lab=vdd_tail}
T {12x Mdy: a rising boost of 5.5 to 6.6 at the five corners on the extracted core; L 0.18 leaks little at ff_hot} 1540 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -640 0 0 {name=Msy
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
C {lab_pin.sym} 1740 -670 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1700 -640 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1740 -610 0 1 {name=l47 lab=out}
C {lab_pin.sym} 1740 -640 0 1 {name=l48 lab=vdd}
T {15x Mdy: the rising output must outrun the boosted tail} 1780 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -360 0 0 {name=Mnz
L=1
W=40
nf=8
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
C {lab_pin.sym} 1980 -390 0 1 {name=l49 lab=z}
C {lab_pin.sym} 1940 -360 0 0 {name=l50 lab=ra}
C {lab_pin.sym} 1980 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1980 -360 0 1 {name=l52 lab=vss}
T {4x Mna: 25 uA at balance, 50 uA fully switched} 2020 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -360 0 0 {name=Mmz
L=1
W=20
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
C {lab_pin.sym} 2220 -390 0 1 {name=l53 lab=gz}
C {lab_pin.sym} 2180 -360 0 0 {name=l54 lab=rb}
C {lab_pin.sym} 2220 -330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 -360 0 1 {name=l56 lab=vss}
T {2x Mnb: 12.5 uA, so that the source follows rb within the short falling imbalance} 2260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -640 0 0 {name=Mgz
L=0.25
W=24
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
C {lab_pin.sym} 2220 -670 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2180 -640 0 0 {name=l58 lab=gz}
C {lab_pin.sym} 2220 -610 0 1 {name=l59 lab=gz}
C {lab_pin.sym} 2220 -640 0 1 {name=l60 lab=vdd}
T {W24 for twice the current of Mgy at the same density near weak inversion} 2260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -640 0 0 {name=Mrz
L=0.25
W=64
nf=16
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
C {lab_pin.sym} 1980 -670 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1940 -640 0 0 {name=l62 lab=gz}
C {lab_pin.sym} 1980 -610 0 1 {name=l63 lab=z}
C {lab_pin.sym} 1980 -640 0 1 {name=l64 lab=vdd}
T {8/3 x Mgz: 33 uA at balance, 1.33 times the sink; 1.5 left more dies short of falling boost, while 1.33 leaves a few dies in a hundred with Mtz on at rest} 2020 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -640 0 0 {name=Mdz
L=0.18
W=3
nf=3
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
C {lab_pin.sym} 2460 -670 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2420 -640 0 0 {name=l66 lab=z}
C {lab_pin.sym} 2460 -610 0 1 {name=l67 lab=z}
C {lab_pin.sym} 2460 -640 0 1 {name=l68 lab=vdd}
T {W3 in three 1 um fingers like Mtz, so the ratio holds; pfet_01v8 because the lvt device leaks 0.12 uA per um at ff_hot with its gate at vdd} 2500 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -640 0 0 {name=Mtz
L=0.18
W=70
nf=70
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
C {lab_pin.sym} 2700 -670 0 1 {name=l69 lab=vdd_tail}
C {lab_pin.sym} 2660 -640 0 0 {name=l70 lab=z}
C {lab_pin.sym} 2700 -610 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 2700 -640 0 1 {name=l72 lab=vdd_tail}
T {23x Mdz: a falling boost of 5.8 to 7.0 at the five corners on the extracted core; more overshoots at ff_hot} 2740 -600 0 0 0.2 0.2 {}
T {typed out by xschem/ota_sheets.py, which is the source to edit} 60 -1120 0 0 0.3 0.3 {}
