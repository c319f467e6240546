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
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports ckdiv]
set_load 2.0 $outputs
set_max_transition 150 [current_design]

# PORT BUDGETS
# Every port meets a retiming register of the core on ckdiv, so the budgets count from the
# mean arrival of ckdiv at this block's own registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ckdiv]

set_input_delay {*}$outside -max 700 $inputs
set_input_delay {*}$outside -min 20 $inputs
set_output_delay {*}$outside -max 700 $outputs
set_output_delay {*}$outside -min -20 $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
