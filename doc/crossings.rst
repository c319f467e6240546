Range crossings and wire load
=============================

Sign-off runs every block at the specification's three corners, where slow devices go
with high temperature, low supply and slow passives, and fast devices with the opposite.
The specification's ranges allow other pairings as well. We run the shortest bench of
every block at four of them, and at tt for reference, outside CI. The cells, levels and
decks are the committed ones. Only the header changes between cases (model card,
temperature, supply, kr and kc, and the process and celsius parameters that name the
devices).

Cases
-----

.. list-table::
   :header-rows: 1

   * - case
     - devices
     - supply (V)
     - temperature (C)
     - kr = kc
   * - tt
     - tt
     - 0.70
     - 25
     - 1.0
   * - ss-cold
     - ss
     - 0.665
     - -40
     - 1.15
   * - ff-hot
     - ff
     - 0.665
     - 125
     - 0.85
   * - ss-fastrc
     - ss
     - 0.665
     - 125
     - 0.85
   * - ff-slowrc
     - ff
     - 0.735
     - -40
     - 1.15

`make crossings` runs every row and case through tcl/crossings.tcl. Each deck runs as
`tclsh tcl/runbench.tcl` with the case's options, and the quadrature trim and the loop
offset run through the procedures of bench `model`. The script judges each run by the
checks below and writes build/crossings/results.txt and build/crossings/table.rst. A run
that fails, a missing or non-numeric figure and a check that does not hold all count as
not working. `-only` and `-case` pick rows and cases.

.. list-table::
   :header-rows: 1

   * - case
     - options
   * - tt
     - ``-corner tt``
   * - ss-cold
     - ``-corner ss -temp -40``
   * - ff-hot
     - ``-corner ff -temp 125 -vdd 0.665``
   * - ss-fastrc
     - ``-corner ss -kr 0.85 -kc 0.85``
   * - ff-slowrc
     - ``-corner ff -kr 1.15 -kc 1.15``

A deck row runs ``tclsh tcl/runbench.tcl benches/DECK OPTIONS``, with ``-include
build/levels.sp`` for rinv.sp, lines_pulse.sp and edet.sp. The qline and offset rows run
``tclsh tcl/crossings.tcl -only qline -case CASE`` (or ``-only offset``).

Benches and checks
------------------

Each leaf cell is covered by the shortest bench that exercises it. The checks state what
the block must do in the loop, with the limit taken from the budget or the operating
conditions where one exists.

