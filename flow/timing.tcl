# One corner a session, so that no clock latency mixes the slow and fast libraries.
set corner $::env(SMD_CORNER)
set results $::env(RESULTS_DIR)

# LOAD
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $results/5_route.odb

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/smd_ctrl_$corner.spef
read_spef $results/smd_ctrl_$corner.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(SMD_SDC)

# An unclocked register or an unconstrained endpoint would leave the slack optimistic.
sta::redirect_string_begin
check_setup -verbose
set setup_issues [sta::redirect_string_end]
if {[string trim $setup_issues] ne ""} {
    puts $setup_issues
    error "check_setup is not clean at $corner"
}

# The derate is read back from the constraints as applied, not taken from the SDC's text.
set applied $::env(OBJECTS_DIR)/timing_$corner.sdc
write_sdc $applied
set derates {}
set file [open $applied]
foreach line [split [read $file] \n] {
    if {[regexp {^set_timing_derate\s.*-(early|late)\s.*?([0-9.]+)\s*$} $line -> side factor]} {
        lappend derates [expr {abs($factor - 1.0) * 100.0}]
    }
}
close $file
if {![llength $derates]} {
    error "no set_timing_derate in the applied constraints"
}

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
# worst register-to-register path, and the worst path from or to each group of ports
report_checks -path_delay max -from [all_registers] -to [all_registers] -format full -digits 1
foreach ports {{pd_late qd_late} stby_sync pass_done {c_code[*] c_ovf} rstn {reg_we reg_addr[*] reg_wdata[*]}} {
    foreach side {max min} {
        report_checks -path_delay $side -from [get_ports $ports] -format end -digits 1
    }
}
foreach ports {{upd meas_req q_en q_trim} run_req {c_ld c_set[*] f_th[*] q_code[*]}} {
    report_checks -path_delay max -to [get_ports $ports] -format end -digits 1
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]

puts [format "corner %s setup_slack_ns = %.4f" $corner $setup]
puts [format "corner %s hold_slack_ns = %.4f" $corner $hold]
puts [format "corner %s derate_pct = %.2f" $corner [tcl::mathfunc::min {*}$derates]]
