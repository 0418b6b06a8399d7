Falling boost under mismatch on the extracted core
==================================================

Symptom
-------
The first CI run with the extracted core (a clean clone of commit db31854) failed the row
tail_boost_fall_mismatch: 6 of its 30 values lay below 4, the lowest 3.29 at ss_hot. The failing
values were samples 3 and 6 at each of tt, ss_hot and ss_cold (3.52 and 3.75 at tt), so two dies
of ten were short of the falling boost at every corner. The same rows on the schematic (the CI
sign-off of 8b7c388) gave at least 5.03, and on the extraction with every finger a device of its
own (the fault check's clean run of commit 7447488) at least 4.80.

Cause
-----
The seed of a sample fixes the sequence of random draws, and the draws are dealt to the devices
in the order of the netlist. Merging the fingers (the ota_core layout note) changed that order,
so samples 3 and 6 became other dies, not worse ones: the nominal falling boost is 5.63 at tt on
both netlists. The spread itself is wide. Taking the mismatch out of one device at a time in
sample 3 and sample 6 at tt (``mult`` set to 1e9 in a copy of the run) raised the boost by 0.65
and 0.98 for Mr2, 0.46 and 0.35 for Mgz, 0.40 and 0.33 for M2, 0.38 and 0.12 for Mrz, and by less
for the others, so the rest point of z is set by the sum of many small errors and no single
device can be made larger to fix it.

The falling boost trades against the falling overshoot at ff_hot (nominal), on the same copies
of the runs:

=============================  ===============  ===============  ======================
Change                         sample 3 (tt)    sample 6 (tt)    overshoot at ff_hot
=============================  ===============  ===============  ======================
none (Rz L1.5)                 3.52             3.75             3.55%
Mtz 84 fingers                 3.77             4.08             5.08%
Mrz 17 fingers                 4.14             4.28             5.06%
Mrz 16 fingers                 4.75             4.80             6.57%
Mrz 16, Rz L2.5                4.04             4.13             4.00%
Mtz 50, Mdz 2 fingers          3.61             3.81             3.27%
wiring on z taken out          4.30             4.36             3.60%
=============================  ===============  ===============  ======================

Only the wiring on z raises the boost without the overshoot. Of its 51 fF, 4.3 fF was to gz, which
moves the other way, and 4.7 fF to the tail.

Fix
---
The adaptive-bias rows were reordered so that z spans four rows instead of eight, its devices sit
at the channel end of their rows, and its trunk is the last of the channel with only the short
vbn trunk beside it. z fell from 51 fF to 45 fF and z to gz from 4.3 fF to 3.6 fF. With that
layout, 40 samples at tt (``signoff sim signoff/baoslew.toml step --corner tt --samples 40``)
gave a falling boost of 3.23 in one sample and 4.62 to 7.30 in the other 39, with a mean of 5.77
and a standard deviation of 0.84. The
row's ten samples now pass, but the margin is that of the distribution, about one die in forty
below 4 at tt, not of the ten fixed samples. This remains open in the design review.

Second failure, with the sequencer in the stage
-----------------------------------------------
The CI run of commit 05d3169 (a clean clone) failed tail_boost_fall_mismatch again: three of its
30 values lay below 4, 3.91 at ss_cold (sample 7), 3.98 and 4.00 at ss_hot (samples 2 and 7). The
adaptive-bias cell had not changed. The four inverters that made valid follow en had left the
stage's network, so the draws of every seed were dealt to other dies once more. Over the ten
samples the falling boost had a mean of 5.00, 4.74 and 4.73 at tt, ss_hot and ss_cold and a
standard deviation of 0.63 to 0.68, so the row had been passing on the draw of its seeds, not on
margin.

The changes below were tried on copies of the stage (layout and schematic alike, ota_core
extracted), each with the step bench at one or two corners (``signoff sim
signoff/baoslew.toml step --corner C --samples 0``). The reference is the CI run of 05d3169.

=========================================  =============  =============  ==============  =====================
Change                                     boost rise,    boost fall,    boost fall,     falling overshoot,
                                           ss_cold        ss_cold        ff_hot          ff_hot
=========================================  =============  =============  ==============  =====================
none                                       5.01           5.35           5.41            3.53%
replica pair W40 L0.5                      4.65           5.63           5.67            4.21%
Mrz 16 fingers, Rz L2.5                    4.89           5.41           5.89            3.95%
both of the above                          4.43           5.65           6.10            4.55%
replica W40 L0.5, Mty 12x                  5.30           5.64           5.67            4.21%
replica W40 L0.5, Mty 11x                  4.91           5.63           5.67            4.21%
replica W40 L1                             4.37           5.54           6.10            6.08%
replica W40 L0.5, Mty 12x, Mtz 26x         5.29           6.01           6.01            5.18%
the same with Rz L2.0                      5.26           5.64           5.62            3.71%
replica W40 L0.5, Mty 12x, Mrz 17 fingers  5.29           5.95           6.22            5.70%
the same with Rz L2.0                      5.25           5.62           5.87            4.27%
=========================================  =============  =============  ==============  =====================

The replica pair's offset leads the spread (the first table), and doubling its area lowers that
part by the square root of two. The wider pair runs deeper in weak inversion on the same 12.5 uA,
which raised the falling boost but lowered the rising one, so Mty went from 10 to 12 times Mdy.
A narrower dead band or a larger Mtz raises the falling boost further, but past 5% of falling
overshoot at ff_hot, and the larger Rz that pulls the overshoot back also takes the boost back.

Second fix
----------
The replica pair is W40 L0.5 (ten 4 um fingers a side) and Mty is 12 times Mdy. With these sizes
(the tree of commit 12cdbcf), the ten samples at tt, ss_hot and ss_cold (``signoff sim
signoff/baoslew.toml step --corner tt,ss_hot,ss_cold --samples 10``) gave a falling boost of at
least 4.33 (ss_cold, sample 7), with means of 5.59, 5.30 and 5.11 and standard deviations of 0.56
to 0.60, and a rising boost of at least 4.74. Thirty samples at ss_cold (``--samples 30``) gave a
falling boost of 4.10 to 7.11 (mean 5.72, standard deviation 0.89) and a rising boost of 4.34 to
5.89. At 0.89 the spread still puts the mean only 1.9 standard deviations above four, so a few
dies in a hundred at ss_cold may fall short. This stays open in the design review (L7) and in the
adaptive-bias note.
