Input pair headroom
===================

The input pair of ota_core is a pfet_01v8_lvt pair with each body tied to its
source. Its worst case is ss_cold (1.71 V, -40 C) at the peak of a step,
when the whole boosted tail flows in one device whose gate sits at the 0.6 V
common mode. The source-gate voltage must then stay below 0.86 V, so that
the non-cascoded tail keeps at least 0.25 V.

The figures below come from ``make sweep-pair``, which runs the DC sweep in
``benches/sweeps/pair_vsg.sp`` at ss_cold and writes the table and the curves
to ``build/sweeps/``. Each candidate carries a swept current with its gate and
drain at 0.6 V. The transconductance is taken at the quiescent half tail.

==========  ===========  =========  ==========  ============
Candidate   VSG 17.5 uA  VSG 35 uA  VSG 245 uA  gm 17.5 uA
==========  ===========  =========  ==========  ============
W40 L0.35   0.564 V      0.605 V    0.769 V     312 uS
W60 L0.35   0.542 V      0.581 V    0.725 V     328 uS
W40 L0.5    0.666 V      0.710 V    0.897 V     295 uS
W60 L0.5    0.643 V      0.684 V    0.846 V     313 uS
W80 L0.5    0.627 V      0.666 V    0.815 V     324 uS
W100 L0.5   0.615 V      0.653 V    0.793 V     332 uS
W80 L1      0.711 V      0.755 V    0.944 V     297 uS
W120 L0.75  0.661 V      0.700 V    0.849 V     327 uS
==========  ===========  =========  ==========  ============

The threshold of the low-threshold device rises steeply with length, so a
long pair does not fit. The short pairs fit easily but their output
conductance is high. A pair of W80 L0.5 has an intrinsic gain of only about
23 in the amplifier, and the first stage then gives about 27 dB.

The pair chosen is W120 L0.75 in 24 fingers. It reaches 0.849 V at seven
times the quiescent tail, 11 mV inside the limit, and a separate
operating-point run at ss_cold gave 0.826 V at six times the tail, which is
the boost that ota_core is sized for. At typical it gives gm of 270 uS per
side and about 27 dB of first-stage gain. W160 L1 would add 3 dB of gain, but
it reaches 0.84 V already at six times the tail and doubles the gate area on
node x, so it was not taken.

The margin at seven times the tail is small. A mismatch sample or a boost
above seven can push the pair past 0.86 V at ss_cold, and the tail then runs
short of headroom, which limits the boost rather than breaking the loop.

Headroom over process skew
--------------------------

The kit's fs corner moves pfet_01v8_lvt's threshold 155 mV lower and nfet_01v8's 27 mV higher, so
at fs and 125 C the pairs' sources fall toward their drains, which the nmos loads hold up. Both
pairs therefore have their wells on a supply (the main pair on vdd_tail, the replica on vdd), so
that the body effect lifts their sources, and both are loaded by nfet_01v8_lvt devices of low
gate-source voltage (M3 and M4 at W/L 14, the replica's diodes and their mirrors at W/L 10). The
failure note on the boost collapse at fs_hot gives the case that led to this.

``make sweep-headroom`` runs ``benches/sweeps/pair_headroom.sp``, the bias cell and ota_core in
unity gain at vcm on the schematic, at nine corners of 1.71 V (ff_cold at 1.89 V), and prints the
drain-source voltage beyond saturation of each device. The run of commit 33b0308 gave:

=========  ==========  ==========  ===========  ============
Corner     Main pair   Replica     Main tail    Replica tail
=========  ==========  ==========  ===========  ============
tt         0.477 V     0.525 V     0.418 V      0.510 V
ss_hot     0.405 V     0.450 V     0.384 V      0.473 V
ss_cold    0.604 V     0.657 V     0.188 V      0.267 V
ff_hot     0.284 V     0.331 V     0.527 V      0.632 V
ff_cold    0.512 V     0.565 V     0.486 V      0.581 V
fs_hot     0.191 V     0.230 V     0.574 V      0.674 V
fs_cold    0.392 V     0.440 V     0.380 V      0.469 V
sf_hot     0.493 V     0.546 V     0.341 V      0.434 V
sf_cold    0.690 V     0.753 V     0.145 V      0.227 V
=========  ==========  ==========  ===========  ============

The pair columns give the inp-side device, the lower of the two. Both pairs keep more than 0.15 V
at every corner. The main tail keeps 0.188 V at ss_cold, and its least is 0.145 V at sf_cold, where the
pmos threshold is highest.
