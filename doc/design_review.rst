Design review
=============

The plan was reviewed before design work began, and a second review of the plan followed. Each
finding below gives the failing case, its severity, the fix and the test or run that covers it.
Where a cover is not run in CI, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise budget left out the amplifier noise frozen on x when S5 opens. With Cc of
       0.75 pF at ss_hot the stage reaches 270 to 300 uV while the figure read about 190 uV.
     - serious
     - Cc of 2 to 2.5 pF with a 35 uA tail. The noise bench adds the reset-phase term to the
       amplify-phase term and prints both apart.
     - noise row at ss_hot (noise bench)
   * - 2
     - Standard-threshold transmission gates stop conducting near 0.9 V at ss_cold, so S3 gives a
       time constant above 100 ns inside the amplify loop.
     - serious
     - Low-threshold gates sized to on-resistance budgets per switch at ss_cold.
     - ``make sweep-switches`` (Switches, Units per role); step rows at ss_cold
   * - 3
     - A standard-threshold PMOS pair puts the tail node above the supply at ss_cold.
     - serious
     - pfet_01v8_lvt pair with its body on its source, sized for a source-gate voltage below
       0.86 V with the whole boosted tail in one device.
     - ``make sweep-pair`` (Input pair headroom); tail_boost and settle rows at ss_cold
   * - 4
     - A boost designed at the row's floor of four falls to 3.7 with a few percent of mismatch.
     - serious
     - Replica sensing without a loop, designed for a boost of about six.
     - tail_boost rows at every corner and their ten-sample mismatch rows
   * - 5
     - The step figures passed when nothing stepped (track stuck low, bias off, swapped inputs).
     - serious
     - The step script checks each stepped frame against targets from the bench's own inputs
       and prints no value when the stage did not step.
     - step script tests, cases for the three faults
   * - 6
     - tail_boost divided by an unguarded idle current and took a raw peak.
     - serious
     - Peak of a 2 ns running mean between the clock's rise and the fall of track, and no value
       unless the idle tail lies within a factor of two of 35 uA.
     - step script tests, cases for a dead tail and for displacement spikes
   * - 7
     - A short low pulse on en turns the bias off while the sequencer misses it, so valid stays
       high over samples from an unbiased amplifier.
     - serious
     - en low resets the sequencer asynchronously and its release passes the synchroniser. en low
       shunts ibias to vss in the bias block.
     - logic bench around the model (nine drops of en shorter than a frame, in sample and
       amplify phases and during the count) and its planted fault, which clears the synchroniser
       on the clock; function bench, with a 400 ns drop of en between two clock edges on the
       sequencer's gates at every corner
   * - 8
     - The falling slew figure read charge sharing between the array and the reset output.
     - serious
     - Slew rates come from the slew bench, which holds the amplify-phase network static with
       2 pF on out and steps the bottom plate of Cs.
     - slew rows at every corner; the planted fault abias_mtz_width cuts the falling boost to a
       tenth and fails tail_boost_fall. No planted fault removes the boost from the slew rows.
   * - 9
     - A plain loop break at the amplifier output leaves the load outside the loop and reads
       about 81 degrees where the loop has 48.
     - serious
     - Double injection at the amplifier output with the real switches and source impedances of
       each phase.
     - pm rows at every corner (loop bench); the cross-check against a 10 mV step in each phase
       (loop_step bench) has no row, so CI does not run it
   * - 10
     - S5 and the vin source put a pole and a zero into the reset loop.
     - minor
     - S5 below 300 ohm at ss_cold, and the source impedances stay in the reset-phase loop bench.
     - pm_reset row at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up figure looked only for the first good sample, so samples taken with valid
       high while the bias was still settling passed unseen.
     - serious
     - startup_us runs from en's rise to the first sample taken with valid high, and is printed
       only if that sample and every later one of the start-up run lie within 0.5 mV of the
       settled output.
     - startup row at every corner (function bench); function script tests
   * - 2
     - The noise figure integrated the voltage at x, which shows only the kT/C of the capacitance
       directly on x, so a good stage read about 260 uV.
     - serious
     - The reset term integrates the noise of the held charge referred to the output,
       [Cs v(x,b1) + Cf v(x,b2) + Cp v(x)]/Cf, formed by a behavioural source that loads nothing,
       with no (1/beta) squared factor. Its floor is kT(Cs+Cf+Cp)/Cf squared.
     - noise row at ss_hot (noise bench); noise script tests
   * - 3
     - With en tied high from power-up the sequencer is never reset and valid may rise at once.
     - serious
     - en must be held low until vdd is in range (port table of the README and the datasheet).
     - reset test of the sequencer in Icarus on the RTL and the synthesised gates (logic bench);
       the rule stands in the README's port table and the datasheet

