Design notes
============

These notes keep each design failure met while building the loop, with its cause and
fix, and each attempt at a missed limit with its figure. Figures are from transistor
(schematic) runs at nominal devices unless a note says model or behavioural. A note that
names a bench and no other run means that deck of benches/ run by hand at the named
corner (`tclsh tcl/runbench.tcl benches/NAME.sp -corner C`); the loop figures name their
bench runs.

Simulation cost
---------------

- A chain of 1,500 inverters (3,000 devices) ran at about 540 s of CPU a simulated ns,
  and 150 inverters at 8.4 s a ns. The cost is the BSIM-CMG evaluation, about 7 to 8 us
  a device and Newton iteration, at about 1,000 time points a ns (1 ps step) and 3.7
  iterations a point. The plan's figure of 20 s a ns for 3,000 devices is low by about
  four times.
- The first closed-loop deck has 4,403 devices in the core (edet 1,056, qline 1,386,
  rline 448, mline 386, rtm 302, freg 218, replica 215, fstage 106) and ran 4 ns in
  about 17 minutes of CPU at tt with the machine loaded by other runs (about 250 s a
  simulated ns). A lock from codes 10 ps away takes about 270 reference cycles (68 ns
  at 4 GHz), so the whole lock on transistors costs several hours a corner. The loop
  bench therefore uses the two-run fallback of the specification (a behavioural settling
  run fitted to the corner's block runs, and a short transistor run from the same preset
  codes), and the whole lock stays a make target (`make loop-full`).
- Loop bench runs of 2026-12-20 (`tclsh tcl/smd_bench.tcl loop -corner C`, the core now at
  4,215 devices: qline 1,320, edet 1,050, measure line 416, mirror line 354, rtm 302,
  freg 218, replica 185, fine stage 86; the real tree and the logic in d_cosim besides): 18 reference cycles (5 ns)
  took 644 s of CPU at tt, 586 s at ss and 683 s at ff, with three corners running side
  by side: 117 to 137 s a simulated ns. The whole loop bench (line code at 4 GHz, three
  path runs, the settling run and the transistor run) takes about 30 minutes a corner.

- Loop deck time step (`tclsh tcl/loop_cost.tcl -corner tt 1p=1p 2p=2p 3p=3p ...`, the
  loop run's first 18 reference cycles from (10, 8) at tt with NF = 10, the settings side by
  side in one batch). The runs' times are ngspice's analysis times, which are wall time (see
  below), taken on one loaded machine, so only their ratios are kept. The 1 ps run was
  stopped at 3.11 ns when the 2 ps run ended, and its time is scaled from there.

  .. list-table::
     :header-rows: 1

     * - time step (trap, default tolerances)
       - time against 1 ps
       - largest change of a cycle's error against 1 ps
       - mean change
       - codes and miscounts
     * - 1 ps
       - 1.00
       - 0
       - 0
       - the same run as the sign-off run, to the digit
     * - 2 ps
       - 0.57
       - +1.68 ps
       - +1.56 ps
       - same codes, 0 miscounts
     * - 3 ps
       - 0.47
       - +4.48 ps
       - +3.50 ps
       - same codes, 0 miscounts

  The error moves by 1.6 ps at 2 ps, sixteen times the 0.1 ps allowed, so the loop deck keeps
  its 1 ps step. The first batch also meant to loosen reltol and to try gear at 1 ps, but the
  script dropped the option values (fixed), so those runs repeated the 1 ps run and gave no
  figure.
- Tolerances at the 1 ps step (`tclsh tcl/loop_cost.tcl -corner tt -tag cost3 1p=1p
  r2=1p,reltol=2e-3 r5=1p,reltol=5e-3 r5t=1p,reltol=5e-3,trtol=20`, 2026-12-21 on c38ec51, the
  same 18 cycles from (10, 8), the four runs side by side with four other core runs on the
  machine; CPU from /usr/bin/time):

  .. list-table::
     :header-rows: 1

     * - setting (trap, 1 ps)
       - CPU seconds
       - CPU against default
       - largest change of a cycle's error
       - miscounts
     * - default tolerances (reltol 1e-3, trtol 7)
       - 1,085
       - 1.00
       - 0
       - 0
     * - reltol 2e-3
       - 1,040
       - 0.96
       - 0.005 ps
       - 0
     * - reltol 5e-3
       - 1,020
       - 0.94
       - 0.007 ps
       - 0
     * - reltol 5e-3, trtol 20
       - 1,012
       - 0.93
       - 0.007 ps
       - 0

  Looser tolerances leave the errors alone but save only 4 to 7 %: with the step held at 1 ps
  the time points are set by the step, and the Newton iterations a point were already few. The
  cost of a simulated ns is the device count times the points, so no solver setting brings the
  settled run near 30 CPU-minutes a corner.
- ngspice's "Total analysis time" is elapsed time, not CPU time: one log gave 143.06 s against
  143.15 s elapsed, and a mismatch seed's logs added up to 985 s against 629 s of real CPU.
  The per-part figures in the CPU ledger before this note and the loop runs' `cpu_s` were
  therefore wall time, high on a loaded machine. Every run now goes through /usr/bin/time,
  and sim::analysis_time reads its user and system seconds.
- A settled transistor run from codes 10 ps off lock needs about 90 to 100 reference cycles
  at tt (the model from the same start settles at cycle 72 with the bench's margin of two
  votes and the deck's eight lead cycles on top): 24.5 ns at tt, 18.5 ns at ss, 22.5 ns at ff.
  At 1 ps the runs took 3,104 to 4,658 CPU-seconds a corner (168 to 196 CPU-seconds a ns with
  the machine loaded; Settled loop on transistors), against the aim of 30 CPU-minutes a corner
  and CI's 200 CPU-minutes for all benches. The acquisition
  already steps by 4, 2 and 1 fine steps (W1), and one vote a divided-clock period (eight
  reference cycles) sets the pace: from 10 ps the loop needs seven votes to reach its dither
  and two more to reverse inside it. The settled run is therefore a make target
  (`make loop-settled CORNER=C`), and bench `loop` takes the static phase error from two
  transistor runs held at the model's two dither codes (Settled loop on transistors).

Operating point
---------------

- Decks holding the mirror line diverge (NaN) at ff when entry stacks float (p and en
  both low). The measure line ties en high on its idle units, so eb stays high.
- Gate capacitors with source, drain and body on one node gave singular-matrix warnings
  (pload, fstage loads, sload). pload holds its drains through an always-on device.
- The core deck still fails its operating point with every cell in, so the line, path
  and loop benches start their transients with `uic` and let the circuit power up in the
  first cycles. Edges before the reset is released are ignored by the measurements.
- At ff -40 C and at ss -40 C single blocks also failed the operating point; their
  benches use a supply ramp or `uic` as well.

Blocks
------

- pgen: an all-inverter width chain spread 1.78 to 1.87 between ss and ff, against the
  25 to 45 ps window (ratio 1.8). The width now comes from a 9 kOhm resistor (scaled by
  kr) into about 20 fins of gate load with one receiver inverter, a spread of 1.49.
- pgen: p0 rises 19.6 ps after ck_r (tt), not the 8 ps of the plan. Four stages are the
  minimum to reach 68 fins of p0 load from a standard input.
- srl: the set path is one gate longer than the reset path. Balancing by sizing (wide
  set devices, 2-fin reset pmos, 3-fin output nmos) brought the skew to 0.3 ps or less.
- cunit: narrow pulses died at ss with 1-fin stacks, because slow stack tails speed up
  the trailing edge. Wide feet sharpen the tails and set a small growth of the pulse
  (0.45 ps a unit). With p on top of the entry stack, p0 pulled charge from eb in idle
  units; en is now on top.
- fstage: 16 loads on one node made that node too slow to finish its swing inside the
  pulse, and the pulse died from code 12 up. The loads are spread over four nodes and
  switched by transmission gates, since nmos-only switches narrowed the pulse.
- sapd: a late d edge after a short clk pulse re-armed the amplifier and wrote a wrong
  decision; the reset now needs the clk side node low. The latch enable's load first
  gave 0.6 ps of offset; with the set side ungated the offset is 0.19 ps.
- freg: a write gate could not overpower the latch to write 0 (0.32 V); the bits now
  switch their feedback off during a write.
- rtm: pass_done as a rising-edge flop never saw the half-cycle start pulse; it is a
  set/reset latch.
- rtm: ckdiv dipped to 0.577 V while high and rose to 0.077 V while low, twice in every
  divided period, in the loop run at tt (17.5 % of the supply in the rtm bench,
  `ckdiv_glitch_pct`). The divider's select switches took their data straight from the
  flop outputs and ckdiv was the last flop's own qb, so when c01 rose at counts 3 and 7
  the switch dumped d2's charge onto ckdiv, and the master's input switch gave a second
  bump while ckdiv was low. Every flop output now drives gates only: bit 0 takes an
  inverter of q0, the multiplexers take inverter copies of q and qb, and ckdiv has its own
  driver (rtm from 302 to 314 devices). The rtm bench then gives 0.12 % at tt, 0.13 % at
  ss, 0.19 % at ff, 0.14 % at ss -40 C and 0.16 % at ff 125 C 0.665 V, with ckdiv 39.0 ps
  after ck_r at tt (39.1 ps before).
- Logic in d_cosim: an output port wider than 32 bits made no progress or passed only
  its low bits, so the wrapper has two output vectors.

Integration
-----------

- The first closed loop missed a tree-end edge one cycle after a code change. The
  quadrature line of that moment routed two hp pulses a period to the main latch and
  none in the next period, so cko stayed high. The finished quadrature line steers each
  hp by a latch that flips during the other section's pulse, and a wrong start state
  clears within one period.
- A single-pulse path bench (the latch reset once, one p0) first disagreed with the loop
  by 8 ps. Most of it was the loop's fine register: started from zero volts, its write
  pulse generator powered up busy and it kept f = 0 through the logic's first load. The
  loop deck now presets the register's idle state and code with `.ic`, and the path bench
  runs in steady state (the latch reset by pgen's pass output every cycle).
- The first 18-cycle transistor runs at ss and ff read a wrong correction sign, and ff
  two miscounts. The c register powered up at 31 and took the preset code from the
  logic's first load in cycle 3, so the mirror line changed under a pulse in flight and
  the error read at the first code change was that of the power-up (-25 ps at ss, -116 ps
  at ff). The deck now presets the c register with `.ic` as it does the fine register,
  and the start error is read in the cycle before the logic's first step; a missing edge
  there fails the run. All three corners then hold one edge a cycle and step the right way
  (error 11.9, 10.3 and 12.3 ps before the step at tt, ss and ff).
- With the logic preset in its d_cosim wrapper (no PRESET parameters in the product RTL),
  the first 18-cycle transistor run at tt read a start error of 1.97 ps and a code move of
  +1 (the bench's own runs by hand, codes (10, 9)). The deck starts from zero volts with
  `uic`, and rtm's synchronisers powered up high: stby_sync fell at about 440 ps, just
  before reset release, so the pass flop started a measure pass that loaded f = 8, and ldt
  powered up unequal to the fine register's follower, so the register took the logic's
  reset code. The old logic had hidden both, because run_req stayed low until its first
  ckdiv edge. The deck now presets rtm's standby, measure and load synchronisers at rest
  (bench::rtm_ic). The rerun held one edge a cycle from 11.94 ps and stepped by 4 twice (f
  from 9 to 5 to 1), ending at 2.86 ps. Resets in rtm and the fine register have since
  replaced these presets and the register's idle ones (Power-up from zero volts, below).
- Read in the 18-cycle transistor loop runs of the sign-off run on commit d71f39b (the
  saved vectors of bench loop, after the first six cycles): ckdiv stays within 0.8 / 0.9 /
  1.4 mV of its rails inside each level at tt / ss / ff (0.12 to 0.19 % of the supply,
  25 ps either side of each edge left out), against dips to 0.577 V before rtm's divider
  was buffered; the tree end at fbin rises in 10.0 / 13.2 / 8.0 ps (20 to 80 %) against
  10.0 ps at ckin, with 12 to 18 mV of coupling bump ahead of each edge; and upd swings
  from 0 to the corner's own supply (0.700 / 0.665 / 0.735 V) now that the bridges take
  their levels from it.
- The measure line showed c one above the floor of the pulse position at some
  frequencies. The samplers decide about 5 ps (tt) after sck crosses mid-swing, so the
  front is counted at that instant, not at the sck edge. At tt the four line runs agree
  with a decision 5 ps after sck (edet_aperture bench). At ss they do not: the 3.0 GHz
  run (front 8.60 at sck, c = 9) needs the decision 6.9 ps or more after sck, the
  3.5 GHz run (front 5.81, c = 5) needs it 3.4 ps or less. The sampler's decision time
  then depends on more than the tap's crossing time (the tap's slope or the precharge
  state are the suspects); still open, and it is part of the fresh-pass spread at ss.
  From the line runs of the sign-off run at ss, the first tap past the loaded code
  crossed mid-swing after sck by: 3.0 GHz tap 9 +6.84 ps, seen high; 3.7 GHz tap 5
  +1.69 ps, seen high; 3.5 GHz tap 6 +3.34 ps, seen low; 4.0 GHz tap 4 +4.90 ps, seen
  low. The tap's 20 to 80 % rise is 13.6 ps in all four, so the slope is not the cause.
  Not monotonic in the crossing time, so the decision depends on more than when the tap
  crosses. Probing x, y, yb and the group footer of those four samplers (the same decks
  rerun by hand with the inner nets written out) shows the cause: the tap's slow edge
  turns x off only gradually while y discharges, y stops at 0.23 to 0.37 V with yb at
  0.05 to 0.3 V, and the pair sits near mid-swing for 20 to 40 ps before it resolves,
  slowly, either way (tap 9 at 3.0 GHz and tap 5 at 3.7 GHz back up, taps 6 and 4 down).
  The sampler's 1-fin keepers give it too little regeneration against its 3-fin discharge
  path. The fix to try is a regenerative sampler (a clocked cross-coupled pair, as in
  sapd) behind the same footer; until then a code near a tap boundary can be one high or
  low, which the fine span of 1.5 units covers.

Power-up from zero volts (design review V4)
-------------------------------------------

rtm's standby, measure and load synchronisers and the fine register's follower had no reset,
so every loop deck preset them with `.ic` (bench::rtm_ic and the idle half of
bench::freg_ic, Integration above). From zero volts stby_sync could fall as reset ended and
start a measure pass, and ldt could differ from the follower, which then loaded the logic's
reset code.

- The six synchroniser flops (xs1, xs2, xm1, xm2, xl1, xl2) are now rtm_ffc, a flop whose
  output stage is a NOR with rst (rstn inverted once in rtm), so reset clears stby_sync, r2
  and ldt whatever the clock does. The edge detectors' latches follow within half a cycle,
  and the pass flop is held in reset meanwhile.
- The fine register takes rstn. Reset pulls the follower's master inverter low and its
  feedback inverter high, so fol clears to match ldt, and it holds the write pulse off (a
  pull-up on wtb and a fourth device in its stack), so clearing fol loads nothing.
- The first version cleared the follower through the master alone, which holds only while
  pm is low. In the first loop deck from zero volts at tt pm sat high for 424 ps, while the
  mirror line settled, and fol cleared at 452 ps, 66 ps before reset release. With the
  feedback inverter cleared as well fol settles at 16 ps. The write pulse stayed off both
  times, and the preset codes (10, 8) held.
- The loop deck now presets only the code registers' bits (c and f), since it starts near
  lock on purpose. bench::rtm_ic is gone.
- benches/fine_freg.sp starts with the follower powered up against ldt and reset held over
  the first pm. The same deck with rstn tied high loads th over the held code (4 hold errors
  at tt), and with the reset it has none.
- The line code deck (benches/linecode.sp) had been started by rtm's measure synchroniser
  as it powered up, not by its request: r1 came up high, and the pass ran one cycle before
  the request could reach it (sampling edge at 925 ps at tt, now 1,174 ps). With the reset
  the pass follows the request. The codes are unchanged at every frequency and corner, and the
  front at the sampling edge moved by -0.027 to -0.034 units, which moves the samplers'
  decision-delay bound of bench model from 4.06 / 8.03 / 4.86 ps to 4.39 / 8.60 / 5.01 ps at
  tt / ss / ff (sign-off run on c12e74e). The relock figures did not move.

Block benches before and after, run by hand at each corner (benches/rtm.sp and
benches/fine_freg.sp, the older deck for the register before):

.. list-table::
   :header-rows: 1

   * - figure
     - tt before, after
     - ss before, after
     - ff before, after
   * - rtm checks missed
     - 0, 0
     - 0, 0
     - 0, 0
   * - ckdiv glitch (% of supply)
     - 0.121, 0.121
     - 0.134, 0.134
     - 0.189, 0.189
   * - stby to pass (cycles, least and most)
     - 1.70 to 2.59, the same
     - 1.77 to 2.65, the same
     - 1.66 to 2.55, the same
   * - upd to ldt (ps after ck)
     - 40.0, 43.0
     - 55.7, 59.9
     - 30.1, 32.0
   * - code latency (cycles)
     - 3, 3
     - 3, 3
     - 3, 3
   * - freg errors (preset, load, hold)
     - 0, 0
     - 0, 0
     - 0, 0
   * - freg load after pm (ps)
     - 62.8, 65.2
     - 87.1, 91.5
     - 47.4, 49.1

The power-up bench (`make powerup CORNER=C`, tcl/powerup.tcl) runs the loop deck with its
supplies ramped from 0 V in 200 ps, no `.ic` on any node, the logic in d_cosim left as reset
leaves it, and reset released two reference cycles after the ramp, for 24 cycles at 4 GHz.
It fails on a second pass, a pass code other than the line code deck's at the same corner, an
upd toggle that ldt misses, or a core code (c, f, both quadrature sections) other than the
logic's at the end.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, -40 C, 0.735 V
     - ss, 125 C, 0.665 V
   * - codes held at power-up (c, f)
     - 31, 0
     - 31, 0
   * - passes in the run
     - 1
     - 1
   * - pass starts (cycles after reset release)
     - 5.7
     - 5.8
   * - code loaded by the pass, line code deck's
     - 16, 16
     - 3, 3
   * - upd toggles, ldt toggles
     - 2, 2
     - 2, 2
   * - first load (cycle)
     - 13
     - 13
   * - first corrected tree-end edge (cycle, error)
     - 9, -1.79 ps
     - 10, -9.90 ps
   * - codes at the end, core and logic (c, f, q)
     - (16, 12, 58) both
     - (3, 12, 7) both
   * - CPU of the deck
     - 636 s
     - 583 s

At ss the two edges before the corrected one read -27.9 and -28.2 ps, from pulses that were in
the mirror line while the pass loaded c. The pass's own error (f = 8 against the fine code
the corner needs) is the -10.1 ps that the first vote then moves by four steps. The figures
are from the runs on the logic with the repairs of design review V9 and V10 merged, and the
runs before that merge gave the same figures.

Read in both runs after reset release: ckdiv stays within 0.9 mV (ss) and 1.4 mV (ff) of its
rails inside each level (25 ps either side of each edge left out), upd, ldt, pass, samp and
pass_done within 26 mV, and stby_sync, which never moves, within 32 mV (4 % of the supply).

Coarse code window
------------------

- First integration (tt and ss, 4 GHz): the measure pass gave c = 6 at tt and c = 1 at
  ss, against the row of c >= 2. The fixed path at c = 0 is about 160 ps at tt (rx 12,
  pgen 19.6, mirror entry 23.9, fine stage at code 0 21.3, srl 14.4, tree 54.5, and one
  unit of mirror shift), about 1.36 times that at ss, so at 4 GHz the slow corner has
  less than two units left. The plan's budget assumed a replica of 100 ps.
- Attempt 1: remove the unit of mirror shift by giving the replica only the last gate of
  the mirror entry (rinv), retune the coarse unit from 13.8 to 11.95 ps (entry 24.6 to
  18.5 ps at tt) and rebuild the fine stage with three inverters (code 0 from 20.2 to
  12.5 ps at tt). The line bench then gives c from 9 to 16 at tt, 3 to 9 at ss and 16 to
  26 at ff over 3.0 to 4.0 GHz, inside the row of 2 to 30 at every corner.

Clock-tree model and its fanout
-------------------------------

- The tree's branch drivers were sized for a fanout of 4 to 5, but each drove only the one
  branch that was modelled, and the leaf driver only the feedback receiver. The delay and
  its corner spread were understated, and the tree end reached the receiver with a 2.2 ps
  edge (20 to 80 %) and 29 mV of overshoot at tt, against about 9 ps at ckin.
- The code window bounds the tree. From the old tree's figures (54.5 / 73.2 / 42.6 ps at
  tt / ss / ff, tree bench), c >= 3 at ss and 4.0 GHz allows at most 85.5 ps of tree at
  ss, and c <= 29 at ff and 3.0 GHz needs at least 16.8 ps at ff.
