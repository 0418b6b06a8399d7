ota_core
========

ota_core is the amplifier of the stage. It contains a two-stage Miller OTA
(cell ota) and an adaptive-bias cell (cell abias) that raises the first-stage
tail and the second-stage source current while the input pair is unbalanced.
At balance the adaptive-bias cell carries no boost current, so the amplifier
is class A in its final linear settling.

Ports
-----

========  =========  ===================================================
Pin       Direction  Use
========  =========  ===================================================
inp       input      non-inverting input, at vcm (0.6 V) in the stage
inn       input      inverting input, node x
out       output     stage output, 0.3 V to 1.5 V
cz        inout      junction of Cc and Rz, for compensation that the
                     stage switches in during the sample phase
vbp       input      PMOS bias line, 5 uA per pfet_01v8 W4 L1 unit
vbn       input      NMOS bias line, 5 uA per nfet_01v8 W2 L1 unit
vdd       supply     everything except the first-stage tail
vdd_tail  supply     first-stage fixed and boost tail devices only
vss       ground
========  =========  ===================================================

The subcircuit line is ``.subckt ota_core inp inn out cz vbp vbn vdd
vdd_tail vss``. The replica pair's tail and the second-stage source current
come from vdd, so the vdd_tail current is the first-stage tail alone. A 1 pF
MIM capacitor on inp gives the pair's common-mode gate a capacitance of its
own.

Amplifier
---------

The first stage is a pfet_01v8_lvt pair (W120 L0.75, 24 fingers) with its
well on vdd_tail, an NMOS current-mirror load and a fixed tail
of nine vbp units (45 uA). The tail and Cc are sized together from the
settling budget. The drain of the pair on the inn side is the diode of the
mirror, so the first-stage output o1 rises when inn rises and out falls.

