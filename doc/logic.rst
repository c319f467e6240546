Loop logic
==========

`smd_ctrl` (rtl/smd_ctrl.sv) is clocked by ckdiv, the reference divided by 8, and takes
one vote of each detector on every rising edge of ckdiv. rtm latches the main decision
on the falling edge of ck_r in the third reference cycle before that ckdiv edge and the
trim decision on the one in the second, so the logic has 2.5 and 1.5 reference cycles
to act on them. A code set by the logic reaches its line through the core's registers
three reference cycles after the ckdiv edge that set it, so both votes of the next edge
come from the fourth pulse with the new codes. The other core outputs (`pass_done`,
`c_code`, `c_ovf` and `stby_sync`) are taken into port registers on every edge and acted
on one edge later, so each of them needs only a flop's setup within the edge that first
sees it. The phase-domain model (smd/model.py) carries the same rules, and the logic
bench checks the one against the other.

.. list-table::
   :header-rows: 1
   :widths: 18 10 52

   * - port
     - direction
     - function
   * - ckdiv, rstn
     - in
     - clock; asynchronous reset, active low
   * - pd_late, qd_late
     - in
     - votes of the main and the trim detector
   * - c_code[4:0], c_ovf, pass_done
     - in
     - the edge detector's c register, its overflow flag and the end of a pass
   * - stby_sync
     - in
     - stby after rtm's synchroniser
   * - reg_we, reg_addr[3:0], reg_wdata[15:0]
     - in
     - register port
   * - meas_req, run_req
     - out
     - pass request (one ckdiv period high), pulse enable
   * - c_ld, c_set[4:0], f_th[15:0], q_code[7:0], upd
     - out
     - codes and their load toggle
   * - q_en, q_trim
     - out
     - quadrature latch enable, trim latch enable
   * - reg_rdata[15:0]
     - out
     - register read data
   * - lock, trim_done, cal_fail, state[2:0]
     - out
     - status, as in STATUS
   * - coarse[4:0], fine[4:0], q_off[6:0]
     - out
     - live c, f and q_off, as in CODES and QCODE

Sequence
--------

The first edge after reset fills the port registers, and the second requests a measure
pass by raising `meas_req` for one ckdiv period. rtm ends the pass about five reference
cycles later, so `pass_done` is high at the next ckdiv edge and reaches the sequence
through its port register one edge after that. From the second edge after the request
on, the first edge whose port register holds `pass_done` high takes `c_code` as the
coarse code, sets the fine code to its centre (8) and starts fine acquisition. The port
register of the edge that raised the request is never used, because the `pass_done`
held there is left from the previous pass. `c_ovf` is read only with the pass that set
it.

A pass that ends with `c_ovf` found no pulse in the line. Edet has then kept its c and
freg has loaded f = 8. The logic repeats such a pass once, because a lone empty pass can
be a transient, and requests the repeat on the edge after the one that read it, so that
`meas_req` falls in between. If the repeat ends with `c_ovf` as well, the logic takes it as it takes a
good pass: `c_code` (the kept c) becomes the coarse code, f is set to 8 and fine
acquisition starts. This is the case when the period stays shorter than the replica,
where the lock point can still lie within reach of the fine loop at the bottom of the
code. Lock, loss of lock and the time-out then follow as after any other pass. An empty
pass is repeated only if no empty pass has been repeated since the last pass taken, so a
request never leads to more than two passes.

Fine acquisition steps on every vote, first by 4 fine steps, then by 2 after the first
reversal of the vote and by 1 after the second. The vote that makes a reversal already
steps by the new size. The vote of the third reversal steps by 1 and tracking starts
with the next vote. The first vote is taken on the edge after the one that took the
pass. A 10 ps error thus reaches its final dither span within 6 votes (43 reference
cycles after the first vote) for any fine step from 0.85 to 1.7 ps. In tracking the
logic takes three fresh votes with the codes held and steps one fine step by their
majority.

The fine code runs from 0 to 16 on a ring shifter. A step past either end carries one
unit into c and wraps the fine code by NF, also inside a step of 2 or 4: f = 15 stepped
up by 4 gives c + 1 and f = 19 - NF. A multiple step is taken one fine step at a time,
so with NF below 4 it can carry more than once. At c = 0 or c = 31 the fine code stops at
its end. A step that stops at an end still counts as a step for lock and loss of lock.

