* clock generator timing with its switch loads
.include corner.spice
.include tgate.spice
.include nswitch.spice
.include clkgen.spice

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0
vmid mid 0 0.9

* clock and enable through 500 ohm with 0.5 ns edges
vclk clk_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 399.5n 1u)
rclk clk_src clk 500
ven en_src 0 pwl(0 0 50n 0 50.5n {vdd} 3.2u {vdd} 3.2005u 0 4.6u 0 4.6005u {vdd})
ren en_src en 500

xclk clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b track track_b vdd vss clkgen

* switch gates: S1 and S2 on phi1, S5 on phi1e, S3 and S4 on phi2, the ADC switch on track
xs1_1 mid mid phi1 phi1_b vload vss tgate
xs1_2 mid mid phi1 phi1_b vload vss tgate
xs1_3 mid mid phi1 phi1_b vload vss tgate
xs1_4 mid mid phi1 phi1_b vload vss tgate
xs2_1 mid mid phi1 phi1_b vload vss tgate
xs2_2 mid mid phi1 phi1_b vload vss tgate
xs2_3 mid mid phi1 phi1_b vload vss tgate
xs2_4 mid mid phi1 phi1_b vload vss tgate
* s5, nmos only, with its half-width nmos dummy on the complementary phase
xs5 mid phi1e mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs5_dummy mid phi1e_b mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the four nmos units that switch the reset-only capacitors, on phi1
xs6_1 mid mid phi1 vss nswitch
xs6_2 mid mid phi1 vss nswitch
xs7_1 mid mid phi1 vss nswitch
xs7_2 mid mid phi1 vss nswitch
xs3_1 mid mid phi2 phi2_b vload vss tgate
xs3_2 mid mid phi2 phi2_b vload vss tgate
xs3_3 mid mid phi2 phi2_b vload vss tgate
xs4_1 mid mid phi2 phi2_b vload vss tgate
xs4_2 mid mid phi2 phi2_b vload vss tgate
xs4_3 mid mid phi2 phi2_b vload vss tgate
xs4_4 mid mid phi2 phi2_b vload vss tgate
xadc_1 mid mid track track_b vload vss tgate
xadc_2 mid mid track track_b vload vss tgate
xadc_3 mid mid track track_b vload vss tgate
xadc_4 mid mid track track_b vload vss tgate

* wire load, 20 fF estimated per driven net
cw1 phi1 0 20f
cw2 phi1_b 0 20f
cw3 phi1e 0 20f
cw4 phi1e_b 0 20f
cw5 phi2 0 20f
cw6 phi2_b 0 20f
cw7 track 0 20f
cw8 track_b 0 20f

.control
set num_threads=1
save vdd clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b track track_b vdd#branch
tran 0.1n 5.6u
let vsupply = v(vdd)[0]
let half = vsupply / 2

* edges of the frame that starts at 2.1 us
meas tran t_clk_rise when v(clk)=$&half rise=1 from=2.05u
meas tran t_phi1_fall when v(phi1)=$&half fall=1 from=2.05u
meas tran t_phi1e_fall when v(phi1e)=$&half fall=1 from=2.05u
meas tran t_phi2_rise when v(phi2)=$&half rise=1 from=2.05u
meas tran t_track_rise when v(track)=$&half rise=1 from=2.05u
meas tran t_phi1b_rise when v(phi1_b)=$&half rise=1 from=2.05u
meas tran t_phi2b_fall when v(phi2_b)=$&half fall=1 from=2.05u
meas tran t_phi2_fall when v(phi2)=$&half fall=1 from=2.45u
meas tran t_track_fall when v(track)=$&half fall=1 from=2.45u
meas tran t_phi1_rise when v(phi1)=$&half rise=1 from=2.45u
meas tran t_phi2b_rise when v(phi2_b)=$&half rise=1 from=2.45u
meas tran t_phi1b_fall when v(phi1_b)=$&half fall=1 from=2.45u

* en falls at 3.2 us inside an amplify phase and stays low over the next clock edge
meas tran hold_phi1 min v(phi1) from=3.25u to=4.55u
meas tran hold_phi1e min v(phi1e) from=3.25u to=4.55u
meas tran hold_phi2 max v(phi2) from=3.25u to=4.55u
meas tran hold_track max v(track) from=3.25u to=4.55u
meas tran resume_phi2 find v(phi2) at=5.3u

let hi = 0.9 * vsupply
let lo = 0.1 * vsupply
meas tran t_phi1e_hi when v(phi1e)=$&hi fall=1 from=2.05u
meas tran t_phi1e_lo when v(phi1e)=$&lo fall=1 from=2.05u
meas tran t_phi1_hi when v(phi1)=$&hi fall=1 from=2.05u
meas tran t_phi1_lo when v(phi1)=$&lo fall=1 from=2.05u
meas tran t_track_hi when v(track)=$&hi fall=1 from=2.45u
meas tran t_track_lo when v(track)=$&lo fall=1 from=2.45u
meas tran idd avg i(vdd) from=1.1u to=3.1u

let gap_rise = (t_phi2_rise - t_phi1_fall) * 1e9
let gap_fall = (t_phi1_rise - t_phi2_fall) * 1e9
let gap_b_rise = (t_phi2b_fall - t_phi1b_rise) * 1e9
let gap_b_fall = (t_phi1b_fall - t_phi2b_rise) * 1e9
let lead_phi1e = (t_phi1_fall - t_phi1e_fall) * 1e9
let lead_track = (t_phi2_fall - t_track_fall) * 1e9
let track_after_phi1 = (t_track_rise - t_phi1_fall) * 1e9
let window = (t_track_fall - t_clk_rise) * 1e9
let idd_ua = -idd * 1e6
let fall_phi1e = (t_phi1e_lo - t_phi1e_hi) * 1e9
let fall_phi1 = (t_phi1_lo - t_phi1_hi) * 1e9
let fall_track = (t_track_lo - t_track_hi) * 1e9
let hold = (hold_phi1 gt 0.9 * vsupply) * (hold_phi1e gt 0.9 * vsupply) * (hold_phi2 lt 0.1 * vsupply) * (hold_track lt 0.1 * vsupply) * (resume_phi2 gt 0.9 * vsupply)
let fails = (gap_rise lt 2) + (gap_rise gt 5) + (gap_fall lt 2) + (gap_fall gt 5) + (lead_phi1e lt 0.5) + (lead_phi1e gt 5) + (lead_track lt 0.5) + (lead_track gt 5) + (gap_b_rise lt 0) + (gap_b_fall lt 0) + (1 - hold) + (idd_ua gt 10)
echo "clkgen_timing at vdd $&vsupply V, times in ns"
echo "gap phi1 fall to phi2 rise      $&gap_rise"
echo "gap phi2 fall to phi1 rise      $&gap_fall"
echo "gap phi1_b rise to phi2_b fall  $&gap_b_rise"
echo "gap phi2_b rise to phi1_b fall  $&gap_b_fall"
echo "phi1e fall ahead of phi1        $&lead_phi1e"
echo "track fall ahead of phi2        $&lead_track"
echo "phi1 fall to track rise         $&track_after_phi1"
echo "clk rise to track fall          $&window"
echo "phi1e fall time, 90 to 10%      $&fall_phi1e"
echo "phi1 fall time, 90 to 10%       $&fall_phi1"
echo "track fall time, 90 to 10%      $&fall_track"
echo "en low holds sample state       $&hold"
echo "supply current, uA              $&idd_ua"
echo "checks failed: $&fails"
if fails gt 0
  quit 3
end
.endc
.end
