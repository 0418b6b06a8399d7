ota_core layout
===============

ota_core is drawn by ``layout/ota_core.tcl``, a Magic script that places every device with the
PDK's own generators (``magic::gencell``) and draws the wiring as rectangles. ``make layout``
runs it in ``build/layout`` and writes ``ota_core.gds`` there. Neither the GDS, the Magic cells nor
any extraction is kept in the repository.

.. image:: plots/ota_core_layout.png

The cell is 112 um wide and 176 um tall (19,713 um2). The devices sit in rows, each row in its own
guard ring (a p+ ring on vss around NMOS, an n+ ring on the body net around PMOS). A channel of
vertical met3 trunks, one for each net, runs along the left side, and the MIM capacitors fill a
column on the right. The nine ports run down to the cell's lower edge, where each is labelled on
its met3 trunk in the order of the schematic's subcircuit line. The plot is drawn by
``doc/plots/plot_layout.py`` from the GDS (``make plots``), with the drawing layers only.

Rows and matching
-----------------

Within a row the devices abut and share their guard ring. Every row uses one finger width and one
length, so its diffusions line up. From the bottom the rows are M6, M3 and M4, Mc7, the
resistors, M7, Mb7, the two rows of the input pair, then the adaptive-bias cell from Mtz up to Mt.

=====================  ==============================================================
Devices                Arrangement
=====================  ==============================================================
M1, M2                 Common-centroid cross-quad in two rows: M1a M2a above M2b M1b,
                       each half 12 fingers of 5 um, with a two-finger dummy at each
                       end of both rows. The well is on vdd_tail, the pair's body, and
                       the dummies are tied to it.
M3, M4                 One row, dummy M3a M4a M4b M3b dummy, each half two fingers of
                       7 um at a length of 2 um on a shared drain. The dummies are
                       single fingers with gate, drain and source on vss.
Mr1, Mr2               One row of 4 um fingers in its own well on vdd, in the order
                       ABBA five times (A for Mr1), between dummies on vdd. Each inner
                       pair of fingers is one device on a shared drain, and the last
                       finger of Mr1 is drawn mirrored to the first, so the row reads
                       the same from either end and both devices have their centroid
                       at its middle.
Mna, Mmy, Mnz          nfet_01v8_lvt fingers of 5 um in one row on the ra gate line;
                       Mnb, Mmz and Mny likewise on rb.
Mgy and Mry,           One row each, the diode beside the devices that mirror it.
Mgz and Mrz
M6, M7, Mt, Mty, Mtz,  One row each.
Msy, Mdy, Mdz, Mrt,
Mb7, Mc7
Rf, Rz                 Upright, side by side in one row.
Cc, Cg7, Cinp          Cc three units of 25.75 um, Cg7 two of 22.35 um and Cinp one of
                       22.36 um, because the generator draws at most 30 um a side. The
                       bottom plate (met3) of Cc is on out, of Cg7 on vdd and of Cinp
                       on vss.
=====================  ==============================================================

The schematic gives Cc and Cg7 as those units (``MF`` of 3 and 2), so that LVS compares like with
like. Their total areas are within 0.05% of the single plates that they replace.

Wiring
------

Each row reaches the channel on met2 tracks. Sources and drains are strapped by a via on every
column to a track laid over the diffusion, one track for each net, spaced evenly across the
finger width. The gate contacts are joined by a met1 strip over their row and brought to a track
at the height of the contacts, above or below the diffusion, so a row can carry two gate nets.
Below a gate length of 0.26 um the generator alternates the gate contacts between the top and the
bottom, so both strips are drawn and tied by a met1 jumper beyond the last column. A dummy's gate
strip is tied to its first source column. The guard ring's left side joins the body track of its
row. The p+ rings that the generator draws around Rf and Rz have no metal of their own and reach
vss only through the substrate.

The tracks of the pair rows are ordered so that each input's gate track lies once beside its own
device's drain track (inp beside o1, inn beside d2) and once beside vdd_tail, so that neither
input runs beside the other device's drain. In the replica row the replica tail's track lies
between those of ra and rb.

