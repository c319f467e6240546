Range crossings and wire load
=============================

Sign-off runs every block at the specification's three corners, where slow devices go
with high temperature, low supply and slow passives, and fast devices with the opposite.
The specification's ranges allow other pairings as well. We ran the shortest bench of
every block once at four of them, and once at tt for reference, outside CI. The cells,
levels and decks are the committed ones. Only the header changes between cases (model
card, temperature, supply, kr and kc).

Rerun on the present cells
--------------------------

`tclsh tcl/crossings.tcl -only "rx pgen cunit edet offset" -case C` on 2026-12-21, on the cells
of commit 56b72f2 (four-stage receiver, pr load of 18 fins, regenerative samplers), for the
blocks that changed since the tables further below:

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
   * - cunit: works, narrowest pulse that crosses (ps)
     - yes, 18.4
     - yes, 20.9
     - yes, 17.8
     - yes, 26.7
     - yes, 14.0
   * - edet: works, failed cases of 21
     - yes, 0
     - no, 1 (cases 2 and 4 read one below)
     - yes, 0
     - no, 3 (cases 2, 10, 13 one off; three-pulse cases 19 to 21 read 16 for 2)
     - yes, 0
   * - offset bench: loop offset (ps)
     - -0.27
     - -0.27
     - -0.40
     - -0.49
     - -0.16

The new samplers pass the three-pulse case at ff-hot, which the old ones failed, but the edge
detector bench now fails at ss-cold and ss-fastrc. The bench places its pulses and its
expected codes from kr as a stand-in for the corner (at ss-fastrc kr = 0.85 gives it the fast
corner's timing), and its expected codes take a decision delay of 11.5 ps at ss, so part of
these failures can be the bench's expectation rather than the circuit. That is not yet
settled: the failures stand as listed misses until the bench takes the case's own timing.
The receiver row's check was changed with this rerun (the rx bench now prints ckin_slew, and
the skew between input edges is checked); the tables below show the old check.

The tables below were run on the cells of commit eff8d45, before the receiver (cells/rx.sp),
pgen's pr load and the regenerative samplers of the edge detector changed. The rx, pgen,
edet, offset and line rows are therefore out of date and must be run again with
`make crossings`; the other blocks did not change.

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
     - both output edges are faster than the input edge, and two equally loaded receivers
       driven by the source ramp and by the tree end differ by less than 0.6 ps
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
     - edet_fail = 0, with positive settle and enable margins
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
because the crossing runs have no output path runs of their own.

