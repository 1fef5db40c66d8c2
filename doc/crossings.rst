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

Each run is one ``signoff sim signoff/cambra.toml BENCH --corner C --at temp=T --at vdd=V -j 1
--out build/crossings/runs/BENCH/POINT``, two at once, so no more than two ngspice processes run
at a time.

Judging a run
-------------

The script reads the figures that signoff prints for each run. A run is a failure when signoff
sim exits non-zero (an ngspice error, a failed measure, a bench that quits), when a figure misses
a specification row that applies at the point, or when a figure misses one of the checks below.
A failed run keeps the figures it printed before it stopped, and its line carries signoff's
message, every line that the bench printed as ERROR or under its own name, and any
timestep stop of the simulator.

A specification row applies where the point's process is one of the row's corners and the point
has each value that the row's ``at`` fixes. So hold_snm (60 mV) applies at every point, while
half_select_snm (60 mV) and write_margin (100 mV) apply only at 1.08 V, and their 1.32 V figures
are printed without a verdict. The rows judge the mean minus 3 sigma of 30 mismatch samples. Here
the nominal figure is held to the row's limit, which is a weaker test than the row.

.. csv-table::
   :header: Bench, Check, Reason

   "column_rw, ctrl, decoder, column_mux", "bit_errors, function_errors, select_errors and mux_errors are 0", Every read and every wordline as expected
   column_keeper, keeper_margin_v above 0, RBL stays above the sense trip against 15 leaking stacks
   column_couple, couple_margin_v above 0, A neighbour's discharge does not pull RBL to the trip
   column_stack, stack_margin_v above 0, One stack pulls RBL below the trip with the keeper fully on
   ctrl, le_margin_ns above two_gates_ns, "Latches reopen only two gate delays after the last wordline falls (design review DR1)"
   ctrl, hold_margin_ns above 0, The latch gates close before the next inputs arrive

column_sense prints the trip of four candidate sense inverters and has no check. The read port
uses the 0.60 um NMOS (``trip_n060_ratio``).

Passives against transistors
----------------------------

The res and cap corners load only the kit's resistor and capacitor models (rsil, rppd, rhigh,
cap_cmim and the taps). The script lists these from the PDK's model files and searches every
netlist and deck of every run for an instance of one. None is found on the current tree, because
every block is built from MOS devices and the wire loads are plain capacitors, so the res and cap corners
cannot move a figure. One pair of runs shows it: column_rw at ss, 0 C, 1.08 V with res and cap
wcs (the ss corner) and again with res and cap bcs, from an extra corner that the script writes
to ``build/crossings/passives.toml``. When a bench's netlists hold a kit passive, the script runs
that bench at ss with bcs and at ff with wcs instead.

Running
-------

``make crossings`` builds the control netlist and runs ``tclsh scripts/crossings.tcl``. The
script empties ``build/crossings`` first and writes there:

- ``crossings.csv``, one line a run with every figure, the checks, the verdict, the failure text,
  its CPU seconds and its out folder
- ``crossings.rst``, the same results as the tables below
- ``runs/BENCH/POINT/``, the out folder of each run, with its deck and log
- ``logs/BENCH.POINT.log``, what signoff sim printed

It exits 1 when any run fails, after the tables are written.

Results
-------

These results come from one run of ``make crossings`` on commit 1896614 (the commit that added
the script in its present form), on the schematic netlists with the wire loads that each bench
sets. The 113 runs took 2038 CPU s and 1024 s of wall time with two at once, while other work
shared the machine. Every run finished, and no run missed a check or an applicable row, so no
block stops working at any crossing.

The least favourable point of each bench, from the same run:

.. csv-table::
   :header: Bench, Figure, Value, Point

   hold_snm, snm_mv (nominal), 311.63 mV, "fs, 85 C (1.08 and 1.32 V)"
   half_select_snm, snm_mv at 1.08 V (nominal), 181.01 mV, "ff, 85 C, 1.08 V"
   write_margin, margin_mv at 1.08 V (nominal), 290.75 mV, "sf, 0 C, 1.08 V"
   column_rw, rbl_delay_ns / write_delay_ns, 0.494 / 0.386 ns, "ss, 0 C, 1.08 V"
   column_stack, stack_margin_v, 0.432 V, "fs, 85 C, 1.08 V"
   column_keeper, keeper_margin_v, 0.548 V, "sf, 0 C, 1.08 V"
   column_couple, couple_margin_v, 0.418 V, "sf, 0 C, 1.08 V"
   column_sense, trip_n060_ratio, 0.416 to 0.498 of VDD, "fs, 85 C, 1.32 V to sf, 0 C, 1.08 V"
   column_mux, mux_delay_ps, 169 ps, "ss, 0 C, 1.08 V"
   decoder, wwl_delay_fall_ns, 0.282 ns, "ss, 0 C, 1.08 V"
   decoder, standby_na, 294 nA, "ff, 85 C, 1.08 V"
   ctrl, le_margin_ns over two_gates_ns, 0.242 against 0.133 ns, "sf, 85 C, 1.32 V"
   ctrl, hold_margin_ns, 0.058 ns, "ss, 0 C, 1.08 V"

