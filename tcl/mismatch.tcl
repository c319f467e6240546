# Fixed-seed mismatch runs of the quadrature trim, the output path and the loop offset:
#   tclsh tcl/mismatch.tcl -code C -nf NF -start N ?-corner tt? ?-seeds {1 2}? ?-jobs J? ?-dir folder?

namespace eval mismatch {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file normalize [info script]]
    # Each seed costs about 630 CPU-s at tt (five trim runs, three path runs, the offset bench),
    # so two seeds keep bench mismatch near its CPU budget. That is a small sample.
    variable seeds {1 2}
    variable corners {tt}               ;# where quad_error_mismatch is judged
    variable sigma 0.020                ;# V, delvtrand of every device
    variable freq 4.0e9
    variable probe_cell gload
}

# NETLIST WITH DRAWS
# Every ASAP7 device line gets its own agauss draw of delvtrand. ngspice evaluates the
# expression once for each instance as it expands the subcircuits, in deck order, so every
# run of one deck text draws the same values for a given seed.

proc mismatch::add_draws {text sigma} {
    if {!([string is double -strict $sigma] && $sigma > 0)} { error "mismatch sigma '$sigma' is not a positive number" }
    set draw "delvtrand={agauss(0,$sigma,1)}"
    set out {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^\s*[Nn]\S*\s} $line]} {
            lappend out $line
            continue
        }
        set body $line
        set comment ""
        if {[regexp -indices {\s\$} $line where]} {
            set body [string range $line 0 [expr {[lindex $where 0] - 1}]]
            set comment [string range $line [lindex $where 0] end]
        }
        if {[regexp -nocase {delvtrand} $body]} { error "device line already sets delvtrand: $line" }
        set words [regexp -all -inline {\S+} $body]
        if {[llength $words] < 6 || ![regexp -nocase {^[np]mos_} [lindex $words 5]]} {
            error "not an ASAP7 device line: $line"
        }
        lappend out "[string trimright $body] $draw$comment"
        incr count
    }
    if {$count == 0} { error "no device lines in the netlist" }
    return [list [join $out \n] $count]
}

proc mismatch::write_netlist {source path sigma} {
    set f [open $source]
    set text [read $f]
    close $f
    lassign [add_draws $text $sigma] text count
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $count
}

# The corner's header sets .option seed=1 and ngspice keeps the first seed option it reads
# (it warns of the second), so the seed goes ahead of the included header. check_draws
# proves it took effect.
proc mismatch::write_header {header seed path} {
    if {![string is integer -strict $seed] || $seed < 1} { error "mismatch seed '$seed' is not a positive integer" }
    set f [open $path w]
    puts $f ".option seed=$seed"
    puts $f ".include [file normalize $header]"
    close $f
    return $path
}

# DRAW CHECK
# Two copies of the probe cell at operating point, once for each value of a dummy parameter,
# read back their devices' delvtrand. Each run must give every device its own non-zero draw,
# and both runs the same draws.

proc mismatch::cell_devices {netlist cell} {
    set f [open $netlist]
    set text [read $f]
    close $f
    set inside 0
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set inside 1
            set ports [regexp -all -inline {\S+} $rest]
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        } elseif {$inside && [regexp {^\s*([Nn]\S*)\s} $line -> name]} {
            lappend devices [string tolower $name]
        }
    }
    if {![llength $devices]} { error "$netlist: cell $cell has no devices" }
    return [list $ports $devices]
}

proc mismatch::check_draws {setup} {
    variable probe_cell
    lassign [cell_devices [dict get $setup netlist] $probe_cell] ports devices
    set runs {}
    foreach dummy {0 1} {
        set dir [file join [dict get $setup dir] draws$dummy]
        file mkdir $dir
        set body [file join $dir draws.sp]
        set f [open $body w]
        puts $f "delvtrand draw check"
        puts $f "vdd vdd 0 {vdd}"
        puts $f "vin in 0 {dummy*vdd}"
        foreach copy {a b} {
            set nodes [lmap port $ports {
                expr {$port eq "vss" ? 0 : ($port eq "vdd" ? "vdd" : "in")}
            }]
            puts $f "x$copy [join $nodes] $probe_cell"
        }
        puts $f ".control"
        puts $f "op"
        set names {}
        foreach copy {a b} {
            foreach device $devices {
                set name draw[llength $names]
                lappend names $name
                puts $f "let $name = @[string index $device 0].x$copy.$device\[delvtrand\]"
            }
        }
        puts $f "print [join $names]"
        puts $f ".endc"
        puts $f ".end"
        close $f
        set values [sim::run $body $dir [dict get $setup header] [dict get $setup netlist] [list dummy $dummy]]
        lappend runs [lmap name $names { sim::need $values $name "draw check" }]
    }
    return [compare_draws {*}$runs]
}

