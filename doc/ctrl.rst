Enable sequencer
================

``baoslew_ctrl`` holds the stage in its sample phase after ``en`` rises until the bias has settled, then lets the clock generator run and asserts ``valid`` one clock edge later. It is written in SystemVerilog (``rtl/baoslew_ctrl.sv``), synthesised by the PDK's stock OpenROAD flow into sky130_fd_sc_hd cells and simulated in the stage as those cells' transistors.

Ports
-----

=======  =========  ==============================================================
Pin      Direction  Use
=======  =========  ==============================================================
clk      input      frame clock, 1 MHz, high for the 400 ns amplify phase
en       input      enable, active high, asynchronous
run      output     enable of the clock generator; low holds the sample phase
valid    output     to the ADC, high once the samples are good
vdd      supply     1.8 V, on VPWR and VPB of every cell
vss      ground     on VGND and VNB of every cell
=======  =========  ==============================================================

Operation
---------

``en`` held low for at least 400 ns clears every register at once, and a shorter drop can clear only some of them (the datasheet, Timing). Its release is seen only through a two-flop synchroniser on the rising edge of ``clk``. Once the synchroniser's second stage is high, a counter counts ``SETTLE_FRAMES`` rising edges (4) with ``run`` held low. With the synchroniser's two frames, the first amplify phase then starts at least 6 us after ``en``, 4.5 times the slowest start-up of the stage seen at any corner: with the sample phase held, x comes within 0.1 mV of its rest 1.33 us after ``en`` at ss_hot (``make sweep-bias-startup``, ota_core extracted, commit 24eb2ed). ``run`` is taken on the falling edge of ``clk``, so it changes only at the start of a sample phase and the clock generator never sees a cut amplify phase. ``valid`` follows ``run`` on the next rising edge, 0.6 us later, so the first amplify phase with ``valid`` high is a whole one.

=================  ====  =========  ==========================================================
Register           Bits  Clock      Content
=================  ====  =========  ==========================================================
enable_sync        2     rising     synchroniser of the release of en
frames             3     rising     settled frames, counted from 0 to SETTLE_FRAMES and held
run                1     falling    frames has reached SETTLE_FRAMES
valid              1     rising     run, at the next rising edge
=================  ====  =========  ==========================================================

Counting from the first rising edge of ``clk`` after ``en`` rises (edge 1), the sequence is:

=========================  ===============================================
Edge                       Event
=========================  ===============================================
rising edge 1              enable_sync[0] set
rising edge 2              enable_sync[1] set
rising edges 3 to 6        frames counts 1 to 4
falling edge of frame 6    run rises, 5.4 us after edge 1
rising edge 7              valid rises, 6.0 us after edge 1
=========================  ===============================================

``valid`` therefore rises 6 to 7 frames after ``en``. If ``en`` rises within the first flop's recovery window of edge 1, that flop can resolve either way, and the sequence may start from edge 2 instead. When ``en`` drops for at least 400 ns, ``run`` and ``valid`` fall at once, even inside an amplify phase, and the clock generator returns to the sample state.

Gate netlist
------------

``make ctrl`` runs the flow's synthesis (build/flow) and types its netlist (``1_2_yosys.v``) out as ``build/ctrl/baoslew_ctrl.spice`` with ``flow/gates_to_spice.py``. The file holds ``.subckt baoslew_ctrl clk en run valid vdd vss`` followed by the subcircuits of exactly the cells it uses, copied from the PDK's ``sky130_fd_sc_hd.spice`` at build time. The tie cell that drives the synchroniser's first input is replaced by a connection to vdd, so the netlist carries no tie resistor. The netlist is the synthesised one, so it has neither the clock tree, the hold buffers nor the tap cells of the routed design, and ``clk`` drives the seven registers directly. The table gives the synthesis, which the SPICE subcircuit follows instance by instance except for the tie cell (18 instances).

