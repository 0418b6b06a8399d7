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
