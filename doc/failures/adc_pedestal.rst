ADC stand-in pedestal
=====================

Symptom
-------
The first step run at tt printed no falling-step figures. The falling frame started 14.1 mV
above the previous target, outside the 10 mV allowed for the start of a stepped frame.

Cause
-----
When track fell, the four transmission-gate units of the ADC stand-in left their channel charge
on the 2 pF array. The held sample moved by -9.7 mV at 0.4 V, -2.7 mV at 0.9 V and +7.3 mV at
1.4 V, because the nfet dominates at low levels and the pfet at high ones. A stronger inverter for
the complementary gate changed nothing, which ruled out the edge timing.

Fix
---
Two half-width dummy units with both ends on the array are driven by the complementary signals,
so they take back the charge that the switch releases. The pedestal fell to between -1.6 and
+0.5 mV (step bench at tt, ``signoff sim signoff/baoslew.toml step --corner tt --samples 0``).