Review of the first transistor-level cut
----------------------------------------

The landed stage was read as netlists, waveforms, benches and scripts, and stimuli that the
project did not use were run on a copy (the step bench at ff and 125 C, THD at several corners and
frequencies, random samples and full-scale steps). A second review then worked the revised plan by
arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At ff, 1.71 V and 125 C the idle tail was 92 uA instead of 35 uA, the supply current
       286 uA, no tail_boost was printed, and the held output drifted by about 2 mV/us after a
       rising step, so settle_rise read 1317 ns.
     - serious
     - S5 is an NMOS switch, and the adaptive-bias cell has its dead bands back (see the
       adaptive-bias note and the leakage failure note). The idle tail must stay within 20% of
       45 uA and the held output must move less than 0.1 mV between 0.4 and 1.5 us.
     - the corner ff_hot on every row; idle_tail_ua and drift_rise_mv, drift_fall_mv of the step
       bench
   * - 12
     - The noise row missed at 330 uV with no margin in sight from Cc alone, because the second
       stage and Rz do not fall with Cc in the reset term.
     - serious
     - The plan's noise means in order: Cc of 4 pF with a 45 uA tail, Rz near 1/gm6, capacitance
       switched in during phi1 across Cc and on out, a decoupled gate on the second-stage source,
       a falling boost device off at rest, and less mirror gm. Target 225 uV.
     - noise row at ss_hot; per-device summary before and after in the noise failure note
   * - 13
     - The noise bench read the amplify term with out at 1.45 V (its 10 GOhm DC path could not
       hold the leakage), counted the bench's source resistors, used a written Cp and read cf
       from the cs node.
     - serious
     - Two noiseless 10 MOhm resistors put out at 0.9 V, checked by the script, and the sweep
       starts a decade above their corner. The source resistors' density is taken out and printed
       apart. Cs, Cf and Cp come from the operating point of the held state.
     - noise script tests (cs not equal to cf, out off midscale, sources as large as the stage);
       noise row
   * - 14
     - Six mismatch samples at ss_cold gave a falling boost of 4.30 at worst, with mismatch run at
       tt only.
     - serious
     - The boost is designed for at least 5 at every corner and sample.
     - tail_boost mismatch rows at tt, ss_hot and ss_cold
   * - 15
     - THD was -67.6 dB at ss_cold at 7/64 MHz and fell to -55 dB near 29/64 MHz, following the
       tracking error of the sampling switches.
     - serious
     - S1 and S2 of four units each. THD against input frequency is recorded.
     - thd row at every corner with 3 dB of margin; ``make sweep-thd-frequency``
   * - 16
     - Swapping max for min in step.py or slew.py, or removing the slew script's sign check, left
       every test passing.
     - serious
     - Cases with two unequal frames or steps per direction in both orders, and a non-inverting
       output case.
     - step, slew and results-table tests
   * - 17
     - en rose 0.8 us before the first clock edge, so 1.2 us was the only value that startup_us
       could take.
     - serious
     - en rises at several offsets from the clock, one a few ns before a rising edge, and every
       later sample must lie within 0.5 mV of its own target.
     - startup row at every corner, with valid from the sequencer's gates; function script
       tests
   * - 18
     - A clean PATH gives the system python3, which has no pytest and refuses pip.
     - serious
     - .ci/run makes its own virtual environment and puts it first on PATH, so the post scripts of
       the sign-off use it too.
     - .ci/run in a clean clone with an empty HOME and a plain PATH
   * - 19
     - The phase leads sat at 1.89 ns at ss_hot and 1.08 ns at ff_cold against a window of 1 to
       2 ns that nothing derived, with no mismatch run.
     - minor
     - The window is 0.5 to 5 ns, derived in the clock generator note from what each lead
       protects.
     - ``make sweep-clkgen`` at five corners with mismatch, recorded in the clock generator note
   * - 20
     - Raising Cc to 5 pF while keeping the time constant needs a 70 uA tail and 258 uA, and with
       the replica cell unscaled the boost falls to 2.6 to 3.0.
     - serious
     - Cc of about 4 pF with a 45 uA tail sized from the settling budget, replica tail and boost
       mirrors scaled with it.
     - tail_boost rows and their mismatch rows; iq row
   * - 21
     - With Cc as the main means, the reset parts that do not fall with Cc already make 172 uV.
     - serious
     - Compensation switched in during phi1 as a planned means, gate area against flicker,
       flicker and thermal parts printed per device.
     - noise row; the per-device summary of the noise failure note
   * - 22
     - A phi1 load on x traps kT/C of its own when its switch opens, about 80 uV at the output
       against 35 uV saved; on out alone it halves the reset loop's second pole.
     - serious
     - Capacitance only on out and across Cc, released with phi1 after phi1e, paired with
       compensation, and included in the reset noise run.
     - pm_reset row; noise row
   * - 23
     - The final value of the settling figure is taken 1.1 us after the 400 ns sample, so a drift
       of 0.25 mV/us moves it by half the band.
     - serious
     - Drift below 0.1 mV between 0.4 and 1.5 us at ff_hot, about 90 pA into x.
     - settle rows at ff_hot; drift figures of the step bench
   * - 24
     - In a bench that runs only the amplify phase, x has no DC path: the core slew bench leaves
       it to gmin, and the amplify noise run leaves out near 0.6 V.
     - serious
     - The core bench resets x through a tgate and releases it before stepping. The amplify noise
       run has a noiseless DC path on x and starts a decade above its corner.
     - core slew rows of signoff/ota_core.toml; noise row