fine_step.sp is used for the fine stage because it is shorter than fine.sp (58 against
85 CPU-seconds at tt). Note that edet.sp places its pulses and reads the sampling instant
with line and clock timing chosen by kr (the slow corner's above 1.1, the fast corner's
below 0.9), which matches the devices only at the corners. In ss-fastrc and ff-slowrc the
placement is that of the other process, and in ss-cold and ff-hot that of the same
process at the other temperature. The expected codes are read from the tap levels at the
sampling instant, so the checks still hold, but the fronts land on other taps than at the
corners.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 50 6

   * - block
     - bench
     - case
     - key figures
     - works
   * - rx
     - rx.sp
     - tt
     - rx_rise 12.01 ps, rx_fall 12.12 ps, out_slew_rise 4.07 ps, out_slew_fall 3.67 ps
     - yes
   * - rx
     - rx.sp
     - ss-cold
     - rx_rise 14.46 ps, rx_fall 14.49 ps, out_slew_rise 4.14 ps, out_slew_fall 3.80 ps
     - yes
   * - rx
     - rx.sp
     - ff-hot
     - rx_rise 11.51 ps, rx_fall 11.65 ps, out_slew_rise 4.51 ps, out_slew_fall 4.05 ps
     - yes
   * - rx
     - rx.sp
     - ss-fastrc
     - rx_rise 15.27 ps, rx_fall 15.59 ps, out_slew_rise 5.77 ps, out_slew_fall 5.07 ps
     - yes
   * - rx
     - rx.sp
     - ff-slowrc
     - rx_rise 9.77 ps, rx_fall 9.71 ps, out_slew_rise 3.22 ps, out_slew_fall 3.02 ps
     - yes
   * - pgen
     - pgen.sp
     - tt
     - p0_delay 19.55 ps, p0_width 33.46 ps, pr_skew -0.10 ps, p0_max_norun0 0.0007482
     - yes
   * - pgen
     - pgen.sp
     - ss-cold
     - p0_delay 22.49 ps, p0_width 37.11 ps, pr_skew -0.10 ps, p0_max_norun0 0.0006527
     - yes
   * - pgen
     - pgen.sp
     - ff-hot
     - p0_delay 19.37 ps, p0_width 32.72 ps, pr_skew -0.12 ps, p0_max_norun0 0.0008796
     - yes
   * - pgen
     - pgen.sp
     - ss-fastrc
     - p0_delay 24.83 ps, p0_width 36.88 ps, pr_skew -0.10 ps, p0_max_norun0 0.0008285
     - yes
   * - pgen
     - pgen.sp
     - ff-slowrc
     - p0_delay 15.93 ps, p0_width 34.09 ps, pr_skew -0.06 ps, p0_max_norun0 0.0008012
     - yes
   * - srl
     - srl.sp
     - tt
     - s_q 14.39 ps, r_q 14.37 ps, sr_diff 0.02 ps, q_min_hold 0.6987, q_max_hold 0.0009767
     - yes
   * - srl
     - srl.sp
     - ss-cold
     - s_q 17.18 ps, r_q 16.78 ps, sr_diff 0.39 ps, q_min_hold 0.6636, q_max_hold 0.001251
     - yes
   * - srl
     - srl.sp
     - ff-hot
     - s_q 13.80 ps, r_q 14.05 ps, sr_diff -0.25 ps, q_min_hold 0.6636, q_max_hold 0.0009618
     - yes
   * - srl
     - srl.sp
     - ss-fastrc
     - s_q 18.17 ps, r_q 18.64 ps, sr_diff -0.47 ps, q_min_hold 0.6617, q_max_hold 0.00244
     - yes
   * - srl
     - srl.sp
     - ff-slowrc
     - s_q 11.74 ps, r_q 11.57 ps, sr_diff 0.17 ps, q_min_hold 0.7344, q_max_hold 0.0006334
     - yes
   * - tree
     - tree.sp
     - tt
     - tree_delay 52.96 ps, tend_slew_rise 8.67 ps, tend_overshoot_mv 15.21
     - yes
   * - tree
     - tree.sp
     - ss-cold
     - tree_delay 60.66 ps, tend_slew_rise 9.34 ps, tend_overshoot_mv 15.52
     - yes
   * - tree
     - tree.sp
     - ff-hot
     - tree_delay 52.31 ps, tend_slew_rise 8.73 ps, tend_overshoot_mv 13.22
     - yes
   * - tree
     - tree.sp
     - ss-fastrc
     - tree_delay 68.17 ps, tend_slew_rise 11.80 ps, tend_overshoot_mv 12.93
     - yes
   * - tree
     - tree.sp
     - ff-slowrc
     - tree_delay 42.82 ps, tend_slew_rise 6.79 ps, tend_overshoot_mv 16.46
     - yes
   * - rinv
     - rinv.sp
     - tt
     - rinv_delay_ps 5.463, replica_entry_error_ps 1.172, replica_pm_error_ps 1.161
     - yes
   * - rinv
     - rinv.sp
     - ss-cold
     - rinv_delay_ps 6.482, replica_entry_error_ps 1.462, replica_pm_error_ps 1.425
     - yes
   * - rinv
     - rinv.sp
     - ff-hot
     - rinv_delay_ps 5.308, replica_entry_error_ps 1.033, replica_pm_error_ps 1.016
     - yes
   * - rinv
     - rinv.sp
     - ss-fastrc
     - rinv_delay_ps 7.08, replica_entry_error_ps 1.264, replica_pm_error_ps 1.238
     - yes
   * - rinv
     - rinv.sp
     - ff-slowrc
     - rinv_delay_ps 4.388, replica_entry_error_ps 1.059, replica_pm_error_ps 1.062
     - yes
   * - sapd
     - sapd.sp
     - tt
     - sapd_offset_ps -0.1875, sapd_resolve_ps 0.245, sapd_flips 1, sapd_hold_errors 0
     - yes
   * - sapd
     - sapd.sp
     - ss-cold
     - sapd_offset_ps -0.1875, sapd_resolve_ps 0.245, sapd_flips 1, sapd_hold_errors 0
     - yes
   * - sapd
     - sapd.sp
     - ff-hot
     - sapd_offset_ps -0.3125, sapd_resolve_ps 0.375, sapd_flips 1, sapd_hold_errors 0
     - yes
   * - sapd
     - sapd.sp
     - ss-fastrc
     - sapd_offset_ps -0.1875, sapd_resolve_ps 0.245, sapd_flips 1, sapd_hold_errors 0
     - yes
   * - sapd
     - sapd.sp
     - ff-slowrc
     - sapd_offset_ps -0.1875, sapd_resolve_ps 0.245, sapd_flips 1, sapd_hold_errors 0
     - yes
   * - fstage
     - fine_step.sp
     - tt
     - d0_ps 12.49, span_ps 17.89, step_8_9_ps 1.115, delay_error_ps 0.01288, width_error_ps 0.01596, glitch_fraction 0.002417
     - yes
   * - fstage
     - fine_step.sp
     - ss-cold
     - d0_ps 14.71, span_ps 21.33, step_8_9_ps 1.342, delay_error_ps 0.007952, width_error_ps 0.009852, glitch_fraction 0.00193
     - yes
   * - fstage
     - fine_step.sp
     - ff-hot
     - d0_ps 12.06, span_ps 17.01, step_8_9_ps 1.053, delay_error_ps 0.02038, width_error_ps 0.02563, glitch_fraction 0.003123
     - yes
   * - fstage
     - fine_step.sp
     - ss-fastrc
     - d0_ps 16.03, span_ps 22.25, step_8_9_ps 1.46, delay_error_ps 0.01628, width_error_ps 0.02175, glitch_fraction 0.002605
     - yes
   * - fstage
     - fine_step.sp
     - ff-slowrc
     - d0_ps 9.916, span_ps 14.93, step_8_9_ps 0.8829, delay_error_ps 0.01674, width_error_ps 0.01956, glitch_fraction 0.002497
     - yes
   * - freg
     - fine_freg.sp
     - tt
     - freg_samp_errors 0, freg_load_errors 0, freg_hold_errors 0, freg_load_ps 62.79
     - yes
   * - freg
     - fine_freg.sp
     - ss-cold
     - freg_samp_errors 0, freg_load_errors 0, freg_hold_errors 0, freg_load_ps 76.28
     - yes
   * - freg
     - fine_freg.sp
     - ff-hot
     - freg_samp_errors 0, freg_load_errors 0, freg_hold_errors 0, freg_load_ps 59.87
     - yes
   * - freg
     - fine_freg.sp
     - ss-fastrc
     - freg_samp_errors 0, freg_load_errors 0, freg_hold_errors 0, freg_load_ps 79.41
     - yes
   * - freg
     - fine_freg.sp
     - ff-slowrc
     - freg_samp_errors 0, freg_load_errors 0, freg_hold_errors 0, freg_load_ps 50.89
     - yes
   * - cunit
     - lines_pulse.sp
     - tt
     - min_pulse_pass_ps 18.39, min_pulse_fail_ps 17.77
     - yes
   * - cunit
     - lines_pulse.sp
     - ss-cold
     - min_pulse_pass_ps 20.93, min_pulse_fail_ps 20.3
     - yes
   * - cunit
     - lines_pulse.sp
     - ff-hot
     - min_pulse_pass_ps 17.77, min_pulse_fail_ps 17.14
     - yes
   * - cunit
     - lines_pulse.sp
     - ss-fastrc
     - min_pulse_pass_ps 26.66, min_pulse_fail_ps 26.03
     - yes
   * - cunit
     - lines_pulse.sp
     - ff-slowrc
     - min_pulse_pass_ps 13.99, min_pulse_fail_ps 13.36
     - yes
   * - edet
     - edet.sp
     - tt
     - edet_fail 0, edet_margin_ps 61.13, edet_en_margin_ps 62.51, edet_settle_ps 44.08, sbuf_delay_ps 10.42
     - yes
   * - edet
     - edet.sp
     - ss-cold
     - edet_fail 0, edet_margin_ps 51.74, edet_en_margin_ps 54.24, edet_settle_ps 51.6, sbuf_delay_ps 12.03
     - yes
   * - edet
     - edet.sp
     - ff-hot
     - edet_fail 1, edet_margin_ps 26.78, edet_en_margin_ps 64.28, edet_settle_ps 78.4, sbuf_delay_ps 10.29
     - no (fails $edet_fail == 0)
   * - edet
     - edet.sp
     - ss-fastrc
     - edet_fail 0, edet_margin_ps 51.43, edet_en_margin_ps 44.58, edet_settle_ps 49.77, sbuf_delay_ps 13.66
     - yes
   * - edet
     - edet.sp
     - ff-slowrc
     - edet_fail 0, edet_margin_ps 73.49, edet_en_margin_ps 78.09, edet_settle_ps 34.38, sbuf_delay_ps 8.292
     - yes
   * - rtm
     - rtm.sp
     - tt
     - rtm_fail 0, ckdiv_glitch_pct 0.1218, stby_to_pass_cycles_max 2.569, hold_margin_rise_ps 7.954
     - yes
   * - rtm
     - rtm.sp
     - ss-cold
     - rtm_fail 0, ckdiv_glitch_pct 0.1353, stby_to_pass_cycles_max 2.597, hold_margin_rise_ps 10.53
     - yes
   * - rtm
     - rtm.sp
     - ff-hot
     - rtm_fail 0, ckdiv_glitch_pct 0.1597, stby_to_pass_cycles_max 2.564, hold_margin_rise_ps 6.898
     - yes
   * - rtm
     - rtm.sp
     - ss-fastrc
     - rtm_fail 0, ckdiv_glitch_pct 0.1592, stby_to_pass_cycles_max 2.613, hold_margin_rise_ps 9.847
     - yes
   * - rtm
     - rtm.sp
     - ff-slowrc
     - rtm_fail 0, ckdiv_glitch_pct 0.1552, stby_to_pass_cycles_max 2.538, hold_margin_rise_ps 6.455
     - yes
   * - qline
     - quadrature trim
     - tt
     - quad_error_signed_ps 1.453, duty_pct 51.51, q_fixed_ps 36.05, q_unit_ps 10.62, q_step_ps 1.183, quad_margin_low_steps 17.61, quad_margin_high_steps 107.5
     - yes
   * - qline
     - quadrature trim
     - ss-cold
     - quad_error_signed_ps 0.656, duty_pct 50.8, q_fixed_ps 42.85, q_unit_ps 13.18, q_step_ps 1.315, quad_margin_low_steps 9.29, quad_margin_high_steps 135.1
     - yes
   * - qline
     - quadrature trim
     - ff-hot
     - quad_error_signed_ps 0.944, duty_pct 51.2, q_fixed_ps 34.89, q_unit_ps 9.787, q_step_ps 1.223, quad_margin_low_steps 17.65, quad_margin_high_steps 93.38
     - yes
   * - qline
     - quadrature trim
     - ss-fastrc
     - quad_error_signed_ps -0.885, duty_pct 51.2, q_fixed_ps 45.54, q_unit_ps 13.74, q_step_ps 1.572, quad_margin_low_steps 5.52, quad_margin_high_steps 120.3
     - yes
   * - qline
     - quadrature trim
     - ff-slowrc
     - quad_error_signed_ps 1.087, duty_pct 51.07, q_fixed_ps 29.26, q_unit_ps 8.39, q_step_ps 0.9455, quad_margin_low_steps 30.17, quad_margin_high_steps 88.9
     - yes
   * - offset
     - offset bench
     - tt
     - loop_offset_ps -0.906, offset_rx_reference_ps 11.49, offset_rx_feedback_ps 12.06, detector_pin_offset_ps -0.332
     - yes
   * - offset
     - offset bench
     - ss-cold
     - loop_offset_ps -1.366, offset_rx_reference_ps 13.1, offset_rx_feedback_ps 14.17, detector_pin_offset_ps -0.293
     - yes
   * - offset
     - offset bench
     - ff-hot
     - loop_offset_ps -1.015, offset_rx_reference_ps 11.16, offset_rx_feedback_ps 11.79, detector_pin_offset_ps -0.39
     - yes
   * - offset
     - offset bench
     - ss-fastrc
     - loop_offset_ps -2.359, offset_rx_reference_ps 13.49, offset_rx_feedback_ps 15.41, detector_pin_offset_ps -0.445
     - yes
   * - offset
     - offset bench
     - ff-slowrc
     - loop_offset_ps -0.072, offset_rx_reference_ps 9.944, offset_rx_feedback_ps 9.747, detector_pin_offset_ps -0.266
     - yes

