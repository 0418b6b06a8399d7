* supplies, bias reference, common mode and the adc stand-in shared by the stage benches

vsup vdd 0 {vdd}
* the tail has its own supply so that its current can be read
vtail vdd_tail 0 {vdd}
vibsup ibsup 0 {vdd}
iib ibsup ibias 10u
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k

* adc input switch on track and its 2 pF array
.subckt adc_standin out adc track vdd vss
xs1 out adc track track_b vdd vss tgate
xs2 out adc track track_b vdd vss tgate
xinvn track_b track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray adc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends adc_standin