.. list-table::
   :header-rows: 1

   * - block (other cells covered)
     - bench
     - works when
   * - rx (gload)
     - rx.sp
     - both output edges are faster than the input edge, and the skew between the two
       input edges is under 0.6 ps
   * - pgen
     - pgen.sp
     - p0 is 25 to 45 ps wide, pr is within 1 ps of p0, p0 reaches 90 % of the supply
       when run is high, and p0 and pr stay below 10 % when gated
   * - srl
     - srl.sp
     - set and reset delays differ by at most 2 ps (the latch's share of the duty
       budget), and q holds both levels
   * - tree
     - tree.sp
     - insertion delay within 15.5 to 80 ps (the operating conditions) and a full swing at
       the tree end
   * - rinv (pload, sbuf, sload, tapload)
     - rinv.sp
     - the replica's entry matches the mirror entry less the measure line entry within 3 ps
   * - sapd
     - sapd.sp
     - one flip over the delay sweep, no hold or pulse error, and an offset within 1.5 ps
       (the detector's share of the static phase error budget)
   * - fstage
     - fine_step.sp
     - a code changed between pulses gives the fixed code's delay within 0.5 ps and width
       within 1 ps, glitches stay under 10 % of the supply, and step 8 to 9 is positive
   * - freg
     - fine_freg.sp
     - no sample, load or hold error
   * - cunit (zbload)
     - lines_pulse.sp
     - the narrowest pulse that reaches the last tap is narrower than pgen's p0 in the same
       case
   * - edet (lbuf)
     - edet.sp
     - edet_fail = 0, with positive settle and enable margins, and every pulse front lands
       within 0.25 units of the tap position it was placed at
   * - rtm
     - rtm.sp
     - rtm_fail = 0, ckdiv glitch under 5 % of the supply, stby to pass at most 3 cycles
   * - qline (qmerge, qreg, qsteer, qin)
     - quadrature trim at 4 GHz, as bench `model` runs it (quadtrim.sp)
     - after the trim the quadrature error is at most 5 ps, duty is 47 to 53 %, and trim
       range is left at both ends for 3.0 and 4.0 GHz
   * - offset (both receivers, sapd, srl, tree)
     - offset.sp, as bench `model` runs it
     - the decision flips within the sweeps and the loop offset is within 4 ps

The trim takes NF from the section's own unit and step, as tcl/quad_trim.tcl does by hand,
because the crossing runs have no output path runs of their own. fine_step.sp is used for
the fine stage because it is shorter than fine.sp (58 against 85 CPU-seconds at tt).

Edge detector timing
~~~~~~~~~~~~~~~~~~~~

edet.sp places each pulse so that its front sits at a chosen tap position at the sampling
instant, mostly half way between two taps, and reads the expected code from the tap
levels at that instant. The placement needs the line's unit delay, the delay from the
line source to tap 0, the delay from the clock source to sck and the sampling instant
after sck, and all four move with the devices, the temperature and the wire load. The
deck takes them from the header's process and celsius parameters, and from kc where a
corner's devices run with the other corner's passives:

.. list-table::
   :header-rows: 1

   * - case
     - unit (ps)
     - tap 0 (ps)
     - sck (ps)
     - sampling instant after sck (ps)
   * - tt
     - 11.77
     - 32.0
     - 38.5
     - 9.1
   * - ss
     - 16.95
     - 42.4
     - 46.0
     - 11.5
   * - ff
     - 8.52
     - 25.0
     - 33.6
     - 7.5 (estimate)
   * - ss-cold
     - 14.45
     - 38.4
     - 43.2
     - 9.0
   * - ss-fastrc
     - 15.31
     - 39.6
     - 45.5
     - 12.2
   * - ff-hot
     - 11.02
     - 30.4
     - 38.5
     - 9.4
   * - ff-slowrc
     - 9.32
     - 26.4
     - 34.7
     - 6.5

The corners' entries are the ones the deck has used since the regenerative samplers. For
the crossings we measured the first three on a copy of edet_aperture.sp that runs one
pulse down the line (900 ps, 76 to 95 CPU-seconds a case), and the sampling instant with
edet_aperture.sp's own sweep, run on a copy that carries this table (408 to 444
CPU-seconds a case). Neither copy is committed. The copy also gave the corners' timing
within 0.03 ps (unit) and 0.05 ps (tap 0) of the table, with sck 0.5 to 0.7 ps later
than the table.

Every edet run now measures the unit, tap 0 and sck delays from its own first pulse and
prints them (line_unit_ps, line_lead_ps, sck_skew_ps), with the worst displacement of a
front from its intended position over positions 3.5 to 34 (placement_error_units). It
also prints, for every sampled case that loads a code below 31, the window of decision
delays after sck that yields the loaded code (tap c crossed mid-swing before the decision, tap
c + 1 after it) and the intersection over all cases (edet_decision_lo_ps,
edet_decision_hi_ps). A code whose tap did not cross near sck is counted in
edet_decision_unread.

The timing at the three corners is exactly what it was before this change. Run with
`listing e`, the old and the new deck give the same 2,645 expanded element lines at tt,
ss and ff, and differ in the line source and the aperture source at ss-fastrc, as they
should.

Results on the present cells
----------------------------

Every row below stands for the cells of commit 56b72f2 (four-stage receiver, pr load of
18 fins, regenerative samplers), which are unchanged up to the edge detector bench of this
run. Each entry gives whether the block works and its key figure.

