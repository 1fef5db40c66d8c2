Real-number model
=================

The model (``model/cambra.sv``) is the module ``cambra`` with the macro's ports, CLK, A, WE, D
and Q as logic and VDD and VDDA as ``real``. It contains the control logic as written
(``rtl/cambra_ctrl.sv``, with the kit's cell models for the hand-placed buffers) and an array
of 32 words whose read access and retention current are sums of stages measured on the
transistors at the corner in question. The control's own timing is left out of the event order,
since its cells have no delay in Icarus. The read access is added to the data path instead, so
Q moves at the time the stages give.

Read access
-----------

The access runs from CLK rising at half VDD to the last move of Q, through six stages:

::

    t_access = t_clock + t_wordline + C_RBL * (VDD - V_trip) / I_read + t_sense + t_mux + t_latch

.. list-table::
   :header-rows: 1

   * - Term
     - Stage
     - Block run
   * - t_clock
     - CLK to RPH, control and its clock buffers
     - read path
   * - t_wordline
     - RPH to the far read wordline (row 15) at half VDD
     - read path
   * - C_RBL
     - read bitline charge over the swing from VDD to the trip, divided by the swing
     - column loads
   * - V_trip
     - trip of the sense inverter
     - column loads
   * - I_read
     - read stack less keeper, averaged over the swing
     - column loads
   * - t_sense
     - RBL at the trip to SO at half VDD
     - read path
   * - t_mux
     - SO to DO
     - read path
   * - t_latch
     - DO to Q through the open output latch, into a kit flop and 10 fF
     - read path

The bitline term reads the model's VDD port, so the bitline stage follows the supply that a
testbench applies. The other stages are taken at the corner's supply.

Retention current
-----------------

The array's retention current is the sum of the cells' paths and the ports, and the periphery
is given beside it, as in the leakage bench:

::

    I_array = 256 * (I_core + I_WBL + I_WBLB + I_RBL) + 16 * (I_read_port + I_write_port)

Each current comes from a lone cell storing 1 (each bitline on a source of its own), a lone read
port and write port, and the control, decoder and column mux after one driven write with the
clock then stopped low, at VDDA equal to the retention supply.

The currents are taken from a settled run. The clock edges push internal stack nodes of the
control and decoder past the rails, and at ss, 0 C these nodes take tens of microseconds to
return, adding their recovery current to the periphery's. The run therefore lasts 200 us and
each current is the average from 100 to 200 us. The bench fails when a current is not positive,
or when its averages over 100 to 150 us and over 150 to 200 us differ by more than 1% or 1 fA.
The currents lie far below ngspice's default absolute tolerance of 1 pA, so the run uses
``abstol=1e-15``, ``reltol=1e-4`` and gear integration. It costs about 16 CPU seconds.

Behaviour
---------

- Every word starts at zero at power-up, because a real cell always settles to one state, and Q
  is unknown until the first read (design review DR3). Power-up lasts until VDDA first reaches
  the hold limit, so a supply ramp from zero keeps this start state.
- A write lands when the replica wordline rises during WPH, in the half of the row that WEN0 or
  WEN1 selects. An unknown row, write enable or data spoils every word.
- A read puts the stored word on the mux outputs after the stages, and the output latch passes
  it to Q while RPH is high. Early in the read Q passes through the precharge value (zero) of a
  bit that reads 1.
- Below the hold limit of 0.7 V on VDDA, the lowest retention supply that the specification's
  rows cover, every word is lost. A lost word stays unknown (X on Q when read) until it is
  written, so a simulation that lowers VDDA too far sees the loss instead of plausible zeros. A
  rising CLK edge with VDDA below 95% of VDD spoils the array and prints a message.

The model bench
---------------

``benches/model.tcl`` is the command bench ``model``. It lists the control, decoder, column,
column mux, bit cell and ports in ``cell``, so each corner's run simulates the extracted column
and the schematics of the rest through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. At every
corner it runs:

- ``column_loads``: one extracted column with every cell storing 1, so every read driver joins
  its stack's mid node to the read bitline (the slow case, as in the read access bench). The
  read bitline is held by a source that sweeps it from VDD to a quarter of VDD and back in
  10 ns each way, first with the read wordline low and then high. The sense trip is the
  bitline voltage where SO crosses half VDD, averaged over both directions. The charge on the
  way down less the charge on the way up, between VDD and the trip, is twice the bitline's
  charge over the swing, and with the wordline high their sum is twice the stack's net charge.
  Each other port (RWL, WWL, PCH_B, WEN, D, DB) is charged once from its own source, which
  gives its load per column.
- ``read_stages``: the read path (``cells/cambra_path.sp``: the control, the decoder, the two
  extracted columns of bit 0 and all eight muxes, with the other 14 columns' port loads as
  capacitors from the run above and the macro's control wire estimate). Two reads of row 15,
  column 1 storing 0 and then column 0 storing 1, at the read access bench's transient setting.
  The stages are measured on the second read.
- ``retention``: the lone cell, ports and periphery above.
- The model in Icarus (``model/tb_access.sv``), which writes and reads words 30 and 31 with a
  5 ns high phase, as the transistor bench does, and prints the access from CLK to the last
  move of Q.
- The transistor read access: ``benches/read_path.sp`` on the same read path and loads, as the
  read access bench runs it (``benches/read_path.tcl``).

It prints ``access_error_pct``, the model's and the transistors' access, the read path's own
CLK-to-Q figure and every stage, and the model's array and periphery current. It also prints each
retention current summed over the array as the leakage bench sums it (``retention_core_na``,
``retention_wbl_na``, ``retention_rbl_na``, ``retention_rdport_na``, ``retention_wrport_na`` and
``retention_periphery_na``), so the two benches compare path by path. Nothing is carried
between runs or corners. The row model_access holds the error to 15% at tt.

Results
-------

The model bench was run by ``signoff sim signoff/cambra.toml model`` at every corner, at tt also
at 1.08 and 1.32 V and at ss at both temperature ends, on commit d88f29b (extracted column,
decoder and mux, the control's synthesised netlist; the transistor access on the read path).
The table is ``doc/data/access.txt``. The runs on commit 8d7fe6d, with the access on the whole
macro and the decoder and mux on their schematics, read 0.34 to 3.99% apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ns)
     - Model (ns)
     - Error (%)
     - Read path run (ns)
   * - tt, 27 C, 1.08 V
     - 2.520
     - 2.625
     - 4.15
     - 2.520
   * - tt, 27 C, 1.2 V (the row)
     - 1.938
     - 1.972
     - 1.76
     - 1.938
   * - tt, 27 C, 1.32 V
     - 1.579
     - 1.570
     - 0.58
     - 1.579
   * - ss, 0 C, 1.08 V
     - 3.321
     - 3.352
     - 0.95
     - 3.320
   * - ss, 85 C, 1.08 V
     - 3.443
     - 3.533
     - 2.60
     - 3.443
   * - ff, 85 C, 1.32 V
     - 1.365
     - 1.319
     - 3.34
     - 1.365
   * - sf, 0 C, 1.08 V
     - 2.470
     - 2.493
     - 0.91
     - 2.471
   * - fs, 85 C, 1.08 V
     - 2.614
     - 2.552
     - 2.37
     - 2.614

The row model_access (at most 15% at tt) reads 1.76%, and every point is within the goal of 5%.
The read stages run lands within 0.3 ps of the read path's access at every point, so nearly all
of the error is the bitline equation's. The model reads 0.02 to 0.11 ns long at tt (1.08 and
1.2 V), ss and sf, and 0.01 to 0.06 ns short at tt (1.32 V), ff and fs. The cause of the sign
change was not traced.

.. list-table:: Stages at ss, 85 C, 1.08 V (read path run on commit 8d7fe6d)
   :header-rows: 1

   * - Stage
     - ns
   * - CLK to RPH
     - 0.375
   * - RPH to RWL15
     - 0.340
   * - RWL15 to RBL at the trip (transistors)
     - 0.922
   * - The same by the equation: 33.74 fF times 0.597 V over 20.15 uA
     - 1.000
   * - RBL at the trip to SO
     - 1.037
   * - SO to DO
     - 0.174
   * - DO to Q
     - 0.501

The retention currents were compared with the leakage bench path by path at ss, 0 C and ff,
85 C. The model bench's figures come from ``signoff sim signoff/cambra.toml model --corner ss``
and ``--corner ff`` on the working tree over commit 5ba78d7. The leakage bench averaged from 1,000
to 2,000 ns, before the stack nodes had settled, and read 1.360 nA of periphery current at ss,
0 C. It now runs to 200 us at the same tolerances as the model bench, averages over the last
100 us and fails when the two halves of that window differ by more than 1% (``scripts/gen_benches.tcl``).
Its figures below come from ``signoff sim signoff/cambra.toml leakage --corner ss,ff`` on the
same tree with that change. Each figure is summed over the array as the leakage bench sums it.

.. list-table:: Retention current (nA)
   :header-rows: 1

   * - Path
     - ss, model bench
     - ss, leakage bench
     - ff, model bench
     - ff, leakage bench
   * - Cores (256)
     - 0.000482
     - 0.000482
     - 2.904
     - 2.904
   * - Write bitlines (256 pairs)
     - 0.000265
     - 0.000265
     - 1.425
     - 1.425
   * - Read bitlines (256)
     - 0.000557
     - 0.000557
     - 3.627
     - 3.627
   * - Read ports (16)
     - 0.0559
     - 0.0559
     - 9.745
     - 9.745
   * - Write ports (16)
     - 0.00663
     - 0.00663
     - 0.419
     - 0.419
   * - Periphery
     - 1.051
     - 1.051
     - 1,036.0
     - 1,036.0

Every path agrees within 0.5%. The leakage bench's array figure stays at 17.92 nA at ff (0.0591 nA
at ss), and its run costs 128 to 139 CPU s. The model's array current is 0.0638 nA at ss and
18.12 nA at ff.

