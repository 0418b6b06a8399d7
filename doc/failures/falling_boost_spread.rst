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

The three combinations of the larger mirror with 16, 17 and 18 fingers of Mrz were then run over
the same hundred dies at ss_cold (``benches/sweeps/sweep.py`` with seeds 1 to 100). The row of 16
fingers ran on the earlier extraction with M3, M4 and Mrz set in its merged netlist, the other two
on the redrawn core's extraction with Mrz set. The draws fall on the devices in netlist order, so a
seed is not the same die in both extractions, and only the populations compare:

=============  ===========================  ============  ===========  ======================
Mrz fingers    falling boost mean, sd, min   mean less 3   dies under   dies with an idle tail
                                             sigma         four         above 55 uA
=============  ===========================  ============  ===========  ======================
16             5.58, 0.50, 4.31             4.07          0 of 99      3 (60, 58 and 98 uA)
17             5.33, 0.64, 3.32             3.42          3            2 (at most 71 uA)
18             5.11, 0.69, 3.00             3.04          8            1 (59 uA)
=============  ===========================  ============  ===========  ======================

With 16 fingers one die rests with 98 uA in the tail, twice its design value, because its falling
boost device conducts at rest. The step script refuses to read a boost against that idle tail, so
that die has no boost figure, although its steps settle. The larger mirror alone (18 fingers)
moves the spread little, so the main amplifier's offset was not the whole of it.

A further population on the redrawn core's extraction, with Mgz and Mrz at W8 L0.5 a finger (four
times their area) and the replica pair at L 1 (twice its area), set in the merged netlist
(``benches/sweeps/sweep.py``, seeds 1 to 100 at ss_cold, commit 8a7b604): falling boost mean 5.37,
standard deviation 0.61, least 3.46 (mean less three sigma 3.53, two dies under four), rising
mean less three sigma 4.14, and two dies with more than 55 uA at rest (at most 75.4 uA). Larger
devices in the rectifier take some of the dies that rest with the boost on, but the falling boost
spreads as much as before, so area alone does not close the gap either.

Fix
---
Mrz goes to 16 fingers and M3 and M4 to W28 L2 (commits 4a1b578 and df9429a). On the redrawn core
(``make sweep-step-hundred`` on commit 33b0308) the falling boost at ss_cold has a mean of 5.47, a
standard deviation of 0.58 and a least value of 3.64 (mean less three sigma 3.71, two dies under
four), against 5.06, 0.74, 3.33 and 2.85 before. At fs_hot it is 6.71, 0.49, 4.94 and 5.25. The
specification's four at three sigma is therefore still missed at ss_cold on a hundred dies, as is
the plan's 4.5, and five dies in a hundred at ss_cold rest with more than 55 uA in the tail (at
most 86.8 uA), because their falling boost device conducts at rest. This stands in signoff/pending
and in the open items of the adaptive-bias note. A rectifier whose boost does not hang on the
difference of two nearly equal currents is the way to a smaller spread.
