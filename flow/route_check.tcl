read_db $::env(RESULTS_DIR)/5_route.odb
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/route_check_antennas.rpt]
set routed [design_is_routed -verbose]

# CELLS AND AREA
set logic 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"} {
        incr logic
    }
}
puts "route_check logic cells: $logic"
report_design_area

puts "route_check antenna_nets = $antennas"
puts "route_check unrouted = [expr {$routed ? 0 : 1}]"

# NETLIST
# for the gate-level run that gives the power figures their switching activity
write_verilog $::env(RESULTS_DIR)/smd_ctrl_routed.v
