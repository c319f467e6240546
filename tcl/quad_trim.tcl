# Start-up trim of the quadrature line on transistors, stepped by the logic's own rule:
#   tclsh tcl/quad_trim.tcl ?-corner tt? ?-temp T? ?-vdd V? ?-nf N? ?-freq F? ?-seed N? ?-dir folder?

namespace eval quadtrim {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tck 80e-12
    variable units 16
    variable max_runs 24
}

# CODES
# A section code in fine steps, n = units NF + steps, as the logic's q_code carries it.

proc quadtrim::split_code {n nf} {
    return [list [expr {$n / $nf}] [expr {$n % $nf}]]
}

proc quadtrim::predicted_delay {figures n nf} {
    lassign [split_code $n $nf] units steps
    return [expr {[dict get $figures q_fixed_ps] + $units * [dict get $figures q_unit_ps] \
        + $steps * [dict get $figures q_step_ps]}]
}

proc quadtrim::nearest_code {figures target nf} {
    variable units
    set best 0
    set distance Inf
    for {set n 0} {$n < $units * $nf} {incr n} {
        set here [expr {abs([predicted_delay $figures $n $nf] - $target)}]
        if {$here < $distance} {
            set distance $here
            set best $n
        }
    }
    return $best
}

# STEP RULE
# Steps of 4 until the vote first reverses, then 2, then 1 after the second reversal. The
# third reversal steps by 1 and starts tracking, where each step follows the majority of
# three fresh votes at a held code. The search ends at the first tracking vote that reverses,
# which confirms the dither between the last two codes. vote is a command taking the code
# and the number of votes wanted and returning that many votes (1 late, 0 early).
proc quadtrim::search {vote start nf} {
    variable units
    variable max_runs
    set last [expr {$units * $nf - 1}]
    if {$start < 0 || $start > $last} { error "trim start code $start outside 0 to $last" }
    set n $start
    set size 4
    set reversals 0
    set previous ""
    set tracking 0
    set history {}
    while {[llength $history] < $max_runs} {
        set count [expr {$tracking ? 3 : 1}]
        set votes [{*}$vote $n $count]
        if {[llength $votes] != $count} { error "code $n: $count votes wanted, got '$votes'" }
        foreach v $votes {
            if {$v ne "0" && $v ne "1"} { error "code $n: vote '$v' is neither 0 nor 1" }
        }
        set late [expr {[tcl::mathop::+ {*}$votes] * 2 > $count}]
        lappend history [list $n $late $tracking]
        set reversed [expr {$previous ne "" && $late != $previous}]
        set previous $late

        if {$tracking && $reversed} {
            set other [lindex $history end-1 0]
            return [dict create held $n other $other history $history]
        }
        if {$reversed} {
            incr reversals
            set size [expr {$reversals == 1 ? 2 : 1}]
            if {$reversals == 3} { set tracking 1 }
        }
        set next [expr {$late ? $n - $size : $n + $size}]
        if {$next < 0 || $next > $last} {
            error "trim ran out of the section range at code $n (q_off at its limit, cal_fail)"
        }
        set n $next
    }
    error "trim did not settle in $max_runs votes"
}

# FIGURES
# The decision flips between the two dither codes, so the threshold section delay is taken
# midway between them: 4q + overhead = T there.
proc quadtrim::overhead {period_ps q_a_ps q_b_ps} {
    return [expr {$period_ps - 2.0 * ($q_a_ps + $q_b_ps)}]
}

# Trim range in steps at each frequency, from the section's own figures and the overhead:
# low is the room above code 0, high the room below the longest code. The worse of the
# frequencies is kept for each.
proc quadtrim::margins {figures overhead_ps nf frequencies} {
    variable units
    set fixed [dict get $figures q_fixed_ps]
    set step [dict get $figures q_step_ps]
    if {!($step > 0)} { error "section step $step ps is not positive" }
    set longest [predicted_delay $figures [expr {$units * $nf - 1}] $nf]
    set low Inf
    set high Inf
    foreach freq $frequencies {
        set target [expr {(1e12 / $freq - $overhead_ps) / 4.0}]
        set low [expr {min($low, ($target - $fixed) / $step)}]
        set high [expr {min($high, ($longest - $target) / $step)}]
    }
    return [list $low $high]
}

