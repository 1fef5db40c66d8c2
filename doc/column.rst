Column periphery
================

A column (``cells/cambra_column.sp``, typed out by ``scripts/gen_column.tcl``, and drawn as described
under Layout) holds 16 bit cells
on one write bitline pair and one read bitline, with a read port at the foot of the read bitline
and a write port at the foot of the write pair. Sixteen columns make the array, and the 2:1 column
mux picks one of the two columns of each bit.

Read port
---------

The read bitline (RBL) is precharged to VDD while PCH_B is low. In the access phase the addressed
read wordline turns on the foot device of each read stack in its row, and a cell that stores 1
discharges RBL. The sense stage is an inverter whose pull-up is a stack of two 0.30/0.13 um PMOS
over a 0.30/0.13 um NMOS, so the trip sits near 0.5 VDD (design review DR8) and a coupled step from
a neighbouring RBL does not reach it. The pull-up is stacked because it is the one device of the
port with all of VDD across it in retention (``doc/bitcell.rst``).

A half keeper (a long, narrow PMOS gated by the sense output) holds RBL high against the leakage of
15 unselected stacks. It is a small fraction of one stack's current, so a selected stack always
wins it.

Write port
----------

The write bitlines are precharged from VDDA, not VDD (DR5), so in retention they sit at the array
supply and a cell's pass gates see no bitline above its storage node. A write pulls one bitline of
the pair to ground through a two-device stack, a thick-oxide enable (WEN) over a thin-oxide data
device (D or DB). In retention the data is complementary, so the off enable alone blocks each
bitline, and thick oxide keeps that to picoamperes. The even and odd
columns have separate enables, so only the addressed column of each pair is written. The other
column sees a half-selected row with both bitlines precharged, which is the condition of the
half-select SNM row.

Column mux
----------

A transmission gate per input passes SO1 when SEL is high and SO0 when SEL is low.

Mux layout
~~~~~~~~~~

We draw one mux for each bit (``layout/cambra_colmux.tcl``, written to
``build/layout/cambra_colmux.gds`` by ``make layout``). It is 9.80 by 2.64 um (25.87 um2), the
width of a column pair, so the eight muxes make a strip of 78.4 by 2.64 um (207 um2) that joins
SEL, SELB, VDD and VSS by abutment. From the bottom up it holds the VDD rail, the PMOS strip in
its n-well, the SEL and SELB rails, the NMOS strip and the VSS rail. All four rails are Metal1
across the full width. Each strip carries its two devices at the schematic's 0.30/0.13 um between
SO0, DO and SO1 contacts. The two right-hand gates (SEL on the NMOS strip, SELB on the PMOS strip)
stand 0.50 um apart, so each passes the other's rail on its way to its own. An n-well tie and a
substrate tie sit beside the strips.

The mux sits directly under the pair with no gap. Its top edge lies on the lower edge of the
foot's VSS rail (y = -8.66 um in the column's frame), so the two VSS rails form one. The foot ends
and the mux begins on the substrate side, with NMOS devices and substrate ties on both sides of
the shared rail, so neither needs space from the other, and sharing the rail saves a rail and its
spacing (0.44 um) across the array. The foot's VSS via pads at the column's right edge hang
0.03 um below its rail into the mux's VSS rail, so the column's bounding box overlaps the mux by
that much, and the column must be placed by its origin.

SO0 and SO1 are Metal2 pins on the top edge at x = 1.77 and 6.67 um, under the centres of the two
feet's SO pins. The top level joins each with a Via1 on the foot's SO pin and a straight Metal2
drop of 1.2 um, which crosses the foot's Metal1 VSS rail and meets no Metal2 of the foot. DO
leaves on Metal2 at x = 4.90 um on the bottom edge, straight down toward the control. SEL and SELB
run on Metal1 along the strip. Metal2 in the mux lies only between x = 1.67 and 6.77 um, so the
top level can drop SEL and SELB to the control on Metal2 at either end of any mux. The mux uses
no metal above Metal2, so the control's lines to the feet's D, DB and WEN pins can cross the strip
on Metal3.

``signoff/colmux.toml`` holds the mux to DRC, LVS and the row ``colmux_function``. Its bench
(``benches/column_mux.sp``) drives the mux from the read ports of two drawn columns, whose read
bitlines kit buffers drive, into a kit latch input and 5 fF. It checks DO in four 5 ns slots,
which cover both columns and both levels, and measures the worst rising delay from SO to DO.
``signoff run signoff/colmux.toml`` in the whole CI run on a clean clone of commit d88f29b ended
SIGNOFF PASS with no DRC error and an LVS match, and ``scripts/kit_rules.tcl`` on the same GDS found no
violation (the farthest N+ point from a substrate tie is 2.76 um, and there is no wide metal).

