* switch on-resistance per role at ss_cold, units of the stage in parallel
.include corner.spice
.include tgate.spice

vdd vdd 0 {vdd}
vss vss 0 0
vsig a 0 0.9

* each role sees 1 mV from a to its own b, so r = 1 mV / i

* S1 and S2: 4 units
es12 b12 r12 a 0 1
vs12 r12 0 -1m
xs12_1 a b12 vdd vss vdd vss tgate
xs12_2 a b12 vdd vss vdd vss tgate
xs12_3 a b12 vdd vss vdd vss tgate
xs12_4 a b12 vdd vss vdd vss tgate

* S3: 3 units
es3 b3 r3 a 0 1
vs3 r3 0 -1m
xs3_1 a b3 vdd vss vdd vss tgate
xs3_2 a b3 vdd vss vdd vss tgate
xs3_3 a b3 vdd vss vdd vss tgate

* S4 and the ADC switch: 4 units
es4 b4 r4 a 0 1
vs4 r4 0 -1m
xs4_1 a b4 vdd vss vdd vss tgate
xs4_2 a b4 vdd vss vdd vss tgate
xs4_3 a b4 vdd vss vdd vss tgate
xs4_4 a b4 vdd vss vdd vss tgate

* S5: one nfet_01v8_lvt of W 10 um, as in the stage
es5 b5 r5 a 0 1
vs5 r5 0 -1m
xs5 a vdd b5 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
dc vsig 0 1.71 0.01
let r_s1s2 = 1m / abs(i(vs12))
let r_s3 = 1m / abs(i(vs3))
let r_s4 = 1m / abs(i(vs4))
let r_s5 = 1m / abs(i(vs5))

meas dc s1s2 max r_s1s2 from=0.6 to=1.2
meas dc s3 find r_s3 at=0.9
meas dc s4 max r_s4 from=0.3 to=1.5
meas dc s5 max r_s5 from=0.5 to=0.7

let fails = (s1s2 gt 2000) + (s3 gt 1000) + (s4 gt 1000) + (s5 gt 300)
echo "switch_roles ss_cold: worst on-resistance in ohm over each range"
echo "role        units  range       ohm        budget"
echo "S1, S2      4      0.6-1.2 V   $&s1s2   2000"
echo "S3          3      0.9 V       $&s3   1000"
echo "S4, ADC     4      0.3-1.5 V   $&s4   1000"
echo "S5          nfet   0.5-0.7 V   $&s5   300"
echo "roles over budget: $&fails"
wrdata switch_roles.txt r_s1s2 r_s3 r_s4 r_s5
if fails gt 0
  quit 3
end
.endc
.end