Some notes on the figures:

- Hold SNM is the same at 1.08 and 1.32 V at every process and temperature. In the hold bench
  VDD reaches the cell only on RBL, at the drain of the read driver whose gate is Q, so no current
  of the field depends on it. The VDD-high retention points repeat the low ones.
- The lowest hold SNM sits at 85 C (fs 311.63, ff 311.94 mV) and the lowest half-select SNM at ff,
  85 C, 1.08 V. The write margin is lowest at sf, 0 C, 1.08 V. All three are nominal figures and
  well above their limits, but the rows themselves are mean minus 3 sigma, which this run does
  not give.
- The sense trip of the read port stays at or below 0.5 VDD at every point, as its size intends,
  and falls to 0.416 VDD at fs, 85 C, 1.32 V. A low trip costs read time and helps against
  coupling, and column_couple keeps at least 0.418 V to the trip.
- The control's latch-enable margin exceeds two gate delays by at least 0.109 ns, at sf, 85 C,
  1.32 V. The least absolute margin, 0.238 ns, is at sf, 0 C, 1.32 V.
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
  runs at every corner at both supply ends, and read access at ss at both temperature ends.
- Any extracted netlist, since no block is drawn yet.

Tables
------

The tables below are ``build/crossings/crossings.rst`` as that run wrote it. Figures are
as signoff printed them, in the units of their names.

Written by scripts/crossings.tcl (make crossings) on commit 1896614.
113 runs, 2038 CPU s, 1024 s wall, at most 2 at once.

.. csv-table::
   :header: Bench, Runs, Pass, Fail, No check, CPU s

   hold_snm, 12, 12, 0, 0, 17
   half_select_snm, 10, 6, 0, 4, 16
   write_margin, 10, 6, 0, 4, 15
   column_rw, 11, 11, 0, 0, 460
   column_stack, 10, 10, 0, 0, 68
   column_keeper, 10, 10, 0, 0, 23
   column_couple, 10, 10, 0, 0, 70
   column_sense, 10, 0, 0, 10, 12
   column_mux, 10, 10, 0, 0, 16
   decoder, 10, 10, 0, 0, 806
   ctrl, 10, 10, 0, 0, 535

hold_snm (bit cell)
~~~~~~~~~~~~~~~~~~~

