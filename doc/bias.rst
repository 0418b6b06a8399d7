Bias distribution
=================

``bias`` turns the 10 uA that an outside source pushes into ``ibias`` into the two bias voltages of the stage. ``vbp`` is the gate voltage of a pfet_01v8 unit of W = 4 um and L = 1 um that carries 5 uA with its source at ``vdd``. ``vbn`` is the gate voltage of an nfet_01v8 unit of W = 2 um and L = 1 um that carries 5 uA with its source at ``vss``. A block mirrors them with devices of the same type and length, n units carrying n times 5 uA.

Ports
-----

=========  =========  ====================================================
Pin        Direction  Use
=========  =========  ====================================================
ibias      input      10 uA into the pin
en         input      high turns the block on, low turns every branch off
vbp        output     pfet unit gate voltage
vbn        output     nfet unit gate voltage
vdd        inout      supply
vss        inout      ground
=========  =========  ====================================================

Operation
---------

The input current flows through a wide-swing cascode of two vbn units (M3 with its cascode M4). The gate of M3 is tied to ``ibias`` through a pass gate, so ``vbn`` is the gate voltage at which two units carry 10 uA. A copy of that mirror (M12 with cascode M11) sinks 10 uA from the ``vbp`` branch, where two vbp units (M9) under a pfet cascode (M10) carry it, so ``vbp`` is the gate voltage at which one unit carries 5 uA. Both NMOS cascodes share ``vnc``, so the feet of the input mirror and of its copy sit at the same voltage.

The cascode biases come from two weak diodes. M15, one vbn unit, pulls 5 uA through the pfet diode M14 to set ``vpc``. M17, a copy of M14, feeds about 5 uA into the nfet diode M18 to set ``vnc``. Neither needs current from the ``vbp`` branch. If ``vnc`` is low when ``en`` rises, the input cascode is off and ``ibias`` rises, which raises ``vbn`` and with it the current into ``vpc`` and then ``vnc``, so the block has no stable off state while enabled.

When ``en`` is low, the pass gate opens and ``vbn`` and ``vnc`` are pulled to ``vss``, ``vbp`` and ``vpc`` are pulled to ``vdd``, and M7 shunts ``ibias`` to ``vss``.

Operating point
---------------

========================  ==============  ==================
Node                      Over corners    Note
========================  ==============  ==================
mirror feet (M3, M12)     0.20 to 0.32 V  set by ``vnc``
``vbp`` diode drain drop  0.25 to 0.37 V  set by ``vpc``
``vbp``                   0.43 to 0.65 V  lowest at ss_cold
``vbn``                   0.71 to 0.78 V
========================  ==============  ==================

At ss_cold ``vbp`` is 0.43 V, which leaves the NMOS cascode M11 about 0.2 V, so the feet cannot be raised further.

Results
-------

These are scratch runs, not a committed testbench. ``ibias`` is 10 uA from an outside current source with 0.2 pF on the pin, and ``en`` rises at 1 us through 500 Ohm with a 0.5 ns edge. ``vbp`` is loaded by 21 pfet units (about 1 pF of gate) and ``vbn`` by 4 nfet units, each with its drain at 0.9 V. The unit currents are read from one load unit of each type. Start-up is the time from the rising edge of ``en`` until that unit's current stays within 1% of its final value.

=================================  ======  ======  =======  =======
Quantity                           tt      ss_hot  ss_cold  ff_cold
=================================  ======  ======  =======  =======
pfet unit on vbp (uA)              5.18    5.11    5.19     5.22
nfet unit on vbn (uA)              5.47    5.30    5.45     5.70
supply current beyond ibias (uA)   19.9    18.8    18.9     20.5
start-up of vbp to 1% (us)         0.07    0.07    1.75     0.07
start-up of vbn to 1% (us)         0.05    0.06    0.26     0.98
=================================  ======  ======  =======  =======

With ``en`` low the supply current is below 0.2 nA, ``vbp`` equals ``vdd``, ``vbn`` is below 40 uV and ``ibias`` sits between 21 and 44 mV at every corner.

The slowest start-up, 1.75 us for ``vbp`` at ss_cold, fits within the 10 us that the stage allows from ``en`` to the first good sample. Note that the nfet unit reads 6 to 14% above 5 uA with 0.9 V on its drain, because the reference mirror works with only 0.2 to 0.3 V on its drain and L = 1 um nfet_01v8 has a low output resistance. A consumer whose drain sits lower is closer to 5 uA. The pfet unit stays within 5% at every corner.

Mismatch, supply ramps and the crossings of the specification's ranges have not been run.