proc mismatch::compare_draws {first second} {
    variable sigma
    if {[llength $first] < 2} { error "draw check: fewer than two draws" }
    if {$first ne $second} { error "draw check: the same seed drew '$first' and then '$second'" }
    foreach value $first {
        if {![string is double -strict $value]} { error "draw check: '$value' is no number" }
        if {$value == 0 || abs($value) > 6 * $sigma} { error "draw check: draw $value is zero or beyond six sigma" }
    }
    if {[llength [lsort -unique -real $first]] != [llength $first]} {
        error "draw check: devices share a draw ($first)"
    }
    return $first
}

# ONE PART OF ONE SEED
# The trim search starts at the nominal run's held code, and its step rule is unchanged.
# The output path runs at the nominal 4 GHz code c, and the offset bench as in bench model.

proc mismatch::part_figures {setup part code nf start} {
    variable freq
    set result [dict create]
    set draws [check_draws $setup]
    dict set result draw_first_v [lindex $draws 0]
    dict set result draw_count [llength $draws]
    switch -- $part {
        trim {
            set ::quadtrim::cache [dict create]
            set found [quadtrim::search [list quadtrim::votes $setup $freq $nf] $start $nf]
            set runs $::quadtrim::cache
            set held [dict get $found held]
            set other [dict get $found other]
            set quad {}
            set duty {}
            foreach n [list $held $other] {
                lappend quad [dict get $runs $n quad_err_ps]
                lappend duty [dict get $runs $n duty_pct]
            }
            set count 0
            dict for {n entry} $runs { incr count [dict get $entry count] }
            dict set result quad_error_ps [quadtrim::worst $quad]
            dict set result duty_pct [quadtrim::worst $duty 50.0]
            dict set result trim_held_code $held
            dict set result trim_dither_code $other
            dict set result trim_votes [llength [dict get $found history]]
            dict set result trim_runs $count
        }
        path {
            set d0 [bench::pathdelay $setup $freq $code 0]
            set d1 [bench::pathdelay $setup $freq [expr {$code + 1}] 0]
            set d16 [bench::pathdelay $setup $freq $code 16]
            set unit [expr {$d1 - $d0}]
            if {!($unit > 0)} { error "output path: unit $unit ps is not positive" }
            dict set result u_ps $unit
            dict set result fine_span_units [expr {($d16 - $d0) / $unit}]
        }
        offset {
            dict set result loop_offset_ps [dict get [bench::loop_offset $setup] offset_ps]
        }
        default { error "unknown mismatch part '$part'" }
    }
    dict set result cpu_s [sim::cpu_seconds]
    return $result
}

proc mismatch::worker {argv} {
    variable root
    foreach name {smd_bench quad_trim} {
        uplevel #0 [list source [file join $root tcl $name.tcl]]
    }
    set options [dict create]
    foreach {key value} $argv { dict set options [string trimleft $key -] $value }
    foreach key {part dir header netlist levels vdd kr code nf start} {
        if {![dict exists $options $key]} { error "mismatch worker: no -$key" }
    }
    set setup [dict filter $options key dir header netlist levels vdd kr]
    set result [part_figures $setup [dict get $options part] [dict get $options code] \
        [dict get $options nf] [dict get $options start]]
    dict for {name value} $result { puts "$name = $value" }
}

# SEEDS SIDE BY SIDE
# The trim, the output path and the offset bench of each seed are three worker processes
# (mismatch.tcl seed ...), each running one ngspice at a time, so bench mismatch waits only for
# the longest part. All start at once unless -jobs or MISMATCH_JOBS caps them, which by hand
# keeps a shared machine's ngspice count down.

proc mismatch::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc mismatch::collect {channel key} {
    variable output
    variable running
    variable failures
    append output($key) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$key: $message"
    }
    set running [lsearch -all -inline -not -exact $running $key]
}

