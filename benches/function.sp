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

* 1.1 V through start-up, eight inputs in shuffled order, then 1.1 V again for the restart after the
* pulse; only the first run goes past the start-up input
vvin vin_src 0 pwl(0 1.1
+ 12.5u 1.1 12.505u 0.94 13.5u 0.94 13.505u 0.62 14.5u 0.62 14.505u 1.18
+ 15.5u 1.18 15.505u 0.70 16.5u 0.70 16.505u 1.10 17.5u 1.10 17.505u 0.78
+ 18.5u 0.78 18.505u 1.02 19.5u 1.02 19.505u 0.86 20.5u 0.86 20.505u 1.1)
rvin vin_src vin 1k
vvref vref_src 0 0.9
rvref vref_src vref 100

* adc stand-in
xadc out adc track vdd 0 adc_standin

* en 3 ns before the clock's rise at 2 us, then 300 ns before it, 200 ns after it and 450 ns
* after it, just past the clock's fall
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(track) v(adc) v(vin) v(vref) v(en) v(valid)
tran 0.2n 30.5u 0 1n
wrdata function.txt clk track adc vin vref en valid

alterparam en_at=1.7u
alterparam pulse_at=40u
reset
save v(clk) v(track) v(adc) v(vin) v(vref) v(en) v(valid)
tran 0.2n 12.45u 0 1n
wrdata startup_1.txt clk track adc vin vref en valid

alterparam en_at=2.2u
reset
save v(clk) v(track) v(adc) v(vin) v(vref) v(en) v(valid)
tran 0.2n 12.45u 0 1n
wrdata startup_2.txt clk track adc vin vref en valid

alterparam en_at=2.45u
reset
save v(clk) v(track) v(adc) v(vin) v(vref) v(en) v(valid)
tran 0.2n 12.45u 0 1n
wrdata startup_3.txt clk track adc vin vref en valid
.endc
.end
