* loop: phase margin by double injection at the amplifier output, amplify and reset phases
.include spice/baoslew.spice
.include benches/bench_common.spice

* the stage as in baoslew, with the amplifier's output (oo) broken from the network (out)
xnetwork vdd 0 ibias en en clk vin vref out track x cz vbp vbn out baoslew_network
xota vcm x oo cz vbp vbn vdd vdd_tail 0 ota_core
vinj out oo dc 0 ac 1
iinj 0 oo dc 0 ac 0

ven en_src 0 {vdd}
ren en_src en 500
vclk clk_src 0 {vdd}
rclk clk_src clk 500
vvin vin_src 0 0.9
rvin vin_src vin 1k
vvref vref_src 0 0.9
rvref vref_src vref 100

* stage gain; the network has no split cf yet, so only two is built
.param gain = 2
vgain gain_node 0 {gain}

xadc out adc adc_top adc_hold track clk vcm_adc vdd 0 adc_standin

* x floats in the amplify phase, so two 10 Mohm resistors give it a dc point with out near 0.9 V.
* they must hold x against about 100 pA of leakage at ss_hot, and near the crossover they still
* lie more than two decades above the impedance of cf
rdc1 out x 10meg
rdc2 x xdc 10meg
vxdc xdc 0 0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplify phase: clock held high
op
if abs(v(gain_node) - 2) > 1e-9
  echo "loop: the network has no feedback half for a gain other than two"
  quit 1
end
ac dec 20 10 10g
alter @iinj[acmag] = 1
alter @vinj[acmag] = 0
ac dec 20 10 10g
let vfwd_re = real(ac1.v(out))
let vfwd_im = imag(ac1.v(out))
let vret_re = real(ac1.v(oo))
let vret_im = imag(ac1.v(oo))
let ifwd_re = real(-i(vinj))
let ifwd_im = imag(-i(vinj))
let iret_re = ifwd_re - 1
let iret_im = ifwd_im
wrdata loop_amplify.txt vfwd_re vfwd_im vret_re vret_im ifwd_re ifwd_im iret_re iret_im
print op1.v(out) op1.v(x)

* reset phase: clock held low
alter vclk dc = 0
alter @iinj[acmag] = 0
alter @vinj[acmag] = 1
op
ac dec 20 10 10g
alter @iinj[acmag] = 1
alter @vinj[acmag] = 0
ac dec 20 10 10g
let vfwd_re = real(ac3.v(out))
let vfwd_im = imag(ac3.v(out))
let vret_re = real(ac3.v(oo))
let vret_im = imag(ac3.v(oo))
let ifwd_re = real(-i(vinj))
let ifwd_im = imag(-i(vinj))
let iret_re = ifwd_re - 1
let iret_im = ifwd_im
wrdata loop_reset.txt vfwd_re vfwd_im vret_re vret_im ifwd_re ifwd_im iret_re iret_im
print op2.v(out) op2.v(x)
.endc
.end
