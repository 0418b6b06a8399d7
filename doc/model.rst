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
cell was widened, with the noise figure of the noise bench at ss_hot. A testbench that needs a
corner's figures passes them as plusargs, as the model bench, the logic bench and ``make
model-spectra`` do.

Each fitted parameter comes from one block run of the stage at the corner, never from the step
bench's deck, which the model is judged on. The runs are described under Fitting.

=====================================  ===========  ===================  ====================================================
Plusargs                               Unit         Run                  How
=====================================  ===========  ===================  ====================================================
sr_rise, sr_fall (SR)                  V/us         slew                 ``benches/slew.py``: steepest slope over 100 mV
                                                                         between 20% and 80% of each 1 V step
dead_rise, dead_fall (t\ :sub:`d`)     ns           slew                 the slew line through the steepest point of each
                                                                         step meets the step's start t\ :sub:`d` after the edge
knee_rise (e\ :sub:`k`)                V            slew                 solved from the rising step's settling time
                                                                         (knee equation below)
knee_fall (e\ :sub:`k`)                V            array                solved from the array's falling settling time, with
                                                                         SR and t\ :sub:`d` of the slew run's falling step
tau (τ)                                ns           small step           line through the log of the error of each 10 mV step
                                                                         from 30% to 3%, mean of rise and fall
gain, offset, curve2, curve3           1, V, 1/V,   transfer             least-squares cubic in u through the mean of each
                                       1/V²                              level's two samples
track_tau, track_slope, track_curve    ns, ns/V,    transfer             quadratic in v − 0.9 V through each level's lag, the
                                       ns/V²                             difference of its two samples over g and the rates
track_centre                           V            none                 fixed at 0.9 V
share (k)                              1            transfer             median over the frames of the array's move 2 ns
                                                                         after track rises, over its distance to v\ :sub:`r`
reset_level (v\ :sub:`r`)              V            small step           mean of out over the last 20 ns of the held sample
                                                                         phase
track_on, track_off                    ns           transfer             medians of the delays from the clock's edges to
                                                                         track's
startup                                ns           small step           from en's rise to the last time out lies 0.2 mV
                                                                         from v\ :sub:`r`
noise                                  V rms        noise bench          noise_uv, in make model-spectra only
seed, step                             1, ns        none                 set by the testbench (step is the output update
                                                                         while track is high)
=====================================  ===========  ===================  ====================================================

Fitting
-------

``model/fit.py`` runs at the corner that signoff gives it. It writes its own decks from the
benches' decks, which include $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the stage composition, and
simulates each in a folder of its own under $SIGNOFF_DIR. The network has a gain of two only, so
at any other gain (SIGNOFF_GAIN) the script stops before it simulates anything and prints nothing.

==========  ==================================================  ===================================
Run         Deck                                                Gives
==========  ==================================================  ===================================
slew        the slew bench's deck as it is                      SR, t\ :sub:`d`, rising e\ :sub:`k`
small step  the slew deck with 10 mV steps of vref at 3 us      τ, v\ :sub:`r`, start-up
            and 4.5 us, the clock held low until 2 us
transfer    the thd bench's deck with vin ramping at            g, V\ :sub:`os`, c\ :sub:`2`,
            ±1 V/us through 0.6 V to 1.2 V in 0.1 V steps,      c\ :sub:`3`, τ\ :sub:`t`, k,
            one level a frame, each level up then down          T\ :sub:`on`, T\ :sub:`off`
array       the slew deck with the step deck's ADC stand-in     falling e\ :sub:`k`
            in place of its 2 pF, driven by a track of its
            own (below)
step        the step bench's deck as it is                      the transistors' settling times,
                                                                for the comparison alone
==========  ==================================================  ===================================

The knee of each direction is the one with which the model's own move settles a block run's step
when the transistors' step does. A move of size S from rest settles in

    T(e\ :sub:`k`) = t\ :sub:`d` + (S − e\ :sub:`k`)/SR + τ ln(e\ :sub:`k`/0.5 mV),

