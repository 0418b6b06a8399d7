* noise: reset-phase charge and amplify-phase output noise, an estimate from .noise and kT/C
.include spice/baoslew.spice
.include benches/bench_common.spice

xnetwork vdd 0 ibias en clk vin vref out track valid x cz vbp vbn baoslew_network
xota vcm x out cz vbp vbn vdd vdd_tail 0 ota_core

ven en_src 0 {vdd}
ren en_src en 500
vclk clk_src 0 0
rclk clk_src clk 500
vvin vin_src 0 dc 0.9 ac 1
rvin vin_src vin 1k
vvref vref_src 0 dc 0.9 ac 1
rvref vref_src vref 100

xadc out adc track vdd 0 adc_standin

* dc point for x in the amplify phase, kept out of the noise
rdc1 out x 10g noisy=0
rdc2 x xdc 10g noisy=0
vxdc xdc 0 0.3

* charge held when s5 opens, referred to the output; a measurement node that loads nothing
.param cmim = {sw_cap_mim_ca*(22.21 + sw_cap_mim_dw*1e6)**2}
* cparasitic: about half the gate capacitance of the main pair, the replica pair, s5 and wiring
.param cparasitic = 0.3p
bcharge charge 0 v = (cmim*v(x, xnetwork.b1) + cmim*v(x, xnetwork.b2) + cparasitic*v(x))/cmim
btemp temp_node 0 v = temper
bcs cs_node 0 v = cmim
bcp cp_node 0 v = cparasitic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reset phase: clock held low, s1, s2 and s5 on
op
let temp_c = v(temp_node)
let cs = v(cs_node)
let cf = v(cs_node)
let cp = v(cp_node)
let supply = v(vdd)
wrdata noise_params.txt temp_c cs cf cp
noise v(charge) vvin dec 20 10k 100g
setplot noise1
let onoise = onoise_spectrum
wrdata noise_reset.txt onoise

* amplify phase: clock held high, s3 and s4 on; read on the array, since the fast noise at out
* on its few tens of femtofarads never reaches the sampled charge
setplot op1
alter vclk dc = $&supply
op
noise v(adc) vvref dec 20 10k 100g
setplot noise3
let onoise = onoise_spectrum
wrdata noise_amplify.txt onoise
.endc
.end
