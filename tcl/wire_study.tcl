# Sign-off figures with every wire load doubled, against the same benches as they are:
#   tclsh tcl/wire_study.tcl study ?-benches {lines quad model loop}? ?-corners {tt ss ff}? ?-wire 0.3f? ?-jobs 2?
#       ?-base build/signoff/smd? ?-reuse 1?
# With -base the figures at 0.15 fF are read from a sign-off run's bench logs
# (BASE/spec/BENCH/CORNER/command.log) instead of being run again, and up to -jobs doubled
# runs go side by side. With -reuse 1 a run whose log in build/wire_study is complete (closed
# by /usr/bin/time) is read instead of being run again, a failure kept as a failure.
#   tclsh tcl/wire_study.tcl path ?-corner tt? ?-wire 0.3f?

set here [file dirname [file normalize [info script]]]
source [file join $here smd_bench.tcl]

namespace eval wirestudy {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits_file signoff/smd.limits.toml
}

# PATH PART
# The first block of bench lines at 4 GHz only: one measure pass and the output path at c,
# c + 1 and f = 16, with the unit, step, span and fixed delay derived as bench lines derives them.
proc wirestudy::path {argv} {
    set setup [bench::setup [list path {*}$argv]]
    puts "# corner [dict get $setup corner], wire [dict get $setup wire], run folder [dict get $setup dir]"
    set line [bench::linecode $setup 4.0e9]
    if {[dict get $line ovf_loaded]} { error "measure pass at 4.0 GHz overflowed" }
    set code [dict get $line c_loaded]
    bench::figure code_4g0 $code
    bench::figure front_position_4g0 [dict get $line front_position]
    set d0 [bench::pathdelay $setup 4.0e9 $code 0]
    set d16 [bench::pathdelay $setup 4.0e9 $code 16]
    set d1 [bench::pathdelay $setup 4.0e9 [expr {$code + 1}] 0]
    set u [expr {$d1 - $d0}]
    set s [expr {($d16 - $d0) / 16.0}]
    set dfix [expr {$d0 - $code * $u}]
    bench::figure u_ps [format %.3f $u]
    bench::figure s_ps [format %.4f $s]
    bench::figure fine_span_units [format %.4f [expr {($d16 - $d0) / $u}]]
    bench::figure d_fix_ps [format %.2f $dfix]
    bench::figure fine_need_4g0 [format %.2f [expr {(250.0 - $dfix - $code * $u) / $s}]]
}

# LIMITS
# Every row of the limits file as name, figure, min, max, corners and stretch, read with
# Python's own TOML reader. A row without corners holds at every corner.
proc wirestudy::limits {} {
    variable root
    variable limits_file
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    rows = tomllib.load(f)["spec"]
for row in rows:
    print("\t".join([row["name"], row["figure"], str(row.get("min", "")), str(row.get("max", "")),
                     " ".join(row.get("corners", [])), str(row.get("stretch", False))]))
}
    set text [exec python3 -c $script [file join $root $limits_file]]
    set rows {}
    foreach line [split $text \n] {
        lassign [split $line \t] name figure min max corners stretch
        lappend rows [dict create name $name figure $figure min $min max $max corners $corners \
            stretch $stretch]
    }
    if {![llength $rows]} { error "$limits_file: no rows" }
    return $rows
}

# Distance of a figure inside its limit, negative outside; the nearer limit where both apply
proc wirestudy::margin {value min max} {
    set margins {}
    if {$min ne ""} { lappend margins [expr {$value - $min}] }
    if {$max ne ""} { lappend margins [expr {$max - $value}] }
    return [tcl::mathfunc::min {*}$margins]
}

# RUNS
proc wirestudy::start {command log} {
    variable root
    set here [pwd]
    cd $root
    set timing "run_cpu_user_s = %U\nrun_cpu_system_s = %S"
    set pipe [open [list | sh -c "(/usr/bin/time -f '$timing' $command) > [file normalize $log] 2>&1"] r]
    cd $here
    return $pipe
}

