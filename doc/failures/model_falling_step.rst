The model's falling step
========================

Symptom
-------
At ff_cold the model bench printed settle_error_pct = 26.3 (``signoff sim signoff/baoslew.toml
model --corner ff_cold --samples 0``, commit f028f85, ota_core extracted). The model's falling
1.0 V step settled in 88.4 ns against the transistors' 69.9 ns, while the rising step agreed
within 4%. After the replica pair of the adaptive-bias cell was widened, the CI sign-off of commit
12cdbcf failed the row model_settle at tt with 191%: the transistors' falling step now overshot
by 2.6 mV and settled in 41.6 ns, and the model took 121.0 ns.

Cause
-----
The model took its falling knee from the slew run, where the bottom plate of Cs steps by 1 V with
2 pF directly on out and the amplifier's own output falls by 1 V. That step overshoots its final
value by 20 to 160 mV over the corners (23.0 mV at tt), and the model settles with one pole from
there. In a sampled frame most of the fall is the array's charge sharing, and the transistors'
falling step overshoots by a few mV or not at all. A scratch run of the slew deck at tt with a
0.735 V step, the amplifier's own move in the stage's falling frame, still overshot by 19.5 mV,
so no size of slew-run step stands for the frame.

Fix
---
The falling knee is now fitted to the stage's own falling frame: the step deck with frames of
0.6 V, whose falling settle the model is made to match by bisection on the knee (the model note).
The 1.0 V frames that model_settle judges stay out of the fit. Scratch runs of the step deck of
the CI run of 12cdbcf at tt with falling frames of 0.6, 0.8, 1.0 and 1.2 V settled in 42.7,
42.1, 41.6 and 41.0 ns, and at the other corners the 0.6 V frame fell within 2.2 ns of the 1.0 V
one, so the fitted knee carries over. In the CI sign-off of commit 02c1e9c the model agreed within
4.4% at tt and within 9.6% at every corner.

Second fault: the knee fitted on the judged deck
------------------------------------------------

Symptom
~~~~~~~
The third design review (finding 32) found the falling knee calibrated on the deck that judges
the model: fit.py bisected it until the model settled a 0.6 V falling frame of the step deck as
the transistors did, so model_settle could not show whether the model predicts the fall. With the
slew run's knee the model's fall had been 121 ns against 41.6 ns at tt.

Cause
~~~~~
A knee is the error at the end of the model's slew, from which one pole settles. Taken where the
slew run's slope meets the single pole's, it misses what happens between that point and the last
0.5 mV (the release of the tail's boost, the second stage's recovery, overshoot), and the slew
run's falling step, with 2 pF directly on out, is not the stage's fall. After the first stage was
reworked for fs_hot the stage's falling frame no longer overshoots at tt: it approaches from above
with 25 mV left 20 ns after the join, and settled in 121.5 ns.

Attempts
~~~~~~~~
Each row is the model bench on the schematic (``signoff sim signoff/baoslew.toml model --corner C
--schematic --samples 0``) at commit b946f4a with the fit of that row, except the first, which
ran the same functions from a script on the same netlists at tt. Figures are model against
transistors, falling settle in ns, and settle_error_pct.

==========================================================  ======================  ==============================
Attempt                                                     tt                      other corners
==========================================================  ======================  ==============================
slew run's falling knee, where its slope meets the pole's   98.6 / 121.5, 18.8%     not run
both knees solved from the slew run's settling times        113.9 / 121.5, 6.21%    ss_hot 4.24%, ff_hot 58.0%
                                                                                    (147.4 / 93.3 ns)
falling knee from the array run, Cs stepped 5.3 ns ahead    116.1 / 121.5, 4.40%    ss_cold 6.19%, ff_hot 1.85%,
of the array's join                                                                 fs_hot 40.4% (53.2 / 89.3 ns)
falling knee from the array run, Cs stepped as the array    120.5 / 121.5, 0.77%    ss_hot 0.83%, ss_cold 2.88%,
joins (kept)                                                                        ff_hot 5.71%, fs_hot 1.99%
==========================================================  ======================  ==============================

The slew run's falling step overshoots by 28 mV at ff_hot where the frame overshoots by 6 mV, so a
knee from it settles 54 ns too slowly there. In the array run with Cs stepped first, the amplifier
had already moved about 40 mV of its own when the array joined at fs_hot, where phi2 and track rise
together in the stage, and it settled in 46.7 ns against the frame's 83 ns after the join.

Fix
~~~
Each knee is now solved from a block run's settling time by the model's own equation for a
settling move (the model note). The rising knee comes from the slew run's rising step, the
falling knee from the array run: the static amplify network with the ADC stand-in on out, whose
array, charged to the high output, joins as the bottom plate of Cs steps out towards 0.4 V. No
run of the step deck is fitted.
