Logic flow
==========

`smd_ctrl` and its register block are synthesised flat by Yosys (read_slang) and placed
and routed by the stock OpenROAD flow (ORFS) on the ASAP7 7.5-track RVT library. The flow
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
is the tighter end of the 3.0 to 4.0 GHz range for all of them. No transistor bench was run
for these figures; the small allowances (20 ps to 60 ps) are estimates of rtm's gate
delays.

.. list-table::
   :header-rows: 1
   :widths: 22 43 17 18

   * - input
     - when it moves, from the ckdiv edge
     - max delay
     - min delay
   * - pd_late, qd_late
     - latches xpc and xqc close on the fall of ck_r 0.48 T before the edge and reopen 7 T after it
     - 1880 ps
     - 1750 ps
   * - stby_sync
     - flop xs2 on every rise of ck_r, the rise that makes ckdiv included
     - 1750 ps
     - -10 ps
   * - pass_done
     - rises a few gates after a rise of ck_r at the end of samp, at any phase after standby
     - 1770 ps
     - -10 ps
   * - c_code, c_ovf
     - edet loads them on the fall of ck_r half a cycle before pass_done rises (40 ps for edet)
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

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - output
     - taken by the core
     - max delay
   * - upd, meas_req, q_en, q_trim
     - synchroniser flops on the next rise of ck_r, T - 40 ps after the edge
     - 1790 ps
   * - run_req
     - xrun on the next fall of ck_r, 0.52 T - 40 ps after the edge
     - 1910 ps
   * - c_ld, c_set, f_th, q_code
     - the code registers when ldt moves, 2 T - 40 ps after the edge
     - 1540 ps
   * - reg_rdata, lock, trim_done, cal_fail, state, coarse, fine, q_off
     - no contract with the core
     - 700 ps

Every output keeps a minimum delay of -20 ps. The 40 ps taken from each output's window
covers ckdiv's lag behind ck_r in rtm and the capturing flop's setup time.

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
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the SDC is read again once the tree is built, so that repair sees the port budgets from the tree's mean, and hold is repaired a second time on its own, since stby_sync and pass_done need delay that the joint repair refuses while setup fails
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 20 ps, 20 ps
     - margin for the change from placement estimates to extracted wires
   * - TNS_END_PERCENT
     - 5
     - only the worst path and 5 % of the failing endpoints are repaired
   * - SKIP_INCREMENTAL_REPAIR
     - 1
     - no repair after global routing
   * - SKIP_LAST_GASP
     - 1
     - no last-gasp sizing

The last three settings shorten the flow while the RTL misses the clock (see below). With the repairs at their defaults (and 40 % utilisation) the first run
spent about eight of its 18 minutes in timing repair, and the repair after global routing
moved the worst slack by 0.05 ns. They should go
back to their defaults once the logic meets the clock.

After routing, the bench opens the routed block once for each corner with only that
corner's Liberty files loaded, extracts it with OpenRCX (the platform's rules), reads the
SDC with the tree marked as built and reports the worst setup and hold slack, recovery and
removal included. The bench stops if check_setup finds an unclocked register or an
unconstrained endpoint, because the slack would then be optimistic. The derate is read
back from the constraints as applied (write_sdc), not from the SDC's text. Route
violations are the markers of the router's last DRC report, the nets that a fresh antenna
check of the routed block flags, and one more if any net is left unrouted. ORFS's KLayout
DRC of the merged GDS is not part of the bench: it takes 23 minutes on this block, and its
markers have not been judged yet (Design notes, section Logic flow).

Results
-------

The figures come from `signoff sim signoff/smd.toml flow` on commit 0f87b70, which runs
flow/run.sh (1,381 s of wall time for the same RTL and flow in `bash flow/run.sh` on
commit 6c210a8, beside a second flow at a load average of about 13, and 2,354
CPU-seconds). Both printed the same six figures.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - value
     - limit
   * - cells after synthesis
     - 8,601
     -
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - -1.168
     - at least 0
   * - hold_slack_slow_ns
     - 0.055
     - at least 0
   * - setup_slack_fast_ns
     - -0.431
     - at least 0
   * - hold_slack_fast_ns
     - 0.017
     - at least 0
   * - derate_pct
     - 5.00
     - at least 5

Routing and hold are met, and setup is missed at both corners. The worst path at the slow
corner runs from c_code[0] through 40 cells to q_code[2]. edet can load c_code about
0.31 ns before the edge that takes a pass, and the quadrature decode of the new code needs
about 1.5 ns. The worst register-to-register path (nf[1] to fine_history_valid[1], 59
cells) has -0.501 ns at the slow corner and meets at the fast one. pd_late and qd_late
(-0.305 ns), stby_sync and pass_done (about -0.52 ns), upd (-0.158 ns) and run_req
(-0.225 ns) miss their budgets as well. The attempts and each port group's slack are in
Design notes (section Setup closure of smd_ctrl).

The RTL now has more than twice the cells of the first run, and the flow's wall time went
past 15 minutes under this machine's load. The repair settings above are kept as they
were, since setup still fails.

Layout fault
------------

The fault `layout` (tests/faults/route_iterations.patch) caps the detailed router at two
iterations in the flow's configuration, as a change made to shorten the run would. The
flow still completes, the router's last report keeps the violations it had not yet
cleared, and the row flow_routing fails.