Review of the drawn core
------------------------

The drawn ota_core was read as its Magic script, its GDS and its extraction, and the stage's step,
slew, loop and noise benches were run on it at the corners where the schematic had its thinnest
margins.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The falling overshoot at ff_hot had 0.26% of margin on the schematic. The extracted core
       gave 5.15%, and 4.87% with every wiring capacitor taken out, because the drawn junctions
       differ from the schematic's estimates.
     - serious
     - Rz of L1.5 (about 1.5 kOhm), which gives 3.55% on the extracted core with 211.8 uV of
       noise at ss_hot (the failure note on the falling overshoot on the extracted core), and
       3.53% and 212.0 uV in the CI sign-off of 6477d93. With the replica pair widened for
       L7 it is 4.21% and 214.7 uV (CI sign-off of 02c1e9c).
     - overshoot_fall row at ff_hot, noise row
   * - L2
     - The rectifier nodes of the adaptive-bias cell carry a few microamps, and long trunks side
       by side took a quarter of the core's slew.
     - serious
     - The cell's rows are kept in one block with the rectifier trunks spaced 1.0 um apart (the
       failure note on the extracted slew).
     - slew and tail_boost rows; core slew rows of signoff/ota_core.toml
   * - L3
     - Magic's extraction counts the met4 to met3 overlap across each MIM unit as wiring on top
       of the device, although the top plate lies between them. A lone 20 um unit extracts with
       35.8 fF between its plates besides the device, and Cc with about 180 fF (4.5%).
     - minor
     - Taken off (third review, finding 30). The extraction also extracts a lone unit of each
       size, and the plate capacitance of that unit is subtracted from the wiring between the
       plates once for every unit (58.60 fF for a unit of Cc, the ota_core layout note).
     - tests/test_merge_fingers.py on tests/cases/mim_flat.spice; step and loop benches on the
       corrected extraction
   * - L4
     - Below a gate length of 0.26 um the generator alternates the gate contacts and leaves each
       metal1 pad under the minimum area, so a device drawn without straps fails DRC.
     - minor
     - Both gate strips are always drawn and tied by a jumper.
     - drc of signoff/ota_core.toml
   * - L5
     - The wells of the input pair and the replica pair are on their source nodes, so tail and
       rtail carry 60 fF and 19 fF of well capacitance to the substrate that the schematic never
       had.
     - minor
     - Kept at first, as the pair's body on its source kept the tail below the supply at
       ss_cold. For the headroom at fs_hot the input pair's well moved to vdd_tail and the
       replica pair's to vdd, so that capacitance now lies on the supplies.
     - every bench of the stage on the extracted core
   * - L6
     - The PDK's corner shift of the threshold has a narrow-width term in w, and reads w as the
       instance's width. A device netlisted as W36 with nf 9, as the schematic writes it, gets
       the shift of a 36 um device, while its drawn fingers are 4 um wide. At ff and 125 C the
       tail device carried 0.85% less current as one W36 nf9 instance than as nine fingers.
     - minor
     - The simulated netlist keeps the drawn fingers (identical fingers merged with m and mult,
       never into nf). The schematic keeps nf, so its figures at ff and ss differ slightly from
       the drawn core's.
     - step bench on the merged and the per-finger netlists (the ota_core layout note)
   * - L7
     - The falling boost under mismatch has a wide spread, led by the replica pair's offset.
       Ten fixed samples cannot resolve its tail, and because a seed's draws are dealt to the
       devices in netlist order, a change of layout or netlist makes them other dies: the first
       CI run with merged fingers had two of ten below 4 at every corner, and the CI run of
       05d3169, after the valid inverters left the stage, three of thirty.
     - serious
     - Partly fixed. The replica pair has twice the area (W40 L0.5) and Mty 12 times Mdy. Thirty
       samples at ss_cold then gave 4.10 to 7.11 with a mean of 5.72 and a standard deviation of
       0.89, so a few dies in a hundred may still fall short. Every further change that raised
       the falling boost raised the falling overshoot at ff_hot past 5% (the failure note on the
       falling boost under mismatch). A wider margin needs a change to the rectifier, such as a
       faster z node or better-matched sinks and sources.
     - tail_boost_fall_mismatch row; 40 samples at tt and 30 at ss_cold recorded in the
       failure note

