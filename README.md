# Cambra

Cambra is a 32-word by 8-bit SRAM macro on IHP SG13G2 for the always-on registers of a low-power
SoC. It stores 256 bits in a 16 by 16 array of 8T cells with 2:1 column interleave. Each cell keeps
a 6T storage core on its own array supply VDDA and reads through a two-transistor stack onto a
single-ended read bitline, so a read never disturbs the core. In retention the clock stops low,
every wordline is low, VDD is held and VDDA drops to 0.8 V. The main figure is the leakage of the
array and its bitlines at that retention supply, with every margin kept. The storage core and the
foot of the read stack are thick-oxide devices, which leak picoamperes at 0.8 V, and the thin-oxide
read transistor above the foot keeps the read fast (`doc/bitcell.rst`).

The column of 16 cells with its read and write ports, the row decoder and the column mux are
drawn in Magic by Tcl scripts under the kit's ordinary logic rules, each signed off on its own
(DRC, LVS and a function row on its extraction), and every macro bench simulates their
extraction (`doc/column.rst`, `doc/control.rst`). The cell is 4.90 by 5.10 um (24.99 um2), the
column 4.90 by 90.29 um (442.42 um2), the decoder 13.97 by 140.38 um (1,961 um2) and the mux of
one bit 9.80 by 2.64 um (25.9 um2). An array of 16 columns is about 78.4 by 90.3 um. The control
is simulated as its synthesised netlist; its placement in the macro's floorplan and the drawn top
come next, and `signoff/pending` lists them.

The datasheet is `doc/datasheet.rst`. The macro's real-number SystemVerilog model
(`model/cambra.sv`, `doc/model.rst`) contains the control logic as written and sums its read
access and retention current from block runs at the corner, and agrees with the transistors'
read access within 4.2% at every corner (`doc/data/access.txt`). The control is placed and routed by the kit's stock
OpenROAD flow with its hand-built clock path kept (`doc/control.rst`).

![Bit cell layout](doc/layout_cell.png)

