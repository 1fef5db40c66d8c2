Bit cell
========

The cell (cells/cambra_bitcell.sp) is a 6T storage core on VDDA with a
two-transistor read stack. The read driver XRD is gated by Q and sits on the
RBL side, and the access device XRA is gated by RWL at the foot. A stored 1
discharges RBL during a read. In retention the off device XRA sees only the
mid node, not the precharged RBL. PMOS bodies are on VDDA and NMOS bodies on
VSS.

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
     - W (um)
     - L (um)
     - Reason
   * - XPU_L, XPU_R
     - 0.15
     - 0.18
     - Weak pull-up for write margin. This PMOS leaks less as L grows.
   * - XPD_L, XPD_R
     - 0.40
     - 0.13
     - Twice the pass gate for half-select SNM.
   * - XPG_L, XPG_R
     - 0.20
     - 0.13
     - Least off-current of the widths swept.
   * - XRD, XRA
     - 0.20
     - 0.13
     - Least off-current of the widths swept, and ample read current.

Every NMOS stays at L = 0.13 um, since a longer NMOS leaks more in this kit
(SG13G2 Process Specification, sections 2.1 and 2.2). The PMOS does not
follow that rule over 0.13 to 0.35 um, so the pull-up length is used as the
strength knob.

Two results of the sweep were not expected:

- A 0.15 um NMOS leaks more than a 0.20 um one (narrow-width effect), and it
  also drives more. The first cut had 0.15 um pass gates and read devices.
  Going to 0.20 um cut both bitline paths by about 22% and raised the
  half-select SNM, because the narrow pass gate is relatively strong.
- A 0.20 um read stack gives 25.3 uA at ss, 0 C, 1.08 V with RBL at VDD, and
  22.7 uA with RBL at half VDD (hand run of the stack alone). That
  discharges 14 fF of RBL by half VDD in about 0.35 ns.

Leakage sweep
-------------

We swept one device group at a time around the chosen sizes with
``tclsh benches/cell_leakage_sweep.tcl`` (ff, 85 C, VDDA 0.8 V, VDD 1.32 V).
The cell stores 1 with WWL = RWL = 0, WBL = WBLB = 0.8 V and RBL = 1.32 V, so
the read driver is on and WBLB faces an off pass gate. Currents are per cell
in nA, averaged over the end of a 100 ns transient. The core path is the VDDA
current, the write path is the WBL plus WBLB current and the read path is the
RBL current.

.. list-table::
   :header-rows: 1

   * - Group
     - W (um)
     - L (um)
     - Core
     - Write BL
     - Read BL
     - Total
   * - chosen
     -
     -
     - 0.940
     - 0.327
     - 0.304
     - 1.571
   * - pull-up
     - 0.15
     - 0.13
     - 0.991
     -
     -
     - 1.621
   * - pull-up
     - 0.15
     - 0.25
     - 0.799
     -
     -
     - 1.429
   * - pull-up
     - 0.15
     - 0.35
     - 0.693
     -
     -
     - 1.323
   * - pull-up
     - 0.30
     - 0.18
     - 1.020
     -
     -
     - 1.651
   * - pull-down
     - 0.30
     - 0.13
     - 0.831
     -
     -
     - 1.461
   * - pull-down
     - 0.40
     - 0.18
     - 1.715
     -
     -
     - 2.345
   * - pass gate
     - 0.15
     - 0.13
     -
     - 0.416
     -
     - 1.660
   * - pass gate
     - 0.30
     - 0.13
     -
     - 0.392
     -
     - 1.636
   * - pass gate
     - 0.20
     - 0.18
     -
     - 0.872
     -
     - 2.116
   * - read stack
     - 0.15
     - 0.13
     -
     -
     - 0.388
     - 1.655
   * - read stack
     - 0.30
     - 0.13
     -
     -
     - 0.363
     - 1.630
   * - read stack
     - 0.20
     - 0.18
     -
     -
     - 0.820
     - 2.087

Blank entries are unchanged from the chosen row. The script prints the whole
sweep (four widths and four lengths per group). For 256 cells the chosen
sizes give 241 nA core, 84 nA write bitlines and 78 nA read bitlines, 402 nA
in all, against a 600 nA target and a 1 uA limit. The leakage bench on the
array measures the row itself.

Margin trade-off
----------------

Candidates were compared without mismatch at the corners that set each
margin, with ``signoff sim work/cell/var.toml BENCH --corner C --samples 0
--at vdd=1.08`` on a scratch copy of the cell. Half-select SNM is lowest at ff
and fs, write margin at sf.

.. list-table:: Nominal margins in mV (PG and read stack 0.20 um)
   :header-rows: 1

   * - Pull-up W/L
     - Pull-down W
     - Half-select ff
     - Half-select fs
     - Write sf
     - Core leakage (nA per cell)
   * - 0.15/0.13
     - 0.30
     - 187
     - 177
     - 252
     - 0.881
   * - 0.15/0.13
     - 0.35
     - 194
     - 185
     - 245
     -
   * - 0.15/0.15
     - 0.35
     - 184
     - 180
     - 271
     -
   * - 0.15/0.18
     - 0.40
     - 181
     - 182
     - 291
     - 0.940
   * - 0.15/0.25
     - 0.30
     - 152
     - 158
     - 334
     - 0.689

Half-select SNM and write margin pull the pass-gate ratio and the pull-up
strength in opposite directions. We chose a 0.18 um pull-up with a 0.40 um
pull-down. Against the 0.13/0.30 cell it adds 15 nA to the array, keeps the
half-select SNM and adds about 40 mV of write margin at sf.

Margins
-------

Mean and sigma of 30 fixed-seed mismatch samples, from
``signoff sim work/cell/dev.toml hold_snm half_select_snm write_margin -j 2``
(every corner of the rows, schematic). Half-select SNM and write margin are
at 1.08 V. All figures are in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold 0.8 V
     - Hold 0.7 V
     - Half-select
     - Write margin
   * - tt
     - 336.8, 5.2
     - 294.0, 4.9
     - 211.2, 10.1
     - 340.8, 19.8
   * - ss
     - 349.8, 4.8
     - 302.4, 4.8
     - 239.6, 9.9
     - 292.8, 20.2
   * - ff
     - 304.1, 6.0
     - 269.7, 5.6
     - 167.7, 9.9
     - 397.9, 19.2
   * - sf
     - 338.0, 6.5
     - 290.0, 6.9
     - 240.7, 10.2
     - 280.2, 19.9
   * - fs
     - 304.0, 6.3
     - 264.7, 6.0
     - 169.0, 9.8
     - 413.0, 19.5
   * - worst mean - 3 sigma
     - 285.0 (fs)
     - 246.6 (fs)
     - 138.0 (ff)
     - 220.5 (sf)

Every row holds at every corner. Measured sigmas are smaller than the plan's
estimate (about 6, 10 and 20 mV against 16, 21 and 32 mV). The half-select
means at ff and fs fall short of the planned 180 mV by about 12 mV, but the
mean minus 3 sigma is 78 mV above its limit.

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
