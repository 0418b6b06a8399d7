Falling-step tail boost
=======================

Symptom
-------
The first full step run gave a falling-step tail boost of 1.15 at tt and 1.16 to 1.44 over the
corners, against the specification's floor of four. The rising step reached 4.0 to 4.6.

Cause
-----
On a falling step the array at 1.4 V shares its charge with the reset output when track rises.
x jumps about 0.17 V above vcm for a few nanoseconds and then sits only 20 to 60 mV above it
while the output settles. The first cut's rectifier nodes rested at vdd behind a 3 uA dead band,
and had to fall about 0.6 V with a few microamperes into the gates of 34x and 60x boost mirrors,
so the boost came tens of nanoseconds after the imbalance had gone.

Fix
---
Three attempts were recorded, each with the step bench at the four corners
(``signoff sim signoff/baoslew.toml step --samples 0``, and ``--corner tt --samples 10`` for
the mismatch samples of the last one).

============================================  ===========================
Attempt                                       tail_boost_fall
============================================  ===========================
first cut                                     1.15 (tt), 1.16 (ss_cold)
10 uA replica, minimum-length boost devices   3.82 (tt), 2.60 (ss_cold)
lvt diode and boost device on the falling     5.87 (tt), 4.87 (ss_cold),
side, 6x sink against 37.5 uA                 4.27 to 6.86 over ten samples
============================================  ===========================

The last one keeps the falling side's own rectifier, which drives only the tail, with a
low-threshold diode of L 0.5 um that conducts about 0.25 V nearer vdd than the standard device
at ss_cold, so the node has less distance to fall. The idle tail stays between 35 and 41 uA over
mismatch. The sign-off run of commit c4012e5, which adds wire loads on the phase lines, gives
5.90 at tt, 4.91 at ss_cold and 4.29 to 6.88 over the ten samples. The design note of ota_core lists every variant that was run.
