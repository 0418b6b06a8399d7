Crossings
=========

The five signed-off corners move the resistors and capacitors with the process. The crossings
that they leave out put the passives against the transistors: ss with low resistors and
capacitors, and ff with high ones, each at both ends of the temperature range, at 1.71 V except
ff cold at 1.89 V. ``make sweep-crossings`` runs the shortest bench of each block at these four
corners in plain ngspice through ``benches/sweeps/sweep.py``: the stage's step, slew and loop
benches, which hold every block of the stage, and the core bench of ota_core. The clock generator
and the switches have their own sweeps (the clock generator and switch notes).

The figures below are from that run on commit 76260cc (build/sweeps/crossings.txt, schematic).
Every row of the specification that applies at these corners was met. Rows held at one named
corner only (quiescent current at tt, noise at ss_hot) and the mismatch rows were not applied.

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
fits. It is the slowest case met so far, so the extracted core is to be checked there too. The
falling overshoot at ss_hot with low passives is 3.7%, against 5%.
