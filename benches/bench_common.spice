* supplies, bias reference, common mode and the adc stand-in shared by the stage benches

vsup vdd 0 {vdd}
* the tail has its own supply so that its current can be read
vtail vdd_tail 0 {vdd}
vibsup ibsup 0 {vdd}
iib ibsup ibias 10u
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* common mode of the adc's top plate
vvcm_adc vcm_adc 0 0.6

* adc stand-in, sampling as a sar array does: the bottom plate (adc) tracks out through the input
* switch while track is high, and the top plate is held at vcm_adc while hold is high. hold falls
* a buffer delay after the clock and ahead of track, so both plates then float and the held value
* is the charge on the top plate, whatever the input switch puts on the bottom plate as it opens
.subckt adc_standin out adc top hold track clk vcm_adc vdd vss

* input switch on track; four units keep it under 1 kohm at ss_cold. it has no dummies: on a
* floating bottom plate they put back more charge than the switch leaves there
xs1 out adc track track_b vdd vss tgate
xs2 out adc track track_b vdd vss tgate
xs3 out adc track track_b vdd vss tgate
xs4 out adc track track_b vdd vss tgate
* the inverter is sized so that track_b follows track within a gate delay
xinvn track_b track vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinvp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold buffer and the dummy's inverter. the top plate switch is driven through two gates rather
* than by the clock itself, because the clock's edge couples through its gate onto the array by
* several mV before the settling window closes at the clock's fall; track takes four gates
xh1n hold_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1p hold_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh2n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh3n dummy_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3p dummy_on hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* top plate switch, and its half-width dummy, which turns on once the switch has opened
xtop top hold vcm_adc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtopd top dummy_on top vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 2 pF array, top plate first
xarray top adc sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends adc_standin
