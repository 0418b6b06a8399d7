ota_core
========

ota_core is the amplifier of the stage. It contains a two-stage Miller OTA
(cell ota) and an adaptive-bias cell (cell abias) that raises the first-stage
tail and the second-stage source current while the input pair is unbalanced.
At balance the adaptive-bias cell adds no current, so the amplifier is class A
in its final linear settling.

Ports
-----

========  =========  ===================================================
Pin       Direction  Use
========  =========  ===================================================
inp       input      non-inverting input, at vcm (0.6 V) in the stage
inn       input      inverting input, node x
out       output     stage output, 0.3 V to 1.5 V
vbp       input      PMOS bias line, 5 uA per pfet_01v8 W4 L1 unit
vbn       input      NMOS bias line, not used by this cell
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
of seven vbp units (35 uA). The pair's drain on the inn side is the diode of
the mirror, so the first-stage output o1 rises when inn rises and out falls.
The second stage is an NMOS common-source device driven from o1, with a
current source of twelve vbp units (60 uA).

The mirror devices work in weak inversion, so o1 sits near 0.66 V at typical
and the pair keeps about 0.35 V from source to drain. The driver is 3.44
times as wide as each mirror device for 3.43 times the current, which cancels
the systematic offset. Compensation is Cc of 2.2 pF (cap_mim_m3_1, W33 L33)
in series with Rz (res_high_po_0p35, L2), about 2.9 kohm at typical. Rz puts
the zero near the second pole, gm6/CL, estimated at about 55 MHz at typical.

Adaptive bias
-------------

A replica pair (pfet_01v8_lvt W8 L1) with a tail of one vbp unit (5 uA) has
its gates on inp and inn. Each replica drain current is copied four times
larger by an NMOS mirror into a rectifier node (y for the inn side, z for the
inp side). Each rectifier node is also fed by a fixed source of 13 uA (2.6
vbp units) and by a diode-connected pfet_01v8. At balance each sink carries
10 uA, less than its fixed source, so the node rests near vdd and every boost
device is off. When the replica switches, the sink rises to 20 uA and the
diode carries up to 7 uA, which the boost devices mirror:

- Mty and Mtz (34 times the diode) source current from vdd_tail into the
  first-stage tail, for about six times the quiescent tail at typical.
- Msy (60 times the diode) sources current from vdd into out on the y side
  only, which is active when the output rises.

The second-stage boost is larger than the tail boost because the rising
output drives about 4.7 pF against 2.2 pF of Cc. With less current than the
boosted tail asks for, the driver cuts off, o1 runs low and the output
overshoots by about 10% at typical. A falling output needs no extra source
current, because the driver sinks it.

The 3 uA dead band keeps the quiescent boost at zero over mismatch. With a 2
uA dead band and a smaller replica (W4 L0.5), one of ten mismatch samples at
typical drew 36 uA of extra tail current at rest. The boost devices and
their diodes are drawn with 1 um fingers (L 0.25) so that the ratio holds
across corners, and the short length keeps the rectifier nodes fast.

Wire loads of 5 fF to 20 fF are placed on out, o1, the tail and the
rectifier nodes.

Figures from scratch benches
----------------------------

The figures below came from scratch benches around the netlist that xschem
writes for ota_core. Those benches use an ideal 5 uA reference into one
diode-connected bias unit for vbp and vbn, and resistors in place of the
switches. They are not the project's benches and they hold no limit.

- Loop: Tian's double injection at out, in an amplify network (Cs and Cf of
  cap_mim_m3_1, 0.15 pF on x, 1 kohm switches, 2 pF behind 1 kohm, 50 fF on
  out) and in a reset network (out to x through 300 ohm, Cs and Cf through
  2 kohm to vin behind 1 kohm), at an output of 0.9 V.
- Gain: slope of out against the differential input in a DC sweep of the
  amplify network, with 1 Gohm resistors setting the operating point.
- Step: the amplify network held static with 2 pF on out and the bottom
  plate of Cs stepped by -1 V and then +1 V through 1.1 kohm, so that out
  steps from 0.4 V to 1.4 V and back. The boost is the peak of a 2 ns
  running mean of the vdd_tail current over its value at rest. Slew rate is
  the steepest 100 mV of the output between 20% and 80% of the step.
  Settling is counted from the input edge to the last time out is 0.5 mV
  away from its final value.

==============================  ========  ========  ========  ========
Figure                          tt        ss_hot    ss_cold   ff_cold
==============================  ========  ========  ========  ========
tail current at rest (uA)       34.5      34.8      34.1      34.2
vdd current at rest (uA)        85.7      86.3      85.9      85.0
gm1 (uS)                        269       239       313       308
gm6 (uS)                        986       824       1130      1132
gain at out 0.3 V (dB)          66.3      63.7      68.3      67.5
gain at out 0.9 V (dB)          70.2      68.5      71.3      70.7
gain at out 1.5 V (dB)          64.3      48.7      59.5      68.4
phase margin, amplify (deg)     89.8      90.4      95.4      88.3
crossover, amplify (MHz)        8.0       6.4       8.8       10.2
phase margin, reset (deg)       90.8      90.8      100.6     89.3
crossover, reset (MHz)          17.6      13.9      19.7      22.4
tail boost, rising out          5.07      5.66      4.51      4.72
tail boost, falling out         5.01      5.36      4.66      4.70
slew rate, rising (V/us)        74        87        63        67
slew rate, falling (V/us)       143       143       143       133
settling, rising (ns)           150       200       144       101
settling, falling (ns)          129       157       142       96
overshoot, rising (%)           0.03      0.02      0.12      3.1
overshoot, falling (%)          0         0         0         0
==============================  ========  ========  ========  ========

The vdd current holds the second stage (60 uA) and the sensing branches (25
uA), so ota_core draws about 120 uA at rest at typical.

Ten mismatch samples of the step at typical (seeds 1 to 10) gave a rest tail
current of 33.0 uA to 37.0 uA, a tail boost of 4.04 to 6.07 (rising) and
4.51 to 5.93 (falling), a slew rate of at least 57 V/us rising and 100 V/us
falling, and settling within 228 ns.

Open items
----------

- The tail boost is 4.5 to 5.7 at the corners and 4.04 in the worst mismatch
  sample, short of the design value of six. It meets the specification's
  floor of four with little margin at ss_cold and in mismatch. The boost is
  limited by how fast the rectifier nodes fall, so a faster rectifier is the
  next step.
- The gain at an output of 1.5 V is 48.7 dB at ss_hot, because the
  second-stage source leaves saturation. With 5 uA per vbp unit its vdsat is
  0.215 V at ss_hot against the 0.21 V it keeps at 1.71 V. A local PMOS bias
  of lower current density would fix this and was not tried.
- The first stage gives only about 27 dB, so the gain at midscale is 68.5 dB
  to 71.3 dB rather than 70 dB everywhere. THD was not simulated.
- The rising overshoot at ff_cold is 3.1% in the static network, close to the
  specification's 5%.
- The sensing branches draw 25 uA, above the 20 uA planned for them.
- No .noise run was made, so the noise of Rz in .noise is not checked.
- The phase margins came from resistor switches and ideal bias. Margins near
  90 degrees leave room to reduce gm6 or the boost device sizes later.
