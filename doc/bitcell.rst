Bit cell
========

The cell (cells/cambra_bitcell.sp) is a 6T storage core on VDDA with a
two-transistor read stack. The core is built from the kit's thick-oxide
devices (sg13_hv_nmos, sg13_hv_pmos). The read driver XRD is a thin-oxide
NMOS gated by Q on the RBL side, and the access device XRA at the foot is a
thick-oxide NMOS gated by RWL. A stored 1 discharges RBL during a read. In
retention the off foot blocks the path from the precharged RBL. PMOS bodies
are on VDDA and NMOS bodies on VSS.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Use
   * - WWL
     - write wordline, gates both pass gates
   * - RWL
     - read wordline, gates the foot device of the read stack
   * - WBL, WBLB
     - write bitlines, precharged from VDDA
   * - RBL
     - read bitline, precharged from VDD
   * - Q, QB
     - storage nodes, brought out so that benches can hold them
   * - VDDA, VSS
     - array supply and ground

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W (um)
     - L (um)
     - Reason
   * - XPU_L, XPU_R
     - hv PMOS
     - 0.30
     - 0.60
     - Longer than the kit's 0.40 um minimum to weaken the pull-up against
       the pass gate. It sets the write margin at ss and sf.
   * - XPD_L, XPD_R
     - hv NMOS
     - 0.60
     - 0.45
     - 1.5 times the pass gate, which keeps half-select SNM above 200 mV at
       ff and fs.
   * - XPG_L, XPG_R
     - hv NMOS
     - 0.40
     - 0.45
     - Wider than the 0.30 um trial for write margin. Off current stays in
       picoamperes.
   * - XRD
     - lv NMOS
     - 0.20
     - 0.13
     - Thin oxide for read current. A 0.30 um driver gave no faster
       discharge, because the foot limits the stack.
   * - XRA
     - hv NMOS
     - 1.60
     - 0.45
     - Blocks the read path in retention. Wide for read access at ss,
       85 C, which was 3.524, 3.134 and 3.009 ns with 0.80, 1.20 and
       1.60 um feet.

The read and write ports were changed with the core, because once the cells
are thick oxide the ports carry most of the array's retention current:

- The sense pull-up of the read port (cells/cambra_rdport.sp) is now a stack
  of two 0.30/0.13 um thin-oxide PMOS, with the NMOS halved to 0.30 um. The
  pull-up is the one device of the port that is off in retention with all of
  VDD across it. The stack cuts the port's current at ff, 85 C from 1.83 to
  0.61 nA, and the trip stays where it was (0.57 V at ff, 1.32 V, 0.54 V at
  sf and 0.51 V at ss, 1.08 V, hand DC sweep of the inverter).
- The enable devices of the write stacks (cells/cambra_wrport.sp) are now
  thick-oxide 1.00/0.45 um NMOS. In retention DL and DLB are complementary,
  so one data device of each port is on and the enable device alone blocks a
  bitline at VDDA. The port's current at ff, 85 C falls from 0.81 nA to
  26 pA.
- The keeper and both precharge devices are unchanged. The keeper is on in
  retention, so it adds no leakage, and every stack beats it by a wide
  margin (see Read port below).

Decision
--------

We take the thick-oxide core with the thick-oxide foot. It holds every row at
every corner with 30 samples, stretch rows included, and the array leaks
18.1 nA at ff, 85 C against the 50 nA goal. The row that decided it is
retention leakage itself. The thin-oxide core leaks 437 nA, and the trial
with a thin-oxide foot 120.6 nA, so neither meets the goal, while every
margin row, the read access rows and the read port's stack and keeper hold
with the thick-oxide foot. The row closest to its limit is the read access
stretch row at ss, 85 C (3.009 ns on the schematic against 3.5 ns
extracted), see Read access below.

Retention leakage
-----------------

From ``signoff sim signoff/cambra.toml leakage --corner ff`` (VDD 1.32 V),
with ``--at temp=27`` and ``--at vret=0.5`` to ``0.7`` for the other
columns. The bench holds the array in the state the macro holds with the
clock low (every cell storing 1, DL low and DLB high on every write stack).
The per-path figures come from one probe cell, read port and write port on
their own sources, scaled to 256 cells and 16 ports. All figures are in nA.

