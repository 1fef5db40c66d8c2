Cambra SRAM macro
=================

Cambra is a 32-word by 8-bit static memory for the always-on registers of a low-power SoC on IHP
SG13G2. It stores 256 bits in a 16 by 16 array of 8T cells with 2:1 column interleave. Each cell
keeps a thick-oxide 6T storage core on its own array supply VDDA and reads through a
two-transistor stack onto a single-ended read bitline, so a read never disturbs the stored bit.
In retention the clock stops low, VDD is held and VDDA drops to 0.8 V, where the array and its
bitlines draw 17.9 nA at ff, 85 C.

Every figure below names its source: the transistors with the drawn column extracted
(capacitance only) and the decoder, mux and control on their schematics, the bit cell's
schematic, or the real-number model (``model/cambra.sv``). Runs are named by their commit. The
specification's margins are the mean minus 3 sigma of 30 fixed-seed mismatch samples.

Block diagram
-------------

::

              CLK A[4:0] WE D[7:0]
                     |
            +--------v---------+   AL[4:1]   +-----------------+
            | control logic    |------------>| row decoder     |
            | latches, phases, | WPH, RPH    | NAND3 + driver  |
            | precharge, WEN,  |------------>| replica row     |
            | output latches   |<------------| RWLR            |
            +--+---------+--^--+   RWLR      +--------+--------+
               |         |  |                         | WWL[15:0], RWL[15:0]
               |         |  | DO[7:0]        +--------v---------------------------+
               | PCH_B,  |  |                | 16 columns of 16 8T cells on VDDA, |
               | WEN0/1, +--|--------------->| read port and write port each      |
               | DL, DLB    |                +--------+---------------------------+
               |        +---+-----------+             | SO[15:0]
               |        | 2:1 column mux|<------------+
               v        +---------------+
            Q[7:0]

.. figure:: layout_column.png

   The drawn column, 16 cells with the read and write ports at its foot, 4.90 by 90.29 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - A rising edge starts a cycle. High is the access phase, low the precharge phase
   * - A0 to A4
     - in
     - Word address. A0 selects the interleaved column, A4 to A1 the row
   * - WE
     - in
     - High for a write
   * - D0 to D7
     - in
     - Write data
   * - Q0 to Q7
     - out
     - Read data, held between reads, unknown until the first read
   * - VDD
     - supply
     - Operating supply of the periphery and read bitlines
   * - VDDA
     - supply
     - Array supply, equal to VDD in use, lowered in retention
   * - VSS
     - supply
     - Ground and substrate

Bit b of word A sits in physical column 2b + A0 and in row A4..A1. The SPICE subcircuit is
``cambra`` in ``cells/cambra.sp`` with its ports in the order CLK A0..A4 WE D0..D7 Q0..Q7 VDD
VDDA VSS. The model has the same ports, with VDD and VDDA as reals.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VDDA in use
     - VDD
     - VDD
     - VDD
     - V
   * - VDDA in retention
     - 0.7 (stretch row)
     - 0.8
     - VDD
     - V
   * - Temperature
     - 0
     -
     - 85
     - C
   * - Clock
     -
     - 50
     -
     - MHz

The benches drive every input through a kit buffer or a matching series resistance with 0.1 ns
edges, supply each rail through 2 ohm, and load each Q with a kit flop input and 10 fF.

Cycle
-----

Address, WE and D pass through latches that are open while CLK is low and close at the rising
edge. The rising edge also turns the bitline precharge off and raises WPH (write) or RPH (read),
which fire the addressed row. When CLK falls the phase falls, then the wordline and the replica
wordline, and only then do the latches reopen and the precharge return. Q is driven by latches
that are open while RPH is high, so it changes only in a read and holds between reads. Early in
a read Q can pass through the precharge value (0) of a bit that reads 1. Q is consumed at the
next rising edge.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Input hold after CLK rising
     - 0.1 ns
     - every whole-macro bench changes A, WE and D 0.1 ns after the edge at every corner. The
       flow's timing gives 0.09 ns of hold slack at the input latches at the slow and fast
       corners with that launch
   * - Input setup before CLK rising
     - not characterised
     - the benches launch the inputs 0.1 ns after the previous rising edge, so they settle for
       most of a cycle
   * - CLK high (access phase)
     - 5 ns in the timing and function benches, 10 ns at 50 MHz
     -
   * - Read access, CLK to Q
     - see Timing
     -

