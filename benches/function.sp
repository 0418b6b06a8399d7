* function: start-up from en and gain from eight sampled outputs
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en clk vin vref vcm out track valid baoslew


* en rises with the clock already running
ven en_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
ren en_src en 500
vclk clk_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 399.5n 1u)
rclk clk_src clk 500

* 1.1 V for fourteen frames of start-up, then eight inputs in shuffled order
vvin vin_src 0 pwl(0 1.1
+ 14.5u 1.1 14.505u 0.94 15.5u 0.94 15.505u 0.62 16.5u 0.62 16.505u 1.18
+ 17.5u 1.18 17.505u 0.70 18.5u 0.70 18.505u 1.10 19.5u 1.10 19.505u 0.78
+ 20.5u 0.78 20.505u 1.02 21.5u 1.02 21.505u 0.86)
rvin vin_src vin 1k
vvref vref_src 0 0.9
rvref vref_src vref 100

* adc stand-in
xadc out adc track vdd 0 adc_standin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(track) v(adc) v(vin) v(vref) v(en) v(valid)
tran 0.2n 22.6u 0 1n
wrdata function.txt clk track adc vin vref en valid
.endc
.end
