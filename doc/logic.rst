Loop logic
==========

`smd_ctrl` (rtl/smd_ctrl.sv) is clocked by ckdiv, the reference divided by 8, and takes
one vote of each detector on every rising edge of ckdiv. rtm captures both decisions on
the falling edge of ck_r before that ckdiv edge, so each vote is the detector's result
for one reference edge. A code set by the logic reaches its line through the core's
registers about three reference cycles after the ckdiv edge that set it, so every vote
after a code change is fresh. The phase-domain model (smd/model.py) carries the same
rules, and the logic bench checks the one against the other.

Sequence
--------

After reset the logic requests a measure pass. When `pass_done` is seen on a ckdiv edge
later than the request, it takes `c_code` as the coarse code, sets the fine code to its
centre (8) and starts fine acquisition. A pass that ends with `c_ovf` is repeated.

Fine acquisition steps on every vote, first by 4 fine steps, then by 2 after the first
reversal of the vote and by 1 after the second. The third reversal starts tracking. A
10 ps error thus reaches its final dither span within 6 votes (43 reference cycles
after the first vote) for any fine step from 0.85 to 1.7 ps. In tracking the logic
takes three fresh votes with the codes held and steps one fine step by their majority.

The fine code runs from 0 to 16 on a ring shifter. A step past either end carries one
unit into c and wraps the fine code by NF, also inside a step of 2 or 4: f = 15 stepped
up by 4 gives c + 1 and f = 19 - NF. At c = 0 or c = 31 the fine code stops at its end.

Lock is declared when the fine code has stayed within a span of 3 steps over the last
six steps with no carry, and the quadrature trim is done. Lock needs the trim whether the
quadrature clock is enabled or not.

Loss of lock
------------

Once lock is declared, six tracking steps in one direction clear lock and start a new
measure pass. Before lock is declared, steps in one direction are not counted: a new
pass starts only on `c_ovf` or when lock has not come within 160 ckdiv cycles of the
pass, which is longer than tracking across the whole fine range and one carry (at most
32 steps of 3 votes) and the lock window after it.

Quadrature trim
---------------

The quadrature code is a quarter of the coarse-plus-fine code plus the offset q_off, in
fine steps, split into whole units and the steps left over::

    q_steps = floor((c NF + f) / 4) + q_off,   clamped to 0 .. 16 NF - 1
    q_code  = {q_steps div NF, q_steps mod NF}

The trim runs from the first code load after reset, alongside fine acquisition, and
never stops. Each vote of `qd_late` (the second hp later than the next pm, so 4q longer
than T) moves q_off down, otherwise up, with the same step sizes and the same
majority-of-three tracking as the fine loop. Trim is done when q_off has stayed within a
span of 3 steps over its last six steps. q_off is a 7-bit signed register (-64 to 63);
when it reaches either end `cal_fail` is set and stays set until reset. The fine loop
goes on and locks; lock is then reported only if the trim settles later.

`q_trim` is high whenever the logic is out of reset, so the trim latch always runs.
`q_en` gates only the quadrature latch.

Standby
-------

`stby` goes to rtm, which synchronises it on ck_r, stops pgen after the pulse in flight
and so freezes every code register. The logic sees `stby_sync` and holds every code,
takes no votes and clears lock. When `stby` falls, rtm starts a measure pass on its own,
within three reference cycles of the edge; the logic waits for that pass to end, takes
its c, sets f to the centre, and starts fine acquisition. q_off and the trim state are
kept over standby. Relock is counted from the `stby` edge.

Register block
--------------

The register port is synchronous to ckdiv: `reg_we`, `reg_addr[3:0]` and `reg_wdata[15:0]`
are taken on a rising edge, and `reg_rdata[15:0]` shows the addressed register
combinationally. An unmapped address reads zero and ignores writes. A write of NF
outside 1 to 16, or of an override f above 16, is refused and the register keeps its
value.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 50 10

   * - address
     - name
     - access
     - bits
     - reset
   * - 0
     - CTRL
     - read, write
     - 0 q_en; 1 forced measure pass (write 1, reads 0); 2 code override
     - 0x0001
   * - 1
     - OVR_C
     - read, write
     - 4..0 override coarse code
     - 0
   * - 2
     - OVR_F
     - read, write
     - 4..0 override fine code, 0 to 16
     - 8
   * - 3
     - OVR_Q
     - read, write
     - 6..0 override q_off, signed
     - 0
   * - 4
     - NF
     - read, write
     - 4..0 fine steps per coarse unit, 1 to 16
     - 11
   * - 5
     - STATUS
     - read; write 1 to bit 6 clears it
     - 0 lock; 1 trim done; 2 cal_fail; 5..3 state; 6 c_ovf seen since cleared
     - 0
   * - 6
     - CODES
     - read
     - 4..0 live c; 9..5 live f
     - 0
   * - 7
     - QCODE
     - read
     - 7..0 live q_code; 14..8 live q_off
     - 0

State codes: 0 start, 1 measure, 2 acquire, 3 track, 4 standby, 5 override.

While the override bit is set the loop takes no votes and the core is loaded with OVR_C,
OVR_F and the quadrature code of those codes with OVR_Q as q_off. Clearing the bit starts
fine acquisition and the trim from the override codes, with no measure pass. A forced
measure pass clears lock and runs the sequence from the pass.
