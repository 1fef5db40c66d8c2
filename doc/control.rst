Control logic and row decoder
=============================

The control logic (``rtl/cambra_ctrl.sv``) is synthesised by Yosys onto the
kit's standard cells and simulated as transistors together with the
hand-written row decoder (``cells/cambra_decoder.sp``). Both are built around
one signal, the replica wordline RWLR, which tells the control when every
wordline of the cycle has closed.

Cycle
-----

Address, WE and D pass through level-sensitive latches that are transparent
while LE is high. The latch enable and the precharge come from the same NOR:

- LE = NOR(CLK, RWLR) opens the input latches.
- PCH_B = NOT LE turns the bitline precharge on when it is low.
- WPH = CLK & WE and RPH = CLK & !WE, both from the latched WE, gate the
  decoder.

The rising CLK edge closes the latches and turns the precharge off at once.
WPH or RPH then fires the addressed row. When CLK falls, the phase falls, then
the wordline and the replica, and only then does LE rise. The latches reopen
and the precharge returns after the replica has fallen, so the next word never
reaches the write drivers while the written row is still open (design review
finding DR1).

- Write. WPH fires WWL of row A[4:1]. WEN0 = WPH & !A0 enables the even
  columns, WEN1 = WPH & A0 the odd ones. DL and DLB carry the latched data to
  both columns of each pair.
- Read. RPH fires RWL. The sense outputs pass the column mux (SEL = A0, so SEL
  high picks the odd column) to DO, and the output latches, transparent while
  RPH is high, drive Q. Q holds between reads.

There is no reset. One low CLK phase with defined inputs sets every control
signal, and Q is undefined until the first read.

Control ports
-------------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Load or use
   * - CLK, A0..A4, WE, D0..D7
     - in
     - Macro inputs. Each data input passes a kit delay cell before its latch
   * - RWLR
     - in
     - Replica wordline from the decoder
   * - DO0..DO7
     - in
     - Column mux outputs
   * - AL1..AL4
     - out
     - Latched A[4:1], to the decoder address inputs
   * - WPH, RPH
     - out
     - 17 NAND3 inputs each (sg13g2_buf_4 on WPH); RPH also the 8 output latch gates, on a
       sg13g2_buf_8 since its drawn track up the decoder carries 58 fF
   * - WEN0, WEN1
     - out
     - 8 write-port stacks each (sg13g2_buf_4)
   * - SEL, SELB
     - out
     - 8 column muxes each (sg13g2_buf_2, sg13g2_inv_2)
   * - DL0..DL7, DLB0..DLB7
     - out
     - 2 write-port stacks each (sg13g2_buf_1, sg13g2_inv_1)
   * - PCH_B
     - out
     - 16 RBL and 32 WBL precharge gates, about 100 fF (sg13g2_buf_8)
   * - Q0..Q7
     - out
     - Macro outputs, one kit latch (sg13g2_dlhq_1) each

The buffers, the LE NOR (sg13g2_nor2_2) and the hold delay cells are
instantiated by name in the RTL, so the synthesised netlist keeps the stage
count of the timing paths. Yosys maps the latches through ``dfflibmap`` to
sg13g2_dlhq_1 and the remaining gates through ``abc``.

Hold of the input latches
-------------------------

The inputs move 0.1 ns after CLK rises, launched by a flip-flop in the SoC.
The latch gates fall through the NOR and a sg13g2_buf_4, about 0.12 ns after
CLK at tt, and the latch closes two inverters later inside the cell. Without
help the next word would pass the latches at every corner. Each of the 14
inputs therefore goes through a sg13g2_dlygate4sd1_1 before its latch. Setup
is not affected, since the inputs have the whole cycle to settle.

Row decoder
-----------