=========================  =====  ==========
Cell                       Count  Area (um2)
=========================  =====  ==========
sky130_fd_sc_hd__dfrtp_1   6      150.14
sky130_fd_sc_hd__dfrtn_1   1      25.02
sky130_fd_sc_hd__ha_1      2      25.02
sky130_fd_sc_hd__mux2_4    1      15.01
sky130_fd_sc_hd__a21boi_2  1      11.26
sky130_fd_sc_hd__xnor2_1   1      8.76
sky130_fd_sc_hd__inv_1     2      7.51
sky130_fd_sc_hd__a31oi_1   1      6.26
sky130_fd_sc_hd__and2_1    1      6.26
sky130_fd_sc_hd__nor2b_1   1      6.26
sky130_fd_sc_hd__a21oi_1   1      5.01
sky130_fd_sc_hd__conb_1    1      3.75
total                      19     270.26
=========================  =====  ==========

``make ctrl-check`` simulates this netlist in ngspice at tt with the PDK's models, ``clk`` at 1 MHz and ``en`` released at 2.3 us, dropped at 12.2 us inside an amplify phase and released again at 14.6 us. ``run`` rose 5.40 frames and ``valid`` 6.00 frames after the first rising edge following each release, and both fell 0.45 ns and 0.47 ns after ``en`` (make ctrl-check, tt, commit 4fe5101).

In the stage
------------

The function bench of signoff/baoslew.toml runs the gate netlist inside the stage on the kit's transistors at every corner. ``en`` rises at four offsets from the clock (3 ns, 300 ns, 800 ns and 550 ns ahead of a rising edge) and, in the first run, drops for 400 ns between a falling and a rising clock edge. The start-up figure is printed only if every sample from the first one taken with ``valid`` high lies within 0.5 mV of its settled value, ``valid`` is low 20 ns after ``en`` falls and stays low until ``en`` rises again, and one run drops ``en`` for less than a frame. The figures are in the README's table and the datasheet.

Place and route
---------------

``flow/flow.py`` runs the stock flow on sky130hd with ``flow/config.mk`` and ``flow/baoslew_ctrl.sdc`` to a routed design, in build/flow or in the run folder of signoff. The die is 45 um by 45 um with a core of 35 um by 35 um, because a die sized from a utilisation target is too narrow for the platform's met4 straps. The flow repairs timing at the slow and fast corners together (sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95) with a hold margin of 0.2 ns.

The script then reads ``6_final.odb`` in OpenSTA once per corner with that corner's Liberty alone, reads the SDC, propagates the clock, sets derates of 0.95 early and 1.05 late and reads ``6_final.spef`` last. It prints the worst setup and hold slack over both corners and the violations left by the detailed router, and it fails when the flow or the timing fails or a figure cannot be read.

The SDC gives ``clk`` a period of 1000 ns, high for 400 ns because ``run`` is launched on the falling edge, and 0.25 ns of uncertainty. Inputs have 0.5 ns transitions and outputs a 10 fF load. ``en`` is a false path. It reaches only the reset pins, and on its release every register but the synchroniser's first stage has its reset value on D, so a release close to a clock edge changes nothing there. ``run`` must be settled 100 ns before the next rising edge for the clock generator, and ``valid`` 100 ns before the falling edge for the ADC.

==================================  ======================  =======
Figure                              Value                   Limit
==================================  ======================  =======
setup slack, slow                   297.83 ns
setup slack, fast                   299.11 ns
hold slack, slow                    1.103 ns
hold slack, fast                    0.176 ns
worst setup slack                   297.83 ns               >= 0
worst hold slack                    0.176 ns (fast)         >= 0
routing violations                  0                       0
instances, without fill             46 (404.1 um2)
utilisation of the core             35.9%
==================================  ======================  =======

