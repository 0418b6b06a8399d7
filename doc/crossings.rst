Crossings
=========

The five signed-off corners move the resistors and capacitors with the process. The crossings
that they leave out put the passives against the transistors: ss with low resistors and
capacitors, and ff with high ones, each at both ends of the temperature range, at 1.71 V except
ff cold at 1.89 V. ``make sweep-crossings`` runs the shortest bench of each block at these four
corners in plain ngspice through ``benches/sweeps/sweep.py``: the stage's step, slew and loop
benches, which hold every block of the stage, and the core bench of ota_core. The clock generator
and the switches have their own sweeps (the clock generator and switch notes).

The kit's skews, nmos against pmos (sf and fs at both ends of the temperature range, 1.71 V), and
ff at -40 C and 1.89 V, which left the signed-off set when fs_hot joined it, run in the same sweep,
and so do thirty mismatch samples of the step at sf_cold and fs_cold.

With the first stage designed for headroom over skew
----------------------------------------------------

``make sweep-crossings`` on commit 33b0308 (build/sweeps/crossings.txt), extracted ota_core, other
cells schematic. Every row of the specification that applies at these corners was met on the
nominal runs.

==============================  ===============  ===============  ===============  ===============
Figure                          ss_cold_low_rc   ss_hot_low_rc    ff_cold_high_rc  ff_hot_high_rc
==============================  ===============  ===============  ===============  ===============
settle rise / fall (ns)         135 / 97         169 / 106        170 / 114        217 / 122
overshoot rise / fall (%)       0.02 / 0.01      0.02 / 0.66      0.01 / 0.00      0.01 / 0.00
tail boost rise / fall          5.24 / 5.95      6.06 / 6.62      5.50 / 5.86      6.31 / 6.56
idle tail (uA)                  45.9             46.2             48.3             50.0
slew rise / fall (V/us)         74 / 198         79 / 203         81 / 247         79 / 224
core slew rise / fall (V/us)    73 / 182         77 / 194         80 / 235         80 / 222
phase margin amp / reset (deg)  84.7 / 82.3      82.1 / 80.7      91.2 / 80.7      87.3 / 81.2
==============================  ===============  ===============  ===============  ===============

==============================  ===============  ===============  ===============  ===============
Figure                          ff_cold          sf_cold          sf_hot           fs_cold
==============================  ===============  ===============  ===============  ===============
settle rise / fall (ns)         126 / 82         159 / 118        194 / 130        152 / 99
overshoot rise / fall (%)       0.02 / 0.01      0.02 / 0.00      0.02 / 0.00      0.02 / 0.00
tail boost rise / fall          5.27 / 6.06      4.57 / 4.93      5.82 / 6.15      5.81 / 6.35
idle tail (uA)                  48.3             45.2             46.1             48.2
slew rise / fall (V/us)         91 / 214         68 / 168         72 / 201         74 / 250
core slew rise / fall (V/us)    90 / 201         66 / 155         70 / 197         73 / 230
phase margin amp / reset (deg)  85.8 / 79.2      88.1 / 83.5      85.0 / 82.4      87.2 / 81.8
==============================  ===============  ===============  ===============  ===============

The least nominal boost is at sf_cold, 4.57 rising and 4.93 falling, where the pmos threshold is
highest and the tail has least headroom (0.145 V at rest, the input pair headroom note). The
slowest step is the rising one at ff_hot with high passives, 217 ns.

Thirty mismatch samples (seeds 1 to 30) miss the boost rows at two of these corners:

==========  =================================  =================================  ======================
Corner      boost rise mean, sd, least          boost fall mean, sd, least          idle tail above 55 uA
==========  =================================  =================================  ======================
sf_cold     4.48, 0.46, 2.93 (3 under four)     4.65, 0.60, 3.39 (5 under four)     2, at most 77.4 uA
fs_cold     5.64, 0.62, 4.14 (29 read)          5.90, 0.64, 4.57 (29 read)          6, at most 105.9 uA
==========  =================================  =================================  ======================

At fs_cold one die rests with 105.9 uA in the tail, more than twice its design value, because a
boost device conducts at rest, and the step script refuses to read its boost. Settling met its
rows in every sample (at most 170 ns rising, 137 ns falling). Both misses stand in signoff/pending.
They are the spread of the rectifier's dead band (the failure note on the falling boost over a
hundred dies), which the corners of CI hold to four at three sigma at tt, ss_hot, ss_cold and
fs_hot on ten samples.

Before the first stage was designed for headroom over skew
----------------------------------------------------------

On the extracted core
.....................

