Adaptive-bias cell
==================

``abias`` adds current to the first-stage tail and to the output while the input pair of the
OTA is unbalanced. A replica pair with its own fixed tail senses the imbalance without a loop.
Each rectifier node has a sink that mirrors one replica branch and a source that mirrors the
other, so an imbalance raises the sink and lowers the source at once. At balance each source can
carry 1.5 to 2 times its sink, so the node rests in the source's triode region, less than 0.3 V
below vdd, where the boost devices that mirror the node's PMOS diode are off. The cell is typed out by ``xschem/ota_sheets.py``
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
The replica pair (pfet_01v8_lvt W40 L0.5, twice the first cut's area for a smaller offset) runs in
weak inversion, and its drains ra and rb feed nfet_01v8 diodes (W5 L1, 6.25 uA each at balance).
Every mirror below is referred to these diodes.

Each source is a pfet_01v8 of L 0.25 mirrored from a PMOS diode (gy or gz) that an NMOS of the
opposite branch feeds. The diode runs near weak inversion, so the source has a small knee, and
at balance it sits in triode carrying exactly the sink current. The sink and source ratio at rest
sets the dead band, independently of the sinks' output conductance and of the corner.

=========  ============  =====================  ==================  ==============  ==============
Node       Sink          Source (reference)     Source at balance   Diode           Boost devices
=========  ============  =====================  ==================  ==============  ==============
y (rise)   Mny 4x rb,    Mry 8x Mgy (Mmy 1x     50 uA, 2 x sink     Mdy pfet_01v8   Mty 12x,
           25 uA         ra, 6.25 uA)                               W4 L0.18        Msy 15x
z (fall)   Mnz 4x ra,    Mrz 3x Mgz (Mmz 2x     37.5 uA, 1.5 x      Mdz pfet_01v8   Mtz 23x
           25 uA         rb, 12.5 uA)           sink                W3 L0.18
=========  ============  =====================  ==================  ==============  ==============

From the operating point of the core bench of signoff/ota_core.toml (x reset to out, so the pair is
balanced, out near 0.6 V; a scratch op run of that bench's deck at its three corners on the
schematic of commit 080983c, before the core was drawn), y rests 48 to 57 mV and z 80 mV (ff_hot),
127 mV (tt) and 294 mV (ss_cold) below vdd, short of the threshold of the standard-threshold boost
devices, and the vdd_tail current is 43.6 to 45.5 uA. The step bench's idle tail, 46.1 to 47.4 uA
over the five corners on the schematic (CI sign-off of 8b7c388) and 46.0 to 47.8 uA on the
extracted core (CI sign-off of 6477d93), against a design value of 45 uA, bounds the boost devices'
rest current in the stage.

Both sides use standard-threshold devices of L 0.18 for the diode and the boost mirrors. At
ff_hot a pfet_01v8_lvt of L 0.5 conducts 0.12 uA per um with its gate at vdd, so no rest point
keeps a wide low-threshold mirror off there, while pfet_01v8 of L 0.18 conducts 2.6 nA per um.
The rectifier node has the swing to reach the standard device's threshold at ss_cold, because an
imbalance moves the sink and the source in opposite directions.

Both boost devices are off at rest at 125 C, so the replica passes no noise into the tail. The
noise bench gives 208.8 uV at ss_hot in the CI sign-off of commit 8b7c388 (schematic).

The falling imbalance lasts only a few nanoseconds at full size, so the falling side's source
must follow rb within that time. Its reference runs at 12.5 uA against 6.25 uA on the rising
side, and its devices are of L 0.25. The boost mirror ratios bound the peak boost. A larger
ratio latches the first-stage mirror at ss_hot on the rising side and gives more than 5%
overshoot at ff_hot on the falling side (the failure note Adaptive-bias boost limits).

Boost
-----

Figures from the step and slew benches of the CI sign-off of commit 8b7c388 in a clean clone
(schematic, each bench's post.log). The drift is the peak-to-peak excursion of the ADC node
between 0.4 and 1.5 us of each stretched amplify phase, and the idle tail the mean vdd_tail
current over the last 50 ns of an idle amplify phase, both as printed by the step bench.

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          tt           ss_hot       ss_cold      ff_cold      ff_hot
==============================  ===========  ===========  ===========  ===========  ===========
tail boost rise / fall          6.32 / 6.69  6.70 / 6.73  5.84 / 6.40  5.82 / 6.56  5.57 / 6.41
settle rise / fall (ns)         185 / 68     253 / 32     179 / 123    139 / 81     235 / 154
overshoot fall (%)              0.22         0.01         0.00         0.70         4.74
slew rise / fall (V/us)         125 / 267    117 / 252    85 / 271     144 / 237    95 / 215
iq (uA)                         248.8        245.8        243.3        252.3        252.1
idle tail (uA)                  46.3         46.1         46.1         46.6         47.4
drift rise (mV)                 0.031        0.062        0.030        0.015        0.047
drift fall (mV)                 0.006        0.007        0.007        0.003        0.010
==============================  ===========  ===========  ===========  ===========  ===========

Mismatch
--------

Ten mismatch samples at tt, ss_hot and ss_cold from the same run. Every sample keeps both boosts
at 5 or more, the design target (the specification's floor is four).

======  ===================  ===================  ===================  =============
Sample  tt boost rise /      ss_hot boost rise /  ss_cold boost rise /  iq at tt (uA)
        fall                 fall                 fall
======  ===================  ===================  ===================  =============
1       6.65 / 5.91          7.11 / 5.95          6.15 / 5.72          258.7
2       6.48 / 6.91          6.83 / 7.04          6.01 / 6.46          253.9
3       6.42 / 7.38          6.75 / 7.40          5.96 / 7.06          251.3
4       6.53 / 5.25          7.03 / 5.29          6.06 / 5.03          232.9
5       6.35 / 6.24          6.81 / 6.22          5.82 / 5.95          233.3
6       6.12 / 6.31          6.54 / 6.39          5.62 / 6.10          258.6
7       6.14 / 5.90          6.54 / 5.99          5.65 / 5.63          253.8
8       6.80 / 6.21          7.17 / 6.24          6.34 / 6.02          251.9
9       6.11 / 6.12          6.50 / 6.17          5.61 / 5.84          251.5
10      6.33 / 6.38          6.78 / 6.37          5.83 / 6.14          250.6
======  ===================  ===================  ===================  =============

Over the thirty runs settling is at most 271 ns rising (ss_hot, sample 5) and 160 ns falling
(ss_hot, sample 4), and iq at most 258.7 uA (tt, sample 1). Sample 4 is the weakest on the
falling side at every corner, because its replica pair puts less current on ra than on rb at rest
(5.56 uA against 6.17 uA at tt, read from a rerun of that sample's deck on the previous falling
side), which widens the falling dead band.

Leakage at ff_hot
-----------------

S5 is an nmos switch with a half-width nmos dummy and a p+ leakage balance on x, described
in the stage netlist. Net current into x is 10 to 12 pA at ff_hot, against about 90 pA
allowed.

On the extracted core
---------------------

The tables above are from the schematic, before ota_core was drawn and before the replica pair
was widened to W40 and Mty raised to 12 times Mdy. With the extracted core and those sizes (CI
sign-off of commit 02c1e9c) the boosts are at least 5.30 rising and 5.64 falling at the five
corners (both at ss_cold), and over the thirty mismatch samples at least 4.74 rising (ss_cold,
sample 10) and 4.33 falling (ss_cold, sample 7). Thirty samples at ss_cold (``signoff sim
signoff/baoslew.toml step --corner ss_cold --samples 30``, same sizes) gave a falling boost of 4.10
to 7.11 with a mean of 5.72 and a standard deviation of 0.89. The falling overshoot at ff_hot is
4.21%. The failure note on the falling boost under mismatch gives the sizes that were tried.

Open items
----------

- The falling boost under mismatch keeps a standard deviation near 0.9 at ss_cold, so a few dies
  in a hundred may fall short of four. Every change in this cell that raised the falling boost
  further also raised the falling overshoot at ff_hot past 5%, and the larger Rz that pulls the
  overshoot back takes the boost back too.
