# Generated levels of the SMD core: lines, quadrature line, replica and core

namespace eval netgen {
    variable here [file dirname [file normalize [info script]]]

    # Fine loads tied on in the replica's fine stage, which set where in the fine range a
    # fresh pass lands. Ten rather than six, because the regenerative samplers decide later
    # after sck than the old ones (8 to 12 ps at ss against 3 to 7 ps), and the code depends
    # on the replica less the decision delay. Eleven put the fine code of a pass at ss and
    # 3.5 GHz at 15.07, above the range.
    variable replica_loads 10

    # Units between the code and the mirror entry. The measure line's own entry gates stand
    # in for the first two gates of the mirror entry, and the replica carries only the third
    # (rinv), so code c enters the mirror at unit c.
    variable mirror_shift 0

    # Signals from the logic into the core, each through an lbuf
    variable logic_inputs {meas_req run_req cld cs0 cs1 cs2 cs3 cs4
        th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
        qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 upd qen qtrim stby rstn}
    variable core_outputs {cko ckq ckdiv pd_late qd_late c0 c1 c2 c3 c4 ovf pass_done stby_sync}
}

source [file join $netgen::here gen_lines.tcl]
source [file join $netgen::here gen_qline.tcl]

proc netgen::range {prefix count {from 0}} {
    set names {}
    for {set i $from} {$i < $from + $count} {incr i} { lappend names $prefix$i }
    return $names
}

# REPLICA
# rx, pgen with the p0 load, the last gate of the mirror entry, fine stage with the spare
# loads on, srl with its output buffer, tree model and the sampling-clock buffer with its
# loads.
proc netgen::replica {} {
    variable replica_loads
    set loads {}
    for {set i 0} {$i < 16} {incr i} {
        lappend loads [expr {$i < $replica_loads ? "vdd" : "vss"}]
    }
    set lines {}
    lappend lines ".subckt replica in out vdd vss"
    lappend lines "xrx in r_ck vdd vss rx"
    foreach i {1 2 3} { lappend lines "xckload$i r_ck vdd vss gload" }
    lappend lines "xpg r_ck vdd vss r_p0 r_pr vdd vss pgen"
    lappend lines "xp0load r_p0 vdd vss pload"
    lappend lines "xentry r_p0 r_zb vdd vss rinv"
    lappend lines "xfs r_zb [join $loads { }] r_pm vdd vss fstage"
    foreach i {1 2 3} { lappend lines "xpmload$i r_pm vdd vss gload" }
    lappend lines "xsr r_pm r_tree r_ck_out vdd vss srl"
    lappend lines "xtree r_ck_out r_tree vdd vss tree"
    lappend lines "xsb r_tree out vdd vss sbuf"
    lappend lines "xsload out vdd vss sload"
    lappend lines ".ends replica"
    return [join $lines \n]
}

