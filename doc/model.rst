Real-number model
=================

``baoslew_model`` (model/baoslew_model.sv) is a real-number SystemVerilog model of the stage for
Icarus Verilog (``iverilog -g2012``). It computes every sample from a few equations whose
parameters are fitted at each corner from block runs of the stage, so a 4096-point record costs
seconds instead of hours. ``model/fit.py`` fits the parameters and compares the model's 1.0 V steps
with the transistors' in the model bench of signoff/baoslew.toml, and ``make model-spectra``
records the spectra of the datasheet from the model.

Ports
-----

=====  =========  ===========================================================================
Port   Direction  Use
=====  =========  ===========================================================================
en     input      stage enable; the bias runs while it is high
run    input      clock generator enable; low holds the sample phase
clk    input      frame clock, high for the 400 ns amplify request
vin    input      real, the source voltage ahead of the bench's 1 kOhm
vref   input      real, output midscale
track  output     ADC switch drive, high in the amplify phase
out    output     real, the voltage of the 2 pF ADC array, held between track pulses
=====  =========  ===========================================================================

The variable ``clean`` inside the model carries out without noise, so that a testbench can check
samples to 0.5 mV while the noise is on. ``model/model_tb.sv`` is the model's own testbench. It
replays a file of timed events (``+stimulus=``), or drives a coherent sine of ``+cycles=`` in
``+points=`` frames of 1 us, and writes the waveform (``+waveform=``) or one line per sample
(``+samples=``).

Operation
---------

In the sample phase the bottom plates of Cs and Cf follow vin through the switches and the
source resistance. They are modelled as one node v\ :sub:`b` with a level-dependent time constant

    dv\ :sub:`b`/dt = (vin − v\ :sub:`b`) / τ\ :sub:`t`\ (v\ :sub:`b`),
    τ\ :sub:`t`\ (v) = τ\ :sub:`t0` + τ\ :sub:`t1` (v − 0.9 V) + τ\ :sub:`t2` (v − 0.9 V)²

which starts each sample phase from the mean of vref and the amplifier's last output, where the
amplify phase left the plates. vin is held between its events, so a testbench that drives a sine
must update it finely for a few τ\ :sub:`t` ahead of each clock rise.

When the clock rises with run high, S5 opens and the plates' level v\ :sub:`s` = v\ :sub:`b` is
held. The target of the sample is the static transfer about vref,

    y = vref + V\ :sub:`os` + g u + c\ :sub:`2` u² + c\ :sub:`3` u³,   u = v\ :sub:`s` − vref.

track rises T\ :sub:`on` after the clock. The array, which still holds the previous sample
v\ :sub:`a`, joins the output at its reset level v\ :sub:`r` and the pair starts from

    v\ :sub:`0` = v\ :sub:`a` + k (v\ :sub:`r` − v\ :sub:`a`).

From there the output waits a dead time t\ :sub:`d`, slews towards y at SR until the error is
down to the knee e\ :sub:`k`, and then settles with the loop's single pole τ. t\ :sub:`d`, SR
and e\ :sub:`k` take their rising or falling values by the sign of y − v\ :sub:`0`. A move smaller
than the knee settles with τ from its start. track falls T\ :sub:`off` after the clock's fall,
and the array holds the output of that instant.

Each sample's target carries a Gaussian draw of the noise figure's rms from ``$dist_normal`` with
the seed parameter. The draw moves out but not clean.

The bias is ready when en has been high for the start-up time. A sample whose clock rises
earlier, or while en is low, is not amplified, and its output stays at v\ :sub:`0`. en falling in
an amplify phase freezes the output at its value of that instant. While run is low the clock is
ignored and no track pulse is given. A sample phase cut short leaves the plates where the
tracking equation has taken them.

Parameters
----------

Every parameter is a module parameter and can be set by a plusarg of the same name in lower case.
The defaults are the fit at tt of commit f028f85, before the replica pair of the adaptive-bias
cell was widened and before the falling knee was fitted to the stage's own frame, with the noise
figure of the noise bench at ss_hot. A testbench that needs a corner's figures passes them as
plusargs, as the model bench and ``make model-spectra`` do.

=====================================  ===========  ===========================================
Plusargs                               Unit         Fitted from
=====================================  ===========  ===========================================
sr_rise, sr_fall (SR)                  V/us         slew run, ``benches/slew.py``
dead_rise, dead_fall (t\ :sub:`d`)     ns           slew run, steepest point
knee_rise (e\ :sub:`k`)               V            slew run, end of the slew
knee_fall (e\ :sub:`k`)               V            frame run, the model matched to its fall
tau (τ)                                ns           small-step run
gain, offset                           1, V         transfer run, mean of each ramp pair
curve2, curve3                         1/V, 1/V²    transfer run, mean of each ramp pair
track_tau, track_slope, track_curve    ns, ns/V,    transfer run, difference of each ramp pair
                                       ns/V²
