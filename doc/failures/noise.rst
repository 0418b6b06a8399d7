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

Design change: sample-phase compensation and a quieter second stage
===================================================================

The design was then changed rather than tuned again. The means of the architecture's noise
budget were applied in its order, on top of the 45 uA tail and the 4 pF Cc.

Steps
-----

Each row adds one change to the row above. The figures come from a copy of the noise bench,
kept under build/, with the source resistors noiseless, a 10 MΩ DC path on x and the amplify
sweep from 200 kHz, run at ss_hot on the netlists that ``signoff sim signoff/baoslew.toml noise
--corner ss_hot --samples 0`` wrote for each variant. It integrates the reset term to 100 GHz and
has neither the 1 pF on the pair's common-mode input nor the four-unit S1 and S2, so its figures
differ from the final ones below by a few microvolts.

=====================================================  ===========  =============
Variant                                                Reset (uV)   Amplify (uV)
=====================================================  ===========  =============
Cc 4 pF, 45 uA tail                                    239.3        164.6
Rz res_high_po_0p69 L1 (1.15 kohm) for 2.9 kohm        229.7        149.4
8 pF across Cc and 8 pF on out during phi1             175.8        149.6
2 pF from the gate of M7 to vdd, Rf 150 kohm           151.6        145.8
Rf 36 kohm (L30), so that the gate recovers            160.8        146.9
=====================================================  ===========  =============

M6 at W80 instead of W40 then gave 153.4 uV and 142.3 uV. A mirror at half the pair's gm
latched, and a mirror at W6 cost 30 ns of rising settling for 2.9 uV, so the mirror was kept
(failure note on the mirror at half the pair's gm). A longer M7 (L1.5) gave 0.9 uV and left
less headroom at 1.5 V, so it was not kept either. The falling-side boost device belongs to the
adaptive-bias cell and is unchanged here.

Per-device summary
------------------

Before is the design at the start of this change (4 pF, 45 uA tail, S1 and S2 of two units);
after is the committed design. Both come from ``signoff sim signoff/baoslew.toml noise --corner
ss_hot --samples 0`` with the rebuilt noise bench, schematic. Each cell gives the flicker and
thermal parts in uV. Devices below 2% of a term are not listed by the bench (--).

=========  ==============  ==============  ==============  ==============
Device     Reset before    Reset after     Amplify before  Amplify after
=========  ==============  ==============  ==============  ==============
M4         13.0 / 104.3    12.7 / 52.8     7.5 / 70.5      7.7 / 60.3
M3         12.2 / 94.8     11.9 / 49.6     7.0 / 65.3      7.2 / 56.4
M6         21.9 / 97.5     19.4 / 59.5     14.6 / 54.2     12.8 / 55.0
Rz         0 / 87.1        0 / 44.5        0 / 53.9        0 / 38.8
M2         9.0 / 74.5      8.2 / 38.2      6.6 / 51.1      6.8 / 43.7
M1         8.7 / 69.3      8.1 / 38.0      5.7 / 44.5      6.0 / 38.4
M7         2.3 / 62.9      2.5 / 35.8      1.5 / 34.8      1.5 / 33.1
Rf         0 / 39.3        0 / 25.3        0 / 28.4        --
Mc7        --              22.0 / 26.3     --              --
S5, each   --              0 / 36.5        --              --
S7, each   --              0 / 23.0        --              --
Mna        --              --              22.8 / 36.4     17.7 / 27.2
bias M12   --              --              --              14.9 / 17.2
=========  ==============  ==============  ==============  ==============

============================  ==========  =========
Term                          Before      After
============================  ==========  =========
reset (uV)                    244.4       156.4 (a)
amplify (uV)                  164.9       142.9
total (uV)                    294.8       211.8 (a)
bench source resistors (uV)   87.9        79.4
============================  ==========  =========

Flicker noise stays below 23 uV in every device at ss_hot, so gate area was not added to the
mirror or the pair. The remaining terms are thermal and led by the first stage, M6 and Rz.

(a) Not printed by the bench. The reset density keeps 2.19% of its power between 10 GHz and
100 GHz, above the script's 1%, so it prints neither the reset term nor the total. The figure
here integrates the bench's own density (less the source resistors) to 100 GHz. The power in
that top decade is 23.2 uV in both runs. It comes from the body-resistance and drain-resistance
networks of the devices on x (M2, S5 and its dummy, the replica Mr2) and still falls only about
as f^-0.5 between 1 THz and 10 THz in a copy of the deck. It did not change with this design,
but the lower reset term raises its share above 1%. Capacitance of 0.2 pF to 1 pF on the tail,
b1, b2 and the replica tail, tried on a copy, brought the share to 1.2% at best.

Final design
------------

The noise bench was then changed to read the held charge as the charge that S5 delivers to x (the
noise bench failure note, third fault), which rolls off, so the reset term and the total are
printed again. The adaptive-bias cell was reworked (its boost devices are now off at rest at
125 C, so the replica's diode Mna no longer reaches out), and M6 went to W120 and the mirror to
W/L 7 (the failure note on the adaptive-bias boost limits). The per-device summary of the final
design, from the noise bench of the CI sign-off of commit 8b7c388 (clean clone, ss_hot,
schematic), flicker and thermal parts in uV:

=========  ==============  ==============
Device     Reset           Amplify
=========  ==============  ==============
M6         16.4 / 56.0     11.3 / 55.1
M4         13.4 / 52.0     8.5 / 62.0
M3         12.5 / 48.9     7.9 / 57.7
S5         0 / 45.8        --
Rz         0 / 44.0        0 / 39.3
bias M12   20.5 / 34.2     15.5 / 18.9
M2         8.5 / 37.9      7.1 / 44.7
M1         7.7 / 36.0      6.4 / 39.9
bias M3    14.9 / 30.7     --
Mc7        21.9 / 25.7     --
M7         2.4 / 33.5      1.5 / 32.9
Rf         0 / 24.7        --
=========  ==============  ==============

============================  =========
Term                          Final
============================  =========
reset (uV)                    155.8
amplify (uV)                  139.1
total (uV)                    208.8
floor kT(Cs+Cf+Cp)/Cf^2 (uV)  106.3
bench source resistors (uV)   78.4
============================  =========

Status
------

The noise row is met: 208.8 uV at ss_hot against the specification's 250 uV and the 225 uV
target, with the reset term at 155.8 uV (target 175 uV) and the amplify term at 139.1 uV (target
140 uV). Flicker stays below 22 uV in every device, so gate area was not added to the mirror or
the pair. What remains is thermal, led by M6, the mirror, S5 and Rz, and by the bias cell's
mirrors (M12 and M3), whose noise reaches the stage through its bias lines.