Timing
------

Read access runs from CLK rising at half VDD to the last crossing of half VDD by Q, worst over the
eight bits, both columns of a pair and both data values, at row 15, with every unselected cell
storing 1 (the slow case). The transistor figures simulate the read path with the extracted
column, decoder and mux and the control's synthesised netlist (``benches/read_path.sp``, within
4.1 ps of the whole macro, ``doc/simulation.rst``). The model figures come from
``model/cambra.sv`` with its stages taken from block runs at the same corner. Both are from the
model bench on commit d88f29b (``doc/model.rst``, ``doc/data/access.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - Transistors (ns)
     - Model (ns)
   * - ss
     - 0
     - 1.08
     - 3.321
     - 3.352
   * - ss
     - 85
     - 1.08
     - 3.443
     - 3.533
   * - sf
     - 0
     - 1.08
     - 2.470
     - 2.493
   * - fs
     - 85
     - 1.08
     - 2.614
     - 2.552
   * - tt
     - 27
     - 1.08
     - 2.520
     - 2.625
   * - tt
     - 27
     - 1.2
     - 1.938
     - 1.972
   * - tt
     - 27
     - 1.32
     - 1.579
     - 1.570
   * - ff
     - 85
     - 1.32
     - 1.365
     - 1.319

The specification's limit is 5 ns at ss, 1.08 V at both temperature ends, and the stretch row
3.5 ns. The slowest point, ss at 85 C, is met with 1.56 ns to spare against the limit and
0.06 ns against the stretch row.

.. figure:: access_supply.png

   Read access against VDD at tt, 27 C, transistors and model. Made by ``make plots`` from
   ``doc/data/access.txt``.

At ss, 85 C the access splits into 0.39 ns from CLK to RPH, 0.33 ns to the far read wordline,
0.93 ns for the read bitline to fall to the sense trip, 1.10 ns from the trip to the sense
output, 0.18 ns through the column mux and 0.51 ns through the output latch (read stages run of
the model bench on commit d88f29b).

The write needs the write wordline open long enough for the cell to flip. In the column bench
(extracted column alone, the rest of each row as the other 15 columns' gates and extracted wire)
the slowest write took 2.315 ns at ss, 0 C of the 4.5 ns write wordline (CI run on commit
d88f29b).

Power
-----

Supply current at tt, 1.2 V, 27 C with reads and writes alternating at 50 MHz is 91.83 uA, of which
VDD carries 75.76 uA and VDDA 16.07 uA (row supply_current, transistors with the extracted
column, decoder and mux, CI run on commit d88f29b). The limit is 120 uA.

Retention current
~~~~~~~~~~~~~~~~~

In retention the clock stops low, every wordline is low, VDD is held and VDDA drops to the
retention supply. The leakage bench (benches/leakage.sp) simulates the whole array, built from
the extracted column (capacitance only), with every cell storing 1, and the decoder, column mux
and control on their schematics. It prints the array's current, from VDD and VDDA, and
apart from it the periphery's current (control, decoder and column mux on VDD). The sum of the two
is the current of the whole macro in retention. The limit of 1000 nA applies to the array
at ff, 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - VDDA (V)
     - Array (nA)
     - of it from VDDA (nA)
     - Periphery (nA)
     - Macro (nA)
   * - tt
     - 27
     - 1.2
     - 0.8
     - 0.414
     - 0.036
     - 18.02
     - 18.43
   * - tt
     - 27
     - 1.2
     - 0.7
     - 0.405
     - 0.026
     - 18.02
     - 18.42
   * - ss
     - 0
     - 1.08
     - 0.8
     - 0.059
     - 0.006
     - 1.046
     - 1.105
   * - ss
     - 0
     - 1.08
     - 0.7
     - 0.057
     - 0.004
     - 1.046
     - 1.103
   * - sf
     - 0
     - 1.08
     - 0.8
     - 0.310
     - 0.034
     - 10.75
     - 11.05
   * - sf
     - 0
     - 1.08
     - 0.7
     - 0.298
     - 0.022
     - 10.75
     - 11.04
   * - fs
     - 85
     - 1.08
     - 0.8
     - 3.703
     - 1.621
     - 105.9
     - 109.6
   * - fs
     - 85
     - 1.08
     - 0.7
     - 3.577
     - 1.549
     - 105.9
     - 109.5
   * - ff
     - 85
     - 1.32
     - 0.8
     - 17.92
     - 4.723
     - 1057.2
     - 1075.1
   * - ff
     - 85
     - 1.32
     - 0.7
     - 17.60
     - 4.518
     - 1057.2
     - 1074.8

The tt, ss, sf and fs rows come from
`signoff sim signoff/cambra.toml leakage -j 2 --corner tt,ss,sf,fs --samples 0 --at vret=0.7,0.8`
(`doc/data/leakage_corners.txt`), and the ff rows from
`signoff sim signoff/cambra.toml leakage -j 2 --corner ff --samples 0 --at temp=0,27,55,85 --at vret=0.7,0.8`
(`doc/data/leakage_ff_temperature.txt`), both on commit d88f29b, where the bench averages over
100 to 200 us of a settled run (the earlier window of 1 to 2 us read the periphery at ss, 0 C as
1.360 nA, 0.31 nA high) and RPH is driven by a sg13g2_buf_8, which adds about 21 nA of periphery
current at ff, 85 C.

.. figure:: retention_current.png

   Array and periphery current in retention against temperature at ff (VDD 1.32 V, VDDA 0.8 V).
   Made by ``tclsh scripts/plot_curve.tcl doc/data/leakage_ff_temperature.txt doc/retention_current.png
   -x temp_c -y "array_na:array (VDD and VDDA),periphery_na:periphery (VDD)" -where vret_v=0.8 -log
   -values -title "Retention current, ff, VDDA 0.8 V" -xlabel "Temperature (C)" -ylabel "Current (nA)"``.

At ff the array draws 1.49, 2.53, 5.73 and 17.92 nA at 0, 27, 55 and 85 C, and the periphery
71.2, 156.3, 392.3 and 1057.2 nA. Some points for a user:

- The periphery draws about 59 times the array's current at ff, 85 C, so the macro's retention
  current (1075.1 nA) is set by the periphery on VDD. The array row alone is what the limit judges.
- A 0.7 V retention supply saves little. At ff, 85 C the array falls from 17.92 to 17.60 nA,
  because three quarters of its current comes from VDD through the read ports and the read
  bitlines, which do not see VDDA.
- At ff, 85 C the array splits by path into 2.90 nA in the cell cores, 1.42 nA from the write
  bitlines, 3.63 nA from the read bitlines, 9.75 nA in the read ports and 0.42 nA in the write
  ports (`doc/data/leakage_ff_temperature.txt` holds the split at every point).
- Below 55 C the per-cell probes of the split carry tens of femtoamperes. The bench runs with
  abstol at 1 fA, and at ff, 0 C the lone probe cell's core still reads slightly negative
  (-0.003 nA for 256 cells at 0.8 V), which was not traced further. The array and periphery
  totals do not depend on the probes.


Retention mode
--------------

Entry and exit, as the checkerboard bench applies them at every corner and supply:

1. Stop CLK low after a cycle. The latches reopen, every wordline falls and the precharge holds
   every bitline at its supply.
2. Keep the inputs defined and CLK low for at least 10 ns after its last falling edge, then ramp
   VDDA down to the retention supply (0.8 V) in 20 ns or more. VDD stays at its operating value.
3. Hold as long as needed. No clock edge may arrive while VDDA is below VDD.
4. Ramp VDDA back to VDD in 20 ns or more and wait at least 15 ns before the first rising edge.

The checkerboard row wrote a checkerboard and its inverse, held each through 100 ns at 0.8 V and
read back every bit right at all five corners and at 1.08 and 1.32 V (CI run on commit 9c1adb2).
The model keeps its data down to 0.7 V on VDDA and loses every word below.

Start-up
--------

The macro has no reset. After the supplies are up, one low phase of CLK with defined inputs sets
every control signal, and Q is unknown until the first read. Each cell powers up in a state of
its own. The reset test (``model/tb_reset.sv``) starts every net of the model and of the
synthesised control at X, applies this sequence, a write and a read, and finds no output
unknown. The model starts every word at zero.

For simulation the macro comes with its start state, ``cells/cambra_start.ic``, generated by
``scripts/gen_macro.tcl`` beside the netlist. Included after an instance named XDUT, it starts
every cell at Q = 0, so every word reads 0x00 until written. Use it with
``.option klu trtol=1.5``, the setting of the typical functional benches, which write and read
every word. At trtol=2 both of them stopped with 'Timestep too small' at tt. Without a start
state the operating point leaves every cell at its metastable point, and a short sequence of
writes and reads from there stopped ngspice with 'Timestep too small' at three of eleven corner
and supply points (design review R5.4). From the start state a seeded sequence of 25 writes and
reads (``make random``, at trtol=2) read all 96 bits right with no stop at all five corners at
1.08 and 1.32 V (``doc/simulation.rst``, commits 6faffb3 and 8d7fe6d).

Stability
---------

The macro contains no feedback amplifier and no self-biased block, so no loop stability or
start-up figure applies. The only regenerative elements are the cells, the kit latches and the
sense keeper, whose margins are given below.

Margins
-------

The margins are simulated on the bit cell's schematic (cells/cambra_bitcell.sp), as the
specification sets them, so the drawn column does not change them. The signed-off figure of each
margin is the mean minus 3 sigma of 30 mismatch samples (seeds 1 to 30) at every one of the five
corners, and the corner with the lowest figure sets the row. Every figure in this section comes
from `signoff sim` on commit 6faffb3. The commands are given without their `--out` folder, and
`doc/data/margins.txt` holds every figure with the command that made it.

We split each margin into what the supply, the worst corner and mismatch take from the typical
value:

- Typical is the tt corner (27 C) at the nominal 1.2 V, with no mismatch.
- Supply is tt at the low end of the supply range (1.08 V).
- Corner is the corner where the signed-off figure sits, at 1.08 V and that corner's temperature,
  with no mismatch.
- Mismatch is split in two. The mean of the 30 samples falls below the figure without mismatch,
  because each margin is the smaller of two lobes (or of two write directions), and a sample that
  widens one narrows the other. The 3 sigma step then goes from that mean to the signed-off figure.

Values are rounded to 0.1 mV, and each step is the difference of the rounded values, so a table
adds up.

Hold SNM at the 0.8 V retention supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In hold the bench drives VDDA and both write bitlines from the retention supply, and VDD reaches
only the read bitline behind the off foot. The retention supply is fixed at 0.8 V, so the supply
step takes nothing. The stretch row at a 0.7 V retention supply shows what a lower one would take
(below).

.. list-table::
   :header-rows: 1

   * - Step
     - Condition
     - SNM (mV)
     - Takes (mV)
     - Command
   * - Typical
     - tt, 27 C, VDDA 0.8 V
     - 361.7
     -
     - ``signoff sim signoff/cambra.toml hold_snm --corner tt --samples 0``
   * - Supply
     - VDDA fixed at 0.8 V in retention
     - 361.7
     - 0.0
     - as above
   * - Corner
     - fs, 85 C, VDDA 0.8 V
     - 340.2
     - 21.5
     - ``signoff sim signoff/cambra.toml hold_snm --corner fs --samples 0``
   * - Mismatch, mean
     - fs, mean of 30 samples
     - 333.8
     - 6.4
     - ``signoff sim signoff/cambra.toml hold_snm -j 1 --corner tt,ss,ff,sf,fs --samples 30``
   * - Mismatch, 3 sigma
     - fs, sigma 4.40 mV
     - 320.6
     - 13.2
     - as above
   * - Left
     - against the limit of 60 mV
     -
     - 260.6
     -

At a 0.7 V retention supply the typical hold SNM is 313.3 mV, 48.4 mV below the figure at 0.8 V
(`signoff sim signoff/cambra.toml hold_snm --corner tt --samples 0 --at vret=0.7`), and the stretch
row reads 274.6 mV at fs against its limit of 40 mV (same 30-sample run as above, which also runs
the stretch row).

Half-select SNM at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Condition
     - SNM (mV)
     - Takes (mV)
     - Command
   * - Typical
     - tt, 27 C, 1.2 V
     - 290.2
     -
     - ``signoff sim signoff/cambra.toml half_select_snm --corner tt --samples 0``
   * - Supply
     - tt, 27 C, 1.08 V
     - 268.7
     - 21.5
     - ``signoff sim signoff/cambra.toml half_select_snm --corner tt --samples 0 --at vdd=1.08``
   * - Corner
     - ff, 85 C, 1.08 V
     - 235.3
     - 33.4
     - ``signoff sim signoff/cambra.toml half_select_snm --corner ff --samples 0 --at vdd=1.08``
   * - Mismatch, mean
     - ff, mean of 30 samples
     - 224.9
     - 10.4
     - ``signoff sim signoff/cambra.toml half_select_snm -j 1 --corner tt,ss,ff,sf,fs --samples 30``
   * - Mismatch, 3 sigma
     - ff, sigma 8.05 mV
     - 200.8
     - 24.1
     - as above
   * - Left
     - against the limit of 60 mV
     -
     - 140.8
     -

Note that without mismatch fs is 0.4 mV lower than ff (234.9 mV), while ff has the lower figure
with mismatch (200.8 against 202.0 mV), so the table follows ff. The two corners at 85 C (ff and
fs) are the lowest.

Write margin at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Condition
     - Margin (mV)
     - Takes (mV)
     - Command
   * - Typical
     - tt, 27 C, 1.2 V
     - 373.4
     -
     - ``signoff sim signoff/cambra.toml write_margin --corner tt --samples 0``
   * - Supply
     - tt, 27 C, 1.08 V
     - 301.5
     - 71.9
     - ``signoff sim signoff/cambra.toml write_margin --corner tt --samples 0 --at vdd=1.08``
   * - Corner
     - ss, 0 C, 1.08 V
     - 249.6
     - 51.9
     - ``signoff sim signoff/cambra.toml write_margin --corner ss --samples 0 --at vdd=1.08``
   * - Mismatch, mean
     - ss, mean of 30 samples
     - 242.8
     - 6.8
     - ``signoff sim signoff/cambra.toml write_margin -j 1 --corner tt,ss,ff,sf,fs --samples 30``
   * - Mismatch, 3 sigma
     - ss, sigma 12.88 mV
     - 204.2
     - 38.6
     - as above
   * - Left
     - against the limit of 100 mV
     -
     - 104.2
     -

The sf corner is within 0.8 mV of ss (204.9 mV with mismatch). The supply takes 19% of the
typical write margin, against 7% of the typical half-select SNM.

Every corner
~~~~~~~~~~~~

Without mismatch, and as the mean minus 3 sigma of the 30 samples, from the same runs. The hold
figures are at VDDA 0.8 V, the others at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold SNM (mV)
     - Hold SNM, -3 sigma (mV)
     - Half-select SNM (mV)
     - Half-select SNM, -3 sigma (mV)
     - Write margin (mV)
     - Write margin, -3 sigma (mV)
   * - tt, 27 C
     - 361.7
     - 344.6
     - 268.7
     - 236.3
     - 301.5
     - 255.0
   * - ss, 0 C
     - 365.5
     - 348.4
     - 275.3
     - 244.2
     - 249.6
     - 204.2
   * - ff, 85 C
     - 350.5
     - 331.8
     - 235.3
     - 200.8
     - 362.0
     - 315.5
   * - sf, 0 C
     - 358.4
     - 337.8
     - 290.3
     - 258.3
     - 251.8
     - 204.9
   * - fs, 85 C
     - 340.2
     - 320.6
     - 234.9
     - 202.0
     - 362.0
     - 316.7

The worst figures with mismatch (320.6, 200.8 and 204.2 mV) agree with the CI run on commit
9c1adb2.

State space
~~~~~~~~~~~

The vector-field tool (tools/snm/) holds Q and QB with DC sources on a grid of 50 steps over the
supply, plus one step past each rail, and records the current that the cell drives into each
node. The zero contour of I(VQ) is the Q nullcline and that of I(VQB) the QB nullcline. The
largest square in each lobe has its diagonal on a line V(Q) - V(QB) = constant, with opposite
corners on the two nullclines, and its side is that lobe's SNM. The plots show every fifth grid
point as an arrow. Arrows give the direction of (I(VQ), I(VQB)) only, and are darker where the
current is larger, since it spans several decades.

The plots are made from the grid file of a nominal run at tt (RUN stands for its `--out`
folder):

.. list-table::
   :header-rows: 1

   * - Plot
     - Simulation
     - Plot command
   * - doc/snm_field_hold.png
     - ``signoff sim signoff/cambra.toml hold_snm --corner tt --samples 0``
     - ``tclsh scripts/plot_field.tcl RUN/spec/hold_snm/tt/snm_hold.grid doc/snm_field_hold.png "Hold, tt, VDDA 0.8 V"``
   * - doc/snm_field_half_select.png
     - ``signoff sim signoff/cambra.toml half_select_snm --corner tt --samples 0 --at vdd=1.08``
     - ``tclsh scripts/plot_field.tcl RUN/spec/half_select_snm/tt_vdd_1.08/snm_half_select.grid doc/snm_field_half_select.png "Half-select, tt, VDD 1.08 V"``

.. figure:: snm_field_hold.png

   Hold at tt, 0.8 V retention supply. Both lobes are 361.7 mV.

.. figure:: snm_field_half_select.png

   Half-select at tt, 1.08 V, with the write wordline high and both write bitlines at VDD. Both
   lobes are 268.7 mV.

In hold the pass gates are off, the nullclines are those of the two inverters and each lobe's
side is 45% of the supply. In half-select the pass gates pull the low node towards the bitline at
VDD, which bends both nullclines towards the middle, and the side falls to 25% of the supply.

Layout
------

The bit cell is drawn once under the kit's ordinary logic rules, 4.90 by 5.10 um (24.99 um2),
and the column of 16 cells with its ports is 4.90 by 90.29 um (442.42 um2). The drawn column
passes the kit's DRC deck and LVS (configuration column, CI run on commit 9c1adb2). The decoder,
mux, control and the array's assembly are not drawn yet.

.. figure:: layout_cell.png

   Two mirrored bit cells of the drawn column.

What was not simulated
----------------------

- The margins on the extracted column. They are bit-cell figures on the schematic by the
  specification.
- The margins at 1.32 V, and the hold SNM at retention supplies other than 0.7 and 0.8 V.
- Leakage with mismatch, and leakage against temperature at corners other than ff.