which grows with e\ :sub:`k` for every knee below τ·SR, so e\ :sub:`k` is found by bisection
between 0.5 mV and the smaller of S and τ·SR. A step that settles sooner than T(0.5 mV) gets the
0.5 mV knee, and one slower than a single pole from its start gets the largest knee, the model's
slowest move, with a note on stderr, so that the model's own settling and its error against the
transistors show the miss. The settling time is
measured as the step bench measures it, to ±0.5 mV of the mean of the window's last 50 ns. The
knee thereby holds what the slew rate and the single pole leave out: the slow recovery of the
second stage after a large rising step, the tail current's fall as the boost releases, and any
overshoot.

- The rising knee comes from the slew run's rising 1 V step, S being that step and the settling
  time running from the edge of vref.
- The slew run's falling step, 1 V with 2 pF directly on out, overshoots by up to 28 mV (ff_hot)
  where the stage's falling frame overshoots by 6 mV, because in a sampled frame the array's
  charge sets most of the fall. The falling knee is therefore taken from the array run. Its
  network is held static as in the slew run, with the ADC stand-in of the step deck on out and
  its switch driven by the bench. The array tracks out at 1.4 V and is released, out is taken to
  the reset level v\ :sub:`r` (vref at 1.8 V − v\ :sub:`r`), and at 3.5 us vref steps to 1.4 V,
  which aims out at 0.4 V, as the array's switch closes. Since phi2 and track rise together, this
  joins the array at the moment the bottom plate of Cs steps, as in a frame. Cs and Cf are equal,
  so the step of vref by out's own move moves x as the frame's switching of both bottom plates
  does. S is the move that the model makes in a frame from that array level,
  v\ :sub:`a` + k(v\ :sub:`r` − v\ :sub:`a`) to the final value, and the settling time runs from
  the join. The slew run's falling knee is printed beside it (knee_fall_slew_mv).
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
reads from the PWL sources of ``benches/step.sp`` (their {...} expressions are evaluated from the
deck's .param lines). Its noiseless waveform is measured with the step script's own function, so
both settling times have one definition. The bench prints the fitted parameters, the settling
times of the block runs, both pairs of settling times and

    settle_error_pct = 100 × max over rise and fall of abs(model − transistors) / transistors.

It prints nothing and exits non-zero when a simulation or a fit fails. The step run is used for
the comparison only, and no parameter is taken from it. ``fit.py --fit-only --parameters FILE``
runs the block runs alone and writes the parameters, which is how the logic bench gets them.

Results
-------

Each column is the model bench on the schematic of every cell, ``signoff sim signoff/baoslew.toml
model --corner C --schematic --samples 0``, at the commit of this note. The drawn ota_core did
not yet match the revised first stage, so no column is extracted. The specification holds the
model within 15% of the transistors at typical, and the row model_settle is judged at tt. The
stretch row model_settle_corners prints the same figure at every corner against 15% and gates
nothing. The rows model_step_rise and model_step_fall hold the model's own settling to the
specification's 400 ns at tt.

===============================  =======  =======  =======  =======  =======
Figure                           tt       ss_hot   ss_cold  ff_hot   fs_hot
===============================  =======  =======  =======  =======  =======
sr_rise (V/us)                   98.1     92.6     81.8     108.3    112.3
sr_fall (V/us)                   277.3    264.8    277.8    225.2    239.7
dead_rise (ns)                   8.41     9.09     9.21     7.28     8.13
dead_fall (ns)                   5.01     5.78     4.76     5.01     5.16
knee_rise (mV)                   242.5    325.1    194.4    356.5    585.7
knee_fall (mV)                   34.2     37.7     53.8     10.3     6.8
knee_fall of the slew run (mV)   26.4     31.9     69.1     114.0    38.7
slew run, rise (ns)              175.4    228.9    174.4    176.8    219.3
slew run, fall (ns)              110.7    145.8    136.5    144.1    136.9
array run, fall (ns)             115.3    149.7    128.5    82.2     84.0
tau (ns)                         25.76    32.80    26.04    24.90    29.37
gain                             1.9988   1.9989   1.9986   1.9985   1.9983
offset (mV)                      1.87     1.44     1.44     1.94     1.53
curve3 (1/V²)                    -0.0020  -0.0024  0.0009   -0.0043  -0.0035
track_tau (ns)                   2.344    3.204    2.858    2.170    2.743
track_slope (ns/V)               0.759    0.995    1.279    0.507    0.608
track_curve (ns/V²)              0.696    -0.285   -3.635   0.709    -0.219
share                            0.694    0.518    0.528    0.708    0.620
reset_level (V)                  0.6025   0.6018   0.6024   0.6026   0.6024
track_on (ns)                    5.23     7.28     6.27     5.66     6.43
track_off (ns)                   0.48     0.62     0.61     0.43     0.54
startup (ns)                     916      1147     957      839      1001
transistors, rise (ns)           180.3    234.7    183.9    180.2    220.4
model, rise (ns)                 179.2    235.1    179.4    181.2    224.7
transistors, fall (ns)           121.5    158.3    138.8    93.3     89.3
model, fall (ns)                 120.5    157.0    134.8    88.0     90.4
settle_error_pct                 0.77     0.83     2.88     5.71     1.99
===============================  =======  =======  =======  =======  =======

The model holds within 1% at tt and within 5.7% at every corner, at worst at ff_hot, where its
falling step is fast. There the array run settles 5.4 ns sooner after the join than the stage's
frame does. Each corner's run took about
1.5 minutes on one core. The start-up times lie between 0.84 us and 1.15 us, which baoslew_ctrl
covers with its four held frames.

Spectra
-------

``make model-spectra`` fits the model at each corner with the same code and headers written as the
sweeps write them, then records from the model a 4096-point coherent record of a 1.2 Vpp output
at 449/4096 MHz, next to the thd bench's 7/64 MHz, and THD against input frequency at n/64 MHz plus
one cycle for odd n up to 31. ``model/spectrum.py`` computes SNDR, THD (harmonics 2 to 9, folded),
SFDR and ENOB from the samples. The THD sweep uses the noiseless samples. The figures are written
to build/model/spectra.txt and build/model/thd_frequency.txt, and ``doc/plots/plot_model.py`` (matplotlib)
draws the plots below.

At commit 02c1e9c the noise bench printed noise_uv at ss_hot (214.7 uV), ss_cold (152.9 uV) and
ff_hot (257.4 uV) only, because at tt and ff_cold its reset term had not rolled off by 100 GHz, so
the spectra below carry the ss_hot figure at those two corners. The bench now integrates both
terms to 100 THz and prints a total at every corner (the failure note on the noise bench). Note
that noise_uv is an estimate from .noise and kT/C, and the spectra's SNDR is no more than that.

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
inputs. The knee is solved back from steps of the model's own shape, with and without a swing
past the final value, and the array run's deck and measurement are checked on a known move.
The deck expressions, the stop at another gain and ``--fit-only`` have their own cases. ``tests/test_model_sv.py`` runs the model in Icarus against its own equations: the settling
of a step, the transfer, start-up and enable, a short sample phase, run held low and the seeded
noise.

The planted fault ``tests/faults/s6_phase.patch`` drives S6, the switch of the reset-only 8 pF
across Cc, from phi2, so that the 8 pF stays across Cc in the amplify phase. The loop's τ grows
about threefold (84.0 ns at tt), and the slew run's rising step then settles in 1130.9 ns, more
slowly than one pole from its start. The fit then takes the largest knee, and the model's own
rising step, a single pole of that τ from nearly the whole step, settles in far more than 400 ns,
which fails model_step_rise (the faults check of signoff, CI sign-off of commit e7ad059).

What the model leaves out
-------------------------

- The shape of the move between the end of the slew and the last 0.5 mV. The slow recovery of
  the second stage after a large rising step, the release of the tail's boost and any overshoot
  are held only as a knee that settles with one pole in the same time. The knees come from steps
  of 1.0 V at the output, so smaller moves are given too large an error. A scratch run of the
  array network at tt, with the array joining 5.3 ns after the step, fell from 1.2 V to 0.6 V in
  88.8 ns against 116.1 ns from 1.4 V to 0.4 V.
- Ringing and overshoot as such. The model's output approaches its target from one side.
- Partial bias. A sample is either right or not amplified, with no error that shrinks as the
  bias settles.
- The reset loop's own settling in a sample phase cut short. Only the plates are modelled there.
- Noise correlated between samples, such as flicker noise, and the noise at corners where the
  noise bench prints no figure.
- Droop of the held array, kickback of the ADC, and nonlinearity beyond the cubic over 0.3 V to
  1.5 V.
- The dead time is applied to every move, small ones too.