- With the loads added, the old six levels grew to 74.5 ps at tt, and a five-level tree
  reached 81.5 ps at ss, only 0.23 of a unit inside the window. The tree now has four
  levels with a fanout of 5 and 24 leaf flops, of which the feedback receiver is one. Each
  group of dummies is one inverter as wide as the group, with the group's wires, so the
  tree keeps 24 devices (36 separate copies gave the same delay to four digits at tt and
  ss). It measures 53.0 / 71.2 / 41.4 ps at tt / ss / ff with 8.7 / 12.7 / 6.4 ps edges at
  the tree end and 12 to 18 mV of coupling bump ahead of each edge (tree bench, by hand).
- The tree end's slower edge slows the receivers after it (rx on the path, sbuf in the
  replica) by about 0.4 ps a ps of edge, so the fixed path grew by 1.5 ps at tt and 3.2 ps
  at ss although the tree itself got shorter at ss. Measure passes by hand with the new
  tree (bench::linecode and bench::pathdelay at each corner) gave codes of 16/12/11/9 at
  tt, 8/5/4/3 at ss (front 3.53 at 4 GHz, 0.53 units to spare) and 26/20/19/16 at ff over
  3.0/3.5/3.7/4.0 GHz.
- The fine code a fresh pass needs at ss was then 12.6 to 16.2 (was 3.9 to 17.1): the 3.7
  GHz pass still needed a carry. With the replica three steps shorter (see Relock from
  standby) the sign-off run gives 6.5 to 9.7 at tt, 1.9 to 5.6 at ss and 0.37 to 6.1 at ff:
  no pass needs a carry, but ff at 4 GHz lies below the review's window of 1 to 15 (DR5).

Fine code of a fresh pass (DR5)
-------------------------------

The loop bench prints the fine code that a fresh pass needs, from its own path runs
(unit, step and fixed delay) and line runs at 3.0, 3.5, 3.7 and 4.0 GHz. The review asks
for it to lie within 1 to 15, so that a pass lands inside the fine range without a carry.
Runs of `tclsh tcl/smd_bench.tcl loop -corner C` with the replica at nine sampler loads
(before the loop bench was cut to 4 GHz only):

- tt: 7.60 to 10.77 (c 9 to 16).
- ff: 3.98 to 11.74 (c 16 to 26).
- ss: 3.89 to 17.06 (c 4 to 9); 4 GHz needs 16.31. This misses the window at the slow
  corner: a pass there needs one carry to reach lock. The spread of 13 steps is more than
  the u/s = 10.6 steps that a single code boundary allows, so the measure line's unit
  and the mirror unit seen by the output path differ at ss, or the sampling instant moves
  with the code. Still open; the loop still locks through the carry (behavioural run).

Coarse unit over temperature at the slow corner
-----------------------------------------------

Measured once by hand with the lines bench at ss, 0.665 V (`tclsh tcl/runbench.tcl
benches/lines.sp -corner ss -temp T`): the measure line's unit is 17.19 ps at 125 C and
14.62 ps at -40 C, so the hot end is the slower one at this supply (no
temperature inversion for these lvt devices at 0.665 V). The slow corner of the
specification (125 C) is therefore the slowest line, and the code window at ss 125 C is
the one that bounds coarse_code_min.

Quadrature line
---------------

- At ss and 4 GHz the quadrature tap cannot reach T/4: a section there is 45.3 ps plus
  15.3 ps a unit (the entry unit included) plus 1.56 ps a step (qline bench), so the
  shortest section, 60.6 ps, is already close to T/4 = 62.5 ps, and the best code left
  qp1 6.8 ps after T/4 with cko at 55.9 % duty. Eight gates from pm to qp made code 0
  60.3 ps at ss, while the trim needs 53.5 ps there (T/4 less the 9.0 ps quadrature set
  path).
- Fix: the section ends with one inverter instead of the lines' three-inverter fine
  stage, and the merge stage is upsized (input nmos 4 fins, feet 6 and 8, drivers 12p/8n).
  Code 0 is then 48.3 ps at ss and the trim range has 3.56 steps to spare there (qline and
  trim runs by hand at ss).
- The step loads first sat on the section's output node, so the output slope changed with
  the code and the entries no longer matched: S2 less S1 was +2.6 ps at ss and +3.6 ps at
  tt, and the recirculated entry 6.2 ps late at ss (qline bench). Ten switched loads now
  sit on the merge output, which all three entries share, and cover NF up to 11.
- The shorter section then overlapped its own pulses: the loaded merge output and a stop
  timer of 1-fin stages driving 28 fins gave qp pulses 43 to 54 ps wide at tt against a
  33 to 36 ps section, and the recirculation stayed shut. A stronger stop chain (2, 3 and
  6 fins) and an 8-fin pull-down bring the pulse to 32 ps at ss.
- The pass latch was too slow for a 48 ps section at ss: the recirculation enable opened
  after hp1 and the recirculated entry was 9.1 ps late. With 4-fin latch devices it is
  0.79 ps late at ss, and S2 less S1 is -0.81, -1.00 and -0.64 ps at tt, ss and ff (qline
  bench by hand, before the unused decode gates for steps 10 to 14 were removed).
- The trim bench's first vote after the code preset was wrong at tt (the decision at pm 2
  still carries the preset start), so votes are read from pm 3 on.
- After the trim on transistors at 4 GHz (runs by hand of tcl/quad_trim.tcl, tt also under
  `signoff sim`): quad_error 1.37 / 1.24 / 0.55 ps and cko duty 51.4 / 51.7 / 50.7 % at
  tt / ss / ff, and 0.66 ps, 50.8 % at ss -40 C and 0.95 ps, 51.2 % at ff 125 C 0.665 V,
  the same duty with q_en = 0. Each search took 6 votes in 5 transistor runs. The half-period
  tap still sits 1.6 to 4.3 ps late (hp1 - T/2), against 1.5 ps in the budget, which the
  duty absorbs; the hp1 delay chain in qsteer has about 2 ps to give.
- With q_en = 0 the quadrature line keeps running and only the quadrature latch is held
  reset: at tt, code (1, 2), the main clock's duty is 51.37 % with the quadrature clock
  on and 51.37 % after q_en falls, and ckq stays at 2 mV (quadrature preset bench).

Sign-off
--------

Each row's figure names the bench that prints it, and benches share no results, so every
bench runs the block decks that its own rows need. All six are modes of tcl/smd_bench.tcl:

.. list-table::
   :header-rows: 1

   * - bench
     - corners
     - runs
     - rows
   * - lines
     - all
     - measure passes at 3.0, 3.5, 3.7 and 4.0 GHz, the three output path runs, the whole
       rtm deck with its ckdiv glitch scan
     - coarse_code_min, coarse_code_max, fine_span
   * - quad
     - all
     - the 4 GHz pass and the path runs for NF, the quadrature section, the trim search on
       transistors and both dither codes with the quadrature clock off
     - quad_error, duty
   * - mismatch
     - tt
     - the 4 GHz pass, the path runs, the nominal trim search for its held code, then two
       fixed delvtrand seeds (trim, path runs and offset bench each)
     - quad_error_mismatch
   * - noise
     - ss
     - the 4 GHz pass, the path runs for the fine code of a fresh pass, the jitter estimate
     - random_jitter
   * - model
     - all
     - passes at 3.7 and 4.0 GHz, the path runs, the quadrature section, the trim votes
       around the reversal, the offset bench, the rtm latency deck, the model, and at tt
       the standby deck (section Standby on transistors)
     - relock_cycle8, relock_cycle350, cold_lock, standby_power (tt)
   * - loop
     - all
     - the 4 GHz pass, the path runs, the behavioural settling run, the offset bench, the
       settled transistor run in two halves side by side (Settled loop on transistors)
     - loop_lock_tt, loop_lock, static_phase_error, power, model_settle, model_code

signoff runs a bench only at the corners of its rows, so mismatch runs at tt and noise at ss.
Run by hand at another corner, either mode prints only its CPU figure and exits with 0.

Bench model must stay under 900 CPU-seconds a corner, because a planted fault on one of its
rows reruns it at every corner after every other check. The standby deck breaks this at tt
(about 1,120 CPU-seconds with it), since the standby power row needs transistors in standby
and it cannot start before the model's parameters give it the lock codes. Three cuts keep
the other corners under the bound:

- The rtm deck is cut to what the model takes (benches/rtm_latency.sp): reset, the two upd
  toggles and the four standby exits, each exit moved earlier by whole divided periods, so
  it keeps its phase against ck_r and ckdiv. 81 reference cycles against 105. At tt it gave
  the whole deck's stby to pass latency (1.704 to 2.587 cycles) and code latency (3 cycles)
  exactly. The glitch scan and the other rtm checks stay in bench lines.
- The trim overhead comes from single trim votes in steps of one from the code that the
  section predicts, until the vote reverses, and is taken between those two codes as the
  trim search takes it between its dither codes. At tt this took two vote runs (codes 18
  and 19, the search's own dither pair) and gave 22.64 ps, as bench quad does. The
  section's code 0 run alone (x less four sections) gives 27.66 ps. That is 4 steps off,
  and it moved the model's cold lock from 88 to 96 cycles.
- Two measure passes instead of four. The 4 GHz pass alone bounds the samplers' decision
  delay only to 0.66 to 12.65 ps at tt, and with the least of that relock_error_cycle8_units
  rose from 0.80 to 1.07 (limit 1). The 3.7 GHz pass is the one that sets the lower bound
  at tt (4.07 ps) and ss (8.05 ps), so the model bench runs it too.

The decision delay no longer stops the bench where no single delay fits the passes (the
wire study at tt stopped at 8.39 against 8.15 ps). The bench prints the gap between the
tightest bounds as model_decision_delay_misfit_ps and runs the model with the delay in the
middle of the gap.

The model's cold lock takes the line noise from the bound kept in tcl/loop_model.tcl
(line_noise_bound, 0.63 ps rms), because bench model does not run the jitter estimate.

- The first CI run of the benches under `signoff run` stopped at the first line deck:
  "unknown subckt cunit_zbload". signoff builds each cell's netlist from the subcircuits
  that the listed cell reaches, and the end-of-line load sat in cunit's file without
  being used by cunit. It is now a leaf cell of its own (zbload) in the library list.

Loop offset at the detector
---------------------------

The offset bench (benches/offset.sp, run by bench `model`) drives both receivers with
their real input edges and loads into the main detector: ckin from the source through
100 ohm, and the tree end from the main latch through the tree cell, whose phase slides
against ckin by 0.1 ps a cycle. The error is read as the loop run reads it (tree end less
reference, pins at mid-swing), and the loop offset is the error at which the decision
flips, halfway between a sweep with the error rising and one with it falling.

- With the old tree (2.2 ps edge at the tree end), the offset bench gave 1.70 ps at tt,
  1.24 ps at ss and 1.88 ps at ff (resolution 0.05 ps; runs by hand of bench::offset_figures
  at each corner). The tt flip band, 1.56 to 1.85 ps, lies inside the whole-lock run's dither
  of +1.26 to +2.36 ps, so this bench explains the 1.8 ps of that run.
- Cause: the two receivers see different input edges (ckin 9.0 ps, tree end 2.2 ps at tt),
  and the receiver with the faster input is about 2 ps faster. A deck by hand that drove two
  equally loaded receivers from 9.0 ps and 2.2 ps edges gave 2.26 ps (tt), 2.26 ps (ss) and
  2.12 ps (ff) between them. The detector adds -0.2 to -0.35 ps at its own pins, and it
  leans towards its previous decision: the rising and falling sweeps differ by 0.2 to 0.35 ps.
- With the tree loaded by its fanout, the sign-off run on commit d71f39b gives -0.91 ps
  at tt, -2.65 ps at ss and +0.06 ps at ff. The tree end's edge is now 8.7 / 12.7 / 6.4 ps
  against 9.0 ps at ckin, and the feedback receiver is 0.57 ps slower than the reference
  receiver at tt, 2.24 ps slower at ss and 0.33 ps faster at ff, with the detector adding
  -0.26 to -0.41 ps at its pins. The receiver skew now follows the edge difference with
  the other sign at ss, so matching the two edges over corners (or a receiver less
  sensitive to its input edge) is the way to the 0.6 ps that relock_cycle350 needs.

- Fix: the receiver (cells/rx.sp) now has four stages (3p/12n, 3/3, 4/4, 8/8 fins). The first
  stage switches well below mid-supply and drives a small stage, so it fires on the lower half
  of a rising edge, where the source ramp and the tree end have the same shape (the tree end
  differs mostly in its slow top, 7 ps from 80 to 95 % at ss against 2.3 ps for the source).
  Stronger symmetric stages had been tried first in a deck by hand: 4/4 into 8/8 fins left
  1.49 ps at ss, four balanced stages 1.11 ps, a 4 to 5-fin skewed input 0.36 to 0.59 ps. The
  rx bench now drives two receivers from 8 ps and 22 ps ramps: the delay moves 0.022 / 0.041 /
  -0.007 ps a ps of edge at tt / ss / ff (was 0.32 / 0.34 / 0.29), and two equally loaded
  receivers differ by 0.03 / 0.14 / 0.01 ps (was 0.59 / 2.25 / -0.31). The falling edge is
  about 5 ps slower (ck_r 52 % high), which nothing times.
- Offset bench with the new receiver (runs by hand of bench::offset_figures): -0.27 ps at tt,
  -0.45 ps at ss, -0.26 ps at ff, -0.27 ps at ss -40 C and -0.40 ps at ff 125 C 0.665 V, all
  inside the 0.6 ps target. Most of what is left is the detector's pins (-0.24 to -0.33 ps):
  ckfb's gate-load dummies give a slower edge than ck_r's real loads (4.34 against 4.09 ps at
  ss), with the sense amplifier's own -0.19 ps.
- The receiver's input grew from 4 to 15 fins, and pgen's pr output drives the replica's copy
  of it: pr's skew against p0 went from -0.10 / +0.07 / -0.14 ps to +0.52 / +0.96 / +0.35 ps
  (pgen bench), which lengthened the ss replica. pr's dummy load is cut from 26 to 18 fins so
  that pr keeps half of p0's load: -0.12 / +0.11 / -0.20 ps (pgen bench by hand).

Relock from standby
-------------------

Bench `model` runs the phase-domain model with the corner's own figures (line and path
runs, the rtm bench's stby to pass latency and code latency, the offset bench's loop
offset) over drift from -2.5 to +2.5 units, f at 0, 8 and 16 on entry and every phase of
stby against ckdiv. Runs by hand of the new part of bench `model` (bench::relock_figures,
block figures of the tree runs above), quadrature section at the model's defaults:

.. list-table::
   :header-rows: 1

   * - corner
     - loop offset (ps)
     - error at cycle 8 (units)
     - error at cycle 350 (steps)
     - cold lock (cycles)
   * - tt
     - -0.906
     - 0.849
     - 1.758
     - 96
   * - ss
     - -2.647
     - 3.053
     - 32.41
     - 104
   * - ff
     - 0.057
     - 0.761
     - 0.900
     - 104

- At ss the worst case is +2.5 units of drift from a loop that sat at f = 0. The exit pass
  then finds no pulse in the line: the pulse's front sits at 3.53 units after a fresh pass
  at 4 GHz, the entry at f = 0 has used 1.15 units of that, and the drift the rest, so the
  replica ends 2 ps past the period. edet keeps c and raises c_ovf, and the logic repeated
  the pass on every c_ovf, so the loop never locked (32 steps at cycle 350).
- Attempt 1 at relock_cycle8 and relock_cycle350 at ss: the logic repeats an empty pass
  once and takes the second one with the kept c and f at the centre, so the fine loop walks
  to the lock point through carries (design review R6). The case now locks by cycle 298 on
  (0, 5) and (0, 6), and the model gives 1.44 steps at cycle 350 for it. Cycle 8 is set by
  the core's own exit pass and stays at 3.05 units. The sweep's worst at cycle 350 is then
  2.13 to 2.44 steps, from drifts that never overflow: the ss loop offset of -2.65 ps alone
  is 1.63 steps.