Review of the signed-off stage
------------------------------

The stage signed off at five corners was run where the corner set did not look (the kit's fs and
sf corners hot and cold, the top of the supply, three sigma of mismatch, the value that the ADC
holds), and the revised plan for the gain of four was worked through by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The adaptive bias died at the kit's fs corner, hot (nmos slow and pmos fast as the models
       are loaded), 1.71 V, 125 C: rising boost 1.20, falling 2.49, rising slew 5.7 V/us, rising
       settle 447 ns. The replica pair had 59 mV across it against 130 mV for saturation, and the
       main pair was at the edge.
     - blocks release
     - Both pairs' wells on a supply, nfet_01v8_lvt loads of low gate-source voltage for both
       pairs (the input pair headroom note, the failure note on the boost collapse at fs_hot).
     - fs_hot in the corner set of every row and of the mismatch rows; ``make sweep-headroom``
       (both pairs 0.19 V or more beyond saturation at nine corners); ``make sweep-crossings`` at
       sf and fs, hot and cold (outside CI, recorded in the crossings note)
   * - 28
     - Falling overshoot of 5.60% at ff, 125 C and 1.89 V: the tail was still 219 uA as the output
       passed its target.
     - blocks release
     - The fs_hot sizes: the falling overshoot is 1.74% at ff_hot and 1.89 V, at most 2.64% over
       ten samples. The tail is still at 3.1 times its rest (extracted core) as x reaches its
       settled value and under 1.2 times 14 ns later, so the boost is released after x's
       return, not by it; that part stays open.
     - step rows at 1.89 V at every corner; overshoot_fall_high_supply_mismatch (ten samples at
       ff_hot, 1.89 V); ``make sweep-boost-release`` (outside CI, the adaptive-bias note)
   * - 29
     - The falling boost's mean less three sigma was 3.4 to 3.8 at tt, ss_hot and ss_cold, and
       sf_cold gave 3.66 in ten samples.
     - blocks release
     - Not fixed. The first-stage mirror at W28 L2 and a narrower falling dead band raised a
       hundred dies at ss_cold from 2.85 to 3.71 (mean less three sigma), but some dies now
       rest with the falling boost device on. The rectifier's dead band must be redesigned
       (the failure note on the falling boost over a hundred dies).
     - the three-sigma and mismatch rows, unmet and listed in signoff/pending; ``make
       sweep-step-hundred`` and thirty samples at sf_cold and fs_cold in ``make sweep-crossings``
       (outside CI, the adaptive-bias and crossings notes)
   * - 30
     - Magic counted the met4 over met3 overlap of each MIM unit on top of the capacitor's own
       value (36 to 59 fF a unit, Cc 4.4% high), which hid overshoot.
     - costs margin
     - Each unit's plate-to-plate capacitance from a lone-unit extraction is taken off the merged
       netlist (the ota_core layout note).
     - overshoot and pm rows on the corrected extraction; MIM cases of the finger-merging tests
   * - 31
     - THD and gain were read before the ADC switch opened, on the node and not on the held
       charge.
     - blocks release
     - A bottom-plate ADC stand-in whose top plate is released by the clock's fall, ahead of
       track; gain and THD from the charge held on the floating top plate, with the value at the
       instant printed beside it.
     - thd and function rows; waveform tests with a planted charge and a pedestal of known shape
   * - 32
     - The model's falling knee was bisected on a frame of the judged step deck.
     - serious
     - Both knees are solved from block runs that are not the step deck: the slew run for the
       rise, a run of the ADC array joining the static amplify network for the fall (the model
       note lists the source of each parameter).
     - model_settle at tt, printed at every corner; model fit tests
   * - 33
     - The tail's swing kicks vcm through the pair's gate capacitance: 37 mV on inp behind 1 kOhm
       at ss_hot.
     - costs margin
     - The datasheet gives the largest vcm source impedance.
     - ``make sweep-vcm-source`` (outside CI, the datasheet)
   * - 34
     - The flow bench's slack reading could be wrong and still pass.
     - serious
     - Setup and hold figures are cross-checked against the report's max and min path slacks, the
       derate is confirmed in the log, and violators are a figure.
     - flow rows; flow figure tests on short reports
   * - 35
     - Two measurement mutations survived the tests (thd.py on the first 64 frames, step.py
       dividing by the first idle frame).
     - serious
     - A test case with leading frames that differ from the rest, for each.
     - THD and step script tests
   * - 36
     - The logic bench ran an old model, and the reset test looked only at clock edges and at the
       synthesised netlist.
     - serious
     - The bench passes the current fit at tt, the reset test watches outputs from time zero, and
       the gate-level test runs the routed netlist.
     - logic rows; logic tests
   * - 37
     - With PDK_ROOT unset, make stopped at xschem's rcfile with no message; with a wrong PDK_ROOT
       every row failed on Magic.
     - serious
     - The Makefile takes /opt/pdk when PDK_ROOT is unset, as signoff does, and stops naming the
       kit path when no sky130A kit is there.
     - Makefile test with the made-up kit path /nokit
   * - 38
     - The core's layout had Cc's out strap over the pair row, unequal inp and inn trunks, an ABAB
       replica and ports inside the cell.
     - costs margin
     - Straps in the gaps between rows, equal neighbouring trunks, an ABBA replica of shared-drain
       pairs, ports on the edge.
     - the layout note's coupling table, typed out from the extraction; coupling tests
   * - 39
     - The stage cannot be integrated: only ota_core is drawn, with no stage views, no licence and
       datasheet rows missing.
     - serious
     - A licence now; drawn cells, the stage assembly and the datasheet rows follow the gain of
       four.
     - not covered yet: later work (the licence is LICENSE)
   * - 40 to 44
     - The plan's gain of four: the latch of gain4, scripts that assume a gain of two, rows
       missing at gain four and under mismatch, the held value of a bottom-plate stand-in, and CI
       time.
     - blocks the design
     - As the plan's gain-of-four section gives them; the held value by charge on the top plate
       (finding 43) is built now.
     - finding 43: the waveform test with a planted charge; the rest with the gain of four, whose
       rows stand in the pending list
   * - 45
     - The cause of finding 27: the kit's fs moves pfet_01v8_lvt's threshold 155 mV lower and
       nfet_01v8's 27 mV higher, so the low-threshold pairs lose their drain-source voltage above
       nmos loads.
     - blocks release
     - As finding 27.
     - as finding 27
   * - 46
     - A 1 ns drop of en at ss_cold left valid high. The slew rate's reading was stated only in
       the model note.
     - serious
     - The datasheet bounds the drop at 400 ns and states the reading.
     - no run: documents only

