Falling boost over a hundred dies
=================================

Symptom
-------
With the sizes that gave the first stage its headroom at fs_hot (commit 4bce257, redrawn core), the
three-sigma rows met on their ten samples, but ``make sweep-step-hundred`` on the extracted core
gave a falling boost at ss_cold of mean 5.06, standard deviation 0.74 and least 3.33 (mean less
three sigma 2.85), and at fs_hot of mean 6.07, standard deviation 0.73 and least 4.36 (3.87). Eight
of the hundred dies at ss_cold fell short of four. Seeds 1 to 10, the ones the rows use, had a
standard deviation of only 0.43 at ss_cold.

Cause
-----
The falling boost peaks while the replica is only part-way unbalanced. At that point the sink on z
(four times ra) and the source (six times rb at rest) nearly cancel, and the small difference
sets the current in the boost diode, so a few per cent of error in ra or rb moves the boost by
tens of per cent. Any offset that the replica reads as imbalance counts, including the main
amplifier's, because x rests at vcm plus that offset.

Taking the mismatch out of one device at a time in the weakest die (seed 88 at ss_cold, extracted,
``mult`` raised to 1e9 on a copy of its deck) moved its falling boost of 3.33 as follows. The
largest share is the first-stage mirror diode M3, then the replica's diode Mna, the falling
source's diode Mgz and the replica device Mr2.

======  ======  ======  ======  ======  ======  ======  ======  ======
M3      Mna     Mgz     Mr2     Mmz     Mdz     M2      M4      M1
======  ======  ======  ======  ======  ======  ======  ======  ======
+0.48   +0.45   +0.44   +0.38   +0.27   +0.16   +0.12   -0.15   -0.22
======  ======  ======  ======  ======  ======  ======  ======  ======

Attempts
--------
Each was run on copies of the extracted deck at ss_cold, nominal and the three weakest seeds (88,
33 and 23), and at ff_hot and 1.89 V for the falling overshoot. The Mrz and Mdz rows ran on the
step deck before its ADC stand-in was rebuilt to sample on the bottom plate, where the unchanged
design gave 5.20, seeds 3.33, 3.34 and 3.56, and 1.52%; the other rows ran on the rebuilt deck.

==========================================  ==========  ====================  ==================
Change                                      nominal     seeds 88, 33, 23      overshoot, ff_hot
                                                                              1.89 V
==========================================  ==========  ====================  ==================
none                                        5.22        3.34, 3.36, 3.57      1.55%
Mrz 17 fingers (dead band 1.42)             5.50        3.69, 3.68, 3.92      2.10%
Mrz 16 fingers (dead band 1.33)             5.77        4.05, 4.01, 4.28      2.63%
Mdz 6 fingers, Mtz 100                      4.29        2.85, 2.84, 3.02      1.04%
Mrz 16, Mgz and Mrz at L 0.5                5.70        3.89, 3.85, 3.97      3.31%
Mrz 16, M3 and M4 at W28 L2                 5.80        4.34, 4.31, 4.49      1.77%
==========================================  ==========  ====================  ==================

A wider boost diode (Mdz) lowers the boost and widens its spread, so the diode's mirror ratio is
not the lever. A narrower falling dead band raises every die, and four times the area of M3 and
M4 at the same W/L takes away most of the main amplifier's offset, which also shortened the rising
settle at ss_cold from 185 to 179 ns.

Fix
---
Mrz goes to 16 fingers and M3 and M4 to W28 L2, in the commit that follows this note's first
version. The hundred-die figures of the result are in the adaptive-bias note.
