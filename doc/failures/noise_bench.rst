Noise bench: aborted runs and an unfinished band
================================================

Symptom
-------
The first noise run stopped with "too many iterations without convergence" in both .noise
analyses. Once it ran, neither density had rolled off by 10 GHz, so no noise figure was printed.

Cause
-----
The input sources named in the .noise lines had no AC value. A second fault stopped the
amplify-phase analysis alone: the supply value that switches the clock high was read as a vector
of the current plot, which after the first .noise was the noise plot, so ngspice found no such
variable. With that mended, the reset-phase
density still fell only as 1/f above 1 GHz, and the amplify-phase density at out flattened
near 0.7 nV/rtHz. Per-device summaries showed the second-stage driver and the switches at out
working into the few tens of femtofarads on that node, noise that the 2 pF array behind the ADC
switch never holds.

Fix
---
The sources carry ``ac 1``, the deck returns to the operating-point plot before it reads the
supply value, both analyses run to 100 GHz, and the amplify-phase term is read on
the array, which is the charge that the ADC samples. The reset term is the held charge of the
design review's second round. Both terms then roll off within the band.

Second fault: wrong operating point and the bench's own resistors
-----------------------------------------------------------------

Symptom
~~~~~~~
At ss_hot the amplify term was computed with out at 1.45 V instead of midscale, the source
resistors on vin, vref and vcm made about a tenth of the reset term, the parasitic capacitance
on x was a written 0.3 pF, and cf was read from the cs node, so a test with cs equal to cf could
not tell them apart.

Cause
~~~~~
The 10 GΩ DC path on x could not hold the 85 pA that the switches and gates leak at 125 °C, and
the deck took its capacitances from constants rather than from the circuit.

Fix
~~~
The DC path is two noiseless 10 MΩ resistors (out to x, x to 0.3 V), which put out at 0.908 V in
the amplify phase at ss_hot, and the amplify sweep starts a decade above that path's corner with
cf. The script refuses the amplify term when out lies more than 10 mV from 0.9 V or the sweep
starts too low. Cs, cf and cp are read from the held state (clock high, S5 open): the MIM
instances, the gate capacitance of the main and replica pairs, the junctions of S5 on x and the
wire. The source resistors stay in the circuit, so they shape the bandwidth, and their density is
taken out of each term in power and printed apart as noise_sources_uv. The script lists the flicker
and thermal parts of every device that makes 2% or more of a term.

With these changes the reset density still held 1.16% of its power in its top decade at 100 GHz
(signoff sim noise at ss_hot, schematic), and to 10 THz it still fell only as about f^-0.5. The
common-mode input of the pair had no capacitance of its own, since the bench feeds vcm through
1 kΩ alone, so the pair's gate and the tail node above it were bounded by nothing but gate
capacitance. A 1 pF MIM capacitor on the common-mode input inside ota_core bounds it: the same
run then gives reset 244.4 µV, amplify 164.9 µV, 294.8 µV in all, and 87.9 µV from the bench's
sources, against 253.9, 165.5 and 303.0 µV from the old bench.

Third fault: charge read from node voltages
-------------------------------------------

Symptom
~~~~~~~
After the noise means of the plan were in, the reset density kept 2.19% of its power between
10 and 100 GHz at ss_hot, so the script refused the reset term, and to 10 THz it still fell only
as about f^-0.5. Capacitance added on the tail, on the bottom plates or on the common-mode input
brought the share no lower than 1.2%.

Cause
~~~~~
The held charge was read as Cs v(x,b1) + Cf v(x,b2) + Cp v(x), from the voltages of the nodes
outside the devices. Every device on x (the gates of the pairs, the junctions of S5 and its
dummy) has series resistances inside its model, and their noise moves charge between the
device's inner nodes and the rest of x. That charge never leaves x, but the node-voltage sum
counts it, with a density that stays flat up to the inner RC corners near 1 THz.

