Idle tail doubled under mismatch
================================

Symptom
-------
In mismatch sample 1 the idle tail was 91.2 uA at tt, 71.4 uA at ss_cold and 75.9 uA at ss_hot,
so iq reached 301.7 uA at tt against the specification's 280 uA and the rising boost read 3.33,
because it is divided by the idle tail (``signoff sim signoff/baoslew.toml step --corner tt
--samples 10``, schematic, with the adaptive-bias cell whose sources were fixed vbp units).

Cause
-----
A rerun of that sample's deck with the boost devices' currents saved, read 20 ns before track
falls in the idle frame at tt, showed the falling side conducting. The stored offset put x
5.3 mV above vcm, the replica pair then carried 6.69 uA on ra and 6.18 uA on rb, and the sink
Mnz took 44.7 uA against the 44.1 uA that the fixed source Mrz can give. z sat 0.435 V below
vdd and Mtz carried 43 uA. The rising side was off (Mty 0.4 nA). The fixed source left a dead
band of about 10% of the sink, which a few millivolts of stored offset and replica mismatch
used up.

Fix
---
Each source now mirrors the opposite replica branch, and at balance it can carry 1.5 to 2 times
its sink, so an imbalance of 10% moves the dead band but does not close it. In the CI sign-off of
commit c630d19 (clean clone, schematic) the idle tail over the ten samples is 41.8 to 49.9 uA at
tt, 42.3 to 49.1 uA at ss_hot and 40.9 to 50.1 uA at ss_cold, and iq at most 258.7 uA at tt.
