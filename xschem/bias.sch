v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {enable} 60 -380 0 0 0.4 0.4 {}
T {input mirror, vbn} 60 -80 0 0 0.4 0.4 {}
T {vbp branch, 10 uA} 960 -380 0 0 0.4 0.4 {}
T {cascode biases} 1500 -380 0 0 0.4 0.4 {}
T {The input cascode and the vbp sink cascode share vnc, so both mirror feet sit at the same drain voltage.
vnc needs no current from the vbp branch, which keeps the all-off state from holding after en rises.} 60 560 0 0 0.3 0.3 {}
C {ipin.sym} 60 -460 0 0 {name=p1 lab=ibias}
C {ipin.sym} 60 -430 0 0 {name=p2 lab=en}
C {opin.sym} 260 -460 0 0 {name=p3 lab=vbp}
C {opin.sym} 260 -430 0 0 {name=p4 lab=vbn}
C {iopin.sym} 400 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} 400 -430 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -280 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -310 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -280 0 0 {name=l2 lab=en}
C {lab_pin.sym} 140 -250 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 140 -280 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 -180 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -210 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 100 -180 0 0 {name=l6 lab=en}
C {lab_pin.sym} 140 -150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 -180 0 1 {name=l8 lab=vss}
T {M1, M2: minimum inverter for en_b, static only} 180 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=M3 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 70 0 1 {name=l9 lab=foot_in}
C {lab_pin.sym} 100 100 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 140 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 140 100 0 1 {name=l12 lab=vss}
T {M3: two vbn units (2/1 fingers) for the 10 uA input} 180 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M4 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 100 0 0 0 {name=l14 lab=vnc}
C {lab_pin.sym} 140 30 0 1 {name=l15 lab=foot_in}
C {lab_pin.sym} 140 0 0 1 {name=l16 lab=vss}
T {M4: cascode, same as M3 so its gate drive matches M8} 180 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 500 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 540 130 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 540 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 230 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 200 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 500 230 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 540 260 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 540 230 0 1 {name=l24 lab=vdd}
T {M5, M6: minimum pass gate from ibias to the mirror gates, carries no DC} 580 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 500 -100 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 540 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l28 lab=vss}
T {M7: minimum, sinks 10 uA at about 30 mV when off} 580 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 380 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 500 380 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 540 410 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 380 0 1 {name=l32 lab=vss}
T {M8: minimum pull-down, gate load only} 580 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -280 0 0 {name=M9 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -280 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1020 -250 0 1 {name=l35 lab=head_p}
C {lab_pin.sym} 1020 -280 0 1 {name=l36 lab=vdd}
T {M9: two vbp units (4/1 fingers) carrying 10 uA} 1060 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=M10 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l37 lab=head_p}
C {lab_pin.sym} 980 -180 0 0 {name=l38 lab=vpc}
C {lab_pin.sym} 1020 -150 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 1020 -180 0 1 {name=l40 lab=vdd}
T {M10: cascode, same as M9} 1060 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=M11 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} 980 -40 0 0 {name=l42 lab=vnc}
C {lab_pin.sym} 1020 -10 0 1 {name=l43 lab=foot_p}
C {lab_pin.sym} 1020 -40 0 1 {name=l44 lab=vss}
T {M11: cascode, copy of M4} 1060 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M12 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=foot_p}
C {lab_pin.sym} 980 60 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1020 90 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l48 lab=vss}
T {M12: copy of M3, 10 uA} 1060 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 240 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1020 270 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 1020 240 0 1 {name=l52 lab=vdd}
T {M13: minimum pull-up, gate load only} 1060 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -280 0 0 {name=M14 W=0.42 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -310 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 -280 0 0 {name=l54 lab=vpc}
C {lab_pin.sym} 1560 -250 0 1 {name=l55 lab=vpc}
C {lab_pin.sym} 1560 -280 0 1 {name=l56 lab=vdd}
T {M14: weak diode, 0.42/1.2 puts head_p 0.2 to 0.4 V below vdd} 1600 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -150 0 0 {name=M15 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -180 0 1 {name=l57 lab=vpc}
C {lab_pin.sym} 1520 -150 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1560 -120 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1560 -150 0 1 {name=l60 lab=vss}
T {M15: one vbn unit, 5 uA} 1600 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 0 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1560 30 0 1 {name=l63 lab=vpc}
C {lab_pin.sym} 1560 0 0 1 {name=l64 lab=vdd}
T {M16: minimum pull-up, gate load only} 1600 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 160 0 0 {name=M17 W=0.42 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 130 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1520 160 0 0 {name=l66 lab=vpc}
C {lab_pin.sym} 1560 190 0 1 {name=l67 lab=vnc}
C {lab_pin.sym} 1560 160 0 1 {name=l68 lab=vdd}
T {M17: copy of M14, about 5 uA into the vnc diode} 1600 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 300 0 0 {name=M18 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 270 0 1 {name=l69 lab=vnc}
C {lab_pin.sym} 1520 300 0 0 {name=l70 lab=vnc}
C {lab_pin.sym} 1560 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1560 300 0 1 {name=l72 lab=vss}
T {M18: weak diode, 0.42/2 puts the mirror feet at 0.2 to 0.32 V} 1600 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 440 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 410 0 1 {name=l73 lab=vnc}
C {lab_pin.sym} 1520 440 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 1560 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1560 440 0 1 {name=l76 lab=vss}
T {M19: minimum pull-down, gate load only} 1600 480 0 0 0.25 0.25 {}