# The value farthest from the centre, sign kept.
proc quadtrim::worst {values {centre 0.0}} {
    if {[llength $values] == 0} { error "worst of no values" }
    set best [lindex $values 0]
    foreach v $values {
        if {abs($v - $centre) > abs($best - $centre)} { set best $v }
    }
    return $best
}

# RUNS
# One run of benches/quadtrim.sp at one code. setup holds dir header netlist levels.

proc quadtrim::run {setup freq n nf name params} {
    variable root
    variable tck
    lassign [split_code $n $nf] units steps
    set dir [file join [dict get $setup dir] $name]
    set values [sim::run [file join $root benches quadtrim.sp] $dir [dict get $setup header] \
        [dict get $setup netlist] [concat [list freq $freq units $units steps $steps] $params] \
        [list [dict get $setup levels]]]
    dict set values cpu_s [sim::analysis_time [file join $dir quadtrim.log]]
    return $values
}

proc quadtrim::need {values name what} {
    if {![dict exists $values $name]} { error "$what: no value '$name' in the run" }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what: '$name' is '$value'"
    }
    return $value
}

# Section at code 0, 4 units and 8 steps on its first pass, and x of the code 0 run. The
# codes are the same for any NF from 9 up.
proc quadtrim::section_figures {setup freq nf} {
    variable tck
    set period [expr {1.0 / $freq}]
    set cpu 0.0
    set result [dict create]
    foreach {tag n kind tstop} [list \
            fixed 0 2 [expr {$tck + 1.6 * $period + 150e-12}] \
            unit [expr {4 * $nf}] 1 [expr {$tck + $period + 150e-12}] \
            step 8 1 [expr {$tck + $period + 150e-12}]] {
        set values [run $setup $freq $n $nf section-$tag [list section $kind tstop $tstop qen0 1 votes 1]]
        set cpu [expr {$cpu + [dict get $values cpu_s]}]
        dict set result $tag [need $values q_ps "section run at code $n"]
        if {$kind == 2} { set x [need $values x_ps "section run at code $n"] }
    }
    set fixed [dict get $result fixed]
    return [dict create q_fixed_ps $fixed \
        q_unit_ps [expr {([dict get $result unit] - $fixed) / 4.0}] \
        q_step_ps [expr {([dict get $result step] - $fixed) / 8.0}] \
        overhead_code0_ps [expr {$x - 4.0 * $fixed}] cpu_s $cpu runs 3]
}

# The search on the trim detector's own decisions. Each code is run once for as many votes as
# asked: the runs start from the same preset nodes and are deterministic, so a code seen
# again gives the same votes.
proc quadtrim::trim {setup freq nf figures} {
    variable tck
    variable cache
    set cache [dict create]
    set period_ps [expr {1e12 / $freq}]
    set target [expr {($period_ps - [dict get $figures overhead_code0_ps]) / 4.0}]
    set start [nearest_code $figures $target $nf]
    set found [search [list quadtrim::votes $setup $freq $nf] $start $nf]
    dict set found start $start
    dict set found runs $cache
    return $found
}

proc quadtrim::votes {setup freq nf n count} {
    variable cache
    variable tck
    if {[dict exists $cache $n] && [llength [dict get $cache $n votes]] >= $count} {
        return [lrange [dict get $cache $n votes] 0 [expr {$count - 1}]]
    }
    set period [expr {1.0 / $freq}]
    set tstop [expr {$tck + (1.5 + $count) * $period + 150e-12}]
    set values [run $setup $freq $n $nf trim-n$n-v$count [list section 0 tstop $tstop qen0 1 votes $count]]
    set votes {}
    for {set i 1} {$i <= $count} {incr i} {
        set v [need $values vote$i "trim run at code $n"]
        lappend votes [expr {$v > 0.5 ? 1 : 0}]
    }
    set entry [dict create votes $votes cpu_s [dict get $values cpu_s] count 1]
    if {[dict exists $cache $n]} {
        dict set entry cpu_s [expr {[dict get $entry cpu_s] + [dict get $cache $n cpu_s]}]
        dict set entry count [expr {[dict get $cache $n count] + 1}]
    }
    foreach name {q_ps quad_err_ps half_err_ps duty_pct x_lead_ps period_ps} {
        dict set entry $name [need $values $name "trim run at code $n"]
    }
    dict set cache $n $entry
    return $votes
}

