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
