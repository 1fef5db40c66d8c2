Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below came with a failing case. The table keeps the case, its severity, the fix and
the test or run that covers it. Findings DR1 to DR10 come from the first review, R2.1 and R2.2 from
a second reading of the plan, R3.1 to R3.8 from the review of the first cut, R4.1 to R4.4 from
the review of the thick-oxide storage core, R5.1 to R5.9 from the review of the closed corners and
R6.1 to R6.11 from the review of the built specification and of the plan beyond it (the hard
macro and the modes). A finding whose part is not built yet has a row in ``signoff/pending`` or
is marked open below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Write 0x00, then launch D = 0xFF 0.1 ns after the next rising edge. With latches that reopen
       on CLK low, the new D reaches the write stack at ff and 1.32 V while WEN and the written
       wordline are still on, so the cell just written takes the next word's data.
     - Serious
     - LE = NOR(CLK, RWLR). The latches reopen and the precharge turns on only after a replica
       wordline, driven through the same NAND3 and inverter and loaded like a real one, has fallen.
     - ``readwrite`` and ``checkerboard`` launch inputs 0.1 ns after each rising edge, invert D
       within each A[0] pair and toggle A[0] every cycle, with one pass in descending order.
       ``read_access`` prints ``le_margin_ns``, the time from the open wordline's 10% fall to the
       first move of PCH_B or of a latch output, at a setting within 5 ps of a converged
       reference, and ``two_gates_ns`` from kit inverters at a fanout of four in the same run. The
       own row ``latch_enable_order`` holds the excess, ``le_over_ns``, to at least 0 at every
       corner. The replica carries the heavier (read) wordline's load for that reason.
   * - DR2
     - One write, retention and read pass gives 256 bits against the 512 of the row, and 0x55/0xAA
       is a column-pair stripe, not a physical checkerboard.
     - Serious
     - Two passes of write, retention and read of all 32 words. The word is 0xFF where
       A[1] xor A[0] is 1 and 0x00 elsewhere, then the inverse in descending order.
     - ``checkerboard.bits_read`` = 512 and ``checkerboard.bit_errors`` = 0 at every corner at
       1.08 V and 1.32 V.
   * - DR3
     - The output latches are transparent only while RPH is high, so after one clock low phase
       every Q is unknown in a logic simulation.
     - Serious
     - Start-up is one low phase with defined inputs, then a write and a read. The datasheet states
       that Q is undefined until the first read, and the model starts its array at a defined value.
     - ``logic_bench.unknown_outputs`` (row logic_reset): ``model/tb_reset.sv`` starts every net
       of the model, with the RTL and with the synthesised control, at X and finds no output
       unknown after the start-up. The transistor benches sample Q only after a read.
   * - DR4
     - A configuration of kind models has no DRC, LVS or extraction, so the drawn column would have
       no LVS.
     - Serious
     - ``signoff/column.limits.toml`` (kind analog) with the row ``column_function`` on the column
       alone. ``signoff/column.toml`` is added with the layout.
     - ``signoff run signoff/column.toml``: DRC, LVS, extraction and ``column_function`` at every
       corner on the extracted column, with the planted layout fault ``rbl_contact_missing``
       caught by LVS (``doc/column.rst``, Column sign-off).
   * - DR5
     - At ff, 85 C, a pass gate at 1.32 V and a read access device at 1.32 V each leak about as much
       as the pull-down, which puts the array near or over 1 uA.
     - Serious
     - Write bitlines precharge from VDDA. The read stack has the RWL device at the foot, so the
       off device sees the mid node. The storage core and the foot are thick-oxide devices.
     - ``leakage`` at ff, 85 C, all cells storing 1, printing ``array_na`` with ``vdd_na`` and
       ``vdda_na`` and the per-path estimates ``core_na``, ``wbl_na``, ``rbl_na``, ``rdport_na``
       and ``wrport_na``.
   * - DR6
     - The periphery shares VDD with the read-bitline precharge, so a whole-macro supply current
       adds about 700 nA of periphery standby current to the array figure.
     - Serious
     - The leakage bench holds ``cambra_array`` in retention with kit tie cells on their own supply
       and reports the array's own VDD and VDDA currents.
     - ``leakage.array_na``, with ``leakage.periphery_na`` printed beside it from a separate
       instance of the periphery on its own supply.
   * - DR7
     - About 3,100 PSP devices over 128 cycles cost 14 to 23 CPU minutes for each checkerboard
       point, and faults aimed at the checkerboard would rerun all ten points.
     - Serious
     - Each whole-macro bench prints its CPU seconds. Events are kept together in the stimulus and
       only the measured nodes are saved. Planted faults aim at short rows.
     - ``cpu_s`` of every whole-macro bench and the wall time of a whole CI run, recorded in
       ``doc/simulation.rst``.
   * - DR8
     - A neighbouring RBL discharging couples about 3.5 fF onto a victim holding 1. With a trip at
       0.65 VDD a false trip at sf, 0 C, 1.08 V is close.
     - Moderate
     - Sense trip near 0.5 VDD, and a VSS line on Metal2 between the RBLs of neighbouring columns
       in the drawn column, so that no two RBLs are neighbours.
     - ``checkerboard`` at sf, 0 C, 1.08 V on the extracted column, which puts opposite data on
       neighbouring columns, and ``column_couple`` on three extracted columns (``doc/column.rst``).
   * - DR9
     - In this PDK a longer channel has a lower threshold, so a longer channel raises leakage.
     - Moderate
     - Thin-oxide leakage-setting devices stay at L = 0.13 um, and width and stacking are the
       remedies. The storage core, the read foot and the write enables later moved to thick-oxide
       devices, which leak picoamperes at their minimum lengths.
     - The per-cell sweep of L and W at ff and 85 C in ``doc/bitcell.rst``, and the
       ``retention_leakage`` row.
   * - DR10
     - In Tcl, ``nan`` passes ``string is double -strict`` and compares false without an error,
       and a cell that has lost a stable state leaves one open region that a largest-square fit
       reports as a positive margin.
     - Moderate
     - Every grid value must be a finite number, the count and sweep order must match, and a field
       with fewer than three nullcline crossings gives a margin of zero or below.
     - ``tests/snm.test``: a nan, an empty field, text away from a crossing, a missing line, a
       truncated grid and a one-state field.
   * - R2.1
     - The read access row must be judged on the extracted column. Once the column is drawn, its
       estimated wire loads go away, so a schematic macro would have neither estimated nor
       extracted wiring and read faster than the real column.
     - Serious
     - Once the column is drawn, ``read_access`` builds the macro from the extracted column and
       fails when that netlist is missing. Estimated wire loads are removed only in decks that use
       the extraction.
     - ``read_access`` on the extracted column. The deck measures the read-stack mid node of a
       far-row cell, a net of the column (``xcell15_mid``) only in the extraction, so the row gets
       no value on the schematic: ``signoff sim signoff/cambra.toml read_access --corner tt
       --schematic`` on commit 22064b2 failed every point with "no such vector", while the same
       bench without ``--schematic`` measured them. A run folder's ``cells.spice`` holds the
       extracted ``cambra_column`` with its capacitors. The measure itself (``stack_mid_min_v``) gates nothing.
       It reads -0.21 to -0.25 V at every corner in the CI run on commit 9c1adb2, a dip of the
       far-row mid node below ground that was not examined further.
   * - R2.2
     - With data that depends only on A[1] and A[0], words w and w + 16 hold equal values, so a
       predecode line that drops A4 aliases rows 0 to 3 onto rows 8 to 11 and passes both the
       checkerboard and a 64-bit read and write test.
     - Serious
     - ``readwrite`` writes all 32 words with distinct data before reading any, once ascending and
       once descending with inverted data, and compares all 512 bits.
     - The own row ``function_typical_all_words`` (``readwrite.bits_read`` at least 512) with
       ``function_typical`` (``readwrite.bit_errors`` = 0) at typical. The readwrite deck at tt,
       run by hand on a copy whose PH2 predecoder ignores A4 (so rows 0 to 3 also open rows 8 to
       11), read 30 of its 512 bits wrong, against 0 for the real decoder, while the checkerboard
       deck at tt and 1.08 V on the same copy read all 512 bits right. That copy is not kept;
       a planted fault of this kind waits for the planted-fault set in ``signoff/pending``.
   * - R3.1
     - In a checkerboard row a column reading 0 sits between two columns that both discharge, so
       it sees twice the coupling the bench had. At sf, 0 C, 1.08 V the lowest victim RBL was
       0.956 V in the one-aggressor bench and 0.793 V with both neighbours and the array's loads.
     - Moderate
     - ``column_couple`` reads three columns, the middle one holding 0 between two that discharge,
       with the array's own RBL wire and coupling subcircuits.
     - ``column_couple`` at tt, sf and fs, rerun on three extracted columns (lowest victim RBL
       1.036 V at sf, 0.498 V over the trip, ``doc/column.rst``), and the checkerboard at every
       corner.
   * - R3.2
     - The replica wordline and the control bench's wordlines carried thin 0.15/0.13 gates, lighter
       than the real row, so RWLR fell early and every change of the cell shrank the latch-enable
       margin unseen.
     - Moderate
     - ``scripts/gen_macro.tcl`` reads every device of ``cambra_bitcell`` gated by WWL or RWL, model
       and size, and the decoder's replica and the benches' row loads are built from them, with
       the wordline wire of 16 extracted columns.
     - ``decoder`` and ``ctrl`` benches, and ``latch_enable_order`` at every corner.
   * - R3.3
     - WPH, RPH, SEL, SELB, AL, the predecode lines, DO and RWLR had no wire load.
     - Moderate
     - Every control net gets a wire from a floorplan estimate (``doc/control.rst``). The output
       latches sit beside their muxes, so DO stays short.
     - ``read_access`` and every whole-macro bench, which include ``cambra_wires``.
   * - R3.4
     - The leakage bench held D and DB both low, unlike the macro in retention.
     - Minor
     - Complementary data on the write ports.
     - ``leakage`` at ff, 85 C (``doc/bitcell.rst``).
   * - R3.5
     - The unselected cells of the read columns were left to the operating point, while a read of
       1 is slowest when they store 1.
     - Minor
     - ``read_access`` starts with the other 15 cells of every column storing 1.
     - ``read_access`` at ss, 0 and 85 C.
   * - R3.6
     - The supply current included the bench's own input buffers and load flops.
     - Minor
     - The bench's cells sit on a bench supply of their own and the inputs come through source
       resistances, so ``idd_ua`` is the macro's alone.
     - ``supply_current`` at tt.
   * - R3.7
     - The whole-macro benches stepped round a simulator stop with trtol=2 and cost too much. The
       stop came from the bench's eight load flops switching through the macro's supply.
     - Serious for the schedule
     - Bit-counting benches drive through source resistances, load Q with a gate input on a bench
       supply and start every cell in a defined state. They still need trtol=2 at ss and sf,
       1.08 V, where at the default the Newton iteration over a long step across the eight
       outputs' switching diverges (the kit's PSP model has no voltage limiting), the model returns
       NaN at megavolt iterates and ngspice carries it into every retry (``doc/failures.rst``,
       ``checkerboard_stop`` in ``signoff/pending``). The timing
       bench keeps its kit cells on the bench supply and runs at trtol=0.5, within 5 ps of a
       converged reference at tt and ss on the thin-oxide and the thick-oxide cell's netlists.
     - ``doc/simulation.rst`` (accuracy runs and cost). A checkerboard point is still over its CPU
       budget: 1508.8 CPU s alone at trtol=2 (``checkerboard_cpu`` in ``signoff/pending``).
   * - R3.8
     - The periphery's retention current rested on the operating point, which can leave the control
       latches between states.
     - Moderate
     - The leakage bench runs a write and a read on the periphery, then stops the clock, before it
       averages the current.
     - ``leakage.periphery_na`` at ff, 85 C.
   * - R4.2
     - The replica row and the control bench took their loads from hard-coded thin gates, while
       thick-oxide pass gates and feet add about 5 fF to each WWL and 14 fF to each RWL.
     - Minor
     - As R3.2, the model type as well as the size is copied from the cell.
     - As R3.2.
   * - R4.4
     - The thick-oxide cell is larger, since ThickGateOx rules keep the thin read transistor from
       sharing a diffusion with a thick foot.
     - Minor
     - The cell is drawn (4.90 by 5.10 um) with the thin driver and the thick foot on one strip,
       0.68 um gate to gate (TGO.c and TGO.d). The array takes its bitlines and wordlines from the
       extracted column, and the remaining estimates use the drawn pitch (``scripts/gen_macro.tcl``).
     - Every whole-macro bench through the extracted ``cambra_column``, and the extracted
       capacitances against the estimates in ``doc/column.rst``.
   * - R4.1
     - At sf, 0 C, 1.08 V a 0.60/0.45 thick-oxide foot carries about 8 uA, and a foot 3 sigma weak
       could lose to the keeper, so the read bitline would reach its trip late and the output latch
       would keep the old value.
     - Serious
     - The foot is widened to 1.60/0.45 um. The keeper is kept, since even the weakest stack beats
       it.
     - ``column_stack`` and ``column_keeper`` at sf and ss with 30 samples (stack against keeper
       balance 28 to 41 mV, keeper margin 0.53 to 0.62 V, ``doc/bitcell.rst``), and ``read_access``
       at ss, 0 and 85 C.
   * - R4.3
     - The trial's 47 nA was measured with D and DB both low, about 54 nA in the state the macro
       holds.
     - Minor
     - Measured on the repaired bench of R3.4, where the trial cell gave 51.6 nA and led to the
       thick-oxide write enables and the stacked sense pull-up.
     - ``leakage`` at ff, 85 C: 18.1 nA for the chosen cell.
   * - R5.1
     - The stock flow put two levels of clock buffers on CLK, LE and RPH and 28 hold buffers, so
       the routed control would differ from the simulated one and its latch order would be
       unproven. OpenSTA also reports 0.00 setup at a latch that borrows.
     - Serious
     - The flow starts from the simulated netlist, locks every cell and the clock-path nets,
       skips the clock tree step and buffers no port. ``scripts/flow_ctrl.tcl`` compares every
       cell on the paths from CLK and RWLR with the simulated netlist, takes setup at ports and
       closing edges and prints the time borrowed apart (``doc/control.rst``, Place and route).
     - Rows logic_clock_path_added and logic_clock_path_removed (0 and 0), logic_setup_slack,
       logic_hold_slack and logic_route_violations. The planted case ``clock_tree_allowed``
       lets the flow synthesise and build its own tree; the script counted 29 cells added and
       12 removed. latch_enable_order runs on the same netlist at every corner.
   * - R5.2
     - The sense stage holds most of the read access, where extraction adds capacitance.
     - Moderate
     - None needed: the extracted access at ss, 85 C is 3.354 ns, under the 3.5 ns stretch row.
     - The read access by stage on the extracted column (``doc/column.rst``, Read access by
       stage), and the model bench's stages at every corner (``doc/model.rst``).
   * - R5.3
     - The array draws 18.1 nA in retention and the periphery 1,036 nA beside it, so a user who
       reads only the main figure underestimates the macro's retention current.
     - Moderate for the datasheet
     - The datasheet gives the whole macro's retention current by corner, temperature and
       retention supply, with the array's and the periphery's parts.
     - ``doc/datasheet.rst``, Retention current (leakage bench at five corners, 0.7 and 0.8 V,
       and at ff from 0 to 85 C).
   * - R5.4
     - Simulated from its own operating point, the macro leaves its cells metastable, and a
       short sequence of writes and reads stopped ngspice at 3 of 11 points.
     - Moderate
     - The macro comes with its start state, ``cells/cambra_start.ic``, generated by
       ``scripts/gen_macro.tcl`` and named in the README and the datasheet with trtol=1.5, the
       setting of readwrite and readwrite_descending, both of which stopped at trtol=2 at tt.
     - ``make random`` (outside CI): the seeded sequence read all 96 bits right from the start
       state at all ten checkerboard points, with no stop (``doc/simulation.rst``, Random
       sequence).
   * - R5.5
     - ``make typical`` took 28 CPU minutes and printed nothing until it ended.
     - Minor
     - ``make typical`` writes and reads words 0, 1, 30 and 31 at tt (``typical_short``) and
       prints what it wrote against what it read. The 512-bit readwrite stays in ``make test``.
     - 249 to 262 CPU seconds on the 8-core machine with other jobs (``doc/simulation.rst``).
   * - R5.6
     - R4.4's row and the cell area estimate assumed that a thin and a thick device cannot share
       one Activ strip, and the row's pitch disagreed with the macro generator's.
     - Minor
     - The drawn cell (4.90 by 5.10 um) replaces the estimate in R4.4 and in
       ``doc/bitcell.rst``, Area, with the thin driver and the thick foot on one strip.
     - The drawn column's DRC and LVS (configuration column).
   * - R5.7
     - The crossings notes gave the read port a 0.60 um sense NMOS.
     - Minor
     - ``doc/crossings.rst`` names the 0.30 um sense NMOS under the stacked pull-up and takes the
       port's trip from column_rw's ``sense_trip_v``.
     - Reading of ``cells/cambra_rdport.sp`` against the notes.
   * - R5.8
     - ``scripts/crossings.tcl`` carried its own TOML reader, row lookup and parallel runner
       (796 lines).
     - Minor
     - The script is a points table and a bench table around ``signoff sim`` calls, keeping only
       the bench-specific checks (348 lines).
     - ``make crossings`` on every bench but the decoder (103 runs, all checks met), against
       the recorded table in ``doc/crossings.rst``.
   * - R5.9
     - ``benches/write_margin.tcl`` had no tests, so a swapped bitline, a factor of 2 in the
       interpolation or the larger direction picked would pass CI.
     - Minor
     - Reading and flip-finding moved to ``benches/write_margin_lib.tcl``. The bench prints the
       same figures (373.37 mV at tt, and the same at the other four corners).
     - ``tests/write_margin.test`` (26 tests): known flips, unequal directions in both orders,
       and truncated, garbled and missing data, which must fail.
   * - R6.1
     - With chip enable low at 50 MHz and tt, a free-running latch enable still opens and closes
       the 23 input latches every cycle, about 25 uA against the idle target of 5 uA.
     - Serious
     - Only the CE latch follows the free-running enable; the other input latches open only while
       CE is high, and PCH_B and the phases are gated by the latched CE.
     - Open: comes with the modes (an idle bench at tt printing I(VDD); latch_enable_order and
       the flow's hold slack rerun on the new control).
   * - R6.2
     - With the sleep switch off only the periphery's own leakage discharges its supply, about
       0.8 ms at ss, 0 C against a 165 ns retention, so no run would wake from 0 V.
     - Serious
     - A thick-oxide NMOS discharges the switched supply while SLP is high and turns off before
       the switch turns on.
     - Open: comes with the modes (the checkerboard's sleep pass and the wake bench print the
       switched supply before wake, under 10% of VDD).
   * - R6.3
     - A thick-oxide header small enough for the sleep current is about 70 ohm at ss, 0 C; the
       edge charge then costs the read access about 150 ps, past the stretch row's margin.
     - Serious
     - The switch is sized from DC sweeps at ss, 0 C and ff, 85 C, thin-oxide decoupling carries
       the edge charge, and the access with the switch is held to 3.5 ns at ss, 85 C.
     - Open: comes with the modes (sleep_current at ff, 85 C and the access with the switch at
       ss, 0 and 85 C on the same switch).
   * - R6.4
     - The whole CI run took 615 CPU minutes; the planned levers move about 85 of them, so the
       hard macro and the modes would take the run past 120 minutes.
     - Serious
     - CI is planned in CPU minutes (at most 500 now), read_access and its fault run on the read
       path, readwrite runs as two benches of one address order each, the latch-order row takes
       the read access row's two ss points so that no point runs twice, and every bench prints
       its CPU seconds.
     - The read path against the whole macro at ss, 0 and 85 C and tt, within 4.1 ps
       (``doc/simulation.rst``, Read path), and the CPU table of the CI run on commit d88f29b:
       408.3 CPU minutes and 68.1 minutes of wall time (``doc/simulation.rst``, CPU budget).
   * - R6.5
     - In the drawn read port the precharge, keeper and sense share one p+ strip and one VDD
       n-well, so the sense stage alone cannot move to the switched supply.
     - Serious
     - The whole read port moves to the switched supply through the column's VDD pin, which feeds
       only the read port; the column is not redrawn.
     - Open: comes with the drawn top and the modes (the macro's LVS with every column's VDD on
       the switched net, and sleep_current).
   * - R6.6
     - After a lost retention the model returned every word as 0x00, so an SoC simulation that
       lowered VDDA too far read plausible zeros.
     - Moderate
     - A word whose data was lost stays unknown until it is written; only power-up, which lasts
       until VDDA first reaches the hold limit, ends at the start state.
     - ``logic_bench``: VDDA lowered below the hold limit and restored, every word read unknown,
       word 13 written and read back, the others still unknown (0 failures on both controls;
       64 failures each with the old model on a scratch copy, ``doc/control.rst``).
   * - R6.7
     - Every read of the seeded random sequence returned 0x3c or 0xc3, so a write of random data
       that landed on the wrong word was never seen.
     - Moderate
     - Blocks of one word or of an interleaved pair, each written with random data; a word with
       unread data is read before it is written again, and the sequence ends by reading every
       word not yet read.
     - ``make random`` at the ten checkerboard points, outside CI (``doc/simulation.rst``,
       Random sequence).
   * - R6.8
     - The column's extracted wordline, bitline and replica loads were typed into the generator,
       and the column bench kept a lumped 20 fF for the rest of each row.
     - Moderate
     - The replica row is drawn in the decoder and extracted with it; ``scripts/extracted_loads.tcl``
       writes the loads that the decoder, control, coupling and column benches need from the
       current extraction of the column at build time (``make loads``, not committed).
     - ``make check-generated`` on a fresh clone in ``.ci/run``; the decoder's configuration.
   * - R6.9
     - ``wordline_driver_narrow`` failed read_access only at ss, 85 C, by 0.19 ns, so a slightly
       faster read path would let it pass.
     - Minor
     - The fault stays on read_access, now on the read path, and its figure is given at every
       point; the driver size comes from one table that the schematic and the drawn decoder
       both read, so the fault narrows the drawn driver too.
     - The faults check of ``signoff run``: in the CI run on commit d88f29b the fault read
       5.108 ns at ss, 0 C and 5.407 ns at ss, 85 C, both over the limit of 5 ns.
   * - R6.10
     - The datasheet gives no setup time for A, WE and D, which pass four kit delay stages
       before their latches.
     - Moderate
     - Setup and hold of every input found by transistor runs at ss, 85 C and ff, 0 C, with
       pass and failure 30% short of them, in the datasheet.
     - Open: waits for the modes, so that CE, BM and SLP are characterised with the others.
   * - R6.11
     - The model bench read the periphery's retention current as -0.15 nA at ss, 0 C against
       the leakage bench's 1.36 nA, from a window that had not settled.
     - Moderate
     - The model and leakage benches run to 200 us at tightened tolerances and average the last
       100 us; each fails when the window's two halves differ by more than 1%, and the model
       bench on a negative current.
     - The model and leakage benches at ss, 0 C and ff, 85 C agree path by path within 0.5%
       (periphery 1.051 and 1,036.0 nA in both; ``doc/model.rst``).

