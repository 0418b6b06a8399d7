Falling overshoot at ff_hot after the noise redesign
====================================================

Symptom
-------
With the OTA's noise means in place (Rz of 1.0 kOhm, 2 pF on the gate of M7, the reset-only
capacitors, M6 W80) and the first rework of the adaptive-bias cell (NMOS S5, rising side with a
restored dead band, falling side still on its low-threshold Mtz), the step bench at ff_hot gave a
falling overshoot of 8.18% against 5% (``signoff sim signoff/baoslew.toml step --corner ff_hot
--samples 0``, schematic). The OTA redesign alone, on the first-cut cell, printed no falling
figures there, because the falling frame ended 4.9 mV from its target while Mtz carried about
half the idle tail at rest.

Cause
-----
Each candidate was changed alone on a copy of that design and the same command rerun:

=================================================  ======================
Change                                             falling overshoot
=================================================  ======================
none                                               8.18%
reset-only capacitors and their switches removed   8.07%
M6 W40 instead of W80                              14.81%
Rz res_high_po_0p69 of L1.5                        6.28%
Rz res_high_po_0p69 of L2                          4.76%
Rz res_high_po_0p35 of L2 (2.9 kOhm, first cut)    0.00%
=================================================  ======================

The reset-only capacitors play no part. The overshoot follows the compensation zero and the
strength of the second stage: Rz at 1/gm6 leaves no phase lead for the loop while the tail is
boosted, and a weaker M6 recovers the fall later. A larger Rz costs its own noise, and the
first-cut Rz also slowed the rising step at ff_hot from 128 to 175 ns.

Fix
---
Rz stays at 1.0 kOhm for the noise. The falling side of the adaptive-bias cell was rebuilt with
current-set rest points and standard-threshold boost devices, which gave 3.66% (the failure note
on the leakage at ff_hot), and M6 went to W120, which ends the fall sooner (1.75% with that
cell). The falling dead band was then narrowed for the boost of the weakest mismatch sample,
which raised the overshoot again: the final stage gives 4.74% at ff_hot in the CI sign-off of
commit 8b7c388, the smallest margin of the stage (the failure note on the adaptive-bias boost
limits).

On the extracted core the same step gave 5.15%, and Rz went to L1.5 (the failure note on the
falling overshoot on the extracted core).
