* bias_startup: the stage's bias and reset loop from en, with the clock generator held in the sample phase
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en run clk vin vref vcm out track baoslew_analog

* run held low as the sequencer holds it; en rises at 1 us through the bench's 500 ohm
ven en_src 0 pwl(0 0 1u 0 1.0005u {vdd})
ren en_src en 500
vrun run 0 0
vclk clk 0 0
vvin vin_src 0 1.1
rvin vin_src vin 1k
vvref vref_src 0 0.9
rvref vref_src vref 100

* adc stand-in
xadc out adc adc_top adc_hold track clk vcm_adc vdd 0 adc_standin

* times after en at which the tail current comes within 1% of its rest, and x and the bottom plate
* of cs within 0.1 mV of theirs
.control
set num_threads=1
save v(xdut.x) v(xdut.xnetwork.b1) i(vtail)
tran 1n 8u 0 2n
let itail = -i(vtail)
meas tran tail_rest avg itail from=7.5u to=8u
meas tran x_rest avg v(xdut.x) from=7.5u to=8u
meas tran b1_rest avg v(xdut.xnetwork.b1) from=7.5u to=8u
let tail_error = abs(itail / tail_rest - 1)
let x_error = abs(v(xdut.x) - x_rest)
let b1_error = abs(v(xdut.xnetwork.b1) - b1_rest)
meas tran tail_last when tail_error=0.01 fall=last
meas tran x_last when x_error=1e-4 fall=last
meas tran b1_last when b1_error=1e-4 fall=last
let tail_us = (tail_last - 1u) * 1e6
let x_us = (x_last - 1u) * 1e6
let b1_us = (b1_last - 1u) * 1e6
echo "tail_settle_us = $&tail_us"
echo "x_settle_us = $&x_us"
echo "b1_settle_us = $&b1_us"
.endc
.end
