# Shortest bench of each block at the crossings of the specification's ranges and at tt:
#   tclsh tcl/crossings.tcl ?-only {block ...}? ?-case {case ...}?

set here [file dirname [file normalize [info script]]]
source [file join $here smd_bench.tcl]
source [file join $here quad_trim.tcl]

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels build/levels.sp
    variable with_levels {rinv.sp lines_pulse.sp edet.sp}

    # CASES
    variable cases {
        tt        {-corner tt}
        ss-cold   {-corner ss -temp -40}
        ff-hot    {-corner ff -temp 125 -vdd 0.665}
        ss-fastrc {-corner ss -kr 0.85 -kc 0.85}
        ff-slowrc {-corner ff -kr 1.15 -kc 1.15}
    }

    # ROWS
    # block, bench, key figures, and the checks that the block works. A check is an expression
    # over the printed figures (as variables, in the deck's own units) and vdd; BLOCK_NAME is
    # figure NAME of another block's run in the same case. Rows whose bench is not a deck run
    # in this process through the sign-off bench's own procedures.
    variable rows {
        rx rx.sp {rx_rise rx_fall rx_skew rx_edge_ps_per_ps out_slew_rise} {
            {$out_slew_rise < $ckin_slew}
            {$out_slew_fall < $ckin_slew}
            {abs($rx_skew) < 0.6e-12}
        }
        pgen pgen.sp {p0_delay p0_width pr_skew p0_max_norun0} {
            {$p0_width >= 25e-12 && $p0_width <= 45e-12}
            {abs($pr_skew) < 1e-12}
            {$p0_max_pass0 > 0.9 * $vdd}
            {$p0_max_norun0 < 0.1 * $vdd && $p0_max_norun4 < 0.1 * $vdd}
            {$pr_max_nopass1 < 0.1 * $vdd && $pr_max_nopass3 < 0.1 * $vdd}
        }
        srl srl.sp {s_q r_q sr_diff q_min_hold q_max_hold} {
            {abs($sr_diff) <= 2e-12}
            {$q_min_hold > 0.9 * $vdd && $q_max_hold < 0.1 * $vdd}
        }
        tree tree.sp {tree_delay tend_slew_rise tend_overshoot_mv} {
            {$tree_delay >= 15.5e-12 && $tree_delay <= 80e-12}
            {$tend_max > 0.9 * $vdd && $tend_min < 0.1 * $vdd}
        }
        rinv rinv.sp {rinv_delay_ps replica_entry_error_ps replica_pm_error_ps} {
            {abs($replica_pm_error_ps) <= 3}
        }
        sapd sapd.sp {sapd_offset_ps sapd_resolve_ps sapd_flips sapd_hold_errors} {
            {$sapd_flips == 1 && $sapd_hold_errors == 0 && $sapd_pulse_errors == 0}
            {abs($sapd_offset_ps) <= 1.5}
        }
        fstage fine_step.sp {d0_ps span_ps step_8_9_ps delay_error_ps width_error_ps glitch_fraction} {
            {$delay_error_ps <= 0.5 && $width_error_ps <= 1}
            {$glitch_fraction < 0.1}
            {$step_8_9_ps > 0}
        }
        freg fine_freg.sp {freg_samp_errors freg_load_errors freg_hold_errors freg_load_ps} {
            {$freg_samp_errors == 0 && $freg_load_errors == 0 && $freg_hold_errors == 0}
        }
        cunit lines_pulse.sp {min_pulse_pass_ps min_pulse_fail_ps} {
            {$min_pulse_pass_ps > 0 && $min_pulse_pass_ps < 1e12 * $pgen_p0_width}
        }
        edet edet.sp {edet_fail edet_margin_ps edet_en_margin_ps edet_settle_ps placement_error_units
                aperture_used_ps edet_decision_lo_ps edet_decision_hi_ps} {
            {$edet_fail == 0}
            {$edet_margin_ps > 0 && $edet_en_margin_ps > 0}
            {$placement_error_units < 0.25}
        }
        rtm rtm.sp {rtm_fail ckdiv_glitch_pct stby_to_pass_cycles_max hold_margin_rise_ps} {
            {$rtm_fail == 0}
            {$ckdiv_glitch_pct < 5}
            {$stby_to_pass_cycles_max <= 3}
        }
        qline trim {quad_error_signed_ps duty_pct q_fixed_ps q_unit_ps q_step_ps
                quad_margin_low_steps quad_margin_high_steps} {
            {$quad_error_ps <= 5}
            {$duty_pct >= 47 && $duty_pct <= 53}
            {$quad_margin_low_steps >= 0 && $quad_margin_high_steps >= 0}
        }
        offset offset {loop_offset_ps offset_rx_reference_ps offset_rx_feedback_ps
                detector_pin_offset_ps} {
            {abs($loop_offset_ps) <= 4}
        }
    }
}

