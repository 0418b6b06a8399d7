Leakage at ff_hot
=================

Symptom
-------
At ff_hot (ff, 1.71 V, 125 C, low resistors and capacitors) the held output drifted after a
rising step, so settle_rise read 1317 ns, and the idle tail was 102 uA against its design value
of 45 uA, so no tail_boost value was printed and iq read 298 uA. The run was ``signoff sim
signoff/baoslew.toml step --corner ff_hot --samples 0`` on the schematic, with the 45 uA main
tail and the first-cut S5 and adaptive-bias cell. Between 0.4 and 1.5 us of the stretched
amplify phase the ADC node moved by 3.59 mV after the rising step and 0.23 mV after the
falling one.

Cause
-----
Two causes were separated.

- S5 was two transmission gates. With its gate at vdd and the output at 1.5 V, the
  low-threshold pfet of S5 conducted from out into x, 24 nA per unit at ff_hot in an operating
  point with x at 0.6 V (a scratch run). Node x is held by the loop, so the charge went onto Cf
  and the output ramped.
- The rectifier nodes y and z rested 0.16 to 0.19 V below vdd at every corner, because the
  sinks Mny and Mnz, with their drains near vdd, carried about 9% more than their mirror ratio
  while the sources Mry and Mrz sat in their knee. At ff_hot the low-threshold Mtz conducted
  49 uA at rest there, and Mty another 4.6 uA.

Fix
---
S5 is now one nfet_01v8_lvt (W10, two fingers sharing a drain stripe on x), with a half-width
nfet dummy on x. The n+ stripes on x then leak about 170 pA to vss at 125 C, which alone moved
the output by 0.17 to 0.22 mV over the window. A p+ pair in the vdd well on x (pfet_01v8 W10
with its gate at vdd) returns nearly the same current, so an operating point with x between 0.4
and 0.8 V leaves 10 to 12 pA into x at ff_hot and ss_hot. The drift at ff_hot became 0.024 mV
after the rising step and 0.020 mV after the falling step, and settle_rise 168 ns.

The rectifier nodes of the adaptive-bias cell now have rest points set by currents. Each
source mirrors the opposite replica branch and can carry 1.5 to 2 times its sink at balance. With
the falling source at 1.75 times its sink, y rested 48 to 61 mV and z 60 to 113 mV below vdd at
every corner, the boost devices carried 0.8 uA at rest at ff_hot (a scratch operating point of
ota_core with its inputs at vcm and out at 1.5 V), and the step bench gave an idle tail of
47.3 uA, a falling boost of 6.17, drift of 0.037 mV after the rising step and 0.010 mV after the
falling one, and iq of 250.9 uA at ff_hot (``signoff sim signoff/baoslew.toml step --corner
ff_hot --samples 0``, schematic). The final cell, with the falling source at 1.5 times its sink
(the failure note Adaptive-bias boost limits), gives at ff_hot an idle tail of 47.4 uA, drift of
0.047 mV and 0.010 mV, and iq of 252.1 uA in the CI sign-off of commit 8b7c388.

The rest point alone does not cure a low-threshold boost device. A pfet_01v8_lvt of W1 L0.5
conducts 0.12 uA with its gate at vdd at ff_hot, and 0.22 uA at a source-gate voltage of 50 mV
(a scratch device sweep at a source-drain voltage of 0.7 V), so the new rectifier with the
earlier lvt Mdz and Mtz (60x) still idled the tail at 59.4 uA there (the same step command).
Both sides therefore use pfet_01v8 of L 0.18 for the diode and the boost mirrors, which conducts
2.6 nA per um at the same point and still reaches conduction at ss_cold, because the node can
now fall far enough within the falling imbalance.

Earlier attempts kept a fixed vbp-biased source on the falling side. Restoring its dead band
removed the falling boost, because that boost depended on z resting at the edge of conduction
of the low-threshold diode Mdz. Each was run with the step bench on the schematic
(``--samples 0``):

======================================================  =============  ============  ===========
Falling side                                            boost fall tt  ss_cold       idle ff_hot
======================================================  =============  ============  ===========
first-cut sizes, replica tail 12.5 uA                   5.59           4.51          97.5 uA
source 10 units, z rests 0.12 V below vdd               2.28           1.39          79.6 uA (a)
pfet_01v8 L 0.18 diode and Mtz (40x), source 10 units   1.21           1.08          47.8 uA (a)
the same with a 8x sink against 12.5 units              3.51                         48.1 uA (a)
the same with a 7x sink, Mtz 72x, Mty 48x (b)           2.54           1.35          48.6 uA (a)
======================================================  =============  ============  ===========

(a) From the quiescent operating point of ota_core at ff_hot with its inputs at vcm and out at
1.5 V, a scratch run outside the project's benches.

(b) With the rising side at a 4x sink against 8 vbp units, which lowered the rising boost to
4.66 at tt.

The first row is the cell before the change, with an idle tail of 97.5 uA at ff_hot.
