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
read access within 4% at every corner. The control is placed and routed by the kit's stock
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

Every figure in the extracted column below comes from one run of `.ci/run` (the build, the tool
tests, the kit-rule measurement on the drawn column, then `signoff run` on `signoff/cambra.toml`
and `signoff/column.toml`) on a clean clone of commit d423147 with an empty HOME, on 2026-12-26.
Both configurations ended SIGNOFF PASS, and the planted faults (`thin_pullup`,
`wordline_driver_narrow`, `q_latch_on_clock`, `clock_tree_allowed` and, in the column's
configuration, `rbl_contact_missing`) each failed their row or check. Every row that the run on
commit 9c1adb2 also judged gave the same figure. Since the column is drawn, every
whole-macro bench simulates its capacitance-only extraction, with the decoder, the column mux and
the control on the schematic. The bit-cell rows (SNM and write margin) simulate the cell's
schematic, as the specification sets them. The schematic column gives the same rows from the last
run before the column was drawn (commit 5b0ce85, with estimated wire loads). The model column
gives the real-number model's figure at the row's corner, at tt from the same CI run and at ss
and ff from `signoff sim signoff/cambra.toml model` on commit 8d7fe6d (`doc/model.rst`); the
model covers the read access and the retention
current, and not the margins or the bit counts. The SNM rows give mean minus 3 sigma of 30
mismatch samples at each of the five corners, at the worst corner as signoff judged it, and in
brackets the tt value.

| Row | Limit | Schematic column (5b0ce85) | Extracted column (d423147) | Model | Met |
|---|---|---|---|---|---|
| hold_snm, 0.8 V retention | at least 60 mV | 320.6 mV at fs (tt 344.6) | same, cell schematic | not modelled | met |
| half_select_snm, 1.08 V | at least 60 mV | 200.8 mV at ff (tt 236.3) | same, cell schematic | not modelled | met |
| write_margin, 1.08 V | at least 100 mV | 204.2 mV at ss (tt 255.0) | same, cell schematic | not modelled | met |
| read_access, ss, 1.08 V, 0 and 85 C | at most 5 ns | 2.887 ns at 0 C, 2.986 ns at 85 C | 3.229 ns at 0 C, 3.354 ns at 85 C | 3.244 ns at 0 C, 3.427 ns at 85 C | met |
| latch_enable_order (own row), every corner | at least 0 ns over two gate delays | 0.060 ns at ff | 0.111 ns at ff (0.222 ns against two gate delays of 0.111 ns; tt 0.198) | not modelled | met |
| checkerboard, 5 corners at 1.08 and 1.32 V | 0 bit errors | 0 at all ten points | 0 at all ten points | not modelled | met |
| checkerboard_bits | at least 512 | 512 at all ten points | 512 at all ten points | not modelled | met |
| retention_leakage, ff, 85 C | at most 1000 nA | 18.12 nA | 17.92 nA (VDD 13.20, VDDA 4.72; periphery 1034.3 nA, printed apart) | 18.12 nA (periphery 1033.1 nA) | met |
| supply_current, tt, 50 MHz | at most 120 uA | 70.38 uA (VDD 63.33, VDDA 7.05) | 84.50 uA (VDD 68.27, VDDA 16.23) | not modelled | met |
| function_typical, tt | 0 bit errors | 0 | 0 | not modelled | met |
| function_typical_bits, tt | at least 64 | 512 | 512 | not modelled | met |
| function_typical_all_words (own row), tt | at least 512 | 512 | 512 | not modelled | met |
| hold_snm_0v7 (stretch), 0.7 V retention | at least 40 mV | 274.6 mV at fs (tt 296.2) | same, cell schematic | not modelled | met |
| read_access_fast (stretch) | at most 3.5 ns | 2.986 ns at ss, 85 C | 3.354 ns at ss, 85 C | 3.427 ns at ss, 85 C | met |
| column_function, column_function_bits (column configuration) | 0 errors, at least 32 bits | not drawn | 0 errors in 32 bits at every corner | not modelled | met |
| model_access, tt | at most 15 % | no model | 1.886 ns (transistors) | 1.919 ns, 1.74 % (every corner within 4 % on 8d7fe6d) | met |
| logic_bench, tt (Icarus, RTL and gate-level control) | 0 failures | no bench | | 0 failures in 10,320 checks of Q for each control | met |
| logic_reset, tt (Icarus) | 0 unknown outputs | no bench | | 0 | met |
| logic_setup_slack (flow, slow and fast with a 5% derate) | at least 0 ns | no flow | 7.033 ns at fast (7.073 at slow), 2.857 ns borrowed at the output latches | | met |
| logic_hold_slack | at least 0 ns | no flow | 0.060 ns at fast (0.090 at slow) | | met |
| logic_route_violations | 0 | no flow | 0 | | met |
| logic_clock_path_added, logic_clock_path_removed, logic_unconstrained (own rows) | 0 each | no flow | 0, 0 and 0 | | met |

The logic rows judge the model's logic and the routed control, so their figures sit in the column
that fits them: the flow's figures in the extracted column (the routed control) and the logic
bench's in the model column.

The drawn column passes the kit's DRC deck with no error and matches its schematic in LVS, and
the planted layout fault (`rbl_contact_missing`) fails LVS. The kit rules that the deck leaves
out, measured by `scripts/kit_rules.tcl` on the same GDS, give 4.41 um from the farthest N+ point
to a substrate tie (LU.b, at most 20 um) and 0.63 um beside the only wide Metal1 (at least
0.22 um).

The extracted column reads slower and draws more supply current than the schematic with its
estimated loads, since its RBL carries 16.7 fF of wire and its write bitlines 10.6 and 28.1 fF
(`doc/column.rst`, Extracted column). The read access at ss, 85 C stays 0.15 ns under the stretch
limit. The retention leakage of the array splits by path into 2.90 nA in the cell cores, 1.42 nA
from the write bitlines into the cells, 3.63 nA from the read bitlines into the cells, 9.75 nA in
the read ports and 0.42 nA in the write ports (per-path probes of the leakage bench, same run).
The periphery's standby current is what a user adds to the array's for the whole macro in
retention.

Each whole-macro bench printed its CPU time with up to eight runs sharing the cores: a
checkerboard point 1984.2 to 2509.6 s (trtol=2), readwrite 2808.8 s, read_access 743.7 to
1037.9 s (the converged reference setting, `doc/simulation.rst`), supply_current 318.9 s, and the
model bench's transistor read access 1016.7 s. The whole `.ci/run` took 6279 s of wall time on
the 8-core machine and used 615.1 CPU minutes, over the budget of 60 minutes, and a checkerboard
point is over its budget of 15 CPU minutes; both stand in `signoff/pending` (`checkerboard_cpu`).
A 2-core machine would need about 310 minutes, more than the 120 minutes of CI.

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
`.option klu trtol=2`, the setting of the bit-counting benches (`doc/simulation.rst`).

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
