baoslew datasheet
=================

baoslew is a switched-capacitor sample-and-amplify stage with a gain of two for the sky130 process.
It takes cell-voltage and current-sense samples at 1 MS/s and drives the 2 pF input of a 12-bit SAR
ADC with 2 vin - vref, settled to 0.5 mV within each 400 ns amplify phase.

Its amplifier is a two-stage Miller OTA that is class A at rest. An adaptive-bias cell senses the
difference between the currents of a replica of the input pair and raises the first-stage tail and
the second-stage source together while the pair is unbalanced. A 1.0 V step therefore slews at
five to six times the rate that the quiescent tail allows, and the linear settling that follows is
class A again. The stage draws about 250 uA at rest.

Block diagram
-------------

::

     en -----+--------------------------------+
     clk ---+|                                |       vdd  vdd_tail  vss  ibias
            ||                                |        |      |       |     |
      +-----vv--------+                   +---v--------v------+-------v-----v---+
      | baoslew_ctrl  |--> valid          |          bias (cascoded)            |
      +---+-------+---+                   +------------------+------------------+
          | clk   | run                                      | vbp vbn
      +---v-------v---+                                      v
      |    clkgen     | phi1 phi1e phi2 track   +---------------------------+
      | non-overlap,  |---> gates of S1 to S5   | ota_core: ota + abias     |
      | switch drivers|     and the ADC switch  |                           |
      +---------------+                         |                           |
 vin --[S1]--+-- Cs --+                         |                           |
 vref --[S3]-+        +---- x ----------------->| inn                   out |--+--> out
 vin --[S2]--+-- Cf --+                         | inp = vcm                 |  |
 out --[S4]--+        +---[S5, phi1e]-----------------------------------------+--+

Cs and Cf are 1 pF MIM capacitors. In the sample phase (clk low) both take vin on their bottom
plates while S5 holds the amplifier in unity gain, so the amplifier's offset is stored on them. S5
opens first, then S1 and S2. In the amplify phase (clk high) Cs goes to vref and Cf closes around
the amplifier, and the output settles to 2 vin - vref with the offset cancelled to first order.
During the sample phase only, 8 pF across Cc and 8 pF on the output are switched in, which lowers
the noise that S5 leaves on x. The sequencer holds the sample phase and valid low after en rises
until the bias has settled.

Pins
----

=========  =========  ===================  =============================================================================================
Pin        Direction  Range                Use
=========  =========  ===================  =============================================================================================
vdd        supply     1.71 to 1.89 V       everything but the first-stage tail
vdd_tail   supply     equal to vdd         first-stage tail only, joined to vdd at the chip
vss        ground     0 V
ibias      input      10 uA into the pin   bias reference, from a current source
en         input      CMOS 1.8 V           enable, active high, asynchronous
clk        input      1 MHz                frame clock, high for the 400 ns amplify phase
vin        input      0.6 to 1.2 V         signal
vref       input      0.9 V                output midscale, taken by Cs in the amplify phase
vcm        input      0.6 V                amplifier input common mode
out        output     0.3 to 1.5 V         settled while track is high, near vcm in the sample phase
track      output     CMOS 1.8 V           sampling clock of the ADC's input switch
valid      output     CMOS 1.8 V           high once the samples are good, low from the fall of a drop of en of at least 400 ns (Timing)
=========  =========  ===================  =============================================================================================

Operating conditions
--------------------

=================================  ==========================================================
Condition                          Value
=================================  ==========================================================
supply vdd, vdd_tail               1.71 V to 1.89 V, equal
temperature                        -40 C to 125 C
bias current into ibias            10 uA
vcm, vref                          0.6 V through 1 kOhm, 0.9 V through 100 Ohm
vin                                0.6 V to 1.2 V through 1 kOhm
clk, en                            0 V to vdd through 500 Ohm, 0.5 ns edges
load                               2 pF behind the ADC's switch (four tgate units on track)
=================================  ==========================================================

