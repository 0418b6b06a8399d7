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

Times are taken at half the supply on the true outputs, in the frame whose clock rises at 2.1 us. Results from ``make sweep-clkgen``:

===============================  ======  ======  =======  =======  ========
Interval (ns)                    tt      ss_hot  ss_cold  ff_cold  Required
===============================  ======  ======  =======  =======  ========
phi1 fall to phi2 rise           3.07    4.45    3.58     2.21     2 to 5
phi2 fall to phi1 rise           3.11    4.51    3.65     2.23     2 to 5
phi1_b rise to phi2_b fall       3.07    4.46    3.59     2.17     > 0
phi2_b rise to phi1_b fall       2.99    4.38    3.53     2.10     > 0
phi1e fall ahead of phi1         1.46    1.89    1.78     1.08     1 to 2
track fall ahead of phi2         1.45    1.87    1.77     1.09     1 to 2
clk rise to track fall           400.6   400.8   400.8    400.5
supply current (uA)              0.96    0.98    0.84     1.00     <= 10
===============================  ======  ======  =======  =======  ========

At every corner ``en`` falling inside an amplify phase returned the block to the sample state, which held over the next clock edge and released when ``en`` rose.

The leads have little margin at the ends of the range (1.89 ns at ss_hot and 1.08 ns at ff_cold), because gate delays spread by a factor of about 1.8 over the corners and the window allows 2. Mismatch, the crossings of the specification's ranges and the wiring of the real stage have not been run. A lead that leaves its window there is corrected by the length of the L = 1.4 um inverters.

Testbench
---------

``benches/sweeps/clkgen_timing.sp`` drives ``clk`` and ``en`` through 500 Ohm with 0.5 ns edges. Each output is loaded by the gates of the tgate units it drives in the stage (4 on ``phi1``, 2 on ``phi1e`` with the half-width dummy of S5 on the complementary pair, 7 on ``phi2``, 4 on ``track``) and by 20 fF of estimated wire load. The deck fails when a gap, a lead, the enable check or the current budget is missed. ``make sweep-clkgen`` runs it at tt, ss_hot, ss_cold and ff_cold, each in its own folder under ``build/sweeps/clkgen_timing/``.