proc mismatch::run_workers {commands jobs} {
    variable output
    variable running
    variable failures
    array unset output
    set running {}
    set failures {}
    set queue $commands
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue key command]
            set output($key) ""
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list mismatch::collect $channel $key]
            lappend running $key
        }
        vwait ::mismatch::running
    }
    if {[llength $failures]} {
        set text [join $failures \n]
        foreach {key command} $commands {
            append text "\n--- $key, last lines:\n[join [lrange [split [string trim $output($key)] \n] end-15 end] \n]"
        }
        error "mismatch run failed:\n$text"
    }
    set results [dict create]
    foreach {key command} $commands { dict set results $key [parse $output($key)] }
    return $results
}

# The parts of each seed in one set of values. CPU seconds add up, and every part must have
# drawn the same first device value.
proc mismatch::merge {results} {
    set merged [dict create]
    dict for {key values} $results {
        if {![regexp {^(\d+)-(\w+)$} $key -> seed part]} { error "mismatch part '$key' is not SEED-PART" }
        dict for {name value} $values {
            if {$name eq "cpu_s"} {
                set value [quadtrim::need $values cpu_s "mismatch seed $key"]
                if {[dict exists $merged $seed cpu_s]} {
                    set value [expr {$value + [dict get $merged $seed cpu_s]}]
                }
            } elseif {$name in {draw_first_v draw_count} && [dict exists $merged $seed $name] \
                    && [dict get $merged $seed $name] ne $value} {
                error "mismatch seed $seed: part $part drew $name $value, another part [dict get $merged $seed $name]"
            }
            dict set merged $seed $name $value
        }
    }
    return $merged
}

# Figures of every seed and the worst of each, as name value source triples.
proc mismatch::summary {results sigma} {
    if {![dict size $results]} { error "no mismatch seeds" }
    set seeds [dict keys $results]
    set source "mismatch seed"
    set rows {}
    set quad {}
    set duty {}
    set span {}
    set offset {}
    set cpu 0.0
    set firsts {}
    dict for {seed values} $results {
        set what "mismatch seed $seed"
        foreach name {quad_error_ps duty_pct fine_span_units loop_offset_ps u_ps cpu_s
                trim_held_code trim_dither_code trim_runs draw_first_v draw_count} {
            set $name [quadtrim::need $values $name $what]
        }
        lappend firsts $draw_first_v
        lappend quad $quad_error_ps
        lappend duty $duty_pct
        lappend span $fine_span_units
        lappend offset $loop_offset_ps
        set cpu [expr {$cpu + $cpu_s}]
        set from "$what, the worse of the dither codes $trim_held_code and $trim_dither_code"
        lappend rows mismatch_seed${seed}_quad_error_ps [format %.3f [expr {abs($quad_error_ps)}]] $from
        lappend rows mismatch_seed${seed}_quad_error_signed_ps [format %.3f $quad_error_ps] $from
        lappend rows mismatch_seed${seed}_duty_pct [format %.3f $duty_pct] "$from, quadrature clock on"
        lappend rows mismatch_seed${seed}_trim_held_code $trim_held_code "$what, trim search"
        lappend rows mismatch_seed${seed}_trim_runs $trim_runs "$what, transistor runs of the trim search"
        lappend rows mismatch_seed${seed}_u_ps [format %.3f $u_ps] "$what, output path, code c and c + 1 at f = 0"
        lappend rows mismatch_seed${seed}_fine_span_units [format %.4f $fine_span_units] \
            "$what, output path, f = 16 against f = 0, in the seed's own coarse units"
        lappend rows mismatch_seed${seed}_loop_offset_ps [format %.3f $loop_offset_ps] \
            "$what, offset bench, halfway between the flips with the error rising and falling"
        lappend rows mismatch_seed${seed}_cpu_s [format %.1f $cpu_s] "$what, CPU of its three workers and every run they made"
    }
    if {[llength $seeds] > 1 && [llength [lsort -unique -real $firsts]] != [llength $firsts]} {
        error "mismatch seeds drew the same first device value ($firsts)"
    }
    set over "worst over seeds [join $seeds {, }], delvtrand of every device drawn with a sigma of\
        [format %.0f [expr {$sigma * 1e3}]] mV (a small sample)"
    set worst [quadtrim::worst $quad]
    lappend rows quad_error_mismatch_ps [format %.3f [expr {abs($worst)}]] "trim on transistors, $over"
    lappend rows quad_error_mismatch_signed_ps [format %.3f $worst] "trim on transistors, $over"
    lappend rows duty_mismatch_pct [format %.3f [quadtrim::worst $duty 50.0]] "trim on transistors, quadrature clock on, $over"
    lappend rows fine_span_mismatch_units [format %.4f [tcl::mathfunc::min {*}$span]] "output path, least $over"
    lappend rows loop_offset_mismatch_ps [format %.3f [quadtrim::worst $offset]] "offset bench, $over"
    lappend rows mismatch_cpu_s [format %.1f $cpu] "CPU of every mismatch worker"
    return $rows
}

