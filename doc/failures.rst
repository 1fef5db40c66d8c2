Design failures
===============

Each entry is something that did not work on the way, with its cause and the fix.

Bit cell and SNM tool
---------------------

- **Hand decks stopped with "Unknown model type psp103va".** The PDK's PSP model is compiled with
  OpenVAF and needs its OSDI file loaded before the model cards are read. The tool tests and the
  leakage sweep write their own ``.spiceinit`` with the ``osdi`` line and point
  ``SPICE_USERINIT_DIR`` at it.
- **The minimum-width NMOS was neither the weakest nor the least leaky.** A 0.15 um NMOS leaks more
  than a 0.20 um one at ff and 85 C (0.416 against 0.327 nA per cell on the write bitlines) and
  drives more, because of the narrow-width effect. Pass gates and the read stack went to 0.20 um.
- **The plan's length rule does not hold for the PMOS.** Over 0.13 to 0.35 um a longer pull-up leaks
  less in this PDK, while a longer NMOS leaks more. The pull-up length became the strength knob
  (0.18 um) and every NMOS stayed at 0.13 um.
- **The first asymmetric 6T cell for the Seevinck comparison had nearly equal lobes.** Hold SNM
  barely responds to sizing, so the lobes were 0 to 30 mV apart and could not show swapped lobes.
  The test cell now has a 2.0 um right pull-up and a 0.15 um right pull-down, which puts the lobes
  59 mV apart.
- **A tracer without interpolation passed every test.** The step fields had their trip points on
  grid lines. The test ``snm-step-3`` puts the trip at 0.41 V, off the grid, with a 2 mV tolerance.

Whole-macro benches
-------------------

- **read_access reported 16 bit errors on a macro that read correctly.** The bench generator wrote
  the expected words as Tcl hex literals (0xff), which the ngspice ``compose`` line read as zero.
  The generator now normalises every word to a decimal integer with ``expr`` before it writes the
  deck, and the rerun at tt read 40 bits with no error.
- **A whole-macro cycle cost about 20 CPU seconds, four times the plan's estimate.** The read_access
  run at tt took 187 CPU seconds for 10 cycles (934 timepoints, 4,421 iterations), and 122 s of
  that is device evaluation, about 25 ms per Newton iteration. ``.option klu`` cut it to 139 s with
  identical results. Relaxing reltol to 3e-3 lowered the timepoints but gave 8 bit errors, and a
  larger trtol moved the access time by 60 ps, so neither is used. A 128-cycle bench therefore
  costs about half an hour of CPU, over the 20 CPU-minute budget of a checkerboard point.
- **readwrite and checkerboard stopped with "Timestep too small" on node vdd.** Both stopped about
  1 ns after a rising edge of a read of row 5 (441 ns into readwrite, 591 ns into checkerboard),
  at tt. The supplies came through 2 ohm with nothing but device capacitance on the macro side,
  and the Newton iterations on that node did not converge. A 20 pF decoupling capacitor on each
  supply after its resistor, as a supply network has, let the same deck run past the point at
  the same CPU cost. Gear integration also passed it, at 20% more CPU time.
- **With the decoupling in place, the checkerboard at 1.08 V still stopped with "Timestep too
  small" on node vdd.** In the whole run of ``signoff run signoff/cambra.toml`` it stopped at tt,
  ss and sf, at 501.8, 542.4 and 502.0 ns, on the reads just after retention, each time while the
  eight outputs switched. Runs of the tt deck cut at 510 ns stopped at the same 501.79 ns with TMAX
  at 0.5 ns, gmin at 1e-10, rshunt at 1e10 or device bypass off, so the step size limit was not the
  cause. In decks cut at 620 ns, gear integration got through at tt, ss, ff and fs but stopped at
  sf at 591.3 ns, and xmu=0.4 got through at tt but stopped at ss at 502.2 ns. A tighter
  truncation-error control, trtol=2 instead of 7, passed the tt point to 510 ns in 803.7 CPU
  seconds, against 648.1 for the default to 501.8 ns (eight runs sharing the cores), about 22% more
  per simulated nanosecond. It is now in every whole-macro bench, and the whole run of
  ``make test`` on commit edb8e0a took all ten checkerboard points to their end. Why Newton fails
  there is not known: the stop came at the same time whatever the step limit, while the eight
  outputs switched, so trtol=2 may only step round it.
