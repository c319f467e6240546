# Power-up of the core, the tree and the logic from 0 V at one corner:
#   tclsh tcl/powerup.tcl ?-corner ss? ?-temp T? ?-vdd V?

set here [file dirname [file normalize [info script]]]
source [file join $here smd_bench.tcl]

namespace eval powerup {
    variable freq 4.0e9
    variable ramp 200e-12        ;# supply rise time from 0 V
    variable reset_cycles 2      ;# reference cycles from the end of the ramp to reset release
    variable cycles 40           ;# reference cycles after reset release
}

# RUN
# No .ic anywhere and no preset in the logic: every state element starts where the ramp
# leaves it, and the logic leaves reset as it would on the chip.
proc powerup::run {setup} {
    variable freq
    variable ramp
    variable reset_cycles
    variable cycles
    set dir [file join [dict get $setup dir] powerup]
    file mkdir $dir
    bench::compile_logic $dir 0 0 11 0 "" 0
    set save {v(ckin) v(fbin) v(rstn) v(upd) v(ckdiv) v(xcore.pass) v(xcore.samp) v(xcore.ldt)
        v(xcore.pm) v(stby_sync) v(pass_done) v(c0) v(c1) v(c2) v(c3) v(c4)
        v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) i(vddc)}
    for {set i 0} {$i < 16} {incr i} { lappend save v(xcore.l$i) v(th$i) }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend save v(qc$bit) v(xcore.xql.xs1.xr.xb$bit.qs) v(xcore.xql.xs2.xr.xb$bit.qs)
    }
    set period [expr {1.0 / $freq}]
    set reset_at [expr {$ramp + $reset_cycles * $period}]
    set tstop [expr {$reset_at + $cycles * $period}]
    set body [netgen::loopdeck [file join $dir powerup_body.sp] [dict create \
        freq $freq vdd [dict get $setup vdd] tstop $tstop vvp smd_ctrl_cosim.vvp ic {} \
        ramp $ramp reset_at $reset_at save $save data powerup.dat {*}[bench::loop_step $setup]]]
    sim::run $body $dir [dict get $setup header] [dict get $setup netlist] {} \
        [list [dict get $setup levels]]
    set result [bench::measure smd.powerup [file join $dir powerup.dat] \
        --vdd [dict get $setup vdd] --period $period]
    dict set result cpu_s [bench::deck_cpu $dir [file tail $body]]
    dict set result sim_ns [format %.3f [expr {$tstop * 1e9}]]
    return $result
}

# MAIN
proc powerup::main {argv} {
    variable freq
    set setup [bench::setup [concat powerup $argv]]
    puts "# corner [dict get $setup corner], run folder [dict get $setup dir]"
    puts "# figures from transistor-level (schematic) runs"
    set line [bench::linecode $setup $freq]
    set line_code [dict get $line c_loaded]
    bench::figure line_code $line_code "measure pass of the line code deck at 4 GHz, this corner"

    set result [run $setup]
    set source "power-up deck from 0 V, 4 GHz"
    dict for {name value} $result {
        bench::figure powerup_$name $value $source
    }
    set pass [expr {[dict get $result passes] == 1 && [dict get $result pass_code] == $line_code
        && [dict get $result codes_agree] && [dict get $result one_load_per_toggle]
        && [dict get $result upd_toggles] > 0}]
    bench::figure powerup_pass $pass "one pass, its code the line code's, every upd toggle\
        loaded, and the core's c, f and both quadrature codes the logic's at the end"
    if {!$pass} { exit 1 }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    powerup::main $argv
}
