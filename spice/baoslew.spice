* baoslew: switched-capacitor gain-of-two stage

.subckt baoslew vdd vdd_tail vss ibias en clk vin vref vcm out track valid
xcontrol clk en run valid vdd vss baoslew_ctrl
xanalog vdd vdd_tail vss ibias en run clk vin vref vcm out track baoslew_analog
.ends baoslew

* the stage without its sequencer; run enables the clock generator, and the block benches tie it to en
.subckt baoslew_analog vdd vdd_tail vss ibias en run clk vin vref vcm out track
xnetwork vdd vss ibias en run clk vin vref out track x cz vbp vbn out baoslew_network
xota vcm x out cz vbp vbn vdd vdd_tail vss ota_core
.ends baoslew_analog

* everything around the amplifier, kept apart so that the loop bench can break the amplifier's output;
* reset is s5's output side, joined to out here and brought out so that the noise bench can read the
* charge that s5 delivers to x
.subckt baoslew_network vdd vss ibias en run clk vin vref out track x cz vbp vbn reset

* bias and clocks
xbias ibias en vbp vbn vdd vss bias
xclock clk run phi1 phi1_b phi1e phi1e_b phi2 phi2_b track track_b vdd vss clkgen

* s1 and s2 sample vin on the bottom plates, four units each for 0.77 kohm at ss_cold: their
* signal-dependent tracking lag set THD at ss_cold with two units
xs1a vin b1 phi1 phi1_b vdd vss tgate
xs1b vin b1 phi1 phi1_b vdd vss tgate
xs1c vin b1 phi1 phi1_b vdd vss tgate
xs1d vin b1 phi1 phi1_b vdd vss tgate
xs2a vin b2 phi1 phi1_b vdd vss tgate
xs2b vin b2 phi1 phi1_b vdd vss tgate
xs2c vin b2 phi1 phi1_b vdd vss tgate
xs2d vin b2 phi1 phi1_b vdd vss tgate

* s3 takes vref to cs, three units for 0.70 kohm; s4 closes cf around the amplifier, four units for
* 0.77 kohm over 0.3 to 1.5 V (1 kohm allowed for each at ss_cold)
xs3a vref b1 phi2 phi2_b vdd vss tgate
xs3b vref b1 phi2 phi2_b vdd vss tgate
xs3c vref b1 phi2 phi2_b vdd vss tgate
xs4a out b2 phi2 phi2_b vdd vss tgate
xs4b out b2 phi2 phi2_b vdd vss tgate
xs4c out b2 phi2 phi2_b vdd vss tgate
xs4d out b2 phi2 phi2_b vdd vss tgate

* s5 resets x to the output and opens first. It passes only voltages near vcm while on, so it is
* nmos only; a pfet here leaked from out into x at ff_hot with out near vdd. W10 gives 192 ohm
* over 0.5 to 0.7 V at ss_cold (300 ohm allowed), and its two fingers share one drain stripe on x
xs5 x phi1e reset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* half-width dummy on x takes back the channel charge that s5 leaves there
xs5dummy x phi1e_b x vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the n+ stripes on x leak about 170 pA to vss at 125 C, which moves the held output by 0.17 mV/us;
* this p+ pair in the vdd well puts about the same back, so x holds within 30 pA at ff_hot
xs5leak x vdd x vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reset-only compensation: 8 pF across cc (cz to out) and 8 pF on out, both in only while phi1 is
* high. phi1 releases them after s5 has opened, so neither their noise nor their switch charge
* reaches the charge held on x. 8 pF each took the reset noise term at ss_hot from 226 to 156 uV
* with the reset-phase margin still above 85 degrees
xcr cz cr sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
xcl lr vss sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
* nmos-only switches, two units each: both ends sit near vcm while they conduct, and in the
* amplify phase the gate at vss lies at least 0.3 V below either end, so they stay off
xs6a cr out phi1 vss nswitch
xs6b cr out phi1 vss nswitch
xs7a lr out phi1 vss nswitch
xs7b lr out phi1 vss nswitch

* cs and cf, 1 pF each at 2 fF/um2, top plates on x so that the bottom plates face the switches
xcs x b1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf x b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* wire load and bottom-plate estimates
* the kit's mim model has no plate parasitic, so about 3.5% of each capacitor is put on its bottom plate
cw_x x vss 30f
cw_out out vss 40f
cw_b1 b1 vss 35f
cw_b2 b2 vss 35f
cw_cr cr vss 280f
cw_lr lr vss 60f
cw_phi1 phi1 vss 20f
cw_phi1_b phi1_b vss 20f
cw_phi2 phi2 vss 20f
cw_phi2_b phi2_b vss 20f
cw_phi1e phi1e vss 15f
cw_phi1e_b phi1e_b vss 15f
cw_track track vss 30f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f

.ends baoslew_network