.. list-table::
   :header-rows: 1

   * - Corner
     - DO errors
     - SO to DO (ps)
     - CPU (s)
   * - tt, 1.20 V, 27 C
     - 0
     - 119.4
     - 7.0
   * - ss, 1.08 V, 0 C
     - 0
     - 240.6
     - 6.6
   * - ff, 1.32 V, 85 C
     - 0
     - 66.1
     - 6.4
   * - sf, 1.08 V, 0 C
     - 0
     - 162.0
     - 6.0
   * - fs, 1.08 V, 85 C
     - 0
     - 156.2
     - 6.9

The schematic sized the gates for under 0.2 ns at ss. With the columns' own sense stage as the
driver, the schematic column and mux take 221 ps at ss (``signoff sim signoff/colmux.toml
column_mux --corner ss --schematic``), and the drawn mux adds about 0.8 fF of wire to DO.

Layout
------

The column is drawn by ``layout/cambra_column.tcl``, a Tcl script that Magic runs (``make layout``)
to write ``build/layout/cambra_column.gds``. The bit cell is drawn once under the kit's ordinary
logic rules, with no SRAM rule relief, and placed 16 times. Odd rows are mirrored, so each pair of
rows shares its n-well, its VDDA rail and its thick-oxide region, and the read wordlines of two
pairs run side by side 0.22 um apart.

The cell is 4.90 by 5.10 um (24.99 um2). From the bottom up it holds:

- RWL on Metal1, with a poly contact to the foot of the read stack, and a substrate tie.
- The read stack on one strip. The thick-oxide foot and the thin-oxide driver sit 0.68 um gate to
  gate with no contact between them (TGO.c and TGO.d). The thin side keeps the full 1.60 um at the
  oxide edge and steps down to 0.20 um before the driver, so the thick-oxide marker stops at the
  edge. The driver's gate is the Q poly of the right-hand inverter, run down past WWL.
- WWL on Metal1, with a poly contact to each pass gate.
- The NMOS strip: WBL contact, pass gate, Q, pull-down, VSS, pull-down, QB, pass gate, WBLB
  contact.
- The cross-coupling, in the 1.24 um that NW.c1 and NW.d1 set between thick-oxide NMOS and PMOS.
- The PMOS strip under the VDDA rail. Each mirrored pair shares one n-well tie, whose contact is
  centred on the rail between the two cells and drawn in the column.

Every device is drawn as one finger at its schematic size, and LVS matches sizes within 1%:

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W/L (um)
     - Drawn
   * - XPU_L, XPU_R
     - hv PMOS
     - 0.30/0.60
     - PMOS strip, gate shared with the pull-down below
   * - XPD_L, XPD_R
     - hv NMOS
     - 0.60/0.45
     - NMOS strip, sharing one VSS contact
   * - XPG_L, XPG_R
     - hv NMOS
     - 0.40/0.45
     - ends of the NMOS strip, gates on WWL
   * - XRD
     - lv NMOS
     - 0.20/0.13
     - read strip, drain on RBL through a dogbone contact
   * - XRA
     - hv NMOS
     - 1.60/0.45
     - read strip, source on a column of VSS contacts

The bitlines and supplies run down the column on Metal2. RBL keeps at least 0.68 um to the lines
beside it, and the VSS line at the right edge lies between this column's RBL and the next one's,
so two RBLs are never neighbours (design review DR8, R3.1).

.. list-table::
   :header-rows: 1

   * - Line
     - x (um)
   * - WBL
     - 0.60
   * - VSS
     - 1.90
   * - VDDA
     - 2.41
   * - RBL
     - 3.45
   * - WBLB
     - 4.33
   * - VSS, edge
     - 4.75

The foot holds the write stacks (thick-oxide enables and thin-oxide data devices on one strip,
with a shared VSS contact), the write-bitline precharge in an n-well on VDDA, and the read port in
an n-well on VDD. It is placed 0.60 um below row 0, which keeps the thick-oxide region of row 0
apart from the write strip's own so that Magic does not bridge them over the thin data devices.

The column is 4.90 by 90.29 um (442.42 um2, the area figure of ``signoff run
signoff/column.toml``). Sixteen columns make an array of 78.4 by 90.3 um, about 7,080 um2 before
the decoder, the column mux and the control are added.