The decoder is typed out by ``scripts/gen_decoder.tcl`` with the device
sizes of ``scripts/decoder_sizes.tcl``, the table that its layout reads too. Two 2-to-4 predecoders (NAND2 and inverter, with local address
inverters) decode A2 A1 into PL0..PL3 and A4 A3 into PH0..PH3. Each row has
two NAND3 gates, one with WPH and one with RPH, and an inverter driver for
WWL and RWL. The phase transistor sits next to the NAND3 output, because the
predecode lines settle during the low phase and the phase arrives last.

.. list-table::
   :header-rows: 1

   * - Stage
     - PMOS (um)
     - NMOS (um)
     - Reason
   * - Address inverter
     - 0.42
     - 0.30
     - Two NAND2 inputs, not timing critical
   * - Predecode NAND2
     - 0.42
     - 0.60 in series
     - Settles in the low phase
   * - Predecode inverter
     - 0.84
     - 0.42
     - Eight NAND3 inputs
   * - Row NAND3
     - 0.42
     - 0.74 in series
     - Drives the wordline driver input
   * - Wordline driver
     - 1.50
     - 0.80
     - About 30 fF at a few hundred ps at ss. Sets the standby leakage

Every length is 0.13 um. A WWL carries the two pass gates of each of its 16
cells and its wire, an RWL the 16 read feet and its wire (see Wire loads).

The replica row is a NAND3 and driver identical to a row's, with its
predecode inputs tied high, loaded like the heavier of the two wordlines,
with copies of the cell's own gates on that port (source, drain and bulk on
VSS) and a drawn wire as long as a real wordline. With the thick-oxide cell that is the read
wordline, 16 feet of 1.60/0.45 um against 32 pass gates of 0.40/0.45 um. It is
driven by OR(WPH, RPH), built as a NOR with a weak series pull-up (0.30 um)
and three inverters. That OR only delays the replica, so RWLR falls after the
last real wordline has passed 10% of VDD. The phases rise together with CLK,
so the added delay at the rising edge costs nothing.

The written row must close before the latches reopen (DR1), and the order is
required after a read as well. A replica loaded like the write wordline left
the read edge 0.119 ns ahead of the precharge at ff, 1.32 V, 85 C, about one
two-gate reference (``read_access``, ``le_margin_ns``). Loaded like the read
wordline it gives 0.172 ns against 0.111 ns of two gate delays at that
corner (``signoff sim signoff/cambra.toml read_access --corner ff``). The
row ``latch_enable_order`` holds the excess over two gate delays at every
corner.

Decoder layout
--------------

``layout/cambra_decoder.tcl`` draws the decoder in Magic under the kit's logic
rules, sourcing the shared drawing helpers of ``layout/draw.tcl``. It is 13.97
by 140.38 um (1,961 um2). Each of the 16 rows holds its read driver on the left,
the Metal2 tracks in the middle and its write driver on the right, at the
cell's 5.10 um pitch, with odd rows mirrored as in the column. WWL and RWL end
as Metal1 pins on the right edge at the heights of the column's wordline pins,
so the two meet by abutment with row 0 of both at y = 0. PHASE, RPH, PL0 to
PL3, PH0 to PH3, WPH and VDD run on Metal2 past every row. The n-well stops
1.80 um short of the right edge, which keeps NW.b1 against the column's VDDA
well and leaves room for the substrate ties and a VSS line.

Below row 0, top down, are the replica row (a real read driver with its
predecode inputs on VDD and its phase input on PHASE), the replica load (the
16 thick-oxide feet, 1.60/0.45 um, and a 78.4 um Metal1 wire folded as a comb
with VSS neighbours 0.22 and 0.63 um away, like a real read wordline), the
phase OR, the predecoders and the address inverters, and the pins A1 to A4,
WPH, RPH, RWLR, VDD and VSS on Metal2 at the bottom edge. The part below row 0
is 58.8 um tall, so the decoder reaches about 50 um below the column's foot;
two of its logic slices are half empty and can be packed when the top is drawn.

