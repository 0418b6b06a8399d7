Adaptive-bias boost limits
==========================

Symptom
-------
With rest points set by currents, the first sizes of the boost mirrors gave too much boost.
All runs are ``signoff sim signoff/baoslew.toml step --corner CORNER --samples 0`` on the
schematic, with the sizes given in each row and the rest of the cell as in its design note.

- With Mdy of W1 (Mty 40x, Msy 60x) the rising boost was 13.6 at tt, and at ss_hot the stage
  did not come out of the rising step. The ADC node ended at 0.459 V against 1.4 V, so the
  bench printed no settling and no boost there.
- On the falling side the boost rises steeply with the sink and source ratio, and the falling
  overshoot at ff_hot follows it.
- A slow falling-side source removed the falling boost.

=================================================  ==============  ==============  ============
Falling side                                       boost fall tt   boost fall      overshoot
                                                                   ff_hot          fall ff_hot
=================================================  ==============  ==============  ============
source 8x a 6.25 uA diode, Mdz W1, Mtz 80x         6.72            4.42            0.89%
the same with a 5x sink                            13.98           12.28           18.65%
source 7x, Mdz W1                                  10.59           8.87            10.13%
source 7x, Mdz W4 of one finger                    6.92            6.99            6.15%
source 7x, Mdz W3 of three fingers                 5.92            5.56            3.15%
source diode and Mrz at L 0.5 (W24, W168)          3.16            2.26            0.00%
reference 12.5 uA, Mgz W24, Mrz 3.5x (kept)        6.41            6.17            3.66%
=================================================  ==============  ==============  ============

Cause
-----
Once the sources follow the opposite branch, the excess current into the rectifier node at full
switch is about twice the rest sink, and the boost is bounded only by the mirror ratio of the
diode. At ss_hot a rising boost near 14 sends the whole tail through the first-stage diode M3,
whose gate rises until the pair device on inn leaves saturation, the same second stable state as
in the failure note First-stage mirror at half the pair's gm. With the operating point of that
run the tail node sat at 1.448 V, x at 0.32 V and y at 0.48 V, and the replica was fully
switched.

On the falling side the boost depends on how far z falls during the few nanoseconds of the
falling imbalance, which is set by how quickly the source Mrz is turned down. A tail boosted
well beyond six during the linear part of the fall overshoots at ff_hot.

Fix
---
Mdy is W4 (Mty 10x, Msy 15x), which gave a rising boost of 6.6 at ss_hot and 5.6 to 6.7 over
the corners. On the falling side the source's reference runs at 12.5 uA with the diode Mgz and
Mrz at L 0.25, Mdz is W3 in three fingers of the same width as Mtz, and Mtz is 80x. The falling
boost is 6.17 to 6.41 over the corners with 3.66% overshoot at ff_hot. Mirror ratios are taken
with equal finger widths, because a diode of one wide finger against 1 um fingers of Mtz gave a
different boost than its width ratio implies.

Falling boost under mismatch, traded against the overshoot at ff_hot
---------------------------------------------------------------------

With the cell above, mismatch sample 4 gave a falling boost of 4.54 at tt, 4.57 at ss_hot and
4.56 at ss_cold (``signoff sim signoff/baoslew.toml step --corner CORNER --samples 10``,
schematic), above the specification's four but under the five that the design is held to. In
that sample the replica puts 5.56 uA on ra against 6.17 uA on rb, which widens the falling dead
band. Each means of raising it moved the falling overshoot at ff_hot (``step --corner ff_hot
--samples 0``), and the means that lower the amplify noise lowered the falling boost:

=====================================================  ==============  ============  ===========
Variant on a copy of the stage                         min fall boost  ff_hot fall   noise at
                                                       at tt, 10       overshoot     ss_hot (uV)
                                                       samples
=====================================================  ==============  ============  ===========
cell above (M6 W80, mirror W/L 8, Mrz 3.5x, Mtz 80x)   4.54            3.66%         211.5
M6 W120, mirror W/L 7, Mtz 100x                        4.20            3.01%         208.8
the same with Mrz 3x and Mtz 80x                       5.66            6.10%         not run
the same with Rz of L 1.25 (about 1.25 kOhm)           5.42            5.11%         209.4
M6 W120, mirror W/L 7, Mrz 3x, Mtz 70x (kept)          5.25            4.74%         208.8
=====================================================  ==============  ============  ===========

A wider M6 ends the falling step sooner, so it lowers both the overshoot and the boost (with M6
W120 and the old falling side, 1.75% and 5.22 at ff_hot). A mirror of W/L 7 in place of 8 takes
the amplify noise term under 140 uV, and W/L 6 took the rising settling at ss_hot to 275 ns. A
larger Rz (Rz and Cc zero lower than 1/gm6) lowers the overshoot at ff_hot but adds its own noise.
The kept cell narrows the falling dead band (Mrz at 1.5 times the sink) so that the weak samples
keep their boost, and cuts Mtz to 23x Mdz so that the nominal boost stays near six. Its mismatch
runs at ss_hot and ss_cold gave a falling boost of 5.29 to 7.40 and 5.03 to 7.06, a rising boost
of 6.50 to 7.17 and 5.61 to 6.34, and settling of at most 271 ns.