track_centre                           V            fixed at 0.9 V
share (k)                              1            transfer run, 2 ns after track rises
reset_level (v\ :sub:`r`)              V            small-step run, held sample phase
track_on, track_off                    ns           transfer run, clock and track edges
startup                                ns           small-step run, held sample phase
noise                                  V rms        noise bench, in make model-spectra only
seed                                   1            set by the testbench
step                                   ns           set by the testbench (output update while
                                                    track is high)
=====================================  ===========  ===========================================

Fitting
-------

``model/fit.py`` runs at the corner that signoff gives it. It writes its own decks from the
benches' decks, which include $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the stage composition, and
simulates each in a folder of its own under $SIGNOFF_DIR.

==========  ===============================================  ======================================
Run         Deck                                             Gives
==========  ===============================================  ======================================
slew        the slew bench's deck as it is                   SR, t\ :sub:`d`, e\ :sub:`k`
small step  the slew deck with 10 mV steps of vref at 3 us   τ, v\ :sub:`r`, start-up
            and 4.5 us, the clock held low until 2 us
transfer    the thd bench's deck with vin ramping at         g, V\ :sub:`os`, c\ :sub:`2`,
            ±1 V/us through 0.6 V to 1.2 V in 0.1 V steps,   c\ :sub:`3`, τ\ :sub:`t`, k,
            one level a frame, each level up then down       T\ :sub:`on`, T\ :sub:`off`
frame       the step bench's deck with its stepped frames    the falling e\ :sub:`k`
            moving 0.6 V (targets 0.4 V and 1.0 V)
step        the step bench's deck as it is                   the transistors' settling times
==========  ===============================================  ======================================

- SR is the slew script's own figure. In each 1 V step of the slew run the slew line through the
  steepest point of the output (slope smoothed over 2 ns) starts t\ :sub:`d` after the edge. The
  slew ends where the smoothed slope falls within 5% of that of the single pole (the error over τ), and the
  error there is e\ :sub:`k`. A step that passes its final value first ends its slew there, and
  its largest excursion beyond it in the next 100 ns is e\ :sub:`k`.
- On a falling frame the array's charge sharing sets most of the move, and the amplifier's own
  output moves far less than in the slew run, whose 1 V step with 2 pF directly on out overshoots
  by 20 to 160 mV where the stage's frame overshoots by a few. The falling e\ :sub:`k` is
  therefore found by bisection (24 steps in log scale between 10 uV and 0.5 V) as the knee with
  which the model, run on the frame run's own clock and inputs, settles its falling 0.6 V frame
  when the transistors do. The slew run's falling knee is printed beside it (knee_fall_slew_mv).
  The transistors' falling settle barely depends on the size of the frame (a scratch run of the
  step deck at tt with falling frames of 0.6, 0.8, 1.0 and 1.2 V gave 42.7, 42.1, 41.6 and
  41.0 ns at commit 12cdbcf), which is what lets a 0.6 V frame stand for the 1.0 V one.
- τ is a line through the logarithm of the error of each 10 mV step from 30% to 3% of the step.
  The two halves of that span must give time constants within 25% of each other, and the rising
  and falling steps within 20%. τ is their mean.
- In the held sample phase of the small-step run out is the reset level. v\ :sub:`r` is its mean
  over the last 20 ns before the clock rises, and the start-up time runs from en's rise to the
  last time that out lies more than 0.2 mV from it. The reset error reaches the output about
  (Cs + Cf + Cp)/Cf, or 2.3, times larger, so 0.2 mV stands for the 0.5 mV of the settling rows.
  out must have moved by less than 50 uV over the last 200 ns before the clock.
- In the transfer run the mean of the samples of a level taken up and down is its static output,
  and a least-squares cubic in u gives g, V\ :sub:`os`, c\ :sub:`2` and c\ :sub:`3`. The plates
  lag a ramp of rate s by τ\ :sub:`t` s, so the difference of the pair, divided by g and by the
  difference of the two rates, is τ\ :sub:`t` at that level, and a quadratic in v − 0.9 V gives
  τ\ :sub:`t0`, τ\ :sub:`t1` and τ\ :sub:`t2`. τ\ :sub:`t` holds the source resistance and the
  delay from the clock's rise to the opening of S5.