Every ckdiv edge that changes c, f or q_code toggles `upd` exactly once, and an edge that
changes none of them leaves it. `c_ld` is set with the toggle when c has changed, so a
step with a carry loads the edge detector's c register and one without leaves it. The
toggle that takes a pass has `c_ld` low, because the pass has loaded c itself, and every
toggle in override has `c_ld` high.

The fine loop locks when the fine code has stayed within a span of 3 steps over the last
six steps since the pass with no carry. Lock is declared on the edge whose step completes
such a window, if the quadrature trim is done at that edge as well. Lock needs the trim
whether the quadrature clock is enabled or not. Once declared, lock stays set until loss
of lock, a new pass, standby or override.

Loss of lock
------------

Once the fine loop has locked, six consecutive steps in one direction clear lock and
start a new measure pass. Before that, steps in one direction are not counted: a new
pass starts only when the fine loop has not locked by the 160th ckdiv edge after the
edge that took the pass. That is longer than tracking across the whole fine range and
one carry (at most 32 steps of 3 votes) and the lock window after it. Both rules look at the fine loop's own lock and not at the `lock`
output, so a trim that fails never restarts the fine loop. The edge that requests the
new pass moves no code.

When every pass is empty, each of these requests gives two passes, and fine acquisition
starts again from the kept c. If the lock point lies below c = 0, f = 0, the fine code
stops at 0, the fine loop locks there, and the six steps down that follow clear lock. The
loop then repeats two passes and the walk to the end of the code for as long as the
period stays that short, with lock reported for part of the time. After the first pass
taken it never spends more than five ckdiv edges at a time in passes.

Quadrature trim
---------------

The quadrature code is a quarter of the coarse-plus-fine code plus the offset q_off, in
fine steps, split into whole units and the steps left over::

    q_steps = floor((c NF + f) / 4) + q_off,   clamped to 0 .. 16 NF - 1
    q_code  = {q_steps div NF, q_steps mod NF}

The trim runs from the first code load after reset, alongside fine acquisition, and
never stops. It votes on the same edges as the fine loop, in acquisition and tracking
only. Each vote of `qd_late` (the second hp later than the next pm, so 4q longer than T)
moves q_off down, otherwise up, with the same step sizes, reversal rules and
majority-of-three tracking as the fine loop, counted on its own votes. One search block
(`smd_search`) serves both. A new pass does not restart the trim, and only reset and the
release of an override do. q_code is always computed from the live c, f, q_off and NF.

q_off is a 7-bit signed register (-64 to 63) and stops at either end. `cal_fail` is set
when a trim step leaves q_off at -64 or 63, and it stays set until reset. Trim is done
(`trim_done`) while q_off has stayed within a span of 3 steps over its last six steps and
none of those steps ended at -64 or 63. The fine loop goes on and locks, and lock is then
reported only if the trim settles later away from the ends.

`q_trim` is high whenever the logic is out of reset, so the trim latch always runs.
`q_en` gates only the quadrature latch.

Standby
-------

`stby` goes to rtm, which synchronises it on ck_r, stops pgen after the pulse in flight
and so freezes every code register. The logic takes `stby_sync` high into its port
register on a ckdiv edge and, on the next edge, enters standby from any state, holds
every code, takes no votes and clears lock. A pass that it had requested is dropped.

When `stby` falls, rtm starts a measure pass on its own, 1.6 to 2.6 reference cycles
after the edge, and `pass_done` rises about two and a half cycles after the pass starts.
The first ckdiv edge whose port register holds `stby_sync` low moves the logic to measure
(state 1), and it then takes that pass on the first later edge whose port register holds
`pass_done` high. The port register read on the edge that leaves standby can't be used,
because `stby_sync` may have fallen on the reference edge that it was taken on, and
`pass_done` was then still high from the last pass before standby. It is valid from the
next edge on, since `stby_sync` and `pass_done` pass through port registers taken on the
same edges, and the pass has always ended one ckdiv period after `stby_sync` fell. The
logic takes c, sets f to the centre, and starts fine acquisition, 18 to 26 reference
cycles after `stby` falls. q_off and the trim state are kept over standby,
unless the override bit is cleared there. Relock is counted from the `stby` edge.

