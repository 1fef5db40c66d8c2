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

The timing bench (``read_access``) keeps kit buffers on the inputs and a kit flop with 10 fF on
each Q, all on the bench supply. Its unselected cells store 1 at the start, the slow case for a
read of 1.

Transient settings
------------------

.. list-table::
   :header-rows: 1

   * - Benches
     - Options
     - Reason
   * - readwrite, checkerboard, supply_current
     - ``.option klu trtol=2``
     - They count bits sampled 1 ns before the next rising edge and print no timing. At the
       default trtol of 7 the checkerboard at ss and sf, 1.08 V stopped with 'Timestep too
       small' after a Newton iterate turned NaN (``doc/failures.rst``).
   * - read_access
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
