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