# Trim overhead without the whole search: single votes in steps of one from the code that the
# section's first pass predicts, until the vote reverses. The two codes of the reversal are
# the ones that the search dithers between where it ends on neighbours, and the overhead is
# taken between them as in figures.
proc quadtrim::flip_overhead {setup freq nf section {limit 8}} {
    variable cache
    variable units
    set cache [dict create]
    set last [expr {$units * $nf - 1}]
    set period_ps [expr {1e12 / $freq}]
    set target [expr {($period_ps - [dict get $section overhead_code0_ps]) / 4.0}]
    set start [nearest_code $section $target $nf]
    set n $start
    set late [lindex [votes $setup $freq $nf $n 1] 0]
    for {set step 0} {$step < $limit} {incr step} {
        set next [expr {$late ? $n - 1 : $n + 1}]
        if {$next < 0 || $next > $last} {
            error "trim overhead: no reversal inside the section range from code $start"
        }
        if {[lindex [votes $setup $freq $nf $next 1] 0] != $late} {
            set cpu 0.0
            dict for {code entry} $cache { set cpu [expr {$cpu + [dict get $entry cpu_s]}] }
            set held [dict get $cache $n]
            set overhead [overhead [dict get $held period_ps] [dict get $held q_ps] \
                [dict get $cache $next q_ps]]
            return [dict create overhead_ps $overhead start $start codes [list $n $next] \
                runs [dict size $cache] cpu_s $cpu]
        }
        set n $next
    }
    error "trim overhead: the vote did not reverse within $limit codes of $start"
}

# q_en = 0 at one code: the main clock's duty and the highest level of ckq.
proc quadtrim::quadrature_off {setup freq n nf} {
    variable tck
    set tstop [expr {$tck + 2.5 / $freq + 150e-12}]
    set values [run $setup $freq $n $nf qoff-n$n [list section 0 tstop $tstop qen0 0 votes 1]]
    return [dict create duty_pct [need $values duty_pct "q_en = 0 run at code $n"] \
        ckq_max_v [need $values ckq_max_v "q_en = 0 run at code $n"] cpu_s [dict get $values cpu_s]]
}

# Whole quadrature part at one corner: the section's figures, the trim, and the figures at
# both dither codes with the quadrature clock on and off. Returns name value pairs in print
# order, each with its source.
proc quadtrim::figures {setup freq nf {section ""}} {
    if {$section eq ""} { set section [section_figures $setup $freq $nf] }
    set found [trim $setup $freq $nf $section]
    set runs [dict get $found runs]
    set held [dict get $found held]
    set other [dict get $found other]
    set cpu [expr {[dict get $section cpu_s]}]
    dict for {n entry} $runs { set cpu [expr {$cpu + [dict get $entry cpu_s]}] }

    set quad {}
    set half {}
    set duty_on {}
    set duty_off {}
    set ckq_off {}
    foreach n [list $held $other] {
        set entry [dict get $runs $n]
        lappend quad [dict get $entry quad_err_ps]
        lappend half [dict get $entry half_err_ps]
        lappend duty_on [dict get $entry duty_pct]
        set off [quadrature_off $setup $freq $n $nf]
        set cpu [expr {$cpu + [dict get $off cpu_s]}]
        lappend duty_off [dict get $off duty_pct]
        lappend ckq_off [dict get $off ckq_max_v]
    }
    set period_ps [dict get [dict get $runs $held] period_ps]
    set overhead [overhead $period_ps [dict get [dict get $runs $held] q_ps] [dict get [dict get $runs $other] q_ps]]
    lassign [margins $section $overhead $nf {3.0e9 4.0e9}] low high

    set quad_worst [worst $quad]
    set duty_on_worst [worst $duty_on 50.0]
    set duty_off_worst [worst $duty_off 50.0]
    lassign [split_code $held $nf] held_units held_steps
    lassign [split_code $other $nf] other_units other_steps
    set source "quadrature trim bench, the worse of the dither codes ($held_units, $held_steps) and ($other_units, $other_steps)"
    set result {}
    lappend result quad_error_ps [format %.3f [expr {abs($quad_worst)}]] $source
    lappend result quad_error_signed_ps [format %.3f $quad_worst] $source
    lappend result half_err_ps [format %.3f [worst $half]] $source
    lappend result duty_pct [format %.3f [worst [list $duty_on_worst $duty_off_worst] 50.0]] \
        "$source, quadrature clock on and off"
    lappend result duty_qon_pct [format %.3f $duty_on_worst] $source
    lappend result duty_qoff_pct [format %.3f $duty_off_worst] "$source, q_en = 0"
    lappend result ckq_max_qoff_mv [format %.2f [expr {1e3 * [tcl::mathfunc::max {*}$ckq_off]}]] "$source, q_en = 0"
    set source "section's first pass in the trim bench's surroundings, codes 0, (4, 0) and (0, 8)"
    lappend result q_fixed_ps [format %.3f [dict get $section q_fixed_ps]] $source
    lappend result q_unit_ps [format %.3f [dict get $section q_unit_ps]] $source
    lappend result q_step_ps [format %.4f [dict get $section q_step_ps]] $source
    lappend result q_trim_overhead_ps [format %.2f $overhead] \
        "T less four times the section delay midway between the dither codes"
    lappend result quad_margin_low_steps [format %.2f $low] \
        "trim range above code 0 in steps, the worse of 3.0 and 4.0 GHz, from the figures above"
    lappend result quad_margin_high_steps [format %.2f $high] \
        "trim range below the longest code in steps, the worse of 3.0 and 4.0 GHz"
    lappend result trim_start_code [dict get $found start] "trim search, code in fine steps with NF = $nf"
    lappend result trim_held_code $held "trim search, code of the confirming vote"
    lappend result trim_dither_code $other "trim search, the other dither code"
    lappend result trim_votes [llength [dict get $found history]] "trim search, votes taken"
    set count 0
    dict for {n entry} $runs { incr count [dict get $entry count] }
    lappend result trim_runs $count "trim search, transistor runs (a code seen again is not rerun for the same votes)"
    lappend result quad_cpu_s [format %.1f $cpu] "ngspice analysis time of every run of the quadrature part"
    return $result
}

