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
weak inversion with its well on vdd, and its drains ra and rb feed nfet_01v8_lvt diodes (W10 L1,
6.25 uA each at balance). Every mirror below is referred to these diodes and is of the same
device. The well tie and the low diode voltage give the pair its drain-source voltage at the
kit's fs corner, where the pmos threshold is 155 mV lower (the input pair headroom note).

Each source is a pfet_01v8 of L 0.25 mirrored from a PMOS diode (gy or gz) that an NMOS of the
opposite branch feeds. The diode runs near weak inversion, so the source has a small knee, and
at balance it sits in triode carrying exactly the sink current. The sink and source ratio at rest
sets the dead band, independently of the sinks' output conductance and of the corner.

=========  ============  =====================  ==================  ==============  ==============
Node       Sink          Source (reference)     Source at balance   Diode           Boost devices
=========  ============  =====================  ==================  ==============  ==============
y (rise)   Mny 4x rb,    Mry 8x Mgy (Mmy 1x     50 uA, 2 x sink     Mdy pfet_01v8   Mty 12x,
           25 uA         ra, 6.25 uA)                               W4 L0.18        Msy 15x
z (fall)   Mnz 4x ra,    Mrz 8/3 x Mgz (Mmz     33 uA, 1.33 x       Mdz pfet_01v8   Mtz 23x
           25 uA         2x rb, 12.5 uA)        sink                W3 L0.18
=========  ============  =====================  ==================  ==============  ==============

In the CI sign-off of commit e7ad059 (extracted core), the step bench's idle tail is 45.9 to
50.7 uA over the five corners and both supplies, against a design value of 45 uA, which bounds the
boost devices' rest current in the stage. A few dies in a hundred rest with far more (Mismatch,
below).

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

Figures from the step bench in the CI sign-off of commit e7ad059, extracted core, each run's
post.log. The idle tail is the mean vdd_tail current over the last 50 ns of an idle amplify phase.

==============================  ===========  ===========  ===========  ===========  ===========
Figure                          tt           ss_hot       ss_cold      ff_hot       fs_hot
==============================  ===========  ===========  ===========  ===========  ===========
tail boost rise / fall          5.96 / 6.51  6.31 / 6.59  5.49 / 5.81  6.05 / 6.66  6.57 / 7.05
the same at 1.89 V              6.17 / 6.77  6.64 / 6.92  6.02 / 6.44  6.44 / 7.18  6.89 / 7.37
settle rise / fall (ns)         172 / 115    224 / 150    179 / 131    163 / 74     200 / 88
overshoot fall (%)              0.01 / 0.00  0.00 / 0.00  0.00 / 0.00  1.41 / 1.74  0.82 / 0.92
idle tail (uA)                  46.9         46.2         45.9         50.0         49.7
==============================  ===========  ===========  ===========  ===========  ===========

tt runs at 1.8 V and the others at 1.71 V, except where a row says 1.89 V. The overshoot row gives
the nominal supply, then 1.89 V.

The falling boost is released as x comes back to vcm. ``make sweep-boost-release`` writes x beside
the tail current in the step deck and prints, for each step, the tail's peak, the tail when x first
reaches its settled value and when the tail falls under 1.2 times its rest. On the extracted core
of commit 33b0308 at ff_hot and 1.89 V, the full-scale falling step peaks at 7.3 times the rest
16 ns after the clock edge, is at 3.1 times the rest when x reaches its settled value at 27 ns,
and under 1.2 times at 41 ns, and x passes its settled value by 1.8 mV. At 1.71 V the tail is at
2.4 times its rest as x comes back, and x passes by 1.1 mV. The boost is therefore still being
released, not yet off, when x returns, and the overshoot that this leaves is the falling overshoot
of the step rows. The review of commit 3bbfb18 found 219 uA, 4.6 times the rest, as the output
passed its target at ff_hot and 1.89 V, where the overshoot was 5.60%.

Mismatch
--------

Ten mismatch samples a corner from the same sign-off run, and a hundred at ss_cold and fs_hot from
``make sweep-step-hundred`` on commit 33b0308, whose circuits are those of the sign-off. Each cell
gives the mean, the standard deviation and the least value of the boost, then the mean less three
standard deviations.

===================  ==========================  ==========================
Samples              boost rise                  boost fall
===================  ==========================  ==========================
tt, 10               5.63, 0.83, 3.50; 3.14      5.92, 0.77, 4.53; 3.60
ss_hot, 10           6.08, 0.62, 4.48; 4.21      6.20, 0.63, 4.96; 4.30
ss_cold, 10          5.19, 0.77, 3.18; 2.88      5.21, 0.79, 3.88; 2.83
fs_hot, 10           6.22, 0.90, 4.05; 3.53      6.47, 0.72, 4.94; 4.30
ff_hot 1.89 V, 9     6.31, 0.59, 5.12; 4.55      6.74, 0.51, 5.76; 5.21
ss_cold, 100         5.36, 0.54, 2.83; 3.76      5.47, 0.58, 3.64; 3.71
fs_hot, 100          6.41, 0.68, 3.58; 4.39      6.71, 0.49, 4.94; 5.25
===================  ==========================  ==========================

Sample 1 of the sign-off is a die whose falling boost device conducts at rest: its idle tail is
69 to 97 uA at every corner, its quiescent current 301.3 uA at tt, and its boosts are read against
that rest, which makes it the least value at tt, ss_cold and fs_hot and carries the three-sigma
figures there. At ff_hot and 1.89 V its idle tail is more than twice the design value, so the step
script reads no boost for it. Five of the hundred dies at ss_cold rest with more than 55 uA in the
tail. The falling overshoot over the ten samples at ff_hot and 1.89 V is at most 2.64%.

The cause is the spread of the falling rectifier's dead band, which the mismatch of Mgz, the
replica pair and the replica diodes moves by tens of per cent (the failure note on the falling
boost over a hundred dies). A narrower band raises the weakest dies' boost and lets more dies
conduct at rest; a wider one does the reverse. The rows of boost under mismatch, three sigma and
quiescent current under mismatch stand unmet in signoff/pending.

Leakage at ff_hot
-----------------

S5 is an nmos switch with a half-width nmos dummy and a p+ leakage balance on x, described
in the stage netlist. Net current into x is 10 to 12 pA at ff_hot, against about 90 pA
allowed.

Open items
----------

- The boost under mismatch misses its rows at tt, ss_cold and fs_hot, and a few dies in a hundred
  rest with the falling boost device on. The rectifier needs a dead band that mismatch cannot
  close, with a boost that does not hang on the difference of two nearly equal currents.
- The falling boost is still being released when x comes back to vcm (Boost, above).
- At sf_cold the nominal boost is 4.57 rising and 4.93 falling, and its thirty mismatch samples
  miss four (the crossings note).
