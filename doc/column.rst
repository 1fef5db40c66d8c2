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
discharges RBL. The sense stage is a plain inverter with its NMOS twice the PMOS width, so the trip
sits near 0.5 VDD (design review DR8) and a coupled step from a neighbouring RBL does not reach it.

A half keeper (a long, narrow PMOS gated by the sense output) holds RBL high against the leakage of
15 unselected stacks. It is a small fraction of one stack's current, so a selected stack always
wins it.

Write port
----------

The write bitlines are precharged from VDDA, not VDD (DR5), so in retention they sit at the array
supply and a cell's pass gates see no bitline above its storage node. A write pulls one bitline of
the pair to ground through a two-device stack, enable (WEN) over data (D or DB). The even and odd
columns have separate enables, so only the addressed column of each pair is written. The other
column sees a half-selected row with both bitlines precharged, which is the condition of the
half-select SNM row.

Column mux
----------

A transmission gate per input passes SO1 when SEL is high and SO0 when SEL is low.

Block figures
-------------

The figures below come from ``signoff sim signoff/cambra.toml BENCH --corner tt`` on the schematic
(typical models, 1.2 V, 27 C), with the wire loads that each bench sets. They are design checks and
are not rows of the specification.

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
     - lowest RBL of a column holding 1 beside a discharging one
     - 1.048 V
   * - column_mux
     - mux delay into a latch input
     - 91 ps
   * - column_leak
     - column leakage in retention, both supplies
     - 0.30 nA

The column benches have not been run at the other corners yet. The whole-macro rows
(checkerboard at every corner, read_access at ss) carry the same circuits at every corner.
