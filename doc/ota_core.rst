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

The mirror devices are W8 L1 (W/L of 8), in moderate inversion. A mirror in
stronger inversion has less noise, but it must also take the whole boosted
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
has its gates on inp and inn. Each replica drain current is copied four
times larger by an NMOS mirror (L1) into a rectifier node (y for the inn
side, z for the inp side). Each rectifier node is also fed by a fixed source
of five vbp units (25 uA) and by a diode-connected pfet_01v8 of minimum
length. At balance each sink carries 20 uA, 5 uA less than its fixed source,
so the node rests near vdd and every boost device is off. A fully switched
replica sinks 40 uA, so the node falls with up to 15 uA. The boost devices
mirror the diode:

- Mty (25 times Mdy) sources current from vdd_tail into the first-stage tail
  on a rising output.
- Mtz (40 times Mdz) does the same on a falling output. It is the stronger
  of the two because the falling step leaves the pair unbalanced for only a
  few nanoseconds.
- Msy (40 times Mdy) sources current from vdd into out on the y side only.
  A falling output needs no extra source current, because M6 sinks it.

The diodes and boost devices are drawn at L 0.15 with 1 um fingers, which
gives the least gate charge per microampere of boost on the rectifier nodes.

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

The figures below are from the project's benches on the schematic, run with
``make netlists`` and then ``signoff sim signoff/baoslew.toml BENCH --corner
CORNER --samples 0`` for BENCH in step, slew, loop, noise and function and
for each corner (noise at ss_hot only). Figures in bold miss their row.

==============================  =========  =========  =========  =========
Figure                          tt         ss_hot     ss_cold    ff_cold
==============================  =========  =========  =========  =========
settle rise / fall (ns)         161 / 113  242 / 133  158 / 131  120 / 87
fine settle rise / fall (ns)    169 / 125  258 / 272  166 / 144  126 / 96
overshoot rise / fall (%)       0.02 / 0   0 / 0.03   0.02 / 0   0.02 / 0
tail boost, rising              7.29       8.08       5.50       6.61
tail boost, falling             **3.82**   5.72       **2.60**   **3.59**
slew rise / fall (V/us)         214 / 328  210 / 316  116 / 326  237 / 327
phase margin amplify (deg)      94.0       94.1       99.5       93.9
phase margin reset (deg)        100.0      101.6      110.7      100.4
iq (uA)                         209        209        203        213
offset (mV)                     1.29       0.73       0.94       1.90
gain                            1.9986     1.9977     1.9988     1.9987
start-up (us)                   1.2        1.2        1.2        1.2
noise, estimate (uV)                       **370**
==============================  =========  =========  =========  =========

At ss_hot the noise estimate is made of 304 uV from the reset phase and 210
uV from the amplify phase, against a kT/C floor of 105 uV.

Ten mismatch samples, from ``signoff sim signoff/baoslew.toml step --corner
tt --samples 10``, gave a rising tail boost of 6.21 to 8.45, a falling tail
boost of **2.63** to 5.54 (two samples below 4), settling within 215 ns
rising and 125 ns falling, iq of 195 uA to 223 uA and an offset of -2.1 mV to
3.7 mV.

The thd bench was not run for this revision.

Open items
----------

- The falling tail boost misses the specification's floor of four at tt,
  ss_cold and ff_cold and in two mismatch samples. On a falling step x sits
  only 20 mV to 60 mV above vcm after its first few nanoseconds, which is
  close to the 5 uA dead band referred to the replica's input. A dead band
  of 3 uA gave 5.2 at typical but failed in mismatch, as described above.
- The noise estimate at ss_hot is 370 uV against the specification's 250 uV.
  A scratch .noise run at typical of the variant with the 3 uA dead band
  put the mirror devices M3 and M4 (about 145 uV and 135 uV in the reset
  term), M6 (about 100 uV) and the replica mirror through Msy at the top. A lower gm3/gm1 needs a mirror in stronger
  inversion, which must then take the boosted tail without pushing the pair
  into triode.
- The phase margins are 94 to 111 degrees, so the loop is over-damped and
  gm6 or Rz can be traded for speed.
- The gain across 0.3 V to 1.5 V was not measured for this revision, and
  the thd bench was not run.
