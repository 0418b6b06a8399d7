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
The defaults are the fit at tt of the run named under Results, with the noise figure of the
noise bench at ss_hot.

=====================================  ===========  ===========================================
Plusargs                               Unit         Fitted from
=====================================  ===========  ===========================================
sr_rise, sr_fall (SR)                  V/us         slew run, ``benches/slew.py``
dead_rise, dead_fall (t\ :sub:`d`)     ns           slew run, steepest point
knee_rise, knee_fall (e\ :sub:`k`)     V            slew run, end of the slew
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
step        the step bench's deck as it is                   the transistors' settling times
==========  ===============================================  ======================================

- SR is the slew script's own figure. In each 1 V step of the slew run the slew line through the
  steepest point of the output (slope smoothed over 2 ns) starts t\ :sub:`d` after the edge. The
  slew ends where the smoothed slope falls within 5% of that of the single pole (the error over τ), and the
  error there is e\ :sub:`k`. A step that passes its final value first ends its slew there, and
  its largest excursion beyond it in the next 100 ns is e\ :sub:`k`.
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
the comparison only, and no parameter is taken from it.

Results
-------

Each column is ``signoff sim signoff/baoslew.toml model --corner CORNER --samples 0`` at commit
f028f85, ota_core extracted and the other cells schematic. The specification holds the model
within 15% of the transistors at typical, and the row model_settle is judged at tt only. The rows
model_step_rise and model_step_fall hold the model's own settling to the specification's 400 ns
at tt.

=============================  =======  =======  =======  =======  =======
Figure                         tt       ss_hot   ss_cold  ff_cold  ff_hot
=============================  =======  =======  =======  =======  =======
sr_rise (V/us)                 105.9    96.7     68.5     126.5    79.8
sr_fall (V/us)                 263.6    242.4    277.4    242.2    209.9
dead_rise (ns)                 8.22     9.50     7.86     7.12     9.32
dead_fall (ns)                 5.93     6.40     5.71     4.69     5.49
knee_rise (mV)                 217.0    507.0    158.9    184.1    623.7
knee_fall (mV)                 11.7     12.4     29.0     18.8     152.5
tau (ns)                       28.14    35.73    27.74    21.56    29.48
gain                           1.9959   1.9963   1.9961   1.9952   1.9941
offset (mV)                    1.40     1.04     1.07     1.88     1.25
curve3 (1/V²)                  -0.0017  -0.0020  0.0012   -0.0013  -0.0074
track_tau (ns)                 2.385    3.273    2.882    1.845    2.295
track_slope (ns/V)             0.756    0.989    1.279    0.455    0.496
track_curve (ns/V²)            0.703    -0.291   -3.622   0.479    0.706
share                          0.669    0.509    0.499    0.767    0.686
reset_level (V)                0.6003   0.5991   0.6006   0.6012   0.5995
track_on (ns)                  5.24     7.29     6.28     3.84     5.66
track_off (ns)                 0.48     0.62     0.61     0.39     0.44
startup (ns)                   977      1208     1033     756      892
transistors, rise (ns)         198.7    269.6    195.7    149.5    250.2
model, rise (ns)               190.5    268.2    184.8    143.7    228.2
transistors, fall (ns)         96.8     146.0    142.8    69.9     163.8
model, fall (ns)               101.5    130.9    126.7    88.4     181.3
settle_error_pct               4.85     10.35    11.26    26.34    10.69
=============================  =======  =======  =======  =======  =======

The model holds within 15% at tt, ss_hot, ss_cold and ff_hot. At ff_cold its falling step is 26%
slower than the transistors' (the failure note on the model's falling step at ff_cold). Each run
took about 70 s on one core. The largest static residual of the cubic was 55 uV (ss_cold).

The start-up times lie between 0.76 us and 1.21 us, which baoslew_ctrl covers with its four held
frames.

Spectra
-------

``make model-spectra`` fits the model at each corner with the same code and headers written as the
sweeps write them, then records from the model a 4096-point coherent record of a 1.2 Vpp output
at 449/4096 MHz, next to the thd bench's 7/64 MHz, and THD against input frequency at n/64 MHz plus
one cycle for odd n up to 31. ``model/spectrum.py`` computes SNDR, THD (harmonics 2 to 9, folded),
SFDR and ENOB from the samples. The THD sweep uses the noiseless samples. The figures are written
to build/model/spectra.txt and build/model/thd_frequency.txt, and ``doc/plots/plot_model.py`` (matplotlib)
draws the plots below.

