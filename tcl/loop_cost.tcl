# CPU of the closed-loop deck against its time step and tolerances, on one short window:
#   tclsh tcl/loop_cost.tcl ?-corner tt? ?-cycles 18? ?-c 10 -f 8 -nf 10? ?-tag cost? SETTING...
# A setting is name=tmax[,option=value...], for example 1p=1p 2p=2p 3p_rel=3p,reltol=2e-3.
# Each setting runs the same window from the same preset codes in its own folder, side by
# side, and the table compares every cycle's error with the first setting's.

set here [file dirname [file normalize [info script]]]
source [file join $here smd_bench.tcl]

namespace eval cost {}

proc cost::main {argv} {
    set corner tt
    set cycles 18
    set c 10
    set f 8
    set nf 10
    set settings {}
    set tag cost
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -glob -- $word {
            -corner { set corner [lindex $argv [incr i]] }
            -cycles { set cycles [lindex $argv [incr i]] }
            -c { set c [lindex $argv [incr i]] }
            -f { set f [lindex $argv [incr i]] }
            -nf { set nf [lindex $argv [incr i]] }
            -tag { set tag [lindex $argv [incr i]] }
            *=* { lappend settings $word }
            default { error "unknown argument $word" }
        }
    }
    if {[llength $settings] == 0} { error "no setting given" }
    set setup [bench::setup [list $tag -corner $corner]]

    # RUNS, SIDE BY SIDE
    set names {}
    set jobs {}
    foreach setting $settings {
        set cut [string first = $setting]
        set name [string range $setting 0 [expr {$cut - 1}]]
        set rest [string range $setting [expr {$cut + 1}] end]
        set parts [split $rest ,]
        set tolerances [join [lrange $parts 1 end] " "]
        set step [list tmax [lindex $parts 0] tolerances $tolerances]
        lappend names $name
        lappend jobs [bench::spawn $setup step-$name "bench::loop_transistor \$setup 4.0e9 $c $f\
            $nf \$bench::q_off $cycles step-$name [list $step]"]
    }
    set results {}
    foreach name $names job $jobs {
        set run [bench::collect $job]
        set values [dict create miscounts [dict get $run miscounts] cpu_s [dict get $run cpu_s]]
        dict set values errors [cost::errors [file join [dict get $setup dir] step-$name loop_trace.txt]]
        dict set results $name $values
    }

    # TABLE
    set base [dict get $results [lindex [dict keys $results] 0] errors]
    puts [format "%-10s %8s %10s %12s %10s" setting cpu_s cpu_s_per_ns max_diff_ps miscounts]
    foreach name [dict keys $results] {
        set values [dict get $results $name]
        set worst 0.0
        foreach a $base b [dict get $values errors] {
            if {$a eq "" || $b eq ""} continue
            if {$a eq "nan" || $b eq "nan"} { set worst nan; break }
            set worst [expr {max($worst, abs($a - $b))}]
        }
        set per_ns [expr {[dict get $values cpu_s] / (($cycles + 2) * 0.25)}]
        puts [format "%-10s %8.0f %10.1f %12s %10s" $name [dict get $values cpu_s] $per_ns \
            [expr {$worst eq "nan" ? "nan" : [format %.3f $worst]}] [dict get $values miscounts]]
    }
}

proc cost::errors {trace} {
    set f [open $trace]
    set lines [lrange [split [string trim [read $f]] \n] 1 end]
    close $f
    set errors {}
    foreach line $lines { lappend errors [lindex $line 1] }
    return $errors
}

cost::main $argv