# CORE
proc netgen::core {} {
    variable logic_inputs
    variable core_outputs
    variable mirror_shift
    set ports [concat ckin fbin $logic_inputs $core_outputs vdd vss]
    set lines {}
    lappend lines ".subckt smd_core [join $ports { }]"

    lappend lines "* logic inputs"
    foreach name $logic_inputs {
        lappend lines "xlb_$name $name ${name}_b vdd vss lbuf"
    }

    lappend lines "* receivers, ck_r and ckfb loaded alike"
    lappend lines "xrxm ckin ckr vdd vss rx"
    lappend lines "xrxf fbin ckfb vdd vss rx"
    foreach i {1 2 3} { lappend lines "xfbload$i ckfb vdd vss gload" }

    lappend lines "* pulse, replica, measure line, edge detector"
    lappend lines "xpg ckr run pass p0 pr vdd vss pgen"
    lappend lines "xrep pr rep vdd vss replica"
    lappend lines "xml rep [join [range t 32] { }] vdd vss mline"
    lappend lines "xsb p0 sck vdd vss sbuf"
    lappend lines "xed [join [range t 32] { }] sck ckr samp ldt cld_b [join [range cs 5] _b\ ]_b [join [range en 32] { }] c0 c1 c2 c3 c4 ovf vdd vss edet"

    lappend lines "* mirror line and fine stage"
    set mirror_en {}
    for {set j 0} {$j < 32} {incr j} {
        set code [expr {$j - $mirror_shift}]
        lappend mirror_en [expr {$code >= 0 ? "en$code" : "vss"}]
    }
    lappend lines "xrl p0 [join $mirror_en { }] mout vdd vss rline"
    for {set j [expr {32 - $mirror_shift}]} {$j < 32} {incr j} {
        lappend lines "xenload$j en$j vdd vss tapload"
    }
    lappend lines "xfs mout [join [range l 16] { }] pm vdd vss fstage"
    lappend lines "xfr pm samp ldt rstn_b [join [range th 16] _b\ ]_b [join [range l 16] { }] vdd vss freg"

    lappend lines "* quadrature line and latches"
    lappend lines "xql pm ldt qen_b qtrim_b [join [range qc 8] _b\ ]_b hp1 ckq x vdd vss qline"
    lappend lines "xsm pm hp1 cko vdd vss srl"

    lappend lines "* detectors and retiming"
    lappend lines "xpdm ckr ckfb pdi vdd vss sapd"
    lappend lines "xpdt pm x qdi vdd vss sapd"
    lappend lines "xrtm ckr pdi qdi stby_b rstn_b meas_req_b run_req_b upd_b ckdiv pd_late qd_late run pass samp ldt stby_sync pass_done vdd vss rtm"
    lappend lines ".ends smd_core"
    return [join $lines \n]
}