Two clock gates (the kit's ICGx1 cell, a latch and an AND in simulation) stop the logic's
clock in standby. Only stby_port and ovf_port of the core port register see every ckdiv
edge.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - clock
     - registers
     - open on an edge when
   * - ckdiv
     - stby_port, ovf_port
     - always
   * - ckdiv_active
     - state, the sequencer and codes, both searches, the lock and trim histories,
       port_ready, pass_port, c_port
     - state is not standby, or stby_port is low (the edge that leaves standby), or a
       write to CTRL releases the override
   * - ckdiv_write
     - the register block (CTRL, OVR_C, OVR_F, OVR_Q, NF, ovf_seen)
     - reg_we is high, or ovf_port is high while ovf_seen is low

On every edge that a gate keeps closed, each register behind it would load its present
value, so the gates change no output and no register read. pass_done and c_code are read
only outside standby and on the edge that leaves it, which ckdiv_active clocks. The logic
bench runs every case on the gated RTL, and the flow bench runs tracking_lock_noiseless and
standby_held on the routed netlist (Logic flow, Power).

`stby` must stay high for at least 16 reference cycles (two ckdiv periods). The logic
samples `stby_sync` only on ckdiv edges, so a shorter pulse can pass unseen while rtm
still stops the pulses and runs its exit pass, and the logic would then keep its old c
while the core holds the new one until the next carry reloads it.

Register block
--------------

The register port is synchronous to ckdiv: `reg_we`, `reg_addr[3:0]` and `reg_wdata[15:0]`
are taken on a rising edge, and `reg_rdata[15:0]` shows the addressed register
combinationally. Unused bits read zero. An unmapped address (8 to 15) reads zero and
ignores writes. A write of NF outside 1 to 11, or of an override f above 16, is refused
and the register keeps its value. The whole 16-bit word is compared, so 33 is refused
as NF although its low five bits are 1. NF stops at 11 because each quadrature section
decodes step codes 0 to 10 only, and with a larger NF the upper step codes would add no
delay.

The register map and the state codes are given in the datasheet (section Register map).

The codes and q_off reset to 0, so CODES and QCODE read 0 until the first pass is
taken. `run_req` and `q_trim` rise on the first ckdiv edge after reset.

The sequencer sees the override bit one edge after the write that sets it. While the bit
is set the loop takes no votes and the core is loaded with OVR_C, OVR_F and the
quadrature code of those codes with OVR_Q as q_off. Entry always toggles `upd`, and a
later write of an override register loads again on the next edge. Clearing the bit
starts fine acquisition from the override codes, with no measure pass. An override set
during a pass or standby takes effect when the pass is taken.

Every edge that loads the override codes clears the trim's history, because q_off then
comes from OVR_Q and not from the trim. STATUS therefore reads the trim as not done for as
long as the override holds, in standby too. Clearing the bit also restarts the trim
acquisition on the edge of the write, in every state. The trim's votes, reversals and history are cleared, so the next trim vote steps
by 4 from the q_off in place, and STATUS reads the trim as not done until it has settled
again. A release in standby or during a pass thus keeps no vote from before the
override, and the trim acquires again from the first vote after the pass.

A forced measure pass is taken in acquisition and tracking only. It clears lock and
requests the pass on the edge of the write, and the sequence runs from the pass.

Standby register sequence
-------------------------

Standby needs no register write. The stby pin alone enters and leaves it, and the codes
and q_off that the logic holds at entry are kept. Every register stays writable in
standby. We count time in ckdiv edges from a stby edge, the first ckdiv edge after it being
edge 1 (one edge is eight reference cycles). The bounds below are checked by the logic bench
(cases standby_register_sequence, standby_override_sequence, standby_exit,
override_cleared_in_standby_low and _high, and standby_held, which stays in standby for 64
edges with nothing written) on the RTL around the model's core, with the
typical-corner plant and no noise. The figures quoted come from `python3 tb/logic_bench.py`
on the RTL that closed the logic's timing (model core, not schematic), whose notes the
logic bench of the sign-off run prints again.

Entry
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - step
     - action
     - logic and STATUS
   * - 1
     - read STATUS
     - lock = 1 with state 3 (or 2) is the normal starting point
   * - 2
     - raise stby
     - rtm stops pgen after the pulse in flight
   * - 3
     - poll STATUS until state reads 4
     - state 4 by edge 3 at the latest, lock = 0 from that edge on
   * - 4
     - read CODES and QCODE if the codes are wanted
     - the codes held by the lines, unchanged until the exit pass

stby must then stay high for at least 16 reference cycles (see Standby). Standby can be
entered from any state. If it is entered while a pass runs (state 0 or 1, after a forced
pass or a loss of lock), the logic drops the pass, but the lines may already have loaded
that pass's c and f = 8 while CODES still shows the codes from before (four of eight stby
phases in the bench). A dropped pass can also end with no pulse and set STATUS bit 6 (one
phase of eight). The exit pass puts the same codes in the logic and the lines, and bit 6
can be cleared after the exit.