.. list-table::
   :header-rows: 1

   * - Path
     - 85 C, 0.8 V
     - 27 C, 0.8 V
     - 85 C, 0.7 V
     - 85 C, 0.6 V
     - 85 C, 0.5 V
   * - Cell core (VDDA)
     - 2.90
     - 0.05
     - 2.80
     - 2.70
     - 2.58
   * - Write bitlines into cells
     - 1.42
     - 0.03
     - 1.36
     - 1.30
     - 1.24
   * - Read bitlines into cells
     - 3.63
     - 0.12
     - 3.52
     - 3.42
     - 3.33
   * - Read ports (VDD)
     - 9.75
     - 2.36
     - 9.75
     - 9.75
     - 9.75
   * - Write ports (VDDA)
     - 0.42
     - 0.10
     - 0.36
     - 0.32
     - 0.29
   * - Array, VDD
     - 13.38
     - 2.48
     - 13.26
     - 13.16
     - 13.08
   * - Array, VDDA
     - 4.75
     - 0.18
     - 4.53
     - 4.32
     - 4.11
   * - Array, total (``array_na``)
     - 18.12
     - 2.66
     - 17.79
     - 17.48
     - 17.19
   * - Periphery (``periphery_na``)
     - 1037
     - 152
     - 1037
     - 1037
     - 1037

The periphery (control, decoder and column mux on their own supply) is
brought into retention by one write and one read through its own pins, each
driven from a PWL source through 1 kohm with 0.1 ns edges, before the clock
stops low. The bench fails if the operating point fails (no transient
fallback) and if any latch or control output sits between 10% and 90% of VDD
at the end. It reads 1037 nA, the same as the landed figure, so the periphery
now sets the macro's retention current by a factor of 60.

The same bench on the first thick-oxide trial (thin ports, 0.60 um foot,
0.30 um pass gates, 0.30/0.40 um pull-ups) gave 51.6 nA: 6.3 core, 1.5 write
bitlines, 1.7 read bitlines, 29.2 read ports and 12.9 write ports. The
ports' 42 nA is what the port changes above remove. The retention supply
barely matters any more: from 0.8 to 0.5 V the array falls by 5%, since the
read ports stay on VDD. With a 1.20 um foot the array read 17.31 nA, so the
wider foot costs 0.8 nA.

Leakage sweep
-------------

