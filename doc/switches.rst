Switches
========

Every switch of the stage is built from one transmission-gate cell, ``tgate``, repeated in parallel. The cell holds an nfet_01v8_lvt gated by ``on`` with its body at ``vss`` and a pfet_01v8_lvt gated by ``on_b`` with its body at ``vdd``. A switch that needs less resistance repeats the instance, and never uses ``m=``.

Ports
-----

=========  =========  ===========================================
Pin        Direction  Use
=========  =========  ===========================================
a          inout      signal terminal
b          inout      signal terminal
on         input      nfet gate, high to close
on_b       input      pfet gate, low to close
vdd        inout      pfet body
vss        inout      nfet body
=========  =========  ===========================================

Unit
----

Both devices are 5 um wide. The nfet has L = 0.15 um and the pfet L = 0.35 um, the shortest lengths that the low-threshold models cover, to keep the channel charge small.

Low-threshold devices are used because standard-threshold gates barely conduct near mid-supply at ss_cold, where both thresholds rise with body effect and cold. The unit sweep places a standard-threshold gate of the same sizes (nfet_01v8 and pfet_01v8) beside the low-threshold unit. Its worst on-resistance over 0.3 to 1.5 V is 1.4 MOhm, against 3.1 kOhm for the low-threshold unit.

Worst on-resistance of one unit at ss_cold (1.71 V, -40 C), from ``make sweep-switches`` (``switch_unit``):

================  ==================  =====================
Range             Low-threshold unit  Standard-threshold
================  ==================  =====================
0.6 to 1.2 V      3.07 kOhm           1.41 MOhm
0.9 V             2.11 kOhm           44.9 kOhm
0.3 to 1.5 V      3.07 kOhm           1.41 MOhm
0.5 to 0.7 V      413 Ohm             780 Ohm
================  ==================  =====================

The low-threshold unit peaks near 0.95 V, where both devices run with the least overdrive.

Units per role
--------------

The count for each role is the smallest that keeps the worst case about 20% below the budget, except S1 and S2, which have twice that count for linearity (below). Worst on-resistance at ss_cold, from ``make sweep-switches`` (``switch_roles``):

================  =====  ==============  ==========  ========
Switch            Units  Range           Worst       Budget
================  =====  ==============  ==========  ========
S1, S2 (phi1)     4      0.6 to 1.2 V    767 Ohm     2 kOhm
S3 (phi2)         3      0.9 V           702 Ohm     1 kOhm
S4 (phi2)         4      0.3 to 1.5 V    767 Ohm     1 kOhm
S5 (phi1e)        nfet   0.5 to 0.7 V    192 Ohm     300 Ohm
ADC stand-in      4      0.3 to 1.5 V    767 Ohm     1 kOhm
================  =====  ==============  ==========  ========

Every role meets its budget with low-threshold devices, so no switch needs a bootstrapped gate. S5 is counted over 0.5 to 0.7 V because it conducts only in the reset phase, where x and the output both sit at vcm plus the amplifier offset. It is therefore a single nfet_01v8_lvt of W 10 um (two fingers sharing the drain on x) and no tgate: the pfet of a tgate on x, with its gate at vdd and out near 1.5 V, leaked from out into x at ff_hot (see the failure note on the leakage at ff_hot). While S5 is open, x swings by up to 0.5 V about 0.6 V and stays above vss, so no junction of S5 is forward biased. The n+ junctions on x still leak about 170 pA to vss at 125 C, so an off pfet_01v8 of W 10 um with both ends on x and its gate and well at vdd puts about the same current back (the failure note on S5's junction leakage).

S1 and S2 have four units each, twice what their resistance budget asks. With two units the bottom plates lag vin through a resistance that changes with the input, and THD at ss_cold was -67.6 dB, 1.6 dB inside the specification's limit (the failure note on THD at ss_cold).

THD against input frequency
---------------------------

``make sweep-thd-frequency`` runs the thd bench with the input at 7, 15, 23 and 31 cycles in 64 samples of the 1 MHz clock at every corner (build/sweeps/thd_frequency.txt). The specification's row is at 7/64 MHz. The values below are from that run on commit 52eeb84, with ota_core extracted and the other cells schematic:

=============  ======  ======  =======  =======  ======
Input (MHz)    tt      ss_hot  ss_cold  ff_cold  ff_hot
=============  ======  ======  =======  =======  ======
7/64           -79.6   -76.5   -72.7    -82.1    -78.4
15/64          -74.1   -70.5   -66.2    -78.6    -75.5
23/64          -70.4   -67.1   -62.5    -76.0    -73.0
31/64          -67.9   -64.3   -59.9    -73.8    -70.6
=============  ======  ======  =======  =======  ======

The sweep writes its own corner header, so at 7/64 MHz it differs from the sign-off's thd row by at most 0.12 dB (the CI run of cfa00f7 gave -79.48, -76.42, -72.74, -82.12 and -78.32 dB in the order of the columns). The same sweep on commit 76260cc, before the core was drawn, with every cell schematic:

=============  ======  ======  =======  =======  ======
Input (MHz)    tt      ss_hot  ss_cold  ff_cold  ff_hot
=============  ======  ======  =======  =======  ======
7/64           -79.6   -76.2   -72.7    -81.9    -78.2
15/64          -73.9   -70.6   -66.2    -78.8    -75.4
23/64          -70.5   -67.1   -62.5    -76.0    -72.9
31/64          -67.8   -64.3   -59.8    -73.7    -70.4
=============  ======  ======  =======  =======  ======

THD rises by 5 to 7 dB for each doubling of the input frequency at every corner, as a tracking error of the sampling switches, which grows with frequency, does. At ss_cold the stage meets -66 dB only up to about 15/64 MHz, so inputs above about 0.24 MHz at that corner are outside the linearity the specification asks for.

Charge injection
----------------

S5 opens with x at vcm, so its channel charge lands on x. A half-width nfet dummy with both ends
on x, driven by ``phi1e_b``, takes it back. The failure notes give the offsets and pedestals before and after.

The ADC stand-in of the benches samples on its bottom plate. Its top plate switch opens first, a
two-gate delay after the clock's fall, and its half-width dummy turns on once it has opened, so the
charge that the top plate holds does not depend on the input. The input switch then opens onto a
floating array and has no dummies, because dummies sized for an even split put back more charge
than the floating bottom plate receives.

Verification
------------

``make sweep-switches`` netlists ``tgate``, runs both decks at ss_cold and writes each run's log and the on-resistance against input voltage (``switch_unit.txt``, ``switch_roles.txt``) under ``build/sweeps/``. The roles deck fails when any role is over its budget.

Each point is a DC operating point with 1 mV across the switch. Charge injection and clock feedthrough have not been simulated at block level, and the other corners have not been swept.