The layout plots (``make plots``, ``scripts/plot_layout.tcl``) show the cell
(``doc/layout_cell.png``) and the column turned on its side with the foot at the left
(``doc/layout_column.png``).

Column sign-off
---------------

``signoff/column.toml`` (kind analog) holds the drawn column to DRC, LVS and the row
``column_function`` on its capacitance-only extraction. In the whole CI run on a clean clone of
commit 9c1adb2 it ended SIGNOFF PASS: no DRC error, an LVS match, 32 bits read back with no error
at every corner, and the planted layout fault (``rbl_contact_missing``) failed LVS. The bench's
design figures from that run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sense trip (V)
     - RWL to sense trip (ns)
     - Slowest write (ns)
   * - tt, 1.20 V, 27 C
     - 0.543
     - 0.437
     - 1.249
   * - ss, 1.08 V, 0 C
     - 0.500
     - 0.711
     - 2.345
   * - ff, 1.32 V, 85 C
     - 0.568
     - 0.379
     - 0.930
   * - sf, 1.08 V, 0 C
     - 0.534
     - 0.552
     - 1.988
   * - fs, 1.08 V, 85 C
     - 0.453
     - 0.640
     - 1.649

The slowest write still leaves about half of the 4.5 ns write wordline at ss.

``scripts/kit_rules.tcl`` measures the two kit rules that the kit's deck leaves out, on the same
GDS (``make kit-rules``, in the same run). The farthest point of an N+ area from a substrate tie is 4.41 um (LU.b,
at most 20 um), since every cell has its own tie. The only wide metal is the 0.40 um VSS strap
across each cell on Metal1, and its smallest space is 0.63 um (at least 0.22 um).

Extracted column
----------------

Once the column is drawn, every bench that instantiates ``cambra_column`` simulates its
extraction, and the array (``cells/cambra_array.sp``) no longer adds estimated wire to its
bitlines and wordlines. The table compares the extracted wire of one column, summed over every
capacitor on the net in ``signoff extract signoff/column.toml cambra_column`` on commit a8dbd0b,
with the estimates that the schematic benches used before. Device capacitance is in neither.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate before (fF)
     - Largest part of the extracted figure
   * - RBL
     - 16.74
     - 2.49 to ground, 1.28 to each neighbouring RBL
     - 4.8 to VDDA and 5.3 to WBLB, the Metal2 lines beside it
   * - WBL
     - 10.60
     - 5.05
     - 7.3 to VSS
   * - WBLB
     - 28.10
     - 5.05
     - 17.3 to VSS, mostly the edge line 0.22 um away
   * - WWL, one column
     - 1.32 (21.1 for 16 columns)
     - 18.82 for the row
     - 0.6 to VSS
   * - RWL, one column
     - 1.61 (25.8 for 16 columns)
     - 17.76 for the row
     - 0.86 to the RWL of the mirrored row beside it

The RBL carries about three times the estimate. An earlier track plan of the same script (not
committed), with RBL 0.34 um from VDDA, gave 24.3 fF, and spreading the tracks brought it to
16.7 fF (``doc/failures.rst``). The replica wordline in the decoder and the wordline loads of the
control bench now take the extracted figure for 16 columns (``scripts/gen_macro.tcl``). PCH_B
crosses every column on a Metal1 line of the foot (1.41 fF a column in the extraction), so its
estimated wire is now only the run from the control to the first column.

Read access by stage
--------------------

The read of 0xFF from row 15, column 1 in the read access bench at tt, broken down by stage. The
figures come from one run of ``benches/read_access.sp`` at tt with the stage nodes saved and
measured on the read at 40 ns, the deck otherwise unchanged. It used the netlists that
``signoff sim signoff/cambra.toml model --corner tt`` wrote for its own run (the extracted column
and the schematics of commit 8d7fe6d, which are those of 6faffb3), at the sense trip of 0.535 V
that the model bench measured.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (ns)
   * - CLK to RPH
     - 0.238
   * - RPH to RWL15 at half VDD
     - 0.196
   * - RWL15 to RBL at the sense trip
     - 0.565
   * - RBL at the trip to SO at half VDD
     - 0.502
   * - SO to DO (column mux)
     - 0.087
   * - DO to Q (output latch into a kit flop and 10 fF)
     - 0.298
   * - CLK to Q
     - 1.886

