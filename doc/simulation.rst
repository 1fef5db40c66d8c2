Whole-macro simulation
======================

Every whole-macro bench simulates the macro as transistors: 256 cells, the column ports, the
decoder, the mux and the control logic synthesised onto kit cells. The benches differ in what
surrounds the macro and in their transient settings.

Bench harness
-------------

The bit-counting benches (``readwrite``, ``checkerboard``, ``supply_current``) drive each input
from a PWL source with 0.1 ns edges behind a series resistance, 1 kohm on CLK and 2 kohm on every
other input. These are the output resistances of the kit buffers ``sg13g2_buf_4`` and
``sg13g2_buf_2``, taken from the slope of delay against load in their typical Liberty tables
(about 1.4 ns/pF for buf_2). Each Q is loaded with the input of a kit inverter (2.9 fF, heavier
than the 1.4 fF D pin of a kit flop) and 10 fF of wire. The inverters sit on a bench supply of
their own, so the supply current is the macro's alone.

The timing benches (``read_access`` on the read path, and the whole-macro ``read_access_macro``)
keep kit buffers on the inputs and a kit flop with 10 fF on each Q, all on the bench supply. Their
unselected cells store 1 at the start, the slow case for a read of 1.

The typical functional bench writes every word with its own data and reads it back in both address
orders. It runs as two benches of 64 cycles each, ``readwrite`` (ascending, distinct data) and
``readwrite_descending`` (descending, the inverse data), so that neither holds one core alone at
the end of a whole run. Each starts every cell opposite to its first written data, so every
write flips its cells, as the second pass of the single bench did.

Start state
-----------

The macro is delivered with its start state, ``cells/cambra_start.ic``, which
``scripts/gen_macro.tcl`` writes beside the netlist. Its ``.ic`` lines put every cell of an
instance named ``XDUT`` at Q = 0 and QB = VDD, so every word reads 0x00 until it is written. The
values are written as ``0`` and ``{vdd}``, so one file serves every corner and supply. A testbench
includes it after the macro instance::

    XDUT CLK A0 A1 A2 A3 A4 WE D0 ... D7 Q0 ... Q7 vdd vdda 0 cambra
    .include cells/cambra_start.ic

For another instance name, the prefix ``xdut.`` of every node is replaced. Without a start state
the operating point leaves the 256 symmetric cells at their metastable point (Q = QB, about half
of VDD), and a short sequence of writes and reads from there stopped ngspice with 'Timestep too
small' at three of eleven points, even at trtol=2 (design review R5.4). A real cell powers up in
one state or the other, so a defined start loses nothing. Functional simulations of the macro
should use ``.option klu trtol=1.5``, the setting of readwrite and readwrite_descending below. At
trtol=2 both of them stopped with 'Timestep too small' at tt.

``typical_short`` and ``random_sequence`` start from this file. The other whole-macro benches keep
start states of their own: each cell starts opposite to the first data written to it, so that the
first write flips it, and a cell never written stores 1, the slow case for a read of 1.

Transient settings
------------------

.. list-table::
   :header-rows: 1

   * - Benches
     - Options
     - Reason
   * - checkerboard, supply_current, typical_short, random_sequence
     - ``.option klu trtol=2``
     - They count bits sampled 1 ns before the next rising edge and print no timing. At the
       default trtol of 7 the checkerboard at ss and sf, 1.08 V stopped with 'Timestep too
       small' after a Newton iterate turned NaN (``doc/failures.rst``).
   * - readwrite, readwrite_descending
     - ``.option klu trtol=1.5``
     - As above. At trtol=2 each stopped the same way at tt with the drawn decoder and mux
       (``doc/failures.rst``).
   * - read_access (read path), read_access_macro
     - ``.option klu method=gear reltol=1e-4 trtol=1``, 50 ps maximum step
     - The converged reference below. Until the column was drawn the bench ran at trtol=0.5,
       within 5 ps of it, but with the extracted column that setting stopped with 'Timestep too
       small' at ss, 0 C (``doc/failures.rst``).