- k is the median, over the frames whose array starts at least 0.2 V from v\ :sub:`r`, of the
  array's move 2 ns after track rises divided by its distance to v\ :sub:`r`.

The model then runs in Icarus on the step bench's own clock, enable and inputs, which the script
reads from the PWL sources of ``benches/step.sp``. Its noiseless waveform is measured with the
step script's own function, so both settling times have one definition. The bench prints the
fitted parameters, both pairs of settling times and

    settle_error_pct = 100 × max over rise and fall of abs(model − transistors) / transistors.

It prints nothing and exits non-zero when a simulation or a fit fails. The step run is used for
the comparison only, and no parameter is taken from it. The frame run's 0.6 V frames are not
the 1.0 V frames that the comparison judges.

Results
-------

Each column is the model bench of the CI sign-off of commit 02c1e9c (``signoff run
signoff/baoslew.toml`` in a clean clone), ota_core extracted and the other cells schematic. The
specification holds the model within 15% of the transistors at typical, and the row model_settle
is judged at tt. The stretch row model_settle_corners prints the same figure at every corner
against 15% and gates nothing. The rows model_step_rise and model_step_fall hold the model's own
settling to the specification's 400 ns at tt.

=============================  =======  =======  =======  =======  =======
Figure                         tt       ss_hot   ss_cold  ff_cold  ff_hot
=============================  =======  =======  =======  =======  =======
sr_rise (V/us)                 120.0    110.6    61.0     141.1    78.5
sr_fall (V/us)                 242.5    225.4    251.8    223.5    200.5
dead_rise (ns)                 8.30     10.24    6.59     6.89     11.03
dead_fall (ns)                 5.45     6.01     5.15     4.14     5.19
knee_rise (mV)                 207.8    524.4    99.6     173.9    616.9
knee_fall (mV)                 1.48     8.45     47.5     24.3     97.9
knee_fall of the slew run (mV) 23.0     31.3     22.4     26.2     163.1
tau (ns)                       28.36    36.00    27.90    21.73    29.84
gain                           1.9959   1.9963   1.9960   1.9952   1.9940
offset (mV)                    1.37     1.02     1.04     1.86     1.20
curve3 (1/V²)                  -0.0019  -0.0028  0.0012   -0.0011  -0.0073
track_tau (ns)                 2.389    3.283    2.885    1.846    2.303
track_slope (ns/V)             0.753    0.991    1.276    0.451    0.497
track_curve (ns/V²)            0.705    -0.302   -3.621   0.517    0.718
share                          0.668    0.507    0.495    0.767    0.684
reset_level (V)                0.6003   0.5991   0.6006   0.6012   0.5995
track_on (ns)                  5.24     7.29     6.28     3.85     5.66
track_off (ns)                 0.48     0.62     0.61     0.39     0.43
startup (ns)                   977      1208     1033     756      892
frame run, fall (ns)           42.8     116.8    140.0    93.6     169.5
transistors, rise (ns)         198.7    276.4    192.3    148.4    251.1
model, rise (ns)               190.0    271.3    173.8    142.8    232.3
transistors, fall (ns)         41.6     114.8    139.7    93.5     170.2
model, fall (ns)               43.3     117.7    140.8    94.1     170.2
settle_error_pct               4.38     2.54     9.64     3.82     7.52
=============================  =======  =======  =======  =======  =======

The model holds within 15% at every corner, at worst 9.6% at ss_cold, where its rising step is
fast. Each corner's run took about 2.5 minutes on one core. The start-up times lie between
0.76 us and 1.21 us, which baoslew_ctrl covers with its four held frames.

Spectra
-------

``make model-spectra`` fits the model at each corner with the same code and headers written as the
sweeps write them, then records from the model a 4096-point coherent record of a 1.2 Vpp output
at 449/4096 MHz, next to the thd bench's 7/64 MHz, and THD against input frequency at n/64 MHz plus
one cycle for odd n up to 31. ``model/spectrum.py`` computes SNDR, THD (harmonics 2 to 9, folded),
SFDR and ENOB from the samples. The THD sweep uses the noiseless samples. The figures are written
to build/model/spectra.txt and build/model/thd_frequency.txt, and ``doc/plots/plot_model.py`` (matplotlib)
draws the plots below.

The noise bench prints noise_uv at ss_hot (214.7 uV), ss_cold (152.9 uV) and ff_hot (257.4 uV).
At tt and ff_cold its reset term keeps 1.1% and 1.7% of its power in the top decade of its sweep,
so it prints no total, and the spectra at those corners carry the ss_hot figure. Note that
noise_uv is an estimate from .noise and kT/C, and the spectra's SNDR is no more than that. The
specification holds the noise at slow and 125 C only, and the ff_hot figure lies above its
250 uV.

