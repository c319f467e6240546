Standby
=======

In standby the lines stop and every code is kept, while the reference clock keeps running.
`stby` enters the core through an lbuf and rtm's two-flop synchroniser (xs1, xs2) into
`stby_sync`. On the next falling edge of ck_r the run flop takes `stby_sync` and drops
`run`, so pgen makes no further pulse, and the pulse in flight leaves the mirror line, the
fine stage, the quadrature line and the tree. The code registers load only after a pulse,
so c, the fine loads l0..l15 and both quadrature sections' codes hold. The logic sees
`stby_sync` on its next ckdiv edge, enters standby and takes no votes.

When `stby` falls, `stby_sync` falls two ck_r edges later, and rtm raises `run` and
`pass` together on the next falling edge. The first pulse after standby is the measure
pulse p0(P), the next one clocks the samplers, and p0(P + 2) is the first pulse through
the pass's codes (c from the measure line, f = 8). Its tree end, aligned with reference
edge P + 3, is the first corrected edge. The logic then takes the pass on its next ckdiv
edges, as the section Standby of the loop logic document describes.

With the reference clock running, the receiver, ck_r and its loads keep switching in
standby: rtm's clock phases and divider (ckdiv must keep running for the logic), pgen's
clock input, edet's sampler clock and precharge pulse, and the main detector sapd.

Standby deck
------------

Bench `model` runs the standby deck at tt, where the standby power row is judged, after
its relock runs; `make standby CORNER=C` runs bench model's block runs and the deck at any
corner (`tclsh tcl/smd_bench.tcl standby -corner C`). The deck is the loop deck of bench
`loop` (tcl/netgen.tcl): the whole core, the real tree on its own supply, and smd_ctrl in
d_cosim, at 4 GHz and a 1 ps step, every source through its 100 ohm and 0.15 fF of wire.

.. list-table::
   :header-rows: 1

   * - step
     - reference cycle
     - what happens
   * - start
     - 0
     - c and f preset by `.ic` in edet's c register and the fine register, q in both
       quadrature registers (follower equal to ldt, write gates shut)
   * - reset release
     - 2
     - the logic leaves reset from a state line: tracking, lock set, fine and trim
       histories full at the start codes, no vote pending
   * - first ckdiv edge
     - 4
     - one tracking vote, no step
   * - stby source rises
     - 4.0
     - 15 ps edge, half a cycle from the rising edges that the synchroniser samples on
   * - stby source falls
     - 16.0
     - 12 cycles of standby, the logic in standby from the ckdiv edge at cycle 12
   * - end
     - 24.25
     - three edges after the expected first corrected edge (cycle 21)

The start codes are whichever of the two dither codes around the detector's flip lies
farther from f = 8, so that the exit pass's f = 8 moves the tree end by as much as lock
allows. They come from
the model's fixed path and loop offset at the corner (smd.standby plan), at c of the 4 GHz
line code deck. The trim sits at q_off = -7, the loop deck's preset at tt.

smd.standby reads the deck:

- Standby power: the mean of the core supply vddc (the core with the replica, not the real
  tree), times vdd, over the whole reference cycles from the first rising edge of ckin at
  least a quarter cycle after the last edge of fbin, pm or cko, to the last rising edge
  before `stby` falls. Its two halves are printed as well, to show that the current has
  settled.
- Codes held: c, the fine loads and both quadrature sections' codes at every reference edge
  from `stby` rising to the exit pass, against the logic's pins.
- Exit: the first corrected tree-end edge by the rule of the power-up bench (from it to the
  last edge before the next code change, every edge within 1 ps of that last one), as
  cycles from `stby` falling (both at mid-swing) and as reference edges counted from it.
- The model from the same start: the locked model loop at the same codes, `stby` set
  before the model cycles that correspond to the deck's first reference edges after each
  `stby` edge (the model's cycle 0 is the deck's first ckdiv edge, which the logic sees in
  neither: design notes, Held first edge of the preset decks), run with each
  exit latency of the relock runs, the latest kept.
- Core nodes that cross half the supply inside the power window, from a binary raw file of
  every vector, and the largest distance from the rail inside each level (25 ps either side
  of every edge left out) of ckdiv, stby_sync, run, pass, pm, cko and fbin.

Results
-------

Run `signoff sim signoff/smd.toml model -j 2` on commit 95844a1, bench model at tt
(schematic, except the row marked model). A run by hand of the same deck before that
commit gave the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - standby power, core supply (mW), row standby_power, stretch limit 0.1
     - 0.0716
   * - halves of the window (mW), whole cycles in it
     - 0.0714, 0.0717, 8
   * - single cycles of the window (mW)
     - 0.069 to 0.074
   * - power before standby and after the exit, same deck (mW, read from its data)
     - 0.50, 0.53
   * - logic state before stby, in standby, at the end (lock flag at the start)
     - 3 (tracking), 4 (standby), 1 (measure), lock 1
   * - stby to stby_sync, to run falling, to the lines' last edge (cycles)
     - 1.68, 2.21, 3.01
   * - codes held in standby (c, f, q), equal to the logic's
     - (9, 10, 24), yes
   * - stby falling to pass rising (cycles)
     - 2.207
   * - exit pass (reference edges after stby falls), codes it loads (c, f)
     - 3, (9, 8)
   * - first corrected edge: cycles after stby falls, reference edges, error (ps)
     - 5.494, 6, -1.69
   * - the same from the model (latest of exit latencies 2 and 3)
     - 5.493, 6, -1.92
   * - transistors less model (cycles)
     - 0.001
   * - CPU of the standby deck, of bench model at tt (s)
     - 544, 1,122

