Adaptive-bias cell
==================

``abias`` adds current to the first-stage tail and to the output while the input pair of the
OTA is unbalanced. A replica pair with its own fixed tail senses the imbalance without a loop.
Each replica drain current is mirrored into a rectifier node that also has a fixed PMOS source
and a PMOS diode. At balance each source exceeds its sink, so the node rests near vdd and the
boost devices that mirror the diode are off. The cell is typed out by ``xschem/ota_sheets.py``
with the reason for each size beside the device.

Ports
-----

=========  =========  ====================================================
Pin        Direction  Use
=========  =========  ====================================================
inp        input      non-inverting input of the OTA (vcm)
inn        input      inverting input of the OTA (node x)
tail       output     first-stage tail node, fed by Mty and Mtz
out        output     OTA output, fed by Msy
vbp        input      PMOS bias line, 5 uA per pfet_01v8 W4 L1 unit
vdd        supply     replica, rectifiers and Msy
vdd_tail   supply     Mty and Mtz only, so that a bench reads the whole tail
vss        ground
=========  =========  ====================================================

Replica and rectifiers
----------------------

The replica tail Mrt is 2.5 vbp units (12.5 uA), scaled with the main tail by about 45/35.
The replica pair (pfet_01v8_lvt W20 L0.5) runs in weak inversion, and its drains feed
nfet_01v8 diodes (W5 L1) that are mirrored into the rectifier nodes.

====  ===========  ================  =======================  ==============  ================
Node  Sink         Fixed source      Rest below vdd           Diode           Boost devices
====  ===========  ================  =======================  ==============  ================
y     5x, 31 uA    9 units, 45 uA    0.09 to 0.12 V           pfet_01v8 L0.18 Mty 40x, Msy 60x
z     6x, 37.5 uA  7.5 units, 47 uA  0.16 to 0.19 V           pfet_01v8_lvt   Mtz 60x
                                                              L0.5
====  ===========  ================  =======================  ==============  ================

The rest voltages are from an operating point of ota_core with both inputs at vcm and out held
at 1.5 V, at the five corners. A sink whose drain sits near vdd carries about 9% more than its
mirror ratio, because the L 1 nfet has a low output resistance, and the source then settles in
its knee. Each node therefore rests where the source, partly in triode, carries exactly the
sink.

The rising side (y) uses pfet_01v8 at L 0.18 for its diode and boost devices. At ff_hot this
length leaks a seventh of what L 0.15 does, and at ss_cold it still gives 0.6 to 0.7 of its
current at a source-gate voltage of 1.1 to 1.2 V. The rising imbalance lasts long enough for y
to fall that far, so the side has a dead band of 11 uA and rests about 0.1 V below vdd.

The falling side (z) keeps the low-threshold diode and Mtz at L 0.5. The falling step leaves the
pair unbalanced by only 20 to 60 mV after a spike of a few nanoseconds, and the falling boost
relies on z resting close to the conduction of Mdz. A larger source or a standard-threshold
diode removes the falling boost (doc/failures has the attempts, under leakage at ff_hot).

Boost
-----

Figures from the step bench on the schematic, ``signoff sim signoff/baoslew.toml step --corner
CORNER --samples 0``, and the slew bench, ``signoff sim signoff/baoslew.toml slew --corner
CORNER --samples 0``. The drift is the peak-to-peak excursion of the ADC node between 0.4 and
1.5 us of each stretched amplify phase, and the idle tail the mean vdd_tail current over the
last 50 ns before track falls in the idle frame at 9 us, both read from the step run's
``step.txt`` by a scratch script. Figures in bold miss their row or the target of the
architecture's Budgets.

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          tt           ss_hot       ss_cold      ff_cold      ff_hot
==============================  ===========  ===========  ===========  ===========  ===========
tail boost rise / fall          6.24 / 5.59  6.65 / 5.18  **4.98** /   5.15 / 6.18  **none**
                                                          **4.51**