``tclsh benches/cell_leakage_sweep.tcl`` (ff, 85 C, VDDA 0.8 V, VDD 1.32 V)
resizes one device group at a time around the chosen cell (three widths
and two or three lengths per group, within the kit's minimum lengths). The
chosen cell leaks 31 pA in all (11 core, 6 write bitlines, 14 read
bitlines). Across the whole sweep no cell leaks more than 44 pA (the
0.40 um pull-up) or less than 20 pA (a 0.60 um long foot), so the sizes are
set by margin and speed, not by leakage. The thin-oxide cell it replaces
leaked 1.571 nA.

Margins
-------

Mean and sigma of 30 fixed-seed mismatch samples per corner, from
``signoff sim work/var.toml BENCH --corner C --samples 30`` on a scratch
configuration that points at netlists identical to cells/ (hold SNM at
``--at vret=0.7`` for the stretch column, half-select SNM and write margin at
``--at vdd=1.08``). Each mean is the printed mean - 3 sigma plus three
printed sigmas. All figures are in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold 0.8 V
     - Hold 0.7 V
     - Half-select
     - Write margin
   * - tt
     - 355.5, 3.65
     - 307.4, 3.71
     - 258.9, 7.52
     - 294.6, 13.2
   * - ss
     - 359.5, 3.68
     - 310.6, 3.68
     - 265.8, 7.22
     - 242.9, 12.9
   * - ff
     - 343.9, 4.03
     - 299.1, 3.70
     - 224.9, 8.05
     - 354.8, 13.1
   * - sf
     - 353.2, 5.12
     - 302.6, 5.36
     - 280.6, 7.42
     - 244.2, 13.1
   * - fs
     - 333.8, 4.40
     - 287.5, 4.30
     - 225.0, 7.67
     - 356.0, 13.1
   * - worst mean - 3 sigma
     - 320.6 (fs)
     - 274.6 (fs)
     - 200.8 (ff)
     - 204.2 (ss)

Every row holds at every corner. The trial core had 132.0 mV of write margin
at sf with 30 samples (185 mV nominal), too close to its limit for a cell
that has not been drawn. Nominal figures from ``--samples 0`` steered the
change:

.. list-table:: Nominal margins in mV (foot 0.60 um)
   :header-rows: 1

   * - Pull-up W/L
     - Pass gate W
     - Pull-down W
     - Write sf
     - Half-select ff
     - Half-select fs
     - Hold 0.7 V fs
   * - 0.30/0.40
     - 0.30
     - 0.60
     - 185
     - 265
     - 258
     - 302
   * - 0.30/0.60
     - 0.30
     - 0.60
     - 224
     - 250
     - 248
     - 294
   * - 0.30/0.80
     - 0.30
     - 0.60
     - 243
     -
     -
     -
   * - 0.30/0.40
     - 0.40
     - 0.60
     - 217
     -
     -
     -
   * - 0.30/0.40
     - 0.40
     - 0.80
     - 209
     -
     -
     -
   * - 0.30/0.60
     - 0.40
     - 0.60
     - 252
     - 235
     - 235
     - 294

The longer pull-up and the wider pass gate each add about 35 mV at sf, and
together 67 mV, for 30 mV of half-select SNM that was not needed.

Read port
---------

``signoff sim signoff/cambra.toml column_stack`` and ``column_keeper`` with
``--samples 30`` (every device's mismatch, the foot's included), landed
keeper. Voltages in V, times in ns, range over the 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf, 0 C, 1.08 V
     - ss, 0 C, 1.08 V
   * - Stack delay, RWL to sense trip (``stack_delay_ns``)
     - 0.381 to 0.498
     - 0.479 to 0.625
   * - RBL where one stack balances the keeper (``stack_balance_v``)
     - 0.035 to 0.041
     - 0.028 to 0.034
   * - Sense trip (``stack_trip_v``)
     - 0.524 to 0.566
     - 0.496 to 0.539
   * - Keeper holding a read of 0, lowest RBL (``keeper_rbl_min_v``)
     - 1.080
     - 1.080
   * - Margin of that RBL over the trip (``keeper_margin_v``)
     - 0.534 to 0.575
     - 0.583 to 0.615

The weakest stack still pulls RBL to 41 mV against the keeper, so the
failure of design review R4.1 does not occur. The review's estimate took the
thick-oxide threshold at sf from the Process Specification. The kit's models
give a stronger foot. At ff, 85 C the keeper holds the read of 0 at
1.320 V with 15 leaking stacks (``column_keeper --corner ff --samples 30``),
since fifteen thick-oxide feet leak picoamperes. The keeper could be made
weaker, but coupling sets what it needs (design review R3.1), and the
column's coupling bench was not rerun, so it stays as landed.

Write port
----------

``signoff sim signoff/cambra.toml column_rw --corner ss`` writes and reads
every cell of the column with the chosen ports (run with the 1.20 um foot,
which no write involves). The slowest write flips its
cell 1.393 ns after WWL (``write_delay_ns``), against about 4.5 ns of
wordline. With thin-oxide 0.50 um enable devices it was 0.741 ns, and with
thick-oxide 1.50 um ones 1.141 ns (scratch copies of the port). We kept
1.00 um, which leaves two thirds of the wordline and keeps the load on
WEN0 and WEN1 down. The column read back 32 bits with no error.

Read access
-----------

The foot was sized with ``signoff sim signoff/cambra.toml read_access
--corner ss --at temp=0`` and ``--at temp=85``, on the read access deck of
that time (trtol=2, kit cells on the macro's supply, unselected cells left
to the operating point) and the wire loads before the floorplan estimate.
Every run ended with no bit error. The 85 C figure of the chosen cell comes
from the same deck on a scratch configuration with netlists identical to
cells/.

.. list-table::
   :header-rows: 1

   * - Foot W (um)
     - ss, 0 C (ns)
     - ss, 85 C (ns)
   * - 0.80
     -
     - 3.524
   * - 1.20
     - 2.601 (reference 2.595)
     - 3.134 (reference 3.139)
   * - 1.60 (chosen)
     - 2.547
     - 3.009 (reference 3.015)

The reference runs copy the deck to work/ with ``.option klu trtol=1 reltol=1e-4 method=gear`` and
a 50 ps maximum step, the converged setting. They took 433 to 487 CPU seconds each and agree with
that deck within 6 ps, so it was used for the other points. The landed thin-oxide cell read in
2.012 and 1.952 ns.

On the macro as it stands (floorplan wire loads, the read access bench of ``doc/simulation.rst``
at trtol=0.5 with every unselected cell storing 1), the whole ``.ci/run`` on a clean clone of
commit e713215 gave 2.887 ns at ss, 0 C and 2.986 ns at ss, 85 C. On the extracted column the whole CI run on commit 9c1adb2 gave
3.229 ns at ss, 0 C and 3.354 ns at ss, 85 C, mostly from the heavier RBL
(``doc/column.rst``, Extracted column).

Every point meets the 5 ns row. Against the 3.5 ns stretch row, which is
judged on the extracted column, the schematic leaves 0.49 ns at 85 C. The
slow case is a read of 1 in an even column. Probing that read at ss, 85 C
(1.20 um foot) shows the selected stack, RWL and Q equal in both columns,
and the RBL slowing once it falls below about 0.6 V. The mid nodes of the
column's unselected cells that store 1 sit at about 0.66 V (Q minus a
threshold, behind an off foot) and discharge into RBL through their thin
drivers as it passes that level, the case of design review R3.5. A wider
foot gains more in drive than it adds in mid-node capacitance. The read
access bench now starts with every unselected cell storing 1, the slow case.

