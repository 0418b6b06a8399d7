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