The reference is the same deck at ``trtol=1 reltol=1e-4`` with a 50 ps maximum step. The runs
below were made with ``signoff sim`` from a scratch configuration that points at copies of
``benches/read_access.sp`` with only the option line and the maximum step changed, on the
netlists of commit 691799f (thin-oxide cell, wire loads before the floorplan estimate). CPU
seconds were taken with up to eight runs sharing the cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - access_ns
     - le_margin_ns
     - cpu_s
   * - tt
     - reference
     - 1.25688
     - 0.31384
     - 385.3
   * - tt
     - trtol=0.5
     - 1.25969
     - 0.31389
     - 204.5
   * - tt
     - default
     - 1.29367
     - 0.31867
     - 111.8
   * - ss
     - reference
     - 2.13040
     - 0.53389
     - 426.3
   * - ss
     - trtol=0.5
     - 2.13316
     - 0.53503
     - 243.0
   * - ss
     - default
     - 2.16536
     - 0.57880
     - 142.6

At trtol=0.5 the access is 2.8 ps late at both corners and the latch-enable order is within
1.2 ps. The default setting reads the access 35 to 37 ps late and the order up to 45 ps late,
so it is kept out of the timing bench. Every run read its 40 bits without error.

The same comparison on the netlists of the thick-oxide cell: the reference runs were made with
``signoff sim`` from a scratch configuration, on a copy of ``benches/read_access.sp`` of commit
81b172e with only the option line and the maximum step changed (tt, and ss at 0 C), and the
trtol=0.5 figures are those of the whole CI run on commit e713215, whose netlists and bench are
the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - access_ns
     - le_margin_ns
     - le_over_ns
   * - tt
     - reference
     - 1.71908
     - 0.28606
     - 0.13250
   * - tt
     - trtol=0.5
     - 1.72405
     - 0.28711
     - 0.13345
   * - ss, 0 C
     - reference
     - 2.88355
     - 0.51432
     - 0.27542
   * - ss, 0 C
     - trtol=0.5
     - 2.88730
     - 0.51748
     - 0.27856

Here trtol=0.5 reads the access 5.0 ps late at tt (4.97 ps, just inside the 5 ps bound) and
3.8 ps late at ss, and the latch-enable figures within 3.2 ps. Both settings read 40 bits without
error. The reference runs cost 449.1 and 461.2 CPU s with up to eleven runs sharing the cores.

For the bit-counting benches we compared the first 170 ns of the checkerboard at tt, 1.08 V (16
writes) at the default setting against trtol=1 and reltol=1e-4 with the same 2 ns maximum step.
Over Q0, Q1, the stored nodes of the two cells written first and WWL0, no 50% crossing moved by
more than 5.7 ps. A looser charge tolerance (chgtol=1e-13) cut the CPU time of that window by a
fifth but moved crossings by up to 68 ps, so it is not used.

Read path
---------

The read access and latch order rows run on a read path rather than on the whole macro
(``cells/cambra_path.sp``, typed out by ``scripts/gen_macro.tcl``). It holds the control, the
decoder, the wires between the blocks, the two extracted columns of bit 0 and the eight muxes,
with the other muxes' inputs at VSS. The other 14 columns are capacitors on every wordline, on
PCH_B, on the write enables and on the data lines of bits 1 to 7. Their values come from a block
run of one extracted column at the same corner, with every cell storing 1, in which each port is
charged once from its own source (``benches/read_path.tcl``). The deck, ``benches/read_path.sp``,
carries the same stimulus, setting and measures as the whole-macro deck ``benches/read_access.sp``,
and times Q0, the only output whose columns are present. ``benches/read_access.tcl`` runs the block
run and the deck at the corner, and the model bench uses the same two.