```
          CLK A[4:0] WE D[7:0]
                 |
        +--------v---------+   AL[4:1]   +-----------------+
        | control logic    |------------>| row decoder     |
        | (rtl/cambra_ctrl)| WPH, RPH    | NAND3 + driver  |
        | latches, phases, |------------>| replica row     |
        | precharge, WEN,  |<------------| RWLR            |
        | output latches   |   RWLR      +--------+--------+
        +--+---------+--^--+                      | WWL[15:0], RWL[15:0]
           |         |  |                +--------v--------------------------+
           | PCH_B,  |  | DO[7:0]        | array: 16 columns x 16 8T cells   |
           | WEN0/1, |  |                | (VDDA), read port and write port   |
           | DL, DLB +--|--------------->| per column                         |
           |            |                +--------+---------------------------+
           |        +---+-----------+             | SO[15:0]
           |        | 2:1 column mux|<------------+
           v        +---------------+
        Q[7:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts a cycle. High is the access phase, low is the precharge phase |
| A0 to A4 | in | Word address. A0 selects the interleaved column, A4 to A1 the row |
| WE | in | High for a write |
| D0 to D7 | in | Write data |
| Q0 to Q7 | out | Read data, held between reads, undefined until the first read |
| VDD | supply | Operating supply, 1.08 to 1.32 V |
| VDDA | supply | Array supply, equal to VDD in use, 0.8 V in retention |
| VSS | supply | Ground and substrate |

Bit b of a word sits in physical column 2b + A0 and in row A4..A1. Address, WE and D are latched at
the rising edge and may change 0.1 ns after it. The SPICE subcircuit is `cambra` in
`cells/cambra.sp`, with the ports in the order CLK A0 .. A4 WE D0 .. D7 Q0 .. Q7 VDD VDDA VSS.

## Results

Every figure in the drawn column below comes from one run of `.ci/run` (the build, the tool
tests, the kit-rule measurement on every drawn block, then `signoff run` on each configuration in
`signoff/`) on a clean clone of commit d88f29b with an empty HOME, on 2026-12-27. The whole-macro
benches simulate the capacitance-only extraction of the drawn column, row decoder and column mux,
with the control as its synthesised netlist. Read access and latch order run on the read path,
which holds every stage of the far read and agrees with the whole macro within 4.1 ps
(`doc/simulation.rst`, Read path). The bit-cell rows (SNM and write margin) simulate the cell's
schematic, as the specification sets them, and give mean minus 3 sigma of 30 mismatch samples at
the worst of the five corners, with the tt value in brackets. The previous column gives the same
rows from the CI run on commit d423147 (drawn column, schematic decoder and mux, read access on
the whole macro). The model column gives the real-number model's figure at the row's corner
(`doc/model.rst`); the model covers the read access and the retention current, not the margins
or the bit counts.

In that run `signoff/column.toml`, `signoff/decoder.toml` and `signoff/colmux.toml` ended SIGNOFF
PASS, and every planted fault failed its row or check. `signoff/cambra.toml` ended SIGNOFF FAIL
on one bench alone: `readwrite_descending` stopped with 'Timestep too small' at 646.41 of 652 ns
(`doc/failures.rst`). It now runs at trtol=1.5, as `readwrite` does, and read all 256 bits right
at that setting (`signoff sim` at tt on the tree of that commit with only the deck's option line
changed); every other row passed. In the whole `.ci/run` on a clean clone of commit 70502b9, with
the same circuits and benches, it read all 256 bits right at trtol=1.5 and all four configurations
ended SIGNOFF PASS.

| Row | Limit | Drawn column, decoder and mux (d88f29b) | Previous (d423147) | Model | Met |
|---|---|---|---|---|---|
| hold_snm, 0.8 V retention | at least 60 mV | 320.6 mV at fs (tt 344.6) | same | not modelled | met |
| half_select_snm, 1.08 V | at least 60 mV | 200.8 mV at ff (tt 236.3) | same | not modelled | met |
| write_margin, 1.08 V | at least 100 mV | 204.2 mV at ss (tt 255.0) | same | not modelled | met |
| read_access, ss, 1.08 V, 0 and 85 C | at most 5 ns | 3.321 ns at 0 C, 3.443 ns at 85 C | 3.229 and 3.354 ns | 3.352 ns at 0 C, 3.533 ns at 85 C | met |
| read_access_fast (stretch) | at most 3.5 ns | 3.443 ns at ss, 85 C | 3.354 ns | | met |
| latch_enable_order (own rows), every corner, ss at 0 and 85 C | at least 0 ns over two gate delays | 0.172 ns at ff (tt 0.293; ss 0.550 and 0.521) | 0.111 ns at ff | not modelled | met |
| checkerboard, 5 corners at 1.08 and 1.32 V | 0 bit errors | 0 at all ten points | 0 | not modelled | met |
| checkerboard_bits | at least 512 | 512 at all ten points | 512 | not modelled | met |
| retention_leakage, ff, 85 C | at most 1000 nA | 17.92 nA | 17.92 nA | 18.12 nA (periphery 1,057.2 nA) | met |
| supply_current, tt, 50 MHz | at most 120 uA | 91.83 uA | 84.50 uA | not modelled | met |
| function_typical, tt (readwrite, ascending) | 0 bit errors | 0 | 0 | not modelled | met |
| function_typical_bits, tt | at least 64 | 256 | 512 | not modelled | met |
| function_typical_all_words (own row), tt | at least 256 | 256 | 512 (one bench) | not modelled | met |
| function_typical_descending, _words (own rows), tt | 0 errors, at least 256 bits | stopped at trtol=2 in the CI run; 0 errors in 256 bits at trtol=1.5 (`signoff sim`, that tree with the option changed) | within readwrite | not modelled | met at trtol=1.5 (CI run on 70502b9) |
| model_access, tt | at most 15 % | 1.938 ns on the read path | 1.886 ns | 1.972 ns, 1.76 % | met |
| logic_bench, logic_reset, tt (Icarus, RTL and gate-level control) | 0 each | | | 0 failures and 0 unknown outputs in 10,418 checks of Q for each control | met |
| logic_setup_slack (flow, slow and fast, 5% derate) | at least 0 ns | 7.036 ns at fast (7.078 at slow) | 7.033 ns | | met |
| logic_hold_slack | at least 0 ns | 0.062 ns at fast (0.091 at slow) | 0.060 ns | | met |
| logic_route_violations | 0 | 0 | 0 | | met |
| logic_clock_path_added, _removed, logic_unconstrained (own rows) | 0 each | 0, 0 and 0 | 0, 0 and 0 | | met |
| hold_snm_0v7 (stretch), 0.7 V retention | at least 40 mV | 274.6 mV at fs (tt 296.2) | same | not modelled | met |
| column_function, column_function_bits (configuration column) | 0 errors, at least 32 bits | 0 errors in 32 bits at every corner | same | not modelled | met |
| decoder_function (configuration decoder) | 0 select errors | 0 at every corner, extracted decoder | not drawn | not modelled | met |
| colmux_function (configuration colmux) | 0 mux errors | 0 at every corner, extracted mux | not drawn | not modelled | met |

The drawn decoder and mux read 89 ps slower at ss, 85 C than the schematic periphery with its
estimated wires, after RPH's driver grew to a sg13g2_buf_8 for the decoder's drawn phase track
(`doc/failures.rst`); the stretch row keeps 57 ps. Supply current grew by 7.3 uA with the
extracted decoder's wiring (541 fF in all). Planted faults in that run: `thin_pullup` (write
margin 54.3 mV at ss), `wordline_driver_narrow` (read access 5.108 ns at ss, 0 C and 5.407 ns at
ss, 85 C, now caught at both points), `q_latch_on_clock` (10,392 logic bench failures),
`clock_tree_allowed` (29 added clock-path cells), `rbl_contact_missing` (column LVS) and
`predecode_via_missing` (decoder LVS).

Each drawn block passes the kit's DRC deck with no error and matches its schematic in LVS. The
kit rules that the deck leaves out, measured by `scripts/kit_rules.tcl` on each GDS, give the
farthest N+ point from a substrate tie (LU.b, at most 20 um) as 4.41 um in the column, 12.24 um in
the decoder and 2.76 um in the mux, and 0.63 um beside the column's only wide Metal1 (at least
0.22 um). The retention leakage of the array splits by path into 2.90 nA in the cell cores,
1.42 nA from the write bitlines, 3.63 nA from the read bitlines, 9.75 nA in the read ports and
0.42 nA in the write ports; the periphery's standby current (1,057.2 nA at ff, 85 C) is what a
user adds for the whole macro in retention.

The whole `.ci/run` took 4,089 s of wall time (68.1 minutes) and 408.3 CPU minutes on the 8-core
machine, inside the budgets of 85 minutes and 500 CPU minutes; `doc/simulation.rst` (CPU budget)
gives each bench's share. A checkerboard point cost 1,575 to 1,864 CPU s with up to eight runs
sharing the cores, over its budget of 15 CPU minutes, and a 2-core machine would need about 205
minutes, more than the 120 minutes of CI; both stand in `signoff/pending` (`checkerboard_cpu`).
On another 8-core machine the whole run on commit 70502b9 took 93.5 minutes and 584.0 CPU minutes,
with a checkerboard point at 2,267.6 to 2,647.9 CPU s. The runs are limited by memory traffic more
than by the cores, so `make test` runs the block configurations beside the macro's and puts
ngspice's heap on transparent huge pages (`doc/simulation.rst`, Memory traffic and run slots).

## Commands

The main job, a typical-corner write and read back of four words (words 0, 1, 30 and 31, both
columns of a pair in two rows), which prints the words written against the words read after
about 4.5 CPU minutes:

    make typical

The write and read of all 32 words in both address orders (readwrite and readwrite_descending,
512 bits) runs in `make test`.

A seeded random sequence of 28 writes and reads at 50 MHz from the macro's start state, which
reads every word back before overwriting it, at the ten checkerboard points, outside CI (about
10 CPU minutes a point, results in `build/random` and `doc/simulation.rst`):

    make random

To simulate the macro in a bench of your own, instantiate it as XDUT, include its start state
`cells/cambra_start.ic` (every word starts at 0x00; `scripts/gen_macro.tcl` generates it) and use
`.option klu trtol=1.5`, the setting of the typical functional benches `readwrite` and
`readwrite_descending` (`doc/simulation.rst`). At trtol=2 both of them stopped with 'Timestep too
small' at tt.

The tests that CI runs (the tool tests, the kit rules that the kit's DRC deck leaves out measured on
every drawn block, then `signoff run` on each configuration in `signoff/`):

    make test

The control placed and routed through the kit's stock OpenROAD flow, with its slack at the slow
and fast corners (`build/flow`):

    make flow

The drawn blocks (`build/layout/*.gds`), the wire loads that benches without the array take from
the column's current extraction (`build/loads/cambra_wires.sp`) and the layout plots in `doc/`:

    make layout
    make loads
    make plots

Each block's shortest bench at the corner crossings of the specified supply and temperature ends,
outside CI (about 35 CPU minutes, results in `doc/crossings.rst`):

    make crossings

`make` builds the control logic's netlist from `rtl/cambra_ctrl.sv`, the GDS of every block in
`layout/` and the extracted wire loads, and checks that the generated netlists and benches match
their generators.

## Tools

The project needs ngspice, Yosys, Magic, Icarus Verilog 13 or later, OpenROAD with its flow
scripts under `$FLOW_HOME`, tclsh with tcltest, the IHP SG13G2 PDK under `$PDK_ROOT` and
`signoff`, the project's sign-off command, which runs KLayout and Netgen for the drawn blocks'
DRC and LVS. `signoff run` ends with a verdict line, and only
SIGNOFF PASS on that last line is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block. `cambra_column.sp`, `cambra_decoder.sp`, `cambra_array.sp`, `cambra.sp` and the read path `cambra_path.sp` are generated by the scripts in `scripts/` |
| layout/ | The Magic scripts that draw the column, the row decoder and the column mux, and their shared drawing helpers (`draw.tcl`) |
| rtl/ | The control logic in SystemVerilog |
| model/ | The real-number model of the macro and its Icarus testbenches |
| flow/ | The OpenROAD flow settings, constraints and hooks for the control |
| benches/ | ngspice benches. The whole-macro benches are generated by `scripts/gen_benches.tcl` |
| tools/snm/ | The vector-field SNM tool |
| scripts/ | Generators, the kit-rule measurement (`kit_rules.tcl`), the flow script (`flow_ctrl.tcl`) and the plot scripts |
| tests/ | Tests of the tools, with their inputs in `tests/cases/`, and the planted faults |
| signoff/ | The sign-off configuration, its locked limits and the pending list |
| doc/ | The datasheet, design notes, the design review table and the failure log, with the data tables of the datasheet's plots in `doc/data/` |
