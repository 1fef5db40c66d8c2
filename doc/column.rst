Column periphery
================

A column (``cells/cambra_column.sp``, typed out by ``scripts/gen_column.tcl``) holds 16 bit cells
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

Block figures
-------------

The figures below come from ``signoff sim signoff/cambra.toml BENCH --corner tt`` on the schematic
(typical models, 1.2 V, 27 C), with the wire loads that each bench sets, on the thin-oxide cell
before the storage core changed. They are design checks and are not rows of the specification.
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
drawn column must therefore keep neighbouring RBLs apart or put a supply
line between them (DR8), and the extracted column must be rerun in this
bench.
