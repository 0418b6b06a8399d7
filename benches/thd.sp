* thd: 64 coherent samples of a 1.2 Vpp output, vin of 1.2/gain Vpp at 7/64 MHz unless cycles is set
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en en clk vin vref vcm out track baoslew_analog

ven en_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
ren en_src en 500
vclk clk_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 399.5n 1u)
rclk clk_src clk 500

* four frames of warm-up, then 64 frames; the 30 degree phase keeps samples off the zero crossings
.param cycles = 7
.param gain = 2
vvin vin_src 0 sin(0.9 {0.6/gain} {cycles*1e6/64} 0 0 30)
bcycles cycles_node 0 v = {cycles}
bgain gain_node 0 v = {gain}
rvin vin_src vin 1k
vvref vref_src 0 0.9
rvref vref_src vref 100

* adc stand-in, and an ac current into its top plate for the top plate's own capacitance. the
* feed puts the floating top plate at vcm_adc for the operating point, as it sits when held, and
* is opened for the runs; it adds only a real part to the probe's reading
xadc out adc adc_top adc_hold track clk vcm_adc vdd 0 adc_standin
iarray_probe 0 adc_top dc 0 ac 1
.param feed = 1meg
rarray_feed adc_top vcm_adc {feed}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the array and the top plate's own capacitance at the operating point
op
if abs(v(gain_node) - 2) > 1e-9
  echo "thd: the network has no feedback half for a gain other than two"
  quit 1
end
let vcm_value = v(vcm_adc)
set vcm_value = $&vcm_value
ac lin 1 10meg 10meg
let top_re = real(v(adc_top))
let top_im = imag(v(adc_top))
let adc_re = real(v(adc))
let adc_im = imag(v(adc))
let c_array = @c.xadc.xarray.c1[capacitance]
let vcm_adc = $vcm_value
wrdata adc_array.txt top_re top_im adc_re adc_im c_array vcm_adc
alter rarray_feed = 1e18

save v(clk) v(track) v(adc) v(adc_top) v(adc_hold) v(vin) v(vref) v(cycles_node) v(gain_node)
tran 0.2n 68.6u 0 1n
let top = v(adc_top)
let hold = v(adc_hold)
wrdata thd.txt clk track adc top hold vin vref
let cycles = v(cycles_node)[0]
let gain = v(gain_node)[0]
print cycles gain > thd_params.txt
.endc
.end