- Attempt 2: the replica's fine stage has six loads on instead of nine, three fine steps
  shorter at every corner, because the ss replica ran long against its output path (a
  fresh pass there needed f = 12.6 to 16.2). The 4 GHz front moves to 9.42 / 3.83 / 16.54
  units at tt / ss / ff, and the ss exit pass keeps a pulse in the line after 2.5 units of
  drift from f = 0. The samplers now load c one above the floor of the front at ss (3.0,
  3.5 and 4.0 GHz) and at ff (3.5 to 4.0 GHz), so the model's measure pass takes the least
  sampler decision delay that gives the loaded 4 GHz code (0, 3.0 and 4.0 ps at tt, ss,
  ff). The sign-off run on commit d71f39b gives 0.62 / 0.45 / 0.77 units at cycle 8 and
  1.60 / 2.13 / 0.65 steps at cycle 350 at tt / ss / ff, and cold lock in 96 / 88 / 104
  cycles: relock_cycle8 is met at every corner, relock_cycle350 at tt and ff.
- Attempt 3: the receiver that hardly depends on its input edge (Loop offset at the
  detector) brings the loop offset to -0.27 / -0.45 / -0.26 ps. With it and the new samplers
  the ss measure pass at 4 GHz dropped to c = 3 (front 3.35 units at sck), and a model bench
  by hand at ss gave 1.10 steps at cycle 350 but 3.18 units at cycle 8: after +2.5 units of
  drift from f = 0 the exit pass found the line empty again, because the model took the least
  decision delay that gives the 4 GHz code alone (0 ps). The new samplers decide several ps
  after sck, and the four line runs at ss together bound that delay to 8.05 to 9.7 ps (the
  3.7 GHz code is one above its floor at sck); the model now takes the least delay that gives
  all four codes (bench::decision_delay). The sign-off run on commit 56b72f2 gives 0.80 / 0.73
  / 0.42 units at cycle 8 and 1.21 / 0.78 / 0.85 steps at cycle 350 at tt / ss / ff, and cold
  lock in 88 / 104 / 104 cycles (with the line noise of the jitter estimate): every relock row
  is met at every corner.

Settled loop on transistors
---------------------------

The settled run is the core, the real tree and the logic in d_cosim, started from the codes
that the behavioural fit puts 10 ps late, for the cycles that the model from the same start
needs to settle plus one vote, at a 1 ps step. Bench `loop` runs it at every corner in two
halves side by side (below), and `make loop-settled CORNER=C` runs it whole. smd.settled finds
the final dither span (the last code and the one before it), the entry into it after the last
cycle outside, and counts the run settled once the code has reversed inside the span and held
the reversal's code for a vote. The static phase error is the mean error from the entry to the
reversal, which holds each code for its own dwell. A run that has not settled by its last
cycle prints no static phase error and no model comparison, so those rows fail.

Time step
~~~~~~~~~

The settled run was made at 1 ps and at 2 ps from the same start at each corner (`make
loop-settled CORNER=C` and `make loop-settled CORNER=C STEP=2p`, 2026-12-21 on commit c0432ab,
the five runs side by side). At 2 ps every deck of the bench runs at 2 ps, the line, path and
offset runs that fit the model included, so each model is compared with the loop run at its own
step.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 1 ps
     - tt 2 ps
     - ss 1 ps
     - ss 2 ps
     - ff 1 ps
     - ff 2 ps
   * - u (ps), NF, preset codes (c, f)
     - 11.99, 10, (10, 8)
     - 12.24, 11, (9, 16)
     - 17.28, 11, (4, 9)
     - 17.42, 11, (4, 9)
     - 8.68, 10, (17, 11)
     - line-code deck stopped
   * - start error (ps)
     - 10.30
     - 9.31
     - 8.92
     - 9.73
     - 9.49
     -
   * - settling cycles, transistors and model
     - 32, 32
     - 32, 32
     - 32, 32
     - 16, 16
     - 32, 32
     -
   * - code move (fine steps)
     - -8.5
     - -8.5
     - -5.5
     - -6.5
     - -11.5
     -
   * - static phase error, signed (ps)
     - +0.051
     - -0.655
     - -0.064
     - -0.734
     - -0.510
     -
   * - run (ns), CPU of the loop deck (s)
     - 19.5, 2,372
     - 19.5, 1,388
     - 19.5, 2,260
     - 15.5, 1,064
     - 19.5, 2,531
     -

- Decision: the settled run keeps its 1 ps step. At 2 ps the static phase error moves by 0.71 ps
  at tt and 0.67 ps at ss against the 0.3 ps allowed, the settling cycles and code move differ
  at ss (16 cycles and -6.5 steps against 32 and -5.5), and at ff the line-code deck of the
  bench stopped at 0.66 ns with "timestep too small" (singular matrix at a node of rtm's
  sampler), so no 2 ps run exists there. At tt the 2 ps path runs also round NF to 11 where
  1 ps gives 10.
- Step error left at 1 ps: the error is second order in the step, so a third of the pair's
  difference estimates it. That is 0.24 ps at tt and 0.22 ps at ss (the 1 ps run's static
  phase error less than the true one by about that much, since the 2 ps run lies below it).
  ff has no pair; we take the larger of the two, 0.24 ps, as the figure's step error at every
  corner.
- The 2 ps run at tt wrote two time points that agree to the nine digits of ngspice's default
  output (the solver cut its step below 1e-17 s at 10.14 ns), and smd.loopcheck refused the
  file. Its figures above were read from a copy with the repeated points merged. The loop deck
  now writes twelve digits.

Split run in bench loop
~~~~~~~~~~~~~~~~~~~~~~~

At 1 ps the whole run took 2,260 to 2,531 CPU-seconds a corner (38 to 42 minutes), over the 40
minutes beyond which it is split, and in CI it would share the machine with every other bench.
Bench `loop` therefore runs it in two halves side by side:

- The model from the preset codes gives the votes that the logic takes (pd_late from its
  error and offset, qd_late from its trim), the run's length, and the split: the votes before
  the dither entry, whose last one loads the entry's code, cut short at the first vote that
  the model takes less than 0.4 ps from the detector's flip.
- The cut is there because the first split runs at the entry failed at ff (bench loop by hand
  on commit de3779e): at code (17, 0) the model put the error 0.11 ps on the early side of the
  flip (-0.366 ps against an offset of -0.255 ps) and stepped up, while the transistors voted
  late and borrowed to (16, 6), so the first half ended in another state than the second
  started from and the bench failed. The same split had held in the whole ff run on the path
  runs before the latch reset repair, where the model's error at that code was -0.156 ps.
- A cut at 1 ps was tried first and failed the other way (CI run on a703056): tt split after
  four votes and ss after three, each second half then met its first votes within a ps of the
  flip a few cycles after its own reset, the detector's history there being the deck's start
  and not the run's, and the joined runs held the lower dither code for 24 cycles and did not
  settle by their last cycle. Splitting at the entry, the same corners had settled and matched
  the model (by hand on de3779e: tt after six votes, static phase error 0.064 ps; ss after
  five, 0.062 ps). So the cut only catches a vote that the model may put on the wrong side:
  the model's start errors agree with the transistors within 0.2 ps (pin-referred fixed path,
  below), and the cut keeps twice that. The model's least distances before the entry are
  0.498 ps at tt and 0.744 ps at ss, which keep the entry split, and 0.111 ps at ff, which
  splits there after three votes.
- sim/smd_ctrl_replay.sv feeds those votes to the logic in Icarus. The d_cosim wrapper writes
  every register the next vote reads as one state line after each vote, so the replay's line
  after the last split vote is the state the second half starts from (the wrapper reads it at
  reset release), and the core's code registers are preset to its codes.
- The first half runs from the preset to that state line and two cycles more, the second from
  the state for the rest of the run. The bench fails unless the first half's state line after
  the split votes equals the second half's start in every field of the fine loop, the codes,
  the sequencer and the time-out, unless the two halves' ckdiv edges lie within an eighth of a
  period of the split's place, and unless both hold the same codes over the two cycles of
  overlap. The joined trace, first half to the end of the overlap and the second half after
  it, is judged as one run.
- The quadrature trim's fields (q_off, its search and history, q_code, lock and cal_fail) are
  compared and printed (split_trim_match, split_trim_offset_end, split_trim_offset_start) but
  not required to match. The trim detector's votes near its flip come from the quadrature line
  on transistors, which the model does not give: in the whole runs above the trim's first vote
  after the preset was early at tt although the preset code is long, the same start effect
  that the trim bench skips by reading votes from its third pm on. The trim reaches the fine
  loop only through the main latch's reset (hp1). The model's trim is centred on the deck's
  q_off preset for the final codes, so its state is that of a trim settled there.
- Checked on the whole 1 ps runs above: their state lines after vote five equal the replay's at
  all three corners in every field of the fine loop; at ss the trim's fields match too, and at
  tt and ff the transistor trim had stepped to -6 where the model's stands at -8.
- A short split run at ff (one vote in the first half, 22 cycles in all, commit c0432ab)
  matched every field, trim included, with the halves' ckdiv edges 0.003 ps apart and the
  errors 0.04 ps apart over the overlap.

Bench loop in the sign-off run on commit c12e74e (CI, schematic, the model from the same
start):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - preset codes (c, f), start error (ps)
     - (10, 9), 11.421
     - (4, 9), 8.918
     - (17, 12), 10.484
   * - votes before the dither entry, votes in the first half, least distance (ps)
     - 6, 6, 0.498
     - 5, 5, 0.744
     - 5, 3, 3.406
   * - halves' ckdiv edges apart, error difference over the overlap (ps)
     - 0.003, 0.063
     - 0.002, 0.106
     - -0.003, 0.042
   * - trim at the split, first half's end and second half's start (q_off)
     - -5, -7
     - -8, -8
     - -6, -8
   * - settling cycles, transistors and model
     - 40, 40
     - 32, 32
     - 40, 32
   * - code move (fine steps), transistors and model
     - -9.500, -9.500
     - -5.500, -5.500
     - -12.500, -11.500
   * - final dither, errors at its codes (ps)
     - 99 and 100, -0.570 and 0.698
     - 47 and 48, -0.850 and 0.706
     - 169 and 170, -1.008 and -0.013
   * - static phase error, signed (ps)
     - 0.064
     - -0.072
     - -0.510
   * - model_settle_error_pct, model_code_error_pct
     - 0.00, 0.00
     - 0.00, 0.00
     - 20.00, 8.00
   * - power in the second half (mW)
     - 0.4944
     - 0.4123
     - 0.5991

The run on c7d880b, before the resets of design review V4, gave the same figures to within
0.003 ps except at ss (error -0.829 ps at the lower dither code, static phase error -0.062 ps,
0.4052 mW) and in the power at tt and ff (0.4942 and 0.5988 mW). The deck now leaves the synchronisers and the fine
register's follower to reset instead of presetting them.

- At ff the transistors reach the dither one vote after the model and one code lower (169 and
  170 against 170 and 171), because at code 170 the model puts the error 0.11 ps on the early
  side of the flip where the transistors vote late (the vote that the split's cut leaves to the
  second half). model_settle_error_pct sits exactly on its limit of 20 % there and
  model_code_error_pct at 8 %, as on the cells of eff8d45. The whole 1 ps run at ff on
  c0432ab, before the output path benches' latch repair, matched the model at 0 %: the repair
  moved the model's error at that code from -0.156 to -0.366 ps. This is the row with the
  least margin.
- The static phase errors agree with the whole 1 ps runs on c0432ab (+0.051, -0.064 and
  -0.510 ps) within the figures' step error.

Runs of 2026-12-21 on commit c38ec51 (the present cells: four-stage receivers, regenerative
samplers, loop offset -0.27 / -0.45 / -0.26 ps), with two votes of margin, the three corners
side by side with up to five other runs on the machine; CPU from /usr/bin/time, the whole run
including its line, path and offset runs:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - preset codes (c, f), start error (ps)
     - (10, 8), 10.30
     - (4, 9), 8.92
     - (17, 11), 9.49
   * - run (reference cycles, ns), CPU seconds (transistor run, whole bench)
     - 88, 22.5, 3,970, 4,510
     - 88, 22.5, 3,504, 4,002
     - 88, 22.5, 4,224, 4,809
   * - settling cycles from the first code change
     - 32
     - 32
     - 32
   * - final dither (code c NF + f)
     - 99 and 100
     - 47 and 48
     - 169 and 170
   * - errors at the two dither codes (ps)
     - -0.57, +0.67
     - -0.82, +0.69
     - -1.01, -0.01
   * - static phase error (ps, signed)
     - +0.05
     - -0.07
     - -0.51
   * - code move (fine steps)
     - -8.5
     - -5.5
     - -11.5
   * - power (mW)
     - 0.49
     - 0.41
     - 0.62
   * - model: settling cycles, code move
     - 32, -8.5
     - 32, -5.5
     - 32, -11.5
   * - model_settle_error_pct, model_code_error_pct
     - 0.0, 0.0
     - 0.0, 0.0
     - 0.0, 0.0

- No cycle missed its tree-end edge, every run corrected the right way, and the model with
  the pin-referred fixed path reaches the same dither at the same cycle at every corner
  (doc/lock_tt.png, lock_ss.png, lock_ff.png, made by `make plots` from these runs). The code
  trace reads one mixed code for one cycle at the borrow (c already loaded, the fine loads
  not yet), which no cycle's error shows.
- The earlier runs on the cells of eff8d45 (old receiver and samplers, loop offset -0.91 /
  -2.65 / +0.06 ps) gave static phase errors of -0.73 / -2.42 / -0.29 ps and a model miss of
  20.0 % in settling and 8.0 % in code move at ff, where the model reached the dither one code
  higher. With the offset removed the static errors fell to within 0.51 ps and the ff miss is
  gone.
- The model first missed the ss run by 50 % in settling and 18 % in code move (tt 25 % and
  12 %): it started 2.0 ps later than the transistors at ss (8.61 against 6.57 ps). Cause: the
  output path runs time the tree end at the feedback receiver's output, while the model's
  error and the loop offset are read at the pins, so the feedback receiver's excess delay
  (2.24 ps at ss with the old receiver) was counted twice. The model's fixed path is now
  referred to the pins with the receiver delays of the offset bench (bench::pin_path), for the
  relock rows of bench `model` too, and the start errors agree within 0.2 ps (9.44 against
  9.52 at tt, 6.37 against 6.57 at ss). Putting the model through an extra path run at the
  preset codes was tried as well and agreed less well (9.23 and 6.10 ps), so it was dropped.
- At ff the model reaches the same dither one code higher (170 and 171 against 169 and 170)
  and counted 32 cycles against 40 on the cells of eff8d45: model_settle_error_pct was 20.0,
  on its limit. The present cells do not show it.
- Three attempts to bring these rows into CI, none of which fits (W1):

  1. A longer time step (Simulation cost): 2 ps moves every cycle's error by 1.6 ps, sixteen
     times the 0.1 ps allowed, for 0.57 of the CPU.
  2. Held-code runs for the static phase error (below): a first vote so near the flip does not
     show the dither's decision, and the bracket search would cost up to 2,400 CPU-seconds a
     corner.
  3. Looser solver tolerances at 1 ps (Simulation cost): reltol 5e-3 and trtol 20 leave the
     errors within 0.007 ps but save only 7 %.

  The settled run needs 88 reference cycles (22.5 ns) because a vote takes one divided-clock
  period, eight reference cycles, and the loop needs nine or ten votes from 10 ps. In bench
  `loop` the settled transistor runs (3,500 to 4,200 CPU-seconds a corner) would replace the
  18-cycle runs (900 to 1,100) and add about 8,700 CPU-seconds to CI, about 335 CPU-minutes in
  all against the budget of 200. The rows stayed pending with the figures of this make target
  as their best figures. They came into CI once CI was planned for the 8-core machine within
  75 minutes instead of 200 CPU-minutes, with the run cut to one vote past the model's
  settling and split into two halves side by side (above).