Each row was made by the command below with the case's options, from tcl/crossings.tcl
(`make crossings` runs them all):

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

- a deck row: ``tclsh tcl/runbench.tcl benches/DECK OPTIONS``, with ``-include build/levels.sp`` for rinv.sp, lines_pulse.sp and edet.sp
- the qline and offset rows: ``tclsh tcl/crossings.tcl -only qline -case CASE`` (or ``-only offset``)


Findings
--------

Every block works at every crossing except the edge detector at ff-hot. Where a figure
moves far from tt we note it here. The corner figures quoted for comparison are those of
the sign-off run on commit d71f39b.

- edet, ff-hot: edet_fail = 1. Case 19 (three pulses in the line, as a line that admits
  every p0 would hold) loads c = 21, while the taps at the sampling instant show fronts at
  3, 12 and 21, so the code should be 3. The other cases pass, two of them (10 and 13)
  one below the tap reading where the front sits on a tap edge, which the bench allows.
  The deck was rerun by hand with its taps, sampler nodes y0 to y31, footers and code written out
  (a copy of edet.sp with one added `wrdata` line, same options, 455 CPU-seconds).
  After ckr falls at 4775 ps the y nodes of groups 0 and 1 precharge only to 0.39 to
  0.69 V, while the tail of the middle pulse leaves taps 0 to 12. Their footers then fall
  (f0 from 0.45 V to 0.05 V) and take y0 to y15 below 50 mV by 4895 ps, before sck rises
  at 4913 ps. The first pulse reaches taps 0 to 3 at 4873 to 4906 ps
  with those y nodes already low, so groups 0 and 1 show no front and group 2 wins. In
  group 2 the taps stay low through the precharge, and y18 and y21 hold 0.46 to 0.49 V
  until sck resolves them high. The samplers rely on x never rising under a high y, and
  a pulse tail that leaves a group after the precharge breaks that. The circuit is
  unchanged. In the loop a pass admits exactly one pulse (design review DR4), so this
  case is the bench's guard for a line that admits every p0. Note that the deck placed
  the pulses with the fast corner's timing (kr = 0.85), which at ff-hot sets them nine
  to ten taps apart.
