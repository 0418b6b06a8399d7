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
vbp       input      PMOS bias line, 5 uA per pfet_01v8 W4 L1 unit
vbn       input      NMOS bias line, 5 uA per nfet_01v8 W2 L1 unit
vdd       supply     everything except the first-stage tail
vdd_tail  supply     first-stage fixed and boost tail devices only
vss       ground
========  =========  ===================================================

The subcircuit line is ``.subckt ota_core inp inn out vbp vbn vdd vdd_tail
vss``. The replica pair's tail and the second-stage source current come from
vdd, so the vdd_tail current is the first-stage tail alone.

Amplifier
---------

The first stage is a pfet_01v8_lvt pair (W120 L0.75, 24 fingers) with each
body on the common source node, an NMOS current-mirror load and a fixed tail
of seven vbp units (35 uA). The drain of the pair on the inn side is the
diode of the mirror, so the first-stage output o1 rises when inn rises and
out falls.

The mirror devices are nfet_01v8_lvt W8 L1 (W/L of 8), in moderate
inversion. At the same size the lvt device makes less channel noise than
nfet_01v8 in this role, and its lower threshold leaves more headroom under
the boosted tail. A mirror in stronger inversion has less noise, but it must also take the whole boosted
tail with the pair still saturated. A W5 L2 mirror was tried. On a rising
step its gate voltage reached 1.22 V at 123 uA, both pair devices went into
triode, the imbalance on x could no longer be corrected, and the boost held
itself on with the output stuck at 1.03 V.

The second stage is an NMOS common-source device M6 (W40 L1) driven from o1.
It is five times M3 and carries five times its current, so o1 sits at zero
systematic offset. gm6 is near 1 mS at typical. Its current source M7 (W160
L1) is biased locally rather than from vbp. A diode Mb7 of one sixteenth of
M7 takes one vbn unit (about 5.5 uA), so M7 carries about 88 uA at an
overdrive near 0.1 V and stays saturated at an output of 1.5 V. Rf
(res_high_po_0p35, L150, about 140 kohm) runs from the diode to the gate of
M7. With that gate's own capacitance it filters the noise of the bias lines
above about 1 MHz, so the bias block no longer appears among the main
contributors.

Compensation is Cc of 2.5 pF (cap_mim_m3_1, W35 L35) in series with Rz
(res_high_po_0p35, L2, about 2.9 kohm at typical).

Adaptive bias
-------------

A replica pair (pfet_01v8_lvt W16 L0.5) with a tail of two vbp units (10 uA)
has its gates on inp and inn. Each replica drain current is copied by an
NMOS mirror (L1) into a rectifier node (y for the inn side, z for the inp
side). Each rectifier node is also fed by a fixed source and by a
diode-connected PMOS. At balance the sink is smaller than the fixed source,
so the node rests near vdd and every boost device is off.

========  ============  ============  =========  ===========================
Node      Sink          Fixed source  Dead band  Diode
========  ============  ============  =========  ===========================
y         4x, 20 uA     25 uA         5 uA       pfet_01v8 W1 L0.15
z         6x, 30 uA     37.5 uA       7.5 uA     pfet_01v8_lvt W1 L0.5
========  ============  ============  =========  ===========================

A fully switched replica sinks twice the balanced current, so y falls with
up to 15 uA and z with up to 22.5 uA. The boost devices mirror the diode:

- Mty (25 times Mdy) sources current from vdd_tail into the first-stage tail
  on a rising output.
- Mtz (60 times Mdz, pfet_01v8_lvt L0.5) does the same on a falling
  output. It is the stronger of the two because the falling step leaves
  the pair unbalanced for only a few nanoseconds.
- Msy (40 times Mdy) sources current from vdd into out on the y side only.
  A falling output needs no extra source current, because M6 sinks it.