Every width comes from ``scripts/decoder_sizes.tcl``. Inverters are split into
fingers where a device is wider than its strip; a NAND or NOR device wider
than its strip (0.80 um NMOS, 1.80 um PMOS) stops the script with an error.

``signoff/decoder.toml`` (kind analog, with the locked
``signoff/decoder.limits.toml``) judges the drawn decoder: the kit's DRC deck,
LVS against ``cells/cambra_decoder.sp`` (346 devices, 41 ports), and
``decoder_function`` on the extracted decoder at every corner with the decoder
bench below. The planted fault ``predecode_via_missing`` leaves out the Via1
that joins row 5's NAND3 inputs to the PH1 track, and fails LVS. The project's
kit-rule script (``make kit-rules``) measures LU.b at 12.24 um on the decoder,
with no wide metal.

The extraction replaces the estimated decoder wires. RWLR carries 28.1 fF
(the estimate was 25.76 fF), the predecode lines 37 to 68 fF against the
15.5 fF estimate, WPH 81 fF and RPH 58 fF, most of it coupling between the
tracks at minimum pitch. At tt the replica lag grows from 0.040 to 0.118 ns,
and the WWL and RWL rise from 0.186 and 0.228 ns to 0.217 and 0.259 ns
(decoder bench, estimate-based schematic against the extraction).

Wire loads
----------

``scripts/gen_macro.tcl`` holds the floorplan and derives every estimated
wire load between the blocks from it. The shared part of that script is also
sourced by ``scripts/gen_decoder.tcl``, ``layout/cambra_decoder.tcl`` and
``scripts/extracted_loads.tcl``. The gates on a wordline are read from
``cells/cambra_bitcell.sp`` by the proc ``cell_gates``, which returns every
device whose gate is on the WWL or RWL port, with its model, width and
length. It fails when the cell, the port or such a device is missing, when a
device is not an sg13_lv_nmos or sg13_hv_nmos, or when it carries m=. A
change of the cell therefore moves the replica load, the array's row loads
and the bench loads together.

The array's own bitlines and wordlines are in the extracted columns, so
``cells/cambra_array.sp`` adds no wire to them. The rest of the floorplan
takes the pitch of the drawn cell, 4.90 by 5.10 um (``doc/column.rst``). The
wordline and bitline wire that a bench needs where it leaves the array out is
read from the current extraction of the column at build time by
``scripts/extracted_loads.tcl`` (``make loads``), which sums every capacitor on
the net, takes the heaviest wordline of the column for every row and WBLB for
both write bitlines, and writes ``build/loads/cambra_wires.sp``. No extracted
figure is typed into a generator.