Checks: snm_mv >= 60 (row hold_snm, nominal against the row's limit).

.. csv-table::
   :header: Crossing, snm_mv, lobe0_mv, lobe1_mv, Result

   "ss, 0 C, 1.08 V", 356.99, 356.99, 356.99, pass
   "ff, 85 C, 1.08 V", 311.94, 311.94, 311.94, pass
   "sf, 0 C, 1.08 V", 345.37, 345.37, 345.37, pass
   "sf, 0 C, 1.32 V", 345.37, 345.37, 345.37, pass
   "sf, 85 C, 1.08 V", 331.74, 331.74, 331.74, pass
   "sf, 85 C, 1.32 V", 331.74, 331.74, 331.74, pass
   "fs, 0 C, 1.08 V", 331.35, 331.35, 331.35, pass
   "fs, 0 C, 1.32 V", 331.35, 331.35, 331.35, pass
   "fs, 85 C, 1.08 V", 311.63, 311.63, 311.63, pass
   "fs, 85 C, 1.32 V", 311.63, 311.63, 311.63, pass
   "ff, 85 C, 1.32 V", 311.94, 311.94, 311.94, "pass (retention, VDD high)"
   "ss, 0 C, 1.32 V", 356.99, 356.99, 356.99, "pass (retention, VDD high)"

half_select_snm (bit cell)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Checks: snm_mv >= 60 (row half_select_snm, nominal against the row's limit).

.. csv-table::
   :header: Crossing, snm_mv, lobe0_mv, lobe1_mv, Result

   "ss, 0 C, 1.08 V", 253.66, 253.66, 253.66, pass
   "ff, 85 C, 1.08 V", 181.01, 181.01, 181.01, pass
   "sf, 0 C, 1.08 V", 254.51, 254.51, 254.51, pass
   "sf, 0 C, 1.32 V", 287.53, 287.53, 287.53, "ran, no check"
   "sf, 85 C, 1.08 V", 231.3, 231.3, 231.3, pass
   "sf, 85 C, 1.32 V", 258.11, 258.11, 258.11, "ran, no check"
   "fs, 0 C, 1.08 V", 210.26, 210.26, 210.26, pass
   "fs, 0 C, 1.32 V", 238.7, 238.7, 238.7, "ran, no check"
   "fs, 85 C, 1.08 V", 182.25, 182.25, 182.25, pass
   "fs, 85 C, 1.32 V", 203.43, 203.43, 203.43, "ran, no check"

write_margin (bit cell)
~~~~~~~~~~~~~~~~~~~~~~~

Checks: margin_mv >= 100 (row write_margin, nominal against the row's limit).

.. csv-table::
   :header: Crossing, write0_mv, write1_mv, margin_mv, Result

   "ss, 0 C, 1.08 V", 303.66, 303.66, 303.66, pass
   "ff, 85 C, 1.08 V", 407.44, 407.44, 407.44, pass
   "sf, 0 C, 1.08 V", 290.75, 290.75, 290.75, pass
   "sf, 0 C, 1.32 V", 421.4, 421.4, 421.4, "ran, no check"
   "sf, 85 C, 1.08 V", 323.2, 323.2, 323.2, pass
   "sf, 85 C, 1.32 V", 455.75, 455.75, 455.75, "ran, no check"
   "fs, 0 C, 1.08 V", 385.79, 385.79, 385.79, pass
   "fs, 0 C, 1.32 V", 516.43, 516.43, 516.43, "ran, no check"
   "fs, 85 C, 1.08 V", 422.52, 422.52, 422.52, pass
   "fs, 85 C, 1.32 V", 553.45, 553.45, 553.45, "ran, no check"

column_rw (column)
~~~~~~~~~~~~~~~~~~

Checks: bit_errors == 0.

.. csv-table::
   :header: Crossing, sense_trip_v, rbl_delay_ns, write_delay_ns, bits_read, bit_errors, Result

   "ss, 0 C, 1.08 V", 0.50612, 0.49363, 0.38636, 32, 0, pass
   "ff, 85 C, 1.08 V", 0.48668, 0.33633, 0.24842, 32, 0, pass
   "sf, 0 C, 1.08 V", 0.53673, 0.40287, 0.36106, 32, 0, pass
   "sf, 0 C, 1.32 V", 0.63094, 0.26594, 0.20828, 32, 0, pass
   "sf, 85 C, 1.08 V", 0.52633, 0.42285, 0.3525, 32, 0, pass
   "sf, 85 C, 1.32 V", 0.61793, 0.29943, 0.22446, 32, 0, pass
   "fs, 0 C, 1.08 V", 0.47064, 0.36361, 0.25292, 32, 0, pass
   "fs, 0 C, 1.32 V", 0.56552, 0.24974, 0.16482, 32, 0, pass
   "fs, 85 C, 1.08 V", 0.45815, 0.39882, 0.2561, 32, 0, pass
   "fs, 85 C, 1.32 V", 0.54931, 0.28604, 0.1783, 32, 0, pass
   "ss (res bcs, cap bcs), 0 C, 1.08 V", 0.50612, 0.49363, 0.38636, 32, 0, "pass (res and cap bcs, pair of ss_0C_1.08V)"

column_stack (column)
~~~~~~~~~~~~~~~~~~~~~

Checks: stack_margin_v > 0.

.. csv-table::
   :header: Crossing, stack_trip_v, stack_delay_ns, stack_balance_v, stack_margin_v, precharge_ns, Result

   "ss, 0 C, 1.08 V", 0.5086, 0.47736, 0.032202, 0.4764, 0.60248, pass
   "ff, 85 C, 1.08 V", 0.48707, 0.2992, 0.034503, 0.45257, 0.33201, pass
   "sf, 0 C, 1.08 V", 0.53768, 0.39121, 0.040604, 0.49708, 0.43553, pass
   "sf, 0 C, 1.32 V", 0.63143, 0.24839, 0.046242, 0.58519, 0.25633, pass
   "sf, 85 C, 1.08 V", 0.52694, 0.40336, 0.036559, 0.49038, 0.42085, pass
   "sf, 85 C, 1.32 V", 0.61833, 0.27336, 0.043175, 0.57515, 0.27168, pass
   "fs, 0 C, 1.08 V", 0.47161, 0.33212, 0.028931, 0.44268, 0.53257, pass
   "fs, 0 C, 1.32 V", 0.56601, 0.22268, 0.03829, 0.52772, 0.30887, pass
   "fs, 85 C, 1.08 V", 0.45877, 0.35154, 0.026557, 0.43221, 0.49712, pass
   "fs, 85 C, 1.32 V", 0.5497, 0.24864, 0.03559, 0.51411, 0.32182, pass

column_keeper (column)
~~~~~~~~~~~~~~~~~~~~~~

Checks: keeper_margin_v > 0.

.. csv-table::
   :header: Crossing, keeper_trip_v, keeper_rbl_min_v, keeper_so_max_v, keeper_margin_v, Result

   "ss, 0 C, 1.08 V", 0.4953, 1.08, 1.1657e-6, 0.5847, pass
   "ff, 85 C, 1.08 V", 0.48486, 1.0795, 2.7283e-6, 0.59466, pass
   "sf, 0 C, 1.08 V", 0.53215, 1.08, 8.1925e-7, 0.54785, pass
   "sf, 0 C, 1.32 V", 0.6286, 1.32, 5.3275e-7, 0.6914, pass
   "sf, 85 C, 1.08 V", 0.5234, 1.08, 1.1736e-6, 0.55658, pass
   "sf, 85 C, 1.32 V", 0.61606, 1.32, 1.4628e-6, 0.70391, pass
   "fs, 0 C, 1.08 V", 0.466, 1.08, 1.5726e-6, 0.614, pass
   "fs, 0 C, 1.32 V", 0.5632, 1.32, 1.261e-6, 0.75679, pass
   "fs, 85 C, 1.08 V", 0.4552, 1.0798, 8.7289e-7, 0.6246, pass
   "fs, 85 C, 1.32 V", 0.54747, 1.3198, 9.0189e-7, 0.77234, pass

column_couple (column)
~~~~~~~~~~~~~~~~~~~~~~

Checks: couple_margin_v > 0.

.. csv-table::
   :header: Crossing, couple_trip_v, couple_rbl_min_v, couple_so_max_v, couple_margin_v, Result

   "ss, 0 C, 1.08 V", 0.5086, 0.95515, 0.00017617, 0.44655, pass
   "ff, 85 C, 1.08 V", 0.48707, 0.94021, 0.00020355, 0.45314, pass
   "sf, 0 C, 1.08 V", 0.53768, 0.95564, 0.00019515, 0.41796, pass
   "sf, 0 C, 1.32 V", 0.63143, 1.1554, 0.00021978, 0.52393, pass
   "sf, 85 C, 1.08 V", 0.52694, 0.94771, 0.00018754, 0.42077, pass
   "sf, 85 C, 1.32 V", 0.61833, 1.1501, 0.00021873, 0.53173, pass
   "fs, 0 C, 1.08 V", 0.47161, 0.94401, 0.00017773, 0.4724, pass
   "fs, 0 C, 1.32 V", 0.56601, 1.148, 0.00020872, 0.58203, pass
   "fs, 85 C, 1.08 V", 0.45877, 0.93805, 0.00015917, 0.47928, pass
   "fs, 85 C, 1.32 V", 0.5497, 1.1431, 0.00019148, 0.59339, pass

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

   "ss, 0 C, 1.08 V", 0, 168.98, pass
   "ff, 85 C, 1.08 V", 0, 86.547, pass
   "sf, 0 C, 1.08 V", 0, 119.45, pass
   "sf, 0 C, 1.32 V", 0, 71.04, pass
   "sf, 85 C, 1.08 V", 0, 115.87, pass
   "sf, 85 C, 1.32 V", 0, 72.999, pass
   "fs, 0 C, 1.08 V", 0, 123.31, pass
   "fs, 0 C, 1.32 V", 0, 71.854, pass
   "fs, 85 C, 1.08 V", 0, 117.66, pass
   "fs, 85 C, 1.32 V", 0, 72.838, pass

decoder (decoder)
~~~~~~~~~~~~~~~~~

Checks: select_errors == 0.

.. csv-table::
   :header: Crossing, select_errors, wwl_delay_rise_ns, wwl_delay_fall_ns, wwl_rise_time_ns, wwl_fall_time_ns, rwl_delay_rise_ns, rwl_delay_fall_ns, rwl_rise_time_ns, rwl_fall_time_ns, replica_lag_ns, standby_na, Result

   "ss, 0 C, 1.08 V", 0, 0.24533, 0.28153, 0.22288, 0.20849, 0.23545, 0.26695, 0.19389, 0.19151, 0.19579, 30.756, pass
   "ff, 85 C, 1.08 V", 0, 0.15953, 0.17723, 0.15948, 0.15808, 0.15118, 0.16723, 0.14668, 0.13596, 0.10159, 293.68, pass
   "sf, 0 C, 1.08 V", 0, 0.19115, 0.21914, 0.17322, 0.18646, 0.18383, 0.20582, 0.15615, 0.16596, 0.12137, 40.547, pass
   "sf, 0 C, 1.32 V", 0, 0.12614, 0.14725, 0.12903, 0.12999, 0.11994, 0.13776, 0.11436, 0.1127, 0.080832, 36.276, pass
   "sf, 85 C, 1.08 V", 0, 0.19169, 0.22114, 0.17832, 0.19475, 0.18398, 0.20709, 0.16201, 0.17301, 0.12066, 137.63, pass
   "sf, 85 C, 1.32 V", 0, 0.13295, 0.15569, 0.13973, 0.1345, 0.12643, 0.14604, 0.12622, 0.12491, 0.083708, 152.4, pass
   "fs, 0 C, 1.08 V", 0, 0.2025, 0.22544, 0.20628, 0.16616, 0.19287, 0.21485, 0.1827, 0.15104, 0.15442, 48.447, pass
   "fs, 0 C, 1.32 V", 0, 0.13281, 0.14635, 0.14708, 0.1166, 0.1258, 0.13798, 0.12947, 0.10225, 0.095987, 46.271, pass
   "fs, 85 C, 1.08 V", 0, 0.20432, 0.22519, 0.21501, 0.174, 0.19402, 0.21368, 0.18601, 0.15431, 0.15142, 94.993, pass
   "fs, 85 C, 1.32 V", 0, 0.14377, 0.15571, 0.15835, 0.12863, 0.13427, 0.14673, 0.13968, 0.11819, 0.092355, 100.9, pass

ctrl (control)
~~~~~~~~~~~~~~

Checks: function_errors == 0; hold_margin_ns > 0; le_margin_ns > two_gates_ns.

.. csv-table::
   :header: Crossing, function_errors, le_margin_ns, two_gates_ns, hold_margin_ns, clk_to_rph_ns, clk_to_rwl_ns, Result

   "ss, 0 C, 1.08 V", 0, 0.52657, 0.24374, 0.058104, 0.36751, 0.62286, pass
   "ff, 85 C, 1.08 V", 0, 0.28698, 0.15671, 0.067356, 0.23202, 0.39258, pass
   "sf, 0 C, 1.08 V", 0, 0.37747, 0.1925, 0.062729, 0.28382, 0.48081, pass
   "sf, 0 C, 1.32 V", 0, 0.23829, 0.12701, 0.073153, 0.18606, 0.3111, pass
   "sf, 85 C, 1.08 V", 0, 0.36332, 0.19212, 0.061517, 0.28342, 0.47908, pass
   "sf, 85 C, 1.32 V", 0, 0.24163, 0.13309, 0.072079, 0.19533, 0.32607, pass
   "fs, 0 C, 1.08 V", 0, 0.41824, 0.19966, 0.060198, 0.30318, 0.51172, pass
   "fs, 0 C, 1.32 V", 0, 0.25792, 0.13071, 0.072798, 0.19654, 0.32991, pass
   "fs, 85 C, 1.08 V", 0, 0.40479, 0.19975, 0.060277, 0.30348, 0.51158, pass
   "fs, 85 C, 1.32 V", 0, 0.26388, 0.13827, 0.071639, 0.20711, 0.34719, pass

No bench netlist instantiates a kit resistor or capacitor (ptap1, ntap1, rparasitic, rsil, rmod_rsil, rhigh, rmod_rhigh, rppd, res_rppd, cparasitic, cmim_core, cap_cmim, cap_rfcmim), so the res and cap corners cannot move a figure.

column_rw at ss, 0 C, 1.08 V and ss (res bcs, cap bcs), 0 C, 1.08 V: figures identical.
