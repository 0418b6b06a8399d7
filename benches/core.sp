* core: ota_core alone in the amplify-phase network, bottom plate of cs stepped by -1 V and +1 V
xdut vcm x out cz vbp vbn vdd vdd_tail 0 ota_core

vsup vdd 0 {vdd}
vtail vdd_tail 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* bias from kit diodes of two units each: 10 uA sets the 5 uA unit of the bias cell
ibp vbp 0 10u
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ibn vdd vbn 10u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* cs, cf and the 2 pF load, kit capacitors with their top plates on x
xcs x bottom sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf x out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* x reset to out through a tgate of the stage's unit size, released at 0.5 us
vreset reset_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0)
rreset reset_src reset 500
vreset_b reset_b_src 0 pwl(0 0 0.5u 0 0.5005u {vdd})
rreset_b reset_b_src reset_b 500
xrn x reset out 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrp out reset_b x vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bottom plate through 100 ohm: reset at 1.0 V holds out at 0.6 V, 1.2 V moves it to 0.4 V,
* then 0.2 V steps it to 1.4 V and 1.2 V back to 0.4 V
vbottom bottom_src 0 pwl(0 1.0 0.7u 1.0 0.7005u 1.2 1.5u 1.2 1.5005u 0.2 3u 0.2 3.0005u 1.2)
rbottom bottom_src bottom 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bottom) v(out)
tran 0.1n 4.5u 0 0.2n
wrdata slew.txt bottom out
.endc
.end