- **The bench's own load flops were one trigger of the stop that trtol=2 stepped round.** The eight
  load flops of the bench and its fifteen input buffers hung on the 2-ohm supply that fed the
  macro, and the flops all switched inside one oversized step on the first read where every output
  rose. The bit-counting benches (readwrite, checkerboard, supply_current) now drive each input
  from a PWL source behind 1 kohm (CLK) or 2 kohm, the output resistance of the kit buffers they
  replace, and load each Q with a kit inverter input and 10 fF on a bench supply of its own. The
  read access bench keeps its kit buffers and flops, on that separate bench supply. With the
  default trtol the checkerboard deck, run by ``signoff sim`` at tt and 1.08 V from a scratch
  configuration, ran to its end with 512 bits and no error, in 935.7 CPU seconds with other runs
  sharing the cores. Other points still stopped, as the next entry tells.
- **With the thick-oxide cell, three of the ten checkerboard points stopped with "Timestep too
  small" on node vdd at the default settings.** In the whole run of ``.ci/run`` on commit 2e9d605
  they were fs at 1.32 V (12.2 ns), ss at 1.08 V (741.9 ns) and sf at 1.08 V (1345.9 ns). The fs
  deck, rerun by hand with every node saved, showed the cells of column 15 still at 0.44 to 0.55 V
  two nanoseconds into the first cycle: the operating point had put the unwritten cells at their
  metastable point, and the identical cells then resolved together. A real cell powers up in one
  state or the other. The whole-macro benches now start every cell in a defined state with ``.ic``,
  opposite to the first data written to it, and a cell never written stores 1.

  The defined start took the fs point past its stop, but the ss point at 1.08 V still stopped, at
  752.4 ns, in a read after retention. Copies of the ss deck of that CI run with trtol=2 and with
  gear integration both ran past 741.9 ns (to 760 ns, where the copies were cut). We could not find
  why Newton fails there in the time we had, so the bit-counting benches keep trtol=2, which took
  all ten points of the landed design through, and the cause stays open. The read access bench,
  which prints timing, runs at trtol=0.5 and never stopped.
