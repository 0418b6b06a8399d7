Loop bench: amplify-phase point off midscale
============================================

Symptom
-------
The loop bench measured the amplify-phase margin with out at 1.45 V at ss_hot and at 1.28 V
at ff_hot instead of near 0.9 V (``signoff sim signoff/baoslew.toml loop --corner ss_hot
--samples 0`` and the same at ff_hot, schematic, printing ``op1.v(out)`` in the run log).

Cause
-----
x floats in the amplify phase and takes its DC point from two 10 GΩ resistors. At 125 °C the
gates and switches on x leak about 100 pA, which moves x by tens of millivolts through 10 GΩ, and
the amplifier's gain turns that into a large shift of out. The noise bench had the same fault.

Fix
---
The resistors are 10 MΩ. The same runs then put out at 0.903 V at ss_hot and 0.894 V at ff_hot.
Near the crossover the resistors still lie more than two decades above the impedance of Cf.
