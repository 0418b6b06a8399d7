* slew: amplify-phase network held static, bottom plate of cs stepped by -1 V and +1 V
.include spice/baoslew.spice
.include benches/bench_common.spice

xdut vdd vdd_tail 0 ibias en en clk vin vref vcm out track baoslew_analog

* one reset, then the clock stays high so that s3 and s4 stay on and s5 open
ven en_src 0 pwl(0 0 0.1u 0 0.1005u {vdd})
ren en_src en 500
vclk clk_src 0 pwl(0 0 1u 0 1.0005u {vdd})
rclk clk_src clk 500

* vref feeds the bottom plate of cs through s3. With vin 0.9 V the output is
* gain 0.9 - (gain - 1) vref, so the steps of vref move it between 0.4 and 1.4 V at either gain
.param gain = 2
.param vref_out_low = {(gain*0.9-0.4)/(gain-1)}
.param vref_out_high = {(gain*0.9-1.4)/(gain-1)}
vgain gain_node 0 {gain}
vvref vref_src 0 pwl(0 {vref_out_low} 2u {vref_out_low} 2.0005u {vref_out_high} 3.5u {vref_out_high}
+ 3.5005u {vref_out_low})
rvref vref_src vref 100
vvin vin_src 0 0.9
rvin vin_src vin 1k

* 2 pF directly on the output
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if abs(v(gain_node) - 2) > 1e-9
  echo "slew: the network has no feedback half for a gain other than two"
  quit 1
end
save v(xdut.xnetwork.b1) v(out)
tran 0.1n 5u 0 0.2n
let bottom = v(xdut.xnetwork.b1)
wrdata slew.txt bottom out
.endc
.end
