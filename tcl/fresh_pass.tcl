# Line codes and the fine code of a fresh pass at one corner, without the loop runs:
#   tclsh tcl/fresh_pass.tcl ?-corner tt? ?-decision PS? ?-frequencies {3.0e9 ...}?
# -decision is the samplers' decision delay after sck; the front is also read there.

source [file join [file dirname [file normalize [info script]]] smd_bench.tcl]

set corner tt
set decision 0.0
set frequencies {3.0e9 3.5e9 3.7e9 4.0e9}
foreach {key value} $argv {
    switch -- $key {
        -corner      { set corner $value }
        -decision    { set decision $value }
        -frequencies { set frequencies $value }
        default      { error "unknown option $key" }
    }
}
if {![string is double -strict $decision] || $decision < 0} {
    error "decision delay '$decision' is not a delay in ps"
}

set setup [bench::setup [list fresh -corner $corner]]
puts "# corner $corner, run folder [dict get $setup dir], decision delay $decision ps"

# LINE CODE
set names "v(ckr) v(sck) v(samp) v(pass) v(pass_done) v(ovf) v(c0) v(c1) v(c2) v(c3) v(c4)"
for {set j 0} {$j < 32} {incr j} { append names " v(t$j)" }
set codes {}
set after -1e9
set before 1e9
foreach freq $frequencies {
    set tag [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
    set result [bench::linecode $setup $freq]
    set data [file join [dict get $setup dir] linecode-$tag linecode.dat]
    set decided [bench::measure smd.linecode $data --vdd [dict get $setup vdd] --names $names \
        --decision-ps $decision]
    set code [dict get $result c_loaded]
    if {[dict get $result ovf_loaded]} { error "measure pass at $tag GHz overflowed" }
    lappend codes $code
    bench::figure code_$tag $code
    bench::figure front_position_$tag [dict get $result front_position]
    bench::figure code_minus_front_floor_$tag [expr {$code - [dict get $result front_floor]}]
    bench::figure front_position_decision_$tag [dict get $decided front_position_decision]
    bench::figure code_minus_decision_floor_$tag [expr {$code - [dict get $decided front_floor_decision]}]
    bench::figure decision_window_$tag "[dict get $decided decision_after_ps] [dict get $decided decision_before_ps]"
    set after [expr {max($after, [dict get $decided decision_after_ps])}]
    set before [expr {min($before, [dict get $decided decision_before_ps])}]
}

# One decision delay fits every code when the windows overlap.
bench::figure decision_after_ps [format %.2f $after]
bench::figure decision_before_ps [format %.2f $before]

# OUTPUT PATH AND FINE NEED
set last [lindex $codes end]
set freq_last [lindex $frequencies end]
set d0 [bench::pathdelay $setup $freq_last $last 0]
set d16 [bench::pathdelay $setup $freq_last $last 16]
set d1 [bench::pathdelay $setup $freq_last [expr {$last + 1}] 0]
set u [expr {$d1 - $d0}]
set s [expr {($d16 - $d0) / 16.0}]
set dfix [expr {$d0 - $last * $u}]
bench::figure u_ps [format %.3f $u]
bench::figure s_ps [format %.4f $s]
bench::figure d_fix_ps [format %.2f $dfix]
foreach freq $frequencies code $codes {
    set tag [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
    set need [expr {(1e12 / $freq - $dfix - $code * $u) / $s}]
    bench::figure fine_need_$tag [format %.2f $need]
}
