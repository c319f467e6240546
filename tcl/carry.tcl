# Forced carry on transistors at one corner:
#   tclsh tcl/carry.tcl ?-corner tt? ?-cycles 23? ?-near c,f?
# -near fixes the preset of the run with ckdiv at pm's trailing edge instead of searching.

set here [file dirname [file normalize [info script]]]
source [file join $here smd_bench.tcl]

namespace eval carry {
    variable freq 4.0e9

    # Least error of the first run's preset, so that the detector's first vote is late
    # whatever its offset
    variable late_margin 5e-12

    # Distance from ckdiv's rising edge to pm's trailing edge that the second run must reach
    variable near 10e-12
}

# RUN
# The closed loop from (c, f), with the pulses, the load path and the register strobes
# written out besides the codes.
proc carry::run {setup c f nf u s cycles name} {
    variable freq
    set dir [file join [dict get $setup dir] $name]
    file mkdir $dir
    set vdd [dict get $setup vdd]
    bench::compile_logic $dir $c $f $nf $bench::q_off
    set save {v(ckin) v(fbin) v(ckdiv) v(upd) v(cld) v(pd_late) v(c0) v(c1) v(c2) v(c3) v(c4)}
    for {set i 0} {$i < 16} {incr i} { lappend save v(xcore.l$i) }
    lappend save v(xcore.p0) v(xcore.pm) v(xcore.ldt) v(xcore.xfr.wt) v(xcore.xed.gck)
    set period [expr {1.0 / $freq}]
    set tstop [expr {($cycles + 2) * $period}]
    set body [netgen::loopdeck [file join $dir loop_body.sp] [dict create \
        freq $freq vdd $vdd tstop $tstop vvp smd_ctrl_cosim.vvp \
        ic [concat [bench::freg_ic $vdd $f] [bench::creg_ic $vdd $c]] \
        save $save data carry.dat {*}$bench::loop_step]]
    sim::run $body $dir [dict get $setup header] [dict get $setup netlist] {} \
        [list [dict get $setup levels]]
    set result [bench::measure smd.carrycheck [file join $dir carry.dat] --names $save \
        --vdd $vdd --period $period --nf $nf --step [expr {$s * 1e-12}] \
        --unit [expr {$u * 1e-12}] --settle-after [expr {4 * $period}] \
        --trace [file join $dir carry_trace.txt]]
    dict set result cpu_s [bench::deck_cpu $dir [file tail $body]]
    dict set result sim_ns [format %.2f [expr {$tstop * 1e9}]]
    dict set result preset_c $c
    dict set result preset_f $f
    return $result
}

# Signed difference wrapped into one period around zero
proc carry::wrap {value period} {
    return [expr {$value - $period * round($value / $period)}]
}

# PRESET NEAR CKDIV
# The code that moves pm's trailing edge onto ckdiv's rising edge, from a run at (c, f) that
# measured their distance. The fine code must carry on the first step of 4, so it lies within
# 0 to 3 when the loop is late and 13 to 16 when it is early.
proc carry::near_preset {c f error distance u s} {
    set period [expr {1e12 / $carry::freq}]
    set best {}
    for {set code 0} {$code < 32} {incr code} {
        foreach fine {0 1 2 3 13 14 15 16} {
            set shift [expr {($code - $c) * $u + ($fine - $f) * $s}]
            set late [wrap [expr {$error + $shift}] $period]
            if {$fine <= 3 && $late < $carry::late_margin * 1e12} continue
            if {$fine >= 13 && $late > -$carry::late_margin * 1e12} continue
            set left [expr {abs([wrap [expr {$distance - $shift}] $period])}]
            if {$best eq "" || $left < [lindex $best 2]} {
                set best [list $code $fine $left $late]
            }
        }
    }
    if {$best eq ""} { error "no preset with a carry on the first vote" }
    return $best
}