On the y side the diode and boost devices are drawn at L 0.15 with 1 um
fingers, which gives the least gate charge per microampere of boost. The z
side uses low-threshold devices instead. A pfet_01v8 diode of L 0.15 needs
a source-gate voltage of 0.78 V for 0.1 uA at ss_cold, so z had to fall by
about 0.6 V before Mtz conducted, and the boost arrived some 10 ns after the
imbalance, when x was already within 30 mV of vcm. The lvt diode at L 0.5
needs 0.54 V. Its leakage at rest adds about 1 uA to the idle tail at
typical (37 uA instead of 36 uA). Only z gets this treatment, because Mtz
feeds the tail, which the mirror rejects as common mode, while y also drives
Msy into out.

Note that the 5 uA dead band is set by mismatch. With a 3 uA dead band and
replica mirrors of L 0.5, four of ten mismatch samples at typical rested with
a boost device on, drew an idle tail of 70 uA to 92 uA and up to 398 uA of
supply current. A clamp that held y and z just above the turn-on of their
diodes was also tried. It made the rectifier respond within 2 ns, but its
standing diode current turned the replica, rectifier and Msy into a linear
path in parallel with the main amplifier, which raised the reset-phase
crossover to 94 MHz and the noise at typical to 1.2 mV.

Wire loads of 5 fF to 20 fF are placed on out, o1, the tail and the
rectifier nodes.

Results
-------

The stage's figures at every corner are in the results table of the
README, which ``doc/results_table.py`` types out from the values of one whole
sign-off run and which names that run. The figures below are from single
benches, each with the run that made it.

In ``signoff sim signoff/baoslew.toml noise --corner ss_hot --samples 0``
the noise estimate is made of 272 uV from the reset phase and 186
uV from the amplify phase, against a kT/C floor of 105 uV.

Ten mismatch samples, from ``signoff sim signoff/baoslew.toml step --corner
tt --samples 10``, gave a rising tail boost of 6.44 to 8.05, a falling tail
boost of 4.27 to 6.86, settling within 179 ns rising and 100 ns falling, a
falling overshoot of up to 2.8%, iq of 210 uA to 237 uA and an idle tail of
35.4 uA to 41.4 uA.

The thd bench was run in the sign-off run that ``.ci/run`` made of commit
c4012e5, which adds only wire loads on the stage's phase and bias lines. It
gave -74.9 dB at tt, -70.4 dB at ss_hot, -67.6 dB at ss_cold and -80.4 dB at
ff_cold, against the specification's -66 dB. The open-loop gain over the
0.3 V to 1.5 V swing was not measured for this revision, and ss_cold, with
1.6 dB of margin, is the corner to watch.

Attempts
--------

Each row below is one variant of the previous revision, with the step
bench at ss_cold (the worst corner for the falling boost) and the noise
bench at ss_hot, both with ``--samples 0``. The design above combines the
lvt mirror with the last z-side variant.

============================================  ============  ===========
Variant                                       falling boost noise (uV)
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

- The noise estimate at ss_hot is 330 uV against the specification's 250
  uV. A per-device .noise run of the variant with the L 0.35 z diode put
  the mirror (M4 113 uV, M3 104 uV, almost all thermal), M6 (98 uV), the
  pair (80 uV and 75 uV), Rz (74 uV and 41 uV) and the 1 kohm vin source
  (70 uV) at the top of the reset term. The flicker noise of the lvt mirror
  is about 12 uV per device, so a larger mirror area gives nothing. The
  remaining lever is a lower gm3/gm1, which needs the mirror in stronger
  inversion under the boosted tail without pushing the pair into triode.
- The smallest falling tail boost over mismatch is 4.27 (the specification
  asks for at least four), and the falling overshoot has risen from 0% to
  up to 2.8%.
- The phase margins are 92 to 111 degrees, so the loop is over-damped and
  gm6 or Rz can be traded for speed.
- The gain across 0.3 V to 1.5 V was not measured for this revision. THD
  meets its row at every corner, with the least margin at ss_cold.
