* thd: 64 coherent samples of a 1.2 Vpp output, vin of 0.6 Vpp at 7/64 MHz unless cycles is set
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en en clk vin vref vcm out track baoslew_analog

ven en_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
ren en_src en 500
vclk clk_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 399.5n 1u)
rclk clk_src clk 500

* four frames of warm-up, then 64 frames; the 30 degree phase keeps samples off the zero crossings
.param cycles = 7
vvin vin_src 0 sin(0.9 0.3 {cycles * 1e6 / 64} 0 0 30)
bcycles cycles_node 0 v = {cycles}
rvin vin_src vin 1k
vvref vref_src 0 0.9
rvref vref_src vref 100

xadc out adc track vdd 0 adc_standin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(track) v(adc) v(vin) v(vref) v(cycles_node)
tran 0.2n 68.6u 0 1n
wrdata thd.txt clk track adc vin vref
let cycles = v(cycles_node)[0]
print cycles > thd_params.txt
.endc
.end
