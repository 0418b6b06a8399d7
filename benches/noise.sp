* noise: the stage's own noise on the held charge and on the adc array, an estimate from .noise and kT/C
.include spice/baoslew.spice
.include benches/bench_common.spice

xnetwork vdd 0 ibias en en clk vin vref out track x cz vbp vbn reset baoslew_network
xota vcm x out cz vbp vbn vdd vdd_tail 0 ota_core

* a copy of ota_core reads its input capacitance, because the device names inside the cell change
* once it is extracted. ideal sources hold every port, so none of its noise reaches the stage
* cz is held as well, because a free first-stage output swings below its corner with cc and pulls
* the tail after the input, which makes the reading depend on frequency
xprobe probe_inp probe_inn probe_out probe_cz probe_vbp probe_vbn probe_vdd probe_vdd_tail 0 ota_core
vprobe_vdd probe_vdd 0 {vdd}
vprobe_vdd_tail probe_vdd_tail 0 {vdd}
vprobe_vbp probe_vbp 0 0.6
vprobe_vbn probe_vbn 0 0.7
vprobe_inp probe_inp 0 0.6
vprobe_inn probe_inn 0 dc 0.6 ac 1
vprobe_out probe_out 0 0.9
vprobe_cz probe_cz 0 0.6

* the source resistors stay noisy here so that their share can be printed; the script takes it out
ven en_src 0 {vdd}
ren en_src en 500
vclk clk_src 0 {vdd}
rclk clk_src clk 500
* midscale input, whose output g vin - (g - 1) vref is 0.9 V at either gain
.param gain = 2
vvin vin_src 0 dc {(0.9+(gain-1)*0.9)/gain} ac 1
rvin vin_src vin 1k
vvref vref_src 0 dc 0.9 ac 1
rvref vref_src vref 100

xadc out adc adc_top adc_hold track clk vcm_adc vdd 0 adc_standin

* noiseless dc path for x in the amplify phase, which puts out at 0.9 V with x at 0.6 V
.param rdc = 10meg
rdc1 out x {rdc} noisy=0
rdc2 x xdc {rdc} noisy=0
vxdc xdc 0 0.3

* charge held when s5 opens: the charge that s5 has delivered to x, integrated on 1 pF. The script
* refers it to the output through the feedback capacitance
.param cint = 1p
vsense reset out 0
fcharge 0 charge vsense 1
ccharge charge 0 {cint}
rcharge charge 0 1e15 noisy=0
btemp temp_node 0 v = temper
vgain gain_node 0 {gain}
vcint cint_node 0 {cint/1p}

.control
set wr_singlescale
set wr_vecnames

* held state: clock high, so s5 is open and x holds its charge
op
let cs = @c.xnetwork.xcs.c1[capacitance]
let cf = @c.xnetwork.xcf.c1[capacitance]
* every other capacitance on x, for the floor: the junctions of s5, its dummy and the leakage
* balance on x, the wire, and the input of ota_core from the probe below
let cp_network = @m.xnetwork.xs5.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cp_network = cp_network + @m.xnetwork.xs5dummy.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xnetwork.xs5dummy.msky130_fd_pr__nfet_01v8_lvt[capbs]
let cp_network = cp_network + @m.xnetwork.xs5leak.msky130_fd_pr__pfet_01v8[capbd] + @m.xnetwork.xs5leak.msky130_fd_pr__pfet_01v8[capbs]
let cp_network = cp_network + @c.xnetwork.cw_x[capacitance]
let temp_c = v(temp_node)
let cint = 1p*v(cint_node)

* feedback capacitance of the amplify phase: all of cf at gain two. The network has no split cf
* yet, so any other gain stops here rather than print a gain-two figure for it
if abs(v(gain_node) - 2) > 1e-9
  echo "noise: the network has no feedback half for a gain other than two"
  quit 1
end
let cfb = cf
set cs = $&cs
set cf = $&cf
set cfb = $&cfb
set cint = $&cint
set cp_network = $&cp_network
set temp_c = $&temp_c
set held_vbp = $&vbp
set held_vbn = $&vbn
set held_vcm = $&vcm
set held_x = $&x
set held_out = $&out
set held_cz = $&cz

* ota_core's share of cp, on the probe at the held state's bias
alter vprobe_vbp dc = $held_vbp
alter vprobe_vbn dc = $held_vbn
alter vprobe_inp dc = $held_vcm
alter vprobe_inn dc = $held_x
alter vprobe_out dc = $held_out
alter vprobe_cz dc = $held_cz
ac lin 1 1meg 1meg
let cp = $cp_network - imag(i(vprobe_inn))/(2*pi*real(frequency))
set cp = $&cp

* amplify phase on the array, from a decade above the corner of the dc path with the feedback
* capacitance. Leakage into x moves out through the dc path (12 mV at fs_hot), so vxdc is moved
* once by out's error, since out = 2 x - vxdc while the loop holds x. The array holds the charge
* across its plates, so the noise is read across them, where the top plate switch's own noise
* rolls off with the array
op
let vxdc_trim = 0.3 + v(out) - 0.9
set vxdc_trim = $&vxdc_trim
alter vxdc dc = $vxdc_trim
op
let cp = $cp
let ctot = $cs + $cf + cp
let cfb = $cfb
let cint = $cint
let temp_c = $temp_c
let rdc = @rdc1[resistance]
let fstart = 10/(2*pi*rdc*cfb)
let vout_amplify = v(out)
wrdata noise_params.txt temp_c ctot cp cfb cint rdc fstart vout_amplify
* both sweeps end at 100 THz, because the drain resistances inside the switch models still fall only
* as 1/f at 1 THz; the script checks that each density has rolled off
noise v(adc,adc_top) vvref dec 20 $&fstart 100t 1
print all > noise_amplify_devices.txt
setplot previous
let onoise = onoise_spectrum
let sources = sqrt(onoise_rvin^2 + onoise_rvref^2 + onoise_rvcm^2 + onoise_ren^2 + onoise_rclk^2)
wrdata noise_amplify.txt onoise sources

* reset phase: clock low, s1, s2 and s5 on
alter vclk dc = 0
op
noise v(charge) vvin dec 20 10k 100t 1
print all > noise_reset_devices.txt
setplot previous
let onoise = onoise_spectrum
let sources = sqrt(onoise_rvin^2 + onoise_rvref^2 + onoise_rvcm^2 + onoise_ren^2 + onoise_rclk^2)
wrdata noise_reset.txt onoise sources
.endc
.end
