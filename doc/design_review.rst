Design review
=============

The plan was reviewed before design work began, and a second review of the plan followed. Each
finding below gives the failing case, its severity, the fix and the test or run that covers it.
"Not yet" marks a finding whose cover waits for a part that is not built, and the part is listed in
signoff/pending.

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
     - not yet: the sequencer is not built (valid follows en), so neither the logic bench nor the
       en pulse in the function bench exists
   * - 8
     - The falling slew figure read charge sharing between the array and the reset output.
     - serious
     - Slew rates come from the slew bench, which holds the amplify-phase network static with
       2 pF on out and steps the bottom plate of Cs.
     - slew rows at every corner; the planted fault that removes the boost is not yet built
   * - 9
     - A plain loop break at the amplifier output leaves the load outside the loop and reads
       about 81 degrees where the loop has 48.
     - serious
     - Double injection at the amplifier output with the real switches and source impedances of
       each phase.
     - pm rows at every corner (loop bench); the cross-check against a 10 mV step in each phase
       is not yet run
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
     - not yet: the sequencer and its reset test are not built

Found in simulation
-------------------

Two figure definitions were refined when the first stage runs showed that, as written, they
measured something other than the stage. Each is recorded here because it changes how a row is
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