# RUNS
proc crossings::command {bench options} {
    variable levels
    variable with_levels
    if {$bench in $with_levels} {
        return "tclsh tcl/runbench.tcl benches/$bench $options -include $levels"
    } elseif {[string match *.sp $bench]} {
        return "tclsh tcl/runbench.tcl benches/$bench $options"
    }
    return "tclsh tcl/crossings.tcl -only $bench -case"
}

# One deck through runbench in its own process, timed with its ngspice child.
proc crossings::deck {bench options dir} {
    variable root
    variable levels
    variable with_levels
    file delete -force $dir
    file mkdir $dir
    if {$bench in $with_levels} { lappend options -include [file join $root $levels] }
    set timing [file join $dir cpu.txt]
    set code [catch {exec /usr/bin/time -f "%U %S" -o $timing tclsh [file join $root tcl runbench.tcl] \
        [file join $root benches $bench] {*}$options -dir $dir 2>@1} text]
    set f [open $timing]
    lassign [lindex [split [string trim [read $f]] \n] end] user system
    set cpu [format %.1f [expr {$user + $system}]]
    close $f
    if {$code} {
        # runbench's own error names the bench's failure, and the last line only reports the exit
        set lines [split [string trim $text] \n]
        set reason [lindex $lines end]
        set found [lsearch -inline -regexp $lines {^ngspice (failed|exited)}]
        if {$found ne ""} { set reason $found }
        return [dict create error $reason cpu_s $cpu]
    }
    set values [dict create cpu_s $cpu]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# The quadrature section, the trim and the duty at both dither codes, as bench model runs them;
# NF from the section's own unit and step, as quad_trim.tcl does by hand.
proc crossings::trim {options} {
    set setup [bench::setup [list trim {*}$options]]
    set section [quadtrim::section_figures $setup 4.0e9 11]
    set nf [expr {int(ceil([dict get $section q_unit_ps] / [dict get $section q_step_ps]))}]
    set values [dict create nf $nf]
    foreach {name value source} [quadtrim::figures $setup 4.0e9 $nf $section] {
        dict set values $name $value
    }
    dict set values cpu_s [dict get $values quad_cpu_s]
    return $values
}

proc crossings::offset {options} {
    set setup [bench::setup [list offset {*}$options]]
    set bench::figures {}
    bench::offset_figures $setup
    set values $bench::figures
    dict set values cpu_s [dict get $values offset_cpu_s]
    return $values
}

# JUDGEMENT
# A run that failed, a figure that is missing or not a number, or a check that does not hold
# marks the row as not working, with the reason.
proc crossings::judge {values checks vdd {case ""}} {
    variable rows
    if {[dict exists $values error]} { return [list no [dict get $values error]] }
    set failed {}
    foreach check $checks {
        set scope [dict create vdd $vdd]
        foreach name [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} $check] {
            set name [string range $name 1 end]
            if {$name eq "vdd"} continue
            if {[dict exists $values $name]} {
                set value [dict get $values $name]
            } elseif {[regexp {^([a-z]+)_(.+)$} $name -> block figure] && $block in [dict keys $rows]} {
                set value [logged $block $case $figure]
                if {$value eq ""} { return [list no "no figure $figure from the $block run of $case"] }
            } else {
                return [list no "no figure $name"]
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                return [list no "$name is '$value'"]
            }
            dict set scope $name $value
        }
        if {![evaluate $scope $check]} { lappend failed $check }
    }
    if {[llength $failed]} { return [list no "fails [join $failed {; }]"] }
    return [list yes ""]
}