In standby
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - write
     - effect
   * - CTRL bit 0 (q_en)
     - q_en follows on the edge of the write. The lines are stopped, so the quadrature
       clock resumes with that setting at the exit.
   * - CTRL bit 2 set
     - the codes are kept, and the exit pass is followed by the override codes (state 5)
   * - CTRL bit 2 cleared (a release)
     - the trim restarts on the edge of the write, so trim_done reads 0. The exit goes to
       acquisition from the exit pass, with the q_off in place.
   * - CTRL bit 1
     - no pass in standby. The exit makes its own pass.
   * - OVR_C, OVR_F, OVR_Q
     - read back at once, loaded after the exit pass and only with bit 2 set
   * - NF
     - q_code stays as it was in standby. The exit pass loads the q_code of the new NF.
   * - STATUS bit 6
     - cleared as in any state

CTRL is written whole, so every write must carry the q_en and override bits that are
wanted, usually as read from CTRL. A write of q_en with bit 2 at 0 releases an override.

Exit
~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - step
     - action
     - logic and STATUS
   * - 1
     - lower stby
     - rtm restarts pgen and starts the exit pass
   * - 2
     - none
     - state 1 (measure) on edge 1, 2 or 3
   * - 3
     - none
     - the exit pass is taken by edge 4: state 2 with c from the pass, f = 8 and q_off
       kept, or state 5 with the override codes
   * - 4
     - poll STATUS until lock = 1, then use the clocks
     - lock by edge 30 (240 reference cycles)

stby must stay low until the pass is taken (step 3) before it rises again. The lock bound
holds for delays that drift by up to 2.5 coarse units in standby, from every fine code at
entry and every phase of stby against ckdiv. It also holds for an override cleared in
standby while the trim point lies within about 84 codes of OVR_Q, because the trim then
travels four codes an edge. The bench gave lock by edge 29 at the worst drift
(standby_exit), by edges 27 and 25 with OVR_Q at -63 and 63 and the trim point near 4
(override_cleared_in_standby_low and _high), and by edges 12 and 13 with no drift
(standby_register_sequence). The output error is already within one coarse unit by
reference cycle 8, but the deskew is settled only at lock.

trim_done read in standby and before lock after a plain exit is the trim's state from
before the entry, since the trim is kept. Lock needs the trim done on the edge that declares
it, so once lock reads 1, lock and trim_done are both current again.

With an override
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - override bit
     - across standby
   * - set before entry, kept
     - the override codes are kept in standby. OVR_* written there are loaded after the exit
       pass, which ends in state 5 with c_ld set. lock and trim_done read 0 throughout.
   * - set in standby
     - the codes from before entry are kept in standby and the override codes follow the
       exit pass (state 5)
   * - cleared in standby
     - a plain exit from the exit pass. The trim acquires again from the q_off in place,
       which is OVR_Q if the override had been entered.
   * - set and cleared in standby
     - a plain exit, with the trim restarted from the kept q_off

To leave an override, we recommend clearing bit 2 in standby, so that the exit pass
measures c and lock follows within the bound above. A release outside standby starts fine
acquisition from the override codes with no pass, which is quick only when those codes lie
near the lock point. Otherwise a forced pass (CTRL bit 1) can be written once STATUS reads
state 2.

With the quadrature clock off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CTRL = 0 (override clear) written before or in standby keeps q_en low through the exit.
The trim latch runs on q_trim regardless, so lock comes within the same bound as with q_en
high (11 edges in the bench). CTRL = 1 written after lock raises q_en on the edge of the
write, and lock is kept.
