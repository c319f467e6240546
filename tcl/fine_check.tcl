# Fine stage linearity at tt, ss and ff: every one of the 16 steps of benches/fine.sp must lie
# within half a mean step of the mean (DNL within 0.5 LSB).
#   tclsh tcl/fine_check.tcl ?-dir build/fine-check?
# A step near zero leaves a dead code in the bang-bang dither and a double step widens the
# dither, while the span that bench lines judges can stay the same.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set dir [file join build fine-check]
foreach {key value} $argv {
    switch -- $key {
        -dir { set dir $value }
        default { error "unknown option $key" }
    }
}
set dnl_limit 0.5
set corners {tt ss ff}

# RUNS
# The three corners run side by side, one ngspice process each.
set pipes [dict create]
foreach corner $corners {
    set command [list tclsh [file join $here runbench.tcl] [file join $root benches fine.sp] \
        -corner $corner -dir [file join $dir $corner]]
    dict set pipes $corner [open "|$command 2>@1" r]
}
set outputs [dict create]
set crashed {}
dict for {corner pipe} $pipes {
    dict set outputs $corner [read $pipe]
    if {[catch {close $pipe} message]} {
        lappend crashed $corner
        puts stderr "fine stage run at $corner failed: $message"
    }
}

# STEPS
set failures 0
foreach corner $corners {
    if {$corner in $crashed} { incr failures; continue }
    set values [dict create]
    foreach line [split [dict get $outputs $corner] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    set steps {}
    for {set k 1} {$k <= 16} {incr k} {
        if {![dict exists $values st$k] || ![string is double -strict [dict get $values st$k]]} {
            puts stderr "fine stage run at $corner printed no step $k"
            incr failures
            continue
        }
        lappend steps [expr {[dict get $values st$k] * 1e12}]
    }
    if {[llength $steps] != 16} continue
    set mean [expr {[tcl::mathop::+ {*}$steps] / 16.0}]
    set worst 0.0
    foreach step $steps { set worst [expr {max($worst, abs($step / $mean - 1.0))}] }
    puts "fine_mean_step_ps_$corner = [format %.4f $mean]"
    puts "fine_step_min_ps_$corner = [format %.4f [tcl::mathfunc::min {*}$steps]]"
    puts "fine_step_max_ps_$corner = [format %.4f [tcl::mathfunc::max {*}$steps]]"
    puts "fine_dnl_lsb_$corner = [format %.3f $worst]"
    if {$mean <= 0 || $worst > $dnl_limit} {
        puts "fine step out of the DNL window at $corner: steps [join [lmap step $steps {format %.3f $step}] { }] ps"
        incr failures
    }
}
if {$failures} {
    puts "fine stage check: $failures failure(s)"
    exit 1
}
puts "fine stage check: every step within $dnl_limit LSB at [join $corners {, }]"