The figures are from signoff sim, flow bench, tt, commit 4fe5101. The routed design adds 4 clock buffers, 9 hold buffers (six dlygate4sd3_1 and three clkdlybuf4s15_1) and 14 tap cells to the synthesised cells.

Reset test
----------

``rtl/baoslew_ctrl_reset_tb.sv`` starts ``baoslew_ctrl`` with ``en`` low and the clock running, holds it there for four frames, releases ``en`` 300 ns after a rising edge and runs twelve more frames. ``en`` is declared without an initial value and driven low in an initial block, because only its step from x to 0 is a falling edge that fires the asynchronous reset in Icarus Verilog. Declared as 0, it resets nothing, and the test counts both outputs unknown. ``run`` and ``valid`` are watched from time zero. The reset is given 10 ns, ten unit delays of the gates, to reach them. Both are read at that time and at the end, and on every change in between, clock edge or not. The test prints the number of outputs that were ever x or z after those 10 ns as ``unknown_outputs``.

``rtl/logic.sh`` is the logic bench. It runs the test with ``iverilog -g2012`` on the RTL and then fits the stage's model at the bench's corner with ``model/fit.py --fit-only`` (the model note), from block runs of the cells that the bench lists. It runs the self-checking bench below with the fitted parameters as plusargs, and then the stock flow through routing in a fresh folder of its own. The reset test runs again on the routed netlist (``6_final.v``) with the PDK's functional cell models (``sky130_fd_sc_hd.v`` and ``primitives.v``, FUNCTIONAL and UNIT_DELAY defined). Where the flow gives no routed netlist, the synthesised one (``1_2_yosys.v``) stands in, and a note in the output says so. Once all three have run, it prints a note naming the netlist of the gate-level test, ``unknown_outputs`` for each reset test, RTL first, and then the bench's ``failures``. It exits non-zero when the fit, Icarus or the synthesis fails, a simulation stops with an error, or a test prints no figure or more than one line of it.

=================  ===============  =====
Test               unknown_outputs  Limit
=================  ===============  =====
reset, RTL         0                0
reset, routed      0                0
=================  ===============  =====

The figures are from ``signoff sim signoff/baoslew.toml logic --corner tt --schematic --samples 0`` at commit b946f4a with this bench, which took 2 minutes 10 seconds on two cores. The routed netlist held 32 cells with its clock tree and its hold buffers (six dlygate4sd3_1 and three clkdlybuf4s15_1), and no tap or fill cells.

Self-checking bench
-------------------

``rtl/baoslew_ctrl_tb.sv`` joins ``baoslew_ctrl`` to the stage's real-number model (``model/baoslew_model.sv``) as the stage joins them. ``en`` and ``clk`` drive both, and ``run`` enables the model's clock generator. ``clk`` runs at 1 MHz, high for 400 ns, and the bench can hold it high or low for any time. ``vref`` is 0.9 V. ``vin`` is changed 50 ns into every sample phase, alternately to a level between 0.6 V and 0.75 V and to one between 1.05 V and 1.2 V, drawn from a fixed seed, so that every sample is a step of at least 0.9 V at the output. The bench runs in Icarus Verilog 13 with ``iverilog -g2012`` and prints one line per failed check, then ``failures``. It simulates the RTL only. The routed gates are covered by the reset test, and the synthesised gates, as transistors, by the function bench.

The model runs on the parameters that the logic bench fits at its corner, passed as plusargs, and the bench stops at time zero when any of them is missing. These stay the bench's own.

==========  ========  ===================================================================
Parameter   Value     Reason
==========  ========  ===================================================================
STARTUP     1330 ns   slowest bias start-up of the transistors at any corner (x within 0.1 mV of its rest after en at ss_hot, ``make sweep-bias-startup``)
NOISE       214.7 uV  output noise estimate of the stage at ss_hot, so that the noisy output differs from the checked one
SEED        11        fixed, as is the seed of ``vin``
==========  ========  ===================================================================