The logic bench's lost retention case (``signoff sim signoff/cambra.toml logic_bench`` on the
tree over 5ba78d7) stops the clock low and lowers VDDA to 0.3 V, below the bench's hold limit of 0.6 V.
It then restores VDDA, reads all 32 words as unknown, writes word 13 and reads it back, and reads
the other 31 still unknown. On the RTL and on the gate-level control the bench made 5,221 reads
(63 of them of lost words) and 10,418 checks of Q, with ``failures`` and ``unknown_outputs`` both
0. On a scratch copy whose model still set every word to zero once VDDA was back, each control
failed 64 checks. The reset test still counts only the outputs left unknown after power-up, so
the reads of lost words do not enter ``unknown_outputs``.

The transistor read access beside the model now runs on the read path (``doc/simulation.rst``,
Read path), with the column's block run shared by the stages and the access. In the whole CI run
on a clean clone of commit d88f29b the bench cost 346.7 CPU s at tt in all, against 1,000 to
1,140 s when the access ran on the whole macro.

Measured on the way
-------------------

The first cut took the column's block runs with every other cell storing 0 and agreed with the
transistors to 17%. At tt the read path gave 1.640 ns against 1.886 ns for the macro, with the
bitline stage 0.467 against 0.565 ns and the sense stage 0.347 against 0.502 ns. A read path with
all 16 extracted columns gave the same 1.638 ns, so the wordline load was not the cause. The read
access bench keeps 1 in every unselected cell, and a cell storing 1 turns on its read driver,
which joins the stack's mid node to the bitline. With the same background in the block runs the
bitline charge rose from 26.0 to 37.9 fF and the read path gave 1.889 ns
(``doc/failures.rst``).

The first retention run averaged from 500 to 1,000 ns with ngspice's default tolerances and a
1 ns step. At ss, 0 C its periphery read -0.149 nA, and its core and write bitline paths read 7 to
280 times their settled figures. In hand runs of the same deck at ss with the tight tolerances and
gear, the cell and port paths settled within 0.5 us, but the periphery still read 1.268 nA over
500 to 1,000 ns and 1.097 nA over 3 to 4 us, falling slowly to 1.051 nA.
