Boost collapse at fs_hot
========================

Symptom
-------
At the kit's fs corner, 1.71 V and 125 C, the stage of commit 3bbfb18 gave a rising boost of 1.20
and a falling boost of 2.49 on the extracted core, a rising slew of 5.7 V/us and a rising settle of
447 ns. fs at -40 C and sf at both temperatures were near nominal.

Cause
-----
The kit's fs models move pfet_01v8_lvt's threshold 155 mV lower and nfet_01v8's 27 mV higher. With
vcm at 0.6 V the replica pair's sources sat at 0.71 V and its nmos diode loads held its drains at
0.65 V, so the pair had 59 mV across it against the 130 mV it needs in saturation. Under a step
the off side became a switch that pinned the replica tail to its diode, and the ratio of the two
replica branches stayed at 1.78, short of the 2:1 dead band of the rising rectifier. The main pair
had 0.13 to 0.15 V against about 0.13 V.

Raising the replica's gates alone by 80 mV (an ideal source, on a copy) gave back boosts of 5.1 and
6.0, but the boosted tail then drove the main pair into triode and the rising settle grew to
610 ns. At 150 mV the stage latched with 395 uA in the tail. Both pairs need the headroom at once.

Fix
---
Three changes give both pairs their drain-source voltage, in commit 4bce257:

- the main pair's well goes to vdd_tail and the replica pair's to vdd, so that the body effect
  raises each pair's source-gate voltage and with it the sources;
- the replica's diode loads and every device that mirrors them become nfet_01v8_lvt of W/L 10,
  whose gate-source voltage is lower;
- the first-stage mirror M3 and M4 goes from W/L 7 to W/L 14 for the same reason.

With the well ties and the replica loads alone, and M3 and M4 still at W/L 7, the boosted tail
pushed M2 into triode at fs_hot and the stage latched, as the mirror of an earlier revision had
done at ss_hot (the failure note on the first-stage mirror). W/L 14 ended that.

``make sweep-headroom`` prints the margin beyond saturation at rest, in unity gain on the
schematic. The least over the nine skew corners is 0.191 V for the main pair (fs_hot), 0.230 V for
the replica pair (fs_hot) and 0.145 V for the main tail (sf_cold, 0.188 V at ss_cold), on commit 33b0308. The step
bench (``signoff sim signoff/baoslew.toml step --corner fs_hot --samples 0 --schematic``) then gave
boosts of 7.67 rising and 6.60 falling at fs_hot, and settles of 220.4 and 89.3 ns.
