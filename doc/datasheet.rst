SMD deskew delay-locked loop: datasheet
=======================================

The IP aligns the end of a compute tile's clock tree with the grid clock from 3.0 to 4.0 GHz
and supplies a quarter-cycle clock for the tile's two-phase latch paths. It is a synchronous
mirror delay: a measure pass times the replica delay in a 32-unit measure line, a two-step
edge detector turns the front into a coarse code, and the pulse of every reference edge
runs through the mirror line at that code. A 16-load fine stage, moved by a bang-bang loop
through a ring shifter, then removes the last error. In standby the lines stop and the
codes are kept, so the loop relocks within a few cycles of the standby exit.

The design is at transistor level on the ASAP7 predictive FinFET models (low-threshold
devices, 0.7 V) and has not been laid out. Every figure below is from a schematic run, from
the phase-domain model fed with the schematic's figures at the same corner, or from the
logic's RTL, as each table says.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - block
     - function
   * - rx, pgen
     - input receiver and pulse generator (a pulse p0 of about 30 ps on each rising edge)
   * - replica
     - copy of the receiver, the pulse path and the clock tree model, which sets where a
       pass lands in the measure line
   * - measure line, edge detector
     - 32 NAND coarse units sampled by 32 regenerative samplers, encoded into the coarse
       code c
   * - mirror line, fine stage
     - 32 coarse units entered at unit c, and 16 switched gate loads set by the fine code f
   * - SR latch
     - rebuilds a 50 % duty clock (cko) from the pulse pm and the quadrature line's
       half-period pulse
   * - quadrature line
     - two equal sections tapped at T/4 (ckq) and T/2, trimmed against the period
   * - sapd, rtm
     - sense-amplifier phase detectors, divide by 8 (ckdiv), retiming and synchronisers
   * - smd_ctrl
     - start-up sequencer, fine loop with a majority of three votes, quadrature trim, lock
       and loss of lock, standby, and the register block

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - pin
     - direction
     - function
   * - ckin
     - in
     - grid clock, 3.0 to 4.0 GHz
   * - cko
     - out
     - clock into the root of the tile's tree, 50 % duty
   * - fbin
     - in
     - clock at the end of the tree, the edge that is aligned with ckin
   * - ckq
     - out
     - quarter-cycle clock, T/4 after cko, enabled by CTRL bit 0 (q_en)
   * - ckdiv
     - out
     - ckin divided by 8, the clock of the logic and of the register port
   * - stby
     - in
     - standby request, asynchronous, high for at least 16 reference cycles
   * - rstn
     - in
     - asynchronous reset, active low
   * - reg_we, reg_addr[3:0], reg_wdata[15:0]
     - in
     - register write, taken on a rising edge of ckdiv
   * - reg_rdata[15:0]
     - out
     - the addressed register, combinational from reg_addr
   * - lock, trim_done, cal_fail
     - out
     - status, as STATUS bits 0 to 2
   * - vdd, vss
     - supply
     - core supply, which holds the replica but not the tile's tree

Register map
------------

The register port is synchronous to ckdiv. Unused bits read zero. An unmapped address
(8 to 15) reads zero and ignores writes. A write of NF outside 1 to 11, or of an override f
above 16, is refused and the register keeps its value. The whole 16-bit word is compared,
so 33 is refused as NF although its low five bits are 1.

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
     - 4..0 fine steps per coarse unit, 1 to 11
     - 11
   * - 5
     - STATUS
     - read; write 1 to bit 6 clears it
     - 0 lock; 1 trim done; 2 cal_fail; 5..3 state; 6 c_ovf seen high on a ckdiv edge
       since cleared (an edge that sees c_ovf sets it again)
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

State codes: 0 start, 1 measure, 2 acquire, 3 track, 4 standby, 5 override. The behaviour
behind each bit is described in Loop logic, section Register block.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - value
   * - reference clock
     - 3.0 to 4.0 GHz, 50 % duty, about 15 ps edges through 100 ohm
   * - supply
     - 0.7 V, 5 % either way (0.665 V at ss, 0.735 V at ff)
   * - temperature
     - -40 to 125 C (125 C at ss, -40 C at ff)
   * - clock-tree insertion delay (cko to tree end, mean of rise and fall)
     - 20 to 60 ps at tt, which is at most 80 ps at ss and at least 15.5 ps at ff, with a
       tree-end edge (20 to 80 %) no slower than 9 ps at tt
   * - tree model used in the benches
     - 53.0 / 71.2 / 41.4 ps at tt / ss / ff, four levels of fanout 5 and 24 leaf flops
   * - standby pulse
     - stby high for at least 16 reference cycles (two ckdiv periods)
   * - wire load
     - 0.15 fF on every net, resistors and capacitors with a 15 % spread over corners