Area
----

The drawn cell is 4.90 by 5.10 um, 24.99 um2, and 256 cells take about
6,400 um2 (``doc/column.rst``, Layout). It is larger than the estimate
below, which was made before the cell was drawn, for two reasons. The
1.60 um foot is laid with its width along the bitline, so the read strip
is 1.60 um tall instead of fitting beside the NMOS strip, and every row of
the cell (read stack, write wordline, NMOS strip, the 1.24 um NWell gap and
the PMOS strip) stacks along the bitline, with one substrate tie in each
cell and one NWell tie for each mirrored pair. The thin driver shares the foot's strip
(TGO.c and TGO.d), which is allowed and which the estimate had ruled out.

The estimate was made from the SG13G2 Layout Rules
(sections 5.1, NWell, and 5.7, ThickGateOx) with a conventional layout: the
pull-downs and pass gates in two N+ strips either side of an NWell holding
both pull-ups, the foot beside the right strip inside the same thick-oxide
region, and the thin read driver in a thin-oxide strip shared with the
mirrored neighbour. Mirrored neighbours share one thick-oxide region, so the
only ThickGateOx edge in a cell faces the read driver.

.. list-table:: Width along the wordline
   :header-rows: 1

   * - Item
     - um
   * - Half the Activ space to the neighbour's pull-down (Act.b, 0.21)
     - 0.105
   * - Left pull-down and pass-gate Activ, at the pull-down width
     - 0.60
   * - N+Activ in ThickGateOx to NWell (NW.d1) and NWell enclosure of
       P+Activ in ThickGateOx (NW.c1), 0.62 each
     - 1.24
   * - Two pull-ups and the Activ space between them
     - 0.81
   * - NWell enclosure and space on the right side (NW.c1, NW.d1)
     - 1.24
   * - Right pull-down and pass-gate Activ
     - 0.60
   * - Activ space to the foot (Act.b)
     - 0.21
   * - Foot along its channel (contact, 0.11 contact to gate, 0.45 gate,
       0.11, contact, 0.07 Activ enclosure)
     - 1.13
   * - ThickGateOx extension over Activ (TGO.a)
     - 0.27
   * - Half the thin-oxide strip shared with the neighbour. The strip must
       be 0.86 um wide (TGO.e, TGO.f), and holds both read drivers 0.27 um
       from each edge (TGO.b) and their gates 0.34 um from it (TGO.d)
     - 0.43
   * - Width
     - 6.64

The height along the bitlines is set by the pass gate and pull-down in series
on one strip: two 0.45 um gates, three contacts and their spacings, 1.96 um
without sharing the end contacts with the neighbour. The 1.20 um foot, laid
with its width along the bitline, fits in that height with its 0.18 um end
caps. The estimate is therefore about 6.6 by 2.0 um, 13 um2 per cell and
3,330 um2 for the 256 cells. The same count for the thin-oxide cell gives
about 3.9 by 1.3 um (5.1 um2), so the thick-oxide core costs about 2.5
times the area. Most of the growth is the 0.62 um NWell rules for
thick-oxide Activ (1.24 um on each side of the NWell against 0.62 um for
thin oxide). The wire loads of the macro generator take this 6.6 by 2.0 um
pitch until the column was drawn (design review R4.4, ``doc/control.rst``).