proc wirestudy::figures {log} {
    set f [open $log]
    set values [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $f
    return $values
}

# State of a run's log: missing or unfinished (""), or closed by /usr/bin/time ("ok", "failed")
proc wirestudy::log_state {log} {
    if {![file exists $log]} { return "" }
    set f [open $log]
    set text [read $f]
    close $f
    if {![regexp -line {^run_cpu_user_s = } $text]} { return "" }
    return [expr {[regexp -line {^Command exited with non-zero status} $text] ? "failed" : "ok"}]
}

# Wait for one run and keep its figures, or its failure
proc wirestudy::finish {results bench corner entry} {
    lassign $entry pipe log load command
    if {[catch {close $pipe} message]} {
        set reason [lindex [split [string trim $message] \n] end]
        puts "# $command failed: $reason (see $log)"
        dict set results $bench $corner $load error $reason
    }
    dict set results $bench $corner $load figures [figures $log]
    return $results
}

proc wirestudy::command {bench corner wire} {
    if {$bench eq "path"} {
        set command "tclsh tcl/wire_study.tcl path -corner $corner"
    } else {
        set command "tclsh tcl/smd_bench.tcl $bench -corner $corner"
    }
    if {$wire ne ""} { append command " -wire $wire" }
    return $command
}

proc wirestudy::study {argv} {
    variable root
    set benches {lines quad model loop}
    set corners {tt ss ff}
    set wire 0.3f
    set jobs 2
    set base_dir ""
    set reuse 0
    foreach {key value} $argv {
        switch -- $key {
            -reuse { set reuse $value }
            -base { set base_dir [file normalize $value] }
            -benches { set benches $value }
            -corners { set corners $value }
            -wire { set wire $value }
            -jobs { set jobs $value }
            default { error "unknown option $key" }
        }
    }
    set out [file join $root build wire_study]
    file mkdir $out
    set rows [limits]

    # RUNS
    # With -base only the doubled runs are made. At most -jobs runs are busy at once.
    if {$jobs < 1} { error "-jobs must be at least 1" }
    set results [dict create]
    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            set loads [list "" $wire]
            if {$base_dir ne ""} {
                if {$bench eq "path"} { error "-base has no bench path: it is no sign-off bench" }
                set log [file join $base_dir spec $bench $corner command.log]
                if {![file exists $log]} { error "-base: no $log" }
                dict set results $bench $corner "" figures [figures $log]
                dict set results $bench $corner "" source $log
                set loads [list $wire]
            }
            foreach load $loads {
                set command [command $bench $corner $load]
                set log [file join $out $bench-$corner[expr {$load eq "" ? "" : "-wire$load"}].log]
                set state [expr {$reuse ? [log_state $log] : ""}]
                if {$state ne ""} {
                    puts "# $command: read from $log"
                    dict set results $bench $corner $load figures [figures $log]
                    if {$state eq "failed"} {
                        puts "# $command failed (see $log)"
                        dict set results $bench $corner $load error "exit status not 0"
                    }
                    continue
                }
                lappend queue [list $bench $corner $load $command $log]
            }
        }
    }
    set running {}
    foreach item $queue {
        lassign $item bench corner load command log
        puts "# $command"
        lappend running [list $bench $corner [list [start $command $log] $log $load $command]]
        if {[llength $running] >= $jobs} {
            lassign [lindex $running 0] b c entry
            set results [finish $results $b $c $entry]
            set running [lrange $running 1 end]
        }
    }
    foreach item $running {
        lassign $item b c entry
        set results [finish $results $b $c $entry]
    }

    # TABLE
    set table {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] owner name
        foreach bench $benches {
            set source [expr {$bench eq "path" ? "lines" : $bench}]
            if {$source ne $owner} continue
            foreach corner $corners {
                set allowed [dict get $row corners]
                if {[llength $allowed] && $corner ni $allowed} continue
                set base [dict get $results $bench $corner "" figures]
                set doubled [dict get $results $bench $corner $wire figures]
                if {$bench eq "path" && ![dict exists $base $name]} continue
                set cells [list [dict get $row name] $corner]
                foreach values [list $base $doubled] {
                    if {[dict exists $values $name]} {
                        lappend cells [dict get $values $name]
                    } else {
                        lappend cells "not printed"
                    }
                }
                foreach value [lrange $cells 2 3] {
                    if {[string is double -strict $value]} {
                        lappend cells [format %.4g [margin $value [dict get $row min] [dict get $row max]]]
                    } else {
                        lappend cells "-"
                    }
                }
                lappend table $cells
            }
        }
    }
    # Bench path stands for part of bench lines: its 4 GHz code is the least code of the window.
    if {"path" in $benches} {
        foreach corner $corners {
            foreach row $rows {
                if {[dict get $row name] ne "coarse_code_min"} continue
                set cells [list "coarse_code_min (4.0 GHz only)" $corner]
                foreach load [list "" $wire] {
                    set values [dict get $results path $corner $load figures]
                    lappend cells [expr {[dict exists $values code_4g0] ? [dict get $values code_4g0] : "not printed"}]
                }
                foreach value [lrange $cells 2 3] {
                    lappend cells [expr {[string is double -strict $value] ? [margin $value [dict get $row min] ""] : "-"}]
                }
                lappend table $cells
            }
        }

        # the other figures of bench path, which no row holds, for comparison
        foreach corner $corners {
            set base [dict get $results path $corner "" figures]
            set doubled [dict get $results path $corner $wire figures]
            foreach name {code_4g0 front_position_4g0 u_ps s_ps d_fix_ps fine_need_4g0} {
                set cells [list $name $corner]
                foreach values [list $base $doubled] {
                    lappend cells [expr {[dict exists $values $name] ? [dict get $values $name] : "not printed"}]
                }
                lappend table [concat $cells - -]
            }
        }
    }

    set f [open [file join $out table.rst] w]
    puts $f ".. list-table::\n   :header-rows: 1\n"
    puts $f "   * - row\n     - corner\n     - 0.15 fF\n     - $wire\n     - margin at 0.15 fF\n     - margin at $wire"
    foreach cells $table {
        puts $f "   * - [lindex $cells 0]"
        foreach cell [lrange $cells 1 end] { puts $f "     - $cell" }
    }
    puts $f "\nCPU seconds of each run (user and system, the run's ngspice processes included):\n"
    puts $f ".. list-table::\n   :header-rows: 1\n"
    puts $f "   * - run\n     - CPU (s)"
    foreach bench $benches {
        foreach corner $corners {
            foreach load [list "" $wire] {
                set values [dict get $results $bench $corner $load figures]
                if {[dict exists $results $bench $corner $load source]} {
                    puts $f "   * - ``[command $bench $corner $load]``, read from\n       [dict get $results $bench $corner $load source]\n     - not run here"
                    continue
                }
                set cpu "not measured"
                if {[dict exists $values run_cpu_user_s] && [dict exists $values run_cpu_system_s]} {
                    set cpu [format %.1f [expr {[dict get $values run_cpu_user_s] + [dict get $values run_cpu_system_s]}]]
                }
                puts $f "   * - ``[command $bench $corner $load]``\n     - $cpu"
                puts "# CPU of [command $bench $corner $load]: $cpu s"
            }
        }
    }
    close $f
    foreach cells $table { puts [join $cells "  "] }
    foreach bench $benches {
        foreach corner $corners {
            foreach load [list "" $wire] {
                if {[dict exists $results $bench $corner $load error]} {
                    error "$bench at $corner[expr {$load eq "" ? "" : " with $load"}] failed: [dict get $results $bench $corner $load error]"
                }
            }
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set mode [lindex $argv 0]
    switch -- $mode {
        path { wirestudy::path [lrange $argv 1 end] }
        study { wirestudy::study [lrange $argv 1 end] }
        default { error "usage: wire_study.tcl study|path ?options?" }
    }
}
