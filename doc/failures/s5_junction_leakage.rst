Junction leakage of S5 on x
===========================

Symptom
-------
With S5 as an nmos switch and its half-width nmos dummy, the ADC node still moved by 0.22 mV
after the rising step and 0.17 mV after the falling step between 0.4 and 1.5 us of the
stretched amplify phase at ff_hot (``signoff sim signoff/baoslew.toml step --corner ff_hot
--samples 0``, schematic), against 0.1 mV. Without the dummy it moved by 0.08 mV, but the
offset rose to 7.8 mV at tt and the falling frame started more than 10 mV from its target, so
no falling figure was printed.

Cause
-----
The n+ stripes on x (the shared drain stripe of S5 and both stripes of the dummy) leak to the
substrate at 125 C, about 56 pA for each 5 um stripe, whatever the process corner. The output
ramps by that current over Cf.

Fix
---
A pfet_01v8 of W10 with its gate at vdd and both stripes on x puts about the same current back
from the vdd well. Net current into x is 10 to 12 pA at ff_hot and ss_hot for x between 0.4 and
0.8 V, from an operating point of the three devices alone. The drift at ff_hot is now 0.024 mV
rising and 0.020 mV falling, and the offset 1.73 mV at tt. A dummy of pfet_01v8_lvt (W5 L0.35,
gate on phi1e_b) was also tried in place of the nmos one. It lowered the offset only from 7.8
to 7.3 mV.

Note that the balance rests on the kit's junction models, which have no process spread and no
mismatch for the leakage. A real junction pair can differ by a factor of a few.
