Adaptive-bias cell
==================

``abias`` adds current to the first-stage tail and to the output while the input pair of the
OTA is unbalanced. A replica pair with its own fixed tail senses the imbalance without a loop.
Each rectifier node has a sink that mirrors one replica branch and a source that mirrors the
other, so an imbalance raises the sink and lowers the source at once. At balance each source can
carry 1.75 to 2 times its sink and the node rests a few kT/q below vdd, where the boost devices
that mirror the node's PMOS diode are off. The cell is typed out by ``xschem/ota_sheets.py``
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
The replica pair (pfet_01v8_lvt W20 L0.5) runs in weak inversion, and its drains ra and rb
feed nfet_01v8 diodes (W5 L1, 6.25 uA each at balance). Every mirror below is referred to these
diodes.

Each source is a pfet_01v8 of L 0.25 mirrored from a PMOS diode (gy or gz) that an NMOS of the
opposite branch feeds. The diode runs near weak inversion, so the source has a small knee, and
at balance it sits in triode carrying exactly the sink current. The sink and source ratio at rest
sets the dead band, independently of the sinks' output conductance and of the corner.

=========  ============  =====================  ==================  ==============  ==============
Node       Sink          Source (reference)     Source at balance   Diode           Boost devices
=========  ============  =====================  ==================  ==============  ==============
y (rise)   Mny 4x rb,    Mry 8x Mgy (Mmy 1x     50 uA, 2 x sink     Mdy pfet_01v8   Mty 10x,
           25 uA         ra, 6.25 uA)                               W4 L0.18        Msy 15x
z (fall)   Mnz 4x ra,    Mrz 3.5x Mgz (Mmz 2x   44 uA, 1.75 x sink  Mdz pfet_01v8   Mtz 27x
           25 uA         rb, 12.5 uA)                               W3 L0.18
=========  ============  =====================  ==================  ==============  ==============