Found in simulation
-------------------

Three figure definitions were refined when stage runs showed that, as written, they measured
something other than the stage. Each is recorded here because it changes how a row is
read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The settling window ended at the 50% point of track's fall. track follows the clock by a
       gate delay, and its edge pulls the array through the still-closed ADC switch by more than
       1 mV before that point, so every settling figure read the whole window.
     - serious
     - The window and its sample close at the clock's fall or at track's, whichever comes first.
     - step script test with track 0.6 ns after the clock and a 3 mV kick
   * - S2
     - The amplify-phase noise read at out includes the wideband noise of the second stage and
       the switches on the few tens of femtofarads at that node, which never reaches the 2 pF
       array behind the ADC switch, and its density did not roll off by 10 GHz.
     - minor
     - The amplify term is read on the array, the charge that the ADC samples, and both terms
       are integrated from 10 kHz to 100 GHz.
     - noise row at ss_hot
   * - S3
     - The held charge read as Cs v(x,b1) + Cf v(x,b2) + Cp v(x) counts the noise of the series
       resistances inside every device on x, charge that moves within x and never leaves it. Its
       density stayed flat to near 1 THz, so the reset term never rolled off.
     - serious
     - The reset term integrates the current that S5 delivers to x, read through S5's own port,
       on a copy of cf. Cp sets the kT/C floor: the network's junctions from the operating
       point, and the input of ota_core read on a probe copy of the cell, because its devices
       are renamed once it is extracted.
     - noise row at ss_hot; noise script tests
