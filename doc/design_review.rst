Design review
=============

The plan was reviewed before design work by reading it against the specification, with
cases worked by hand and no simulation. A second reading added the cases R1 to R5, and
R6 was found later by running the phase-domain model with the slow corner's figures.
Each row gives the failing case, what it breaks, the fix that the design carries, and
the test or run that covers it. "Not yet covered" names the part that will.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - stby synchronised on ckdiv: a standby exit waits two divided-clock edges, so the
       error is within one unit only at cycle 19 to 27
     - breaks relock_cycle8
     - rtm synchronises stby with two ck_r flops and restarts pgen and a pass itself
     - rtm bench, run inside bench `model` at every corner, prints the stby to pass
       latency over four phases of stby; the model's relock rows are counted from the stby
       edge with that latency; logic bench case `standby_exit`
   * - DR2
     - with a sliding majority the decisions come in runs of three, and a lock rule on
       reversals never fires
     - breaks loop_lock
     - tracking takes three fresh votes with f held, then steps by their majority; lock
       is f within a three-step span over the last six decisions with no carry
     - logic bench noiseless lock case; loop bench lock_held (two-run fallback). On
       transistors: the 200-cycle whole-lock run at tt reached the tracking dither and
       ended before the lock window filled (design notes); a longer run is still to do
   * - DR3
     - the relock restore rule counts a carry twice
     - breaks relock_cycle8
     - every pass sets f to its centre, 8
     - freg bench (samp load); the relock sweep of bench `model` over drift from -2.5 to
       +2.5 units, f at 0, 8 and 16 on entry and every ckdiv phase (relock_cycle8 and
       relock_cycle350); logic bench case `standby_exit` around the RTL
   * - DR4
     - a level meas_en admits every p0, so the line holds two or three pulses and the
       front-most encoder returns 28 instead of 4 at ss
     - breaks coarse_code_max, quad_error, duty
     - a pass admits exactly one pulse, the next p0 clocks the samplers, and the encoder
       takes the front nearest the line input
     - edet bench three-pulse case; line bench prints the front position at the sck edge,
       the loaded code and the window of decision delays after sck that gives that code at
       every frequency. The samplers are now clocked sense amplifiers behind the group
       footers (design notes, Edge detector samplers), and one decision delay fits the four
       frequencies at every corner (runs by hand before the receiver change: 3.27 to 11.16
       ps at tt, 11.73 to 23.57 ps at ss, 7.67 to 9.96 ps at ff). At ss the delay still
       moves with the number of samplers drawing on a footer (at least 1.9 ps), so the
       aperture bench's 11.54 ps lies 0.19 ps outside the ss window. Crossing runs: the
       new samplers pass the three-pulse case at ff, 125 C, 0.665 V (the old ones failed it),
       but the edge detector bench fails 1 of 21 cases at ss -40 C and 3 of 21 at ss with fast
       passives; still open
   * - DR5
     - the replica leaves out the sampling-clock delay, so half of the fresh passes need
       a carry
     - loses margin
     - the replica holds sbuf with a dummy of the 32 sampler clock loads
     - line bench prints the fine code a fresh pass needs, which must lie within 1 to 15.
       With the new samplers and ten replica loads (runs by hand before the receiver change):
       6.5 to 9.7 at tt, 1.9 to 5.6 at ss, and ff 0.37 at 4 GHz, below the window but inside
       the fine range, so no fresh pass needs a carry. One more replica load fixes ff but puts
       ss at 3.5 GHz at 15.07, so the replica alone can't serve both corners. In the sign-off
       run on c7d880b (bench lines, after the output path benches' latch repair) the window
       is 6.47 to 9.65 at tt,
       5.54 to 15.07 at ss and 3.78
       to 11.50 at ff: ff is inside now, and ss at 3.5 GHz is 0.07 above
       the window, still inside the fine range; still open at ss
   * - DR6
     - a carry reaches one pulse as new f with old c
     - loses margin
     - c and f reach their lines through core registers that load for the same pulse
     - `make carry` at tt (design notes, Forced carry): from (11, 0), 12.6 ps late, the
       first vote borrows to (10, 6) and one pulse is the first through both new codes; the
       period at the carry is 0.75 of a step beyond the commanded step of four, every other
       period within 0.05 ps of T, no pulse lost or added. In acquisition a period at a carry
       is off T by the commanded step, so the one-step rule is read as excess over it. ss and
       ff not run
   * - DR7
     - the quadrature overhead sits ahead of S1 only, so qp1 misses T/4 by 7 ps
     - breaks quad_error or duty
     - every entry to a section passes an identical merge stage
     - quadrature bench prints qp1 - T/4 and hp1 - T/2
   * - DR8
     - the closed transistor loop overruns 30 minutes
     - breaks static_phase_error, model_settle, model_code
     - one transistor deck a corner, started near lock; the loop bench prints its own
       CPU time and simulated span
     - the settled run, one vote past the model's settling, costs 2,260 to 2,530
       CPU-seconds a corner whole at 1 ps; bench `loop` runs it at every corner in two halves
       side by side and prints static_phase_error, model_settle and model_code (V1); lock
       keeps the two-run fallback
   * - DR9
     - a code register can load on a pm edge at which the logic's outputs still change
     - loses margin
     - upd is synchronised by two ck_r flops and each register loads once per toggle
     - `make carry` at tt: from (16, 2), 74.4 ps late, ckdiv rises 4.1 ps before pm's
       trailing edge, and both codes meet one pulse with one load per toggle. Beyond the
       window, from (17, 0) 84.3 ps late, the fine register loaded one pulse before c (a
       mixed pulse, periods +6.51 and -12.05 ps): c loads on ck_r's falling edge after ldt,
       f on pm's trailing edge, so a loop more than about 76 to 82 ps late at tt mixes one
       pulse. A pass leaves the error within 0.55 of a unit, so only override codes reach
       it; open, with the fix to try in the design notes

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - loss of lock counted during acquisition restarts a fresh pass whose lock point is
       near the end of the fine range, forever
     - breaks cold lock at some dies
     - count same-direction decisions only after lock is declared; before that restart
       only on c_ovf or a time-out
     - logic bench cases `cold_lock_low_end`, `cold_lock_high_end` and
       `loss_of_lock_period_step`
   * - R2
     - an input phase step lasts one cycle in an SMD, so a 10 ps step of ckin proves no
       settling
     - loop rows pass with no correction
     - the loop deck starts from codes 10 ps away from lock, so the error lasts until the
       loop removes it
     - loop bench
   * - R3
     - upd held high over consecutive steps loads a register on a pm that coincides with
       the next code change
     - one corrupted quadrature code
     - upd is a toggle; each register loads once per toggle
     - freg and edet benches (one load per toggle)
   * - R4
     - stopping the quadrature line with q_en stops hp and the main clock
     - cko stuck high or untrimmed duty
     - q_en gates only the quadrature latch; the line and the trim keep running
     - quadrature preset bench: the main clock's duty before and after q_en falls, and
       ckq held low (model bench); logic bench cases `quadrature_disabled` and
       `calibration_fails`; trim bench on transistors with q_en on and off
   * - R5
     - standby exit corrects the output at cycle 9, against the limit at cycle 8
     - breaks relock_cycle8
     - start the pass no later than cycle 3 after stby falls
     - rtm bench inside bench `model` fails if the stby to pass latency exceeds 3 cycles
       at any of its four stby phases; relock_cycle8 in bench `model`
   * - R6
     - at ss and 4 GHz a fresh pass gives c = 3 (front at 3.53 units). A loop locked at
       f = 0 that drifts by +2.5 units in standby has a replica longer than the period
       (front at -0.12 units), so the exit pass finds no pulse. Every empty pass was
       repeated, and the model's relock gave 3.05 units at cycle 8 and 32.4 fine steps at
       cycle 350. The same happens after reset or loss of lock whenever the period is
       shorter than the replica
     - the loop hangs in repeated passes at the bottom of the code window
     - an empty pass is repeated once. The second empty pass in a row is taken with the c
       that edet kept and f = 8, and the fine loop reaches the lock point at c = 0 through
       carries
     - logic bench case `c_ovf_every_pass`; the relock sweep of bench `model`. With the ss
       figures the +2.5 unit, f = 0 entry now locks and is 1.44 fine steps off at cycle
       350. Cycle 8 still shows 3.05 units, set by the core's own exit pass

Work plan after the first loop
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - with one fine step a vote, a settled transistor run from 10 ps needs 130 to 150
       reference cycles (65 to 90 CPU-minutes a corner). A faster acquisition fails if it
       overshoots past the lock point, or if a carry falls inside a multiple step
     - breaks the CI budget
     - acquisition steps by 4, 2 and then 1 fine steps a vote, the size halving at each
       reversal, until the third reversal starts tracking; a multiple step is taken one
       fine step at a time, so a carry and its wrap by NF fall inside it
     - logic bench cases `acquisition_overshoot`, `acquisition_carry` and
       `acquisition_10ps`, each at the three corners' step sizes. Cost measured
       (design notes, Simulation cost): the loop deck keeps its 1 ps step (2 ps moves the
       errors by 1.6 ps, looser tolerances save 7 %), and the settled run from 10 ps still
       needs 88 reference cycles, 4,000 to 4,800 CPU-seconds a corner on a loaded machine,
       because one vote takes eight reference cycles. It is the make target
       `loop-settled` (static phase error 0.05 / 0.07 / 0.51 ps, model 0 % at every
       corner, design notes, Settled loop on transistors); in CI since the split run of V1
   * - W3
     - starting a transistor deck through register writes costs a divided-clock period
       (2 ns, about 4 CPU-minutes) a write and lets c load with a pulse in the line
     - wastes CI time, corrupts the start
     - the d_cosim wrapper presets the logic at reset release (fine acquisition at the
       deck's codes, NF, q_off, trim tracking), and the deck keeps its `.ic` presets of the
       core registers
     - loop bench transistor run
   * - W2
     - the trim, the settled runs, the flow and the fault reruns together overrun a 2-core
       machine's 120 minutes of CI
     - CI does not land
     - a CPU ledger of every CI bench at every corner in the design notes; CI's benches stay
       under 200 CPU-minutes in all. The settled runs stay a make target (W1), and the short
       transistor run of bench loop lasts the specification's ten cycles and two more
     - the CPU ledger (design notes), kept from each sign-off run: 176.1 CPU-minutes and 40
       minutes of wall time on ec84adb. The flow and the fault reruns are not in it yet
   * - W4
     - relock_cycle350 judged on the detector's own offset (-0.19 ps) while the loop dithers
       around +1.8 ps at tt
     - hides a missed row
     - the model takes the loop offset measured with both receivers, their real input edges
       and loads into the detector
     - offset bench inside bench `model` at every corner (loop_offset_ps), passed to the
       relock and cold-lock runs of the model. The skew was the receivers' dependence on
       their input edge; the receiver now fires on the lower half of a rising edge, and the
       offset bench gives -0.27 / -0.45 / -0.26 ps at tt / ss / ff (was -0.91 / -2.65 /
       +0.06), inside the 0.6 ps target, and -0.27 and -0.40 ps at the two temperature
       crossings. The model's fixed path is referred to the pins by the two receivers'
       delays
   * - W5
     - the tree loaded with its fanout adds 15 to 29 ps, while c = 3 at ss and 4 GHz leaves
       17 to 34 ps before the code falls below 2
     - breaks coarse_code_min
     - the tree's depth is sized to the window (four levels of fanout 5, 53.0 / 71.2 / 41.4
       ps at tt / ss / ff), and the insertion delay window is an operating condition
     - tree bench at the corners and crossings; coarse_code_min and coarse_code_max in bench
       `model` at every corner
   * - W6
     - every wire load doubled (0.3 fF a net): the coarse unit slows by 25 to 39 %
       (17.3 to 24.0 ps at ss) and the fixed path by 12 to 33 ps, so the 4 GHz code at ss
       falls from 3 to 1; the quadrature trim at ss runs out of range below its first code;
       at tt the four line runs fit no single sampler decision delay
     - breaks coarse_code_min at ss, and the quadrature and relock rows cannot be measured
       at tt and ss
     - not fixed. The coarse unit's internal nets carry little device load besides the
       wire, so the fix to try is a coarse unit with larger devices and a shorter fixed
       path, sized against the doubled load
     - `make wire-study` (doc/wire_load.rst), outside CI

Review of the corners work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - static_phase_error, model_settle and model_code were met only by the make target
       loop-settled, so CI never measured them
     - the rows can never be signed off
     - bench `loop` runs the settled transistor run at every corner, for the cycles that the
       model from the same start needs to settle plus one vote, in two halves side by side
       split at the dither entry, or before it where that shortens the longer half; the
       second half starts from the state that the model's votes give the logic (the d_cosim
       wrapper writes and reads a state line), and the bench fails unless the first half
       ends in that state. The quadrature trim's fields
       are printed but left out of the check, because the model does not give the trim
       detector's votes near its flip
     - bench `loop` at tt, ss and ff in the sign-off run on c12e74e: static phase error
       0.064 / 0.072 / 0.510 ps, model_settle 0.00 / 0.00 / 20.00 %, model_code 0.00 / 0.00 /
       8.00 % (design notes, Settled loop on transistors, Split run in bench loop)
   * - V2
     - a fault on a relock row reran the whole bench `model` (2,000 to 3,300 CPU-seconds a
       corner) at every corner after every other check
     - CI overruns its time
     - bench `model` is split into `lines`, `quad`, `mismatch`, `noise` and a short `model`
       (two line runs, the path runs, the section and trim votes for the overhead, the offset
       bench, a cut rtm deck, the model)
     - bench `model` took 668 / 748 / 808 CPU-seconds at tt / ss / ff by hand, under the 900
       allowed, and 855.7 / 758.4 / 865.0 in
       the sign-off run on c7d880b; on a fuller machine in an earlier CI run it took up to
       1,087, so the margin is thin; 526 / 496 / 544 in the run on c12e74e, on a faster day.
       The CPU ledger (design notes) keeps every bench at every corner
   * - V3
     - the loop deck's time step was not converged: 12.01 / 10.34 / 9.93 ps of error at
       2 / 1 / 0.5 ps
     - hides an error of about 0.5 ps in the settled figures
     - the settled run compared at 1 and 2 ps at every corner, on its own figures, with the
       model's block runs at the run's step; 1 ps kept, and the step error left at 1 ps
       estimated as a third of the pair's difference
     - design notes, Time step: at 2 ps the static phase error moves by 0.71 ps at tt and
       0.67 ps at ss, settling and code move differ at ss, and the ff line deck stops; step
       error at 1 ps about 0.24 ps. The 0.5 ps run at tt was not made
   * - V4
     - rtm's standby, measure and load synchronisers and the fine register's write-pulse
       generator had no reset, and every loop deck preset them with `.ic`
     - from 0 V a pass can start as reset ends, or the first code load can be missed or
       load the logic's reset code
     - the six synchroniser flops clear on reset, and the fine register clears its follower
       to match ldt with the write pulse held off; the loop deck presets only the code bits
     - benches/rtm.sp and benches/fine_freg.sp at tt, ss and ff (the register's deck now
       starts with the follower powered against ldt); `make powerup` at ff, -40 C, 0.735 V
       and ss, 125 C, 0.665 V: one pass, its code the line code's (16 and 3), every upd
       toggle loaded, the core's codes the logic's (design notes, Power-up from zero volts)
   * - V5
     - the loop deck's bridge outputs drove the lbufs directly, and the logic read its reset
       ahead of its source resistance
     - an ideal source between the logic and the core
     - every logic pin reaches its lbuf through 100 ohm times kr and 0.15 fF times kc, and
       the logic reads rstn after the resistor; the deck's clock, reset and standby nets
       carry their wire too
     - tcl/netgen.tcl loop deck, in every loop run of bench `loop`
   * - V6
     - the output path benches reset the SR latch with pgen's pr 20 ps after ck_r (cko at
       29 to 62 % duty) and loaded pr with 4 fins against 33 in the core
     - u, s and the fixed path measured away from the core's conditions
     - the latch is reset at pm + T/2 through an lbuf, as the quadrature line's half-period
       tap does, with pr held low and loaded by the replica's receiver
     - benches/pathdelay.sp and benches/noise_path.sp: cko 49.6 to 50.7 % duty; u, s and
       d_fix move by at most 0.05 ps, 0.005 ps and 0.13 ps, NF unchanged, random jitter at
       ss 0.577 ps against 0.591 (design notes, Latch reset in the output path benches)
   * - V7
     - benches/lines_pulse.sp printed a width of 0 when no trial pulse crossed, and the
       crossing script read 0 as a pass
     - a crossing check that cannot fail
     - the widest trial runs first and a miss fails the deck; tcl/crossings.tcl takes no
       zero width as a pass
     - a copy with the upper end at 4 ps fails at tt; the deck as it is passes at 18.39 ps
   * - V8
     - with 0.3 fF of wire, bench `model` stopped because no single sampler decision delay
       fitted the four line runs (8.39 against 8.15 ps)
     - a bench stops on a model fit
     - bench::decision_delay returns the nearest delay and the misfit, printed as
       model_decision_delay_misfit_ps
     - pytest cases of the fit (known answer, both orders, a gap, garbled input); bench
       `model` prints a misfit of 0 at every corner
   * - V9
     - clearing the override bit in standby kept the trim's votes and history from before
       the override. From OVR_Q = -63 with two late votes kept, the first vote after the exit
       pass stepped q_off to -64 and set cal_fail, the trim then moved by single steps,
       STATUS read trim done throughout, and lock came 216 ckdiv edges after stby fell (189
       from +63). The model had the same rule, so the bench compared equal
     - a legal register sequence sets cal_fail until reset and delays lock by about 190
       edges
     - a write that clears the override bit restarts the trim search and clears its history
       on the edge of the write, in every state, in the RTL and the model alike
     - logic bench cases override_cleared_in_standby_low and override_cleared_in_standby_high
       (OVR_Q = -63 and +63): cal_fail stays 0, the trim moves after the exit start with 17
       and 15 steps of 4, trim done reads 0 from the clear until the trim settles, and lock
       comes 26 and 24 edges after stby fell, within the 30 required. On the RTL before the
       repair both cases miss, with cal_fail set
   * - V10
     - the NF register accepted 1 to 16, but each quadrature section decodes step codes 0
       to 10, so from NF = 12 the upper step codes added no delay. The model's section took
       every step code as a load, and acquisition_10ps built plants with NF 7 and 14, which
       no corner has
     - dead quadrature codes at a register value the logic accepts
     - NF writes above 11 are refused and leave the register as it was. The limit is one
       named constant in the RTL and the model, the model's parameters refuse NF above 11,
       and the model's section adds no delay past step code 10
     - logic bench case nf_beyond_decode: NF 11 is taken, 12 to 16 are refused with the
       register and the model keeping their NF, the loop locks, and no quadrature step code
       exceeds 10. bad_register_writes also writes 12 and 16. acquisition_10ps runs each
       corner's own unit and step (NF 10, 11 and 10) with its checks unchanged. On the RTL
       before the repair both register cases miss