The figures below are from ``make model-spectra`` at commit 02c1e9c.

=====================================  =======  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold  ff_hot
=====================================  =======  =======  =======  =======  =======
noise per sample (uV rms)              214.7    214.7    152.9    214.7    257.4
SNDR (dB)                              65.9     65.6     68.2     65.9     64.3
ENOB                                   10.66    10.61    11.04    10.66    10.38
THD, with noise (dB)                   -83.5    -76.4    -76.3    -85.3    -79.3
SFDR (dB)                              84.7     76.6     76.9     86.6     81.9
=====================================  =======  =======  =======  =======  =======

THD of the noiseless samples against input frequency, with the thd bench's 64-point figures on
transistors from the sweep of the switch note's section on THD against input frequency beside
them. That sweep ran at commit 52eeb84, before the replica pair of the adaptive-bias cell was
widened, so the comparison is of the sampling switches and the loop, which did not change.

====================  ===============  ===============  ===============  ===============  ===============
Input (MHz)           tt               ss_hot           ss_cold          ff_cold          ff_hot
====================  ===============  ===============  ===============  ===============  ===============
65/4096               -92.2            -78.2            -81.6            -87.4            -79.9
193/4096              -87.9            -77.7            -79.9            -86.6            -79.7
449/4096 (7/64)       -81.8 / -79.6    -75.8 / -76.5    -75.7 / -72.7    -84.0 / -82.1    -78.9 / -78.4
705/4096              -78.1            -73.8            -72.4            -81.4            -77.7
961/4096 (15/64)      -75.4 / -74.1    -71.9 / -70.5    -70.0 / -66.2    -79.3 / -78.6    -76.4 / -75.5
1217/4096             -73.4            -70.3            -68.0            -77.5            -75.1
1473/4096 (23/64)     -71.8 / -70.4    -68.9 / -67.1    -66.4 / -62.5    -75.9 / -76.0    -74.0 / -73.0
1729/4096             -70.4            -67.6            -65.1            -74.6            -72.9
1985/4096 (31/64)     -69.2 / -67.9    -66.5 / -64.3    -63.9 / -59.9    -73.5 / -73.8    -71.9 / -70.6
====================  ===============  ===============  ===============  ===============  ===============

Where two figures are given, the first is the model's and the second the transistors'. At 7/64
MHz the CI sign-off of 02c1e9c gave the transistors -79.8 dB at tt and -72.7 dB at ss_cold.

The model follows the transistors' rise of THD with frequency and lies within 2.3 dB of them at
every corner but ss_cold, where it is 3 to 4 dB optimistic. The tracking time constant there has
the strongest curvature of the five corners, and a quadratic over the seven levels leaves out its
shape near the peak of the switches' resistance.

.. image:: plots/model_spectrum_tt.png

.. image:: plots/model_thd_frequency.png

Verification
------------

``tests/test_model_fit.py`` and ``tests/test_spectrum.py`` test the fitting functions and the
spectrum script with known answers, in both orders wherever a worst is picked, and with garbled
inputs. ``tests/test_model_sv.py`` runs the model in Icarus against its own equations: the settling
of a step, the transfer, start-up and enable, a short sample phase, run held low and the seeded
noise.

The planted fault ``tests/faults/s6_phase.patch`` drives S6, the switch of the reset-only 8 pF
across Cc, from phi2, so that the 8 pF stays across Cc in the amplify phase. The fitted τ grows
about threefold, and in the CI sign-off of commit 02c1e9c the fault's copy failed model_step_rise
with 641.6 ns against 400 ns at tt.

What the model leaves out
-------------------------

- The slow recovery of the second stage after a large rising step, which makes the transistors'
  rise slower than one pole from the knee. The model's rising step is 2% to 10% fast.
- Ringing and overshoot. The falling knee stands for the small overshoot of the stage's falling
  frame as an equivalent error that settles with one pole, which holds for the 1.0 V step because
  the falling settle barely depends on the frame's size.
- Partial bias. A sample is either right or not amplified, with no error that shrinks as the
  bias settles.
- The reset loop's own settling in a sample phase cut short. Only the plates are modelled there.
- Noise correlated between samples, such as flicker noise, and the noise at corners where the
  noise bench prints no figure.
- Droop of the held array, kickback of the ADC, and nonlinearity beyond the cubic over 0.3 V to
  1.5 V.
- The dead time is applied to every move, small ones too.