The capacitance per um of the periphery lines comes from the nominal
coefficients in the extraction section of the kit's Magic technology file:
area and fringe to substrate, and same-layer sidewall coupling as value /
(space + offset). A 10 um test extracted with Magic from that file gave
61 aF/um for a lone 0.20 um Metal2 line, 76 aF/um for a 0.16 um Metal1 line
and 228 aF/um between Metal2 lines at 0.21 um. The formulas give a little
more than the extraction, which shields part of the fringe. Periphery lines
run in buses, with a quiet neighbour on one side at twice the minimum space:
180 aF/um on Metal1 or Metal2. Every line starts with 16.5 um inside the
control block, half the side of its 66 kit cells.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length (um)
     - Wire (fF)
     - Before the column was drawn (fF)
   * - WWL, for benches without the array
     - 16 extracted columns, 1.32 fF each
     - 78.4
     - 21.15
     - 18.82
   * - RWL, for benches without the array
     - 16 extracted columns, 1.61 fF each
     - 78.4
     - 25.76
     - 17.76
   * - RWLR
     - the drawn replica load (extracted with the decoder), then Metal2 to the control
     - 78.4 + 16.5
     - 28.1 + 2.96
     - 17.76 + 2.96
   * - RBL, for benches without the array
     - one extracted column
     - 90.3
     - 16.74
     - 2.49
   * - RBL to the next column's RBL
     - two bare Metal2 lines one pitch apart, a bound (a VSS line runs between them)
     - 90.6
     - 0.80
     - 1.28
   * - WBL, WBLB, for benches without the array
     - one extracted column, WBLB (the heavier)
     - 90.3
     - 28.10
     - 5.05
   * - PCH_B
     - Metal2 from the control, then the extracted columns (1.41 fF each)
     - 16.5
     - 2.96
     - 21.93
   * - WEN0, WEN1
     - Metal1 along the column ports
     - 94.9
     - 17.04
     - 21.93
   * - SEL, SELB
     - Metal1 along the column mux
     - 94.9
     - 17.04
     - 21.93
   * - DLb, DLBb
     - Metal1 to columns 2b and 2b + 1
     - 16.5 + 4.9 (2b + 1)
     - 3.84 (bit 0) to 16.16 (bit 7)
     - 4.15 to 20.74
   * - DOb
     - Metal1 from the mux to its output latch, placed beside it
     - 9.8
     - 1.76
     - 2.37
   * - WPH
     - Metal2 to the decoder foot (the run up the decoder is in its extraction, 81 fF)
     - 16.5
     - 2.96
     - 9.05
   * - RPH
     - as WPH (58 fF in the decoder), and Metal1 along the foot of the array to the output latches
     - 16.5 + 78.4
     - 17.04
     - 28.01
   * - AL1 to AL4
     - Metal2 to the decoder foot
     - 16.5
     - 2.96
     - 2.96
   * - PL0 to PL3, PH0 to PH3
     - Metal2 up the decoder, in its extraction
     - 86.7
     - 37 to 68
     - 6.09

The wordline and bitline loads are subcircuits in ``build/loads/cambra_wires.sp``
(``cambra_wwl_wire``, ``cambra_rwl_wire``, ``cambra_rbl_wire``,
``cambra_wbl_wire``) for benches that leave the array out. ``cambra_wwl_load``
and ``cambra_rwl_load`` add a row of the cell's gates to the wordline wire, and
``cambra_wwl_rest`` and ``cambra_rwl_rest`` load the column bench's wordlines
with the other 15 columns (their gates as one device each of the summed width,
and their wire). The RBL coupling estimate ``cambra_rbl_couple`` stays in
``cells/cambra_array.sp``. The control nets are in ``cambra_wires`` in
``cells/cambra.sp``, and the predecode lines and the replica load are drawn in
the decoder. The decoder and control benches include
these files, so they carry the same loads as the macro. Gates of blocks that
the control bench leaves out (precharge, write enables, mux and data gates)
stay as lumped capacitors in that bench.

The new loads move the read access. With the output latches in the control
block, ``signoff sim signoff/cambra.toml read_access --corner tt`` (typical
models at 1.08 V, on the thin-oxide cell) gave 1.833 ns at 0 C and 1.786 ns
at 85 C, against 1.510 ns and 1.487 ns for the earlier netlists and the
trtol=2 deck. The slowest bit was bit 7, whose DO line ran about 104 um from its
mux to its latch (18.6 fF), because the transmission-gate mux driven by the
small sense inverter is a weak source for a long line. We moved each output
latch beside its mux, so that DO is about two cell widths long and the kit
latch drives the line to Q. RPH then also runs along the foot of the array.
The same command then gave 1.543 ns at 0 C and 1.536 ns at 85 C, with the
read access bench at trtol=0.5 (doc/simulation.rst).

Results
-------

