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

The count for each role is the smallest that keeps the worst case about 20% below the budget. Worst on-resistance at ss_cold, from ``make sweep-switches`` (``switch_roles``):

================  =====  ==============  ==========  ========
Switch            Units  Range           Worst       Budget
================  =====  ==============  ==========  ========
S1, S2 (phi1)     2      0.6 to 1.2 V    1.53 kOhm   2 kOhm
S3 (phi2)         3      0.9 V           702 Ohm     1 kOhm
S4 (phi2)         4      0.3 to 1.5 V    767 Ohm     1 kOhm
S5 (phi1e)        2      0.5 to 0.7 V    207 Ohm     300 Ohm
ADC stand-in      4      0.3 to 1.5 V    767 Ohm     1 kOhm
================  =====  ==============  ==========  ========

Every role meets its budget with low-threshold devices, so no switch needs a bootstrapped gate. S5 is counted over 0.5 to 0.7 V because it conducts only in the reset phase, where x and the output both sit at vcm plus the amplifier offset. While S5 is open, x swings by up to 0.5 V about 0.6 V and stays above vss, so no junction of S5 is forward biased.

Charge injection
----------------

S5 opens with x at vcm, where the pfet of the gate barely conducts, so the nfet's channel charge
lands on x unbalanced. A half-width dummy, one unit with both ends on x driven by ``phi1e_b`` and
``phi1e``, takes it back. The ADC stand-in of the benches carries two such dummy units on its
array for the same reason. The failure notes give the offsets and pedestals before and after.

Verification
------------

``make sweep-switches`` netlists ``tgate``, runs both decks at ss_cold and writes each run's log and the on-resistance against input voltage (``switch_unit.txt``, ``switch_roles.txt``) under ``build/sweeps/``. The roles deck fails when any role is over its budget.

Each point is a DC operating point with 1 mV across the switch. Charge injection and clock feedthrough have not been simulated at block level, and the other corners have not been swept.
