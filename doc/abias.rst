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
z (fall)   Mnz 4x ra,    Mrz 3x Mgz (Mmz 2x     37.5 uA, 1.5 x      Mdz pfet_01v8   Mtz 23x
           25 uA         rb, 12.5 uA)           sink                W3 L0.18
=========  ============  =====================  ==================  ==============  ==============

The step bench's idle tail is 45.8 to 47.6 uA over the five
corners and at both supplies (schematic, commit 4bce257), against a design value of 45 uA, which
bounds the boost devices' rest current in the stage.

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

Figures from the step bench on the schematic of commit 4bce257 (``signoff sim
signoff/baoslew.toml step --schematic --samples 0``, one corner a run). The idle tail is the mean
vdd_tail current over the last 50 ns of an idle amplify phase, as the step bench prints it.

==============================  ===========  ===========  ===========  ===========  ===========
Figure, 1.71 V (tt 1.8 V)       tt           ss_hot       ss_cold      ff_hot       fs_hot
==============================  ===========  ===========  ===========  ===========  ===========
tail boost rise / fall          6.95 / 6.19  7.31 / 6.22  6.38 / 5.64  7.15 / 6.45  7.67 / 6.60
settle rise / fall (ns)         180 / 122    235 / 158    184 / 139    180 / 93     220 / 89
overshoot fall (%)              below 0.01   below 0.01   below 0.01   0.61         below 0.01
==============================  ===========  ===========  ===========  ===========  ===========

At 1.89 V every corner meets its rows, with boosts of at least 7.08 rising and 6.25 falling and
a falling overshoot of 0.94% at ff_hot, the largest. The quiescent supply current is at most
268.7 uA, at ff_hot and 1.89 V.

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

Ten mismatch samples a corner, on the schematic of commit 4bce257 (``signoff sim
signoff/baoslew.toml step --corner tt,ss_hot,ss_cold,fs_hot --schematic --samples 10 --at vdd=1.71
--at gain=2``, so tt ran at 1.71 V here, and the same at ff_hot with ``--at vdd=1.89``). Mean,
standard deviation and least value of each boost, and the mean less three standard deviations:

=============  ========================  ========================  ===========================
Corner         boost rise                boost fall                falling overshoot, greatest
=============  ========================  ========================  ===========================
tt             6.59, 0.31, 5.86; 5.68    6.14, 0.39, 5.56; 4.98    below 0.01%
ss_hot         7.24, 0.29, 6.55; 6.38    6.43, 0.39, 5.88; 5.27    below 0.01%
ss_cold        6.30, 0.31, 5.57; 5.37    5.85, 0.39, 5.25; 4.69    below 0.01%
fs_hot         7.57, 0.34, 6.74; 6.55    6.81, 0.38, 6.26; 5.68    0.73%
ff_hot 1.89 V  7.59, 0.34, 6.76; 6.57    7.22, 0.36, 6.68; 6.14    1.92%
=============  ========================  ========================  ===========================

The standard deviation of the falling boost is 0.36 to 0.39 at every corner. Over these fifty
runs settling is at most 247.5 ns rising and 167.0 ns falling (both ss_hot, sample 5). The quiescent
supply current has a standard deviation of 10.4 uA at tt and 1.8 V (ten samples, at most
273.5 uA), and reaches 282.6 uA in one sample of ten at ff_hot and 1.89 V, where the specification
does not hold it.

Leakage at ff_hot
-----------------

S5 is an nmos switch with a half-width nmos dummy and a p+ leakage balance on x, described
in the stage netlist. Net current into x is 10 to 12 pA at ff_hot, against about 90 pA
allowed.

On the extracted core
---------------------

The figures of the extracted core are those of the sign-off run named in the README's table.