- At 3,100 to 4,700 CPU-seconds a corner the first runs did not fit CI's budget either. We tried to
  take the static phase error in CI from transistor runs held at the model's two dither codes,
  each starting the logic in acquisition at one code and ending after its first vote (11
  reference cycles, 591 CPU-seconds), the vote's direction showing the detector's decision.
  The first such run at tt, with the new receiver, sat at (9, 9) with -0.53 ps and voted late,
  while the offset bench puts the flips at -0.17 ps (from early) and -0.36 ps (from late). A
  first vote so near the flip does not show the decision that the dither would see (the
  detector's history at the start is the deck's, not the dither's), and with the bracket search
  the runs would have cost up to 2,400 CPU-seconds a corner. CI's bench `loop` therefore keeps
  the 18-cycle transistor run of the two-run fallback, and static_phase_error, model_settle and
  model_code stay with this make target.
- smd.settled first called a run unsettled when a tracking step followed the reversal in the
  last cycle of the run (ff); a reversal held for one vote now settles the run.

Edge detector samplers
----------------------

The measure line's samplers resolved a tap that crossed just after sck slowly and either
way (Integration). Each sampler is now a clocked sense amplifier behind the same four group
footers (cells/edet.sp, 16 devices instead of 10; edet 1,250 devices, the core 4,415), with
the tap input stage unchanged so that tapload and sload still match it. Design failures met
on the way, in edet_aperture runs by hand (or the same deck with inner nodes written out):

- Reference side too light: with a 2:1 input to reference ratio tap 10 read low at every
  step at tt (c = 7), because y carries more gate load than r. A 3-fin input and a dummy
  load on r fixed it.
- No precharge on the footer node: y sagged to 0.46 V before sck and pre fell only to
  0.19 V. The footer node is now precharged, with a longer pre pulse (seven stages) and a
  stronger driver.
- The pair wired straight to the footer: both outputs fell together before the pair could
  decide (y11 down to 0.15 V and back). The series arrangement was restored.
- y stalled at 0.34 V at ss when a tap rose during the decision; a device gated by yb (Nk)
  finishes the fall.

Results (runs by hand before the receiver change; the aperture bench sweeps a front across
tap 10 in 1 ps steps, and the line runs give the window of decision delays that yields each
loaded code):

- Decision 9.1 ps after sck at tt and 11.5 ps at ss (aperture bench); ff's 7.5 ps is an
  estimate, since the aperture bench was not run there. One delay fits the four line runs at
  every corner (3.27 to 11.16 ps tt, 11.73 to 23.57 ps ss, 7.67 to 9.96 ps ff), where the old
  samplers needed 6.9 ps or more at ss and 3.0 GHz but 3.4 ps or less at 3.5 GHz.
- At ss the decision still moves with the number of samplers drawing through a footer (at
  least 1.9 ps, against 3.5 ps before): the aperture bench's 11.54 ps lies 0.19 ps below the
  ss window, and with eleven replica loads the ss runs needed 8.2 to 9.8 ps. Driving the second
  side from x's complement left the pair undecided (code 11 at two steps); a 1-fin footer per
  sampler decided later than 18.6 ps, too late for the replica.
- The later decision needs a longer replica for the same codes: replica_loads 6 to 10. Eleven
  put a fresh pass at ss and 3.5 GHz at f = 15.07, so ff at 4 GHz still needs 0.37 (DR5).
- edet bench at ss: 0 failures over its 21 cases (settle 74.9 ps, margin 26.0 ps).

Range crossings and wire load
-----------------------------

`make crossings` (doc/crossings.rst) runs every block's shortest bench at four crossings of
the ranges and at tt. On the present cells every block works at every crossing (runs of
2026-12-21 on 56b72f2, 566de51 and 093d52e, doc/crossings.rst, Results on the present cells).

- The edge detector fails its three-pulse case at ff, 125 C, 0.665 V with the old samplers:
  the register loaded c = 21 with fronts at 3, 12 and 21. A pulse tail leaving groups 0 and 1
  after the precharge pulls their footers down, and y0 to y15 fall before sck, so group 2
  wins. The regenerative samplers pass it.
- With the regenerative samplers the edge detector bench first failed 1 of 21 cases at
  ss-cold and 3 of 21 at ss-fastrc. Cause: the bench, not the circuit. It chose its pulse
  timing and sampling instant by kr alone, so slow devices with fast passives got the fast
  corner's timing (unit 8.52 against 15.31 ps, sampling instant 7.5 against 12.2 ps) and the
  fronts landed on other taps than intended. Fix: the by-hand header names the devices
  (process and celsius), the deck takes the case's timing from them, and it prints its own
  measured timing, the placement error of each front and the window of decision delays that
  gives every loaded code. Every case then passes at every crossing, and the corners' decks
  expand to the same netlists as before.
- The sampling-instant sweep at ss-cold loaded one code above the front in one step of 16
  (tap 10 crossing 9.49 ps after sck loaded 11; earlier crossings loaded 10, later ones 9).
  Which sampler resolved high is not known; listed, with benches/edet_aperture.sp, which
  still takes its timing by kr and was run only as a copy carrying the case's timing.
- The narrowest pulse that crosses the line is 26.7 ps with ss devices and fast passives,
  against pgen's 36.9 ps there: the least margin of the cunit rows. The least trim range
  left below the held code is 5.5 steps there (3.6 at the ss corner).
- The cunit row's bench (benches/lines_pulse.sp) started its bisection with the passing width
  at 0, so a line that no trial pulse crossed printed min_pulse_pass_ps = 0, and the row's
  check (below pgen's width) read that as a pass (design review V7). A copy of the deck with the
  upper end at 4 ps did exactly that at tt. The bench now runs its widest trial first and ends
  with an error if that pulse does not reach tap 31, which also covers a run in which no trial
  passes, and the row needs a width above zero. Runs by hand at tt on b72ecce, through
  crossings.tcl's own deck runner and judgement: the deck gives 18.39 ps as before (seven runs
  instead of six, 49 CPU-seconds against 43), the 4 ps copy fails with "the widest trial
  pulse does not reach tap 31", and the old deck's 4 ps copy, which still prints 0, now fails
  the row's check. A failed deck's row now gives runbench's error as its reason, where it gave
  "child process exited abnormally".

`make wire-study` reruns benches model and loop with every wire doubled (doc/wire_load.rst,
runs of 2026-12-21 on c38ec51, 7,850 CPU-seconds for the six doubled runs, the figures at
0.15 fF read from the sign-off run on 56b72f2). The coarse unit slows by 31 / 39 / 25 % at
tt / ss / ff and the fixed path grows by 21 / 33 / 13 ps, so the 4 GHz code falls to 5 / 1 /
11 and coarse_code_min fails at ss. The quadrature trim runs out of range at ss, the
samplers' decision delay no longer fits the four line runs at tt (bench model stops there),
and the tt transistor run's first vote steps the wrong way because the tree end's first
edge comes one cycle later than the vote. At ff every row is met. The study is the failing
case of design review W6, not yet fixed.

Random jitter of the output path
--------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
added random jitter from ckin to the tree end is an estimate from delay sensitivities and
device noise (bench::noise_figures in bench model, at ss only, where the row is judged).

- Sensitivity: one deck (benches/noise_path.sp) holds two copies of the output path at the
  corner's 4 GHz code: rx, pgen, a mirror line of c + 1 units (the idle units' p inputs as
  one dummy), the fine stage, srl, the tree and the feedback receiver as its load. Copy a
  takes a 10 aC charge kick (a 2 ps triangle) at one node in each period, at that node's
  mid-swing crossing on the edge that makes the rising tree end. Copy b stays quiet. Both
  copies share every time point, so the difference of their tree-end crossings is the
  kick's shift alone (unkicked edges before and after the kicks agree to 0.000 fs).
- Noise: for each of the 28 nodes, the devices whose channels join the node to a rail are
  copied into a .noise deck at three bias points along the node's 10 to 90 % edge, with
  the node and every gate held at the probe run's voltages there, and the node's
  short-circuit noise current is read through a CCVS. The ASAP7 cards set no noise
  parameters, so BSIM-CMG's default thermal and flicker noise applies.
- Combine (smd/jitter.py): each bias point holds for a third of the edge, and its noise
  current reaches the edge through that window with its own phase, so flicker noise adds
  in amplitude over the edge and thermal noise in power. The edge samples the noise once a
  period, so the jitter of the edge sequence lies between 0 and 2 GHz, half the 4 GHz rate,
  and device noise at every frequency folds into it. The row's band of 1 MHz to 2 GHz is
  therefore read as the jitter's band: the device noise is integrated from 1 MHz to 10 THz,
  which leaves out only the flicker noise below 1 MHz. Nodes add in power, and the mirror's middle
  units count c - 1 times.

Runs by hand at ss (c = 4, f = 4, tcl/noise.tcl through bench::noise_figures):

.. list-table::
   :header-rows: 1

   * - part
     - one kick a node (28 kicks, as in CI), ps rms
     - a kick at every bias point (84 kicks), ps rms
   * - receiver
     - 0.124
     - 0.091
   * - pgen
     - 0.139
     - 0.104
   * - mirror line (5 units)
     - 0.516
     - 0.375
   * - fine stage
     - 0.140
     - 0.104
   * - srl
     - 0.148
     - 0.111
   * - tree
     - 0.223
     - 0.164
   * - total
     - 0.626
     - 0.458
   * - flicker part of the total
     - 0.022
     - 0.016
   * - CPU seconds (probe, kicks, .noise)
     - 189
     - 499

- The sign-off run on commit 56b72f2 (four-stage receiver, new samplers) gives 0.59 ps at ss
  in 201 CPU-seconds, the receiver's part down from 0.12 to 0.05 ps (doc/noise_ss.png).
- Doubling the kick to 20 aC moved the total from 0.626 to 0.623 ps, so the kicks are
  small enough to stay linear.
- The same estimate by hand at tt (c = 9, f = 8) gives 0.476 ps and at ff (c = 17, f = 1)
  0.322 ps, at 243 and 421 CPU seconds. Bench model runs it at ss only.
- The sensitivity falls along each edge (for a mirror tap from 46 ps/fC at the first third
  to 0.2 ps/fC at the last), so the bench's single kick at mid-swing overstates the
  estimate by about a third. We keep it in CI for its cost and because it errs high.
- The mirror units are the largest part. Their 1-fin tap gates make slow taps (22 ps from
  10 to 90 % at ss) at up to 46 ps/fC, and each middle unit adds 0.16 to 0.22 ps (tap and
  chain gate together), three to four times the plan's 0.05 ps a gate. The plan's budget
  of 0.25 to 0.4 ps is therefore low, and a longer code (lower frequency, or a faster
  corner) adds a unit's share for each unit.
- Not in the estimate: the falling tree-end edge (made by the quadrature line in the core),
  the transmission gates of the fine stage's switched loads, supply and substrate noise,
  and the source's own noise. Inner stack nodes take their DC operating point at each bias
  point, not the transient's voltage.
- The model's cold lock takes this estimate as the output edge's line noise (seed 1); at tt
  and ff, where the estimate is not run, it takes the slow corner's 0.63 ps as a bound. The
  relock rows stay noiseless, so that they judge the systematic error.

Latch reset in the output path benches (design review V6)
---------------------------------------------------------