The transistors correct at the same reference edge as the model with the latest exit
latency of its band, so the model's exit latency stays as the rtm latency deck gives it.
The run covers one phase of `stby` against ck_r (mid-cycle). The rtm latency deck covers
the others, and its stby to pass latency (1.70 to 2.59 cycles at tt) brackets this deck's
2.21.

Waveforms read
--------------

Read in that run's data around entry and exit, times in reference cycles from 0:

- Entry: `stby` at the pin rises at 4.03 cycles, `stby_sync` at 5.71, `run` falls at 6.24,
  before the rising edge at 6.53, so p0(5) is the last pulse. pm, cko and fbin each make
  their last edge by 7.04 cycles. In the standby window fbin, pm and cko do not move (the
  largest distance from the rail is 0.4, 1.7 and 2.9 mV).
- ckdiv keeps dividing through standby, rising at 4.73, 12.73 and 20.73 cycles, within
  0.8 mV of its rails inside each level. The logic clears lock at 12.97 cycles, on the
  ckdiv edge that first sees `stby_sync` high.
- Before standby the tree-end edges read +0.75, +0.68 and +0.69 ps at (9, 10), the late
  side of the flip. The logic took one tracking vote (late) at cycle 4 and no step.
- Exit: `stby` falls at 16.03 cycles, `stby_sync` at 17.73, `run` and `pass` rise at 18.23
  and 18.24, and pass falls one cycle later. samp is high from 19.74 to 20.73. The
  measure pulse p0(18) has no tree-end edge of its own in its cycle. The tree-end edges at
  reference edges 19 and 20 carry the old codes (+1.07 and +0.66 ps), and from edge 21 on
  every edge reads -1.69 to -1.68 ps, f = 8 against the start's 10. The first pulse after
  standby comes 0.4 ps later than the pulses before it at the same codes, which the model
  does not have. It lies before the corrected edge, so no relock figure sees it.
- run and pass stay within 12 mV of their rails inside each level. `stby_sync` moves by
  92 mV (down, at 6.19 cycles) and 104 mV (up, at 18.19 cycles), 13 to 15 % of the supply,
  half a cycle after each of its own edges, and is back under 26 mV 12 ps later. The
  input node a of rtm's latch xs3 swings at that moment: the latch opens on the falling
  edge of ck_r and shares the charge that it held with `stby_sync` through its input
  switch, against the small output stage of xs2. The run flop takes `stby_sync` on that
  same falling edge, with 0.25 V left to mid-supply, and the logic reads it on ckdiv's
  rising edges only.
- Codes: c = 9, the fine loads at 10 and both quadrature sections at 24 hold at every
  reference edge in standby, equal to the logic's pins.
- Activity: 63 core nodes cross half the supply in the standby window, all on the ck_r
  side: the receiver xrxm (3 nodes) and ck_r itself, rtm (37: its clock phases, the
  divider and its flops, the decision capture gate, and the master node of the run flop),
  edet (14: the sampler clock ck1 and its buffers, the precharge pulse pre and its delay
  chain), the main detector sapd xpdm (6) and pgen's clock input (2). No node of the
  lines, the replica, the fine stage, the quadrature line, the code registers or srl
  moves.

At ss
-----

`make standby CORNER=ss` on commit 30ec3b3 (schematic, ss, 125 C, 0.665 V) ran the same
deck from lock at (3, 15), so the exit pass's f = 8 moves the tree end by seven steps.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - standby power, core supply (mW), halves of the window
     - 0.0713, 0.0711, 0.0715
   * - logic state before stby, in standby, at the end
     - 3, 4, 1
   * - codes held in standby (c, f, q), equal to the logic's
     - (3, 15, 5), yes
   * - stby falling to pass rising (cycles)
     - 2.283
   * - first corrected edge: cycles after stby falls, reference edges, error (ps)
     - 5.460, 6, -10.01
   * - the same from the model (latest of exit latencies 2 and 3)
     - 5.459, 6, -10.33
   * - largest distance from the rail inside a level: stby_sync, run, pass, pm (mV)
     - 101, 24, 21, 17
   * - CPU of the standby deck, of the whole make target (s)
     - 568, 1,157

The bench counted 79 core nodes crossing half the supply in standby. Fifteen of them were
inner nodes of stacks (in the quadrature registers' decode, the quadrature steering, pgen
and the replica's pgen) that drift once across half the supply under leakage, by 48 to
182 mV over the window, and switch nothing. smd.standby now leaves such nodes out, and
read again on the run's data (commit dbecbde) it gives 64, on the same blocks as at tt.

The power is under the 0.1 mW limit at both corners, so nothing is changed. The part of it that standby
does not need is edet's sampler clock ck1 (32 sampler gates), its precharge pulse pre (68
precharge gates) and the main detector, all clocked by ck_r whatever `run` is. Gating edet's
clock buffer and the detector with `run` would remove their share; it was not tried.
