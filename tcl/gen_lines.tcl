namespace eval lines {
    variable units 32
}

# MEASURE LINE
proc lines::write_mline {out} {
    variable units
    set taps {}
    for {set j 0} {$j < $units} {incr j} { lappend taps t$j }
    puts $out ".subckt mline in $taps vdd vss"

    # replica pulse enters unit 0
    puts $out "Xu0 vdd in vdd z0 t0 vdd vss cunit"

    # Idle units hold en high, not low. With p and en both low the middle node of the entry
    # stack floats, and the operating point diverges at ff.
    for {set j 1} {$j < $units} {incr j} {
        puts $out "Xu$j z[expr {$j - 1}] vss vdd z$j t$j vdd vss cunit"
    }

    # zbin load of a further unit
    puts $out "Xend z[expr {$units - 1}] vdd vss zbload"
    puts $out ".ends mline"
}

# MIRROR LINE
# Every idle unit has en and p0 low, so its entry stack floats at the operating point. A deck
# must start with every enable high (or otherwise give those nodes a path) to converge at ff.
proc lines::write_rline {out} {
    variable units
    set enables {}
    for {set j 0} {$j < $units} {incr j} { lappend enables en$j }
    puts $out ".subckt rline p0 $enables out vdd vss"

    # pulse runs down to unit 0
    for {set j [expr {$units - 1}]} {$j >= 0} {incr j -1} {
        set zbin [expr {$j == $units - 1 ? "vdd" : "z[expr {$j + 1}]"}]
        set zbout [expr {$j == 0 ? "out" : "z$j"}]
        puts $out "Xu$j $zbin p0 en$j $zbout t$j vdd vss cunit"
        puts $out "Xtl$j t$j vdd vss tapload"
    }
    puts $out ".ends rline"
}

proc lines::write {path} {
    set out [open $path w]
    puts $out "* measure and mirror lines"
    write_mline $out
    puts $out ""
    write_rline $out
    close $out
    return $path
}

# command line use
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lines::write [lindex $::argv 0]
}