Each track ends on its net's trunk with a via to met3. inp and inn have neighbouring trunks of
the same length, from the lower edge to the replica row, between the vss trunk and a shield trunk
on vss, so that each sees the same neighbour and every track or strap that crosses one also
crosses the other. The shield is tied to every vss track that passes under it.

The capacitors leave on met4 from the top plate and on met3 from the bottom plate, which climbs
to met4 at the channel's edge, so that every crossing in the channel is met2 under met3 under
met4 and no router is needed. Each strap lies in a gap between two rows, never in a gap beside
the input pair, so that no strap crosses a row. Cc's out strap runs between Msy, whose drain is
out, and Mt, and its cz strap between Mtz and Mdz.

The adaptive-bias cell's rows are kept together in the upper half, and the rows that share the
small nodes of its rectifiers (ra, rb, gy, gz, y and z) are placed next to each other. These
nodes carry a few microamps, and their wiring sets how fast the boost turns on. In the first
floorplan their trunks ran most of the cell's height and the core's rising slew fell from
133 V/us on the schematic to 97 V/us (the failure note on the extracted slew). The falling side
comes first, from Mtz up to the sinks, so that z spans four rows, and its trunk is the last of
the channel with only the short vbn trunk beside it. The replica pair lies between the two sink
rows, so ra and rb span two rows each.

Checks
------

