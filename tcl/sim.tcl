# ngspice runs for the SMD benches: one run folder, one process, one thread a run

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi

    # CORNERS
    # The same corners as the specification's limits; used only when a bench runs outside signoff.
    variable corners {
        tt {process tt vdd 0.70  temp 25  kr 1.0  kc 1.0}
        ss {process ss vdd 0.665 temp 125 kr 1.15 kc 1.15}
        ff {process ff vdd 0.735 temp -40 kr 0.85 kc 0.85}
    }
}

proc sim::pdk {} {
    if {[info exists ::env(PDK_ROOT)]} { return [file join $::env(PDK_ROOT) asap7] }
    return /opt/pdk/asap7
}

# Header for a corner, written like signoff's own so that a bench runs the same way by hand.
# temp, vdd, kr and kc override the corner's own values for the crossing runs. process (-1 ss,
# 0 tt, 1 ff) and celsius name the devices for decks that place edges by the case's timing;
# signoff's header has neither, so only decks run by hand may use them.
proc sim::write_header {path corner {temp ""} {vdd ""} {kr ""} {kc ""}} {
    variable corners
    if {![dict exists $corners $corner]} { error "unknown corner '$corner'" }
    set c [dict get $corners $corner]
    foreach name {temp vdd kr kc} {
        if {[set $name] eq ""} {
            set $name [dict get $c $name]
        } elseif {![string is double -strict [set $name]]} {
            error "$name '[set $name]' is not a number"
        }
    }
    set model [file join [pdk] models ngspice 7nm_[string toupper [dict get $c process]].pm]
    set f [open $path w]
    puts $f "* $corner"
    puts $f ".include $model"
    puts $f ".option seed=1"
    puts $f ".temp $temp"
    puts $f ".param vdd=$vdd"
    puts $f ".param kr=$kr"
    puts $f ".param kc=$kc"
    puts $f ".param process=[dict get {ss -1 tt 0 ff 1} [dict get $c process]]"
    puts $f ".param celsius=$temp"
    close $f
    return $path
}

# Every leaf cell in one file, as signoff hands them to a bench, or the given files instead.
# A wire value (0.3f) replaces the 0.15 fF of every wire capacitor in the copy; the copy must
# keep its count of wire capacitors and hold no 0.15 fF wire.
proc sim::write_netlist {path {wire ""} {files ""}} {
    variable root
    set text "* leaf cells\n"
    if {$files eq ""} {
        set files [lsort [glob -directory [file join $root cells] *.sp]]
    } else {
        set text "* copy of [join [lmap name $files {file tail $name}] {, }]\n"
    }
    foreach name $files {
        set f [open $name]
        append text [read $f] \n
        close $f
    }

    # WIRE LOAD
    if {$wire ne ""} {
        if {![regexp {^[0-9]*\.?[0-9]+f$} $wire]} { error "wire load '$wire' is not a value in fF such as 0.3f" }
        set pattern {^([Cc]\S*\s+\S+\s+\S+\s+\{(?:[0-9.]+\*)?)VALUE\*kc\}}
        set before [regexp -all -line [string map {VALUE 0\.15f} $pattern] $text]
        regsub -all -line [string map {VALUE 0\.15f} $pattern] $text "\\1$wire*kc\}" text
        set after [regexp -all -line [string map [list VALUE [string map {. \\.} $wire]] $pattern] $text]
        if {$wire ne "0.15f" && [regexp -line {^[Cc].*[^0-9.]0\.15f} $text line]} {
            error "$path: a 0.15 fF wire is left after the rewrite: $line"
        }
        if {$after != $before} {
            error "$path: $before wire capacitors before the rewrite, $after after"
        }
    }

    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc sim::write_spiceinit {dir} {
    variable osdi
    set osdi_path $osdi
    if {[info exists ::env(PDK_ROOT)]} {
        set osdi_path [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "osdi $osdi_path"
    close $f
}

# Compose a deck from a bench body and run it in dir.
#   body     bench deck (title line first; no models, no cells)
#   params   list of name value pairs, written as .param lines
#   includes extra files to .include after the cells (generated levels)
#   step     time step and largest step of the deck's .tran, in place of its own (2p)
# Returns a dict of every "name = value" that the run printed.
proc sim::run {body dir header netlist {params {}} {includes {}} {step ""}} {
    file mkdir $dir
    write_spiceinit $dir
    set f [open $body]
    set lines [split [read $f] \n]
    close $f
    if {$step ne ""} { set lines [with_step $lines $step $body] }
    set deck [file join $dir [file rootname [file tail $body]].cir]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include [file normalize $header]"
    puts $out ".include [file normalize $netlist]"
    foreach inc $includes { puts $out ".include [file normalize $inc]" }
    foreach {name value} $params { puts $out ".param $name=$value" }
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    return [ngspice $deck $dir]
}

# The deck's lines with the step and largest step of its one .tran line set to step.
proc sim::with_step {lines step body} {
    if {![regexp {^[0-9]*\.?[0-9]+[fpn]$} $step]} { error "time step '$step' is no value such as 2p" }
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.tran\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 5} { error "$body: .tran has no largest step to set: $line" }
            set line [join [lreplace [lreplace $words 4 4 $step] 1 1 $step] " "]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} { error "$body: $found .tran lines, where the step is set on exactly one" }
    return $result
}

# Run one deck; fail on any sign that the run did not finish.
proc sim::ngspice {deck dir} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $dir
    # /usr/bin/time adds the run's CPU to its log: ngspice's own analysis time is wall time
    set code [catch {exec /usr/bin/time -f "ngspice cpu seconds: user %U system %S" \
        ngspice -b [file tail $deck] >& [file tail $log]} msg]
    cd $here
    set f [open $log]
    set text [read $f]
    close $f
    foreach pattern {
        {[Ee]rror[: ]} {[Tt]imestep too small} {simulation\(s\) aborted} {[Ff]atal}
        {no simulations run} {failed!} {[Tt]ransient solution failed} {singular matrix}
    } {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            error "ngspice failed in $deck: [string trim $line] (see $log)"
        }
    }
    if {$code && ![regexp {Total elapsed time} $text]} {
        error "ngspice exited abnormally on $deck (see $log): $msg"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            set name [string tolower $name]
            # ngspice's own memory report
            if {$name in {stack}} continue
            dict set values $name $value
        }
    }
    return $values
}

# CPU seconds of a run, user and system, as /usr/bin/time wrote them into its log; a log
# without them is a run that did not finish.
proc sim::analysis_time {log} {
    set f [open $log]
    set text [read $f]
    close $f
    if {![regexp {ngspice cpu seconds: user ([0-9.]+) system ([0-9.]+)} $text -> user system]} {
        error "$log: no CPU time, the run did not finish"
    }
    return [expr {$user + $system}]
}

# CPU seconds of this process and of every child it has waited for (the ngspice runs
# through /usr/bin/time, the Python measurements and the mismatch workers)
proc sim::cpu_seconds {} {
    set f [open /proc/self/stat]
    set fields [split [regsub {^.*\) } [read $f] {}]]
    close $f
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} { incr total [lindex $fields $index] }
    return [expr {double($total) / $ticks}]
}

# Fetch a measured value, or fail with the bench's name.
proc sim::need {values name what} {
    if {![dict exists $values $name]} { error "$what: no value '$name' in the run" }
    return [dict get $values $name]
}
