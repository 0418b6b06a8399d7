Falling overshoot at ff_hot on the extracted core
======================================================  ======================

Symptom
-------
With the extracted core in the stage, the step bench at ff_hot gave a falling overshoot of  5.15%
against 5% (``signoff sim signoff/baoslew.toml step --corner ff_hot --samples 0``). The schematic
had given 4.74% there, the smallest margin of the stage (the failure note on the falling
overshoot at ff_hot).

Cause
-----
The run was repeated by hand on a copy of its folder with some of the core's wiring capacitors
taken out of the extracted netlist, and with Rz lengthened in it.

======================================================  ======================
Change to the extracted core                            falling overshoot
======================================================  ======================
none                                                    5.15%
wiring on tail taken out                                4.64%
wiring on o1 and d2 taken out                           4.97%
wiring on the abias nodes ra, rb and rtail taken out    5.17%
wiring on y, z, gy and gz taken out                     5.27%
every wiring capacitor taken out                        4.87%
Rz res_high_po_0p69 of L1.25                            4.31%
Rz of L1.5                                              3.55%
Rz of L2                                                2.26%
======================================================  ======================

No single net carries the loss. Even with every wiring capacitor taken out the extracted devices
give 4.87%, so the schematic's 4.74% had no room for any drawing. The overshoot follows the
compensation zero, as it did on the schematic.

Fix
---
Rz went from L1 (about 1.0 kOhm) to L1.5 (about 1.5 kOhm) in both the schematic and the drawing.
On the extracted core at ff_hot the falling overshoot is 3.55% with the rising step settled in
250 ns, and the noise at ss_hot is 211.8 uV against 208.8 uV before (limit 250 uV), from
``signoff sim signoff/baoslew.toml noise --corner ss_hot --samples 0``.
