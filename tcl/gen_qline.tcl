# Quadrature line: two equal sections with one recirculation

namespace eval qline {
    variable units 16
}

proc qline::names {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} { lappend names $prefix$i }
    return $names
}

# SECTION
# Merge stage, 16 entry-selected units and the output inverter, with the section's own code
# register, which also holds the step loads on the merge output p. a is the plain entry; b
# is gated by enb (the recirculation in S1, shut in S2).
proc qline::write_section {out} {
    variable units
    set codes [lmap bit [names d 8] { string cat $bit b }]
    set enables [names en $units]
    puts $out ".subckt qsec a b enb ckb ldt ldtb [join $codes { }] out vdd vss"
    puts $out "xm a vdd b enb p vdd vss qmerge"

    # pulse runs from the entry unit down to unit 0
    for {set j [expr {$units - 1}]} {$j >= 0} {incr j -1} {
        set zbin [expr {$j == $units - 1 ? "vdd" : "z[expr {$j + 1}]"}]
        puts $out "xu$j $zbin p en$j z$j t$j vdd vss cunit"
    }

    puts $out "xr ckb ldt ldtb [join $codes { }] [join $enables { }] p z0 out vdd vss qreg"
    puts $out ".ends qsec"
}

# LINE
# S1 takes pm and the first hp, S2 takes qp. Each section loads its code on its own
# second output pulse (qp2b, hp2b).
proc qline::write_line {out} {
    set codes [names qc 8]
    set inverted [names qcb 8]
    puts $out ".subckt qline pm ldt qen qtrim [join $codes { }] hp1 ckq x vdd vss"
    puts $out "xin ldt [join $codes { }] ldtr ldtb [join $inverted { }] vdd vss qin"
    puts $out "xs1 pm hp enb qp2b ldtr ldtb [join $inverted { }] qp vdd vss qsec"
    puts $out "xs2 qp vss vss hp2b ldtr ldtb [join $inverted { }] hp vdd vss qsec"
    puts $out "xst qp hp qen qtrim enb hp1 qset qrst xset qp2b hp2b vdd vss qsteer"
    puts $out "xlq qset qrst ckq vdd vss srl"
    puts $out "xlx xset hp1 x vdd vss srl"
    puts $out ".ends qline"
}

proc qline::write {path} {
    set out [open $path w]
    puts $out "* quadrature line"
    write_section $out
    puts $out ""
    write_line $out
    close $out
    return $path
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    qline::write [lindex $::argv 0]
}