settle rise / fall (ns)         211 / 118    258 / 105    221 / 154    162 / 115    168 / 75
fine settle rise / fall (ns)    221 / 154    271 / 122    233 / 172    170 / 137    186 / 83
overshoot rise / fall (%)       0.02 / 1.06  0.02 / 0.38  0.02 / 0.01  0.02 / 1.82  0.00 / 3.49
slew rise / fall (V/us)         202 / 317    234 / 251    98 / 348     192 / 390    191 / 219
iq (uA)                         **251.8**    253.8        245.2        255.3        300.8
idle tail (uA)                  47.6         53.1         46.1         47.5         **97.5**
drift rise / fall (mV)          **0.112** /  **0.160** /  **0.128** /  0.056 /      0.024 /
                                0.023        0.025        0.029        0.011        0.020
offset (mV)                     1.73         1.22         1.15         2.42         1.52
==============================  ===========  ===========  ===========  ===========  ===========

At ff_hot the idle tail is more than twice its design value, because Mtz conducts 49 uA at
rest, so the step script prints no tail_boost there. The drift at tt, ss_hot and ss_cold comes
after the rising step and is the slow return of y and of the OTA's own bias, not leakage.

Ten mismatch samples at tt, from ``signoff sim signoff/baoslew.toml step --corner tt --samples
10``, gave the figures below. The idle tail is read from each sample's ``step.txt`` as above.

======  ==========  ==========  ========  ==============
Sample  boost rise  boost fall  iq (uA)   idle tail (uA)
======  ==========  ==========  ========  ==============
1       **3.33**    4.24        **301.7** **91.2**
2       5.26        5.01        259.0     48.6
3       6.30        **3.73**    249.7     47.7
4       5.83        5.52        244.9     52.8
5       5.62        6.17        238.1     43.9
6       6.33        **4.66**    256.3     49.4
7       6.43        5.56        253.1     47.1
8       5.04        5.45        258.2     51.3
9       5.80        **4.99**    252.5     47.0
10      6.09        **3.84**    249.1     46.3
======  ==========  ==========  ========  ==============

Settling over the ten samples was 196 to 221 ns rising and 47 to 157 ns falling, overshoot at
most 0.76% rising and 2.33% falling, and offset 1.65 to 1.87 mV. In sample 1 a boost device
conducts at rest and doubles the idle tail. Which side conducts was not separated. The falling
boost misses four in two samples.

At ss_cold (``--corner ss_cold --samples 10``) the same samples gave:

======  ==========  ==========  ========  ==============
Sample  boost rise  boost fall  iq (uA)   idle tail (uA)
======  ==========  ==========  ========  ==============
1       **3.14**    4.59        **280.5** **71.4**
2       4.07        **3.98**    253.6     47.4
3       4.86        **2.69**    244.2     47.3
4       5.26        5.21        231.0     44.7
5       4.50        5.16        229.0     41.5
6       4.96        **3.54**    251.3     49.0
7       5.05        4.38        246.9     46.1
8       4.13        4.65        249.9     47.5
9       4.51        **3.88**    246.8     46.1
10      4.67        **2.85**    243.2     45.6
======  ==========  ==========  ========  ==============

Settling was 208 to 235 ns rising and 38 to 187 ns falling, and overshoot at most 0.75%.

At ss_hot (``--corner ss_hot --samples 10``) the rising boost was 4.68 to 7.03, the falling boost
4.07 to 5.45, iq 242.1 to 283.8 uA (sample 1, whose idle tail is 75.9 uA), settling 230 to 276
ns rising and 80 to 191 ns falling, and overshoot at most 2.29%.

Leakage at ff_hot
-----------------

S5 is an nmos switch with a half-width nmos dummy and a p+ leakage balance on x, described
in the stage netlist. Net current into x is 10 to 12 pA at ff_hot, against about 90 pA
allowed.

Open items
----------

- The falling side still rests 0.16 to 0.19 V below vdd, and Mtz carries 49 uA at rest at
  ff_hot and 5.9 uA at ss_hot. The idle tail at ff_hot is 97.5 uA against 45 uA within 20%.
- The rising boost at ss_cold is 4.98 and the falling boost 4.51, under the design target of
  five (the specification asks for four).
- iq is 251.8 uA at tt against a target of 250 uA. Over mismatch at tt it reaches 301.7 uA,
  above the specification's 280 uA, in the sample whose idle tail is doubled.
- Over mismatch at tt the rising boost falls to 3.33 and the falling boost to 3.73, under the
  specification's four. The falling side needs a rest point that is set by a current rather
  than by the knee of Mrz, so that it stays near conduction at ss_cold and off at ff_hot and
  under mismatch. That has not been designed.