Vector-field SNM
----------------

tools/snm/snm_bench.tcl holds Q and QB with DC sources and sweeps both in one
nested .dc over 53 x 53 points, from one step below ground to one step above
the supply in steps of a fiftieth of it (16 mV at 0.8 V, 21.6 mV at
1.08 V). The extra step on each side keeps a stable point on a rail inside
the grid. ngspice writes V(Q), V(QB) and both source currents with wrdata.

tools/snm/snm.tcl reads the grid strictly. Every field must be a plain finite
decimal number (so ``nan``, ``inf`` and text fail), the point count must be
53 x 53 and each point must sit at the expected V(Q) and V(QB). Any miss
stops the bench with a message and a non-zero exit.

Each nullcline is traced by linear interpolation of its current's zero
crossings along every grid row and every grid column. The points are ordered
along x - y, where x = V(Q) and y = V(QB). Because both nullclines fall
monotonically, the largest square in a lobe has two opposite corners on the
two nullclines and its diagonal on a line x - y = c. Its side is half the
difference of x + y between the nullclines on that line. The zeros of that
difference are the crossings of the nullclines. With three crossings, the
middle one splits the Q = 1 lobe from the Q = 0 lobe, and the SNM is the
smaller lobe. With fewer than three the cell has lost a state, and the lost
lobe is scored by the closest approach of the nullclines, so the SNM is zero
or below.

Halving the step changes the hold SNM at tt by 1.0 mV (346.0 mV at 50 steps,
347.0 mV at 100, 347.2 mV at 200, first-cut cell).

Write margin
------------

benches/write_margin.tcl runs one DC sweep of a control voltage that drives
both write bitlines with WWL high and VDDA = VDD. The first point has WBL at
VDD and WBLB at 0, which forces Q = 1. WBLB then rises to VDD, WBL falls to
0 (the cell flips to Q = 0), WBL rises back, and WBLB falls to 0 (the cell
flips to Q = 1). Each sweep point starts from the last, so each falling
segment starts from the intended state. The bench checks the state at each
segment end and fails if the cell never flips, flips more than once, or
changes state while a bitline rises. It prints write0_mv, write1_mv and the
smaller as margin_mv.

Tests
-----

``tclsh tests/all.tcl`` runs tests/snm.test (22 tests). The analytic fields
are built from continuous, piecewise-linear currents whose nullclines are
ideal steps.

- A symmetric step at VDD/2 (1.2 V) gives 0.6 V within 2% in both lobes, and
  a step between grid lines is placed within 2 mV.
- Unequal lobes (0.4 V and 0.5 V) return 0.4 V with Q and QB in either role,
  and with the smaller lobe on either side.
- A monostable field gives zero or below.
- Truncated grids, a missing line, ``nan``, ``inf``, an empty file, a
  missing field, text, a swapped sweep order and a grid for another supply
  each fail.
- A plain 6T cell in hold at 0.8 V (tests/cases/snm_6t_field.sp) agrees
  with Seevinck's rotated-curve method ("Static-Noise Margin Analysis of MOS
  SRAM Cells", IEEE JSSC, 1987) within 10 mV per lobe. The test computes the
  reference by its own code from the two half-cell transfer curves
  (tests/cases/snm_6t_vtc.sp). The cell is made asymmetric so that its lobes
  differ by about 60 mV, and the two methods agree within 1.1 mV.
- The hold bench runs on the bit cell and prints a margin in range.

The method follows M. Wieckowski, "Butterflies, Nullclines, and Arrows"
(2010).

Each test file can be run against an altered copy of the tool
(``SNM_LIBRARY=copy.tcl tclsh tests/all.tcl``). We ran four copies, each with
one slip, and every one failed tests:

.. list-table::
   :header-rows: 1

   * - Slip in the copy
     - Tests failed
   * - The square side taken as the full gap, not half (factor of 2)
     - 8 of 22
   * - x - y written as y - x along the grid rows (swapped axis)
     - 8 of 22
   * - The larger lobe returned in place of the smaller
     - 6 of 22
   * - A crossing placed on the grid point before it, with no interpolation
     - 1 of 22