Before the read path replaced the whole-macro deck in CI, both ran on one tree: commit 5ba78d7
with the decoder schematic of commit 694ca04, which still had its estimated predecode and replica
wires. The read path ran by ``signoff sim signoff/cambra.toml read_access --corner ss,tt -j 4``
and the whole macro by ``signoff sim signoff/cambra.toml read_access_macro`` (``--corner ss --at
temp=0,85 -j 2`` and ``--corner tt``), nine runs at once with other jobs on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Point
     - access_ns, path
     - access_ns, macro
     - le_over_ns, path
     - le_over_ns, macro
     - cpu_s, path
     - cpu_s, macro
   * - ss, 1.08 V, 0 C
     - 3.2254
     - 3.2295
     - 0.3778
     - 0.3779
     - 299.4
     - 689.8
   * - ss, 1.08 V, 85 C
     - 3.3496
     - 3.3535
     - 0.3519
     - 0.3509
     - 283.2
     - 650.4
   * - tt, 1.2 V, 27 C
     - 1.8890
     - 1.8862
     - 0.1977
     - 0.1984
     - 269.2
     - 679.9

The two agree within 4.1 ps in access_ns and 1.1 ps in le_over_ns, inside the 10 ps we set for the
change, at 0.41 to 0.43 times the CPU. In the whole macro all eight outputs read within 0.1 ps of each
other at ss, 0 C, so the 4 ps that the path reads early at ss do not come from the choice of Q0.
They most likely come from what the path leaves out (the other 14 columns' read ports and
bitlines switching on the supplies), which was not probed further. ``read_access_macro`` stays in ``signoff/cambra.toml`` as a design
bench outside CI.

CPU budget
----------

CI time is planned in CPU minutes, since the wall time follows from them and from how well the
runs pack onto the cores: at most 500 CPU minutes and 85 minutes of wall time on 8 cores for the
whole ``.ci/run``, and no run but a checkerboard point over 1,500 CPU s alone (design review
R6.4). Every bench prints ``cpu_s``, the CPU seconds of its ngspice run or, for a command bench,
of the bench and every process it ran.

The table gives each bench's CPU in the whole ``.ci/run`` on a clean clone of commit d88f29b with
an empty HOME (CI=true, no standard input, 8 cores), against its share of the budget. Runs of one
bench shared the cores with up to seven others. The run took 4,089 s of wall time (68.1 minutes)
and 408.3 CPU minutes (406.8 user, 1.5 system); the benches account for 406.1 of them, and the
build, the tool tests, the kit rules and the DRC, LVS and extraction of the drawn blocks for the
rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - CPU minutes
     - Share of the budget (CPU minutes)
   * - checkerboard, 10 points
     - 10
     - 1574.9 to 1863.8
     - 294.2
     - 350
   * - readwrite and readwrite_descending
     - 2
     - 1031.1 to 1088.9
     - 35.3
     - 40
   * - read_access (read path), 6 points
     - 6
     - 267.7 to 292.3
     - 27.8
     - 30
   * - fault wordline_driver_narrow (read_access, 2 points)
     - 2
     - 269.3 to 282.6
     - 9.2
     - 12
   * - model, tt
     - 1
     - 346.7
     - 5.8
     - 8
   * - supply_current, tt
     - 1
     - 245.0
     - 4.1
     - 5
   * - leakage, ff
     - 1
     - 118.2
     - 2.0
     - 3
   * - hold_snm, half_select_snm, write_margin (5 corners, 30 samples) and fault thin_pullup
     - 750
     - 0.3 to 0.8
     - 6.2
     - 10
   * - logic_bench, logic_flow and faults q_latch_on_clock, clock_tree_allowed
     - 4
     - 0.5 to 50.3
     - 1.6
     - 3
   * - column_rw (configuration column), 5 corners
     - 5
     - 116.1 to 134.6
     - 10.3
     - 12
   * - decoder (configuration decoder), 5 corners
     - 5
     - 100.9 to 114.7
     - 9.1
     - 10
   * - column_mux (configuration colmux), 5 corners
     - 5
     - 6.0 to 7.0
     - 0.5
     - 1

