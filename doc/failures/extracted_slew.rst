Core slew on the first extraction
=================================

Symptom
-------
The first drawing of ota_core passed DRC and LVS at once, but its core bench at tt gave a slew of
97.3 V/us rising and 194.1 V/us falling (``signoff sim signoff/ota_core.toml core --corner tt``),
against 133.5 and 255.5 V/us on the schematic. Both still met the 40 V/us limit, but the loss of
a quarter of the slew would also come off the stage's settling.

Cause
-----
The same run was repeated by hand with the extracted netlist's wiring capacitors on some nets
taken out (``ngspice -b`` on a copy of the bench's run folder, ``benches/slew.py`` on its output).
With every wiring capacitor taken out the schematic figures came back (133.5 and 255.5 V/us), so
the devices themselves were drawn as netlisted.

========================================  ==============  ==============
Wiring capacitors taken out               rise (V/us)     fall (V/us)
========================================  ==============  ==============
none                                      97.3            194.1
on gy, gz, ra, rb and rtail               124.6           243.6
on y and z                                118.2           228.1
on cz and out                             103.3           196.4
on g7 and g7b                             98.4            194.3
on o1 and d2                              97.7            193.3
on tail                                   95.1            193.8
========================================  ==============  ==============

The rectifier nodes of the adaptive-bias cell carry a few microamps, so every femtofarad of wire
slows the boost. In the first floorplan the rows of the replica pair, its sinks, its sources and
the boost devices were spread over the whole height of the cell, and each of those nodes had a
trunk of 80 um to 130 um with another rectifier trunk 0.5 um beside it. gy, for one, had 42 fF,
of which 12.5 fF was to y and 9.8 fF to z.

Fix
---
The rows of the adaptive-bias cell were gathered into one block, in the order replica pair,
sinks, sources, diodes and boost devices, so that each rectifier trunk spans only the rows that
it joins, and the trunks were spaced 1.0 um apart. gy, gz, ra and rb fell to 22 fF to 25 fF, y to
67 fF and z to 51 fF, and the core bench at tt gave 109.5 and 209.6 V/us. The block was later
reordered once more around z (the failure note on the falling boost under mismatch). The rest of the loss is
in the gate strips and tracks of the wide short-channel boost devices (y to vdd, 32 fF) and in
the wells of the two pairs, which are on their own source nodes.
