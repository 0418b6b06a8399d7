* loop_step: 10 mV steps in the reset and amplify loops, whose overshoot is read beside the phase margins
.include spice/baoslew.spice
.include benches/bench_common.spice

* the stage's common-mode input sits behind a series step source, after the bench's 1 kohm
xdut vdd vdd_tail 0 ibias en en clk vin vref inp out track baoslew_analog
vstep inp vcm pwl(0 0 1.0u 0 1.0005u 10m)

ven en_src 0 pwl(0 0 0.1u 0 0.1005u {vdd})
ren en_src en 500

* reset until 2.5 us, then the clock stays high: s3 and s4 on, s5 open. the reset step gets
* 1.5 us because a slow part of its response lasts about 0.5 us
vclk clk_src 0 pwl(0 0 2.5u 0 2.5005u {vdd})
rclk clk_src clk 500
vvin vin_src 0 0.9
rvin vin_src vin 1k

* vref reaches the bottom plate of cs through s3, so a 10 mV fall lifts out by 10 mV
vvref vref_src 0 pwl(0 0.9 3.3u 0.9 3.3005u 0.89)
rvref vref_src vref 100

xadc out adc adc_top adc_hold track clk vcm_adc vdd 0 adc_standin

* stage gain; the network has no split cf yet, so only two is built
.param gain = 2
vgain gain_node 0 {gain}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if abs(v(gain_node) - 2) > 1e-9
  echo "loop_step: the network has no feedback half for a gain other than two"
  quit 1
end
save v(clk) v(inp) v(vcm) v(vref_src) v(out)
tran 0.1n 3.9u
* the step sources themselves, since the nodes behind them carry switch kicks
let clk = v(clk)
let reset_step = v(inp) - v(vcm)
let amplify_step = v(vref_src)
let out = v(out)
wrdata loop_step.txt clk reset_step amplify_step out
.endc
.end
