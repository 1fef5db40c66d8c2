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
     - ``.option klu``, default trtol (7) and reltol (1e-3)
     - They count bits sampled 1 ns before the next rising edge and print no timing.
   * - read_access
     - ``.option klu trtol=0.5``
     - Access and latch-enable order within 5 ps of a converged reference.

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

For the bit-counting benches we compared the first 170 ns of the checkerboard at tt, 1.08 V
(16 writes) at the default setting against trtol=1 and reltol=1e-4 with the same 2 ns maximum step. Over Q0, Q1, the stored nodes
of the two cells written first and WWL0, no 50% crossing moved by more than 5.7 ps. A looser
charge tolerance (chgtol=1e-13) cut the CPU time of that window by a fifth but moved crossings
by up to 68 ps, so it is not used.
