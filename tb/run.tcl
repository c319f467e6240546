# Logic in its d_cosim wrapper under ngspice:
#   tclsh tb/run.tcl cosim ?-dir folder?

set root [file normalize [file join [file dirname [info script]] ..]]

proc compile {output top sources {params {}}} {
    set command [list iverilog -g2012 -o $output -s $top]
    foreach {name value} $params { lappend command -P $top.$name=$value }
    exec {*}$command {*}$sources
}

proc options {arguments defaults} {
    set values $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} { error "unknown option $key" }
        dict set values $name $value
    }
    return $values
}

set mode [lindex $argv 0]
set rtl [file join $root rtl smd_ctrl.sv]

switch -- $mode {
    cosim {
        set opt [options [lrange $argv 1 end] [list dir [file join build run smd_ctrl-cosim]]]
        set dir [file normalize [dict get $opt dir]]
        file mkdir $dir
        compile [file join $dir smd_ctrl_cosim.vvp] smd_ctrl_cosim \
            [list $rtl [file join $root sim smd_ctrl_cosim.sv]] {PRESET_C 11 PRESET_F 15}
        set f [open [file join $dir .spiceinit] w]
        puts $f "set num_threads=1"
        close $f

        set deck [file join $root tests cases cosim smd_ctrl_cosim.cir]
        set log [file join $dir smd_ctrl_cosim.log]
        set here [pwd]
        cd $dir
        catch {exec ngspice -b $deck >& $log}
        cd $here
        set f [open $log]
        set text [read $f]
        close $f
        if {![regexp {Total elapsed time} $text] || [regexp -nocase {error|failed} $text]} {
            error "ngspice failed on $deck (see $log)"
        }
        set values [dict create]
        foreach line [split $text \n] {
            if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
                dict set values $name $value
            }
        }

        # Expected levels: reset, then the preset (11, 15) in acquisition with the trim done and
        # no load, the first edge after reset held from the logic, then two votes of "late" that
        # step f down by 4 each.
        set expected {
            power_on_run 0 power_on_upd 0 power_on_th14 0 power_on_st1 0
            reset_run 0 reset_upd 0 reset_th14 0 reset_qtrim 0 reset_qen 1
            preset_run 1 preset_upd 0 preset_cld 0 preset_cs4 0 preset_cs3 1 preset_cs2 0
            preset_cs1 1 preset_cs0 1 preset_th15 0 preset_th14 1 preset_meas 0
            preset_st2 0 preset_st1 1 preset_st0 0 preset_trimdone 1 preset_calfail 0
            preset_lock 0 preset_qtrim 1 preset_qen 1
            held_upd 0 held_th11 1 held_st1 1
            step_upd 1 step_cld 0 step_th11 0 step_th10 1 step_st1 1 step_lock 0
            second_upd 0 second_cld 0 second_th7 0 second_th6 1 second_cs3 1
        }
        set mismatches 0
        dict for {name level} $expected {
            if {![dict exists $values $name]} { error "the cosim deck printed no $name" }
            set volts [dict get $values $name]
            if {abs($volts - 0.7 * $level) > 0.05} {
                puts "$name = $volts, expected level $level"
                incr mismatches
            }
        }
        puts "upd_delay_ps = [format %.1f [dict get $values upd_delay_ps]]"
        puts "cosim_mismatches = $mismatches"
    }

    default {
        error "usage: tclsh tb/run.tcl cosim ?options?"
    }
}