.. list-table::
   :header-rows: 1

   * - block, figure
     - tt
     - ss-cold
     - ff-hot
     - ss-fastrc
     - ff-slowrc
   * - rx: works, skew between the two input edges (ps)
     - yes, 0.03
     - yes, 0.02
     - yes, 0.09
     - yes, 0.13
     - yes, 0.00
   * - pgen: works, pr skew (ps)
     - yes, -0.12
     - yes, -0.17
     - yes, -0.13
     - yes, -0.07
     - yes, -0.14
   * - srl: works, set less reset delay (ps)
     - yes, 0.02
     - yes, 0.39
     - yes, -0.25
     - yes, -0.47
     - yes, 0.17
   * - tree: works, insertion delay (ps)
     - yes, 53.2
     - yes, 60.9
     - yes, 52.6
     - yes, 68.5
     - yes, 43.0
   * - rinv: works, replica entry error (ps)
     - yes, 1.16
     - yes, 1.43
     - yes, 1.02
     - yes, 1.24
     - yes, 1.06
   * - sapd: works, offset (ps)
     - yes, -0.19
     - yes, -0.19
     - yes, -0.31
     - yes, -0.19
     - yes, -0.19
   * - fstage: works, delay error of a code change (ps)
     - yes, 0.008
     - yes, 0.005
     - yes, 0.013
     - yes, 0.010
     - yes, 0.011
   * - freg: works, load delay (ps)
     - yes, 62.8
     - yes, 76.3
     - yes, 59.9
     - yes, 79.4
     - yes, 50.9
   * - cunit: works, narrowest pulse that crosses (ps)
     - yes, 18.4
     - yes, 20.9
     - yes, 17.8
     - yes, 26.7
     - yes, 14.0
   * - edet: works, failed cases of 21
     - yes, 0
     - yes, 0
     - yes, 0
     - yes, 0
     - yes, 0
   * - edet: settle margin to ckr falling (ps)
     - 47.1
     - 35.7
     - 47.8
     - 30.4
     - 61.5
   * - edet: decision delays after sck that give every loaded code (ps)
     - 4.01 to 10.73
     - 2.79 to 11.67
     - 4.42 to 11.28
     - 5.31 to 14.80
     - 2.37 to 8.22
   * - edet: sampling instant the deck assumes (ps)
     - 9.1
     - 9.0
     - 9.4
     - 12.2
     - 6.5
   * - offset: works, loop offset (ps)
     - yes, -0.27
     - yes, -0.27
     - yes, -0.40
     - yes, -0.49
     - yes, -0.16
   * - rtm: works, ckdiv glitch (% of the supply), stby to pass at most (cycles)
     - yes, 0.12, 2.59
     - yes, 0.14, 2.62
     - yes, 0.16, 2.58
     - yes, 0.16, 2.64
     - yes, 0.16, 2.55
   * - rtm: hold margin, rising (ps)
     - 7.94
     - 10.53
     - 6.90
     - 9.86
     - 6.46
   * - qline: works, quadrature error after the trim (ps), duty (%)
     - yes, 1.46, 51.5
     - yes, 0.65, 50.8
     - yes, 0.93, 51.2
     - yes, -0.89, 51.2
     - yes, 1.08, 51.1
   * - qline: trim range left below and above (steps)
     - 17.7, 107.6
     - 9.3, 135.2
     - 17.7, 93.4
     - 5.5, 120.2
     - 30.2, 88.9

Sources of the rows:

- edet, srl, tree, rinv and fstage: `tclsh tcl/crossings.tcl -only "..." -case C` on
  commit 566de51, 2026-12-21.
- rx, pgen, cunit and offset: `tclsh tcl/crossings.tcl -only "rx pgen cunit edet offset"
  -case C` on commit 56b72f2. Their cells, levels and decks have not changed since.
- sapd and freg: `make crossings` on the cells of commit eff8d45. Their cells and decks
  are the same files now, so they were not run again.
- rtm and qline: `tclsh tcl/crossings.tcl -only qline -case C`, then `-only rtm`, on
  commit 093d52e (the rtm deck's glitch scan now ends on a missing edge; its checks are
  otherwise those of eff8d45), 2026-12-21, the five cases side by side: 428 to 448
  CPU-seconds a case for rtm, 488 to 561 for the trim.

Edge detector
-------------

The edge detector works at every crossing. The misses listed for 56b72f2 (1 of 21 cases
at ss-cold, 3 of 21 at ss-fastrc) were the bench's, not the circuit's:

- The deck chose its timing by kr alone. At ss-fastrc that gave the fast corner's timing
  to slow devices (unit 8.52 ps against 15.31 ps, sampling instant 7.5 ps against
  12.2 ps), so the fronts landed on other taps than intended and the expected codes were
  read 4.7 ps before the decision. The three pulses of case 19, meant to be 11.9 units
  apart, entered 6.6 units apart.
- At ss-cold it gave the timing of ss at 125 C (unit 16.95 ps against 14.45 ps, sampling
  instant 11.5 ps against 9.0 ps), so the expected codes were read 2.5 ps after the
  decision.

With the case's own timing every case loads the expected code. The fronts land within
0.07 units of their intended positions at every case and corner, and at every case one
decision delay gives every loaded code. The window of such delays contains the sampling
instant the deck assumes, and no loaded code lacks a tap crossing near sck.

The sampling-instant sweep at ss-cold (the copy of edet_aperture.sp) showed one odd code.
With tap 10 crossing mid-swing 9.49 ps after sck the register loaded 11, while crossings
8.46 ps and earlier loaded 10 and crossings 10.51 ps and later loaded 9. The sweep
therefore reports edet_aperture_fail = 1 at ss-cold. A front that reaches a tap just
after the decision can, at this case, load one code above the front. It is one step of
16 at a 1 ps pitch, and no placement of edet.sp meets it. We have not written out the
sampler and footer nodes of that step, so which sampler resolved high is not known. The
sweeps at ss-fastrc, ff-hot and ff-slowrc loaded only 9 and 10.