# BY HAND
proc quadtrim::main {argv} {
    variable root
    uplevel #0 [list source [file join $root tcl sim.tcl]]
    uplevel #0 [list source [file join $root tcl netgen.tcl]]
    set corner tt
    set temp ""
    set vdd ""
    set nf ""
    set freq 4.0e9
    set dir ""
    set seed ""
    foreach {key value} $argv {
        switch -- $key {
            -corner { set corner $value }
            -temp { set temp $value }
            -vdd { set vdd $value }
            -nf { set nf $value }
            -freq { set freq $value }
            -dir { set dir $value }
            -seed { set seed $value }
            default { error "unknown option $key" }
        }
    }
    if {$dir eq ""} { set dir [file join $root build quadtrim $corner[expr {$temp eq "" ? "" : "-$temp"}]] }
    file delete -force $dir
    file mkdir $dir
    set setup [dict create dir $dir \
        header [sim::write_header [file join $dir header.spice] $corner $temp $vdd] \
        netlist [sim::write_netlist [file join $dir cells.spice]] \
        levels [netgen::write [file join $dir levels.sp]]]

    # MISMATCH
    # Every device draws its own delvtrand for this seed, as in the mismatch bench.
    if {$seed ne ""} {
        uplevel #0 [list source [file join $root tcl mismatch.tcl]]
        dict set setup header [mismatch::write_header [dict get $setup header] $seed \
            [file join $dir header-seed$seed.spice]]
        set devices [mismatch::write_netlist [dict get $setup netlist] [file join $dir cells-mismatch.spice] \
            $mismatch::sigma]
        dict set setup netlist [file join $dir cells-mismatch.spice]
        puts "# seed $seed: delvtrand drawn with a sigma of $mismatch::sigma V on $devices devices"
    }

    # The section runs do not depend on NF. Without -nf the section's own ratio, rounded up,
    # stands in for the logic's NF.
    set section [section_figures $setup $freq 11]
    if {$nf eq ""} {
        set nf [expr {int(ceil([dict get $section q_unit_ps] / [dict get $section q_step_ps]))}]
        puts "# nf from the section's own unit and step: $nf"
    }
    foreach {name value source} [figures $setup $freq $nf $section] {
        puts "# $name: $source"
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    quadtrim::main $::argv
}