The bitline and the sense stage together take 57% of the access. Both follow the read bitline's
charge, which with every other cell of the column storing 1 is 37.9 fF over the swing to the
trip (``doc/model.rst``). The model bench prints the same stages at every corner from its read
path run; at ss they are in ``doc/model.rst``, Results.

Block figures
-------------

The figures below come from ``signoff sim signoff/cambra.toml BENCH --corner tt`` on the schematic
(typical models, 1.2 V, 27 C), with the wire loads that each bench sets, on the thin-oxide cell
before the storage core changed. They were not rerun on the extracted column, whose own
figures are in Column sign-off above. They are design checks and are not rows of the specification.
The figures of the present cell at the corner crossings are in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
   * - column_rw
     - bit errors over 32 reads of all 16 cells
     - 0
   * - column_rw
     - sense trip
     - 0.547 V
   * - column_rw
     - RWL to sense trip
     - 0.31 ns
   * - column_stack
     - one stack against the keeper, RWL to trip
     - 0.29 ns
   * - column_keeper
     - lowest RBL with 15 cells storing 1 and a read of 0
     - 1.20 V
   * - column_couple
     - lowest RBL of a column holding 1 between two discharging ones
     - 0.986 V
   * - column_mux
     - mux delay into a latch input
     - 91 ps
   * - column_leak
     - column leakage in retention, both supplies
     - 0.30 nA

The column benches run at the corner crossings of ``make crossings``, whose results are in
``doc/crossings.rst``. The whole-macro rows (checkerboard at every corner, read_access at ss)
carry the same circuits at every corner.

Read bitline coupling
---------------------

In a checkerboard row a column that reads 0 sits between two columns that
both discharge, so its RBL is pulled down through the coupling to both
neighbours while only its own wire and devices hold it. The column_couple
bench reads three neighbouring columns at once, the middle one holding 0 and
both outer ones 1, with every other cell holding 0. Its RBL wires and
couplings are the array's own subcircuits (``cambra_rbl_wire`` and
``cambra_rbl_couple`` in ``cells/cambra_array.sp``), and RWL0 carries a row
of the cell's read feet and its wire. The bench prints the lowest victim RBL
in the read phase and its margin to the sense trip, found by a DC sweep of
the read port alone.

The figures below come from ``signoff sim signoff/cambra.toml column_couple
--corner C`` on the schematic (tt 1.2 V 27 C, sf 1.08 V 0 C, fs 1.08 V 85 C).
The two other rows were run from a scratch configuration with the same deck
and only the RBL capacitors changed: the loads the array had before the
floorplan estimate (6.0 fF to ground, 3.5 fF to each neighbour), and the
coupling that two RBLs at the minimum Metal2 space of 0.21 um would have
(6.76 fF to each neighbour). The bench with one aggressor of 3.5 fF and
10 fF to ground, which this one replaces, gave 1.048 V at tt, 0.956 V at sf
and 0.938 V at fs.

.. list-table::
   :header-rows: 1

   * - RBL loads
     - Corner
     - Sense trip (V)
     - Lowest victim RBL (V)
     - Margin (V)
   * - array, 2.14 fF and 2 x 1.29 fF
     - tt
     - 0.548
     - 0.986
     - 0.438
   * - array, 2.14 fF and 2 x 1.29 fF
     - sf
     - 0.538
     - 0.905
     - 0.368
   * - array, 2.14 fF and 2 x 1.29 fF
     - fs
     - 0.459
     - 0.882
     - 0.423
   * - earlier, 6.0 fF and 2 x 3.5 fF
     - sf
     - 0.538
     - 0.793
     - 0.256
   * - minimum space, 2.14 fF and 2 x 6.76 fF
     - sf
     - 0.538
     - 0.527
     - -0.011

The estimate puts neighbouring RBLs 0.96 um apart (doc/control.rst, Wire
loads). At the minimum Metal2 space with no line between them the victim
crosses the trip at sf and its sense output starts to rise (0.18 V). The
drawn column therefore puts a VSS line between neighbouring RBLs (DR8).

The same bench on three extracted columns, with the coupling between them
kept at the bound of two bare lines one pitch apart (0.80 fF), was run on
the layout of commit 22064b2 (``signoff sim signoff/cambra.toml
column_couple --corner C``). The lowest victim RBL is 1.146 V at tt,
1.036 V at sf and 1.031 V at fs, 0.601, 0.498 and 0.576 V above the sense
trip, and no sense output moved by more than 0.1 mV.
