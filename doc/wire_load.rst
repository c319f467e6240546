Wire load doubled
=================

No analog block is drawn on ASAP7, so the layout study is a schematic one. Every net of the
leaf cells and of the generated levels carries 0.15 fF of wire (times kc), and `make
wire-study` runs benches `model` and `loop` again with 0.3 fF on every net, everything else
unchanged. The doubled copies of the cells and levels are written in each run folder, with
the same count of wire capacitors and none of 0.15 fF left.

The runs below are `tclsh tcl/wire_study.tcl study -base BASE -jobs 3` on commit c38ec51,
2026-12-21, three benches side by side. The figures at 0.15 fF are read from the bench logs
of the sign-off run in CI on commit 56b72f2, whose cells, levels and benches are those of
c38ec51 (the commits between them change documents and refactor the Tcl and the model
without changing a figure). Bench `model` at ff with 0.3 fF was run a second time on
c67651c with the same command, because its first run was stopped in its rtm deck, and
its log was read with `-reuse 1`. All figures are from the schematic (transistor-level
runs) or from the model with that bench's figures, as the rows' sources are in the sign-off
run.

Rows
----

A margin is the distance inside the nearer limit, negative outside. "Bench stopped" means
that bench `model` ended with an error before it printed the row (see below), so the row has
no figure at 0.3 fF. static_phase_error, model_settle and model_code come from the settled
transistor run (`make loop-settled`, 4,000 to 4,800 CPU-seconds a corner), which was not run
with 0.3 fF. quad_error_mismatch and random_jitter were not reached at 0.3 fF (the benches at
tt and ss stopped first).

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - 0.15 fF
     - 0.3 fF
     - margin at 0.15 fF
     - margin at 0.3 fF
   * - coarse_code_min
     - tt
     - 9
     - 5
     - 7
     - 3
   * - coarse_code_min
     - ss
     - 3
     - 1
     - 1
     - -1
   * - coarse_code_min
     - ff
     - 16
     - 11
     - 14
     - 9
   * - coarse_code_max
     - tt
     - 16
     - 11
     - 14
     - 19
   * - coarse_code_max
     - ss
     - 8
     - 4
     - 22
     - 26
   * - coarse_code_max
     - ff
     - 26
     - 19
     - 4
     - 11
   * - fine_span
     - tt
     - 1.5508
     - 1.5841
     - 0.3008
     - 0.3341
   * - fine_span
     - ss
     - 1.5048
     - 1.5445
     - 0.2548
     - 0.2945
   * - fine_span
     - ff
     - 1.6196
     - 1.6433
     - 0.3696
     - 0.3933
   * - quad_error
     - tt
     - 1.372
     - 2.360
     - 3.628
     - 2.64
   * - quad_error
     - ss
     - 1.231
     - bench stopped (trim out of range)
     - 3.769
     - -
   * - quad_error
     - ff
     - 0.529
     - 1.069
     - 4.471
     - 3.931
   * - quad_error_mismatch
     - tt
     - 2.100
     - bench stopped (decision delay)
     - 2.9
     - -
   * - duty
     - tt
     - 51.441
     - 52.217
     - 1.559
     - 0.783
   * - duty
     - ss
     - 51.710
     - bench stopped (trim out of range)
     - 1.29
     - -
   * - duty
     - ff
     - 50.644
     - 51.016
     - 2.356
     - 1.984
   * - random_jitter
     - ss
     - 0.5907
     - bench stopped (trim out of range)
     - 0.4093
     - -
   * - relock_cycle8
     - tt
     - 0.7953
     - bench stopped (decision delay)
     - 0.2047
     - -
   * - relock_cycle8
     - ss
     - 0.7317
     - bench stopped (trim out of range)
     - 0.2683
     - -
   * - relock_cycle8
     - ff
     - 0.4200
     - 0.7849
     - 0.58
     - 0.2151
   * - relock_cycle350
     - tt
     - 1.2060
     - bench stopped (decision delay)
     - 0.794
     - -
   * - relock_cycle350
     - ss
     - 0.7794
     - bench stopped (trim out of range)
     - 1.221
     - -
   * - relock_cycle350
     - ff
     - 0.8508
     - 0.7743
     - 1.149
     - 1.226
   * - cold_lock
     - tt
     - 88
     - bench stopped (decision delay)
     - 312
     - -
   * - cold_lock
     - ss
     - 104
     - bench stopped (trim out of range)
     - 296
     - -
   * - cold_lock
     - ff
     - 104
     - 96
     - 296
     - 304
   * - loop_lock_tt
     - tt
     - 1
     - 0
     - 0
     - -1
   * - loop_lock
     - tt
     - 1
     - 0
     - 0
     - -1
   * - loop_lock
     - ss
     - 1
     - 1
     - 0
     - 0
   * - loop_lock
     - ff
     - 1
     - 1
     - 0
     - 0
   * - power
     - tt
     - 0.4937
     - 0.5561
     - 2.006
     - 1.944