The target of a sample is the model's settled value for the ``vin`` and ``vref`` held at the clock's rise, computed from the gain, offset, curve2 and curve3 that the model runs on. It is compared with the model's noiseless copy of the output (``clean``) at the fall of ``track``. The expected behaviour is counted in rising edges of ``clk`` since the last rise of ``en`` (edge 1 being the first after it), as in the sequence above. The bench counts a failure for each of these events.

=============================================  ==============================================================
Check                                          Failure
=============================================  ==============================================================
samples                                        a sample taken with ``valid`` high lies more than 0.5 mV from its target, or ``valid`` is unknown at a sample
clear                                          ``valid`` or ``run`` is still high 1 ns after ``en`` falls
valid against en                               ``valid`` rises while ``en`` is low, less than 1330 ns plus a 600 ns sample phase after ``en`` rose, or on any edge but edge 7
run against en                                 ``run`` rises while ``en`` is low, or on any falling edge but the one after edge 6
valid held                                     ``valid`` is low at the end of any frame from edge 7 on while ``en`` stays high
cut phases                                     ``run`` changes while ``clk`` is high, unless ``en`` low has just cleared it
held sample phase                              ``track`` rises while ``en`` is low
unknown outputs                                ``run`` or ``valid`` is x or z after time 0
completeness                                   ``valid`` never rose, rose a number of times other than the expected one, or the samples taken with ``valid`` high differ from the frames due (62 samples and 15 full counts in this schedule)
=============================================  ==============================================================

The schedule holds ``en`` low for three frames and then releases it at offsets from the clock. While ``valid`` is high it drops ``en`` for less than a frame between two clock edges, and it stops the clock with ``valid`` high and during the count. A schedule that has not finished after 1 ms of simulated time ends the run with an error.

========================================  ===============================================================
Stimulus                                  Cases
========================================  ===============================================================
release of en                             3 ns before a rise, 2 ns and 200 ns after a rise, 3 ns, 50 ns and 300 ns after a fall, and during a clock held low for 4 us
drop of en in a sample phase              400 ns from 100 ns after the fall, 5 ns ending 3 ns before the rise, 590 ns from 5 ns after the fall, 100 ns from 100 ns after the fall
drop of en in an amplify phase            200 ns from 100 ns after the rise, 20 ns from 2 ns after the rise, 380 ns from 10 ns after the rise, 1 ns ending 2 ns before the fall
drop of en during the count               200 ns in a sample phase, after edge 4 of a count
clock held high                           3 us with valid high, 2.5 us during the count
clock held low                            4 us with valid high, 3 us during the count
========================================  ===============================================================

The clean design printed ``failures = 0`` with 62 samples taken with ``valid`` high (signoff sim signoff/baoslew.toml logic, tt, commit 250841e, with the model of commit 598d9b0). The logic_bench and logic_reset rows were met in that run. In the CI sign-off of commit 02c1e9c the bench again printed ``failures = 0``, and the planted fault below was caught with 18 failures.

The planted fault ``tests/faults/ctrl_sync_clear.patch`` clears the synchroniser on the rising edge of ``clk`` instead of at once. A drop of ``en`` between two clock edges still clears the count, ``run`` and ``valid``, but the synchroniser keeps its ones, so the next count is two frames short. On a copy of commit 250841e with the patch applied, the same command printed ``failures = 18``. After each of the nine drops of ``en`` between two clock edges, ``run`` rose after edge 4 instead of edge 6, and ``valid`` rose at edge 5 after eight of them (the ninth was followed by the next drop first). 78 samples were taken with ``valid`` high against 62 due. Both ``unknown_outputs`` stayed 0, so only the self-checking bench catches this fault. The tests of ``tests/test_logic.py`` run the bench on the design and on further slips, namely ``valid`` cleared on the clock, a count one frame short or long, ``run`` taken on the rising edge and ``run`` never rising, and each of them fails the bench.