# A figure from the log of another block's deck in the same case, or nothing
proc crossings::logged {block case name} {
    variable root
    set logs [glob -nocomplain -directory [file join $root build crossings $block-$case] *.log]
    if {[llength $logs] != 1} { return "" }
    set f [open [lindex $logs 0]]
    set text [read $f]
    close $f
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} { return "" }
    return $value
}

proc crossings::evaluate {scope check} {
    dict with scope {}
    return [expr $check]
}

proc crossings::vdd_of {options} {
    set corner [dict get $options -corner]
    if {[dict exists $options -vdd]} { return [dict get $options -vdd] }
    return [dict get $sim::corners $corner vdd]
}

# Key figures in ps where the deck prints seconds
proc crossings::show {values keys} {
    set parts {}
    foreach name $keys {
        if {![dict exists $values $name]} continue
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            lappend parts "$name $value"
        } elseif {$value == round($value)} {
            lappend parts "$name [expr {round($value)}]"
        } elseif {abs($value) < 1e-9} {
            lappend parts "$name [format %.2f [expr {$value * 1e12}]] ps"
        } else {
            lappend parts "$name [format %.4g $value]"
        }
    }
    return [join $parts ", "]
}

# MAIN
proc crossings::main {argv} {
    variable root
    variable cases
    variable rows
    variable levels
    set only {}
    set chosen [dict keys $cases]
    foreach {key value} $argv {
        switch -- $key {
            -only { set only $value }
            -case { set chosen $value }
            default { error "unknown option $key" }
        }
    }
    foreach name $chosen {
        if {![dict exists $cases $name]} { error "unknown case '$name'" }
    }
    if {![file exists [file join $root $levels]]} { error "$levels is missing: run make levels" }
    set out [file join $root build crossings]
    file mkdir $out
    set results [open [file join $out results.txt] a]

    foreach {block bench keys checks} $rows {
        if {[llength $only] && $block ni $only} continue
        foreach name $chosen {
            set options [dict get $cases $name]
            set vdd [vdd_of $options]
            set started [clock seconds]
            if {[string match *.sp $bench]} {
                set values [deck $bench $options [file join $out $block-$name]]
                set command [command $bench $options]
            } else {
                if {[catch {crossings::$bench $options} values]} {
                    set values [dict create error [lindex [split $values \n] 0] cpu_s ""]
                }
                set command "[command $block $options] $name"
            }
            lassign [judge $values $checks $vdd $name] works reason
            set line [list block $block bench $bench case $name works $works reason $reason \
                figures [show $values $keys] cpu_s [dict get $values cpu_s] \
                wall_s [expr {[clock seconds] - $started}] command $command]
            puts $results $line
            flush $results
            puts "$block $name: works $works[expr {$reason eq "" ? "" : " ($reason)"}]; [show $values $keys]"
        }
    }
    close $results
    write_table [file join $out results.txt] [file join $out table.rst]
}

# The latest result of every row and case as an RST list table
proc crossings::write_table {results path} {
    set f [open $results]
    set latest [dict create]
    foreach line [split [read $f] \n] {
        if {$line eq ""} continue
        dict set latest [list [dict get $line block] [dict get $line case]] $line
    }
    close $f
    set out [open $path w]
    puts $out ".. list-table::\n   :header-rows: 1\n"
    foreach title {block bench case "key figures" works command} {
        puts $out "   [expr {$title eq "block" ? "*" : " "}] - $title"
    }
    foreach key [lsort -dictionary [dict keys $latest]] {
        set row [dict get $latest $key]
        set works [dict get $row works]
        if {[dict get $row reason] ne ""} { append works ": [dict get $row reason]" }
        puts $out "   * - [dict get $row block]"
        foreach name {bench case figures} { puts $out "     - [dict get $row $name]" }
        puts $out "     - $works"
        puts $out "     - ``[dict get $row command]``"
    }
    close $out
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    crossings::main $argv
}
