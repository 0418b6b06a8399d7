* function: start-up from en at several offsets from the clock, and gain from eight sampled outputs
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en clk vin vref vcm out track valid baoslew

* en rises at en_at with the clock already running; each run of the control block moves it. The first
* run also drops en for 400 ns between two clock edges, a pulse shorter than a frame
.param en_at=1.997u pulse_at=20.45u
ven en_src 0 pwl(0 0 {en_at} 0 {en_at+0.5n} {vdd} {pulse_at} {vdd} {pulse_at+0.5n} 0
+ {pulse_at+0.4u} 0 {pulse_at+0.4005u} {vdd})
ren en_src en 500
vclk clk_src 0 pulse(0 {vdd} 1u 0.5n 0.5n 399.5n 1u)
rclk clk_src clk 500

* outputs of 1.3 V through start-up, eight levels in shuffled order, then 1.3 V again for the
* restart after the pulse; only the first run goes past the start-up level. vin for an output of v
* is (v + (gain - 1) vref) / gain
.param gain = 2
.param v0 = {(1.30+(gain-1)*0.9)/gain}
.param v1 = {(0.98+(gain-1)*0.9)/gain}
.param v2 = {(0.34+(gain-1)*0.9)/gain}
.param v3 = {(1.46+(gain-1)*0.9)/gain}
.param v4 = {(0.50+(gain-1)*0.9)/gain}
.param v5 = {(1.30+(gain-1)*0.9)/gain}
.param v6 = {(0.66+(gain-1)*0.9)/gain}
.param v7 = {(1.14+(gain-1)*0.9)/gain}
.param v8 = {(0.82+(gain-1)*0.9)/gain}
vvin vin_src 0 pwl(0 {v0}
+ 12.5u {v0} 12.505u {v1} 13.5u {v1} 13.505u {v2} 14.5u {v2} 14.505u {v3}
+ 15.5u {v3} 15.505u {v4} 16.5u {v4} 16.505u {v5} 17.5u {v5} 17.505u {v6}
+ 18.5u {v6} 18.505u {v7} 19.5u {v7} 19.505u {v8} 20.5u {v8} 20.505u {v0})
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

* en 3 ns before the clock's rise at 2 us, then 300 ns before it, 200 ns after it and 450 ns
* after it, just past the clock's fall
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the array and the top plate's own capacitance at the operating point
op
if abs(v(gain_node) - 2) > 1e-9
  echo "function: the network has no feedback half for a gain other than two"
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
* as a parameter, so that the feed stays open through the resets below
alterparam feed = 1e18
reset

save v(clk) v(track) v(adc) v(adc_top) v(adc_hold) v(vin) v(vref) v(en) v(valid) v(gain_node)
tran 0.2n 30.5u 0 1n
let top = v(adc_top)
let hold = v(adc_hold)
wrdata function.txt clk track adc top hold vin vref en valid
let gain = v(gain_node)[0]
print gain > function_params.txt

alterparam en_at=1.7u
alterparam pulse_at=40u
reset
save v(clk) v(track) v(adc) v(adc_top) v(adc_hold) v(vin) v(vref) v(en) v(valid)
tran 0.2n 12.45u 0 1n
let top = v(adc_top)
let hold = v(adc_hold)
wrdata startup_1.txt clk track adc top hold vin vref en valid

alterparam en_at=2.2u
reset
save v(clk) v(track) v(adc) v(adc_top) v(adc_hold) v(vin) v(vref) v(en) v(valid)
tran 0.2n 12.45u 0 1n
let top = v(adc_top)
let hold = v(adc_hold)
wrdata startup_2.txt clk track adc top hold vin vref en valid

alterparam en_at=2.45u
reset
save v(clk) v(track) v(adc) v(adc_top) v(adc_hold) v(vin) v(vref) v(en) v(valid)
tran 0.2n 12.45u 0 1n
let top = v(adc_top)
let hold = v(adc_hold)
wrdata startup_3.txt clk track adc top hold vin vref en valid
.endc
.end