Review of the flow and release work
-----------------------------------

The flow and release work was reviewed at its landing against a CI run on a clean clone,
the routed logic in OpenROAD and the settled loop's traces, and the plan for the contract
change was read against the cells, the RTL, the model and the specification. The findings
below keep the review's numbers. F2, F3 and P5 (the logic's power, the routed block's DRC
and the standby activity) were covered by the logic power and DRC work that followed, and
F5 (CI's CPU) is open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - the routed logic missed setup by 1.168 ns (slow) and 0.431 ns (fast): the old
       contract handed the votes over 0.48 T, and the pass with its coarse code about one
       reference cycle, before the edge that acted on them, and upd and meas_req had to
       reach rtm by the next rise of ck_r
     - flow_setup_slow and flow_setup_fast open
     - the contract changed in rtm, the logic and the model together: votes latched in
       counts 1 and 2, the pass and standby inputs in port registers (rtm holds stby_sync
       and pass_done across the rise that makes ckdiv), requests taken on the second rise.
       The logic computes register to register over a period
     - bench flow (setup 0.046 and 0.186 ns in CI on 2a1f126; 0.026 and 0.181 ns with
       the output budget of L5), rtm and rtm latency benches at every corner (Design notes, Contract change and
       the lean logic)
   * - F2
     - the IP's power counted none of its logic, 200 flops on ckdiv in lock and in standby;
       report_power gave 0.157 mW for the clock network alone (vectorless, typical corner)
     - standby_power (stretch) missed once the logic counts: the logic took 0.2776 mW in
       standby, 0.353 mW with the core
     - the flow bench prints the logic's power at the typical Liberty corner
       (logic_power_track_mw, logic_power_standby_mw). Two clock gates, only stby_port and
       ovf_port on ckdiv, and a clock tree without insertion delay take the logic's standby
       power to 0.0211 mW; the datasheet and README give the IP's totals
     - bench flow by hand on the gated block (2026-12-23): 0.4490 mW in lock, 0.0211 mW in
       standby, IP standby total 0.0962 mW; the three attempts in Design notes, Logic power.
       The CI run that the README names prints both figures again
   * - F3
     - ORFS's KLayout DRC gave 195 markers on the routed logic, none of them judged, while
       gcd through the stock flow gives 41
     - layout markers of unknown cause
     - `make drc` runs gcd and the logic through ORFS's own DRC and counts the markers by
       rule (235 on the logic of 050e243). Each class that gcd lacks was traced to its
       cells. OAI21x1, AOI21x1 and AO31x2 (the router's VIA12 pads, M1.S.6 and M1.S.4-5)
       and AO211x2 (its own layout, GATE.ACTIVE.S.4) are kept out of the mapping. V0.S.1
       and two LIG rules inside DFFASRHQNx1 and the tie cells, and the M4 line-end rules
       and M5 line-end rules from the router, are listed with their reasons (Logic flow,
       section DRC)
     - `make drc` on ebcf50d (2026-12-23): 204 markers against gcd's 41, none in the mended
       classes; on 49572e2, with the clock gates: 148, none in the mended classes. Bench
       flow on the same block: setup 0.0214 and 0.1590 ns, hold 0.0371 and 0.0171 ns
   * - F4
     - the flow's timing repair was cut (5 % of the failing endpoints, no repair after
       global routing, no last gasp) while setup failed
     - repairs that stop short of what ORFS would do
     - TNS_END_PERCENT, SKIP_INCREMENTAL_REPAIR and SKIP_LAST_GASP removed from
       flow/config.mk, so ORFS's defaults apply
     - bench flow, with setup met at both corners
   * - P1
     - with pass_done, c_code and c_ovf in port registers, the stale pass_done that MEASURE
       used to skip moves to the next edge, and after the logic's own request it would take
       the previous pass
     - wrong coarse code after a repeat, a loss of lock, a time-out or a forced pass
     - after its own request (meas_req high on the previous edge) the logic reads the pass
       from the second edge; after a standby exit the next edge is valid, since stby_sync
       passes through the same register. RTL and model alike
     - logic bench cases c_ovf_during_pass, c_ovf_every_pass, time_out_before_lock and
       registers; model tests of the repeat and the time-out
   * - P2
     - the trim detector is clocked by pm and judges a pulse later than the main one, so
       the model handed the trim vote over one pulse fresher than the cells
     - a model that is too optimistic once the latches close earlier
     - the model keys the trim decision of p0(k) to cycle k + 2 and latches each vote in
       its own count (pd_capture 3, qd_capture 2); both votes of an edge come from the
       pulse four cycles before it, three cycles after the codes of the previous edge
       reached the lines
     - model test test_vote_capture_cycles; rtm bench checks of each latch's count. Bench
       loop compares the transistor loop with the model: it joined at ss only until the
       preset decks held the first ckdiv edge after reset, whose votes were latched before
       any pulse reached the detectors; since then it joins at tt, ss and ff (design notes,
       Held first edge of the preset decks)
   * - P3
     - upd, meas_req and run_req left the logic's flops too late for the next rise of ck_r
     - setup misses of 0.16 to 0.23 ns
     - rtm takes upd and meas_req through one flop each that loads only on the second rise
       after the edge, so ldt still moves on R2 and the code latency stays three cycles.
       run_req, q_en and q_trim are levels, each with a false path that names the flop or
       the qsteer devices that take it
     - rtm latency bench with upd and meas_req driven 400 ps and 20 ps after ckdiv at every
       corner (code latency 3); bench flow's output groups
   * - P4
     - one more edge between q_off and q_code would make the trim overshoot near the ends
     - cal_fail within 8 codes of either end
     - q_code stays on the edge of the q_off it decodes: each trim vote has its own
       decoder, and the pair of votes picks the code
     - logic bench cases calibration_fails, override_cleared_in_standby_low and _high; the
       decode checked against the reference over every NF, c, f and q_off end (Design notes,
       Contract change and the lean logic)
   * - P5
     - a standby figure from a whole bench case averages tracking and passes, synthesis
       purges the RTL's internal names, and a clock gate in rtm would hide standby entry
       and the register writes from the logic
     - a standby figure that is wrong, and a gate that breaks standby
     - one dump window per figure (the held lock of tracking_lock_noiseless, the 64 standby
       edges of standby_held); the annotation is printed beside each figure and the bench
       fails with no register output annotated. The RTL's VCD annotated 107 port pins and no
       register, so the activity comes from the routed netlist in Icarus. The gates are in
       the logic: stby_port stays on ckdiv, the register block is clocked on every write,
       and the edge that leaves standby opens the sequencer's gate
     - bench flow (194 of 194 register outputs annotated in each window); logic bench cases
       standby_held, standby_register_sequence and standby_override_sequence on the gated RTL

The project's own findings from the same work keep their rows below, renumbered L1 to L3;
L4 and L5 come from the sign-off of the new contract.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - the logic turns pd_late, qd_late, pass_done and the pass's c_code into the next codes
       on the very ckdiv edge that takes them, while rtm and edet move them between about
       0.12 and 0.31 ns before that edge at 4 GHz. The first flow run, which gave every port
       700 ps, hid this, and its worst path (145 cells, 5.6 ns at the slow corner) could not
       have met even that
     - setup of the routed logic fails at both corners
     - the late inputs now select among next states computed in advance, the quadrature
       decode compares against thresholds, and the SDC states each port's real arrival
       (setup -1.168 and -0.431 ns, from -5.573 and -2.659 with the same budgets). The rest
       was closed by the contract change of F1
     - bench flow
   * - L2
     - a fine load wired to the wrong control keeps the span that bench lines judges, so a
       dead fine code and a double step pass every sign-off row
     - dither twice as wide, static error, no row fails
     - the fine stage's own check of its 16 steps at the three corners (DNL within 0.5 LSB)
     - `make check-fine` and the planted fault fault_circuit
   * - L3
     - STATUS read trim done in override while q_off came from OVR_Q, from a history kept
       before the override
     - a false trim done in override and after a standby exit with the override held
     - every edge that loads the override codes clears the trim history, in the RTL and the
       model
     - logic bench case standby_override_sequence and a model test; the planted fault
       fault_logic undoes the repair by one edge
   * - L4
     - every deck that starts the logic from its preset or a state line took a vote on the
       first ckdiv edge after reset, whose decisions rtm latched before any pulse reached a
       detector, so the settled run stepped the wrong way at tt and ff and its halves did
       not join
     - loop_lock, static_phase_error, model_settle and model_code unmeasured or failed at tt
       and ff
     - the d_cosim wrapper and the model's preset loop hold that edge from the logic; the
       split run's second half starts a ckdiv period early
     - bench loop at tt, ss and ff in CI on 2a1f126; pytest test_preset_loop_holds_its_first_edge;
       tclsh tb/run.tcl cosim (Design notes, Held first edge of the preset decks)
   * - L5
     - the SDC's output budget to the core (2 T - 60 ps after ckdiv) did not count the
       core's input buffer and wire, and ckdiv lags ck_r by 59 ps at ss: with the logic at
       that limit, rtm took every request and code a ckdiv period late
     - a block that meets the flow's budget could still miss the core's capture by a
       ckdiv period at ss
     - the budget keeps 100 ps (2 T - 100 ps)
     - bench loop by hand at ss with the logic's outputs 400 ps after ckdiv: the same
       figures as with 50 ps; flow bench on the new SDC (Design notes, Output budget at the
       core's capture)