The drawn decoder in its own configuration, ``signoff run signoff/decoder.toml`` in the whole
CI run on a clean clone of commit d88f29b: no DRC error, LVS match, and the decoder bench on the
extracted decoder at every corner. Delays and the replica lag are defined below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - select_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - WWL delay rise / fall (ns)
     - 0.210 / 0.250
     - 0.445 / 0.394
     - 0.152 / 0.185
     - 0.262 / 0.315
     - 0.297 / 0.315
   * - RWL delay rise / fall (ns)
     - 0.255 / 0.318
     - 0.500 / 0.485
     - 0.186 / 0.238
     - 0.305 / 0.401
     - 0.358 / 0.391
   * - WWL / RWL rise time (ns)
     - 0.241 / 0.372
     - 0.334 / 0.505
     - 0.191 / 0.291
     - 0.247 / 0.368
     - 0.330 / 0.508
   * - replica_lag_ns
     - 0.120
     - 0.252
     - 0.054
     - 0.139
     - 0.165
   * - standby_na
     - 42.9
     - 56.6
     - 326.8
     - 32.0
     - 83.0
   * - cpu_s
     - 107.7
     - 111.4
     - 114.7
     - 110.4
     - 100.9

The tables that follow are the earlier schematic decoder with estimated wires.

Decoder bench, ``signoff sim signoff/cambra.toml decoder --corner C`` (all 16
rows on both phases, every other wordline checked low in every cycle).
Delays run from the phase at the decoder input to the wordline, both at 50%,
and transition times from 10% to 90%. The replica lag is the time from the
selected wordline at 10% to RWLR at 50%, the worst over 32 cycles. The
standby current is the decoder's own VDD current with every wordline low.
The tt column comes from the loads above with the present thin-oxide cell.
The earlier columns were run with 0.15/0.13 gates and 20 fF on every
wordline and on the replica, and 15 fF on each phase. The earlier ss and ff
figures were made by the same benches from a development configuration
(``work/ctrl/dev.toml``). The ss and ff corners have not been rerun with the
new loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, earlier loads
     - ss, earlier loads
     - ff, earlier loads
   * - select_errors
     - 0
     - 0
     - 0
     - 0
   * - WWL delay rise / fall (ns)
     - 0.152 / 0.179
     - 0.158 / 0.177
     - 0.245 / 0.282
     - 0.117 / 0.128
   * - WWL rise / fall time (ns)
     - 0.167 / 0.143
     - 0.155 / 0.145
     - 0.223 / 0.208
     - 0.123 / 0.114
   * - RWL delay rise / fall (ns)
     - 0.140 / 0.164
     - 0.150 / 0.166
     - 0.235 / 0.267
     - 0.110 / 0.120
   * - RWL rise / fall time (ns)
     - 0.134 / 0.127
     - 0.141 / 0.134
     - 0.194 / 0.192
     - 0.111 / 0.103
   * - replica_lag_ns
     - 0.126
     - 0.105
     - 0.196
     - 0.068
   * - standby_na
     - 53
     - 49
     - 31
     - 348

Control and decoder bench, ``signoff sim signoff/cambra.toml ctrl --corner C``
(write, read, write, with every input moving 0.1 ns after the rising edge).
``le_margin_ns`` runs from the last wordline at 10% of VDD to the first move
of a latch output or PCH_B after CLK falls, the worst of the three falling
edges. ``two_gates_ns`` is two fanout-of-four kit inverter delays in the same
run, which the margin must exceed. ``hold_margin_ns`` runs from the latch
gates at 50% to the first data edge at a latch D pin. The earlier columns
had 0.15/0.13 gates and 20 fF on the switching wordlines, and 15 to 20 fF
lumps on WPH, RPH, SEL and SELB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, earlier loads
     - ss, earlier loads
     - ff, earlier loads
   * - function_errors
     - 0
     - 0
     - 0
     - 0
   * - le_margin_ns
     - 0.315
     - 0.307
     - 0.523
     - 0.197
   * - two_gates_ns
     - 0.156
     - 0.156
     - 0.244
     - 0.113
   * - hold_margin_ns
     - 0.069
     - 0.068
     - 0.059
     - 0.077
   * - clk_to_rph_ns
     - 0.228
     - 0.233
     - 0.367
     - 0.168
   * - clk_to_rwl_ns
     - 0.381
     - 0.392
     - 0.622
     - 0.281