# LOOP DECK
# The core with the real tree on its own supply and the logic in d_cosim. Bridges carry
# the logic's pins; every logic output enters the core through an lbuf, and every core
# output into the logic sees one standard input on the logic's own supply.
#   options: freq vdd kr tstop vvp ic (list of node value) save (list of vectors) data,
#   for a power-up ramp (the supplies' rise time) and reset_at (reset release), stby (the
#   times at which stby's source starts to rise and fall, alternately, from low), raw (a
#   binary file of every vector) and logic_delay (the logic's clock-to-output delay, 50 ps
#   unless given)
proc netgen::loopdeck {path options} {
    variable logic_inputs
    variable core_outputs
    set ramp 0
    set reset_at {2*per}
    set stby {}
    set raw ""
    set logic_delay 50p
    dict with options {}
    set to_logic {stby_sync pass_done ovf c4 c3 c2 c1 c0 qd_late pd_late rstn ckdiv}
    set from_logic {qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
        th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
        cs4 cs3 cs2 cs1 cs0 cld run_req meas_req}
    set from_logic_ctl {st2 st1 st0 cal_fail trim_done lock qtrim qen upd}

    set lines {}
    lappend lines "closed SMD loop on transistors, logic in d_cosim"
    lappend lines ".param per=[expr {1.0 / $freq}]"
    lappend lines ""
    lappend lines "* SUPPLIES: core, real tree, logic side"
    foreach name {vddc vddt vddl} {
        if {$ramp > 0} {
            lappend lines "$name $name 0 pwl(0 0 $ramp {vdd})"
        } else {
            lappend lines "$name $name 0 {vdd}"
        }
    }
    lappend lines ""
    lappend lines "* REFERENCE CLOCK, RESET AND STANDBY through their source impedance"
    lappend lines "vck ck_src 0 pulse(0 {vdd} {per/2} 15p 15p {per/2-15p} {per})"
    lappend lines "rck ck_src ckin {100*kr}"
    lappend lines "vrst rst_src 0 pwl(0 0 {$reset_at} 0 {$reset_at+15p} {vdd})"
    lappend lines "rrst rst_src rstn {100*kr}"
    if {[llength $stby]} {
        set points {0 0}
        set level 0
        foreach at $stby {
            lappend points $at [expr {$level ? "{vdd}" : 0}]
            set level [expr {!$level}]
            lappend points "{$at+15p}" [expr {$level ? "{vdd}" : 0}]
        }
        lappend lines "vstby stby_src 0 pwl([join $points { }])"
    } else {
        lappend lines "vstby stby_src 0 0"
    }
    lappend lines "rstby stby_src stby {100*kr}"
    foreach name {ck_src ckin rst_src rstn stby_src stby} { lappend lines "Cw_$name $name 0 {0.15f*kc}" }
    lappend lines ""
    lappend lines "* CORE AND TREE"
    lappend lines "xcore ckin fbin [join $logic_inputs { }] [join $core_outputs { }] vddc 0 smd_core"
    lappend lines "xtree cko fbin vddt 0 tree"
    foreach name $core_outputs {
        lappend lines "xload_$name $name vddl 0 gload"
    }
    lappend lines ""
    lappend lines "* LOGIC"
    set digital_in {}
    foreach name $to_logic { lappend digital_in d_$name }
    lappend lines "ain \[[join $to_logic { }]\] \[[join $digital_in { }]\] to_digital"
    lappend lines ".model to_digital adc_bridge in_low=\{vdd/2\} in_high=\{vdd/2\} rise_delay=1p fall_delay=1p"
    set digital_out {}
    foreach name [concat $from_logic $from_logic_ctl] { lappend digital_out d_$name }
    lappend lines "actrl \[[join $digital_in { }]\] \[[join $digital_out { }]\] null smd_ctrl"
    lappend lines ".model smd_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=$logic_delay"
    set bridged {}
    foreach name [concat $from_logic $from_logic_ctl] { lappend bridged ${name}_src }
    lappend lines "aout \[[join $digital_out { }]\] \[[join $bridged { }]\] to_analog"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=\{vdd\} out_undef=\{vdd/2\} t_rise=15p t_fall=15p"
    lappend lines "* every logic pin reaches its lbuf through the logic's output resistance and a wire"
    foreach name [concat $from_logic $from_logic_ctl] {
        lappend lines "Rl_$name ${name}_src $name {100*kr}"
        lappend lines "Cw_$name $name 0 {0.15f*kc}"
    }
    lappend lines ""
    lappend lines "* PRESET CODES"
    foreach {node value} $ic { lappend lines ".ic v($node)=$value" }
    lappend lines ""
    if {![info exists tmax]} { set tmax 1p }
    if {![info exists tolerances]} { set tolerances {} }
    lappend lines ".options method=trap klu $tolerances"
    lappend lines ".tran $tmax $tstop 0 $tmax uic"
    lappend lines ".control"
    lappend lines "set wr_vecnames"
    lappend lines "* twelve digits, so that the solver's shortest steps still give rising times"
    lappend lines "set numdgt=12"
    lappend lines "run"
    lappend lines "wrdata $data [join $save { }]"
    if {$raw ne ""} {
        lappend lines "set filetype=binary"
        lappend lines "write $raw"
    }
    lappend lines "rusage time"
    lappend lines ".endc"
    lappend lines ".end"
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# Every generated level into one file, in the order ngspice needs none of.
proc netgen::write {path} {
    set dir [file dirname $path]
    file mkdir $dir
    set lines_file [file join $dir lines.sp]
    set qline_file [file join $dir qline.sp]
    lines::write $lines_file
    qline::write $qline_file
    set out [open $path w]
    puts $out "* Generated by tcl/netgen.tcl from the leaf cells in cells/; do not edit."
    foreach part [list $lines_file $qline_file] {
        set f [open $part]
        puts $out [read $f]
        close $f
    }
    puts $out [replica]
    puts $out ""
    puts $out [core]
    close $out
    return $path
}
