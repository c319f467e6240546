Logic flow
==========

`smd_ctrl` and its register block are synthesised flat by Yosys (read_slang) and placed
and routed by the stock OpenROAD flow (ORFS) on the ASAP7 7.5-track LVT library, the
threshold of the core's own devices. The flow
stops at the routed block (5_route.odb), because ORFS's LVS step fails as installed and
none of the analog blocks is drawn. `make flow` (flow/run.sh) runs the whole flow in
build/flow, times the routed block at the slow and the fast corner, and prints the figures
that the flow rows of the specification judge. Sign-off runs it as the command bench
`flow`.

Constraints
-----------

The SDC (flow/smd_ctrl.sdc) is in ps and fF, as the ASAP7 Liberty files are. ckdiv is the
4 GHz reference divided by 8. Every other port is constrained against ckdiv, the register
port and the asynchronous reset included, so the reset gets recovery and removal checks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - constraint
     - value
     - applies to
   * - clock period
     - 2000 ps
     - ckdiv
   * - uncertainty, setup and hold
     - 50 ps, 20 ps
     - ckdiv
   * - driving cell
     - BUFx2 (BUFx4 on ckdiv)
     - inputs
   * - load
     - 2 fF
     - outputs
   * - max transition
     - 150 ps
     - the block
   * - timing derate, early and late
     - 0.95, 1.05
     - cells and nets

The core launches and takes the ports on edges of ck_r, not of ckdiv, so each port has
its own budget, taken from Core blocks (section Timing contract) and the rtm netlist. The
budgets are counted from the ckdiv edge at the block's port, at 4.0 GHz (T = 250 ps). Every
arrival and capture is a whole number of half reference cycles from that edge, so 4.0 GHz
is the tighter end of the 3.0 to 4.0 GHz range for all of them. The contract leaves the
logic a whole period from register to register: the votes are latched two and one
reference cycles earlier than before, the pass and standby inputs meet a port register and
act one edge later, and rtm takes every request on the second rise after the edge.

.. list-table::
   :header-rows: 1
   :widths: 22 43 17 18

   * - input
     - when it moves, from the ckdiv edge
     - max delay
     - min delay
   * - pd_late
     - latch xpc closes on the fall of ck_r in count 1, 2.5 T before the edge, and reopens 5 T after it
     - 1380 ps
     - 1250 ps
   * - qd_late
     - latch xqc closes on the fall of ck_r in count 2, 1.5 T before the edge, and reopens 6 T after it
     - 1630 ps
     - 1500 ps
   * - stby_sync, pass_done
     - flops xso and xdo load on every rise of ck_r but the one that makes ckdiv, 40 ps behind it
     - 1790 ps
     - 240 ps
   * - c_code, c_ovf
     - edet loads them on a fall of ck_r, at the latest half a cycle before pass_done rises (40 ps for edet)
     - 1690 ps
     - 20 ps
   * - rstn
     - released at least 3 T before the divider's first ckdiv edge
     - 1250 ps
     - 20 ps
   * - reg_we, reg_addr, reg_wdata
     - no contract with the core (35 % of the period)
     - 700 ps
     - 20 ps

stby_sync, pass_done, c_code and c_ovf only reach the port registers (stby_port, pass_port,
c_port, ovf_port). stby_sync and pass_done used to move on any rise of ck_r, the one that
makes ckdiv included, and a register on them needed about 270 ps of hold buffers at the
fast corner, which cost 140 ps of setup at the slow one. rtm now holds both across that
rise.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - output
     - taken by the core
     - max delay
   * - upd, meas_req
     - one flop each in rtm, loading only on the second rise of ck_r, 2 T - 100 ps after the edge
     - 1600 ps
   * - run_req
     - xrun on every fall of ck_r; it rises once after reset and stays high, so a late first rise only starts the run a cycle later
     - false path
   * - c_ld, c_set, f_th, q_code
     - the code registers when ldt moves on that same rise
     - 1600 ps
   * - q_en, q_trim
     - levels: qsteer takes q_en at its reset stack (Npqrb, Nnqrb) and q_trim at its trim-latch enable (Npqt, Nnqt), with no capture edge
     - false path
   * - reg_rdata, lock, trim_done, cal_fail, state, coarse, fine, q_off
     - no contract with the core
     - 700 ps

