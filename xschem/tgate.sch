v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {5 um each side: S1, S2 and S5 take 2 units, S3 3, S4 and the ADC switch 4 (ss_cold sweep)} 80 -140 0 0 0.3 0.3 {}
T {L=0.15: shortest lvt nfet, least channel charge} 120 70 0 0 0.25 0.25 {}
T {L=0.35: shortest lvt pfet with a model bin} 320 70 0 0 0.25 0.25 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -30 0 0 {name=p2 lab=b}
C {ipin.sym} 40 0 0 0 {name=p3 lab=on}
C {ipin.sym} 40 30 0 0 {name=p4 lab=on_b}
C {iopin.sym} 40 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} 40 90 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
W=5
L=0.15
nf=1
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2
W=5
L=0.35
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