In that run ``readwrite_descending`` stopped with 'Timestep too small' at 646.41 ns of 652 ns
(``doc/failures.rst``), so its figure is for a run cut short by 6 ns; it now runs at trtol=1.5,
as ``readwrite`` does, and cost 1,218.2 CPU s at that setting in a run of its own beside other
jobs (``signoff sim`` at tt on the tree of commit d88f29b). Against the 615.1 CPU minutes and 104.6 minutes of the run on commit
d423147, the read path took read_access from 5,800 to 1,670 CPU s and its fault from about 1,800
to 552 s, the model bench from about 1,100 to 347 s, and readwrite no longer sets the tail. The
checkerboard points cost less than in that run (1,575 to 1,864 s against 1,984 to 2,510 s) with
the same deck and stimulus; the runs sharing the cores with them differed, and the cause was not
examined. A point alone cost 1,797 CPU s on commit 694ca04, so the ten points still need about
300 CPU minutes, and a 2-core machine would need about 205 minutes for the whole run, more than
CI's 120 (``checkerboard_cpu`` in ``signoff/pending``).

Memory traffic and run slots
----------------------------

Machines of the same size run the same tree at different speeds. A whole ``.ci/run`` on a clean
clone of commit a74223f (the circuits and benches of commit d88f29b, with ``readwrite_descending``
at trtol=1.5) took 110.0 minutes and 667.5 CPU minutes on another 8-core machine, with a
checkerboard point at 2,608.5 to 3,027.9 CPU s and ``readwrite`` at 1,773.4 CPU s, and the CI run
that was to land that commit did not end within its 120 minutes. Each run costs more CPU when more
runs share the machine (below), so the runs are limited by what they share, memory and cache, more
than by the cores.

We tried two changes to the Makefile's ``signoff`` target on that machine, each in a whole run on a
clean clone (CI=true, empty HOME, no standard input, shared/ beside it without write bits).

.. list-table::
   :header-rows: 1

   * - Commit
     - signoff target
     - Rows of cambra.toml (s)
     - Checkerboard point (CPU s)
     - Whole run (minutes, CPU minutes)
   * - a74223f
     - the configurations one after another, one run slot a core
     - 5,605
     - 2,608.5 to 3,027.9
     - 110.0, 667.5
   * - 06048d6
     - twice as many run slots as cores for cambra.toml, the block configurations beside it
     - 5,849
     - 3,143.8 to 3,545.2
     - 104.0, 757.7
   * - 70502b9
     - one slot a core, the block configurations beside it, ngspice's heap on transparent huge
       pages
     - 5,192
     - 2,267.6 to 2,647.9
     - 93.5, 584.0

With twice the slots every long run started at once, but each cost more CPU (``readwrite``
2,147.3 against 1,773.4 s) and the rows ended 244 s later, so the extra slots were dropped. The
block configurations, which ran for about 9 minutes after the macro's, now run beside it and are
printed at the end. Transparent huge pages (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, exported by
the Makefile) were measured on the first 170 ns of the checkerboard at tt, 1.08 V, on the deck that
signoff wrote, run by ngspice two with and two without beside four checkerboard points of a whole
run. They took 350.9 and 359.4 s of analysis time against 373.0 and 371.9 s, with the same 9,754
iterations and 2,426 timepoints in all four. In the whole runs on commits 06048d6 and 70502b9,
without and with them, the 26 figures of the macro's report (each row's worst value) came out the
same, as did read access and latch order at all six points. On commit 70502b9 the checkerboard
points, ``readwrite`` (1,588.6 CPU s) and ``readwrite_descending`` (1,629.2 CPU s) cost 10 to 15%
less than on commit a74223f. Every row passed and every planted fault failed its row in all three
runs.

Cost
----

Whole checkerboard points at tt, 1.08 V, each run alone on the machine by ``signoff sim`` from a
scratch configuration on a copy of the deck with ``rusage all`` added. The committed deck is that
of commit 81b172e with its own setting (trtol=2); the deck of commit 9d86ae7, at the default trtol,
is an earlier one with the same transistor count (the decoder and the bench generator have changed
since, so the two are not the same circuit); the first column is the profile of the first cut,
whose bench flops and input buffers hung on the macro's supply.

