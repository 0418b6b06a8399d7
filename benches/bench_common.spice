* supplies, bias reference, common mode and the adc stand-in shared by the stage benches

vsup vdd 0 {vdd}
* the tail has its own supply so that its current can be read
vtail vdd_tail 0 {vdd}
vibsup ibsup 0 {vdd}
iib ibsup ibias 10u
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* adc input switch on track and its 2 pF array; four units keep it under 1 kohm at ss_cold
.subckt adc_standin out adc track vdd vss
xs1 out adc track track_b vdd vss tgate
xs2 out adc track track_b vdd vss tgate
xs3 out adc track track_b vdd vss tgate
xs4 out adc track track_b vdd vss tgate
* half-width dummies with both ends on the array take back the channel charge of the switch
xd1 adc adc track_b track vdd vss tgate
xd2 adc adc track_b track vdd vss tgate
* the inverter is sized so that track_b follows track within a gate delay
xinvn track_b track vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinvp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xarray adc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends adc_standin