The corners' edet runs with the new deck give the figures below. At ss they repeat the
figures in the design notes (Edge detector samplers), made with the deck before this
change. The expanded netlists of the old and the new deck are the same at all three
corners (Edge detector timing).

.. list-table::
   :header-rows: 1

   * - corner
     - failed cases of 21
     - settle (ps)
     - settle margin (ps)
     - enable margin (ps)
     - decision delays that give every code (ps)
     - sampling instant assumed (ps)
   * - tt
     - 0
     - 58.08
     - 47.13
     - 63.51
     - 4.01 to 10.73
     - 9.1
   * - ss
     - 0
     - 74.88
     - 26.02
     - 38.14
     - 4.06 to 13.95
     - 11.5
   * - ff
     - 0
     - 45.90
     - 62.20
     - 79.08
     - 3.51 to 8.60
     - 7.5 (estimate)

Other blocks
------------

- The receiver, pgen, cunit and offset rows are those of the rerun on 56b72f2. The
  narrowest pulse that crosses the measure line is 26.7 ps with slow devices and fast
  passives, against pgen's 36.9 ps there, the least margin of the cunit rows. The loop
  offset stays within -0.16 to -0.49 ps.
- tree: 60.9 ps at ss-cold and 68.5 ps at ss-fastrc, against 71.2 ps at the ss corner in
  the sign-off run on d71f39b (before the receiver change), so the slow corner at 125 C
  stays the longest tree. ff-slowrc gives 43.0 ps, above the 15.5 ps that the code window
  needs at ff. At tt the tree is 0.25 ps slower than on the cells of eff8d45 (52.96 ps).
  The receiver is the only cell of tree.sp that changed since.
- The latch's set and reset delays differ by at most 0.47 ps (ss-fastrc), and the
  replica entry error stays within 1.02 to 1.43 ps. Both repeat the runs on the cells of
  eff8d45 to the last printed digit.
- A code changed between pulses moves the fine stage's delay by at most 0.013 ps from its
  fixed-code copy (ff-hot), and its span is 14.9 to 22.3 ps.
- rtm works at every crossing, with the stby to pass latency within 2.55 to 2.64 cycles and
  the ckdiv glitch at most 0.16 % of the supply. The least hold margin is 6.46 ps
  (ff-slowrc). The figures repeat those on the cells of eff8d45 within 0.03 cycles.
- The quadrature trim works at every crossing, within 1.46 ps of the quarter period and at
  50.8 to 51.5 % duty. The trim range left below the held code is smallest with slow devices
  and fast passives (5.5 steps), and 3.6 steps at the ss corner itself in the sign-off run on
  56b72f2 (quad_margin_low_steps), the least margin of the trim.

CPU
---

CPU seconds of each run made for this table, as user and system time of runbench and its
ngspice process. The machine was shared with other simulations, so the figures are
indicative.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss-cold
     - ff-hot
     - ss-fastrc
     - ff-slowrc
     - ss
     - ff
   * - edet.sp
     - 537.8
     - 331.5
     - 384.0
     - 308.8
     - 566.6
     - 509.9
     - 456.2
   * - srl.sp
     - 5.8
     - 5.6
     - 4.9
     - 5.5
     - 5.6
     -
     -
   * - tree.sp
     - 2.9
     - 2.5
     - 2.3
     - 2.5
     - 2.8
     -
     -
   * - rinv.sp
     - 25.8
     - 26.6
     - 28.6
     - 25.9
     - 26.0
     -
     -
   * - fine_step.sp
     - 65.3
     - 66.2
     - 59.8
     - 57.1
     - 51.7
     -
     -
   * - timing copy of edet_aperture.sp, one pulse
     - 92.4
     - 89.5
     - 90.5
     - 80.2
     - 84.1
     - 76.5
     - 95.2
   * - sampling-instant sweep, copy of edet_aperture.sp
     -
     - 419.3
     - 425.2
     - 408.2
     - 444.3
     -
     -

Two more runs of shortened copies of edet.sp (four and three cases, 1.4 ns, 80 and 77
CPU-seconds) tried the new measurements, and one first try of the timing copy at tt (79
CPU-seconds) measured the taps' start-up transient and was repeated. The `listing e`
comparisons took a few seconds each.