The corners are tt (25 C, 0.7 V), ss (125 C, 0.665 V, passives 15 % up) and ff (-40 C,
0.735 V, passives 15 % down). The insertion delay window keeps the coarse code inside 3 to
29 from 3.0 to 4.0 GHz, one unit inside the specification's 2 to 30 at each end. A slower
tree-end edge adds about 0.4 ps of receiver delay a ps of edge, which the window must absorb.

Standby
-------

The stby pin alone enters and leaves standby, and no register write is needed. The lines
stop after the pulse in flight, every code is kept, and the receiver, the divider and the
detectors keep running on the reference clock. The order of pin changes and register
writes is:

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - step
     - action
     - what to expect
   * - 1
     - read STATUS
     - lock = 1 (state 3, or 2 in acquisition)
   * - 2
     - raise stby
     - state 4 and lock = 0 by the second ckdiv edge, CODES and QCODE frozen
   * - 3
     - optional writes in standby
     - q_en takes effect at once; an override set now is applied after the exit pass,
       and clearing it restarts the trim; a forced pass is ignored; CTRL is written whole,
       so keep the bits read from it
   * - 4
     - lower stby, at least 16 reference cycles after step 2
     - a measure pass within 3 ckdiv edges, then fine acquisition from the pass's c and
       f = 8 with q_off kept (or the override codes, state 5)
   * - 5
     - wait for lock = 1 before using cko and ckq
     - within 30 ckdiv edges (240 reference cycles) for up to 2.5 coarse units of drift

Loop logic (section Standby register sequence) gives the full sequence with the override
and the quadrature clock, and the logic bench runs it step by step (cases
standby_register_sequence and standby_override_sequence, RTL around the model's core).

The relock rows judge the phase error at reference cycles 8 and 350 after stby falls. The
model's exit latency is checked against one standby entry and exit on transistors at tt
(bench model's standby deck): the first corrected tree-end edge came 5.4936 reference
cycles after stby fell, against 5.4926 in the model from the same start, and the core drew
0.0751 mW in standby (bench model at tt in CI on commit 3c26941, schematic). The sign-off
run's figures are in the results below.

In standby the logic's clock gates stop every register but the two port flops that watch
stby_sync and c_ovf; the register block is clocked on each write, so every register stays
writable. The IP's standby power is the core's figure plus the logic's (results below, the
IP's totals).

Plots
-----

.. image:: tuning.png

Delay of the mirror line against the entry code and of the fine stage against the fine
code at the three corners (schematic, `make tuning` on commit 0982de1).

.. image:: lock_tt.png

Lock transient at tt from codes about 10 ps off lock: phase error and code of the settled
transistor run and of the model from the same preset codes (schematic and model,
`make loop-settled CORNER=tt` and `make plots` on commit c0432ab).

.. image:: noise_ss.png

Random jitter estimate at ss by stage and node (schematic .noise with the kick
sensitivities, bench noise in the sign-off run on commit 56b72f2, 0.59 ps rms in all; the
output path benches' latch repair later moved the estimate to 0.58 ps).

Logic implementation
--------------------

smd_ctrl and its register block go through the kit's stock OpenROAD flow (ORFS, ASAP7
7.5-track LVT library) to a routed block in bench flow, which times it at the slow and fast
Liberty corners, one loaded at a time, with a 5 % early and late derate. Each port is
constrained at the time the core launches or takes it, from the core's timing contract
(Logic flow, section Constraints): the votes reach the logic 2.5 and 1.5 reference cycles
before the ckdiv edge, the pass and standby inputs meet port registers, and the core takes
every request and code on the second rise of ck_r after the edge. The cell count, the cell
area, the slacks and the logic's power are in the results below; the block has 4,333 cells
after synthesis. The logic's power is report_power at the typical Liberty corner with the
switching activity of a gate-level run of the routed netlist under two logic bench cases,
one window in lock and one in standby (Logic flow, section Power). ORFS's KLayout DRC of
the merged GDS (`make drc`, outside CI) gives 148 markers on the block against 41 on ORFS's
own gcd through the stock flow; every class that gcd does not show is mended in the flow's
settings or listed with its reason (Logic flow, section DRC).

Results
-------

Each row of the specification with its figure at every corner, the least margin over the
corners (in the row's unit, negative where the row is missed) and the source of the
figure. "Schematic" is a transistor-level ngspice run at nominal devices, "model" the
phase-domain model fed with the schematic figures of the same corner and bench.

.. include:: results.rst

Open rows
---------

None. The results table is from CI on a clean clone of commit 3c26941 (2026-12-23), which
ended SIGNOFF PASS with every row met and every planted fault caught; the pending list is
empty. Three figures are met with little margin: model_settle at ff reads 20 % against at
most 20 % (the transistors settle one tracking vote after the model), the routed logic's
slow-corner setup slack is 0.0214 ns (21.4 ps, c_set[1]'s flop to its port), and the IP's
standby power, core and logic together, is 0.0963 mW against the stretch row's 0.1 mW.
