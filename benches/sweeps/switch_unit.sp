* switch unit on-resistance at ss_cold, low-threshold tgate against a standard-threshold gate
.include corner.spice
.include tgate.spice

* standard-threshold gate of the same sizes, for comparison only
.subckt tgate_std a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xp b on_b a vdd sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vsig a 0 0.9

* each gate sees 1 mV from a to b, so r = 1 mV / i
elvt b_lvt ref_lvt a 0 1
vlvt ref_lvt 0 -1m
xlvt a b_lvt vdd vss vdd vss tgate
estd b_std ref_std a 0 1
vstd ref_std 0 -1m
xstd a b_std vdd vss vdd vss tgate_std

.control
set num_threads=1
dc vsig 0 1.71 0.01
let r_lvt = 1m / abs(i(vlvt))
let r_std = 1m / abs(i(vstd))
let v = v(a)

meas dc lvt_s1s2 max r_lvt from=0.6 to=1.2
meas dc std_s1s2 max r_std from=0.6 to=1.2
meas dc lvt_s3 find r_lvt at=0.9
meas dc std_s3 find r_std at=0.9
meas dc lvt_out max r_lvt from=0.3 to=1.5
meas dc std_out max r_std from=0.3 to=1.5
meas dc lvt_s5 max r_lvt from=0.5 to=0.7
meas dc std_s5 max r_std from=0.5 to=0.7

echo "switch_unit ss_cold: one unit (5 um lvt nfet and pfet), worst on-resistance in ohm"
echo "range           lvt_unit     std_unit"
echo "0.6-1.2 V       $&lvt_s1s2   $&std_s1s2"
echo "0.9 V           $&lvt_s3     $&std_s3"
echo "0.3-1.5 V       $&lvt_out    $&std_out"
echo "0.5-0.7 V       $&lvt_s5     $&std_s5"
wrdata switch_unit.txt r_lvt r_std
.endc
.end
