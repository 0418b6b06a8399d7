Noise above the specification
=============================

Symptom
-------
The noise estimate at ss_hot read 425 uV on the first cut, against the specification's 250 uV.

Cause
-----
Per-device summaries of both .noise analyses show that the amplifier's own thermal noise
dominates, and within it the NMOS mirror of the first stage. With the mirror at 0.8 times the
pair's gm, the kit's nfet_01v8 makes about 2.9 times the pair's channel noise power. The second
stage driver, Rz and the bench's 1 kohm sources follow. The bias block's noise reached the output
through the twelve-unit second-stage source until a filter was added. The plan's noise budget
assumed an amplifier whose frozen noise is about 2kT/Cc, which this mirror does not reach.

Attempts
--------

Each figure is from the noise bench at ss_hot (``signoff sim signoff/baoslew.toml noise --corner
ss_hot``) on that revision; the last one is also the sign-off run of commit c4012e5 (329.8 uV).

=====================================================  ==============================
Attempt                                                noise_uv at ss_hot (estimate)
=====================================================  ==============================
first cut, Cc 2.2 pF                                   425 (reset 356, amplify 232)
Cc 2.5 pF, filtered local bias for the second stage    370 (reset 304, amplify 210)
low-threshold mirror devices                           330 (reset 272, amplify 186)
=====================================================  ==============================

Status
------
The row stays unmet and listed in signoff/pending with its best figure, 330 uV. A lower
gm3/gm1 needs the mirror in stronger inversion, which the boosted tail does not leave room for
(a W5 L2 mirror latched with the pair in triode). Cc is held to the plan's 2 to 2.5 pF. Rz and
gm6 were not yet traded against the phase margin of 92 to 111 degrees, which leaves room.
