Corner crossings
================

The sign-off corners tie each process to one end of the supply and temperature ranges: tt at
27 C and 1.2 V, ss and sf at 0 C and 1.08 V, fs at 85 C and 1.08 V, and ff at 85 C and 1.32 V.
The specification allows any supply from 1.08 to 1.32 V and any temperature from 0 to 85 C, and
asks for the shortest bench of each block to be run once at the crossings of those ranges before
the corners count as closed. ``make crossings`` does this outside CI on the schematic netlists.

Crossings
---------

Every bench below runs at ten points. Each point is a sign-off corner with its temperature and
supply set by ``--at``, so the process, res, cap and retention settings stay those of the corner
in ``signoff/cambra.limits.toml``.

.. csv-table::
   :header: Process, 0 C and 1.08 V, 0 C and 1.32 V, 85 C and 1.08 V, 85 C and 1.32 V

   ss, run, hold_snm only, not run, not run
   ff, not run, not run, run, hold_snm only (the ff corner)
   sf, run, run, run, run
   fs, run, run, run, run

The hold SNM bench also runs at ss, 0 C, 1.32 V and at ff, 85 C, 1.32 V, because in retention
VDDA is 0.8 V while VDD is held anywhere in its range, and the hold bench puts VDD on the read
bitline. With the sf and fs points this gives every retention corner that the ranges allow at the
slow and skewed processes.

.. csv-table::
   :header: Block, Benches
   :widths: 15, 85

   Bit cell, "hold_snm, half_select_snm, write_margin (nominal, ``--samples 0``)"
   Column, "column_rw, column_stack, column_keeper, column_couple, column_sense"
   Column mux, column_mux
   Row decoder, decoder
   Control with decoder, ctrl

The points and benches are two short tables at the top of ``scripts/crossings.tcl``. Each line
of the points table is one ``signoff sim`` call for each bench, and signoff crosses the lists on
it. For example, ``signoff sim signoff/cambra.toml column_rw --corner sf,fs --at temp=0,85 --at
vdd=1.08,1.32 -j 2 --out build/crossings/runs/column_rw/sf_fs`` runs the eight sf and fs points
of column_rw. The calls run one after another, and ``-j 2`` keeps signoff to two ngspice
processes at a time.

Judging a run
-------------

Signoff prints one line for each point, with the figures to five significant digits or the
reason the run failed (an ngspice error, a failed measure, a bench that quits), and one line for
each row that it judged. The script keeps these lines as they are. A run fails when signoff
reports it as failed or when a figure misses one of the bench checks below. A call that exits
non-zero, for example on a missed row, is listed as a failure of its bench.

The bit-cell rows judge the mean minus 3 sigma of 30 mismatch samples (hold_snm at every supply,
half_select_snm and write_margin at 1.08 V). The bit-cell benches run nominal with ``--samples
0``, which leaves those rows out, so their figures are printed without a verdict. Without
``--samples 0`` signoff would run the samples and print its row verdicts at each point, at about
30 times the cost of those benches.

.. csv-table::
   :header: Bench, Check, Reason

   "column_rw, ctrl, decoder, column_mux", "bit_errors, function_errors, select_errors and mux_errors are 0", Every read and every wordline as expected
   column_keeper, keeper_margin_v above 0, RBL stays above the sense trip against 15 leaking stacks
   column_couple, couple_margin_v above 0, A neighbour's discharge does not pull RBL to the trip
   column_stack, stack_margin_v above 0, One stack pulls RBL below the trip with the keeper fully on
   ctrl, le_margin_ns above two_gates_ns, "Latches reopen only two gate delays after the last wordline falls (design review DR1)"
   ctrl, hold_margin_ns above 0, The latch gates close before the next inputs arrive

column_sense prints the trip of four candidate sense inverters, each with a single 0.30 um PMOS,
and has no check. The read port uses a 0.30 um sense NMOS under a stack of two 0.30 um PMOS,
which matches none of the candidates, so its own trip is column_rw's ``sense_trip_v``.

