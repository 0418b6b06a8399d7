ota_core layout
===============

ota_core is drawn by ``layout/ota_core.tcl``, a Magic script that places every device with the
PDK's own generators (``magic::gencell``) and draws the wiring as rectangles. ``make layout``
runs it in ``build/layout`` and writes ``ota_core.gds`` there. Neither the GDS, the Magic cells nor
any extraction is kept in the repository.

.. image:: plots/ota_core_layout.png

The cell is 110 um wide and 170 um tall (18,751 um2). The devices sit in rows, each row in its own
guard ring (a p+ ring on vss around NMOS, an n+ ring on the body net around PMOS). A channel of
vertical met3 trunks, one for each net, runs along the left side, and the MIM capacitors fill a
column on the right. Every port is labelled on its met3 trunk, at the trunk's lower end, in the
order of the schematic's subcircuit line.

Rows and matching
-----------------

Within a row the devices abut and share their guard ring. Every row uses one width and one length,
so its diffusions line up, and its sources and body share one net.

=====================  ==============================================================
Devices                Arrangement
=====================  ==============================================================
M1, M2                 Common-centroid cross-quad in two rows: M1a M2a above M2b M1b,
                       each half 12 fingers of 5 um, with a two-finger dummy at each
                       end of both rows. The well is on tail, the pair's body.
M3, M4                 One row, dummy M3a M4a M4b M3b dummy, single fingers of
                       3.5 um. Dummies have gate, drain and source on vss.
Mr1, Mr2               One row of single 4 um fingers alternating Mr1 Mr2 ten times,
                       between dummies, in its own well on rtail.
Mna, Mmy, Mnz          One row on the ra gate line; Mnb, Mmz and Mny likewise on rb.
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
at the height of the contacts, above or below the diffusion, so a row can carry two gate nets
(inp above and inn below in the pair rows). Below a gate length of 0.26 um the generator
alternates the gate contacts between the top and the bottom, so both strips are drawn and tied by
a met1 jumper beyond the last column. A dummy's gate strip is tied to its first source column. The
guard ring's left side joins the source track of its row. The p+ rings that the generator draws
around Rf and Rz have no metal of their own and reach vss only through the substrate.

Each track ends on its net's trunk with a via to met3. The capacitors leave on met4 from the top
plate and on met3 from the bottom plate, which climbs to met4 at the channel's edge, so that
every crossing in the channel is met2 under met3 under met4 and no router is needed.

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
simulates the extracted core, and only the other cells are schematic.

Simulated netlist
-----------------

``make layout`` also extracts the cell. ``layout/extract.tcl`` reads the GDS back, flattens it
and extracts capacitance only, with every finger as a device of its own (391 transistors). That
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

Extracted wiring
----------------

The extraction holds 1,282 fF of wiring capacitance. The signal nets with the most are below (fF,
to every other net, summed over ``build/layout/ota_core.pex.spice`` as ``make layout`` builds it
at commit 12cdbcf, with the replica pair of ten fingers a side). Of the supplies, vss carries
545 fF, vdd 378 fF and vdd_tail 126 fF.

======  =====  ========================================================================
Net     fF     Where most of it lies
======  =====  ========================================================================
out     322    177 fF to cz across the MIM units of Cc (a review finding), the
               rest on the trunk and the drains of M6, M7 and Msy
cz      206    the same 177 fF to out, and 17 fF to vss
tail    192    the input pair's well, about 60 fF to the substrate, and its trunk
g7      142    114 fF to vdd across the MIM units of Cg7, counted as for Cc
inp     115    62 fF to vss across the unit of Cinp, counted as for Cc, and 21 fF to
               tail, whose well lies under the pair's gate strips
o1      81     trunk from M6 to the pair rows, and the gate strips of M6
rtail   77     the replica pair's well, 33 fF to the substrate, and 25 fF to ra and rb
y       67     the gate strips and track of Msy, Mty and Mry, most of it to vdd
inn     58     gate strips of M2 and Mr2 and the trunk between their rows
d2      50     14 fF to tail, 13 fF to vss and 11 fF to o1, whose trunk runs beside
               it
z       45     the same for Mtz and Mrz, 14 fF to vdd and 14 fF to vdd_tail
======  =====  ========================================================================

The schematic's wire loads (5 fF to 20 fF on out, o1, tail, y and z) were taken out when the
layout was added.