.. list-table::
   :header-rows: 1

   * - Item
     - First cut (trtol=2, kit cells on the macro's supply)
     - Commit 9d86ae7 (default trtol)
     - Committed deck, commit 81b172e (trtol=2)
   * - PSP transistors
     - 3,626
     - 3,274
     - 3,274
   * - Accepted timepoints
     - 15,011
     - 9,764
     - 14,893
   * - Rejected timepoints
     - 4,212
     - 1,847
     - 4,267
   * - Newton iterations
     - 78,809
     - 55,725
     - 79,698
   * - CPU seconds
     - 1,497
     - 965.2
     - 1,508.8

The last two decks have 2,048 transistors in the cells, 570 in the own periphery, 640 in the
control's kit cells and 16 in the bench's load inverters. Each Newton iteration costs 17 to 19 ms,
5.3 to 5.8 us a transistor; in the committed run device evaluation took 1,295.7 of the 1,467.9 s of
the transient, factoring 97.8 s, solving 22.6 s and the truncation check 24.1 s. Against that
earlier deck at the default trtol, the committed deck at trtol=2 takes 1.53 times the timepoints
and 1.43 times the iterations and costs 1.56 times the CPU (the default was not run alone on the
committed deck): 25.1 CPU minutes a point alone, against the budget of 15. The default setting, at
16.1 minutes, is also over and stops at two of the ten points (``doc/failures.rst``). We tried
three ways down, each on the first 170 ns of the deck of commit 9d86ae7 at tt, 1.08 V:

- the bench supply and source resistances above, which gave the figures in the table;
- a charge tolerance of 1e-13 instead of 1e-14, which saved a fifth of the CPU time of the window
  but moved 50% crossings by up to 68 ps, so we did not take it;
- input edges whose first corner coincides with the end of the clock edge, which saved 2% of the
  iterations (6,803 against 6,957) and was not kept.

Gear integration, tried for the stop, cost about 40% more than the default on whole points (ten
or eleven runs sharing the cores, ``doc/failures.rst``).

With the extracted column (capacitance only, about 610 capacitors a column) the whole CI run on a
clean clone of commit 9c1adb2 took 2117.6 to 2320.6 CPU s for a checkerboard point, 2548.8 s for
readwrite and 780.1 to 872.2 s for read_access at its converged reference setting, with eight
runs sharing the cores. The run took 5096 s of wall time and 543.2 CPU minutes, against 3301 s and
329.5 CPU minutes on the schematic column (commit 5b0ce85).

The budget stands as ``checkerboard_cpu`` in ``signoff/pending``. The CPU seconds of every point
in the whole CI run are in the README. Ten checkerboard points at the committed setting, taken at
the tt figure, come to about 250 CPU minutes run alone, more than two cores give in the 120
minutes of a CI run, so the whole ``.ci/run`` fits its limit only on a machine with more cores
than that; on this machine's eight cores it took 3,507 s on commit e713215.

Short typical bench
-------------------

``make typical`` runs ``benches/typical_short.sp`` at tt from the delivered start state. It writes
words 0 and 1 (row 0) and 30 and 31 (row 15), so both columns of a pair in two rows, with the data
of the readwrite bench, reads them back at a 10 ns clock and prints a table of address, written
word and read word. Run by ``make typical`` on commit 6faffb3 with this bench added, with one
random-sequence point and other jobs sharing the 8-core machine, it read its 32 bits without error
in 261.7 CPU s and 265 s of wall time. On a fresh clone of commit a20e479 with the Makefile of
commit 12e572e, an empty HOME and the machine otherwise idle, ``make typical`` (the control's synthesis, the column's layout and
the bench) took 268.6 s of wall time and 269.7 CPU s, of which the bench's ngspice run took
265.2 s, and read its 32 bits without error. The target now builds the layout first, since a
fresh clone has no GDS for signoff to extract. The write and read of all 32 words
(``readwrite``) stays in ``make test``.

Random sequence
---------------

``benches/random_sequence.sp`` writes and reads the macro at 50 MHz (a 20 ns clock) from the
delivered start state, at the bit-counting setting. ``scripts/gen_benches.tcl`` draws the sequence
from a 32-bit linear congruential generator with seed 1 and types it into the deck. It is made of
blocks, each of one word or of a word and its interleaved neighbour (A0 toggled), written with
random data:

- a word that still holds data not yet read is read before it is written again;
- a block is read back at once or left for later, at random;
- the sequence ends by reading every word not yet read.

So every word written is read back before it is overwritten, and the reads return the random
data. With seed 1 the sequence holds 14 writes and 14 reads in 28 cycles (112 bits). Six single
words and two interleaved pairs are read back at once, two pairs (words 10 and 11, 22 and 23) are
read back at the end, up to 14 cycles after their write, and word 1 is written twice with a read
between. The first rule is not exercised by seed 1. The deck prints ``bit_errors`` and
``bits_read``, and ``make random`` runs it at the ten checkerboard points outside CI.

An earlier sequence (25 cycles) ended every block with a read of 0x3c or 0xc3, the inverse of the
read before, and wrote its random data only into words that it did not read back at once (design
review R6.7). Its results, from commits 6faffb3 and 8d7fe6d, follow the new ones.

The new sequence ran by ``make random RANDOM_JOBS=3`` on commit d88f29b (the drawn decoder and mux
extracted), three runs at once beside up to seven other jobs on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - bits_read
     - bit_errors
     - cpu_s
   * - tt
     - 1.08
     - 112
     - 0
     - 518.8
   * - tt
     - 1.32
     - 112
     - 0
     - 509.1
   * - ss
     - 1.08
     - 112
     - 0
     - 537.6
   * - ss
     - 1.32
     - 112
     - 0
     - 538.5
   * - ff
     - 1.08
     - 112
     - 0
     - 478.0
   * - ff
     - 1.32
     - 112
     - 0
     - 476.6
   * - sf
     - 1.08
     - 112
     - 0
     - 510.2
   * - sf
     - 1.32
     - 112
     - 0
     - 497.6
   * - fs
     - 1.08
     - 112
     - 0
     - 468.1
   * - fs
     - 1.32
     - 112
     - 0
     - 479.4

Every point read all 112 bits right and none stopped. A point cost 468.1 to 538.5 CPU s.

Five points were run by ``signoff sim`` with ``-j 1`` from a scratch configuration that adds the
bench to ``signoff/cambra.toml``, on commit 6faffb3 (extracted column) with this bench and start
state added, two runs at once beside other jobs on the 8-core machine (run A). The other five were
run by ``signoff sim signoff/cambra.toml random_sequence`` on commit 8d7fe6d, five runs at once
beside other jobs (run B). The circuit, the start state and the sequence are the same in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - bits_read
     - bit_errors
     - cpu_s
     - Run
   * - tt
     - 1.08
     - 96
     - 0
     - 495.3
     - B
   * - tt
     - 1.32
     - 96
     - 0
     - 547.5
     - A
   * - ss
     - 1.08
     - 96
     - 0
     - 630.7
     - A
   * - ss
     - 1.32
     - 96
     - 0
     - 520.3
     - B
   * - ff
     - 1.08
     - 96
     - 0
     - 428.1
     - B
   * - ff
     - 1.32
     - 96
     - 0
     - 437.4
     - B
   * - sf
     - 1.08
     - 96
     - 0
     - 583.8
     - A
   * - sf
     - 1.32
     - 96
     - 0
     - 555.3
     - A
   * - fs
     - 1.08
     - 96
     - 0
     - 463.0
     - B
   * - fs
     - 1.32
     - 96
     - 0
     - 570.9
     - A

Every point read all 96 bits right and none stopped, including tt and sf at 1.32 V and sf at
1.08 V, where the same kind of sequence from the operating point had stopped. A point costs 430
to 630 CPU s, about 17 to 25 s a cycle, and the ten points about 87 CPU minutes. Since nothing
stopped, no other transient setting was tried.