Passives against transistors
----------------------------

The res and cap corners load only the kit's resistor and capacitor models (rsil, rppd, rhigh,
cap_cmim and the taps). The script lists these from the PDK's model files and searches every
netlist and deck of every run for an instance of one. None is found on the current tree, because
every block is built from MOS devices and the wire loads are plain capacitors, so the res and cap corners
cannot move a figure. One pair of runs shows it: column_rw at ss, 0 C, 1.08 V with res and cap
wcs (the ss corner) and again with res and cap bcs, from an extra corner that the script copies
from the ss corner into ``build/crossings/passives.toml``. A bench whose netlists hold a kit
passive is named in the tables and gets the same pair of runs.

Running
-------

``make crossings`` builds the control netlist and runs ``tclsh scripts/crossings.tcl``. The
script empties ``build/crossings`` first and writes there:

- ``crossings.csv``, one line a run with its figures, verdict and failure text
- ``crossings.rst``, the same results as the tables below, with the CPU seconds of each bench
- ``runs/BENCH/CORNERS/``, the out folder of each call, with the deck and log of each point
- ``logs/BENCH.CORNERS.log``, what signoff sim printed

It exits 1 when any run or call fails, after the tables are written. Three variables change a
run:

.. csv-table::
   :header: Variable, Default, Effect

   CROSSINGS_JOBS, 2, ngspice processes at once (``-j``)
   CROSSINGS_BENCHES, every bench, the benches to run (a list of names)
   CROSSINGS_OUT, build/crossings, the output folder

Results
-------

These results come from one run of ``CROSSINGS_JOBS=6 make crossings`` on commit 2d70343, on the
schematic netlists of the thick-oxide cell with the wire loads that each bench sets. The 113 runs
took 2300 CPU s and 461 s of wall time with six at once, while a CI run shared the machine for
its last minutes. Every run finished, and no run missed a check or an applicable row, so no
block stops working at any crossing.

The least favourable point of each bench, from the same run:

.. csv-table::
   :header: Bench, Figure, Value, Point

   hold_snm, snm_mv (nominal), 340.21 mV, "fs, 85 C (1.08 and 1.32 V)"
   half_select_snm, snm_mv at 1.08 V (nominal), 234.90 mV, "fs, 85 C, 1.08 V"
   write_margin, margin_mv at 1.08 V (nominal), 249.58 mV, "ss, 0 C, 1.08 V"
   column_rw, rbl_delay_ns, 0.572 ns, "ss, 0 C, 1.08 V"
   column_rw, write_delay_ns, 1.397 ns, "sf, 85 C, 1.08 V"
   column_stack, stack_margin_v, 0.428 V, "fs, 85 C, 1.08 V"
   column_keeper, keeper_margin_v, 0.555 V, "sf, 0 C, 1.08 V"
   column_couple, couple_margin_v, 0.371 V, "sf, 0 C, 1.08 V"
   column_rw, sense_trip_v, 0.412 to 0.496 of VDD, "fs, 85 C, 1.32 V to sf, 0 C, 1.08 V"
   column_mux, mux_delay_ps, 221 ps, "ss, 0 C, 1.08 V"
   decoder, wwl_delay_fall_ns, 0.331 ns, "ss, 0 C, 1.08 V"
   decoder, standby_na, 293 nA, "ff, 85 C, 1.08 V"
   ctrl, le_margin_ns over two_gates_ns, 0.200 against 0.133 ns, "sf, 85 C, 1.32 V"
   ctrl, hold_margin_ns, 0.058 ns, "ss, 0 C, 1.08 V"

Some notes on the figures:

- Hold SNM is the same at 1.08 and 1.32 V at every process and temperature. In the hold bench
  VDD reaches the cell only on RBL, at the drain of the read driver whose gate is Q, so no current
  of the field depends on it. The VDD-high retention points repeat the low ones.