Fix
~~~
The reset term is now the charge that S5 itself delivers to x, which is what stays on x when S5
opens. S5's output side is brought out of baoslew_network as the port reset (joined to out in the
stage), the bench reads its current with a zero-volt source, and a current-controlled source
integrates it on a copy of cf, so that the node reads the held charge referred to the output.
Below the reset loop's bandwidth the two readings agree. Above it the new density falls at
20 dB per decade from S5's own RC corner, and the top decade holds 0.56% of the power. Cp from the
operating point now serves the floor alone. With the noise means in place, signoff sim noise at
ss_hot (schematic) gives reset 156.1 uV, amplify 142.2 uV, 211.1 uV in all, and 79.8 uV from the
bench's sources.

Once ota_core was extracted its devices were renamed, so the gate capacitance of the pairs could
no longer be read by device name. The bench now reads ota_core's share of cp as the input
admittance of a probe copy of the cell biased at the held state, and the network's junctions and
the wire from the operating point as before.

Fourth fault: no total at tt and ff_cold
----------------------------------------

Symptom
~~~~~~~
At commit 02c1e9c the bench printed no noise_uv at tt and ff_cold, because the reset term kept
1.1% and 1.7% of its power in the top decade of its sweep to 100 GHz. On the revised first stage
(commit b946f4a, schematic) the same bench printed no reset term at ff_hot either (1.02%).

Cause
~~~~~
The bench stopped where the densities had not rolled off, and the script only measured the share
of the top decade. Swept further on a copy of the deck at tt, the reset density still fell only
as f^-1.4 in power at 1 THz, and the amplify density as f^-1.1. Between 100 GHz and 1 THz the
amplify term (5.3 uV) is made to 99.7% by the ADC stand-in's switches, mostly by the drain
resistances inside their models. Both densities fall as f^-1.9 to f^-2.0 in the decade below
100 THz, and the totals to 100 THz differ from those to 1 THz by less than 0.1%.

Fix
~~~
Both sweeps end at 100 THz. The script fits the slope of each power density over its top decade,
refuses a term that does not fall faster than 1/f there, adds the tail beyond the sweep at that
slope, and refuses a term whose top decade and tail hold 1% of its power or more. It prints the
share and the slope of each term. The held charge is integrated on a fixed 1 pF, and the script
refers it to the output through the feedback capacitance of the amplify phase, which the deck
reads from the circuit (all of Cf at a gain of two). The floor is kT(Cs + Cf + Cp)/Cf² with the
same capacitance. The deck stops at any other gain, since the network has no split Cf yet.

Each column is ``signoff sim signoff/baoslew.toml noise --corner C --schematic --samples 0`` with
this bench on commit b946f4a. Every term holds less than 0.04% of its power above 10 THz, where it
falls as f^-1.9 to f^-2.0. A run takes about 3 s.

=============================  =======  =======  =======  =======  =======
Figure (uV)                    tt       ss_hot   ss_cold  ff_hot   fs_hot
=============================  =======  =======  =======  =======  =======
reset                          135.5    151.5    107.9    176.6    164.6
amplify                        131.7    142.8    101.7    164.3    152.7
noise_uv                       188.9    208.2    148.3    241.2    224.5
floor kT(Cs+Cf+Cp)/Cf²         96.5     104.6    79.8     119.4    111.5
bench source resistors         78.3     79.2     64.0     91.7     83.6
=============================  =======  =======  =======  =======  =======

Every corner lies under the specification's 250 uV, which is held at ss_hot alone. At ff_hot the
reset term carries 54% of the power. Within it M6 makes 15.6%, M4 14.7%, M3 13.4%, S5 9.5% and
Rz 8.8%, all thermal, and the amplifier as a whole 81%, the bias cell 3.8%. In the amplify term M4
makes 22.9%, M3 20.6%, M6 16.5%, M2 9.6%, M1 8.3% and Rz 7.6%, and the ADC stand-in's switches
32 uV (3.4%). The old bench on the same design and netlists gave 164.05 uV for the amplify term
at ff_hot and 176.37 uV for its reset term to 100 GHz, so the move from the 257.4 uV of commit
02c1e9c (ota_core extracted) came with the revised first stage or the schematic core, not with
the bench.
