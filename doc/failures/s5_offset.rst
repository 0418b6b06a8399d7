Offset from S5
==============

Symptom
-------
The stage's output sat 6.4 to 7.1 mV above 2 vin - vref at every level at tt, so together with
the stand-in's pedestal a stepped frame started more than 10 mV from its previous target.

Cause
-----
S5 opens with x at vcm (0.6 V), where the pfet of the transmission gate barely conducts. The
nfet's channel charge and gate overlap therefore go onto x unbalanced, about -7 fC, which the
amplify phase turns into +7 mV at the output. The amplifier's own offset is stored on the
capacitors and is not the cause.

Fix
---
A half-width dummy transmission gate with both ends on x is driven by phi1e_b and phi1e. The
output offset fell to between 0.8 and 2.0 mV over the four corners with the first-cut amplifier
(step bench, ``signoff sim signoff/baoslew.toml step --samples 0``). The sign-off run of commit
c4012e5 gives 1.31 to 1.71 mV as mean plus and minus three sigma over ten samples at tt. The offset is reported untrimmed.