The sf and fs corners were not run for these two benches, and neither bench
has been run with a thick-oxide cell.

Building the netlist
--------------------

The synthesised netlist is written to ``build/ctrl`` and never committed::

    mkdir -p build/ctrl
    TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl
    tclsh scripts/spice_supplies.tcl build/ctrl

``write_spice`` lists each cell's pins in Yosys' own port order and knows no
supplies. ``scripts/spice_supplies.tcl`` reorders the pins into the kit's SPICE
order, appends VDD and VSS, turns bus bits such as ``AL.0`` into ``AL1`` by the
declared range, and fails on an unknown cell, a pin mismatch, a non-cell
element or a net tied to a supply. Yosys counts 66 cells.

Logic bench and reset test
--------------------------

``benches/logic_bench.tcl`` (the command bench ``logic_bench``) runs two Icarus testbenches
around the real-number model (``doc/model.rst``), once with the RTL control and once with the
synthesised netlist ``build/ctrl/cambra_ctrl.v`` and the kit's cell models, and sums their
counts. The stage figures that it gives the model are its own stimulus, a read access of 3.0 ns
inside the 10 ns high phase of a 50 MHz clock, not measured ones.

``model/tb_logic.sv`` checks Q against a reference memory at every rising edge once the first
read has been made, so a write or an idle cycle that disturbs the held word is a failure too.
Its sequence, with every input moving 0.1 ns after the rising edge:

- every word written and read back with distinct data in ascending order, then with the inverse
  in descending order;
- for each row, read after write and write after read on the same word and on its interleaved
  neighbour (A0 toggled);
- retention with CLK stopped low (VDDA from 1.2 to 0.8 V and back), then every word read;
- 10,000 seeded random cycles (seed 7);
- a lost retention: every word written, CLK stopped, VDDA lowered to 0.3 V (below the bench's hold
  limit of 0.6 V) and restored, every word read as unknown (Q exactly X), word 13 written and read
  back, and every word read again with the other 31 still unknown.

It also fails when a latch output (AL, DL, DLB, SEL, SELB) moves, or PCH_B falls, while CLK or
RWLR is high, the order of design review DR1 in the model's event terms.

``model/tb_reset.sv`` starts every net at X, steps the supplies to 1.2 V, applies one low clock
phase with defined inputs, then a write and a read. It counts the control outputs (WPH, RPH,
PCH_B, WEN0, WEN1, SEL, SELB, AL, DL, DLB) still unknown after the low phase and the Q bits still
unknown after the read (``logic_bench.unknown_outputs``).

Both counts were 0 on the RTL and on the gate-level control, with 5,221 reads (63 of them of
lost words) and 10,418 checks of Q in each (``signoff sim signoff/cambra.toml logic_bench`` on the
tree of commit 5ba78d7 with the lost-retention case added). One run costs about 1 CPU second.
With the earlier model, which restored every word to 0x00 after the loss, the same bench gave 64
failures for each control on a scratch copy. The planted fault ``q_latch_on_clock`` opens the
output latches with CLK instead of RPH, so Q follows the precharged mux outputs in a write
cycle, and gave 10,326 failures with the netlist rebuilt, before the lost-retention case was
added. Slips tried on scratch copies while
the bench was written, before the lost-retention case:

.. list-table::
   :header-rows: 1

   * - Slip
     - Failures (RTL)
   * - WEN0 and WEN1 swapped
     - 10,227
   * - WEN1 with the parity of WEN0
     - 5,001
   * - A0, the row address, WE or D not latched
     - 6,530, 6,135, 9,508 and 10,283
   * - RWLR left out of LE
     - 28,194 (order check only)
   * - WPH and RPH swapped
     - 10,303
   * - DL and DLB, or SEL and SELB, swapped
     - 10,320 and 10,227
   * - PCH_B inverted
     - 10,352 (order check only)
   * - output latch opened by WPH
     - 10,316
   * - hold delay cells removed
     - 0, a miss: the control has no delay in Icarus, so hold is left to the transistor benches
       and to the flow's timing