- **The stops at ss and sf, 1.08 V are a NaN in a Newton iterate that ngspice carries into every
  retry.** All runs below were made with ``signoff sim`` from a scratch configuration, on copies of
  ``benches/checkerboard.sp`` of commit 81b172e changed only where a line is named, with eight to
  eleven runs sharing the cores.

  At the default settings (trapezoidal, trtol 7, KLU) eight of the ten points ran to the end with
  512 bits and no error (1,001 to 1,143 CPU s); ss at 1.08 V stopped at 752.392 ns and sf at
  1.08 V at 1345.92 ns, both on "node vdd", both in reads after a retention. A copy of the ss deck
  that saved every node from 700 ns showed what happened: the last accepted step was 494 ps
  long (751.898 to 752.392 ns) and held the whole switching of the eight output latches (their
  internal node fell from 1.087 V to 0.26 to 0.45 V inside it) while the sense outputs and the
  DO lines rose; the next step failed Newton at every size down to 2.5e-21 s. The nodes just
  switched (the load inverters' outputs, the decoder phase line, nodes of the control)
  alternated by up to 0.17 V from one timepoint to the next, the ringing of the trapezoidal rule.
  For a node of 1 to 2 fF (our estimate for the latch's internal node) the charge tolerance
  (chgtol, 1e-14 C, about ten times the node's charge) sets the truncation bound, and from the
  saved voltages of that node the bound allowed a step of 0.65 to 0.9 ns, so the 494 ps step was
  accepted.

  None of these single changes removed the stop: the Sparse solver instead of KLU (stopped at
  741.938 ns); gear integration (ran nine points to the end at 1,403 to 1,559 CPU s, about 40%
  more than the trapezoidal rule, and stopped at ss, 1.08 V at 1442.29 ns); itl4=100 and
  gmin=1e-15 (both stopped at 752.392 ns; itl4=100 changes nothing, as shown below); a 0.2 ns
  maximum step (ss and tt ran to the end at 1,284 and 1,211 CPU s, sf stopped at 1296.4 ns); the
  bench's load inverters removed (stopped at 712.36 ns); the bench supply at 1 mohm (stopped at
  672.39 ns). Copies cut at 760 ns got past 752.4 ns with reltol=1e-4, with the VDD or the VDDA
  supply behind 1 mohm instead of 2 ohm, with 0.5 ohm on VDD and with 200 pF on VDD; since a change
  anywhere moves the stop to another read, a copy that passes one stop proves little. A charge
  tolerance of 1e-15 C at ss, sf and tt had used 1,600 CPU s without reaching the end and was
  stopped by hand. Every stop came in a read at ss or sf, 1.08 V, within 2.4 ns of a clock edge.

  The reported node is always vdd, whose 20 pF cannot move at a step of 1e-21 s, so we ran the ss
  deck with ``set ngdebug``, which makes ngspice warn when a node of a Newton solution is NaN. The
  operating point's own Newton iterations already turned NaN (ten warnings, then gmin stepping
  found the point), and that used up the ten warnings ngspice gives in a run. A copy that started
  the operating point from a ``.nodeset`` of the solution printed by the first run found the same
  point (every printed node within 0.13 mV) with no NaN, ran the same transient, stopped at the same
  752.392 ns, and just before the stop warned ten times "non-convergence, node vdd is nan". So a
  Newton iterate of the step after 752.392 ns became NaN, and the retries at smaller steps gave
  the same warning until the warnings ran out. From the OSDI interface's source
  (``src/osdi/osdiload.c`` in the copy of the ngspice repository that we read), a PSP device
  evaluates at the previous Newton iterate, not at the accepted solution, so after a NaN iterate
  each retry starts from NaN whatever its step, and by ``niconv.c`` a NaN leaves the node named
  from the last check that was not NaN. The sf deck, run the same way from a ``.nodeset`` of its own operating point,
  took another path and stopped at 685.917 ns instead of 1345.92 ns, again just after ten
  warnings that vdd was NaN.

  To see which device turned NaN we loaded, in place of the kit's compiled PSP model, a scratch
  wrapper library (not part of the project) that calls the kit's model unchanged and reports every
  evaluation whose currents, charges or derivatives are not finite, with the device and its
  terminal voltages, and for each Newton iteration the largest terminal voltage of any PSP device.
  The ss deck at the default setting, commit 2764a19, run by hand from the deck and ``.spiceinit``
  that ``signoff sim`` wrote, stopped at the same 752.392 ns (542.7 CPU s, two runs sharing the
  cores). The step after it was 0.68 ns long (to 753.072 ns) and spanned the rise of DO0 to DO7 at
  752.17 to 752.21 ns and of Q0 to Q7 at 752.70 to 752.72 ns (times from a trtol=2 copy of the same
  deck). Its second Newton iterate already put 52.9 V on a node of output latch X19 (kit cell
  ``sg13g2_dlhq_1`` in the control); for the next 24 iterations the largest terminal voltage swung
  between 1.35 and 24 V, in the latches X19, X20 and X25 and the bench's load inverters, then grew
  to 276 V, 658 V, 5.4e5 V and 5.2e9 V in iterations 27 to 30. At those voltages (drains near
  -1.2e6 V, sources at 4.6e4 V) the PSP model returned NaN, first for the pull-ups of row 15, and
  from then on every evaluation read NaN terminal voltages. No device returned NaN earlier in the
  transient, and every device that returned NaN from finite inputs had a terminal voltage of at
  least 3.7e6 V. Every failed attempt took 101 loads: ngspice 45 runs at least 100 Newton
  iterations a timepoint whatever itl4 says, and copies with itl4=10 and itl4=5 stopped at the same
  752.392 ns with 101 loads an attempt. The sf deck, probed the same way, stopped at 1345.92 ns,
  and there every device that returned NaN from finite inputs, first in the cells of column 15, had
  a terminal voltage of at least 7.1e6 V.

  So the stop is a Newton iteration that diverges over a long step across the simultaneous
  switching of the eight outputs. The kit's PSP model has no voltage limiting, ngspice does not
  stop the iteration before 100 iterations, and the NaN then sticks through every retry. Each of
  the three is in the simulator or the kit's model, which we do not change. Smaller steps (trtol=2)
  keep the iteration from diverging. The bit-counting benches keep trtol=2, which took all ten
  points through in the whole runs on commits edb8e0a, e713215 and f0f6f85, and the stop stays open
  as ``checkerboard_stop`` in ``signoff/pending``.

Column layout
-------------

- **The thick-oxide marker closed over the thin data devices of the write port.** With the write
  strip 0.50 um under row 0, Magic bridged the thick-oxide region of row 0's read feet to that of
  the write enables, and the closing that follows covered 0.23 um of the thin data strip (TGO.a
  and TGO.d in the kit deck; Magic's own DRC was clean). The foot was moved 0.60 um further down,
  so the two regions are more than 0.86 um apart and never bridged.
- **A 5 nm sliver of thick-oxide marker failed TGO.e at every pair boundary.** The PMOS strips of a
  mirrored pair left a 0.04 um gap between their markers, which Magic filled in the parent and
  left a sliver beside the n-well tie. The PMOS strip now ends 0.27 um under the cell edge, so the
  two markers meet, and the VDDA rail became 0.16 um wide to make room. It can go no higher,
  because the pull-up poly ends of a pair must stay 0.18 um apart (Gat.b).
- **The pull-up poly ends of a mirrored pair were 0.14 um apart (Gat.b).** The first PMOS strip
  sat 0.02 um too high; it was lowered to the position above.
- **Substrate ties failed pSD.k.** A 0.30 by 0.44 um tie gives a pSD of 0.36 by 0.50 um, under the
  0.25 um2 minimum, which only the kit's maximal deck checks. The cell tie became 0.30 by 0.70 um.
  The first tie of the read port also drew a 0.15 um wide pSD bridge to the PMOS row, since Magic
  joins pSD regions that come close (pSD.a); it was moved to the other end of the sense NMOS.
- **The VDDA via could not land on its rail.** Its Metal1 pad came 0.17 um from the Q and QB
  lines. The VDDA track was moved over the VDDA contact of the PMOS strip, where the via pad
  merges with the contact's own Metal1, and the VSS track moved to the other side of the
  pull-down gate with a short Metal1 jog to its contact.
- **RBL carried 24.3 fF of wire in the first track plan.** RBL ran 0.34 um from VDDA and 0.57 um
  from WBLB, and coupling to those two lines was three quarters of its capacitance. The tracks
  were spread to give RBL at least 0.68 um on each side, which brought it to 16.7 fF. The cost
  is a heavier WBLB (28.1 fF), which slows the slowest write at ss to 2.35 ns, about half of the
  write wordline.
- **The first read-port trip replica in column_rw was a read port outside the column.** signoff
  then judged the row on a block with no layout of its own. The replica is now a second extracted
  column with every wordline low and its precharge off, whose RBL is ramped.
- **read_access stopped at ss, 0 C on the extracted column.** The whole CI run on commit a8dbd0b
  (one n-well tie for each pair) stopped read_access at ss, 1.08 V, 0 C with 'Timestep too
  small' on node vdd at 42.77 ns, at trtol=0.5, while the same bench had run at that point on the
  layout of commit 22064b2 (3.238 ns). The stop has the signature of ``checkerboard_stop`` in
  ``signoff/pending`` (node vdd, a step of 2.5e-21 s), which small changes of the circuit move,
  and it was not probed further. The timing bench now runs at the converged reference setting (gear, reltol=1e-4, trtol=1, 50 ps
  maximum step), which the earlier comparison in ``doc/simulation.rst`` had already run at ss.
- **Two columns side by side break M2.b in the foot.** A trial of three muxes under six abutted
  columns, composed in KLayout and in Magic for the mux layout (not committed), failed the kit's
  back-end deck at every column edge. The column's right-edge VSS Metal2 track (x 4.65 to 4.85 um)
  is 0.20 um from the next column's PCH_B Metal2 track and 0.15 um from its via pad, against
  0.21 um. The single column passes, since the fault needs a neighbour. The array is not drawn
  yet, so the fix (moving the PCH_B track in the read-port region of the foot) comes with the
  drawn top, and ``column_abutment`` in ``signoff/pending`` holds it until then.

Drawn decoder and mux
---------------------

- **The drawn decoder and mux took the read access past the stretch row.** The first whole CI
  run with both blocks extracted (clean clone of commit 5f7df12) read 3.505 ns at ss, 85 C
  against the stretch limit of 3.5 ns, 155 ps more than the read path with the estimated decoder
  wires and the schematic mux. At tt the clock stage grew by 20 ps (RPH's drawn track up the
  decoder carries 58 fF, against the 18.5 fF estimate), the wordline stage by 17 ps and the sense
  stage by 33 ps (the drawn mux's SO and DO wire and junctions). RPH's driver in the control is
  now a sg13g2_buf_8 instead of a sg13g2_buf_4, which read 3.443 ns at ss, 85 C and 3.321 ns at
  ss, 0 C (``signoff sim signoff/cambra.toml read_access --corner ss`` on that commit with the
  buffer changed).

- **The ascending readwrite bench stopped at tt.** In the same CI run, ``readwrite`` (the
  ascending half of the typical functional bench) stopped with 'Timestep too small' on node vdd
  at 646.44 ns, in the precharge after its last read, 6 ns before its end, with the signature of
  ``checkerboard_stop``. A 1 ns maximum step stopped at the same time; trtol=1.5 ran through with
  256 bits right in 1,184 CPU s (``signoff sim`` of both variants of the deck at tt on commit
  5f7df12). The bench then ran at trtol=1.5 and read its 256 bits right in the next CI run
  (commit d88f29b), where the descending half stopped the same way at 646.41 ns at trtol=2.
  Both stops fall in the precharge after the last read, where no later edge bounds the step.
  The descending half now runs at trtol=1.5 as well, and read its 256 bits right in 1,218 CPU s
  (``signoff sim`` of that deck at tt on the tree of commit d88f29b). The checkerboard keeps
  trtol=2, at which all ten points ran through in both CI runs.

Model and logic
---------------

- **The first model missed the transistors by 17% at tt.** Its column block runs had every other
  cell storing 0, while the read access bench keeps 1 in every unselected cell. A cell storing 1
  turns on its read driver, which joins the stack's mid node to the read bitline, so the bitline
  charge was 26.0 fF instead of 37.9 fF, and the read path gave 1.640 ns against the macro's
  1.886 ns. A read path with all 16 extracted columns gave 1.638 ns, which ruled out the wordline
  load. The block runs now store 1 in every other cell.
- **A power-up ramp lost the model's defined start.** Ramping VDDA from zero passed below the hold
  limit, which spoils every word, so an unwritten word read as unknown. The first fix settled
  every word to zero once VDDA was back above the limit, which also returned plausible zeros after
  a retention that really lost the data (design review R6.6). Power-up now lasts until VDDA first
  reaches the hold limit and ends at the start state; a later drop below the limit leaves every
  word unknown until it is written.
- **Icarus's $isunknown returned 1 on a concatenation of known bits.** The model's write check
  spoiled every word on the first write. The model tests the XOR reduction for x instead.
- **The stock clock tree step crashed or rebuilt the clock path.** With the ports left unbuffered,
  TritonCTS stopped with signal 11 while separating the sinks of CLK. With buffered ports and the
  flow's own synthesis it built a tree, and the routed control had 29 cells on its clock paths
  that the simulated netlist lacks. The flow now replaces the tree step with a no-op, since the
  clock path is built by hand and its order is proven on the transistors.
