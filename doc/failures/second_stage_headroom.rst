Second-stage source out of saturation at the top of the swing
==============================================================

Symptom
-------
In the first cut's block bench the open-loop gain fell to 48.7 dB at an output of 1.5 V at
ss_hot, against about 70 dB at midscale. Such a gain error across the swing threatens the THD
row.

Cause
-----
The second-stage PMOS source was twelve vbp units. At the bias interface's 5 uA per W4 L1 unit
its saturation voltage is about 0.215 V, more than the 0.21 V left between 1.5 V and a 1.71 V
supply, so the source went into triode at the top of the swing.

Fix
---
The source is now a W160 L1 device biased locally from a diode of one sixteenth of its size fed
by one vbn unit, so it runs near 0.1 V of overdrive, with a poly filter between the diode and its
gate. THD at ss_hot is -70.4 dB in the sign-off run of commit c4012e5. The gain across the swing
was not measured again.
