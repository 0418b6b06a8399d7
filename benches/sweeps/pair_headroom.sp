* pair_headroom: drain-source voltage beyond saturation of the first stage and the replica at rest
vsup vdd 0 {vdd}
vtail vdd_tail 0 {vdd}
vibsup ibsup 0 {vdd}
iib ibsup ibias 10u
ven en 0 {vdd}
vvcm vcm 0 0.6

* ota_core in unity gain on the stage's load
xbias ibias en vbp vbn vdd 0 bias
xdut vcm out out cz vbp vbn vdd vdd_tail 0 ota_core
cload out 0 2p

.control
op
let vds_pair = @m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let m1 = abs(@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2 = abs(@m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mt = abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let m4 = @m.xdut.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mr1 = abs(@m.xdut.xabias.xmr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xabias.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mr2 = abs(@m.xdut.xabias.xmr2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xabias.xmr2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mrt = abs(@m.xdut.xabias.xmrt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xabias.xmrt.msky130_fd_pr__pfet_01v8[vdsat])
let itail = -i(vtail)
echo "pair_margin_v = $&m1"
echo "pair_other_margin_v = $&m2"
echo "tail_margin_v = $&mt"
echo "load_margin_v = $&m4"
echo "replica_margin_v = $&mr1"
echo "replica_other_margin_v = $&mr2"
echo "replica_tail_margin_v = $&mrt"
echo "tail_current_a = $&itail"
.endc
.end