- The write takes longest at sf, 85 C, 1.08 V (1.397 ns from the wordline to the flip), because
  the thick-oxide pass gate and write enable are slow at low supply. The write phase is about
  4.5 ns.
- The sense trip of the read port stays at or below 0.5 VDD at every point, as its size intends,
  and falls to 0.412 VDD at fs, 85 C, 1.32 V (column_rw's ``sense_trip_v``). column_couple keeps at least 0.371 V to the trip.
- The control's latch-enable margin exceeds two gate delays by at least 0.066 ns, at sf, 85 C,
  1.32 V. An earlier run of the same script on commit db009d2, with the replica loaded like the
  write wordline, gave only 0.005 ns there, which led to the replica carrying the heavier read
  wordline's load (``doc/control.rst``).
- column_rw gave the same figures with res and cap wcs and with res and cap bcs at ss, 0 C,
  1.08 V.

What was not run
----------------

- ss at 85 C or at 1.32 V (apart from hold_snm at 0 C, 1.32 V), ff at 0 C or at 1.32 V (apart
  from hold_snm at 85 C, 1.32 V), and tt. The specification names slow and cold, and fast and
  hot at low supply.
- Mismatch. Every run is nominal, so the margin rows' statistic is not checked at the crossings.
- The stretch row at 0.7 V retention (hold_snm_0v7).
- column_leak and the whole-macro benches (readwrite, checkerboard, read_access,
  supply_current, leakage). They are not the shortest bench of a block. In CI the checkerboard
  runs at every corner at both supply ends, and read access at every corner and at ss at both
  temperature ends.
- Any extracted netlist, since no block is drawn yet.

Tables
------

The tables below are ``build/crossings/crossings.rst`` as that run wrote it. Figures are
as signoff printed them, in the units of their names.

Written by scripts/crossings.tcl (make crossings) on commit 2d70343.
113 runs, 2300 CPU s, 461 s wall, at most 6 at once.

.. csv-table::
   :header: Bench, Runs, Pass, Fail, No check, CPU s

   hold_snm, 12, 12, 0, 0, 16
   half_select_snm, 10, 6, 0, 4, 15
   write_margin, 10, 6, 0, 4, 14
   column_rw, 11, 11, 0, 0, 513
   column_stack, 10, 10, 0, 0, 80
   column_keeper, 10, 10, 0, 0, 24
   column_couple, 10, 10, 0, 0, 135
   column_sense, 10, 0, 0, 10, 11
   column_mux, 10, 10, 0, 0, 16
   decoder, 10, 10, 0, 0, 854
   ctrl, 10, 10, 0, 0, 623

hold_snm (bit cell)
~~~~~~~~~~~~~~~~~~~

Checks: snm_mv >= 60 (row hold_snm, nominal against the row's limit).

.. csv-table::
   :header: Crossing, snm_mv, lobe0_mv, lobe1_mv, Result

   "ss, 0 C, 1.08 V", 365.52, 365.52, 365.72, pass
   "ff, 85 C, 1.08 V", 350.45, 350.45, 350.45, pass
   "sf, 0 C, 1.08 V", 358.41, 358.41, 358.42, pass
   "sf, 0 C, 1.32 V", 358.4, 358.4, 358.42, pass
   "sf, 85 C, 1.08 V", 347.72, 347.72, 347.72, pass
   "sf, 85 C, 1.32 V", 347.72, 347.72, 347.72, pass
   "fs, 0 C, 1.08 V", 342.42, 342.42, 342.43, pass
   "fs, 0 C, 1.32 V", 342.4, 342.4, 342.43, pass
   "fs, 85 C, 1.08 V", 340.21, 340.21, 340.21, pass
   "fs, 85 C, 1.32 V", 340.21, 340.21, 340.21, pass
   "ff, 85 C, 1.32 V", 350.45, 350.45, 350.45, "pass (retention, VDD high)"
   "ss, 0 C, 1.32 V", 365.48, 365.48, 365.73, "pass (retention, VDD high)"

half_select_snm (bit cell)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Checks: snm_mv >= 60 (row half_select_snm, nominal against the row's limit).

.. csv-table::
   :header: Crossing, snm_mv, lobe0_mv, lobe1_mv, Result

   "ss, 0 C, 1.08 V", 275.33, 275.33, 275.33, pass
   "ff, 85 C, 1.08 V", 235.31, 235.31, 235.31, pass
   "sf, 0 C, 1.08 V", 290.28, 290.28, 290.28, pass
   "sf, 0 C, 1.32 V", 335.12, 335.12, 335.12, "ran, no check"
   "sf, 85 C, 1.08 V", 279.08, 279.08, 279.08, pass
   "sf, 85 C, 1.32 V", 309.17, 309.17, 309.17, "ran, no check"
   "fs, 0 C, 1.08 V", 250.59, 250.59, 250.59, pass
   "fs, 0 C, 1.32 V", 289.02, 289.02, 289.02, "ran, no check"
   "fs, 85 C, 1.08 V", 234.9, 234.9, 234.9, pass
   "fs, 85 C, 1.32 V", 258.01, 258.01, 258.01, "ran, no check"

write_margin (bit cell)
~~~~~~~~~~~~~~~~~~~~~~~

Checks: margin_mv >= 100 (row write_margin, nominal against the row's limit).

.. csv-table::
   :header: Crossing, write0_mv, write1_mv, margin_mv, Result

   "ss, 0 C, 1.08 V", 249.58, 249.58, 249.58, pass
   "ff, 85 C, 1.08 V", 361.98, 361.98, 361.98, pass
   "sf, 0 C, 1.08 V", 251.76, 251.76, 251.76, pass
   "sf, 0 C, 1.32 V", 397.51, 397.51, 397.51, "ran, no check"
   "sf, 85 C, 1.08 V", 273.42, 273.42, 273.42, pass
   "sf, 85 C, 1.32 V", 416.03, 416.03, 416.03, "ran, no check"
   "fs, 0 C, 1.08 V", 338.17, 338.17, 338.17, pass
   "fs, 0 C, 1.32 V", 487.26, 487.26, 487.26, "ran, no check"
   "fs, 85 C, 1.08 V", 361.96, 361.96, 361.96, pass
   "fs, 85 C, 1.32 V", 505.8, 505.8, 505.8, "ran, no check"

column_rw (column)
~~~~~~~~~~~~~~~~~~

Checks: bit_errors == 0.

.. csv-table::
   :header: Crossing, sense_trip_v, rbl_delay_ns, write_delay_ns, bits_read, bit_errors, Result

   "ss, 0 C, 1.08 V", 0.50234, 0.57228, 1.3936, 32, 0, pass
   "ff, 85 C, 1.08 V", 0.48042, 0.44877, 0.88592, 32, 0, pass
   "sf, 0 C, 1.08 V", 0.53514, 0.43963, 1.1846, 32, 0, pass
   "sf, 0 C, 1.32 V", 0.62873, 0.27626, 0.61885, 32, 0, pass
   "sf, 85 C, 1.08 V", 0.52627, 0.5076, 1.3974, 32, 0, pass
   "sf, 85 C, 1.32 V", 0.61685, 0.35144, 0.77522, 32, 0, pass
   "fs, 0 C, 1.08 V", 0.46398, 0.40239, 0.81886, 32, 0, pass
   "fs, 0 C, 1.32 V", 0.55843, 0.27577, 0.48223, 32, 0, pass
   "fs, 85 C, 1.08 V", 0.45301, 0.53071, 0.99288, 32, 0, pass
   "fs, 85 C, 1.32 V", 0.5433, 0.36749, 0.60861, 32, 0, pass
   "ss (res bcs, cap bcs), 0 C, 1.08 V", 0.50234, 0.57228, 1.3936, 32, 0, "pass (res and cap bcs, pair of ss_0C_1.08V)"

column_stack (column)
~~~~~~~~~~~~~~~~~~~~~

Checks: stack_margin_v > 0.

.. csv-table::
   :header: Crossing, stack_trip_v, stack_delay_ns, stack_balance_v, stack_margin_v, precharge_ns, Result

   "ss, 0 C, 1.08 V", 0.50982, 0.5403, 0.030722, 0.4791, 0.63216, pass
   "ff, 85 C, 1.08 V", 0.48125, 0.35426, 0.033597, 0.44765, 0.35335, pass
   "sf, 0 C, 1.08 V", 0.53761, 0.43345, 0.038103, 0.49951, 0.46198, pass
   "sf, 0 C, 1.32 V", 0.62981, 0.25948, 0.041972, 0.58784, 0.27273, pass
   "sf, 85 C, 1.08 V", 0.5277, 0.496, 0.038062, 0.48964, 0.44823, pass
   "sf, 85 C, 1.32 V", 0.61767, 0.31013, 0.042653, 0.57502, 0.29055, pass
   "fs, 0 C, 1.08 V", 0.46645, 0.36607, 0.026276, 0.44017, 0.55704, pass
   "fs, 0 C, 1.32 V", 0.55949, 0.23168, 0.033516, 0.52597, 0.3264, pass
   "fs, 85 C, 1.08 V", 0.45443, 0.42512, 0.0265, 0.42792, 0.52399, pass
   "fs, 85 C, 1.32 V", 0.5441, 0.27964, 0.033647, 0.51046, 0.34135, pass

column_keeper (column)
~~~~~~~~~~~~~~~~~~~~~~

Checks: keeper_margin_v > 0.

.. csv-table::
   :header: Crossing, keeper_trip_v, keeper_rbl_min_v, keeper_so_max_v, keeper_margin_v, Result

   "ss, 0 C, 1.08 V", 0.48003, 1.08, 3.0243e-7, 0.59997, pass
   "ff, 85 C, 1.08 V", 0.47671, 1.0799, 2.2669e-6, 0.60323, pass
   "sf, 0 C, 1.08 V", 0.52481, 1.08, 6.3198e-7, 0.55519, pass
   "sf, 0 C, 1.32 V", 0.62378, 1.32, 1.0729e-6, 0.69621, pass
   "sf, 85 C, 1.08 V", 0.51974, 1.08, 6.6857e-6, 0.56025, pass
   "sf, 85 C, 1.32 V", 0.61303, 1.32, 1.4938e-6, 0.70697, pass
   "fs, 0 C, 1.08 V", 0.45404, 1.08, 6.82e-7, 0.62596, pass
   "fs, 0 C, 1.32 V", 0.55363, 1.32, 1.3268e-6, 0.76636, pass
   "fs, 85 C, 1.08 V", 0.44667, 1.08, 5.7074e-7, 0.6333, pass
   "fs, 85 C, 1.32 V", 0.53958, 1.32, 7.9515e-7, 0.78039, pass

column_couple (column)
~~~~~~~~~~~~~~~~~~~~~~

Checks: couple_margin_v > 0.

.. csv-table::
   :header: Crossing, couple_trip_v, couple_rbl_min_v, couple_so_max_v, couple_margin_v, Result

   "ss, 0 C, 1.08 V", 0.50982, 0.90688, 0.00082637, 0.39706, pass
   "ff, 85 C, 1.08 V", 0.48125, 0.88887, 0.00070149, 0.40762, pass
   "sf, 0 C, 1.08 V", 0.53761, 0.90865, 0.00086649, 0.37104, pass
   "sf, 0 C, 1.32 V", 0.62981, 1.089, 0.00095182, 0.45916, pass
   "sf, 85 C, 1.08 V", 0.5277, 0.90372, 0.00071258, 0.37602, pass
   "sf, 85 C, 1.32 V", 0.61767, 1.0873, 0.00082728, 0.46962, pass
   "fs, 0 C, 1.08 V", 0.46645, 0.88763, 0.00080946, 0.42118, pass
   "fs, 0 C, 1.32 V", 0.55949, 1.0744, 0.00095318, 0.51487, pass
   "fs, 85 C, 1.08 V", 0.45443, 0.88509, 0.00067078, 0.43067, pass
   "fs, 85 C, 1.32 V", 0.5441, 1.0732, 0.00076817, 0.52904, pass

column_sense (column)
~~~~~~~~~~~~~~~~~~~~~

No row or bench check applies to these figures.

.. csv-table::
   :header: Crossing, trip_n015_ratio, trip_n030_ratio, trip_n045_ratio, trip_n060_ratio, Result

   "ss, 0 C, 1.08 V", 0.4981, 0.4909, 0.4795, 0.47092, "ran, no check"
   "ff, 85 C, 1.08 V", 0.4778, 0.48429, 0.46615, 0.45099, "ran, no check"
   "sf, 0 C, 1.08 V", 0.52518, 0.52275, 0.50888, 0.49785, "ran, no check"
   "sf, 0 C, 1.32 V", 0.50976, 0.50821, 0.49165, 0.47836, "ran, no check"
   "sf, 85 C, 1.08 V", 0.52376, 0.5203, 0.50219, 0.48791, "ran, no check"
   "sf, 85 C, 1.32 V", 0.50905, 0.50488, 0.48453, 0.46843, "ran, no check"
   "fs, 0 C, 1.08 V", 0.45315, 0.45747, 0.44619, 0.43668, "ran, no check"
   "fs, 0 C, 1.32 V", 0.45085, 0.45529, 0.44086, 0.4288, "ran, no check"
   "fs, 85 C, 1.08 V", 0.44944, 0.4529, 0.43749, 0.42479, "ran, no check"
   "fs, 85 C, 1.32 V", 0.44729, 0.44934, 0.43123, 0.41643, "ran, no check"

column_mux (column mux)
~~~~~~~~~~~~~~~~~~~~~~~

Checks: mux_errors == 0.

.. csv-table::
   :header: Crossing, mux_errors, mux_delay_ps, Result

   "ss, 0 C, 1.08 V", 0, 220.81, pass
   "ff, 85 C, 1.08 V", 0, 103.09, pass
   "sf, 0 C, 1.08 V", 0, 152.66, pass
   "sf, 0 C, 1.32 V", 0, 86.883, pass
   "sf, 85 C, 1.08 V", 0, 143.75, pass
   "sf, 85 C, 1.32 V", 0, 85.71, pass
   "fs, 0 C, 1.08 V", 0, 156.79, pass
   "fs, 0 C, 1.32 V", 0, 86.876, pass
   "fs, 85 C, 1.08 V", 0, 145.98, pass
   "fs, 85 C, 1.32 V", 0, 85.757, pass

decoder (decoder)
~~~~~~~~~~~~~~~~~

Checks: select_errors == 0.

.. csv-table::
   :header: Crossing, select_errors, wwl_delay_rise_ns, wwl_delay_fall_ns, wwl_rise_time_ns, wwl_fall_time_ns, rwl_delay_rise_ns, rwl_delay_fall_ns, rwl_rise_time_ns, rwl_fall_time_ns, replica_lag_ns, standby_na, Result

   "ss, 0 C, 1.08 V", 0, 0.27623, 0.33147, 0.3078, 0.27503, 0.32476, 0.40613, 0.42128, 0.3613, 0.12484, 33.791, pass
   "ff, 85 C, 1.08 V", 0, 0.17963, 0.21899, 0.22783, 0.21482, 0.21854, 0.28092, 0.31809, 0.29046, 0.025313, 293.28, pass
   "sf, 0 C, 1.08 V", 0, 0.21366, 0.26296, 0.23195, 0.24838, 0.2462, 0.33959, 0.31222, 0.32832, 0.065232, 37.138, pass
   "sf, 0 C, 1.32 V", 0, 0.14279, 0.18148, 0.17521, 0.17627, 0.16145, 0.23754, 0.24793, 0.23282, 0.038269, 40.77, pass
   "sf, 85 C, 1.08 V", 0, 0.21678, 0.27124, 0.24671, 0.26404, 0.25132, 0.35006, 0.33523, 0.35202, 0.042164, 134.22, pass
   "sf, 85 C, 1.32 V", 0, 0.15354, 0.1955, 0.19089, 0.19529, 0.17615, 0.25682, 0.26892, 0.26554, 0.020953, 155.32, pass
   "fs, 0 C, 1.08 V", 0, 0.23242, 0.26525, 0.29522, 0.2182, 0.27692, 0.33174, 0.41052, 0.28704, 0.094492, 46.191, pass
   "fs, 0 C, 1.32 V", 0, 0.15251, 0.17765, 0.21657, 0.15715, 0.1849, 0.2274, 0.31, 0.21176, 0.050532, 52.743, pass
   "fs, 85 C, 1.08 V", 0, 0.23776, 0.26866, 0.31147, 0.23562, 0.28195, 0.339, 0.43257, 0.31332, 0.078128, 89.37, pass
   "fs, 85 C, 1.32 V", 0, 0.16656, 0.19084, 0.23413, 0.17932, 0.20058, 0.24394, 0.33846, 0.24181, 0.040356, 105.67, pass

ctrl (control)
~~~~~~~~~~~~~~

Checks: function_errors == 0; hold_margin_ns > 0; le_margin_ns > two_gates_ns.

.. csv-table::
   :header: Crossing, function_errors, le_margin_ns, two_gates_ns, hold_margin_ns, clk_to_rph_ns, clk_to_rwl_ns, Result

   "ss, 0 C, 1.08 V", 0, 0.48574, 0.24374, 0.058276, 0.38169, 0.73089, pass
   "ff, 85 C, 1.08 V", 0, 0.23858, 0.15683, 0.067179, 0.2409, 0.46568, pass
   "sf, 0 C, 1.08 V", 0, 0.33045, 0.19256, 0.062638, 0.29369, 0.55609, pass
   "sf, 0 C, 1.32 V", 0, 0.20382, 0.12696, 0.073451, 0.19308, 0.36404, pass
   "sf, 85 C, 1.08 V", 0, 0.30411, 0.1919, 0.061517, 0.2935, 0.55748, pass
   "sf, 85 C, 1.32 V", 0, 0.19967, 0.13318, 0.071837, 0.20278, 0.38529, pass
   "fs, 0 C, 1.08 V", 0, 0.38212, 0.19982, 0.060136, 0.3158, 0.60827, pass
   "fs, 0 C, 1.32 V", 0, 0.22887, 0.13073, 0.072685, 0.20506, 0.39786, pass
   "fs, 85 C, 1.08 V", 0, 0.35831, 0.19999, 0.060441, 0.31642, 0.6141, pass
   "fs, 85 C, 1.32 V", 0, 0.22797, 0.13818, 0.071856, 0.21607, 0.42447, pass

No bench netlist instantiates a kit resistor or capacitor (ptap1, ntap1, rparasitic, rsil, rmod_rsil, rhigh, rmod_rhigh, rppd, res_rppd, cparasitic, cmim_core, cap_cmim, cap_rfcmim), so the res and cap corners cannot move a figure.

column_rw at ss, 0 C, 1.08 V and ss (res bcs, cap bcs), 0 C, 1.08 V: figures identical.