The source impedances and the load are those of every testbench. Corners are tt (1.8 V, 27 C),
ss_hot (1.71 V, 125 C), ss_cold (1.71 V, -40 C), ff_hot (1.71 V, 125 C) and fs_hot (1.71 V,
125 C, the kit's fs models, which move the nmos slow and the pmos fast), with the resistors and
capacitors moved with the process (high at ss, low at ff, nominal at fs). The step rows also run at
1.89 V at every corner.

The tail's swing kicks vcm through the input pair's gate capacitance, so vcm's source resistance
bears on settling. ``make sweep-vcm-source`` runs the step at ss_hot with vcm behind 1 Ohm to
30 kOhm (commit 33b0308, extracted core): settling stays within 225 ns rising and 155 ns falling
up to 10 kOhm, and at 30 kOhm the falling step takes 254 ns. vcm should be driven
from 10 kOhm or less, or decoupled to that impedance at the frame rate.

Timing
------

=====================================================  ==========================================
Interval                                               Value
=====================================================  ==========================================
frame, amplify phase (clk high)                        1000 ns, 400 ns
gap between phi1 and phi2, each edge                   2.28 to 4.60 ns over the corners
phi1e ahead of phi1, track ahead of phi2               1.07 to 2.11 ns with mismatch
track after the clock's rise, after its fall           3.8 to 7.3 ns, 0.4 to 0.6 ns
en rise to valid rise                                  the 7th rising clock edge after en is seen,
                                                       6 to 7 us
en rise to the first sample taken with valid high      6.40 to 7.20 us over the corners
                                                       and en offsets
en fall to valid and run low                           0.47 ns at tt (make ctrl-check, 4fe5101)
=====================================================  ==========================================

The phase timing is from ``make sweep-clkgen`` (the clock generator note). The track delays are
the model's fit at the five corners (the model note). valid rises on a rising edge of clk, so the
first amplify phase with valid high is a whole one, and the sample that the ADC takes at the end
of it is the first good one.

en must be held low while vdd ramps and until vdd is within its range, and must never be tied
high. The sequencer is cleared only by en low, so a stage powered up with en high could assert
valid before its bias has settled. A drop of en that holds it low for at least 400 ns clears the
sequencer at once, holds the stage in its sample phase and restarts the count when en rises again
(the function bench's drop in a sample phase, at every corner, CI e7ad059). A shorter drop can
clear only part of the sequencer. A 1 ns drop at ss_cold has been seen to fail this way: it cleared
run but not valid, so valid stayed high over a cut amplify phase. That run, a triangle of en 50 ns
into an amplify phase on the whole stage with the sequencer's kit-cell netlist, was made outside
the benches and CI.

Electrical characteristics
--------------------------

Each row gives the least, typical (tt) and greatest value over the five corners, at 1.71 V and at
1.89 V where the row says so, or over the ten mismatch samples at tt, ss_hot, ss_cold and fs_hot
where the row says mismatch (the three-sigma rows give the mean less and plus three standard
deviations). Every transistor figure simulates ota_core as the extraction of its drawn layout
(capacitance only) and the other cells as schematic transistors with the kit's junction areas and
estimated wire loads. The sequencer runs as kit standard cells from the stock flow's synthesis in
the function bench. The run of every figure is the CI sign-off of commit e7ad059 (``signoff run
signoff/baoslew.toml`` by ``.ci/run`` in a clean clone, SIGNOFF OPEN), named CI e7ad059 below.
The rows of boost and quiescent current under mismatch are missed (the README). The logic and flow
rows have no process corner. A row marked stretch gates nothing.

=========================================================  ========  ==============  =======  ====  ============  =========================================================  ==========
Parameter                                                  Min       Typ             Max      Unit  Limit         Source                                                     Run
=========================================================  ========  ==============  =======  ====  ============  =========================================================  ==========
settling, rising 1.0 V step, 0.5 mV                        162.8     171.5           223.7    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
settling, falling 1.0 V step, 0.5 mV                       73.73     114.9           149.6    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
settling, rising step, 0.25 mV (stretch)                   171.7     181.4           236.6    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
settling, falling step, 0.25 mV (stretch)                  86.88     129             168.1    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
slew rate, rising                                          65.71     76.94           91.23    V/us  at least 40   extracted ota_core, other cells schematic                  CI e7ad059
slew rate, falling                                         201.3     235.7           235.7    V/us  at least 40   extracted ota_core, other cells schematic                  CI e7ad059
overshoot, rising step                                     0.01246   0.01514         0.02267  %     at most 5     extracted ota_core, other cells schematic                  CI e7ad059
overshoot, falling step                                    0.003183  0.004683        1.406    %     at most 5     extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, rising step                      5.494     5.961           6.575          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, falling step                     5.814     6.509           7.046          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
settling, rising step, 1.89 V                              158.5     169.5           218.5    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
settling, falling step, 1.89 V                             69.35     112.8           146.1    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
overshoot, rising step, 1.89 V                             0.01245   0.01501         0.02051  %     at most 5     extracted ota_core, other cells schematic                  CI e7ad059
overshoot, falling step, 1.89 V                            0.003434  0.004439        1.741    %     at most 5     extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, rising step, 1.89 V              6.019     6.166           6.89           at least 4    extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, falling step, 1.89 V             6.439     6.772           7.369          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
quiescent supply current                                   259.5     259.5           259.5    uA    at most 280   extracted ota_core, other cells schematic                  CI e7ad059
phase margin, amplify phase                                82.31     86.38           89.36    deg   at least 55   extracted ota_core, other cells schematic                  CI e7ad059
phase margin, reset phase                                  78.01     82.58           84.49    deg   at least 55   extracted ota_core, other cells schematic                  CI e7ad059
THD of the held value, 1.2 Vpp output, 64 samples          -78.75    -78.75          -72.46   dB    at most -66   extracted ota_core, other cells schematic                  CI e7ad059
THD of the held value at tt (stretch)                      -78.75    -78.75          -78.75   dB    at most -72   extracted ota_core, other cells schematic                  CI e7ad059
output noise at ss_hot (estimate)                          211.8                     211.8    uV    at most 250   extracted ota_core, other cells schematic                  CI e7ad059
gain from held samples                                     1.997     1.998           1.998          1.98 to 2.02  extracted ota_core, other cells schematic                  CI e7ad059
gain from held samples at tt                               1.998     1.998           1.998          1.98 to 2.02  extracted ota_core, other cells schematic                  CI e7ad059
start-up, en to first good sample                          7.2       7.2             7.2      us    at most 10    extracted ota_core, other cells schematic                  CI e7ad059
untrimmed offset at midscale, mean and 3 sigma             1.062     1.062 to 1.375  1.375    mV    reported      extracted ota_core, other cells schematic                  CI e7ad059
model against transistors, settling                        1.655     1.655           1.655    %     at most 15    model against extracted ota_core, other cells schematic    CI e7ad059
model against transistors, every corner (stretch)          0.7597    1.655           3.67     %     at most 15    model against extracted ota_core, other cells schematic    CI e7ad059
model's own settling, rising 1.0 V step                    168.8     168.8           168.8    ns    at most 400   model fitted to extracted ota_core, other cells schematic  CI e7ad059
model's own settling, falling 1.0 V step                   113       113             113      ns    at most 400   model fitted to extracted ota_core, other cells schematic  CI e7ad059
sequencer bench around the model, failures                 0         0               0              0             RTL and model in Icarus                                    CI e7ad059
sequencer reset test, unknown outputs                      0         0               0              0             RTL and routed gates in Icarus                             CI e7ad059
sequencer setup slack, slow and fast                       297.8     297.8           297.8    ns    at least 0    routed gates                                               CI e7ad059
sequencer hold slack, slow and fast                        0.1757    0.1757          0.1757   ns    at least 0    routed gates                                               CI e7ad059
sequencer violations after routing                         0         0               0              0             routed gates                                               CI e7ad059
sequencer slew, capacitance and fanout violations          0         0               0              0             routed gates                                               CI e7ad059
settling, rising step, mismatch                            116.3     116.3 to 176.8  232      ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
settling, falling step, mismatch                           29.72     29.72 to 140.5  178      ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, rising step, mismatch            3.182     3.499 to 6.454  7.289          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, falling step, mismatch           3.883     4.53 to 7.164   7.379          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
settling, rising step, mean plus 3 sigma                   111.2     111.2 to 217.1  269.7    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
settling, falling step, mean plus 3 sigma                  12.53     14.11 to 195.5  242.2    ns    at most 400   extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, rising step, mean less 3 sigma   2.876     3.14 to 8.114   8.917          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
peak over quiescent tail, falling step, mean less 3 sigma  2.833     3.604 to 8.232  8.634          at least 4    extracted ota_core, other cells schematic                  CI e7ad059
overshoot, falling step, 1.89 V, mismatch                  0.004348                  2.635    %     at most 5     extracted ota_core, other cells schematic                  CI e7ad059
quiescent supply current, mismatch                         252.2     252.2 to 301.3  301.3    uA    at most 280   extracted ota_core, other cells schematic                  CI e7ad059
=========================================================  ========  ==============  =======  ====  ============  =========================================================  ==========

The figures are defined in the project's testbench notes. The settling time runs from the clock's
rise to the last time the ADC node leaves 0.5 mV of its final value, with the array holding the
previous sample (0.4 V before a rising step, 1.4 V before a falling one). The slew rate is measured
in a block bench with 2 pF directly on out, because on a falling step in the stage the array's
charge sharing sets most of the fall. It is read as the steepest slope over any 100 mV between 20%
and 80% of the step, which is the peak rate; the mean slope from 20% to 80% is lower. The tail
boost is the peak of a 2 ns running mean of the vdd_tail current over its idle mean. The phase
margins are found by double injection at the amplifier output with the real switches of each
phase. THD is of 64 coherent samples of a 1.2 Vpp output at 7/64 MHz, harmonics 2 to 9. Gain,
THD and offset read the value that the ADC holds: the stand-in samples on the bottom plate of its
2 pF array, its top plate released by the clock's fall ahead of track's, and the held value is the
charge on the floating top plate 10 ns after track falls, referred back to the array's input. The
value on the node at the instant is printed beside it (thd_instant_db, gain_instant,
offset_instant_mv).

The noise row is held at slow and 125 C (ss_hot) only. The noise bench run at every corner on the
circuits of the sign-off (``signoff sim signoff/baoslew.toml noise --corner
tt,ss_hot,ss_cold,ff_hot,fs_hot --samples 0`` on commit 2e0fee4, extracted core) gives 192.8 uV at
tt, 211.8 uV at ss_hot, 153.1 uV at ss_cold, 246.9 uV at ff_hot and 227.7 uV at fs_hot, so the
estimate stays under the 250 uV of the specification at every corner, with the least margin at
fast and hot. The bench checks that each density has rolled off by the top of its sweep. The
quiescent current is specified and simulated at tt.

The boost under mismatch misses its rows (the README and the adaptive-bias note): a few dies in a
hundred rest with the falling boost device on, and draw 40 to 50 uA more than the others.

Offset
------

There is no trim. The output offset at midscale (the held sample at vin = vref, less vref) is
1.06 to 1.38 mV at tt as the mean less and plus three standard deviations of ten mismatch samples
(CI e7ad059). The nominal held offset read by the step bench is 0.93 to 1.37 mV over the corners
(0.93 mV at ss_cold, 1.24 mV at tt, 1.37 mV at ff_hot, CI e7ad059), and the value on the node at
the sampling instant is 0.2 to 0.4 mV higher, the pedestal of the array's own switch. The
amplifier's own offset is stored on the capacitors, and what remains is mostly the channel charge
that S5 leaves on x beyond what its half-width dummy takes back (the failure note on the offset
from S5). It is the same for every sample, so a gain and offset calibration of the ADC path
removes it together with the gain error of 0.10 to 0.14% (held gain 1.9973 to 1.9981).

Model
-----

``model/baoslew_model.sv`` is a real-number SystemVerilog model of the stage. Per sample it moves
the ADC node by a dead time, a slew at the rising or falling rate down to a knee, and one pole,
towards a static transfer of gain, offset and a cubic term, with the bottom plates tracking vin
through a level-dependent time constant, the array sharing its charge with the output when track
rises, and seeded Gaussian noise of the noise figure's rms. The model bench fits it at each corner
from block runs of the slew network, 10 mV steps, a slow vin ramp and the ADC array joining the
static network, and compares its settling of the 1.0 V steps with the transistors' step bench,
from which no parameter is taken. In CI e7ad059 it agreed with the transistors within 1.7% at tt
(model 168.8 ns rising and 113.0 ns falling against 171.5 ns and 114.9 ns) and within 3.7% at
every corner (ss_cold). Its parameters per corner, where each comes from,
and what it leaves out are in the model note.

Typical curves
--------------

.. image:: plots/step_tt.png

Rising and falling 1.0 V steps at tt with the first-stage tail current, from the step run at tt of
CI e7ad059.

.. image:: plots/model_thd_frequency.png

THD against input frequency from the model at every corner (noiseless samples, 4096 points,
``make model-spectra`` at commit 02c1e9c, before the first stage was designed for fs_hot; not
rerun since). The thd bench's 64-point transistor figures from the
sweep at commit 52eeb84 lie within 2.3 dB of the model at every corner but ss_cold, where the
transistors are 3 to 4 dB worse (-59.9 dB at 31/64 MHz against the model's -63.9 dB). THD stays
below the specification's -66 dB at 7/64 MHz at every corner, and rises with frequency because the
sampling switches track vin with a signal-dependent resistance.

.. image:: plots/model_spectrum_tt.png

4096-point coherent spectrum of a 1.2 Vpp output at 449/4096 MHz from the model at tt, with noise
(``make model-spectra`` at commit 02c1e9c): SNDR 65.9 dB, THD -83.5 dB, SFDR 84.7 dB, 10.66 ENOB.
Over the corners SNDR lies between 64.3 dB (ff_hot) and 68.2 dB (ss_cold). The SNDR rests on the
noise estimate below.

.. image:: plots/noise_ss_hot.png

Output noise densities at ss_hot of the two terms of the noise estimate: the reset term, the noise
of the charge held on x when S5 opens referred to the output, and the amplify term, on the ADC
array in the amplify phase. The dotted curves are the share of the bench's own source resistors,
which is left out of the figure. From the noise run at ss_hot of CI e7ad059: 211.8 uV in all,
156.8 uV reset term and 142.4 uV amplify term, with 79.1 uV from the bench's resistors left out.

.. image:: plots/ota_core_layout.png

ota_core as drawn, 112 um by 172 um (19,320 um2), plotted from its GDS by doc/plots/plot_layout.py.

Estimates and runs not made
---------------------------

- Every noise figure is an estimate from .noise and kT/C, because ngspice has no periodic noise
  analysis and its devices are silent in a transient. The reset term takes the parasitic
  capacitance on x from the operating point.
- Only ota_core is drawn and extracted, and its extraction is capacitance only. Bias, clkgen,
  the switches, Cs, Cf, the reset-only capacitors and the sequencer are simulated from their
  schematics or netlists, with estimated wire loads on the stage's nodes. The kit's MIM model has
  no plate parasitic, so 3.5% of each capacitor is put on its bottom plate as an estimate.
  The met4 to met3 coupling that Magic counts over each MIM unit, which the kit's model already
  holds, is taken off the extraction (the layout note).
- The sequencer in the function bench is the stock flow's synthesised netlist on the kit's
  standard-cell transistors, without the clock buffers, hold buffers and taps of the routed
  design, and the kit's cell netlist carries no junction areas.
- Mismatch is run on the step bench alone, ten samples at each of tt, ss_hot, ss_cold and fs_hot
  and at ff_hot with 1.89 V. THD, the loop, noise, start-up and the model were run without
  mismatch. A hundred samples at ss_cold and fs_hot were run outside CI (the adaptive-bias note).
- The crossings of process against passives, the kit's sf and fs skews at both temperatures and
  ff at -40 C were run outside CI on commit 33b0308 (the crossings note), with thirty mismatch
  samples at sf_cold and fs_cold, which miss the boost rows.
- THD against input frequency on transistors comes from a 64-point sweep at commit 52eeb84; the
  4096-point spectra and the curves above come from the model only.
- The loop phase margins are not cross-checked against the overshoot of 10 mV steps in CI (the
  loop_step bench has no row).
- A ramp of vdd is not simulated. The rule that en stays low while vdd ramps stands in the pin
  description, and the reset test starts the sequencer from unknown registers with en low.
- Start-up is run with en at five offsets from the clock, not swept over the whole frame.
- No drop of en shorter than 400 ns is run on transistors in the benches. The self-checking
  bench's drops down to 1 ns run on the RTL, where any drop clears every register.
