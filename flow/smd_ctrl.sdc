# ASAP7 units: ps and fF

current_design smd_ctrl

# ckdiv is the 4 GHz reference divided by 8
create_clock -name ckdiv -period 2000 [get_ports ckdiv]
set_clock_uncertainty -setup 50 [get_clocks ckdiv]
set_clock_uncertainty -hold 20 [get_clocks ckdiv]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORT ELECTRICALS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [get_ports ckdiv]
set_load 2.0 $outputs
set_max_transition 150 [current_design]

# DERATES
# Set ahead of the port budgets, because the tree's mean arrival is measured with them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# The core launches and takes every port on edges of ck_r, counted here from the ckdiv edge at
# this block's port. The figures are for 4.0 GHz (T = 250 ps), the worse end of 3.0 to 4.0 GHz,
# since every arrival and capture below sits a whole number of half cycles from that edge.
# The delays are applied against the mean arrival of ckdiv at this block's registers, which
# lags the port by the tree's latency, so that latency is taken off each input delay and added
# to each output delay. Where a session holds several corners, each side takes the corner that
# makes it tighter.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ckdiv]
set reference 250

proc tree_latency {clock side} {
    lassign [::clock_arrival::measure $clock] name pins means
    set latencies {}
    foreach view [dict keys $means] {
        lappend latencies [mean_clock_arrival $clock $view]
    }
    if {![llength $latencies]} { return 0.0 }
    return [tcl::mathfunc::$side {*}$latencies]
}
set tree_early [tree_latency ckdiv min]
set tree_late [tree_latency ckdiv max]

# Decisions from the latches of rtm. xpc is open while ck_r is high in count 1 and closes on
# its fall 2.5 T before ckdiv rises; xqc does the same in count 2, 1.5 T before. Each opens
# again in its own count of the next period, 5 T and 6 T after the edge.
set_input_delay {*}$outside -max [expr {2000 - 2.48 * $reference - $tree_early}] [get_ports pd_late]
set_input_delay {*}$outside -min [expr {5 * $reference - $tree_late}] [get_ports pd_late]
set_input_delay {*}$outside -max [expr {2000 - 1.48 * $reference - $tree_early}] [get_ports qd_late]
set_input_delay {*}$outside -min [expr {6 * $reference - $tree_late}] [get_ports qd_late]

# stby_sync, pass_done, c_code and c_ovf meet a register at the port and are acted on one edge
# later, so each needs only that register's setup within the edge that first sees it.
# stby_sync and pass_done leave rtm through flops that load on every rise of ck_r but the one
# that makes ckdiv (rtm, flops xso and xdo), so each moves between the next rise after the
# edge and the rise one reference cycle before the following edge, 40 ps behind that rise.
set_input_delay {*}$outside -max [expr {2000 - $reference + 40 - $tree_early}] [get_ports {stby_sync pass_done}]
set_input_delay {*}$outside -min [expr {$reference - 10 - $tree_late}] [get_ports {stby_sync pass_done}]

# edet loads c_code and c_ovf on the fall of ck_r half a cycle before pass_done rises. 40 ps is
# left for edet's own load.
set_input_delay {*}$outside -max [expr {2000 - 1.48 * $reference + 60 - $tree_early}] [get_ports {c_code[*] c_ovf}]
set_input_delay {*}$outside -min 20 [get_ports {c_code[*] c_ovf}]

# rstn holds the divider of rtm in reset, so ckdiv first rises on the fourth rise of ck_r after
# the release, at least 3 T later. The removal side keeps the old 20 ps.
set_input_delay {*}$outside -max [expr {2000 - 3 * $reference - $tree_early}] [get_ports rstn]
set_input_delay {*}$outside -min 20 [get_ports rstn]

# The register port has no contract with the core, and keeps 35 % of the period.
set_input_delay {*}$outside -max 700 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$outside -min 20 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

# OUTPUT BUDGETS
# Each budget leaves 100 ps of the core's capture window, at the block's pin, for ckdiv's own
# lag behind ck_r (40 to 55 ps in the rtm bench, 59 ps at ss with the real loads of the loop
# deck), the core's input buffer (lbuf) and wire, and the capturing flop, which takes a request
# up to 2 ps before the rise at ss. 60 ps was not enough: the loop deck at ss with every logic
# output 440 ps after ckdiv (tclsh tcl/smd_bench.tcl loop -corner ss -logic-delay 440p) put
# upd on its pin 449.5 ps after ckdiv, after ck_r's second rise (ckin's at 426 ps, plus the
# receiver), and every code load came a ckdiv period late. The minimum keeps every output
# steady for 20 ps after the edge.
set to_core_load [expr {2000 - (2 * $reference - 100) + $tree_late}]

# rtm takes upd and meas_req on the second rise of ck_r after the ckdiv edge, each through one
# flop that loads only on that rise.
set_output_delay {*}$outside -max $to_core_load [get_ports {upd meas_req}]

# run_req rises on the logic's first edge after reset and stays high until the next reset. rtm
# takes it on every fall of ck_r (rtm, flop xrun), so a late first rise only starts the run
# one reference cycle later, and the path has no capture to meet.
set_false_path -to [get_ports run_req]

# The code registers load when ldt moves, on that same second rise.
set_output_delay {*}$outside -max $to_core_load [get_ports {c_ld c_set[*] f_th[*] q_code[*]}]

# q_en and q_trim are levels. The quadrature steering cell takes q_en at its reset stack (qsteer,
# devices Npqrb and Nnqrb) and q_trim at its trim-latch enable (Npqt and Nnqt), with no flop
# and no capture edge; a change reaches the line on the pulses that follow.
set_false_path -to [get_ports {q_en q_trim}]

# Register read-back and status have no contract with the core, and keep 700 ps.
set_output_delay {*}$outside -max 700 [get_ports {reg_rdata[*] lock trim_done cal_fail state[*] coarse[*] fine[*] q_off[*]}]

set_output_delay {*}$outside -min -20 $outputs