Place and route
---------------

``scripts/flow_ctrl.tcl`` (``make flow``, and the command bench ``logic_flow``) runs the kit's
stock OpenROAD flow on the control with ``flow/config.mk``, into ``build/flow`` or the run
folder. The flow starts from the netlist that the transistor benches simulate
(``build/ctrl/cambra_ctrl.v``), because its own synthesis maps the unnamed clock-path gates to
other cells and sizes. A hook before the floorplan connects the supplies and then marks every
cell, and every net that CLK and RWLR reach before a latch, as dont_touch. The clock tree step
is replaced by a no-op and the ports get no buffers. The path from CLK and RWLR to the latch
gates, the phases and PCH_B therefore stays the one whose order the transistor benches prove
(design review R5.1).

The script then times the routed block in OpenROAD one corner at a time, at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, with the flow's parasitics and a 5% derate
(``set_timing_derate -early 0.95 -late 1.05`` in the SDC). OpenSTA borrows time at a
transparent latch and then reports zero setup slack at its D pin, so setup is taken where a
path ends at a port or at a latch's closing edge, and the time borrowed is printed apart. The
script also compares every cell on the clock paths with the simulated netlist (name, type and
connections) and prints how many were added or removed, and counts unconstrained endpoints.

The SDC (``flow/cambra_ctrl.sdc``) describes the control's surroundings:

- CLK runs at 50 MHz, high in the access phase.
- A, WE and D change 0.1 ns after CLK rises, as a flip-flop in the SoC launches them.
- RWLR follows each CLK edge by 0.3 ns (ff) to 0.9 ns (ss). The timer opens the input latches
  when CLK falls, earlier than RWLR does, so the order of RWLR and LE is left to the transistor
  benches.
- DO settles about 3 ns after CLK rises and holds until the precharge, at least 0.5 ns after
  CLK falls.
- Every output drives a kit flop and 10 fF, and that flop's setup and hold are the output
  delays.

The whole CI run on commit d423147 gave the figures below, the same as a run of ``signoff sim
signoff/cambra.toml logic_flow`` on the files of commit 8d7fe6d before it was committed, which
took 59 s of wall time and 68 CPU seconds with two flow threads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack at ports and closing edges (ns)
     - 7.073
     - 7.033
   * - hold slack (ns)
     - 0.090
     - 0.060
   * - time borrowed at the output latches (ns)
     - 2.656
     - 2.857
   * - routed violations
     - 0
     -
   * - unconstrained endpoints
     - 0
     -
   * - clock-path cells added or removed
     - 0 and 0
     -

The worst setup is at the closing edge of the output latches, and the worst hold is PCH_B
against the output flop's hold at fast. The input latches' hold, from the delay cells, is
0.09 ns at both corners.

Known limits of the flow run:

- ``u_le_buf`` drives 14 latch gates, over the Liberty fanout limit of 8. The timer reports it,
  and the flow leaves it because the cells are locked.
- Every output carries 11.5 fF in the SDC, far below PCH_B (about 100 fF) and RPH (about
  33 fF), so the timer's phase delays are optimistic. The transistor benches carry the real
  loads.
- One RC set, the platform's, serves both corners.
- KLayout's DRC and LVS were not run on the flow's GDS.

The planted case ``clock_tree_allowed`` (``tests/faults/clock_tree_allowed.patch``) lets the
flow synthesise the RTL itself, buffer the ports and build its own clock tree without the lock.
On a scratch copy it routed with no violation and positive slack, and the script counted 29
cells added and 12 removed on the clock paths, so the row logic_clock_path_added fails.