From an operating point of ota_core with both inputs at vcm and out held at 1.5 V (a scratch run
outside the project's benches), y rests 48 to 61 mV and z 60 to 113 mV below vdd over the five
corners. The boost devices then carry 0.8 uA into the tail at ff_hot and less than 0.07 uA at
the other corners.

Both sides use standard-threshold devices of L 0.18 for the diode and the boost mirrors. At
ff_hot a pfet_01v8_lvt of L 0.5 conducts 0.12 uA per um with its gate at vdd, so no rest point
keeps a wide low-threshold mirror off there, while pfet_01v8 of L 0.18 conducts 2.6 nA per um.
The rectifier node has the swing to reach the standard device's threshold at ss_cold, because an
imbalance moves the sink and the source in opposite directions.

Both boost devices are off at rest at 125 C, so the replica passes no noise into the tail. The
noise bench gives 211.5 uV at ss_hot (``signoff sim signoff/baoslew.toml noise --corner ss_hot
--samples 0``, schematic).

The falling imbalance lasts only a few nanoseconds at full size, so the falling side's source
must follow rb within that time. Its reference runs at 12.5 uA against 6.25 uA on the rising
side, and its devices are of L 0.25. The boost mirror ratios bound the peak boost. A larger
ratio latches the first-stage mirror at ss_hot on the rising side and gives more than 5%
overshoot at ff_hot on the falling side (the failure note Adaptive-bias boost limits).

Boost
-----

Figures from the step bench on the schematic, ``signoff sim signoff/baoslew.toml step --corner
CORNER --samples 0``, and the slew bench, ``signoff sim signoff/baoslew.toml slew --corner
CORNER --samples 0``. The figures at tt, ss_hot and ss_cold are the nominal runs of the
``--samples 10`` commands below. The drift is the peak-to-peak excursion of the ADC node between
0.4 and 1.5 us of each stretched amplify phase, and the idle tail the mean vdd_tail current over
the last 50 ns of an idle amplify phase, both as printed by the step bench.

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          tt           ss_hot       ss_cold      ff_cold      ff_hot
==============================  ===========  ===========  ===========  ===========  ===========
tail boost rise / fall          6.34 / 6.41  6.65 / 6.41  5.85 / 6.31  5.83 / 6.40  5.61 / 6.17
settle rise / fall (ns)         181 / 53     242 / 105    177 / 126    137 / 74     216 / 146
fine settle rise / fall (ns)    194 / 67     258 / 125    190 / 142    146 / 90     230 / 165
overshoot rise / fall (%)       0.01 / 0.00  0.01 / 0.00  0.01 / 0.00  0.01 / 0.47  0.01 / 3.66
slew rise / fall (V/us)         124 / 250    119 / 224    85 / 265     144 / 231    104 / 190
iq (uA)                         248.0        244.6        242.8        251.9        250.9
idle tail (uA)                  46.3         46.1         46.1         46.6         47.3
drift rise / fall (mV)          0.031 /      0.062 /      0.030 /      0.016 /      0.037 /
                                0.006        0.007        0.007        0.003        0.010
offset (mV)                     1.89         1.34         1.45         2.50         1.70
==============================  ===========  ===========  ===========  ===========  ===========

Mismatch
--------

Ten mismatch samples at tt, ss_hot and ss_cold, from ``signoff sim signoff/baoslew.toml step
--corner CORNER --samples 10``. Figures in bold miss the design target of five for the boost
(the specification's floor is four).

======  ===================  ===================  ===================  ===================
Sample  tt boost rise /      ss_hot boost rise /  ss_cold boost rise /  iq at tt (uA)
        fall                 fall                 fall
======  ===================  ===================  ===================  ===================
1       6.63 / 5.38          6.96 / 5.41          6.15 / 5.42          257.7
2       6.52 / 6.83          6.82 / 6.93          6.03 / 6.52          253.2
3       6.44 / 7.18          6.73 / 7.17          5.97 / 7.04          250.5
4       6.53 / **4.54**      6.87 / **4.57**      6.06 / **4.56**      232.0
5       6.35 / 5.80          6.71 / 5.73          5.82 / 5.70          232.5
6       6.12 / 5.92          6.47 / 5.98          5.62 / 5.89          257.7
7       6.14 / 5.53          6.47 / 5.60          5.65 / 5.46          253.0
8       6.81 / 5.79          7.09 / 5.79          6.34 / 5.81          251.0
9       6.11 / 5.77          6.44 / 5.79          5.61 / 5.65          250.6
10      6.32 / 5.97          6.66 / 5.92          5.83 / 5.92          249.8
======  ===================  ===================  ===================  ===================

Over the thirty runs the idle tail is 40.9 to 50.1 uA, settling is at most 261 ns rising (ss_hot,
sample 5) and 170 ns falling (ss_hot, sample 4), overshoot at most 0.70% falling, and iq
at most 257.7 uA (tt) and 254.2 uA (ss_cold). In sample 4 the replica pair puts 5.56 uA on ra
and 6.17 uA on rb at rest (tt, read from a rerun of that sample's deck), so the falling side's
sink is 23 uA against a 44 uA source and its dead band is wider than nominal.

Leakage at ff_hot
-----------------

S5 is an nmos switch with a half-width nmos dummy and a p+ leakage balance on x, described
in the stage netlist. Net current into x is 10 to 12 pA at ff_hot, against about 90 pA
allowed.

Open items
----------

- In mismatch sample 4 the falling boost is 4.54 (tt), 4.57 (ss_hot) and 4.56 (ss_cold),
  above the specification's four but under the design target of five. A stronger falling side
  raises the falling overshoot at ff_hot, which is 3.66% now against 5%.
- A replica pair of W40 L1 was tried for its smaller offset and gave a falling boost of 6.81 at
  tt and 7.18 at ff_hot with 6.51% falling overshoot there (step bench, ``--samples 0``). With
  Mtz cut to 66x it gave 6.01 at tt and 6.34 at ff_hot with 4.65% overshoot, a worse trade than
  the present cell, so it was not kept. Its mismatch samples were not run.