Every output keeps a minimum delay of -20 ps. The 100 ps taken from each output's window,
at the block's pin, covers ckdiv's lag behind ck_r (40 to 55 ps in the rtm bench, 59 ps at
ss with the real loads of the loop deck), the core's input buffer and its wire, and the
capturing flop, which takes a request up to 2 ps before the rise at ss (rtm's request setup
deck). The budget kept 60 ps until the loop deck was run at ss with every logic output
440 ps after ckdiv, the latest that 60 ps allowed: upd reached its pin 449.5 ps after
ckdiv, after ck_r's second rise, and every code load came a ckdiv period late (Design
notes, section Output budget at the core's capture).

The delays are applied against the mean arrival of ckdiv at the block's registers
(at_mean_arrival of the sign-off SDC helpers), which lags the port by the tree's latency.
The SDC therefore takes that latency off every input delay and adds it to every output
delay. Where a session holds both corners (the repair after the tree), the maximum input
delays use the smaller latency and the minimum input and maximum output delays the larger
one, so no budget is looser than the port sees. Before the tree the latency is zero.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - setting
     - value
     - reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORNER
     - WC
     - synthesis maps at the slow corner (the platform's default is the fast one)
   * - CORNERS
     - slow fast
     - every repair sees both corners (WC and BC NLDM libraries)
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.50
     - at 40 % and 0.60 the router took 6.5 minutes and left a stubborn violation for three iterations
   * - ADDER_MAP_FILE
     - empty
     - the platform maps every adder and comparator to a ripple chain of full-adder cells. Left to Yosys's own techmap they get Brent-Kung carry trees, and the quadrature decode (a multiply, an add and a division by NF) fits the period at the slow corner
   * - CTS_ARGS
     - ORFS's own, with -no_insertion_delay
     - only stby_port and ovf_port and the two clock gates sit on ckdiv itself. With insertion delay the tree balanced the two flops against the gates' subtrees with five BUFx8 delay buffers, which ran in standby (9 uW of the logic's 39 uW there)
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the SDC is read again once the tree is built, so that repair sees the port budgets from the tree's mean, and hold is repaired a second time on its own
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 20 ps, 20 ps
     - margin for the change from placement estimates to extracted wires
   * - DONT_USE_CELLS
     - the platform's list, OAI21x1, AOI21x1, AO31x2, AO211x2
     - the router's vias on the first three and AO211x2's own layout break KLayout DRC
       rules (section DRC)

Every other repair setting is ORFS's default: the repair after the tree and after global
routing covers every failing endpoint, and last-gasp sizing runs.

After routing, the bench opens the routed block once for each corner with only that
corner's Liberty files loaded, extracts it with OpenRCX (the platform's rules), reads the
SDC with the tree marked as built and reports the worst setup and hold slack, recovery and
removal included. The bench stops if check_setup finds an unclocked register or an
unconstrained endpoint, because the slack would then be optimistic. The derate is read
back from the constraints as applied (write_sdc), not from the SDC's text. Route
violations are the markers of the router's last DRC report, the nets that a fresh antenna
check of the routed block flags, and one more if any net is left unrouted.

Results
-------

The figures come from the flow bench by hand (`FLOW_CORES=4 bash flow/run.sh`, the flow's
own static timing and power, no transistor run) on the RTL with its clock gates, the tree
without insertion delay and the four cells of section DRC kept out of the mapping, with the
SDC's 100 ps output allowance, 2026-12-23. The README's table is from the CI run it names.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - value
     - limit
   * - cells after synthesis
     - 4,333
     - at most 4,000 (design target, missed)
   * - cells after routing (fill and taps aside)
     - 4,991
     -
   * - cell area
     - 555 um2
     -
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - 0.0214
     - at least 0
   * - hold_slack_slow_ns
     - 0.0371
     - at least 0
   * - setup_slack_fast_ns
     - 0.1590
     - at least 0
   * - hold_slack_fast_ns
     - 0.0171
     - at least 0
   * - derate_pct
     - 5.00
     - at least 5
   * - logic_power_track_mw
     - 0.4648
     -
   * - logic_power_standby_mw
     - 0.0212
     -

