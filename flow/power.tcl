# The typical Liberty corner with the switching activity of one window's VCD.
set window $::env(SMD_WINDOW)
set results $::env(RESULTS_DIR)

# LOAD
foreach lib $::env(TC_NLDM_LIB_FILES) {
    read_liberty $lib
}
read_db $results/5_route.odb
# OpenRCX's rules carry no Liberty corner, so the timing run's extraction serves here.
read_spef $results/smd_ctrl_slow.spef
set ::clock_tree_built 1
read_sdc $::env(SMD_SDC)

# ACTIVITY
read_vcd -scope smd_ctrl $::env(SMD_VCD)
report_activity_annotation
sta::redirect_string_begin
report_activity_annotation -report_annotated
set listed [sta::redirect_string_end]
set annotated [dict create]
foreach line [split $listed \n] {
    if {[regexp {^\s*vcd\s+(\S+)\s*$} $line -> pin]} {
        dict set annotated $pin 1
    }
}
set outputs 0
set seen 0
foreach pin [all_registers -output_pins] {
    incr outputs
    if {[dict exists $annotated [get_full_name $pin]]} {
        incr seen
    }
}
sta::redirect_string_begin
report_activity_annotation -report_unannotated
set missing [regexp -all -line {^ \S+$} [sta::redirect_string_end]]

# POWER
sta::redirect_string_begin
report_power -digits 6
set report [sta::redirect_string_end]
puts $report
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s} $report -> total]} {
    error "no Total line in report_power"
}
puts [format "power %s register_outputs = %d" $window $outputs]
puts [format "power %s annotated_register_outputs = %d" $window $seen]
puts [format "power %s annotated_pins = %d" $window [dict size $annotated]]
puts [format "power %s unannotated_pins = %d" $window $missing]
puts [format "power %s total_mw = %.4f" $window [expr {$total * 1e3}]]