The sweep simulates the netlists that signoff/baoslew.toml gives, so ota_core is its extraction
(the ota_core layout note) and the other cells are schematic. The figures below are from
``make sweep-crossings`` on commit 52eeb84 (build/sweeps/crossings.txt). Every row of the
specification that applies at these corners was met. Rows held at one named corner only
(quiescent current at tt, noise at ss_hot) and the mismatch rows were not applied.

====================================  ================  ================  ================  ================
Figure                                ss_cold_low_rc    ss_hot_low_rc     ff_cold_high_rc   ff_hot_high_rc
====================================  ================  ================  ================  ================
settle rise / fall (ns)               150 / 80          209 / 148         196 / 133         322 / 127
overshoot rise / fall (%)             0.02 / 0.01       0.02 / 2.25       0.01 / 0.00       0.01 / 0.00
tail boost rise / fall                4.84 / 5.49       5.71 / 5.51       5.32 / 5.71       5.26 / 5.26
idle tail (uA)                        46.0              46.1              47.1              47.8
drift rise / fall (mV)                0.036 / 0.008     0.093 / 0.011     0.065 / 0.015     0.064 / 0.012
slew rise / fall (V/us)               79 / 233          101 / 213         112 / 281         79 / 232
core slew rise / fall (V/us)          78 / 211          106 / 204         117 / 275         83 / 230
phase margin amplify / reset (deg)    86.7 / 86.0       84.3 / 85.2       92.1 / 86.8       88.8 / 89.1
====================================  ================  ================  ================  ================

The rising step at ff_hot with high passives settles in 322 ns, the slowest case of the stage on
the extracted core, against 400 ns; the signed-off corners give at most 269.6 ns (ss_hot). The
rising boost at ss_cold with low passives is 4.84, above the specification's four and below the
five that the design aims at. The falling overshoot is at most 2.25% (ss_hot with low passives).
The crossings were not run under mismatch.

With the wider replica pair
...........................

The replica pair of the adaptive-bias cell was then widened to W40 and Mty raised to 12 times Mdy
(the failure note on the falling boost under mismatch). The sweep was run again on those circuits
(``python3 benches/sweeps/sweep.py crossings`` on commit 9836b89, whose circuits are those of
02c1e9c). Every row of the specification that applies at these corners was met.

====================================  ================  ================  ================  ================
Figure                                ss_cold_low_rc    ss_hot_low_rc     ff_cold_high_rc   ff_hot_high_rc
====================================  ================  ================  ================  ================
settle rise / fall (ns)               147 / 57          214 / 159         194 / 128         323 / 94
overshoot rise / fall (%)             0.02 / 0.01       0.02 / 3.28       0.01 / 0.00       0.01 / 0.21
tail boost rise / fall                4.98 / 5.76       6.55 / 6.00       5.90 / 6.00       5.60 / 5.51
slew rise / fall (V/us)               67 / 213          115 / 199         126 / 253         78 / 220
core slew rise / fall (V/us)          66 / 193          122 / 187         134 / 245         82 / 214
phase margin amplify / reset (deg)    86.7 / 85.9       84.3 / 85.1       92.0 / 86.8       88.8 / 89.0
====================================  ================  ================  ================  ================

The rising step at ff_hot with high passives is still the slowest case, 323 ns against 400 ns, and
the falling overshoot rose to 3.28% at ss_hot with low passives. The crossings were not run under
mismatch.

On the schematic
................

The figures below are from the same sweep on commit 76260cc, before the core was drawn, when it
simulated every cell's schematic. Every row of the specification that applies at these corners
was met.

====================================  ================  ================  ================  ================
Figure                                ss_cold_low_rc    ss_hot_low_rc     ff_cold_high_rc   ff_hot_high_rc
====================================  ================  ================  ================  ================
settle rise / fall (ns)               138 / 50          197 / 142         180 / 116         302 / 105
overshoot rise / fall (%)             0.01 / 0.11       0.01 / 3.71       0.01 / 0.00       0.00 / 0.50
tail boost rise / fall                5.65 / 6.60       6.43 / 6.87       6.05 / 6.33       5.74 / 6.32
idle tail (uA)                        46.1              46.1              46.6              47.4
drift rise / fall (mV)                0.015 / 0.003     0.049 / 0.010     0.029 / 0.006     0.038 / 0.006
slew rise / fall (V/us)               96 / 233          125 / 224         124 / 268         90 / 237
core slew rise / fall (V/us)          96 / 214          133 / 213         130 / 260         96 / 229
phase margin amplify / reset (deg)    84.9 / 86.4       82.8 / 85.0       89.5 / 88.4       86.8 / 89.4
====================================  ================  ================  ================  ================

The rising step at ff_hot with high passives settles in 302 ns, against the 400 ns of the row but
just past the 300 ns that the schematic is held to at the signed-off corners so that extraction
fits. The falling overshoot at ss_hot with low passives is 3.7%, against 5%.
