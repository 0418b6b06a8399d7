* step: 1.0 V output steps into the ADC stand-in, tail boost, quiescent current, offset
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en en clk vin vref vcm out track baoslew_analog

* enable and clock through 500 ohm with 0.5 ns edges
ven en_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
ren en_src en 500
vclk clk_src 0 pwl(0 0
+ 1.0000u 0 1.0005u {vdd} 1.4000u {vdd} 1.4005u 0
+ 2.0000u 0 2.0005u {vdd} 2.4000u {vdd} 2.4005u 0
+ 3.0000u 0 3.0005u {vdd} 3.4000u {vdd} 3.4005u 0
+ 4.0000u 0 4.0005u {vdd} 4.4000u {vdd} 4.4005u 0
+ 5.0000u 0 5.0005u {vdd} 5.4000u {vdd} 5.4005u 0
+ 6.0000u 0 6.0005u {vdd} 6.4000u {vdd} 6.4005u 0
+ 7.0000u 0 7.0005u {vdd} 7.4000u {vdd} 7.4005u 0
+ 8.0000u 0 8.0005u {vdd} 8.4000u {vdd} 8.4005u 0
+ 9.0000u 0 9.0005u {vdd} 9.4000u {vdd} 9.4005u 0
+ 10.0000u 0 10.0005u {vdd} 11.5000u {vdd} 11.5005u 0
+ 12.1000u 0 12.1005u {vdd} 13.6000u {vdd} 13.6005u 0)
rclk clk_src clk 500

* midscale for eight frames, then 0.4 V, a rising step to 1.4 V and a falling step to 0.4 V; vin
* for an output of v is (v + (gain - 1) vref) / gain
.param gain = 2
.param vlow = {(0.4+(gain-1)*0.9)/gain}
.param vhigh = {(1.4+(gain-1)*0.9)/gain}
vvin vin_src 0 pwl(0 0.9 8.5u 0.9 8.505u {vlow} 9.5u {vlow} 9.505u {vhigh} 11.6u {vhigh} 11.605u {vlow})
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
bgain gain_node 0 v = {gain}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the array and the top plate's own capacitance at the operating point
op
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

save v(clk) v(track) v(adc) v(adc_top) v(adc_hold) v(vin) v(vref) v(gain_node) i(vtail) i(vsup)
tran 0.2n 13.8u 0 0.5n
let itail = -i(vtail)
let isupply = -i(vsup) - i(vtail)
let clk = v(clk)
let track = v(track)
let adc = v(adc)
let vin = v(vin)
let vref = v(vref)
let top = v(adc_top)
let hold = v(adc_hold)
wrdata step.txt clk track adc top hold vin vref itail isupply
let gain = v(gain_node)[0]
print gain > step_params.txt
.endc
.end