In the core the main latch is set by pm and reset by hp1, the quadrature line's half-period
tap, half a period after pm, and pr pulses only during a measure pass, into the replica's
receiver. The output path benches (benches/pathdelay.sp and benches/noise_path.sp) held pass
high instead and reset the latch with pr, about 20 ps after each ck_r edge. cko then ran at
29 to 44 % duty at tt and ff and 52 to 62 % at ss, and pr drove the latch's reset input
(4 fins) where the core has the receiver (15 fins, 33 with pgen's own half load).

Both decks now work as the core does:

- pass is held low through an lbuf, and pr drives a copy of the replica's receiver with four
  standard inputs on its output (its three clock loads and the replica pgen's clock input).
- A pulse source resets the latch through 100 ohm times kr, 0.15 fF of wire and an lbuf, with
  a second standard input on the reset net for the trim latch that hp1 also resets. The pulse
  is as wide as pm.
- A source cannot follow pm, so each deck first runs four periods at a 2 ps step, reads pm's
  first rising edge after two periods and the reset edge before it, and moves the reset
  pulse to pm + T/2 with `alter`, which needs no reload of the deck. pm holds its delay to
  within 0.01 ps from the first pulse that crosses the line (eight edges each at ss, c = 3
  and ff, c = 16). The run proper measures the reset against pm + T/2 near the timed edge
  and fails if it is off by more than 3 % of a period, the duty window that the trim holds.
- We chose the placement run over a reset timed from the codes because the deck serves every
  code, frequency, corner and mismatch seed that calls it, and an estimate would need each
  corner's fixed delay first. The quadrature line would make the reset itself but adds 1,212
  devices to a deck of 641.

Runs by hand of `tclsh tcl/runbench.tcl benches/pathdelay.sp -corner C -param entry=N -param
fine=F -param freq=4e9` at the 4 GHz line codes (9, 3 and 16), the deck of 36742f5 against
that of d3c6a3b, with the figures formed as bench model forms them from its three path runs.
Duty is given for (c, 0), (c, 16) and (c + 1, 0).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, old
     - tt, new
     - ss, old
     - ss, new
     - ff, old
     - ff, new
   * - coarse unit u (ps)
     - 11.991
     - 11.982
     - 17.275
     - 17.233
     - 8.675
     - 8.656
   * - fine step s (ps)
     - 1.1622
     - 1.1619
     - 1.6247
     - 1.6197
     - 0.8781
     - 0.8793
   * - fixed path d_fix (ps)
     - 131.08
     - 130.95
     - 175.18
     - 175.14
     - 102.37
     - 102.48
   * - NF
     - 10
     - 10
     - 11
     - 11
     - 10
     - 10
   * - fine span (units)
     - 1.551
     - 1.552
     - 1.505
     - 1.504
     - 1.620
     - 1.625
   * - fine code a fresh pass needs at 4 GHz
     - 9.47
     - 9.65
     - 14.15
     - 14.30
     - 10.05
     - 10.26
   * - cko duty (%)
     - 44, 37, 39
     - 50, 50, 50
     - 62, 52, 55
     - 50, 50, 50
     - 35, 29, 31
     - 51, 50, 51
   * - reset against pm + T/2 at (c, 0) (ps)
     - -14.7
     - +1.1
     - +30.2
     - +0.5
     - -38.2
     - +2.3

- The figures hardly move: u by at most 0.04 ps, s by 0.005 ps and the fixed path by 0.13 ps,
  and the fine code of a fresh pass at 4 GHz rises by 0.15 to 0.21. A run at tt (c = 9,
  f = 0) with pass held high, so that pr pulses into the receiver copy every cycle, gives
  238.97 ps against 238.79 ps with pass low and 239.00 ps in the old deck. The pass level
  therefore makes most of the change, and the reset time and pr's load 0.03 ps.
- The reset lands 0.5 to 2.3 ps after pm + T/2, the error of the 2 ps placement step.
- A path run costs about 40 % more CPU: 28.5, 24.1 and 26.0 s against 39.7, 32.3 and 38.0 s
  at tt, ss and ff at (c, 0), each pair run side by side on the loaded machine. The placement
  run is about a fifth of the new run.
- Random jitter at ss (c = 3, f = 14, noise::estimate by hand with each of the two decks):
  0.591 ps with the old deck, as in the sign-off run, and 0.577 ps with the new one, in 106
  and 129 CPU-seconds (the new deck's receiver part 0.050 ps, pgen 0.131, mirror 0.460, fine
  stage 0.182, latch 0.148, tree 0.216).

Mismatch
--------

ASAP7 has no mismatch models, so the mismatch bench (tcl/mismatch.tcl, run by bench `model`
at tt only) writes a copy of the cell netlist in its run folder with
`delvtrand={agauss(0,0.02,1)}` on every device line (762 devices) and runs each seed with
`.option seed=N` ahead of the corner's header. A small deck checked first that every instance
gets its own draw, that a seed repeats its draws and another seed changes them (400 draws:
mean 0.72 mV, sigma 19.9 mV), and that +20 mV of delvtrand moves the threshold by 20.0 mV
(a positive value lowers the threshold magnitude in this build). Every worker repeats the
draw check before its runs. Each seed runs the quadrature trim on transistors from the
nominal held code, the three output-path runs and the offset bench, side by side.

Runs by hand of `tclsh tcl/mismatch.tcl -corner tt -code 9 -nf 10 -start 18 -jobs 2` (before
the receiver change):

.. list-table::
   :header-rows: 1

   * - seed
     - quad_error (ps)
     - duty (%)
     - fine span (units)
     - loop offset (ps)
   * - 1
     - +0.911
     - 51.25
     - 1.354
     - -1.302
   * - 2
     - -1.004
     - 51.21
     - 1.516
     - -0.652
   * - 3 (by hand only)
     - -0.845
     - 50.63
     - 1.676
     - +1.494

- Two seeds run in CI (1,215 CPU-seconds together); three took 1,866 CPU-seconds, over the
  bench's share of CI's budget. Two seeds are a small sample, and the bench says so.
- The trim takes out what the mismatch does to the quadrature section: at its fixed start
  code seed 1 sat 3.20 ps and seed 2 4.64 ps from T/4, and after the trim both are within
  1.0 ps.
- The sign-off run on commit 56b72f2 (new receiver and samplers) gives seed 1: 2.10 ps, 51.12 %,
  fine span 1.93 units, loop offset -1.24 ps; seed 2: 1.34 ps, 51.46 %, 1.60 units, +1.61 ps;
  quad_error_mismatch_ps 2.10 against the limit of 5, in 1,320 CPU-seconds.
- The offset spread over the seeds (-1.30 to +1.61 ps) is larger than the nominal offset
  after the receiver change, and larger than the 0.6 ps that relock_cycle350 leaves at ff. The offset bench's own driver and load devices sit in the
  deck and stay nominal, so the spread is that of the core's receivers and detector only.

Forced carry (DR6, DR9)
-----------------------

`make carry CORNER=tt` (tcl/carry.tcl, smd/carrycheck.py): the loop deck from a preset whose
first vote borrows, reading which pulse first carries the new c (at p0) and the new f (at pm),
the tree-end periods, and the register loads per upd toggle. 15 reference cycles a run, about
850 CPU-seconds each on a loaded machine.

- From (11, 0), 12.6 ps late, the first vote borrows to (10, 6). The p0 at 1.913 ns is the
  first pulse through both new codes: the c bits change 90 ps before it, the fine loads 63 ps
  after the previous pm's trailing edge. The period at the carry is 5.51 ps short against the
  4.64 ps of the commanded step of four, every other period within 0.05 ps of T, no pulse lost
  or added, two toggles giving two fine loads and one c load.
- From (16, 2), 74.4 ps late, ckdiv rises 4.1 ps before pm's trailing edge (ldt 4.25 ps before
  it). Both codes meet one pulse, the period is 0.45 of a step beyond the commanded step, one
  load per toggle. At tt only (16, 0) to (16, 3) both borrow on the first vote and put pm's
  trailing edge within 10 ps of ckdiv.
- Design failure, not mended: from (17, 0), 84.3 ps late (run by hand), ldt led pm's trailing
  edge by 14.7 ps and the fine register took the new f one pulse before c, so one pulse carried
  (17, 6), and the tree-end periods were 6.51 ps long then 12.05 ps short against a step of
  -4.64 ps. Cause: edet loads c on ck_r's falling edge after ldt changes, so a new c always
  reaches the next p0, while the fine register's follower takes ldt on pm's trailing edge;
  when the loop is so late that the previous pulse's pm trails after ldt's change, f reaches
  the current pulse, one ahead of c. Leads of 4.25 and 6.19 ps were safe, 11.7 and 14.7 ps
  loaded early, so the loop must be about 76 to 82 ps late at tt. A fresh pass leaves the
  error within about 0.55 of a unit and in lock ldt changes about 70 ps after pm's trailing
  edge, so only override codes reach it. The fix to try is a load tagged to the pulse that
  first carries the new c (a flag set at the c load and carried from p0 to pm). ss and ff
  were not run.


CPU ledger
----------

The CI run on 3c26941, with the logic's clock gates, is in section Sign-off run of the clock
gates (341 CPU-minutes of benches, 77.4 minutes of wall time). CPU seconds of each CI bench
at each corner in the sign-off run on commit 2a1f126
(2026-12-22, .ci/run on a clean clone with an empty HOME, 8 cores, nothing else running), as
each bench prints it (bench_cpu_s; the flow bench prints the CPU of the flow's processes).
The run ended SIGNOFF PASS with exit 0 after 4,127 s (68.8 minutes): 2,919 s for the spec
check and 1,192 s for the faults check.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - lines
     - 794
     - 767
     - 818
   * - quad
     - 449
     - 399
     - 463
   * - mismatch (tt only)
     - 1,004
     -
     -
   * - noise (ss only)
     -
     - 286
     -
   * - model (the standby deck at tt only, 693 by hand)
     - 1,396
     - 618
     - 677
   * - loop (whole bench)
     - 3,012
     - 2,499
     - 2,969
   * - loop: first half, second half of the settled run
     - 1,391, 1,354
     - 1,077, 1,189
     - 1,062, 1,632
   * - flow (once, four threads, 659 s of wall time)
     - 1,407
     -
     -
   * - logic (once)
     - not printed
     -
     -
   * - fault_circuit_model: bench model with the detector fault
     - 1,400
     - 622
     - 669
   * - fault_layout: the flow with the router capped (416 s of wall time)
     - 1,068
     -
     -

In CPU-minutes (tt, ss, ff): lines 13.2, 12.8, 13.6; quad 7.5, 6.6, 7.7; mismatch 16.7;
noise 4.8; model 23.3, 10.3, 11.3; loop 50.2, 41.6, 49.5; flow 23.5; fault_circuit_model
23.3, 10.4, 11.2; fault_layout 17.8. The benches add up to about 17,560 CPU-seconds (293
CPU-minutes) and the faults to about 3,820 more (fault_circuit's fine stage check took 43 s of wall time and fault_logic's logic
bench 17 s; neither prints its CPU). signoff started the loop benches 9, 11 and 16 minutes
into the spec check, once the first block benches had ended; loop ff, whose second half is
the longest deck (60 cycles), ended last, 49 minutes in. The faults check's wall time is
bench model at tt with the fault, its standby deck taking most of it. Against the CI run on
deb5187 (4,204 s), the held first edge added 14 to 16 cycles of transistor run to each loop
bench, and the balanced split and the model bench's jobs took back more than that: the run
is 77 s shorter. Still, only 6 of the 75 minutes are left over. The standby deck (693
CPU-seconds, run after every block run of bench model because its plan needs the model's
parameters) is the next place to cut; nothing is tried there yet.

CPU seconds of each CI bench at each corner in the sign-off run on commit 8a9100d (2026-12-22,
.ci/run on a clean clone with an empty HOME, 8 cores, nothing else running), as each bench
prints it (bench_cpu_s; the flow bench prints the CPU of the flow's processes).

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - lines
     - 701
     - 675
     - 735
   * - quad
     - 509
     - 438
     - 540
   * - mismatch (tt only)
     - 1,090
     -
     -
   * - noise (ss only)
     -
     - 311
     -
   * - model (the standby deck at tt only)
     - 1,217
     - 563
     - 622
   * - loop (whole bench)
     - 2,844
     - 2,239
     - 2,657
   * - flow (once, four threads, 1,181 s of wall time)
     - 2,532
     -
     -
   * - logic (once)
     - not printed
     -
     -

The benches add up to about 17,670 CPU-seconds (295 CPU-minutes). The spec check took 2,738 s
(46 minutes) of wall time. The faults check then reruns bench model at the three corners
with the detector fault (about 2,400 CPU-seconds, the standby deck included at tt), the
flow with the router capped (about 2,500), the logic bench and the fine stage check twice
(about 210), side by side. The whole of .ci/run took 65.6
minutes of wall time and 368 CPU-minutes, the faults check 1,176 s of it. That run ended
SIGNOFF FAIL on the faults check alone: the patch of fault_logic was written against the RTL
before the setup closure work and no longer applied. It was remade against the
restructured RTL (the same slip: the trim history cleared on the present state OVERRIDE),
and the logic bench on a patched copy of the tree counted 4 failures in 21 cases. The whole
run was not repeated in this session.

CPU seconds of each CI bench at each corner in the sign-off run on commit c12e74e (2026-12-21,
.ci/run on a clean clone with an empty HOME, 8 cores), as each bench prints it (bench_cpu_s:
the bench process and every run it waited for, from /proc). signoff runs eight bench corners
side by side in the order of the specification's rows, so the loop benches start last, once
the first block benches have ended, and each runs its two halves on cores of their own.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - lines
     - 610
     - 575
     - 618
   * - quad
     - 394
     - 366
     - 425
   * - mismatch (tt only)
     - 953
     -
     -
   * - noise (ss only)
     -
     - 245
     -
   * - model
     - 526
     - 496
     - 544
   * - loop (whole bench)
     - 2,459
     - 2,034
     - 2,455
   * - loop: first half, second half of the settled run
     - 1,326, 899
     - 1,019, 803
     - 819, 1,413
   * - logic (once)
     - not printed
     -
     -

The benches add up to 12,699 CPU-seconds (212 CPU-minutes), and .ci/run took 38 minutes of
wall time. Every bench took about 40 % less CPU than in the run on c7d880b below, although
its decks are the same apart from the resets of design review V4, which add a few devices to
rtm and the fine register: the machine ran faster that day, so figures from different days
compare only loosely. The power-up bench is a make target outside CI, at about 600
CPU-seconds a corner for its deck.

Time left for the flow and release work, by estimate: a fault reruns its bench at every corner
after every other check, side by side, so the fault on a model row adds about the longest
model corner run at the end of CI (9 minutes at today's speed, 15 to 20 on a slower day), and
the flow bench runs among the others (its own CPU is not measured yet). On the 58 minutes of
the run on c7d880b that came to 75 to 80 minutes, on or over the 75 allowed, so the loop
benches must still start earlier or the block benches cost less before the faults land.

Earlier ledgers
~~~~~~~~~~~~~~~

CPU seconds of each CI bench at each corner in the sign-off run on commit c7d880b
(2026-12-21, before the resets of design review V4, .ci/run on a clean clone with an empty
HOME, 8 cores), as each bench prints it (bench_cpu_s), the benches run as in the ledger above.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - lines
     - 981
     - 976
     - 1,059
   * - quad
     - 712
     - 649
     - 775
   * - mismatch (tt only)
     - 1,600
     -
     -
   * - noise (ss only)
     -
     - 477
     -
   * - model
     - 856
     - 758
     - 865
   * - loop (whole bench)
     - 3,700
     - 3,023
     - 3,596
   * - loop: first half, second half of the settled run
     - 1,939, 1,376
     - 1,497, 1,196
     - 1,190, 2,001
   * - logic (once, not printed; 13 in the run on ec84adb)
     - 13
     -
     -

The benches add up to 20,040 CPU-seconds (334 CPU-minutes), and .ci/run took 58
minutes of wall time. A bench's CPU moves with the load on the machine: by hand, two benches
at a time, bench model took 668 / 748 / 808 CPU-seconds, in this run 856 /
758 / 865, and in the CI run before on a703056 (which
failed on the split) 1,021 / 968 / 1,087, over its 900. Its parts at
tt in that run: two passes 347 s, path runs 191 s, rtm latency deck 207 s, section and trim
votes 193 s, offset bench 76 s.

Time left for the flow and release work, by estimate: a fault reruns its bench at every corner
after every other check, side by side, so the fault on a model row adds about the longest
model corner run, 15 to 20 minutes of wall time at the end of CI, and the flow bench runs
among the others (its own CPU is not measured yet). With today's 58 minutes that comes to
about 75 to 80 minutes, on or over the 75 allowed. Before the faults land, the loop benches must
start earlier or the block benches must cost less: the loop's critical path is its preamble
(line, path, settling and offset runs, about 8 minutes) and the longer half (about 30 minutes
under load), and it starts only after about 15 minutes, when the first block benches end.

CPU seconds of each CI bench at each corner in the sign-off run on commit ec84adb
(2026-12-21, .ci/run on a clean clone with an empty HOME, 8 cores, seven benches side by
side, 40 minutes of wall time for the whole of .ci/run). Each bench's total was read from its
process and its children every 10 s, so it is low by up to 10 s. The parts are the CPU of
their ngspice runs as /usr/bin/time reports it.

.. list-table::
   :header-rows: 1

   * - bench, part
     - tt
     - ss
     - ff
   * - model (whole bench)
     - 3,338
     - 2,030
     - 2,132
   * - model: quadrature trim on transistors
     - 551
     - 475
     - 584
   * - model: rtm deck
     - 403
     - 378
     - 411
   * - model: offset bench
     - 111
     - 94
     - 101
   * - model: random jitter estimate (ss only)
     -
     - 187
     -
   * - model: mismatch, two seeds (tt only)
     - 1,327
     -
     -
   * - model: the rest (line runs at four frequencies, three path runs, the model), by
       difference
     - 946
     - 896
     - 1,036
   * - loop (whole bench)
     - 1,044
     - 932
     - 1,074
   * - loop: 12-cycle transistor run
     - 687
     - 622
     - 708
   * - logic (once, no corner)
     - 13
     -
     -

The benches add up to 10,564 CPU-seconds, 176.1 CPU-minutes, under the budget of 200. The
run before on a961b6e, with the 18-cycle transistor runs, took 12,102 CPU-seconds (201.7
CPU-minutes, loop 1,437 / 1,326 / 1,517 s) and 41 minutes. On a 2-core machine the benches
would take about 90 minutes of the 120 allowed, if their CPU there is what it is here.

The sign-off run on 56b72f2 took 11,998 CPU-seconds, 200.0 CPU-minutes, where the run before
that work took 138. What grew then: the mismatch seeds (1,320 s), the edge detector's new
samplers and the four-stage receiver in every core run (the 18-cycle run from 801 to 1,047 s
at tt), the jitter estimate at ss (201 s), and the trim and rtm runs, which began to report
CPU where they had reported wall time. Cuts tried since:

- A 2.5 ps step for the rtm bench was tried as a cut and dropped. At tt it halved the CPU (209
  against 409 CPU-seconds) with every check passed, the latencies within 0.002 cycles and the
  delays within 0.35 ps of the 1 ps run, but at ff the divider stopped dividing (`tclsh
  tcl/runbench.tcl benches/rtm.sp -corner ff` on the changed deck: the ckdiv period check
  failed at edges 2 to 9 and the glitch scan found no edge), so the deck keeps 1 ps. The same
  run exposed a hang in the bench: a failed edge search in the glitch scan kept its old value
  and the scan never ended. The scan now stops and fails the bench on a missing edge. Looser
  solver tolerances on the loop deck were measured too (Simulation cost) and save only 4 to
  7 % at tt; they were not taken.
- The short transistor run of bench `loop` now lasts 12 reference cycles instead of 18. The
  specification asks for ten cycles that show the right count and a correction of the right
  sign; 12 hold the first vote (cycle 4) and eight cycles of its correction. The first 12
  cycles of the 18-cycle runs of the sign-off run on a961b6e, read again with smd.loopcheck,
  give 0 miscounts and a step of -4 from 10.30 / 8.92 / 9.49 ps to 5.58 / 2.29 / 5.85 ps at
  tt / ss / ff, and 0.49 / 0.41 / 0.60 mW. The sign-off run on ec84adb gave exactly these
  figures, and bench loop fell from 1,437 / 1,326 / 1,517 to 1,044 / 932 / 1,074
  CPU-seconds (1,230 in all).

CPU of the split benches, measured by hand on the split branch (`signoff sim signoff/smd.toml
BENCH --corner C`, mismatch by `tclsh tcl/smd_bench.tcl mismatch -corner tt` with two
workers), two benches at a time while six other long runs held the machine. The totals are
/usr/bin/time's user and system seconds for the whole command. The same rtm latency deck took
148 and 198 CPU-seconds in two runs at tt, so these figures carry about 30 % of load noise.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - lines (four passes 536 s, path runs 101 s, whole rtm deck 205 s at tt)
     - 847
     - not run
     - not run
   * - quad (trim search 175 s in five runs, q_en = 0 runs 70 s at tt)
     - 500
     - not run
     - not run
   * - mismatch (two seeds 736 s)
     - 1,268
     -
     -
   * - noise (jitter estimate 89 s)
     -
     - 250
     -
   * - model
     - 668
     - 748
     - 808
   * - model: two passes
     - 187
     - 215
     - 251
   * - model: rtm latency deck
     - 198
     - 198
     - 168
   * - model: path runs, section, trim votes, offset bench
     - 273
     - 326
     - 381

Bench model stays under its 900 CPU-seconds at every corner, with the least margin at ff.
Split this way, the blocks cost more than the old bench model did, because lines, quad,
noise, mismatch and model each repeat the 4 GHz pass and the path runs (about 200 CPU-seconds
a bench). At tt the four block benches took 3,283 CPU-seconds against 3,338 for the old bench
model in the sign-off run on ec84adb.

Whole lock on transistors at tt
-------------------------------

`make loop-full CORNER=tt CYCLES=200` (by hand, 2026-12-20): the core, the real tree and
the logic in d_cosim, from the preset codes (10, 9) about 10 ps off lock, 50.5 ns
simulated in 6,116 s of CPU (121 s a simulated ns).

- The loop acquired as the behavioural run does: the error fell from 11.9 ps in steps of
  about 1.1 ps (one vote a divided-clock period), the fine code borrowed from the coarse
  code at cycle 84 ((10, 0) to (9, 9)), and the loop then tracked, dithering between
  f = 10 and 11 at c = 9, 24 cycles at each (three fresh votes a step). No cycle missed
  its tree-end edge. Mean error over the last 48 cycles: 1.81 ps (static_phase_error
  limit 4 ps), at 0.45 mW.
- The logic's lock flag was not raised by cycle 200: it needs six tracking steps with no
  carry, which take 144 cycles after the borrow at cycle 84, so lock comes at about cycle
  230 and its hold over a dither period at about 280. The run was too short; 300 cycles
  or more (about 2.5 hours) will show it. Until then DR2 on transistors is covered only
  up to the tracking dither.
- The dither sits between errors of +1.26 and +2.36 ps, not around zero: the detector
  decides "early" at +1.26 ps. The sense-amplifier detector's own offset is -0.19 ps,
  so most of the 1.8 ps lies between the pins and the detector: ck_r (pgen, edet, rtm and
  the detector's clock side) and ckfb (the detector's data side and three gate loads) are
  matched only by estimate, and ckin comes from the deck's source while fbin comes from
  the tree's last stage, with other edges. Not yet found; the next run should measure
  both receiver delays inside the loop deck.
- The bench script's loop-full mode read a figure under a wrong name after this run
  (static_error for static_phase_error_ps) and stopped before printing it; fixed, and
  the figures above were read again from the run's data with smd.loopcheck.

Logic repairs
-------------

Override released in standby (design review V9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim was restarted only when the sequencer left override, on the edge after the
override bit was cleared in the override state. A clear written in standby or during a
pass left the trim's search and history as they were before the override, so after the
exit pass the trim went on tracking from OVR_Q with up to two votes taken before the
override. From OVR_Q = -63 with two late votes kept, the first step took q_off to -64 and
set cal_fail, which stays until reset, and the trim then climbed by one step every three
votes. Lock came 216 ckdiv edges after stby fell, and STATUS read trim done all along,
because the history was kept as well.

The write that clears the override bit now restarts the trim search and clears its history
on the edge of the write, whatever the state, in the RTL and the model alike. The trim then
acquires from OVR_Q in steps of 4, and lock comes 26 edges after stby falls from -63 and 24
from +63. That time is the trim's travel at four codes an edge plus about nine edges for
the pass, the reversals and the lock window, so by estimate the limit of 30 edges holds
while the trim point lies within about 21 steps of 4 of OVR_Q.

NF beyond the quadrature decode (design review V10)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each quadrature section decodes step codes 0 to 10 (ten loads in its fine stage), but the
NF register took 1 to 16. From NF = 12 the step codes 11 and above add no delay, so the
section's delay stops rising inside every unit and the trim meets dead codes. The model's
section took every step code as a load, so neither the model nor the logic bench could
show it, and acquisition_10ps built plants with NF 7 and 14 by pairing the typical unit
with the slow and fast steps.

NF writes above 11 are now refused and leave the register as it was, as NF = 0 and 17
already were. The limit is one named constant in the RTL and the model, the model's
parameters refuse NF above 11, and the model's section adds no delay past step code 10, as
the cell does. Every corner has NF 10 or 11, so the loop itself is unchanged.
acquisition_10ps now gives each corner its own unit and step.

Standby register sequence
-------------------------

The sequence is written in Loop logic (section Standby register sequence) and run step by
step in two new logic bench cases, standby_register_sequence and
standby_override_sequence. standby_exit now checks lock within 30 ckdiv edges of stby
falling as well. Figures are from the logic bench on commit 585d5e7 (RTL in Icarus around
the model's core, typical-corner plant, noiseless): 21 cases, 0 failures, 0 unknown outputs
after reset.

Trim done read in override
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of standby_override_sequence, with its STATUS checks in override, missed:
STATUS read trim done in override, in standby with the override held and after the exit
pass, while q_off was OVR_Q. The trim's history was kept from before the override, and the
override loads q_off without a trim step, so the old window still read as settled. The
model had the same rule, so the edge-by-edge comparison agreed.

Every edge that loads the override codes now clears the trim's history (not its search),
in the RTL and the model alike. The release still restarts the search, so the kept votes
of override_cleared_in_standby_low and _high keep their meaning. A model test
(test_override_reads_trim_not_done_across_standby) fails without the repair.

Other failures met
~~~~~~~~~~~~~~~~~~

- The first draft of standby_register_sequence compared q_off after the exit with the
  value read before stby rose. The loop can still step on the edges before it sees
  stby_sync, so the case now takes q_off from QCODE read in standby.
- A check of the lines' codes one edge after the exit pass met the first acquisition step
  already loaded. The check is now made on the edge that takes the pass.
- `signoff run signoff/smd.toml --only faults` started a clean run of every spec row (the
  line benches were already in ngspice), because the faults check needs the clean result of
  the rows and --only faults does not supply it. That run was stopped after about a
  minute. The fault was checked instead in two runs of
  `signoff run signoff/smd.toml --only spec --items=logic_bench`: on this tree the row
  logic_bench passed with 0 failures, and on an exported copy with
  tests/faults/override_trim_clear_late.patch applied it failed with 4 (registers,
  override_cleared_in_standby_low and _high, standby_override_sequence), with the bench
  finishing its 21 cases. The faults check itself has not been run on this branch.

CPU ledger
~~~~~~~~~~

- Logic bench, about 17 whole or partial runs at 10 to 12.5 CPU-seconds: about 190.
- pytest of tests/, three runs of about 12 CPU-seconds: about 36.
- signoff spec runs of the logic bench row, clean and with the fault: about 24.
- The stopped faults run: two ngspice line runs of about 110 CPU-seconds each by the time
  they were stopped, about 250 in all (estimated from ps).

Planted circuit faults
----------------------

Two slips in the hand-written cells stand as [[fault]] entries, each a patch in
tests/faults/ that signoff applies to a copy.

- sapd_input_fin.patch gives the second inverter of the detector's d input one fin where
  its twin on the clk input has three. The feedback edge reaches the sense amplifier late,
  the offset bench in bench model measures the shifted decision point, and the model's
  relock settles that far from the input edge. It is aimed at the row relock_cycle350.
  Run by hand at tt on a patched copy of ea45594 (`tclsh tcl/smd_bench.tcl model -corner
  tt`, 589 CPU-seconds), the model's offset went from 0.267 to 3.418 ps and the relock
  error at cycle 350 to 3.7542 fine steps (limit 2). signoff's faults check on 7c9d03d
  then reran bench model at every corner with the patch: 3.7542, 3.7167 and 3.3051 steps
  at tt, ss and ff, at 597, 567 and 612 CPU-seconds.
- fine_load_index.patch wires load 5 of the fine stage to control l4. Code 5 then adds two
  loads and code 6 none, while the span from code 0 to 16 that bench lines judges is
  unchanged, so no sign-off row sees it. The fine stage's own check (`make check-fine`,
  tcl/fine_check.tcl) runs benches/fine.sp at tt, ss and ff side by side and requires
  every step within half a mean step of the mean. On ea45594 the worst step was 0.162,
  0.193 and 0.227 LSB from the mean at tt, ss and ff, and with the patch 1.033, 1.040 and
  1.050 LSB (a zero step after a double one). The check costs about 106 CPU-seconds a run,
  and the faults check runs it twice.

`signoff run signoff/smd.toml --only faults` ran both faults and then started a clean run
of every spec row under build/signoff/smd/faults/clean-spec, since --only leaves it without
the clean figures of the rows. That run was stopped: CI supplies those figures from the
whole run.

The CPU of these checks in CI: the model fault's three model runs, about 1,780 CPU-seconds,
and the fine check twice, about 210.

Logic flow
----------

The flow bench, its settings and its figures are in Logic flow, section Results. These
notes keep what was met while building it.

- The first run (40 % utilisation, density 0.60, timing repair at the ORFS defaults) took
  1,069 s of wall time and about 2,000 CPU-seconds (28 minutes of user time and 5 of
  system time). About eight minutes went to setup repair against a miss of twice the
  period, which no repair can close, and 6.5 minutes to detailed routing, which carried
  one violation through three iterations before clearing it. Utilisation 30 %, density
  0.50, TNS_END_PERCENT 5 and no repair after global routing brought the run to 564 s and
  1,001 CPU-seconds (906 user, 95 system) with the same slack within 0.04 ns.
- Setup is missed at both corners (-4.365 ns slow, -1.442 ns fast), from the RTL and not
  from the layout. The next-state path of smd_ctrl chains the four-step ring shifter,
  quadrature_code (a multiplication by NF and fifteen comparisons with multiples of NF)
  and the comparison of q_code_next with q_code that enables every code load, about 145
  cells at the slow corner. rtl/ is outside this work, so the rows flow_setup_slow and
  flow_setup_fast stay pending with their figures. Registering the codes before the
  quadrature decode, or keeping the multiples of NF in registers written with NF, would
  shorten the path.
- ORFS's router reported 0 violations, but drt::check_drc run afterwards on the same
  routed block (once, by hand, outside the bench) gave 55 Metal Spacing markers on M2 and
  M3, each a few nm across and each on a single net. ORFS's KLayout DRC of the merged GDS
  (`make drc` in the bench's build folder, run once by hand: 23 minutes and 1,506
  CPU-seconds on one core) flags no M2 spacing at all, so the 55 markers look like an
  artefact of running the checker outside the router. KLayout gives 195 markers of its
  own: 67 without a rule name, M1.S.6 (44), M4.S.5 (30), V1.S.4 (24), LIG spacing rules
  (14), V0.S.1 (5) and 11 others. The M4.S.5 markers are pairs of 1 nm edges. The bench
  counts the router's own report, as the row flow_routing names. The KLayout markers were
  judged later against gcd (section DRC of the routed logic).
- The layout fault was run with `signoff run signoff/smd.toml --only faults`. Its patched
  bench printed route_violations = 52 (with the same slack as the clean run within 0.4 ps)
  in 552 s of wall time, against 0 for the clean bench through `signoff sim`. The faults
  check itself ended in an error, because under --only it starts a clean run of every spec
  row to compare with, and that run (the transistor benches at eight jobs, the default)
  was stopped from outside (exit code 143) after 11 minutes, about when the fault's run
  ended, to keep the machine for the other work, so the catch is taken from the two runs above, and a whole
  sign-off run will confirm it. The whole --only faults run took 663 s of wall time and
  989 CPU-seconds, the stopped ngspice runs included. A later run must pass -j 2 to keep
  within the machine's share.
- signoff's --only takes groups, not benches, so the flow rows were run through `signoff
  sim signoff/smd.toml flow`: 603 s of wall time and 1,024 CPU-seconds on 616bc79, and
  543 s and 961 CPU-seconds on dee7dc3, and 520 s and 922 CPU-seconds on 4c0a743 (with the
  check_setup gate), with the same figures each time.

Standby on transistors
----------------------

Bench `model` runs one standby entry and exit on transistors at tt (doc/standby.rst): the
loop deck with a stby waveform, started tracking in lock, 24.25 reference cycles (6.06 ns)
at a 1 ps step. It prints the standby power row's figure and compares the exit's first
corrected tree-end edge with the model from the same start.

- The first start codes were the fine code nearest the detector's flip, (9, 9) at tt. The
  exit pass loads f = 8, one step away, so the corrected edge moved the tree end by 1.16 ps
  against the 1 ps that the first corrected edge rule allows among corrected edges. The
  deck now starts at the dither code farther from the centre, (9, 10), and the corrected
  edge moves the tree end by 2.35 ps on transistors (+0.66 to -1.69 ps).
- The power window first began half a cycle after the lines' last edge. At tt the last edge
  (fbin falling at 7.04 cycles) then left 7 whole cycles before stby fell, so the divider's
  bits did not each switch a whole number of periods. A quarter cycle gives 8 cycles, one
  ckdiv period: 0.0716 mW against 0.0714 mW over 7 cycles, and 0.069 to 0.074 mW in single
  cycles, following the divider's count.
- `signoff run --only` selects check groups (spec, models and the others), not benches, so
  bench model alone at its corners is run with `signoff sim signoff/smd.toml model`.
- The stby pulse is 12 reference cycles, shorter than the 16 that the logic needs to see
  it at every phase of ckdiv. The deck places it so that the ckdiv edge at cycle 12 sees
  `stby_sync` high, and smd.standby fails the run unless the logic is in standby (state 4)
  when stby falls. Four more cycles would cost about 90 CPU-seconds.
- The first activity count took every core node that crossed half the supply in the
  power window. At ss (125 C) it counted 79, fifteen of them inner stack nodes drifting
  once across half the supply under leakage, by 48 to 182 mV over the window. A node now
  counts only when it crosses twice or swings by half the supply: 64 at ss, and 63 at tt
  as before.
- The deck writes every vector to a binary raw file (11,091 vectors, 566 MB at tt) for the
  activity count. ngspice keeps them in memory during the run anyway.

CPU ledger: the standby deck took 544 CPU-seconds at tt in `signoff sim signoff/smd.toml
model -j 2` on commit 95844a1 (552 in the run by hand before it), 90 s a simulated ns, less
than the loop run's 117 to 137 because the lines are idle for half the run. Bench model took
1,122 CPU-seconds at tt, 546 at ss and 563 at ff in that run. At tt that is over the 900
that the section Sign-off sets for a bench that a planted fault reruns at every corner. The
standby deck runs at tt only, so the ss and ff corners keep their figure.
`make standby CORNER=ss` on commit 30ec3b3 took 568 CPU-seconds for the deck and 1,157 for
the whole target.

Setup closure of smd_ctrl
-------------------------

We restructured smd_ctrl for timing without changing what it computes, and replaced the
flat 700 ps port budgets with budgets taken from the core's timing contract (Logic flow,
section Constraints).

Structure
~~~~~~~~~

- The four late inputs (pd_late, qd_late, stby_sync, pass_done) now select the next state
  last. The sequence is written once inside a generate loop and elaborated sixteen times
  with the late inputs as constants, and the inputs pick one copy. Synthesis folds the
  constants, so most copies shrink to a few gates.
- Everything the copies share is worked out from the registers alone: both searches for
  either vote (smd_search now returns its outputs for a vote of 0 and of 1, and keeps its
  register names), the ring shifter for either fine vote, the trim clamp for either trim
  vote, the settled tests, and the quadrature code for each pair of votes.
- Each step of the ring shifter moves coarse * NF + fine by exactly one, and the shifter
  stops only at 0 and at 31 * NF + 16. The total after a step of 1, 2 or 4 is therefore a
  clamped sum of the total before it, and the quadrature decode no longer waits for the
  shifter or multiplies the shifted coarse code by NF. This holds for fine up to 16 and NF
  from 1 to 17, which covers every reachable state, and was checked exhaustively over that
  range against the stepwise shifter.
- The decode compares the total against k * NF - offset for k = 0 to 16, built beside the
  total, so no adder precedes the comparisons and the remainder needs no multiplication
  by the units. Whether the new code differs from q_code is found from one subtraction
  against the threshold of q_code's own units, so the load enable does not wait for the
  decode. c_code takes its multiple of NF from a table of all 32.
- The settled tests compare the new value with the five kept ones, and the spread of the
  kept ones is found from the registers.
- The codes (coarse, fine, f_th, q_code, q_off) are written on every edge. Their next
  value already equals the held one whenever no load happens, so only c_ld and upd keep
  the load enable. f_th stays equal to the thermometer of fine, as reset, every load and
  the cosim wrapper's presets keep it.

Every RTL change was run through the logic bench (21 cases, 0 failures, 0 unknown outputs
after reset), pytest (288 passed) and a compile of the cosim wrapper with Icarus. Each
commit was also run in lockstep with the RTL of 52c07cf in Icarus under random inputs
(register writes, standby, passes and both votes with drifting bias), comparing every
output and every register of the cosim state line on every edge: eleven runs of 200,000
edges in all, at least two for each commit, gave 0 mismatches. That testbench was not
kept in the repository.

Attempts
~~~~~~~~

Each attempt is one run of `bash flow/run.sh` (`make flow`). Slack is in ns, the worst
path is the worst setup path at the slow corner as the timing bench reports it, and its
depth counts the cells of its data path. Route violations were 0 and the derate 5.00 %
in every run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 9 9 9 30

   * - attempt
     - RTL and budgets
     - setup slow
     - setup fast
     - hold slow
     - hold fast
     - worst setup path at slow
   * - 1
     - commit 616bc79, 700 ps on every port
     - -4.365
     - -1.442
     - 0.038
     - 0.018
     - pd_late to the enable of c_ld, about 145 cells
   * - 2
     - RTL of 52c07cf, SDC of c466ed3 (port budgets)
     - -5.573
     - -2.659
     - -0.075
     - -0.059
     - pd_late to f_th[12], 137 cells
   * - 3
     - commit 3ec78b6 (sixteen copies), 700 ps on every port
     - -1.038
     - 0.191
     - 0.046
     - 0.019
     - nf[0] to upd, 68 cells
   * - 4
     - RTL of 3ec78b6, SDC of 54ba6c6
     - -1.792
     - -0.702
     - -0.103
     - -0.073
     - c_code[0] to upd, 46 cells
   * - 5
     - commit 54ba6c6 (decode against thresholds)
     - -1.417
     - -0.540
     - -0.079
     - -0.061
     - c_code[1] to c_ld, 39 cells
   * - 6
     - commit 6c210a8 (one subtraction for the load enable), hold repaired on its own
     - -1.168
     - -0.431
     - 0.055
     - 0.017
     - c_code[0] to q_code[2], 40 cells

Notes on the runs:

- Attempt 2 printed no slack, because that SDC's loop variable overwrote the timing
  script's corner variable. Its figures are read from the two timing logs of the run.
- The worst register-to-register path at the slow corner went from -3.78 ns (attempt 1,
  report after the tree) to -1.142 ns (attempt 4, nf[0] to upd, 66 cells), -0.628 ns
  (attempt 5, nf[3] to upd, 49 cells) and -0.501 ns (attempt 6, nf[1] to
  fine_history_valid[1], 59 cells). At the fast corner it has met since attempt 3
  (0.766 ns in attempt 6).
- The minimum input delay of -10 ps on stby_sync and pass_done left hold at -0.079 ns in
  attempt 5, because the joint repair after the tree adds no delay that costs setup slack
  while other setup paths fail. post_cts.tcl now repairs hold once more on its own, which
  met hold in attempt 6.
- Cells after synthesis: 3,707 (attempt 1), 5,646 (3), 7,188 (5), 8,601 (6). Wall time
  was 731 s, 735 s, 1,060 s and 1,381 s for attempts 3 to 6. Attempts 5 and 6 ran beside
  a second flow with a load average of about 13 on eight cores, and attempt 6 took
  2,354 CPU-seconds against 1,001 for attempt 1.

Attempt 6 by port group at the slow corner (worst slack in ps, setup then hold):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - group
     - setup
     - hold
     - fast corner setup
   * - pd_late, qd_late
     - -305
     - 1697
     - -106
   * - stby_sync
     - -527
     - 235
     - -133
   * - pass_done
     - -514
     - 241
     - -141
   * - c_code, c_ovf
     - -1168
     - 69
     - -431
   * - rstn (recovery, removal)
     - 503
     - 56
     - 606
   * - register port
     - 184
     - 55
     - 374
   * - upd, meas_req, q_en, q_trim
     - -158
     -
     - 6
   * - run_req
     - -225
     -
     - -92
   * - c_ld, c_set, f_th, q_code
     - 3
     -
     - 210

Open points:

- c_code is used on the edge that takes a pass, through the table of multiples, the
  quadrature decode and the load enable. edet can load it as little as about 0.31 ns
  before that edge (a pass started from standby can end at any phase of ckdiv), and the
  path needs about 1.5 ns at the slow corner. The logic cannot close this without taking
  the pass one edge later, which changes its function.
- pd_late and qd_late leave the core 0.48 T (120 ps) before the edge. Synthesis does not
  keep the copy select at the end of the path (the worst goes through the accept logic to
  trim_history_valid), so they miss by 0.31 ns. stby_sync and pass_done move one
  reference cycle before the edge and miss by about 0.52 ns.
- upd and meas_req must reach rtm's synchronisers by the next rise of ck_r, and run_req
  by the next fall. The tree's latency (about 0.12 ns at the slow corner) and the flop's
  clock-to-output leave them 0.16 ns and 0.22 ns short. run_req is held at 1 after the
  first edge, so a late first rise only starts the run one reference cycle later, but no
  exception states that.
- The flow no longer keeps its wall time under 15 minutes on this machine's load, and the
  cell count more than doubled. Folding stby_sync and pass_done into fewer copies would
  shrink the block.

DRC of the routed logic
-----------------------

`make drc` on the configuration of 050e243 gave 235 KLayout markers on our block against 41
on gcd through the stock flow. The counts and the judgement of every class are in Logic
flow, section DRC. Three of the rules that gcd lacks (M1.S.6, M1.S.4-5 and GATE.ACTIVE.S.4)
could be mended in flow/config.mk.

- Cause of M1.S.6 (36 markers) and M1.S.4-5 (2): every marker sat on a VIA12 that the
  router had put on a pin of OAI21x1, AOI21x1 or AO31x2, at two or three fixed spots of
  each cell. In OAI21x1, in the cell's own coordinates, the lower stub of Y spans 27 to
  45 nm and the M2 track runs at 45 nm, so the via lands on the stub's edge and its M1 pad
  (18 by 22 nm) reaches 11 nm past it. The pad's corner is then 19.3 nm from the corner
  of pin B, under the 20 nm of M1.S.6. The tech LEF has no M1 corner spacing, so the
  router takes that access as clean. gcd maps one AOI21x1 and none of the other two
  cells, so its run cannot show the class.
- Cause of GATE.ACTIVE.S.4 (2): AO211x2's own layout, once per orientation.
- Fix: DONT_USE_CELLS keeps the four cells out of the mapping. The platform assigns that
  list after the design's configuration is read, so flow/config.mk gives the whole list
  with override, the platform's entries first. The platform already keeps out the xp
  sizes of OAI21 and AOI21, so synthesis builds those functions from other cells.

Each attempt below is one run of the flow bench (`bash flow/run.sh`). Attempts 1 and 2 ran
on two cores beside the KLayout run of attempt 0, and attempt 3 is the bench on ebcf50d on
three cores. Route violations were 0 and the derate 5.00 % in every run. The bench of
attempt 0 was not run again here; its figures are the run recorded in Output budget at the
core's capture.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 8 8 8 8 8 18

   * - attempt
     - cells kept out
     - cells, synthesis
     - cells, routed
     - setup slow
     - hold slow
     - setup fast
     - hold fast
     - DRC
   * - 0
     - none (050e243)
     - 4,414
     - 4,988
     - 0.0264
     - 0.0536
     - 0.1814
     - 0.0160
     - 235 markers, 2 in GATE.ACTIVE.S.4, 38 in M1.S.6 and M1.S.4-5
   * - 1
     - OAI21x1, AOI21x1, AO31x2
     - 4,560
     - 5,194
     - 0.0093
     - 0.0365
     - 0.1716
     - 0.0169
     - not run (the next attempt overwrote the routed block before its GDS was written)
   * - 2
     - OAI21x1, AOI21x1, AO31x2, AO211x2
     - 4,563
     - 5,345
     - 0.0241
     - 0.0377
     - 0.1818
     - 0.0195
     - cut-down deck: none in M1.S.6, M1.S.4-5 or GATE.ACTIVE.S.4
   * - 3
     - as attempt 2 (ebcf50d)
     - 4,563
     - 5,345
     - 0.0241
     - 0.0377
     - 0.1818
     - 0.0195
     - `make drc`: 204 markers, none in M1.S.6, M1.S.4-5 or GATE.ACTIVE.S.4

The cut-down deck was a copy of the platform's deck run by hand on one thread, holding
only the layer definitions and the GATE, LIG, V0 and M1 sections, V1's spacing rules,
M4.S.3 and M4.S.5 (288 s on attempt 2's GDS). Attempts 1 and 2 took 616 s and 655 s of
wall time and 1,087 and 1,172 CPU-seconds, and attempt 3 took 555 s and 1,275
CPU-seconds. Slow-corner setup fell to 9.3 ps in attempt 1 and came back to 24.1 ps in
attempt 2, where the worst path runs from state[0] to upd's flop. A change of mapping moves
that margin by a large part of its size, so each one must pass the bench before it is kept.

The run on ebcf50d showed one class that the run on 050e243 did not: M4.S.4 (2), where a
signal's M4 end comes within 40 nm of the M4 pad of a power via stack on the adjacent
track. It belongs with M4.S.3 and M4.S.5 and is listed with them.

Release run
-----------

`signoff run signoff/smd.toml --release` ran once, on a clean clone of commit 3869ee5 with
../shared beside it and an empty HOME (2026-12-22, 98 minutes of wall time and 337
CPU-minutes; .ci/run of commit 8803726 ran beside it for its last 40 minutes). It ended
SIGNOFF FAIL, as a release must while any row is open: spec passed 22 of 24 items, and the
two misses were the pending rows flow_setup_slow (-4.3815 ns) and flow_setup_fast
(-1.457 ns) of the RTL and SDC of that commit, before the setup closure work. The faults
check passed 4 of 4:

- fault_circuit_model: relock_cycle350 went to 3.7542, 3.7167 and 3.3051 fine steps at tt,
  ss and ff (limit 2).
- fault_circuit: tcl/fine_check.tcl exited with 1 and printed "fine step out of the DNL
  window".
- fault_logic: logic_bench counted 4 failures.
- fault_layout: flow_routing counted 22 violations.

Every other row passed at every corner in that run. The run was not repeated on the later
commits.

- The first CI run after the setup closure merge (.ci/run of commit 8803726, with the
  release run beside it for its first 40 minutes) stopped the flow bench at its 30-minute
  limit in the [[bench]] entry: the restructured logic has 8,601 cells after synthesis
  against 3,707, and the flow ran on two threads among eight busy ngspice runs. The run was
  stopped by hand once the bench had failed. The flow now runs on four threads
  (FLOW_CORES) and the bench's limit is 60 minutes.

Retiming contract with the logic
--------------------------------

rtm now latches the two votes earlier in the divided period and takes upd, meas_req and
run_req on one rise of ck_r only, so that the logic gets 2.5 T for pd_late, 1.5 T for
qd_late and 2 T - 40 ps for upd, meas_req and run_req (flow/smd_ctrl.sdc). Counts are
numbered as in the SDC: ckdiv rises on R0, which starts count 4, and R2 starts count 6.

- xpc is open while ck is high in count 1 and closes on that fall, on a gate of its own
  (gp, gpb: ck, m0, q1 and q2 in a four-high stack). xqc does the same in count 2 on gq,
  gqb (ck, m0b, m1 and q2). The masters already show the next count when the rise that
  ends the gate's count arrives, and q1 and q2 do not move on the rises at which the masters
  select the gate's count, so neither gate pulses at a rising edge. m0b is a new inverter.
  The count-3 gate (g, gb) is gone, since nothing else used it.
- load is high from the rise that starts count 5 to the fall in count 6 and during reset
  (an AOI of b2, q1 and b0, of m2, m1 and m0b, and of rst, then an inverter). The flop
  outputs select count 5 and move only while ck is high, when every master is closed. The
  masters select count 6 from the fall in count 5 and keep load high across R2. upd, meas_req and run_req each enter one rtm_ffc
  through a hold multiplexer of two transmission gates, so each is taken on R2 only: xl
  replaces xl1 and xl2, xm1 now drives r2 and xm2 is gone, and xrq is new in front of the
  inverter into xrun. xl and xm1 keep their clear. xrq has none because it loads during
  reset, so run follows run_req from the first fall after reset, as before.
- ldt still moves on R2, so the code latency stays 3 cycles, and a pass still starts on the
  fall in count 6. run now moves on that same fall (xrun still takes reqb on every fall),
  2.5 cycles after the ckdiv edge that launched run_req against 0.5 before: 2 cycles later.
- rtm went from 328 to 350 devices.
- The first version took load from the masters alone (count 6, from the fall in count 5).
  It passed both decks at every corner, but with every wire load doubled at ss the masters
  moved about 35 ps after ck fell and load rose only about 35 ps before ck rose again, too
  late for the multiplexer and the master: ldt never moved (benches/rtm.sp through tcl/runbench.tcl with
  -wire 0.3f) and benches/rtm_setup.sp saw no request taken at all.
- During reset the divider holds count 0 and its masters count 1, so xpc follows pdi on
  every high phase of ck until reset ends. The logic is in reset then.

The benches follow the new counts. In benches/rtm.sp each request and the run_req drop
come 0.3 tck or 1.8 tck after a source edge that makes ckdiv (about 20 ps and 400 ps after
ckdiv), the standby plan moved 8 cycles later to make room for the second pass, and the
run is 113 cycles long. The capture checks require each latch output to stay on the value
taken at its own closing fall from 0.4 cycle after that fall to the next opening 7.5 cycles
later, and each gate to stay below 10 % of the supply over the same span. In
benches/rtm_latency.sp the logic's stand-ins move upd 400 ps after one ckdiv edge and 20 ps
after the next, and raise meas_req 400 ps and 20 ps after an edge. The line code deck runs
three periods longer (9.5 periods after reset), because its pass now waits for the second
rise after ckdiv, and ckdiv first rises on the third or fourth rise after reset, depending
on the phase of ck at the release.

Results, from benches/rtm.sp and benches/rtm_latency.sp run as bench::deck runs them (the
levels included), at each corner, with the final cell (load enable from count 5 and count 6):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - rtm checks missed (rtm.sp, rtm_latency.sp)
     - 0, 0
     - 0, 0
     - 0, 0
   * - ckdiv glitch (% of supply)
     - 0.091
     - 0.159
     - 0.072
   * - gate glitch, gp and gq (% of supply)
     - 1.56
     - 1.28
     - 1.79
   * - ck_r fall closing xpc to ckdiv rise (ps)
     - 660.4
     - 673.8
     - 651.8
   * - ck_r fall closing xqc to ckdiv rise (ps)
     - 410.4
     - 423.8
     - 401.8
   * - gp, gq at 50 % to ckdiv rise (ps)
     - 634.5, 384.6
     - 637.9, 387.9
     - 632.3, 382.4
   * - code latency (cycles), 400 ps and 20 ps upd
     - 3
     - 3
     - 3
   * - ckdiv edge to pass, 400 ps and 20 ps meas_req (cycles, least and most)
     - 2.497, 2.499
     - 2.498, 2.500
     - 2.496, 2.498
   * - ckdiv edge to run, drop and return (cycles)
     - 2.503, 2.490
     - 2.504, 2.489
     - 2.503, 2.491
   * - stby to pass (cycles, least and most)
     - 1.70 to 2.59
     - 1.77 to 2.65
     - 1.66 to 2.54
   * - upd at rtm to the master closing on R2 (ps)
     - 60.2
     - 49.3
     - 67.0
   * - load rise to the master closing on R2 (ps)
     - 201.8
     - 182.2
     - 214.3
   * - hold margin at a rise (s1 into xs2) and a fall (ps)
     - 11.0, 12.9
     - 16.0, 17.9
     - 7.5, 9.6
   * - power in standby, running (uW)
     - 21.8, 21.0
     - 19.5, 18.7
     - 26.1, 25.2
   * - CPU-seconds (rtm.sp, rtm_latency.sp)
     - 172, 142
     - 179, 147
     - 174, 149

The late upd reaches rtm's pin 418 ps after ckdiv at tt (the stand-in's 400 ps, the bridge
and the lbuf), which is R0 + 458 ps at tt and R0 + 475 ps at ss, later than the contract's
2 T - 40 ps, and it is still taken on R2 with the margins above. The rise hold margin now
comes from the standby chain, since the ldt chain has one flop. Before the change the same
decks gave 0 misses, a 0.121 % glitch, a 38.8 ps ckdiv delay (now 40.2 ps, ck drives a
second gate stack) and 20.2 uW and 19.2 uW at tt, in 156 s and 119 s. Between the first load
enable and the final one the closing times, latencies and upd's setup moved by less than
0.05 ps or 0.002 cycles, and the power rose by about 0.6 uW.

The window of each latch's input was swept with benches/rtm_window.sp (run by hand with
tcl/runbench.tcl and -param wstart, wstep), one data edge per divided period, rising and
falling in turn. A decision is taken when it crosses rtm's input up to the setup edge, and
is kept, with the output moving less than 10 % of the supply, when it crosses after the
hold edge. Both are given after the closing fall of ck_r, each the worse of the two
polarities:

.. list-table::
   :header-rows: 1

   * - latch
     - tt setup, hold edge (ps)
     - ss setup, hold edge (ps)
   * - xpc
     - 11.8, 22.4
     - 16.7, 29.0
   * - xqc
     - 11.8, 22.4
     - 16.7, 29.0

These runs had the first load enable, which does not touch the gates or the latches. The
sweep steps by 2.4 ps (tt) and 2.8 ps (ss) for each polarity, so each edge is known to
that step. Rising decisions are sampled 4 to 7 ps earlier than falling ones. The runs took
246 (tt) and 253 (ss) CPU-seconds.

The requests' own setup was swept with benches/rtm_setup.sp (run by hand with -param
ustart, ustep): upd, meas_req and run_req move together, each through its own driver, 3 ps
later in each divided period, and each must be held by ldt, r2 or rq half a cycle after R2.
At ss the three were taken up to 2.2 ps before the rise of ck_r at rtm's input and missed
0.9 ps after it (168 CPU-seconds), so rtm needs a request by about R0 + 2 T, and the
contract's 2 T - 40 ps leaves it about 38 ps. With every wire load doubled at ss the sweep
took all three up to its last step, 14.3 ps before that rise (175 CPU-seconds).

Open points:

- smd/model.py still takes both votes on the fall before ckdiv and run_req on the next
  fall, so the phase-domain model now sees votes 2 and 1 reference cycles fresher than rtm
  gives, and run 2 cycles early. The loop, model and lines benches were not rerun.
- benches/rtm.sp with every wire load doubled at ss (tcl/runbench.tcl -wire 0.3f, 169
  CPU-seconds) misses one check: ldt moves 111.9 ps after ck_r, outside the deck's 0.35 tck
  window, against 78.3 ps for the old cell in the same run (142 CPU-seconds). The code
  latency stays 3 there. With the doubled wire ckdiv lags the source by 94 ps, so the
  stand-in's 400 ps puts upd at rtm 11 ps before R2, 29 ps past the contract, and the flop's
  clock-to-output stretches near its setup edge. The deck was not rerun with upd inside
  the contract at that load, and the wire study (`make wire-study`) was not run.
- The line code deck (9.5 periods, first load enable) loads the same codes as the last
  sign-off run: 9 at 4 GHz and tt (front 8.915 units against 8.918 from the old deck, 124
  CPU-seconds against 80), 3 at ss (113 s), 16 at ff (128 s) and 16 at 3 GHz and tt
  (137 s). Each decision window holds the fitted decision delay of that corner. 3.5 and
  3.7 GHz were not run, nor was bench lines as a whole.

Contract change and the lean logic
----------------------------------

The setup closure attempts above showed that the old contract left the logic a fraction of
a reference cycle for the votes, the pass and the codes. We changed the contract in rtm, the
logic and the model together, so that the logic computes register to register over a whole
ckdiv period.

Contract
~~~~~~~~

- Votes: xpc closes in count 1 and xqc in count 2 (Retiming contract with the logic). Both
  votes of edge n come from the pulse of cycle n - 4, whose codes were set on edge n - 8, so
  both are fresh. The model latches the main decision in cycle n - pd_capture (3) and the
  trim decision in cycle n - qd_capture (2).
- Trim timing in the model: Core.cycle used to hand the trim decision judged by the pm of
  p0(k + 1) to the capture of cycle k + 1, one pulse fresher than the cells, where that pm
  fires 135 to 180 ps after ck_r against the latch's close near 125 to 140 ps. It now keys
  the trim decision of p0(k) to cycle k + 2, and a model test (test_vote_capture_cycles)
  pins both captures. In the noiseless model the change moves no figure, since the codes
  are held between edges.
- upd and meas_req: one flop each in rtm, loading only on the second rise, so ldt still
  moves on R2 and the code latency stays 3 cycles (rtm latency bench, upd driven at 400 ps
  and 20 ps after ckdiv).
- run_req was first taken the same way (flop xrq). run then started only at the first
  falling edge after the second rise of the first ckdiv period after reset, about five
  cycles later than before, while the model and the transistor decks start the lines at the
  first fall after reset. The standby deck at tt (`make standby CORNER=tt`) failed on it:
  stby rises at cycle 4, before the lines had run, so run never fell. xrq is gone and xrun
  takes run_req on every fall as before. The logic raises run_req once, on its first edge
  after reset, and never drops it outside reset, so the SDC states a false path to it.
- pass_done, c_code, c_ovf and stby_sync are taken into port registers and acted on one edge
  later. After its own request the logic reads the pass from the second edge on (the port
  register of the request edge holds the previous pass's pass_done). After a standby exit the
  edge after the one that leaves STANDBY is valid, since stby_sync passes through the same
  register. START waits one edge for the port registers to fill.
- stby_sync and pass_done move on any rise of ck_r in the old rtm, the one that makes ckdiv
  included. With a register at the port the flow needed about 270 ps of hold buffers at the
  fast corner, which cost 140 ps of setup at the slow one (-0.140 ns on stby_port and
  pass_port). rtm now puts each through a flop that holds on that rise (keep, xso, xdo), so
  both move between the next rise and one cycle before the following edge. The model
  already counts a change on that rise as seen at the next edge.
- The output budgets keep 60 ps for ckdiv's lag behind ck_r (40 to 55 ps in the rtm bench)
  and the capturing flop, in place of 40 ps.

Figures from the model at tests/cases/plant_tt.txt (`python3 -m smd.model all`), old
contract against new: cold lock 80 against 96 cycles, relock error at cycle 8 0.67381 units
and at cycle 350 2.10207 steps in both, settling of the 10 ps step 186 against 194 cycles.
Relock at cycle 8 does not move, because the core loads its own c and f = 8 on a pass. The
logic bench (21 cases, 0 failures, 0 unknown outputs after reset) had its standby bounds
moved by one edge: STATUS reads standby by edge 3, measure by edge 3, the exit pass taken by
edge 4; lock still by edge 30 (29 at the worst drift).

Lean logic
~~~~~~~~~~

With the pass and standby inputs registered, the sixteen copies of the sequence went. The
sequence is decided from registers, and the two votes pick among results worked out for
either value of each: the searches, the ring shift and the trim clamp for each vote, and
the quadrature code for each pair.

- Quadrature code: one decoder for each trim vote (multiply by NF, add, restoring division
  by NF), the first also decoding the codes that a pass or an override loads. The fine
  vote moves a quarter of the total by -1, 0 or +1, so each decoder gives the codes of all
  three moves and the pair picks one.
- Ring shift in closed form (as many carries as the overshoot needs, no more than c has
  room for), the settled tests against the kept range, and the settled flags of both
  windows kept in flops (trim_done is now a flop, which took the read-back path off the
  history's min and max).
- Checked by the logic bench on every commit, and by an Icarus testbench, not kept in the
  repository, that set random registers (NF 1 to 11, every c and f, q_off biased to its
  ends, every search state) and compared each pair's code with the reference decode and the
  ring shift with the stepwise one: 1,050,000 checks and more on each version, 0 errors.

Attempts at setup and size (each a `bash flow/run.sh` on four threads; cells after
synthesis from the flow's synth_stat; setup and hold in ns):

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 9 9 9 18

   * - attempt
     - change
     - cells
     - setup slow
     - setup fast
     - hold slow, fast
     - worst path at slow
   * - 7
     - old RTL, new SDC, LVT cells, repair settings of attempt 6
     - 8,599
     - -0.788
     - -0.304
     - 0.051, 0.017
     -
   * - 8
     - port registers, four vote pairs, one decoder and one restoring division per trim vote, ripple adders
     - 4,392
     - -1.794
     - -0.368
     - 0.043, 0.018
     - reg_we through the decoder's input select to upd
   * - 9
     - the override entry decided from registers alone, Brent-Kung adders (ADDER_MAP_FILE empty)
     - 4,637
     - -0.172
     - 0.033
     - 0.042, 0.020
     - trim_history to reg_rdata through trim_done; stby_port -0.082
   * - 10
     - settled flags in flops
     - 4,292
     - -0.140
     - 0.002
     - 0.041, 0.018
     - stby_port and pass_port behind 270 ps of hold buffers; state to c_ld -0.012
   * - 11
     - the trim vote's offset added once, stby_sync and pass_done retimed in rtm (SDC)
     - 4,414
     - 0.059
     - 0.188
     - 0.047, 0.016
     - state through the decoder to upd
   * - 12
     - output budgets keep 60 ps for ckdiv's lag and the capture, in place of 40
     - 4,414
     - 0.046
     - 0.186
     - 0.049, 0.018
     - state through the decoder to upd

Attempts 11 and 12 meet setup and hold at both corners with ORFS's default repair settings
(about 410 s of wall time and 1,110 CPU-seconds each). The block stays above the 4,000 cells aimed at: 4,414
after synthesis. Ripple adders gave about 250 fewer cells (4,392 in attempt 8 against
4,637 in attempt 9), but with them the worst register-to-register path of attempt 8 (state
to upd through the decoder) missed by 1.142 ns at the slow corner. Attempts at size,
with yosys's generic gates counted on the same RTL (ORFS's mapped count in brackets where
run): wrapping the quadrature steps by iteration 5,824 (5,736), the trim's wraps per vote and
a quarter step per pair 4,785 (4,969), the codes of a quarter step either way per trim vote
4,320 (4,373), one division per trim vote in place of the wraps 3,951 (4,392). ABC's area
script (ABC_AREA) gave 4,522 against 4,392 cells, so it stays at ORFS's default.

The final rtm (stby_sync and pass_done retimed, run_req back on xrun) was run through its
two decks by hand (`tclsh` on the decks as bench::deck runs them): rtm.sp 0 misses at tt,
ss and ff (ckdiv glitch 0.150, 0.160 and 0.061 %; 180, 182 and 187 CPU-seconds), and
rtm_latency.sp 0 misses with the code latency 3 cycles at every corner and the standby exit
to pass from 1.70 to 2.59 (tt), 1.77 to 2.65 (ss) and 1.66 to 2.55 cycles (ff) (145, 143 and
142 CPU-seconds). The rtm bench now judges the pass and standby timing on the internal done
and ss, and checks that each retimed output follows within 0.3 to 2.35 cycles and never
moves within half a cycle after a ckdiv rise.

`make powerup` at ff and ss (40 cycles, on the rtm with run_req through xrq, before it was
taken out) passed: one pass at cycle 13 with the line code deck's code (16 and 3), two upd
and two ldt toggles, the first load at cycle 29, and the core's codes equal to the logic's
at the end ((16, 12, 58) and (3, 12, 7)), in 1,021 and 883 CPU-seconds. The layout fault on
the final flow (`bash flow/run.sh` on a patched copy) ended with 60 route violations.
Leakage of the synthesised logic at the typical corner: 3.97 uW with LVT cells and
0.41 uW with RVT cells (Logic flow, Results).

Sign-off run of the new contract
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.ci/run on a clean clone of 8f19cc5 with an empty HOME (2026-12-22) ended SIGNOFF FAIL with
exit 2 after 5,076 s. A release run of the same commit on a second clean clone ran beside it
for its first 28 minutes and was then stopped, so the wall time is longer than the CI run
alone would take and no release run is recorded for this commit. pytest passed 303 tests.

- Met: the logic bench (0 failures, 21 cases, 0 unknown outputs), every flow row (0 route
  violations, setup 0.046 and 0.186 ns, hold 0.049 and 0.018 ns, derate 5 %, 4,956 cells
  routed, 721 s of flow wall time and 1,451 CPU-seconds), the line, quadrature, mismatch
  and noise rows, the model rows at ss and ff (relock error at cycle 8 0.731 and 0.580
  units, at cycle 350 0.780 and 0.868 steps, cold lock 120 and 120 cycles), power in lock
  0.498 mW at tt, and loop_lock at tt and ss. fault_circuit and fault_layout were caught.
- Bench model at tt stopped in its standby deck: with stby_sync in a port register the
  logic enters standby one edge later, and the deck's 12 cycles of stby ended before it did
  (the logic in state 3 when stby fell). The check that run falls after stby_sync also no
  longer holds, since run falls from rtm's own ss while stby_sync waits in its output flop.
  The deck now holds stby for 20 cycles and the check takes run against stby alone.
  `signoff sim signoff/smd.toml model --corner tt` on the mended tree then met every model
  row at tt: relock error 0.795 units at cycle 8 and 1.042 steps at cycle 350, cold lock
  104 cycles, standby power 0.0751 mW. Its failure had also left fault_circuit_model with
  nothing to catch.
- fault_logic: its patch no longer applied, since trim_done became a flop after the patch
  was made. Remade; the logic bench on a patched copy counts 4 failures.
- Bench loop: the settled run's halves joined at ss (static phase error 0.072 ps,
  model_settle and model_code 0.00 %) but not at tt and ff, and loop_lock read 0 at ff. The
  transistor logic's first vote, on the deck's first ckdiv edge after reset, stepped up (f
  9 to 13 at tt, 12 to 16 at ff) where the model's first vote steps down. xpc now closes in
  count 1, which falls inside the counts that the divider runs through before its first
  ckdiv edge, before any pulse has reached the detector, so that vote carries a decision
  from no pulse. The count-3 latch of the old rtm closed a cycle before the edge. The deck
  and the model's preset loop must start voting on the second ckdiv edge. Not mended in this
  work: the four rows stand in signoff/pending with these figures.

CPU of the run's benches (bench_cpu_s, tt, ss, ff): lines 858, 822, 869; quad 487, 437,
502; mismatch 1,056 (tt); noise 319 (ss); model 641 and 701 at ss and ff (tt stopped);
loop 3,070, 2,425, 2,876; flow 1,451. The linecode decks run 9.5 periods now against 6.5,
and the loop decks' halves cost 2,778 (tt) and 2,590 (ff) CPU-seconds.

Held first edge of the preset decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure: in the sign-off run on 8f19cc5 the settled run's halves did not join at tt and ff,
and loop_lock read 0 at ff. Cause: every deck that starts the logic from its preset or from a
state line releases reset 0.5 ns into the run, and rtm's divider makes its first ckdiv edge
about 0.7 ns later (1,187 ps at tt), while the first pulse reaches the tree end at 1,144 ps.
Since the contract change xpc closes in count 1, 2.5 T before the edge, so the decision that
edge takes is the main detector's rest state, early, and no vote at all (pd_late low from
440 ps to 2,436 ps at tt). The logic stepped f up by 4 (9 to 13 at tt, 12 to 16 at ff) where
the model's first vote, taken from the preset's own error, steps down. The product never
votes on that edge: after reset the logic starts a pass. The second half of a split run
started the same way, so its first vote was stale as well; at ss it happened to agree with
the model's.

Fix: the d_cosim wrapper holds the first ckdiv edge after reset from the logic whenever it
starts from its preset or a state line (the power-up bench, which starts from reset, sees
every edge), and the model's preset loop holds the same edge (PRESET_HELD_EDGES = 1), so the
first vote falls on the second edge in both, from a pulse with the preset codes. The split
run's second half now starts one ckdiv period before the first half's split edge, with the
state after the vote before it, and its first vote is the model's vote at the split; the join
skips its first second_lead cycles. The replay feeds one line of votes an edge, the held
edge's line read and not taken. The standby deck and the forced-carry runs start from a
state line and the preset and hold the edge too; the carry runs' default length went from 15
to 23 cycles to keep their first vote. The cosimulation check (tclsh tb/run.tcl cosim) now
also checks that the held edge moves nothing: 0 mismatches.

The held edge adds a ckdiv period (8 cycles, 2 ns) to each half. To keep the bench's wall
time, the model's plan now also takes the split before the dither entry where that shortens
the longer half (any vote before the entry lies clear of the flip), and gives both halves'
lengths to the bench. In bench model the 3.7 GHz line run, the offset bench and the rtm
latency deck run as jobs in tclsh processes of their own beside the 4 GHz line run and the
path runs, and bench loop runs its offset bench beside its line and path runs.

Runs after the fix, each bench alone at one corner with `signoff sim signoff/smd.toml BENCH
--corner C --out DIR` on commit 363c1e5 (loop at tt, ss and ff and model at tt side by
side, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - split vote (entry vote)
     - 6 (7)
     - 5 (6)
     - 4 (6)
   * - halves, reference cycles
     - 54, 52
     - 46, 52
     - 38, 60
   * - halves, CPU-seconds
     - 1,340, 1,324
     - 1,040, 1,159
     - 1,024, 1,560
   * - first code change, cycle
     - 12
     - 12
     - 12
   * - static phase error, ps
     - 0.058
     - 0.073
     - 0.511
   * - settle cycles, transistors and model
     - 40, 40
     - 32, 32
     - 40, 32
   * - model_settle, model_code, %
     - 0, 0
     - 0, 0
     - 20, 8
   * - loop_lock
     - 1
     - 1
     - 1
   * - power in lock, mW
     - 0.4902
     - 0.4113
     - 0.6030
   * - bench loop, CPU-seconds (wall, four benches side by side)
     - 2,935 (26.0 min)
     - 2,446 (22.7 min)
     - 2,853 (29.6 min)

model_settle at ff reads 20 % against a limit of at most 20 %, met with no margin: the
transistors settle in 40 cycles and the model in 32, one tracking vote (8 cycles) apart, as
in the sign-off run on c12e74e. At ff the model's split is cut at vote 4, which lies within
0.4 ps of the flip, so the second half meets it on its own. Bench model at tt in the same
batch met its rows as before (relock error 0.795 units at cycle 8 and 1.0422 steps at cycle
350, cold lock 104 cycles, standby power 0.0751 mW; the standby deck's first corrected edge
after the exit 5.4936 cycles after stby falls against the model's 5.4926), with 1,330
CPU-seconds and 18.9 minutes of wall time among the loop benches, the standby deck 693 of them.

Sign-off run of the held first edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.ci/run on a clean clone of 2a1f126 with an empty HOME (2026-12-22, nothing else running)
ended SIGNOFF PASS, exit 0 after 4,127 s: pytest 305 passed, the spec check 24 of 24 rows
in 2,919 s, the faults check 4 of 4 caught in 1,192 s (fault_circuit_model by
relock_cycle350 failing at every corner, 3.305 to 4.077 fine steps against at most 2;
fault_circuit by the fine stage check's DNL message; fault_logic with 4 failures of the
logic bench; fault_layout with 60 route violations). The README's and the datasheet's results tables come from this run. Figures
of the rows that were pending before it: loop_lock 1 at tt, ss and ff; static phase error
0.058, 0.073 and 0.511 ps; model_settle 0, 0 and 20 %; model_code 0, 0 and 8 %.

Release run
~~~~~~~~~~~

`signoff run signoff/smd.toml --release` on a second clean clone of 2a1f126 with an empty
HOME (2026-12-23), started after the CI run above and sharing the machine with the hand runs
below, ended SIGNOFF PASS with the release bars, exit 0 after 5,326 s: 24 of 24 rows in
4,240 s, 4 of 4 faults caught in 1,085 s (the same figures as CI: relock_cycle350 3.305 to
4.077 steps under the detector fault, 4 logic bench failures, 60 route violations, the fine
stage check's DNL message), nothing open. It was run on the commit before the output budget
below; the budget changes only the SDC, whose flow bench was rerun alone.

Output budget at the core's capture
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop decks give the logic's outputs 50 ps after ckdiv, the d_cosim model's delay. To
check that votes and code loads keep their cycles when the logic is as late as its contract
allows, the loop bench takes the logic's clock-to-output delay as a hand option
(`tclsh tcl/smd_bench.tcl loop -corner C -logic-delay D`), and bench loop was run by hand at
ss, where ckdiv lags ck_r the most.

- Failure: with D = 440 ps, the latest that the SDC's output budget allowed (2 T - 60 ps
  after ckdiv), the first code change of the settled run came at cycle 20 against 12, and
  the run did not settle within its cycles (settled 0; halves joined, loop_lock 1 from the
  fallback). upd reached its pin 449.5 ps after ckdiv, while ckin's second rise came 426 ps
  after it and the receiver adds 16.3 ps, so rtm's flop took every request and code one
  ckdiv period late. Cause: the 60 ps allowance counted ckdiv's lag behind ck_r from the rtm
  bench (40 to 55 ps) and the capturing flop, but not the core's input buffer, its wire and
  the logic's output edge, and in the loop deck at ss ckdiv lags ck_r by 59 ps.
- Fix: the output budget of upd, meas_req, c_ld, c_set, f_th and q_code keeps 100 ps (2 T
  - 100 ps after ckdiv, 1,600 ps of output delay plus the tree's latency). The flow bench
  alone on the new SDC (`signoff sim signoff/smd.toml flow`, 2026-12-23) met every row:
  0 route violations, setup 0.0264 ns slow and 0.1814 ns fast, hold 0.0536 and 0.0160 ns,
  derate 5 %, 4,988 cells routed; the worst setup path at the slow corner now runs register
  to register, state[0] to c_ld's flop. The layout fault's patch on a copy of that tree
  left 53 route violations, so fault_layout is still caught.
- The routed block met the 60 ps budget with slack on every output: by port group at the
  slow corner (Logic flow, the run recorded there) 146 ps on upd and meas_req and 64 ps on
  the codes, so its outputs arrived inside the window that the transistors allow, and the
  loop with that block was not late. The budget that the flow checks against was loose.
- Check: bench loop by hand at ss with D = 400 ps, the latest the new budget allows, on the
  tree with the new SDC (2026-12-23): first code change at cycle 12, settled in 32 cycles
  like the model, static phase error 0.073 ps, model_settle and model_code 0.00 %, split
  after 5 votes with the fine-loop state and the trim's equal at the join, power 0.4113 mW,
  2,422 CPU-seconds: the same figures as with 50 ps. With D = 440 ps the same bench took
  2,593 CPU-seconds. At tt with D = 400 ps: first code change at cycle 12, settled in 40
  cycles like the model, static phase error 0.058 ps, model_settle and model_code 0.00 %,
  split after 6 votes, power 0.4901 mW, 2,798 CPU-seconds, again the figures of 50 ps.

Logic power
-----------

The IP's power rows count the core's transistors. The logic runs beside them on ckdiv in
lock and in standby, so the flow bench now gives its power at the typical Liberty corner
(LVT, 0.7 V) for two windows: the held lock of tracking_lock_noiseless (25 ckdiv edges) and
the long standby of the new case standby_held (64 edges, from the edge on which STATUS first
reads standby to the last edge before stby falls).

Activity
~~~~~~~~

- Failure: the RTL's VCD of the tracking window read onto the routed block
  (`read_vcd -scope smd_ctrl`) annotated 107 pins, every one a port, and none of the 194
  register outputs, with 17,416 pins left unannotated. Cause: synthesis keeps the flops'
  instance names but their outputs are QN nets with names of its own (`_0066_`), and
  OpenSTA annotates pins, not nets. report_power then took its default activity for the
  rest and gave 34.5 mW, nearly all combinational, a figure of nothing.
- Fix: the flow bench writes the routed netlist (write_verilog of 5_route.odb), runs the
  two cases on it in Icarus with the kit's behavioural cell models (the RVT models with the
  LVT cell names; fill, decap and tap cells empty) and dumps every cell pin (depth 2 under
  smd_ctrl). Each window is cut from the case's own VCD with the values at its first edge,
  and every pin of the block is annotated (17,523 of 17,523 on the ungated block). The run
  has no SDF, so glitches are not counted. Both cases pass their checks against the model on
  the routed netlist, so the activity is that of a working block.

Standby clock gates
~~~~~~~~~~~~~~~~~~~

The figures are from the flow bench by hand (`FLOW_CORES=4 bash flow/run.sh`, 2026-12-23),
the core's standby figure from the CI run on 2a1f126 (0.0751 mW, schematic, tt).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - logic
     - lock (mW)
     - standby (mW)
     - IP standby (mW)
     - setup slow / fast (ns)
     - cells, cell area
   * - no clock gate (RTL of 050e243)
     - 0.4892
     - 0.2776
     - 0.3527
     - 0.026 / 0.181
     - 4,988
   * - 1: one gate, register block, state and port register on ckdiv
     - 0.4879
     - 0.0687
     - 0.1438
     - 0.022 / 0.178
     - 5,009, 561 um2
   * - 2: two gates, stby_port and ovf_port on ckdiv
     - 0.4675
     - 0.0391
     - 0.1142
     - 0.032 / 0.173
     - 4,685, 536 um2
   * - 3: as 2, clock tree without insertion delay
     - 0.4490
     - 0.0211
     - 0.0962
     - 0.028 / 0.161
     - 4,700, 535 um2
   * - as 3, with the four cells of the DRC work kept out of the mapping
     - 0.4648
     - 0.0212
     - 0.0963
     - 0.021 / 0.159
     - 4,991, 555 um2

- Failure: with no gate the logic took 0.2776 mW in standby (clock network 0.144 mW,
  the flops' clock pins 0.126 mW), and the IP's standby total was 0.353 mW against the
  stretch row's 0.1 mW.
- Attempt 1: one ICGx1 in front of the registers that hold in standby, with the register
  block, the state register and the whole core port register left on ckdiv (37 flops),
  and the gate opened by a write that releases the override. Standby fell to 0.0687 mW,
  of which 0.0254 mW were the 37 flops' clock pins and 0.0359 mW the clock network.
  Missed: 0.1438 mW in all.
- Attempt 2: the state register and the rest of the port register moved behind the gate,
  which now also opens on the edge that leaves standby (stby_port low), and the register
  block got a second gate, open for a write and for the edge that first sets ovf_seen. Only
  stby_port and ovf_port stay on ckdiv. Standby fell to 0.0391 mW, still 0.0292 mW of it in
  the clock: twelve BUFx8 on ckdiv at 2.1 to 2.7 uW each, five of them the tree's delay
  buffers, which balanced the two port flops against the gates' subtrees. Missed: 0.1142 mW.
- Attempt 3: the clock tree is built without insertion delay (flow/config.mk, CTS_ARGS),
  so the ungated part is three BUFx8 (9.3 uW). Standby is 0.0211 mW (clock 0.0113,
  leakage 0.0066, the two flops 0.0027) and the IP's total 0.0962 mW: met, with 3.8 uW of
  margin. The LVT leakage is now a third of the logic's standby figure; RVT would take
  about a tenth of it, but misses the slow corner's period. With the four cells of the DRC
  work kept out of the mapping (section DRC of the routed logic) the block gave 0.0212 mW
  in standby and 0.4648 mW in lock, and the IP's standby total is 0.0963 mW.
- The gates change no register: on every edge that a gate keeps closed, each register
  behind it would load its present value. The logic bench (22 cases, every edge compared
  with the model's logic, 0 failures) and the cosim check (0 mismatches) pass on the gated
  RTL, and tracking_lock_noiseless and standby_held pass on each routed netlist above.

Sign-off run of the clock gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.ci/run on a clean clone of 3c26941 with an empty HOME (2026-12-23, 8 cores, nothing else
running) ended SIGNOFF PASS with exit 0 after 4,642 s: 3,408 s for the spec check and
1,215 s for the faults check, pytest 308 passed. Every row was met with the figures of the
run on 2a1f126, the logic bench ran 22 cases with 0 failures, and the flow bench gave the
figures of the hand run above (setup 0.0214 and 0.1590 ns, hold 0.0371 and 0.0171 ns,
0 route violations, 4,991 cells, 555 um2, 0.4648 mW in lock and 0.0212 mW in standby with
17,050 of 17,050 pins and 194 of 194 register outputs annotated). bench model at tt ran the
standby deck on the gated logic: exit corrected 5.4936 reference cycles after stby fell
against 5.4926 in the model, codes held, 0.0751 mW. The faults were caught as before:
relock_cycle350 at 3.305 to 4.077 steps, the fine stage check, 4 logic bench failures and
94 route violations.

- Failure: the run took 77.4 minutes, over CI's 75. Cause: the machine ran slower than the
  day before. The benches that this work does not touch took 8 to 20 % more CPU than in the
  run on 2a1f126 (lines 950, 908 and 982 CPU-seconds at tt, ss and ff against 794, 767 and
  818; quad 493, 435 and 512 against 449, 399 and 463; mismatch 1,119 against 1,004; noise
  309 against 286), and the spec check took 3,408 s against 2,919 s. The work itself added
  the flow bench's gate-level run and two report_power sessions (about 40 CPU-seconds) and
  one logic bench case (under a second). Not fixed: the 6 minutes of margin that the run on
  2a1f126 left were not enough. The faults check waits about 1,200 s for bench model at tt,
  whose standby deck (713 CPU-seconds in the fault run) starts only once the model is
  fitted; that chain is the next cut, with F5 of the design review.

CPU of each bench in that run (bench_cpu_s; the flow bench prints the CPU of the flow's
processes):

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - lines
     - 950
     - 908
     - 982
   * - quad
     - 493
     - 435
     - 512
   * - mismatch (tt only)
     - 1,119
     -
     -
   * - noise (ss only)
     -
     - 309
     -
   * - model (the standby deck at tt only, 888)
     - 1,641
     - 766
     - 851
   * - loop (whole bench)
     - 3,610
     - 3,014
     - 3,503
   * - flow (once, four threads, 684 s of wall time)
     - 1,379
     -
     -
   * - fault_circuit_model: bench model with the detector fault
     - 1,417
     - 677
     - 707
   * - fault_layout: the flow with the router capped (489 s of wall time)
     - 1,261
     -
     -

In CPU-minutes (tt, ss, ff): lines 15.8, 15.1, 16.4; quad 8.2, 7.3, 8.5; mismatch 18.6;
noise 5.2; model 27.3, 12.8, 14.2; loop 60.2, 50.2, 58.4; flow 23.0; fault_circuit_model
23.6, 11.3, 11.8; fault_layout 21.0. The benches add up to about 20,470 CPU-seconds (341
CPU-minutes) and the faults to about 4,060 more (68 CPU-minutes).
