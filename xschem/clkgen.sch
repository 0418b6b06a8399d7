v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Feedback is taken from phi1_b and phi2_b, the last outputs to switch, so a phase starts only after the other phase's switches are off.
en low forces clk_gated low, which walks the core into the sample state through the normal non-overlap sequence.} -320 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 130 0 0 {name=p2 lab=en}
C {opin.sym} -200 160 0 0 {name=p3 lab=phi1}
C {opin.sym} -200 190 0 0 {name=p4 lab=phi1_b}
C {opin.sym} -200 220 0 0 {name=p5 lab=phi1e}
C {opin.sym} -200 250 0 0 {name=p6 lab=phi1e_b}
C {opin.sym} -200 280 0 0 {name=p7 lab=phi2}
C {opin.sym} -200 310 0 0 {name=p8 lab=phi2_b}
C {opin.sym} -200 340 0 0 {name=p9 lab=track}
C {opin.sym} -200 370 0 0 {name=p10 lab=track_b}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 430 0 0 {name=p12 lab=vss}
T {enable gate} 60 20 0 0 0.3 0.3 {}
T {M1-M4: 0.84 stack, balanced with the 0.84 pull-ups} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=clk_gated_b}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 210 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 180 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 80 210 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 240 0 1 {name=l7 lab=clk_gated_b}
C {lab_pin.sym} 120 210 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l9 lab=clk_gated_b}
C {lab_pin.sym} 80 320 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 120 350 0 1 {name=l11 lab=nand_stack}
C {lab_pin.sym} 120 320 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 430 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 400 0 1 {name=l13 lab=nand_stack}
C {lab_pin.sym} 80 430 0 0 {name=l14 lab=en}
C {lab_pin.sym} 120 460 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 430 0 1 {name=l16 lab=vss}
T {M5, M6: minimum inverter} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=clk_gated_b}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=clk_gated}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 210 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 180 0 1 {name=l21 lab=clk_gated}
C {lab_pin.sym} 480 210 0 0 {name=l22 lab=clk_gated_b}
C {lab_pin.sym} 520 240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 210 0 1 {name=l24 lab=vss}
T {non-overlap core} 860 20 0 0 0.3 0.3 {}
T {M7-M14: minimum NOR gates} 860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=clk_gated_b}
C {lab_pin.sym} 920 130 0 1 {name=l27 lab=amplify_stack}
C {lab_pin.sym} 920 100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 210 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 180 0 1 {name=l29 lab=amplify_stack}
C {lab_pin.sym} 880 210 0 0 {name=l30 lab=phi1_delayed}
C {lab_pin.sym} 920 240 0 1 {name=l31 lab=amplify_req}
C {lab_pin.sym} 920 210 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l33 lab=amplify_req}
C {lab_pin.sym} 880 320 0 0 {name=l34 lab=clk_gated_b}
C {lab_pin.sym} 920 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 430 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 400 0 1 {name=l37 lab=amplify_req}
C {lab_pin.sym} 880 430 0 0 {name=l38 lab=phi1_delayed}
C {lab_pin.sym} 920 460 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l42 lab=clk_gated}
C {lab_pin.sym} 1320 130 0 1 {name=l43 lab=sample_stack}
C {lab_pin.sym} 1320 100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 210 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 180 0 1 {name=l45 lab=sample_stack}
C {lab_pin.sym} 1280 210 0 0 {name=l46 lab=phi2_delayed}
C {lab_pin.sym} 1320 240 0 1 {name=l47 lab=sample_req}
C {lab_pin.sym} 1320 210 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l49 lab=sample_req}
C {lab_pin.sym} 1280 320 0 0 {name=l50 lab=clk_gated}
C {lab_pin.sym} 1320 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1320 320 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 430 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 400 0 1 {name=l53 lab=sample_req}
C {lab_pin.sym} 1280 430 0 0 {name=l54 lab=phi2_delayed}
C {lab_pin.sym} 1320 460 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 430 0 1 {name=l56 lab=vss}
T {phase gap delays} 1660 20 0 0 0.3 0.3 {}
T {M15-M18, M21-M24: L=2.1 sets the 2 to 5 ns gap} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M15 W=0.84 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l58 lab=phi1_b}
C {lab_pin.sym} 1720 130 0 1 {name=l59 lab=phi1_fb1}
C {lab_pin.sym} 1720 100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 210 0 0 {name=M16 W=0.42 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 180 0 1 {name=l61 lab=phi1_fb1}
C {lab_pin.sym} 1680 210 0 0 {name=l62 lab=phi1_b}
C {lab_pin.sym} 1720 240 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1720 210 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=M17 W=0.84 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l66 lab=phi1_fb1}
C {lab_pin.sym} 2120 130 0 1 {name=l67 lab=phi1_fb2}
C {lab_pin.sym} 2120 100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 210 0 0 {name=M18 W=0.42 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 180 0 1 {name=l69 lab=phi1_fb2}
C {lab_pin.sym} 2080 210 0 0 {name=l70 lab=phi1_fb1}
C {lab_pin.sym} 2120 240 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 210 0 1 {name=l72 lab=vss}
T {M19, M20: minimum inverter} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 80 650 0 0 {name=l74 lab=phi1_fb2}
C {lab_pin.sym} 120 680 0 1 {name=l75 lab=phi1_delayed}
C {lab_pin.sym} 120 650 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l77 lab=phi1_delayed}
C {lab_pin.sym} 80 760 0 0 {name=l78 lab=phi1_fb2}
C {lab_pin.sym} 120 790 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 650 0 0 {name=M21 W=0.84 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 480 650 0 0 {name=l82 lab=phi2_b}
C {lab_pin.sym} 520 680 0 1 {name=l83 lab=phi2_fb1}
C {lab_pin.sym} 520 650 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 760 0 0 {name=M22 W=0.42 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l85 lab=phi2_fb1}
C {lab_pin.sym} 480 760 0 0 {name=l86 lab=phi2_b}
C {lab_pin.sym} 520 790 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 520 760 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 650 0 0 {name=M23 W=0.84 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 880 650 0 0 {name=l90 lab=phi2_fb1}
C {lab_pin.sym} 920 680 0 1 {name=l91 lab=phi2_fb2}
C {lab_pin.sym} 920 650 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=M24 W=0.42 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l93 lab=phi2_fb2}
C {lab_pin.sym} 880 760 0 0 {name=l94 lab=phi2_fb1}
C {lab_pin.sym} 920 790 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 760 0 1 {name=l96 lab=vss}
T {M25, M26: minimum inverter} 1260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 650 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 620 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1280 650 0 0 {name=l98 lab=phi2_fb2}
C {lab_pin.sym} 1320 680 0 1 {name=l99 lab=phi2_delayed}
C {lab_pin.sym} 1320 650 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 760 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l101 lab=phi2_delayed}
C {lab_pin.sym} 1280 760 0 0 {name=l102 lab=phi2_fb2}
C {lab_pin.sym} 1320 790 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 760 0 1 {name=l104 lab=vss}
T {early-fall delays} 1660 570 0 0 0.3 0.3 {}
T {M27-M30, M35-M38: L=1.4 sets the 1 to 2 ns lead} 1660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 650 0 0 {name=M27 W=0.84 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 620 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1680 650 0 0 {name=l106 lab=sample_req}
C {lab_pin.sym} 1720 680 0 1 {name=l107 lab=sample_lag1}
C {lab_pin.sym} 1720 650 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=M28 W=0.42 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l109 lab=sample_lag1}
C {lab_pin.sym} 1680 760 0 0 {name=l110 lab=sample_req}
C {lab_pin.sym} 1720 790 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 760 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 650 0 0 {name=M29 W=0.84 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 620 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2080 650 0 0 {name=l114 lab=sample_lag1}
C {lab_pin.sym} 2120 680 0 1 {name=l115 lab=sample_lag2}
C {lab_pin.sym} 2120 650 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=M30 W=0.42 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l117 lab=sample_lag2}
C {lab_pin.sym} 2080 760 0 0 {name=l118 lab=sample_lag1}
C {lab_pin.sym} 2120 790 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 760 0 1 {name=l120 lab=vss}
T {M31-M34: minimum NOR, holds phi1 on until sample_lag2 falls} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l122 lab=sample_req}
C {lab_pin.sym} 120 1230 0 1 {name=l123 lab=phi1_stack}
C {lab_pin.sym} 120 1200 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1310 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1280 0 1 {name=l125 lab=phi1_stack}
C {lab_pin.sym} 80 1310 0 0 {name=l126 lab=sample_lag2}
C {lab_pin.sym} 120 1340 0 1 {name=l127 lab=phi1_n}
C {lab_pin.sym} 120 1310 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l129 lab=phi1_n}
C {lab_pin.sym} 80 1420 0 0 {name=l130 lab=sample_req}
C {lab_pin.sym} 120 1450 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 120 1420 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1530 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1500 0 1 {name=l133 lab=phi1_n}
C {lab_pin.sym} 80 1530 0 0 {name=l134 lab=sample_lag2}
C {lab_pin.sym} 120 1560 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 120 1530 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M35 W=0.84 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l138 lab=amplify_req}
C {lab_pin.sym} 520 1230 0 1 {name=l139 lab=amplify_lag1}
C {lab_pin.sym} 520 1200 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1310 0 0 {name=M36 W=0.42 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1280 0 1 {name=l141 lab=amplify_lag1}
C {lab_pin.sym} 480 1310 0 0 {name=l142 lab=amplify_req}
C {lab_pin.sym} 520 1340 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 1310 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M37 W=0.84 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l146 lab=amplify_lag1}
C {lab_pin.sym} 920 1230 0 1 {name=l147 lab=amplify_lag2}
C {lab_pin.sym} 920 1200 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1310 0 0 {name=M38 W=0.42 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1280 0 1 {name=l149 lab=amplify_lag2}
C {lab_pin.sym} 880 1310 0 0 {name=l150 lab=amplify_lag1}
C {lab_pin.sym} 920 1340 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 920 1310 0 1 {name=l152 lab=vss}
T {M39-M42: minimum NOR, holds phi2 on until amplify_lag2 falls} 1260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l154 lab=amplify_req}
C {lab_pin.sym} 1320 1230 0 1 {name=l155 lab=phi2_stack}
C {lab_pin.sym} 1320 1200 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1310 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1280 0 1 {name=l157 lab=phi2_stack}
C {lab_pin.sym} 1280 1310 0 0 {name=l158 lab=amplify_lag2}
C {lab_pin.sym} 1320 1340 0 1 {name=l159 lab=phi2_n}
C {lab_pin.sym} 1320 1310 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1420 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1390 0 1 {name=l161 lab=phi2_n}
C {lab_pin.sym} 1280 1420 0 0 {name=l162 lab=amplify_req}
C {lab_pin.sym} 1320 1450 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1320 1420 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1530 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1500 0 1 {name=l165 lab=phi2_n}
C {lab_pin.sym} 1280 1530 0 0 {name=l166 lab=amplify_lag2}
C {lab_pin.sym} 1320 1560 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1320 1530 0 1 {name=l168 lab=vss}
T {switch drivers} 1660 1120 0 0 0.3 0.3 {}
T {M43-M58: 1/2 um, sized for up to 7 switch units (about 0.15 pF of gate)} 1660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1680 1200 0 0 {name=l170 lab=phi1_n}
C {lab_pin.sym} 1720 1230 0 1 {name=l171 lab=phi1}
C {lab_pin.sym} 1720 1200 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1310 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1280 0 1 {name=l173 lab=phi1}
C {lab_pin.sym} 1680 1310 0 0 {name=l174 lab=phi1_n}
C {lab_pin.sym} 1720 1340 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1720 1310 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=M45 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l178 lab=phi1}
C {lab_pin.sym} 2120 1230 0 1 {name=l179 lab=phi1_b}
C {lab_pin.sym} 2120 1200 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1310 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1280 0 1 {name=l181 lab=phi1_b}
C {lab_pin.sym} 2080 1310 0 0 {name=l182 lab=phi1}
C {lab_pin.sym} 2120 1340 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2120 1310 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1750 0 0 {name=M47 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1720 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 80 1750 0 0 {name=l186 lab=phi2_n}
C {lab_pin.sym} 120 1780 0 1 {name=l187 lab=phi2}
C {lab_pin.sym} 120 1750 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=M48 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l189 lab=phi2}
C {lab_pin.sym} 80 1860 0 0 {name=l190 lab=phi2_n}
C {lab_pin.sym} 120 1890 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 120 1860 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1750 0 0 {name=M49 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1720 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 480 1750 0 0 {name=l194 lab=phi2}
C {lab_pin.sym} 520 1780 0 1 {name=l195 lab=phi2_b}
C {lab_pin.sym} 520 1750 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1860 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1830 0 1 {name=l197 lab=phi2_b}
C {lab_pin.sym} 480 1860 0 0 {name=l198 lab=phi2}
C {lab_pin.sym} 520 1890 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 520 1860 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=M51 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 880 1750 0 0 {name=l202 lab=sample_req}
C {lab_pin.sym} 920 1780 0 1 {name=l203 lab=phi1e_b}
C {lab_pin.sym} 920 1750 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1860 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1830 0 1 {name=l205 lab=phi1e_b}
C {lab_pin.sym} 880 1860 0 0 {name=l206 lab=sample_req}
C {lab_pin.sym} 920 1890 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 920 1860 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1750 0 0 {name=M53 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1720 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1280 1750 0 0 {name=l210 lab=phi1e_b}
C {lab_pin.sym} 1320 1780 0 1 {name=l211 lab=phi1e}
C {lab_pin.sym} 1320 1750 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1860 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 1 {name=l213 lab=phi1e}
C {lab_pin.sym} 1280 1860 0 0 {name=l214 lab=phi1e_b}
C {lab_pin.sym} 1320 1890 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1320 1860 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1750 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1720 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1680 1750 0 0 {name=l218 lab=amplify_req}
C {lab_pin.sym} 1720 1780 0 1 {name=l219 lab=track_b}
C {lab_pin.sym} 1720 1750 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1860 0 0 {name=M56 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1830 0 1 {name=l221 lab=track_b}
C {lab_pin.sym} 1680 1860 0 0 {name=l222 lab=amplify_req}
C {lab_pin.sym} 1720 1890 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1720 1860 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1750 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2080 1750 0 0 {name=l226 lab=track_b}
C {lab_pin.sym} 2120 1780 0 1 {name=l227 lab=track}
C {lab_pin.sym} 2120 1750 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1860 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l229 lab=track}
C {lab_pin.sym} 2080 1860 0 0 {name=l230 lab=track_b}
C {lab_pin.sym} 2120 1890 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2120 1860 0 1 {name=l232 lab=vss}
