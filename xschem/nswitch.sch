v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {NMOS-only unit for switches that pass only voltages near vcm while on (the reset-phase capacitors)} 80 -140 0 0 0.3 0.3 {}
T {W=5 L=0.15: same device as the nfet of a tgate unit} 120 70 0 0 0.25 0.25 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -30 0 0 {name=p2 lab=b}
C {ipin.sym} 40 0 0 0 {name=p3 lab=on}
C {iopin.sym} 40 30 0 0 {name=p4 lab=vss}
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
