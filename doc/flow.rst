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
4 GHz reference divided by 8. Every other port comes from or goes to a retiming register
of the core clocked by ckdiv, so every port is constrained against ckdiv, the register
port (reg_we, reg_addr, reg_wdata, reg_rdata) and the asynchronous reset included. The
reset therefore gets recovery and removal checks.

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
   * - input delay, max and min
     - 700 ps, 20 ps
     - every input but ckdiv
   * - output delay, max and min
     - 700 ps, -20 ps
     - every output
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

The port delays count from the mean arrival of ckdiv at the block's own registers once
the tree is built (at_mean_arrival of the sign-off SDC helpers), and from the clock's
source before that. The core's retiming registers sit on the same divided clock, so a
budget measured from the tree's mean is what the core sees. The 700 ps delays give the
core's side of each port 35 % of the period and the block the rest, and the -20 ps output
minimum asks the outputs to hold past a receiving register's hold time.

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
     - the SDC is read again once the tree is built, so that repair sees the port budgets from the tree's mean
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

The last three settings keep the flow under ten minutes while the RTL misses the clock
(see below). With the repairs at their defaults (and 40 % utilisation) the first run spent
about eight of its 18 minutes in timing repair, and the repair after global routing moved
the worst slack by 0.05 ns. They should go back to their defaults once the logic meets the
clock.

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

The figures come from the flow (run of flow/run.sh on commit 616bc79, 564 s of wall time
and 1,001 CPU-seconds on two cores). The bench run through `signoff sim signoff/smd.toml
flow` printed the same six figures on commits 616bc79, dee7dc3 and 4c0a743, the last in
520 s of wall time and 922 CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - value
     - limit
   * - cells after synthesis
     - 3,707
     -
   * - logic cells after routing (fill, decap and taps aside)
     - 5,312
     -
   * - cell area after routing
     - 559 µm²
     -
   * - core area, utilisation
     - 1,398 µm², 40 %
     -
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - -4.365
     - at least 0
   * - hold_slack_slow_ns
     - 0.038
     - at least 0
   * - setup_slack_fast_ns
     - -1.442
     - at least 0
   * - hold_slack_fast_ns
     - 0.018
     - at least 0
   * - derate_pct
     - 5.00
     - at least 5

Routing and hold are met, and setup is missed at both corners. The worst path at the slow
corner runs from pd_late through about 145 cells to the enable of c_ld and takes 5.6 ns of
logic. The input budget is not the cause, because the flow's report after the tree gives
the worst register-to-register path (fine to f_th) a slack of -3.78 ns. Both paths pass
through the ring shifter, which steps the fine code up to four times in one edge with a
wrap by NF at each step, and through quadrature_code, which multiplies c by NF, compares
the result with fifteen multiples of NF and subtracts one of them. The load of every code
also waits for q_code_next to be compared with q_code. No flow setting can close that path
at 2 ns, so the RTL must be restructured.

Layout fault
------------

The fault `layout` (tests/faults/route_iterations.patch) caps the detailed router at two
iterations in the flow's configuration, as a change made to shorten the run would. The
flow still completes, the router's last report keeps the violations it had not yet
cleared, and the row flow_routing fails.