The mirror devices are nfet_01v8_lvt W28 L2 (W/L of 14), in moderate
inversion. The W/L is set by headroom: at the kit's fs corner, hot, the
pair's sources fall toward its drains, and a mirror of W/L 7 let the boosted
tail push M2 into triode there, where the stage latched (the failure note on
the boost collapse at fs_hot). The well tie on vdd_tail lifts the pair's
sources by the body effect for the same reason (the input pair headroom
note). The length of 2 quarters the mirror's offset against L 1 at the same
W/L. The replica of the adaptive-bias cell reads the amplifier's offset as
an imbalance, because x rests at vcm plus that offset, and the mirror had
the largest share of the falling boost's spread under mismatch (the failure
note on the falling boost over a hundred dies). A mirror of low W/L has a
second operating point in which the boost holds itself on with the pair in
triode (the failure note on the mirror at half the pair's gm).

The second stage is an NMOS common-source device M6 (nfet_01v8 W120 L1)
driven from o1. Its width puts gm6 well above gm7, so the channel noise of
both devices reaches out through a lower impedance, and it ends the falling
step with less overshoot at ff_hot (the failure note on the adaptive-bias
boost limits). M7 (W160 L1) is biased locally
rather than from vbp. A diode Mb7 of one sixteenth of M7 takes one vbn unit
(about 5.5 uA), so M7 carries about 88 uA at an overdrive near 0.1 V and
stays saturated at an output of 1.5 V. Rf (res_high_po_0p35, L30, 31 kohm
at typical and 36 kohm at ss_hot) runs from the diode to the gate of M7, and
Cg7 (cap_mim_m3_1, 2 pF, two units of W22.35 L22.35) holds that gate to vdd. The filter
corner lies near 2 MHz, below the reset-phase crossover of 14 MHz to 24 MHz,
so neither Rf nor the bias line reaches out in the reset phase. With Rf of
150 kohm and Cg7 in place the gate recovered too slowly from the kick of a
step, and rising settling to 0.25 mV at ss_hot took 323 ns against 255 ns
with L30.

Compensation
------------

Cc is 4 pF (cap_mim_m3_1, three units of W25.75 L25.75) with its bottom
plate on out. Rz is res_high_po_0p69 of L1.5, about 1.5 kohm. At L1 (1.0
kohm, near 1/gm6) the falling overshoot at ff_hot was 4.74% on the schematic
and 5.15% on the extracted core, and L1.5 gave 3.55% there (the failure
note on the falling overshoot on the extracted core) and gives 4.21% with
the wider replica pair (CI sign-off of 02c1e9c). A longer Rz takes back
falling boost (the failure note on the falling boost under mismatch). The first cut's
res_high_po_0p35 of 2.9 kohm made noise that did not fall with Cc.

The stage adds compensation that is present only in the sample phase. An
8 pF MIM capacitor runs from cz to out and another 8 pF from out to vss,
each through two nswitch units driven by phi1 (S6 for the first, S7 for the second). Both nodes sit near vcm while
the switches conduct, so NMOS switches suffice. phi1 falls after phi1e, so
S5 has opened and x holds its charge before the capacitors are released.
Their noise and their switch charge therefore never reach the held charge.
Nothing is added on x. At ss_hot they take the reset noise term from
226.3 uV to 156.4 uV (both integrated to 100 GHz from the noise bench's
own density). These capacitors and switches are in the stage netlist
(baoslew_network), so the loop, loop_step and noise benches include them in
the reset phase. Note that the loop bench breaks the loop at out on the
amplifier's side of these switches, so its reset-phase return ratio also
contains the path from out through 8 pF to cz. Its reset crossover (14 MHz
at ss_hot) is therefore that of the combined node, and it is higher than
without the capacitors (11.2 MHz in the same run without them).

Adaptive bias
-------------

The adaptive-bias cell (abias) senses the imbalance of the pair with a replica pair of its own
and adds current to the tail (Mty on a rising output, Mtz on a falling one) and to out (Msy). Its
rest points are set by currents, so that every boost device is off at rest at every corner,
including ff_hot. The adaptive-bias note gives its design, and the README's table its boost at
every corner and in every mismatch sample.

The core is drawn (the ota_core layout note), and every bench simulates its extraction, so the
schematic carries no wire loads of its own.

Results
-------

The stage's figures at every corner are in the results table of the README, which
``doc/results_table.py`` types out from one whole sign-off run and which names that run. The
table below adds the step and slew benches' other figures from the same run (the CI sign-off of
commit e7ad059 in a clean clone, extracted ota_core, each bench's post.log). tt runs at 1.8 V and
the others at 1.71 V.

================================  ==============  ==============  ==============  ==============  ==============
Figure                            tt              ss_hot          ss_cold         ff_hot          fs_hot
================================  ==============  ==============  ==============  ==============  ==============
settle rise / fall (ns)           172 / 115       224 / 150       179 / 131       163 / 74        200 / 88
fine settle rise / fall (ns)      181 / 129       237 / 168       191 / 146       172 / 87        211 / 104
overshoot rise / fall (%)         0.02 / 0.00     0.01 / 0.00     0.01 / 0.00     0.02 / 1.41     0.01 / 0.82
tail boost rise / fall            5.96 / 6.51     6.31 / 6.59     5.49 / 5.81     6.05 / 6.66     6.57 / 7.05
slew rise / fall (V/us)           77 / 236        73 / 229        66 / 232        85 / 201        91 / 219
idle tail (uA)                    46.9            46.2            45.9            50.0            49.7
drift rise / fall (mV)            0.062/0.018     0.124/0.026     0.063/0.023     0.086/0.014     0.091/0.017
iq (uA)                           259             255             249             268             263
offset held / instant (mV)        1.24 / 1.67     0.96 / 1.19     0.93 / 1.25     1.37 / 1.71     1.02 / 1.30
================================  ==============  ==============  ==============  ==============  ==============

The falling overshoot at ff_hot, 1.41% (1.74% at 1.89 V), is the smallest step margin of the stage
after the boost under mismatch, which misses its rows (the adaptive-bias note). The rising slew is
least at ss_cold, 66 V/us, against 40.

Loop step check
---------------

The loop_step bench holds the stage in the sample phase, steps the common-mode input by 10 mV
behind its 1 kohm source, and reads the overshoot of out with S5 closing the unity-gain loop. It
then holds the clock high, so S3 and S4 are on and S5 is open, steps vref (the bottom plate of
Cs) down by 10 mV and reads the overshoot of the 10 mV rise of out. A second-order loop with 55
degrees of margin overshoots by about 13%, with 65 degrees by about 5% and with 75 degrees by
about 1%. The phase margins and crossovers are from the loop bench of the CI sign-off of commit
6477d93, and the step overshoots from ``signoff sim signoff/baoslew.toml loop_step --corner
CORNER --samples 0`` on the same extracted core. loop_step has no row, so the sign-off does not
run it.

==========  ==============  ===============  ==============  ================  ===================
Corner      PM reset (deg)  Step reset (%)   PM amplify      Step amplify (%)  Crossover amp/reset
==========  ==============  ===============  ==============  ================  ===================
tt          87.1            0.52             88.0            0.02              5.4 / 18.6 MHz
ss_hot      87.7            3.07             87.7            0.03              4.2 / 13.7 MHz
ss_cold     87.9            0.89             90.9            0.01              5.9 / 21.0 MHz
ff_cold     85.8            0.07             87.8            0.02              7.1 / 24.6 MHz
ff_hot      87.2            0.21             85.5            0.05              4.9 / 15.7 MHz
==========  ==============  ===============  ==============  ================  ===================

The amplify-phase steps are monotonic within 0.05%, and the reset-phase steps overshoot by less
than 1% except at ss_hot, in line with margins above 85 degrees. The reset-phase step at ss_hot
is not a second-order overshoot. In the previous revision's run out rose to 9.38 mV at about
200 ns and then fell to 9.19 mV over about 0.5 us, which a copy of the deck held in the sample
phase for 3 us also showed. The loop bench of that revision gave a reset-phase loop gain of
2143 at low frequency, so that shortfall of the final value is a change of the stored offset
with the common-mode input, not loop error. The 3.07% on the extracted core (2.18% on the
schematic of 8b7c388) was not examined in the same way, and the cause of the slow part was not
found.

Attempts
--------

Each row below is one variant of the previous revision, with the step
bench at ss_cold (the worst corner for the falling boost) and the noise
bench at ss_hot, both with ``--samples 0``. The design above combines the
lvt mirror with the last z-side variant.

============================================  ============  ===========
Variant                                       boost fall    noise (uV)
============================================  ============  ===========
previous revision                             2.60          370
Mtz 80 times Mdz                              2.90
clamp on z (pfet_01v8_lvt, gate on vbp)       2.72
z sink 6x, source 35 uA                       3.30
z diode and Mtz lvt L0.35 (40x)               3.92
same with z sink 6x, source 35 uA             4.88 (a)
mirror nfet_01v8 W16 L2                                     352
mirror nfet_01v8_lvt W8 L1                    2.93          324
mirror nfet_01v8_lvt W16 L2                                 330
mirror nfet_01v8_lvt W8 L2                                  3480 (b)
lvt mirror, z lvt L0.35, source 37.5 uA       5.07          342 (c)
lvt mirror, z lvt L0.5, source 37.5 uA        4.33          326
lvt mirror, z lvt L0.5 (60x), source 37.5 uA  4.87          330
============================================  ============  ===========

(a) With the lvt mirror added, ten mismatch samples at tt gave a falling
boost of 5.05 to 6.56, but the leakage of Mtz at rest raised the idle tail
to 54 uA and 56 uA in two samples, and the noise at ss_hot to 380 uV.

(b) The amplify-phase term alone, 3.47 mV. The cause was not found.

(c) Ten mismatch samples at tt gave a falling boost of 4.88 to 6.31 and an
idle tail of 37.6 uA to 46.9 uA. The standing Mtz current at ss_hot
carries the noise of the replica mirror (Mna) into the tail, which is why
the longer diode was kept.

Open items
----------

- The falling overshoot at ff_hot is the thinnest step margin of the stage, 4.21% on the
  extracted core against 5% (CI sign-off of 02c1e9c).
- The slow part of the reset-phase 10 mV step at ss_hot (loop step check above) has no cause
  found.
- The Attempts table above is from an earlier revision and is kept as the record of those runs.