What moves
----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 0.15 / 0.3 fF
     - ss, 0.15 / 0.3 fF
     - ff, 0.15 / 0.3 fF
   * - coarse unit u (ps)
     - 11.99 / 15.74 (+31 %)
     - 17.28 / 23.95 (+39 %)
     - 8.68 / 10.86 (+25 %)
   * - fine step s (ps)
     - 1.162 / 1.558
     - 1.625 / 2.312
     - 0.878 / 1.115
   * - fixed path at c = 0, f = 0 (ps)
     - 131.1 / 152.1
     - 175.2 / 208.4
     - 102.4 / 114.9
   * - front position at 4 GHz (units)
     - 8.95 / 5.19
     - 3.35 / 0.64
     - 16.07 / 11.39
   * - coarse code at 3.0 / 3.5 / 3.7 / 4.0 GHz
     - 16 / 12 / 11 / 9 and 11 / 8 / 6 / 5
     - 8 / 5 / 5 / 3 and 4 / 2 / 1 / 1
     - 26 / 20 / 19 / 16 and 19 / 15 / 13 / 11
   * - fine code a fresh pass needs, 3.0 to 4.0 GHz
     - 6.27 to 9.47 / 4.97 to 15.26
     - 5.36 to 14.87 / 7.61 to 16.38
     - 3.50 to 11.21 / 7.09 to 14.02
   * - quadrature section at code 0 (ps)
     - 36.1 / 42.6
     - 48.3 / 58.8
     - 27.9 / 31.8
   * - trim range left below the held code (steps)
     - 17.6 / 9.6
     - 3.6 / none (trim out of range)
     - 32.9 / 24.8
   * - loop offset at the detector (ps)
     - -0.27 / -0.26 (offset bench run on its own)
     - -0.45 / not reached
     - -0.26 / -0.16
   * - core power near lock at tt (mW)
     - 0.494 / 0.556
     -
     -

- The coarse unit is the block that moves most. Its internal nets carry little device load
  besides the wire, so the unit slows by a quarter to two fifths, and the fixed path (pgen,
  the mirror line's entry and exit, the fine stage, the latch, the tree and the feedback
  receiver) adds 12 to 33 ps.
  At ss the front at 4 GHz falls from 3.35 to 0.64 units and the loaded code from 3 to 1, so
  coarse_code_min fails at ss by one code. The same two changes shrink the window at tt and
  ff but leave it inside 2 to 30.
- At ss the quadrature trim runs out of range below its first code: the section's delay at
  code 0 grows from 48.3 to 58.8 ps, and the trim detector already votes late there, so the
  logic raises cal_fail. The trim had only 3.6 steps left below the held code at 0.15 fF. The
  rest of bench `model` at ss (offset, rtm, jitter and the model's rows) was not reached.
- At tt bench `model` stopped where it fits the samplers' decision delay to the four line
  runs: the delays that give each loaded code no longer overlap (the least delay that gives
  every code, 8.39 ps, lies above the greatest, 8.15 ps), so the model has no decision delay
  to run with (DR4). The quadrature rows at tt were measured before it (quad_error 2.36 ps,
  duty 52.2 %), the relock and cold-lock rows were not.
- The fresh-pass fine code leaves the window of 1 to 15 at tt (15.26 at 3.7 GHz) and ss
  (16.38 at 3.7 GHz), against DR5.
- At ff every row is met with 0.3 fF. relock_cycle8 rises from 0.42 to 0.78 units with the
  larger unit.
- Bench `loop` at tt fails its transistor run's sign check with 0.3 fF: the first vote
  stepped the fine code up by 4 from 10.44 ps late (to 16.85 ps), and the later votes
  stepped it down. The first vote comes at the first ckdiv edge (1,193 ps), and with 0.3 fF
  the tree end's first edge of the preset code came one cycle later than with 0.15 fF
  (1,393 against 1,143 ps), so the detector had seen no late edge before that vote. The
  offset bench at tt with 0.3 fF gives -0.26 ps, so the detector itself is not the cause;
  the deck's start is. The runs at ss and ff stepped the right way (-8 steps each), ss from
  code 1.

CPU of the doubled runs (user and system, every ngspice run included):

.. list-table::
   :header-rows: 1

   * - run
     - CPU (s)
   * - bench model at tt, stopped at the decision delay
     - 1,413
   * - bench model at ss, stopped in the trim
     - 1,067
   * - bench model at ff
     - 2,237
   * - bench loop at tt
     - 847
   * - bench loop at ss
     - 810
   * - bench loop at ff
     - 1,474
   * - offset bench at tt on its own (`bench::offset_figures` with `-wire 0.3f`)
     - 77

The first run of bench model at ff with 0.3 fF met a hang of the rtm deck (a deck edited for
a 2.5 ps step that stopped the divider at ff, and a glitch scan that never ended on a missing
edge; design notes, CPU ledger). It was stopped after 53 CPU-minutes in that deck, and that
deck is not the one committed.