- cunit, ss-fastrc: the narrowest pulse that crosses the measure line is 26.7 ps, against
  18.4 ps at tt and 20.9 ps at ss-cold. pgen gives 36.9 ps in the same case, so the line
  keeps 10.2 ps of margin (15.1 ps at tt). The slow corner itself was not run here, so
  the share of temperature and of the fast passives in the 5.7 ps against ss-cold is not
  known.
- offset: the loop offset is -1.37 ps at ss-cold, -1.02 ps at ff-hot, -2.36 ps at
  ss-fastrc and -0.07 ps at ff-slowrc, against -0.91 ps at tt. It follows the feedback
  receiver's delay against the reference receiver (1.92 ps slower at ss-fastrc) as at
  the corners, where it is -2.65 ps at ss and 0.06 ps at ff. The relock rows were not
  rerun with these offsets.
- qline: the trim closes at every crossing, with the quadrature tap 0.66, 0.94, -0.89 and
  1.09 ps from T/4 and duty 50.8 to 51.2 % at ss-cold, ff-hot, ss-fastrc and ff-slowrc
  (1.45 ps and 51.5 % at tt). The ss-cold and ff-hot figures repeat the trims by hand in the design notes. Fast
  passives against slow devices leave the least trim range above code 0 (5.5 steps,
  against 9.3 steps at ss-cold).