The worst setup path at the slow corner runs from c_set[1]'s flop to its port (21.4 ps),
against the output budget; the bench took 518 s of wall time and 1,378 CPU-seconds of the
flow's processes on four threads, beside a DRC run. The gated register block lost its
load-enable muxes, and keeping the four cells out costs cells back, so the block has 4,333
cells after synthesis. A change of mapping moves the setup margin by a large part of its
size (9.3 ps in one of the DRC work's trials), so each one must pass the bench before it is
kept.

Earlier figures of the same bench, each on four or three threads:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - block
     - setup slow / fast (ns)
     - hold slow / fast (ns)
     - cells, synthesis / routed
     - worst setup path, slow corner
     - wall, CPU (s)
   * - no clock gate, 100 ps output allowance
     - 0.026 / 0.181
     - 0.054 / 0.016
     - 4,414 / 4,988
     - state register to c_ld's flop
     - 483, 1,033
   * - no clock gate, four cells kept out (ebcf50d)
     - 0.0241 / 0.1818
     - 0.0377 / 0.0195
     - 4,563 / 5,345
     - state[0] to upd's flop
     - 555, 1,275
   * - clock gates, four cells in the mapping
     - 0.028 / 0.161
     - 0.031 / 0.017
     - 4,104 / 4,700
     - c_set[0]'s flop to its port
     - 491, 1,084

With 60 ps of output allowance the worst path ran through the quadrature decode to upd's
flop (46 ps). In the run before the output budgets kept 60 ps in place of 40 (setup 0.059
ns), the worst setup slacks by port group at the slow corner were 62 ps for pd_late and
qd_late (to c_ld), about 200 ps for stby_sync, pass_done, c_code and c_ovf, 166 ps for upd,
meas_req and run_req (now a false path), 84 ps for the codes and 241 ps for the register
read-back. Brent-Kung adders cost about 250 cells over the ripple chains, which missed the
period by 1.1 ns at the slow corner (Design notes, section Contract change and the lean
logic).

The LVT library is the core's threshold and gives the speed that the slow corner needs (a
NAND2 about 20 % faster than RVT). Its leakage does not argue against it: OpenROAD's
report_power on the synthesised netlist at the typical Liberty corner, without the clock
tree and with no activity (so only the leakage column is a usable figure), gives 3.97 uW
for the LVT mapping and 0.41 uW for the same RTL mapped to RVT (4,414 cells each), against
the 100 uW of the standby stretch row. On the routed block with its clock gates the
leakage is 6.6 uW of the logic's 21 uW in standby (Power below).

Power
-----

The flow bench gives the logic's power at the typical Liberty corner (LVT, 0.7 V) with the
switching activity of two logic bench cases at 4 GHz (ckdiv at 500 MHz), each over its own
window:

- logic_power_track_mw: the held lock of tracking_lock_noiseless, from the edge that declares
  lock to the last of the 25 edges that hold it.
- logic_power_standby_mw: standby_held, from the edge on which STATUS first reads standby to
  the last edge before stby falls, 64 edges with nothing written.

The registers' RTL names do not reach the routed netlist (the flops drive QN nets named by
synthesis), and the RTL's VCD annotates the ports alone. The bench therefore writes the
routed netlist (route_check.tcl), runs both cases on it in Icarus with the kit's behavioural
cell models (flow/activity.py) and dumps every cell pin. Each window is cut from the VCD
with the values at its first edge, and report_power (flow/power.tcl) reads it onto the
routed block with the extracted parasitics and the SDC. Beside each figure the bench prints
the annotation (pins annotated and not, register outputs annotated). A case that fails on
the routed netlist, a window that was not marked, no register output annotated or a report
that can't be read fails the bench. The run has no SDF, so glitches are not counted.

The two clock gates (Logic, Standby) stop everything but stby_port and ovf_port in standby.
On the block of the flow bench by hand (2026-12-23) the logic took 0.4490 mW in lock (clock
network 0.138 mW, flops 0.122 mW, logic 0.189 mW) and 0.0211 mW in standby (clock 0.0113 mW,
leakage 0.0066 mW, the two flops 0.0027 mW), with 16,313 of 16,313 pins and 194 of 194
register outputs annotated in each window. Without the gates it took 0.2776 mW in standby
(Design notes, Logic power).

DRC
---

ORFS's KLayout DRC deck for ASAP7 runs outside the bench. `make drc` (flow/drc.sh) takes
two designs through ORFS's `finish` to the merged GDS and then through ORFS's own `make
drc`, one after the other on three cores: ORFS's gcd with its stock configuration in
build/drc/gcd, then smd_ctrl with flow/config.mk in build/drc/smd_ctrl. The script counts
the markers of each report database (6_drc.lyrdb) by rule and prints both designs side by
side with their totals. It stops with an error when a step fails, a GDS is missing or a
report cannot be read. `bash flow/drc.sh smd_ctrl` runs one design again and reads the
other's last report. The run on ebcf50d took 2,348 s of wall time, 1,652 s of it KLayout
on our block on one thread, so the target is kept out of CI and sign-off.

Two things must be known to read the counts:

- The deck writes M1.S.2 under a blank name, so its markers are counted as unnamed.
  LIG.LISD.S.7 and LIG.SDT.S.8 have their description run into the name (a comma is
  missing in the deck), and the script cuts them back to the rule.