proc mismatch::figures {setup code nf start {chosen ""} {jobs ""}} {
    variable sigma
    variable script
    set seeds $chosen
    if {$seeds eq ""} { set seeds $::mismatch::seeds }
    if {$jobs eq ""} {
        set jobs [expr {3 * [llength $seeds]}]
        if {[info exists ::env(MISMATCH_JOBS)]} { set jobs $::env(MISMATCH_JOBS) }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "mismatch jobs '$jobs' is not a positive integer" }
    set dir [file join [dict get $setup dir] mismatch]
    file delete -force $dir
    file mkdir $dir
    set netlist [file join $dir cells.spice]
    set devices [write_netlist [dict get $setup netlist] $netlist $sigma]
    puts "# mismatch: seeds [join $seeds {, }], sigma [format %.0f [expr {$sigma * 1e3}]] mV on\
        $devices device lines of the cell netlist, trim from code $start, $jobs workers at once"

    set commands {}
    foreach seed $seeds {
        set folder [file join $dir seed$seed]
        file mkdir $folder
        set header [write_header [dict get $setup header] $seed [file join $folder header.spice]]
        foreach part {trim path offset} {
            lappend commands $seed-$part [list [info nameofexecutable] $script seed -part $part \
                -dir [file join $folder $part] -header $header -netlist $netlist \
                -levels [dict get $setup levels] -vdd [dict get $setup vdd] -kr [dict get $setup kr] \
                -code $code -nf $nf -start $start]
        }
    }
    return [summary [merge [run_workers $commands $jobs] ] $sigma]
}

# From bench mismatch, with the nominal run's 4 GHz code, NF and held trim code.
proc mismatch::bench_figures {setup} {
    variable corners
    set corner [dict get $setup corner]
    if {$corner ni $corners} {
        puts "# mismatch seeds: not run at $corner (the row quad_error_mismatch holds at [join $corners { and }] only)"
        return
    }
    set code [sim::need $::bench::figures code_4g0 "mismatch"]
    set nf [sim::need $::bench::figures nf "mismatch"]
    set start [sim::need $::bench::figures trim_held_code "mismatch"]
    foreach {name value source} [figures $setup $code $nf $start] {
        bench::figure $name $value $source
    }
}

# BY HAND
proc mismatch::main {argv} {
    variable root
    foreach name {sim netgen} {
        uplevel #0 [list source [file join $root tcl $name.tcl]]
    }
    uplevel #0 [list source [file join $root tcl quad_trim.tcl]]
    set corner tt
    set seeds ""
    set jobs ""
    set dir ""
    set options [dict create]
    foreach {key value} $argv {
        switch -- $key {
            -corner { set corner $value }
            -seeds { set seeds $value }
            -jobs { set jobs $value }
            -dir { set dir $value }
            -code - -nf - -start { dict set options [string trimleft $key -] $value }
            default { error "unknown option $key" }
        }
    }
    foreach key {code nf start} {
        if {![dict exists $options $key]} { error "give -$key (bench mismatch prints code_4g0, nf and trim_held_code)" }
    }
    if {$dir eq ""} { set dir [file join $root build mismatch $corner] }
    file delete -force $dir
    file mkdir $dir
    set setup [dict create dir $dir corner $corner \
        header [sim::write_header [file join $dir header.spice] $corner] \
        netlist [sim::write_netlist [file join $dir cells.spice]] \
        levels [netgen::write [file join $dir levels.sp]] \
        vdd [dict get $sim::corners $corner vdd] kr [dict get $sim::corners $corner kr]]
    foreach {name value source} [figures $setup [dict get $options code] [dict get $options nf] \
            [dict get $options start] $seeds $jobs] {
        puts "# $name: $source"
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "seed"} {
        mismatch::worker [lrange $::argv 1 end]
    } else {
        mismatch::main $::argv
    }
}