- tree: 60.7 ps at ss-cold and 68.2 ps at ss-fastrc, against 71.2 ps at ss, so the slow
  corner at 125 C stays the longest tree. ff-slowrc gives 42.8 ps, above the 15.5 ps
  that the code window needs at ff.
- The other blocks keep wide margins. The latch's set and reset delays differ by at most
  0.47 ps (ss-fastrc), the detector's offset stays within -0.19 to -0.31 ps, the replica
  entry error within 1.02 to 1.43 ps, the ckdiv glitch under 0.16 % of the supply and the
  stby to pass latency under 2.62 cycles. A code change between pulses moves the fine
  stage's delay by at most 0.02 ps from its fixed-code copy.

CPU
---

CPU seconds of each run. A deck's figure is the user and system time of runbench and its
ngspice process. The trim and the offset rows give the sum of ngspice's analysis times
over every run of the row. Runs shared the
machine with other work, so the figures are indicative.

.. list-table::
   :header-rows: 1

   * - block
     - tt
     - ss-cold
     - ff-hot
     - ss-fastrc
     - ff-slowrc
   * - rx
     - 0.2
     - 0.4
     - 0.4
     - 0.2
     - 0.4
   * - pgen
     - 5.0
     - 5.7
     - 4.8
     - 4.7
     - 4.9
   * - srl
     - 5.6
     - 4.5
     - 4.7
     - 4.7
     - 3.9
   * - tree
     - 1.4
     - 1.4
     - 1.6
     - 2.1
     - 2.2
   * - rinv
     - 22.0
     - 22.8
     - 23.1
     - 21.0
     - 22.3
   * - sapd
     - 123.8
     - 122.2
     - 132.5
     - 128.7
     - 135.2
   * - fstage
     - 57.9
     - 61.3
     - 62.4
     - 67.9
     - 61.5
   * - freg
     - 20.9
     - 23.2
     - 22.9
     - 25.9
     - 25.4
   * - cunit
     - 106.2
     - 90.4
     - 93.7
     - 101.1
     - 74.2
   * - edet
     - 408.3
     - 405.5
     - 493.0
     - 469.3
     - 493.9
   * - rtm
     - 385.4
     - 418.1
     - 395.7
     - 348.0
     - 339.2
   * - qline
     - 481.2
     - 723.3
     - 614.6
     - 727.4
     - 732.0
   * - offset
     - 171.9
     - 150.3
     - 124.4
     - 127.5
     - 140.4


