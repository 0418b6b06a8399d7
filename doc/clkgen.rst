Clock generator
===============

``clkgen`` turns the 1 MHz frame clock into the non-overlapping phases of the stage and drives the switch gates. It is static CMOS of nfet_01v8 and pfet_01v8 devices, with no bias current.

Ports
-----

=========  =========  ================================================
Pin        Direction  Use
=========  =========  ================================================
clk        input      frame clock, high for the 400 ns amplify request
en         input      enable, active high, asynchronous
phi1       output     S1 and S2 nfet gates (sample)
phi1_b     output     S1 and S2 pfet gates
phi1e      output     S5 nfet gate, early sample phase
phi1e_b    output     S5 pfet gate
phi2       output     S3 and S4 nfet gates (amplify)
phi2_b     output     S3 and S4 pfet gates
track      output     ADC switch nfet gate
track_b    output     ADC switch pfet gate
vdd        inout      supply
vss        inout      ground
=========  =========  ================================================

Operation
---------

A NAND gate combines ``clk`` with ``en`` into ``clk_gated_b``. Two cross-coupled NOR gates form the non-overlap core: ``amplify_req`` rises only when the clock is high and the delayed ``phi1`` has fallen, and ``sample_req`` rises only when the clock is low and the delayed ``phi2`` has fallen. The feedback is taken from ``phi1_b`` and ``phi2_b``, the last outputs to switch, through two inverters of L = 2.1 um and one minimum inverter. These long-channel inverters set the gap between the phases.

``phi1e`` and ``track`` are buffered straight from the request nodes. ``phi1`` and ``phi2`` are the OR of the request and a copy delayed by two inverters of L = 1.4 um, so they rise with the request and fall later. S5 therefore opens ahead of S1 and S2, and the ADC switch opens ahead of S3 and S4. ``phi1_b`` and ``phi2_b`` are driven from ``phi1`` and ``phi2``, while ``phi1e`` and ``track`` are driven from their complements. The two devices of a switch therefore turn off about one inverter delay apart.

When ``en`` is low, ``clk_gated_b`` is held high. The core then passes through the normal non-overlap sequence into the sample state and stays there, with ``phi1`` and ``phi1e`` high and ``phi2`` and ``track`` low. No clock edge is needed.

Timing
------

Times are taken at half the supply on the true outputs, in the frame whose clock rises at 2.1 us.
The table gives each corner's nominal value and, in brackets, the range over five mismatch seeds,
from ``make sweep-clkgen`` (build/sweeps/clkgen_timing.txt, schematic, with the loads of the
stage that has the NMOS S5, four-unit S1 and S2 and the reset-capacitor switches).

===============================  =================  =================  =================  =================  =================  ========
Interval (ns)                    tt                 ss_hot             ss_cold            ff_cold            ff_hot             Required
===============================  =================  =================  =================  =================  =================  ========
phi1 fall to phi2 rise           3.18 (3.16-3.20)   4.60 (4.56-4.62)   3.73 (3.70-3.78)   2.28 (2.27-2.31)   3.49 (3.47-3.51)   2 to 5
phi2 fall to phi1 rise           3.18 (3.20-3.24)   4.60 (4.61-4.67)   3.76 (3.77-3.83)   2.29 (2.30-2.33)   3.49 (3.50-3.54)   2 to 5
phi1_b rise to phi2_b fall       3.07 (3.04-3.11)   4.48 (4.43-4.52)   3.63 (3.58-3.67)   2.18 (2.15-2.21)   3.33 (3.30-3.36)   > 0
phi2_b rise to phi1_b fall       3.15 (3.16-3.21)   4.58 (4.59-4.66)   3.75 (3.75-3.83)   2.25 (2.25-2.29)   3.42 (3.42-3.47)   > 0
phi1e fall ahead of phi1         1.61 (1.57-1.63)   2.09 (2.04-2.11)   1.93 (1.88-1.96)   1.20 (1.17-1.21)   1.69 (1.66-1.71)   0.5 to 5
track fall ahead of phi2         1.45 (1.45-1.48)   1.88 (1.87-1.92)   1.78 (1.77-1.82)   1.08 (1.07-1.10)   1.50 (1.49-1.53)   0.5 to 5
===============================  =================  =================  =================  =================  =================  ========

Every run passed its enable check (en falling inside an amplify phase returns the block to the
sample state, which holds over the next clock edge and releases when en rises) and drew at most
10 uA.

The lead window follows from what each lead protects. phi1e must have turned S5 off before phi1
begins to turn S1 and S2 off, so that the charge on x is fixed while the bottom plates are still
driven, and the signal-dependent channel charge of S1 and S2 goes to the bottom plates alone. S5
passes about 0.6 V, so it is off once phi1e has fallen below about 1.0 V, which is above half the
supply. The nfet of S1 passing 1.2 V starts to turn off when phi1 has fallen by about 0.2 V. The
nominal runs measured falls (90% to 10%) of 0.12 to 0.22 ns on phi1e and 0.25 to 0.44 ns on phi1
over the five corners, so S1 and S2 start to turn off at most about 0.3 ns before phi1 crosses
half the supply, and a lead of 0.5 ns between the half-supply points covers it. track must open
the ADC switch before S3 and S4 open for the same reason (falls of 0.16 to 0.27 ns on track),
since their charge would otherwise reach the array. A long lead costs only time: the phi1e lead
delays the start of the amplify phase, and the track lead delays the start of the next sample
phase. Above 5 ns the phi1e lead would take more than 1% of the 400 ns settling window, so 5 ns
is the upper end. The smallest lead measured, 1.07 ns at ff_cold under mismatch, leaves 0.57 ns
of margin, and the largest, 2.11 ns at ss_hot, leaves 2.9 ns.

Testbench
---------

``benches/sweeps/clkgen_timing.sp`` drives ``clk`` and ``en`` through 500 Ohm with 0.5 ns edges. Each output is loaded by the gates it drives in the stage (8 tgate units and 4 nswitch units on ``phi1``, the NMOS S5 of W 10 um on ``phi1e`` with its half-width NMOS dummy on ``phi1e_b``, 7 tgate units on ``phi2``, 4 on ``track``) and by 20 fF of estimated wire load. The deck fails when a gap, a lead, the enable check or the current budget is missed. ``make sweep-clkgen`` runs it at tt, ss_hot, ss_cold, ff_cold and ff_hot, nominal and with five mismatch seeds (MC_MM_SWITCH set, .option seed 1 to 5), through ``benches/sweeps/sweep.py``, each in its own folder under ``build/sweeps/clkgen_timing/``.