- The deck runs hierarchically. A marker inside a library cell is reported once for each
  orientation of that cell, not for each instance.

The counts below come from three runs of `make drc` on 2026-12-23: one on 050e243 with the
script added, one on ebcf50d, which keeps four cells out of the mapping, and one on the
final block with the clock gates and the tree without insertion delay as well (49572e2,
1,504 s of KLayout on our block). gcd gave the same 41 markers in each.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - rule
     - gcd
     - smd_ctrl, 050e243
     - smd_ctrl, ebcf50d
     - smd_ctrl, final
   * - GATE.ACTIVE.S.4
     - 0
     - 2
     - 0
     - 0
   * - GATE.S.1
     - 22
     - 0
     - 0
     - 0
   * - LIG.LISD.S.7
     - 0
     - 12
     - 12
     - 16
   * - LIG.S.4-5
     - 2
     - 0
     - 0
     - 0
   * - LIG.SDT.S.8
     - 0
     - 2
     - 2
     - 2
   * - M1.S.4-5
     - 0
     - 2
     - 0
     - 0
   * - M1.S.6
     - 0
     - 36
     - 0
     - 0
   * - M4.S.3
     - 0
     - 6
     - 4
     - 3
   * - M4.S.4
     - 0
     - 0
     - 2
     - 3
   * - M4.S.5
     - 0
     - 56
     - 52
     - 32
   * - M5.S.5
     - 0
     - 0
     - 0
     - 2
   * - V0.S.1
     - 0
     - 5
     - 5
     - 7
   * - V1.S.4
     - 3
     - 19
     - 15
     - 14
   * - V2.M3.AUX.2
     - 1
     - 1
     - 1
     - 1
   * - V4.M5.AUX.2
     - 2
     - 2
     - 2
     - 2
   * - V5.M6.AUX.2
     - 2
     - 2
     - 3
     - 3
   * - unnamed (M1.S.2)
     - 9
     - 90
     - 106
     - 63
   * - total
     - 41
     - 235
     - 204
     - 148

A rule class that gcd shows as well is taken as the deck's or the stock flow's: GATE.S.1,
LIG.S.4-5, V1.S.4, V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 and the unnamed M1.S.2. The
unnamed markers sit on the same pin of OR3x1 and AND3x1 in both designs (104 of the 106 on
ebcf50d), and our block has 426 of those cells against 28 in gcd.

The classes that only our block showed were traced from the marker locations to the cells
and routes under them.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - rule
     - where
     - outcome
   * - M1.S.6, M1.S.4-5
     - router's VIA12 pads on pins of OAI21x1, AOI21x1 and AO31x2
     - mended. The pad lands on a short horizontal pin stub on the M2 track, overhangs it
       and comes within 20 nm, corner to corner, of the next pin. The tech LEF carries no
       M1 corner spacing, so the router cannot see it. gcd uses one AOI21x1 and none of
       the others. The three cells are in DONT_USE_CELLS
   * - GATE.ACTIVE.S.4
     - inside AO211x2
     - mended. The cell's own layout breaks the rule. AO211x2 is in DONT_USE_CELLS
   * - V0.S.1, LIG.LISD.S.7, LIG.SDT.S.8
     - inside DFFASRHQNx1, TIEHIx1 and TIELOx1
     - listed. The cells' own layouts break the rules, in the RVT library as well (one
       instance of each, checked alone). DFFASRHQNx1 is the library's only flop with an
       asynchronous reset, which all 194 registers of the RTL have, and each ties its unused
       set or reset input high through a TIEHIx1 (195 tie cells in all). gcd has neither
   * - M4.S.3, M4.S.4, M4.S.5, M5.S.5
     - router's M4 and M5 line ends on adjacent tracks
     - listed. Wire ends on adjacent tracks overlap by less than the 44 nm of parallel run
       that M4.S.5 asks for (most by 1 nm), or face another wire's end or a power via's
       pad closer than 40 nm (M4.S.3, M4.S.4). M4.S.4 first showed on ebcf50d, and M5.S.5
       (two 1 nm edges of M5 on adjacent tracks, the same as M4.S.5) on the final block. The tech
       LEF's M4 rules hold end-of-line and corner spacing but none of these, so only a
       change to the platform's tech LEF could mend them. gcd's M4 has 211 pieces against
       2,722 in our block

Layout fault
------------

The fault `layout` (tests/faults/route_iterations.patch) caps the detailed router at two
iterations in the flow's configuration, as a change made to shorten the run would. The
flow still completes, the router's last report keeps the violations it had not yet
cleared, and the row flow_routing fails.
