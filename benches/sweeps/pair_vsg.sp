pair source-gate voltage against tail current at ss_cold

* run from build/sweeps, where the make target writes the ss_cold header
.include ss_cold.spice

* each candidate carries the whole tail, gate and drain at the 0.6 V common mode
vctl ctl 0 10
vcm cm 0 0.6

xw40l035 cm cm s1 s1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6
g1 0 s1 ctl 0 1e-6
xw60l035 cm cm s2 s2 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=8.7 pd=67 ps=67
g2 0 s2 ctl 0 1e-6
xw40l05 cm cm s3 s3 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6
g3 0 s3 ctl 0 1e-6
xw60l05 cm cm s4 s4 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=8.7 pd=67 ps=67
g4 0 s4 ctl 0 1e-6
xw80l05 cm cm s5 s5 sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=89.3 ps=89.3
g5 0 s5 ctl 0 1e-6
xw100l05 cm cm s6 s6 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=14.5 pd=112 ps=112
g6 0 s6 ctl 0 1e-6
xw120l075 cm cm s8 s8 sky130_fd_pr__pfet_01v8_lvt w=120 l=0.75 nf=24 ad=17.4 as=18.1 pd=133 ps=139
g8 0 s8 ctl 0 1e-6
xw80l1 cm cm s7 s7 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=11.6 pd=89.3 ps=89.3
g7 0 s7 ctl 0 1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ctl is the tail current in uA
dc vctl 2 250 0.5
let vsg_w40l035 = v(s1) - v(cm)
let vsg_w60l035 = v(s2) - v(cm)
let vsg_w40l05 = v(s3) - v(cm)
let vsg_w60l05 = v(s4) - v(cm)
let vsg_w80l05 = v(s5) - v(cm)
let vsg_w100l05 = v(s6) - v(cm)
let vsg_w80l1 = v(s7) - v(cm)
let vsg_w120l075 = v(s8) - v(cm)
wrdata pair_vsg.txt vsg_w40l035 vsg_w60l035 vsg_w40l05 vsg_w60l05 vsg_w80l05 vsg_w100l05 vsg_w80l1 vsg_w120l075

* vsg at the quiescent half tail, the quiescent tail and the boosted tail
echo "candidate vsg@17.5uA vsg@35uA vsg@245uA gm@17.5uA(uS)" > pair_vsg_table.txt
foreach cand w40l035 w60l035 w40l05 w60l05 w80l05 w100l05 w80l1 w120l075
  meas dc q1 find vsg_$cand at=17.5
  meas dc q2 find vsg_$cand at=35
  meas dc q3 find vsg_$cand at=245
  let gm_$cand = 1/deriv(vsg_$cand)
  meas dc q4 find gm_$cand at=17.5
  let row1 = q1
  let row2 = q2
  let row3 = q3
  let row4 = q4
  echo "$cand $&row1 $&row2 $&row3 $&row4" >> pair_vsg_table.txt
end
shell cat pair_vsg_table.txt
.endc
.end
