First-stage mirror at half the pair's gm
========================================

Symptom
-------
With the mirror M3 and M4 at nfet_01v8_lvt W4 L1, gm3 is 0.54 times gm1 at ss_hot, and the
amplify term of the noise estimate fell from 150.6 uV to 144.2 uV (noise bench at ss_hot as it
stood before its rebuild, schematic, M6 at W40). The loop bench then printed no margin in
either phase at ss_hot (``signoff sim signoff/baoslew.toml loop --corner ss_hot --samples 0``,
schematic). Its operating point had out at 0.34 V, a tail current of 358 uA, y at 0.85 V and the
inn-side drain of the pair at 1.21 V.

Cause
-----
The circuit has a second stable state. Once the rising-side boost is on, the whole boosted tail
flows through the diode M3, whose gate rises until the pair device on inn enters triode. The
pair can then no longer correct the imbalance on x, so the boost stays on. A W5 L2 mirror of an
earlier revision latched in the same way. A W6 L1 mirror found the normal point, but it slowed
the rising step at ss_hot from 234 ns to 264 ns (step bench, schematic, with M6 at W40) for
2.9 uV less amplify noise (139.95 uV against 142.85 uV from the rebuilt noise bench at ss_hot
with M6 at W80).

Fix
---
The mirror stayed at W8 L1, with gm3 of 0.74 times gm1, and later went to W7 L1 with M6 at
W120, which took the amplify term under 140 uV with rising settling at ss_hot of 253 ns (the
failure note on the adaptive-bias boost limits). The plan's rule of a mirror gm at most half the
pair's is not met. It can be met only with less boost current through the diode or more
headroom above it.