proc carry::figures {result tag source} {
    foreach name {preset_c preset_f error_preset_ps carries carry_from_c carry_from_f carry_to_c
        carry_to_f carry_c_pulse_ns carry_f_pulse_ns mixed_pulses lost_p0 extra_p0 lost_pm
        extra_pm lost_tree extra_tree
        miscounts c_margin_after_p0_ps c_margin_before_p0_ps f_margin_after_pm_ps
        f_margin_before_pm_ps period_deviation_worst_ps period_commanded_worst_ps
        period_carried_worst_ps period_excess_worst_ps period_off_step_worst_ps
        period_off_step_steps upd_toggles upd_toggles_with_c_ld ldt_toggles
        f_loads c_loads pending_toggles one_load_per_toggle carry_ckdiv_to_pm_fall_ps
        carry_ldt_to_pm_fall_ps carry_upd_to_pm_fall_ps cpu_s sim_ns} {
        if {[dict exists $result $name]} {
            bench::figure ${tag}_$name [dict get $result $name] $source
        } else {
            puts "# ${tag}_$name: not measured in this run"
        }
    }
    set clean [expr {[dict get $result carries] > 0 && [dict get $result mixed_pulses] == 0
        && [dict get $result lost_tree] + [dict get $result extra_tree] == 0
        && [dict get $result lost_pm] + [dict get $result extra_pm] == 0
        && [dict get $result miscounts] == 0
        && [dict get $result period_off_step_steps] <= 1.0
        && [dict get $result one_load_per_toggle]}]
    bench::figure ${tag}_pass $clean "$source; a carry, no mixed pulse, no lost or extra pulse,\
        every period within one fine step of the logic's step, one load per toggle"
    return $clean
}

# MAIN
proc carry::main {argv} {
    variable freq
    set fixed {}
    set index [lsearch -exact $argv -near]
    if {$index >= 0} {
        set fixed [split [lindex $argv $index+1] ,]
        set argv [lreplace $argv $index $index+1]
    }
    # the logic does not see the first ckdiv edge after reset, so its first vote comes a ckdiv
    # period later (smd_ctrl_cosim, held first edge)
    if {"-cycles" ni $argv} { lappend argv -cycles 23 }
    set setup [bench::setup [concat carry $argv]]
    set cycles [dict get $setup cycles]
    set corner [dict get $setup corner]
    set period [expr {1e12 / $freq}]
    puts "# corner $corner, run folder [dict get $setup dir]"

    # UNIT, STEP AND FIXED PATH
    set line [bench::linecode $setup $freq]
    set c4 [dict get $line c_loaded]
    set d0 [bench::pathdelay $setup $freq $c4 0]
    set d16 [bench::pathdelay $setup $freq $c4 16]
    set d1 [bench::pathdelay $setup $freq [expr {$c4 + 1}] 0]
    set u [expr {$d1 - $d0}]
    set s [expr {($d16 - $d0) / 16.0}]
    set nf [expr {int(round($u / $s))}]
    set dfix [expr {$d0 - $c4 * $u}]
    set path_source "line run and output path runs at c = $c4 and [expr {$c4 + 1}], $corner"
    bench::figure code_4g0 $c4 $path_source
    bench::figure u_ps [format %.3f $u] $path_source
    bench::figure s_ps [format %.4f $s] $path_source
    bench::figure nf $nf $path_source
    bench::figure d_fix_ps [format %.2f $dfix] $path_source

    # BORROW ON THE FIRST VOTE
    # f = 0 with the loop late: the first step of 4 borrows a unit from c.
    set c6 [expr {int(ceil(($period + $carry::late_margin * 1e12 - $dfix) / $u))}]
    set first [run $setup $c6 0 $nf $u $s $cycles carry-c$c6-f0]
    set source "forced-carry transistor run from ($c6, 0), $cycles reference cycles, $corner"
    figures $first carry $source

    # CARRY WITH CKDIV ON PM'S TRAILING EDGE
    # pm's timing in the cycle follows the codes and ckdiv's does not, so the preset is moved
    # by the distance measured in the last run, and moved again once if it misses.
    set last $first
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        set distance [sim::need $last carry_ckdiv_to_pm_fall_ps "forced-carry run"]
        set error [sim::need $last error_preset_ps "forced-carry run"]
        if {[llength $fixed] == 2} {
            lassign $fixed c9 f9
        } else {
            lassign [near_preset [dict get $last preset_c] [dict get $last preset_f] $error \
                $distance $u $s] c9 f9 left late
            puts "# preset ($c9, $f9): predicted [format %.1f $left] ps from ckdiv, loop\
                [format %.1f $late] ps late"
        }
        set near [run $setup $c9 $f9 $nf $u $s $cycles near-c$c9-f$f9]
        set miss [expr {abs([sim::need $near carry_ckdiv_to_pm_fall_ps "forced-carry run"])}]
        set last $near
        if {$miss <= $carry::near * 1e12 || [llength $fixed] == 2} break
    }
    set source "forced-carry transistor run from ($c9, $f9) with ckdiv's rising edge at pm's\
        trailing edge, $cycles reference cycles, $corner"
    figures $last near $source
    bench::figure near_attempts [expr {min($attempt, 2)}] $source
    bench::figure near_within_limit [expr {$miss <= $carry::near * 1e12}] $source
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    carry::main $argv
}