``signoff run signoff/ota_core.toml`` runs DRC (the PDK's KLayout deck and Magic's full rules)
and LVS (Magic's extraction against the schematic in netgen), and checks the netlist that the
benches simulate against the schematic and against its own capacitance extraction.
signoff/baoslew.toml gives ota_core the same layout and netlist, so every bench of the stage
simulates the extracted core, and only the other cells are schematic. The planted fault
``tests/faults/layout_jumper_spacing.patch`` draws the gate jumper 20 nm too close to its column,
which both DRC decks report as met1.2.

Simulated netlist
-----------------

``make layout`` also extracts the cell. ``layout/extract.tcl`` reads the GDS back, flattens it
and extracts capacitance only, with every finger as a device of its own (424 transistors). That
netlist made each bench three to four times slower than the schematic, so
``layout/merge_fingers.py`` types out ``build/layout/ota_core.pex.spice`` from it, in which the
identical fingers of one device (same model, width, length and nets) become one instance with
``m`` and ``mult`` set to their count (30 transistors). Every wiring capacitor and every
junction area is kept. ``mult`` makes the PDK scale the mismatch of the instance to the fingers'
whole area, so the spread is that of the fingers together. Magic lists the wiring capacitors in
another order on each build, and the order moved THD by up to 0.05 dB from one CI run to the
next, so the script writes them sorted by their nets and the netlist is the same on every build.

Fingers are not merged into one device of the total width with ``nf`` fingers, as the schematic
writes them. The PDK's corner shift of the threshold contains a narrow-width term in w, which it
reads as the instance's width, so at ff and 125 C a W36 nf9 device of the tail carried 0.85% less
current than its nine 4 um fingers apart (a design review finding).

On the layout of commit ccdd511 the step bench gave the same figures on the merged netlist as on
the per-finger extraction that ``signoff extract`` writes, to four digits at tt and at ff_hot
(falling overshoot 3.5518% on both, idle tail 47.82 uA on both), in 38 s instead of 134 s
(``signoff sim signoff/baoslew.toml step --corner CORNER --samples 0``).

MIM plate overlap
-----------------

Magic counts the met4 top plate of each MIM unit over its met3 bottom plate as wiring
capacitance between the two plates, although the kit's model of ``cap_mim_m3_1`` already holds
the whole capacitor. Left in, it added 4.4% to Cc. ``layout/extract.tcl`` therefore also draws
one lone unit of each size found in the cell and extracts it in the same way, and
``merge_fingers.py`` takes that unit's plate-to-plate capacitance off the wiring capacitor between
the plates, once for every unit. It stops with an error if a unit has no lone figure, or if less
capacitance lies between the plates than the units account for. The netlist's header lists what
was taken off.

=========  ==========  =====  ===================  ============  ============
Capacitor  Unit (um)   Units  Taken off a unit     Extracted     Left
                              (fF)                 (fF)          (fF)
=========  ==========  =====  ===================  ============  ============
Cc         25.75       3      58.60                176.83        1.03
Cg7        22.35       2      44.47                116.33        27.39
Cinp       22.36       1      44.51                69.16         24.65
=========  ==========  =====  ===================  ============  ============

What is left lies outside the units; a lone column of Cc's three units extracts only 0.74 fF
beyond the three lone units. On the step bench at ff_hot (``signoff sim signoff/baoslew.toml step --corner ff_hot
--samples 0 --at gain=2``) the correction moved the falling overshoot from 0.96% to 1.14% at
1.71 V and from 1.33% to 1.52% at 1.89 V, and the rising settling from 188.2 ns to 178.5 ns. The
loop deck (``benches/loop.sp``), run in ngspice at ff_hot on the same netlists, gave an
amplify-phase margin of 84.7 degrees against 85.1 degrees with the overlap left in.

Extracted wiring
----------------

The extraction holds 1,075 fF of wiring capacitance once the plate overlap is taken off (1,385 fF
as Magic counts it). The signal nets with the most are below (fF, to every other net, summed over
``build/layout/ota_core.pex.spice``). Of the supplies, vss carries 559 fF, vdd 350 fF and
vdd_tail 249 fF.

======  =====  ========================================================================
Net     fF     Largest parts
======  =====  ========================================================================
out     148    68 fF to vss, 37 fF to vdd and 12 fF to g7
tail    127    57 fF to vdd_tail, whose wells lie under the tail's tracks in the rows
               of the pair, Mt, Mty and Mtz, and 13 fF each to o1 and d2
o1      84     31 fF to vss, 13 fF each to tail and d2
inp     77     25 fF to vss, 12 fF to vdd_tail and 10 fF to inn
y       70     32 fF to vdd, 10 fF to vdd_tail and 10 fF to vss
inn     69     17 fF to vss, 13 fF to vdd_tail and 10 fF to inp
d2      63     23 fF to vss, 13 fF to o1 and 12 fF to tail
g7      54     27 fF to vdd, 13 fF to vss and 12 fF to out
z       47     14 fF to vdd_tail, 13 fF to vdd and 7 fF to vss
======  =====  ========================================================================

The schematic's wire loads (5 fF to 20 fF on out, o1, tail, y and z) were taken out when the
layout was added.

Coupling
--------

The table gives the coupling between the nets whose balance matters, in fF summed over both
orders of each pair in ``build/layout/ota_core.pex.spice``. The last column is all of the net's
wiring capacitance. The table is typed out by ``layout/coupling.py`` (``make coupling``) and is
not edited by hand.

.. coupling table, typed out by layout/coupling.py (make coupling)

======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
fF      inp     inn     o1      d2      ra      rb      tail    rtail   out     cz      all
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
inp             10.26   8.37    0.83    4.38    0.40    7.04    2.04    0.17    0.34    77.2
inn     10.26           0.48    7.95    0.28    1.76    6.97    2.05    0.16    0.21    68.6
o1      8.37    0.48            13.19   0.00    0.00    12.55   0.00    9.23    0.48    84.2
d2      0.83    7.95    13.19           0.00    0.00    12.47   0.00    0.13    0.11    63.3
ra      4.38    0.28    0.00    0.00            0.80    0.00    8.13    0.00    0.00    37.5
rb      0.40    1.76    0.00    0.00    0.80            0.00    7.05    0.00    0.00    36.9
tail    7.04    6.97    12.55   12.47   0.00    0.00            0.00    5.02    0.55    126.9
rtail   2.04    2.05    0.00    0.00    8.13    7.05    0.00            0.00    0.00    31.9
out     0.17    0.16    9.23    0.13    0.00    0.00    5.02    0.00            1.03    148.1
cz      0.34    0.21    0.48    0.11    0.00    0.00    0.55    0.00    1.03            30.1
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

.. end of coupling table

The inputs see the output and the first-stage tail alike: 0.17 fF inp–out against 0.16 fF
inn–out, and 7.04 fF tail–inp against 6.97 fF tail–inn. Before the straps were moved into the
gaps and the trunks were made equal, the third design review read 1.6 fF inn–out with none on
inp, and 21.2 fF tail–inp against 18.0 fF tail–inn.