Doubled wire load
-----------------

An extracted ring runs at 0.45 to 0.8 of its schematic speed, so we carry a study of every
margin with every wire load doubled. The study reruns benches `model` and `loop` with
0.3 fF (times kc) on every net in place of 0.15 fF, side by side with the same command
without the option, and tabulates each sign-off row's figure and its margin to the limit:

- `tclsh tcl/smd_bench.tcl model -corner C -wire 0.3f` (and `loop`) writes the cell
  netlist and the generated levels as doubled copies in its run folder. The committed
  cells are never edited. The copy must hold no 0.15 fF wire and as many wire capacitors
  as the original, or the bench stops. Under signoff the copy is made from the netlist
  that signoff hands over.
- `tclsh tcl/runbench.tcl DECK -wire 0.3f` does the same for one deck and its includes.
- `make wire-study` runs both benches at tt, ss and ff and writes
  build/wire_study/table.rst. It costs about 2.5 CPU-hours and has not been run whole.

The cell netlist holds 366 wire capacitors, and all of them are doubled. The generated
levels hold none of their own, because every net there is driven by a cell output that
carries its wire. The decks' own nets keep 0.15 fF: 19 capacitors on the source and load
nets of offset.sp and rtm.sp, which bench `model` runs, and six on the observed status
outputs of the loop deck.

We tried the study on its cheapest part at tt, with `tclsh tcl/wire_study.tcl study
-benches path -corners tt -jobs 1`. It runs `tclsh tcl/wire_study.tcl path -corner tt`
with and without `-wire 0.3f`, one after the other. Bench path is the first block of bench
`model`, a measure pass at 4 GHz and three output path runs, and its 0.15 fF figures
equal those of bench `model` at tt in the sign-off run.

.. list-table::
   :header-rows: 1

   * - figure at tt, 4 GHz
     - 0.15 fF
     - 0.3 fF
     - limit
     - margin at 0.15 fF
     - margin at 0.3 fF
   * - coarse code
     - 9
     - 5
     - at least 2 (coarse_code_min)
     - 7
     - 3
   * - front position at the sampling edge (units)
     - 9.42
     - 5.69
     -
     -
     -
   * - coarse unit u (ps)
     - 11.96
     - 15.75
     -
     -
     -
   * - fine step s (ps)
     - 1.159
     - 1.559
     -
     -
     -
   * - fine span (units)
     - 1.551
     - 1.584
     - at least 1.25 (fine_span)
     - 0.30
     - 0.33
   * - output path delay at c = 0, f = 0 (ps)
     - 131.2
     - 151.6
     -
     -
     -
   * - fine code a fresh pass needs
     - 9.68
     - 12.59
     - 1 to 15 (design review DR5)
     - 5.32
     - 2.41

Doubling every wire slows the coarse unit by 32 % and the fixed path by 16 %, so the
4 GHz code falls from 9 to 5. The fine span holds, since the fine loads slow with the
unit. The slow corner is the one at risk: its 4 GHz front sits at 3.83 units in the
sign-off run, and scaling the slow corner's path and unit by the ratios measured here puts
it near 1.5 units (code 1, below the specification's 2). That is an estimate from the tt
runs. The ss and ff runs of the study have not been made.

The first try printed every figure and then stopped on a last step that summed the
analysis times of the decks, because the measure pass deck writes none. That step is
removed and the study now times each run itself. The rerun finished cleanly with the same
figures, in 343 CPU-seconds at 0.15 fF and 222 s at 0.3 fF (user and system time of each
run and its ngspice processes, on a shared machine). The copies in its run folder
(build/bench/path-tt-wire0.3f) hold 366 wire capacitors at 0.3 fF and none at 0.15 fF,
and every deck of the run includes them.