The noise bench prints noise_uv only at ss_hot (212.0 uV) and ff_hot (252.9 uV). At tt, ss_cold and
ff_cold its reset term keeps 1.0% to 1.7% of its power in the top decade of its sweep, so it
prints no total, and the spectra at those corners carry the ss_hot figure. Note that noise_uv is an
estimate from .noise and kT/C, and the spectra's SNDR is no more than that.

The figures below are from ``make model-spectra`` at commit f028f85.

=====================================  =======  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold  ff_hot
=====================================  =======  =======  =======  =======  =======
noise per sample (uV rms)              212.0    212.0    212.0    212.0    252.9
SNDR (dB)                              66.0     65.7     65.7     66.0     64.4
ENOB                                   10.67    10.63    10.62    10.68    10.41
THD, with noise (dB)                   -83.5    -76.9    -76.5    -84.3    -79.2
SFDR (dB)                              84.7     77.0     77.1     85.4     81.8
=====================================  =======  =======  =======  =======  =======

THD of the noiseless samples against input frequency, with the thd bench's 64-point figures on
transistors from the sweep of the switch note's section on THD against input frequency (commit
52eeb84, ota_core extracted) beside them:

====================  ===============  ===============  ===============  ===============  ===============
Input (MHz)           tt               ss_hot           ss_cold          ff_cold          ff_hot
====================  ===============  ===============  ===============  ===============  ===============
65/4096               -92.9            -78.9            -81.6            -85.9            -79.7
193/4096              -88.2            -78.3            -79.9            -85.3            -79.6
449/4096 (7/64)       -81.8 / -79.6    -76.3 / -76.5    -75.7 / -72.7    -83.2 / -82.1    -78.8 / -78.4
705/4096              -78.1            -74.1            -72.4            -81.0            -77.6
961/4096 (15/64)      -75.4 / -74.1    -72.1 / -70.5    -70.0 / -66.2    -79.0 / -78.6    -76.3 / -75.5
1217/4096             -73.4            -70.4            -68.0            -77.2            -75.1
1473/4096 (23/64)     -71.7 / -70.4    -69.0 / -67.1    -66.4 / -62.5    -75.8 / -76.0    -74.0 / -73.0
1729/4096             -70.4            -67.7            -65.1            -74.5            -72.9
1985/4096 (31/64)     -69.2 / -67.9    -66.6 / -64.3    -63.9 / -59.9    -73.4 / -73.8    -71.9 / -70.6
====================  ===============  ===============  ===============  ===============  ===============

Where two figures are given, the first is the model's and the second the transistors'.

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
across Cc, from phi2. On a copy of commit 0f650c3 with the patch applied, ``signoff sim
signoff/baoslew.toml model --corner tt --samples 0`` fitted τ = 89.0 ns and gave the model's own
settling of 542 ns rising and 604 ns falling, so model_step_rise and model_step_fall failed, and
settle_error_pct of 53% failed model_settle as well (transistors 1153 ns and 442 ns). The fault
has not been run through ``signoff run``.

What the model leaves out
-------------------------

- The slow recovery of the second stage after a large rising step, which makes the transistors'
  rise slower than one pole from the knee. The model's rising step is 1% to 9% fast.
- Ringing and overshoot. The falling knee is the overshoot of the slew run's 1 V step, in which
  the amplifier's own output moves by 1 V, while in a sampled frame it moves from the reset level
  only. At ff_cold and ff_hot the model's falling step is therefore slow.
- Partial bias. A sample is either right or not amplified, with no error that shrinks as the
  bias settles.
- The reset loop's own settling in a sample phase cut short. Only the plates are modelled there.
- Noise correlated between samples, such as flicker noise, and the noise at corners where the
  noise bench prints no figure.
- Droop of the held array, kickback of the ADC, and nonlinearity beyond the cubic over 0.3 V to
  1.5 V.
- The dead time is applied to every move, small ones too.
