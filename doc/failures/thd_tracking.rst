THD at ss_cold: tracking of the sampling switches
==================================================

Symptom
-------
The thd row gave -67.6 dB at ss_cold (signoff sim thd at ss_cold, schematic, with two tgate units
in each of S1 and S2), 1.6 dB from the specification's -66 dB, against the 3 dB of margin that
the stage is held to at every corner. At higher input frequencies the same stage went to -63 dB at
tt and -55 dB at ss_cold near 29/64 MHz, while a DC sweep of the loop alone gave -87 dB.

Cause
-----
The bottom plates of Cs and Cf follow vin through S1 and S2 and the 1 kOhm source. The
on-resistance of the tgates changes with the input level, most at ss_cold, so the lag of the
bottom plates at the moment S5 opens carries the input's harmonics. The error grows with the
input frequency, which is what the loop alone does not do.

Fix
---
S1 and S2 have four units each (0.77 kOhm at ss_cold instead of 1.53 kOhm). The same run then
gives -72.8 dB at ss_cold. The clock generator's phi1 load doubles with them, so the phase
timing was rerun with that load (``make sweep-clkgen``). THD against input frequency up to
31/64 MHz is recorded by ``make sweep-thd-frequency``.
