# Sign-off benches of the SMD loop at one corner:
#   tclsh tcl/smd_bench.tcl lines|quad|mismatch|noise|model|standby|loop|loop-settled|loop-full
#       ?-corner tt? ?-cycles N? ?-temp T? ?-vdd V? ?-kr K? ?-kc K? ?-wire 0.3f?
#       ?-logic-delay 440p? (the logic's clock-to-output delay in the loop decks)
# Under signoff the corner comes from SIGNOFF_* and the run folder is SIGNOFF_DIR;
# by hand, -corner picks one of the specification's corners and the folder is build/bench.

set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here netgen.tcl]
source [file join $here loop_model.tcl]
source [file join $here noise.tcl]
source [file join $here settled_run.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable figures {}
    variable python python3

    # Preset of the logic's q_off register for the loop deck, in fine steps. The trim of bench
    # quad ends at -7, -8 and -5 at tt, ss and ff for the 4 GHz lock codes, so the loop deck
    # starts within two steps of its trim without spending transistor time on it.
    variable q_off -7

    # Time step of the transistor loop runs (loop cost table in the design notes), and the
    # reference cycles that the deck spends before the logic's first vote: reset rises at
    # cycle 2 and the first ckdiv edge after it comes at cycle 4, where the model votes at 0.
    variable loop_step {tmax 1p tolerances {}}
    variable deck_lead 4
}

# SET-UP

proc bench::setup {argv} {
    variable root
    set mode [lindex $argv 0]
    set corner tt
    set cycles 400   ;# loop-full; tcl/carry.tcl always gives its own -cycles
    set overrides [dict create temp "" vdd "" kr "" kc ""]
    set wire ""
    set step ""
    set logic_delay ""   ;# the logic's clock-to-output delay in the loop decks, by hand only
    foreach {key value} [lrange $argv 1 end] {
        switch -- $key {
            -corner { set corner $value }
            -step { set step $value }
            -logic-delay { set logic_delay $value }
            -cycles { set cycles $value }
            -temp - -vdd - -kr - -kc { dict set overrides [string range $key 1 end] $value }
            -wire { set wire $value }
            default { error "unknown option $key" }
        }
    }
    set changed [dict filter $overrides value ?*]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        if {[dict size $changed]} {
            error "-temp, -vdd, -kr and -kc are for runs by hand; signoff sets the corner"
        }
        set dir $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set corner $::env(SIGNOFF_CORNER)
        set vdd $::env(SIGNOFF_VDD)
        set kr $::env(SIGNOFF_KR)
        if {$wire ne ""} {
            set netlist [sim::write_netlist [file join $dir cells-wire.spice] $wire [list $netlist]]
        }
    } else {
        set name $mode-$corner
        dict for {key value} $changed { append name -$key$value }
        if {$wire ne ""} { append name -wire$wire }
        if {$step ne ""} { append name -step$step }
        if {$logic_delay ne ""} { append name -logicdelay$logic_delay }
        set dir [file join $root build bench $name]
        file delete -force $dir
        file mkdir $dir
        set header [sim::write_header [file join $dir header.spice] $corner \
            {*}[dict values $overrides]]
        set netlist [sim::write_netlist [file join $dir cells.spice] $wire]
        set vdd [dict get $sim::corners $corner vdd]
        set kr [dict get $sim::corners $corner kr]
        if {[dict get $overrides vdd] ne ""} { set vdd [dict get $overrides vdd] }
        if {[dict get $overrides kr] ne ""} { set kr [dict get $overrides kr] }
    }
    set levels [netgen::write [file join $dir levels.sp]]
    if {$wire ne ""} {
        set levels [sim::write_netlist [file join $dir levels-wire.sp] $wire [list $levels]]
    }
    return [dict create mode $mode corner $corner dir $dir header $header netlist $netlist \
        levels $levels vdd $vdd kr $kr cycles $cycles wire $wire step $step \
        logic_delay $logic_delay]
}

proc bench::figure {name value {source ""}} {
    variable figures
    dict set figures $name $value
    if {$source ne ""} { puts "# $name: $source" }
    puts "$name = $value"
}

# JOBS
# Parts of a bench that need nothing from each other run side by side, each in a tclsh of its
# own with the bench's setup: the job hands back the figures it made and its command's
# result, and the bench prints the job's output when it collects it, so its log reads as if
# the part had run in line. Every job writes its decks into folders of its own name.
proc bench::spawn {setup name command} {
    variable root
    set dir [file join [dict get $setup dir] jobs]
    file mkdir $dir
    set script [file join $dir $name.tcl]
    set out [open $script w]
    puts $out [list source [file join $root tcl smd_bench.tcl]]
    puts $out [list set setup $setup]
    puts $out "set result \[$command\]"
    puts $out {puts "job_figures = [list $bench::figures]"}
    puts $out {puts "job_result = [list $result]"}
    close $out
    return [list $name [open "|tclsh [list $script] 2>@1" r]]
}

proc bench::collect {job} {
    variable figures
    lassign $job name pipe
    set text [read $pipe]
    if {[catch {close $pipe} message]} { error "job $name failed: $text $message" }
    if {![regexp -line {^job_figures = (.*)$} $text -> found]
        || ![regexp -line {^job_result = (.*)$} $text -> result]} {
        error "job $name printed no result: $text"
    }
    foreach line [split [string trimright $text] \n] {
        if {![string match "job_* = *" $line]} { puts $line }
    }
    set figures [dict merge $figures [lindex $found 0]]
    return [lindex $result 0]
}

# Python measurement, failing the bench on any error.
proc bench::measure {module args} {
    variable python
    variable root
    set here [pwd]
    cd $root
    set code [catch {exec $python -m $module {*}$args 2>@1} text]
    cd $here
    if {$code} { error "python3 -m $module failed: $text" }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc bench::deck {setup body folder params} {
    set dir [file join [dict get $setup dir] $folder]
    return [sim::run [file join $bench::root benches $body] $dir \
        [dict get $setup header] [dict get $setup netlist] $params [list [dict get $setup levels]] \
        [step_of $setup]]
}

# LINE CODE
# One measure pass at each frequency: the code loaded, and the front position of the
# single pulse at the sampling edge, whose floor the code must equal.
proc bench::linecode {setup freq} {
    set name linecode-[string map {. g} [format %.1f [expr {$freq / 1e9}]]]
    set dir [file join [dict get $setup dir] $name]
    bench::deck $setup linecode.sp $name [list freq $freq]
    set names "v(ckr) v(sck) v(samp) v(pass) v(pass_done) v(ovf) v(c0) v(c1) v(c2) v(c3) v(c4)"
    for {set j 0} {$j < 32} {incr j} { append names " v(t$j)" }
    return [measure smd.linecode [file join $dir linecode.dat] --vdd [dict get $setup vdd] --names $names]
}

# OUTPUT PATH
# Delay from ck_r to the received tree end with the mirror entered at code c.
proc bench::pathdelay {setup freq code fine} {
    set entry [expr {$code + $netgen::mirror_shift}]
    set name path-c$code-f$fine
    set values [bench::deck $setup pathdelay.sp $name [list freq $freq entry $entry fine $fine]]
    return [expr {[sim::need $values path_delay "output path at c = $code, f = $fine"] * 1e12}]
}

# LINE CODE AND OUTPUT PATH
# Measure passes at the given frequencies, 4 GHz last, then the output path at the 4 GHz
# code: unit, step, span, NF, the fixed delay and the fine code that a fresh pass needs.
# given holds the passes already run elsewhere (a job of the bench), by frequency.
proc bench::line_path {setup frequencies {given {}}} {
    if {[lindex $frequencies end] != 4.0e9} { error "line runs: 4 GHz must come last" }
    set codes {}
    set positions [dict create]
    foreach freq $frequencies {
        set tag [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
        if {[dict exists $given $freq]} {
            set result [dict get $given $freq]
        } else {
            set result [linecode $setup $freq]
        }
        set code [dict get $result c_loaded]
        if {[dict get $result ovf_loaded]} { error "measure pass at $tag GHz overflowed" }
        lappend codes $code
        dict set positions $freq [dict get $result front_position]
        figure code_$tag $code
        figure front_position_$tag [dict get $result front_position]
        figure code_minus_front_floor_$tag [expr {$code - [dict get $result front_floor]}]
    }

    set c4 [lindex $codes end]
    set d0 [pathdelay $setup 4.0e9 $c4 0]
    set d16 [pathdelay $setup 4.0e9 $c4 16]
    set d1 [pathdelay $setup 4.0e9 [expr {$c4 + 1}] 0]
    set u [expr {$d1 - $d0}]
    set span [expr {$d16 - $d0}]
    set s [expr {$span / 16.0}]
    set nf [expr {int(round($u / $s))}]
    set dfix [expr {$d0 - $c4 * $u}]
    figure u_ps [format %.3f $u] "output path, code c and c + 1 at f = 0"
    figure s_ps [format %.4f $s] "output path, f = 16 against f = 0"
    figure fine_span_units [format %.4f [expr {$span / $u}]] "fine span in coarse units of this corner"
    figure nf $nf
    figure d_fix_ps [format %.2f $dfix] "output path delay at c = 0, f = 0 (rx, pgen, mirror entry, fine stage, srl, tree, rx)"
    set needs [dict create]
    foreach freq $frequencies code $codes {
        set tag [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
        set period_ps [expr {1e12 / $freq}]
        set need [expr {($period_ps - $dfix - $code * $u) / $s}]
        dict set needs $freq $need
        figure fine_need_$tag [format %.2f $need] "fine code a fresh pass needs (output path model from this corner's runs)"
    }
    figure fine_need_min [format %.2f [tcl::mathfunc::min {*}[dict values $needs]]]
    figure fine_need_max [format %.2f [tcl::mathfunc::max {*}[dict values $needs]]]
    return [dict create codes $codes positions $positions needs $needs c4 $c4 u $u s $s nf $nf dfix $dfix]
}

# QUADRATURE
# The start-up trim on transistors at 4 GHz, stepped by the logic's rule on the trim
# detector's own decisions, and the tap and duty at both dither codes it ends between.
proc bench::quadrature_figures {setup nf} {
    variable root
    if {[namespace which -command ::quadtrim::figures] eq ""} {
        uplevel #0 [list source [file join $root tcl quad_trim.tcl]]
    }
    foreach {name value source} [quadtrim::figures $setup 4.0e9 $nf] {
        figure $name $value $source
    }
}

# LOGIC
# smd_ctrl in its d_cosim wrapper, which presets it at reset release to fine acquisition
# from (c, f) with NF and q_off set and the trim tracking.
# The logic writes its state after every vote to logic_trace.txt in the run folder; a state
# line file, where one is given, is its start in place of the codes. With preset 0 the logic
# leaves reset as it would from power-up.
proc bench::compile_logic {dir c f nf qoff {state ""} {preset 1}} {
    variable root
    set vvp [file join $dir smd_ctrl_cosim.vvp]
    set top smd_ctrl_cosim
    set start {}
    if {$state ne ""} { set start [list -P $top.STATE=\"$state\"] }
    if {!$preset} { lappend start -P $top.PRESET=0 }
    exec iverilog -g2012 -s $top -P $top.PRESET_C=$c -P $top.PRESET_F=$f \
        -P $top.NF=$nf -P $top.Q_OFF=$qoff -P $top.TRACE=\"logic_trace.txt\" {*}$start -o $vvp \
        [file join $root rtl smd_ctrl.sv] [file join $root sim smd_ctrl_cosim.sv]
    return $vvp
}

# The fine register holding f from power-up: qs holds each bit and qsb its complement.
# Reset clears the register's follower and write pulse on its own.
proc bench::freg_ic {vdd f} {
    set ic {}
    for {set i 0} {$i < 16} {incr i} {
        set bit [expr {$i < $f}]
        lappend ic xcore.xfr.xb$i.qs [expr {$bit * $vdd}] xcore.xfr.xb$i.qsb [expr {(1 - $bit) * $vdd}]
        lappend ic xcore.l$i [expr {$bit * $vdd}]
    }
    return $ic
}

# The edge detector's c register holding c from power-up, as the fine register holds f: in
# each flop qs holds the bit and the master node m its complement.
proc bench::creg_ic {vdd c} {
    set ic {}
    for {set b 0} {$b < 5} {incr b} {
        set bit [expr {($c >> $b) & 1}]
        foreach {node value} [list m [expr {1 - $bit}] mb $bit qs $bit qsb [expr {1 - $bit}]] {
            lappend ic xcore.xed.xc$b.$node [expr {$value * $vdd}]
        }
    }
    return $ic
}

# Time step that -step sets for every deck of a bench, or none; the mismatch workers and the
# scripts run by hand build set-ups of their own without it.
proc bench::step_of {setup} {
    if {![dict exists $setup step]} { return "" }
    return [dict get $setup step]
}

# Time step of a loop deck: the bench's own where -step sets one, else the loop's default
proc bench::loop_step {setup} {
    if {[step_of $setup] eq ""} { return $bench::loop_step }
    return [dict create tmax [step_of $setup] tolerances {}]
}

# CLOSED LOOP ON TRANSISTORS
# The whole core, the real tree and the logic, from preset codes (c, f); cycles reference
# cycles after reset. Returns the figures of smd.loopcheck.
proc bench::loop_transistor {setup freq c f nf qoff cycles name {step {}} {state ""}} {
    set dir [file join [dict get $setup dir] $name]
    file mkdir $dir
    set vvp [compile_logic $dir $c $f $nf $qoff $state]
    # the codes are read at the core's own registers (c, and the fine loads l)
    set save {v(ckin) v(fbin) v(lock) v(ckdiv) v(pd_late) v(qd_late) v(upd) i(vddc) v(c0) v(c1) v(c2) v(c3) v(c4)}
    for {set i 0} {$i < 16} {incr i} { lappend save v(xcore.l$i) }
    set period [expr {1.0 / $freq}]
    set tstop [expr {($cycles + 2) * $period}]
    set options [dict create freq $freq vdd [dict get $setup vdd] tstop $tstop \
        vvp smd_ctrl_cosim.vvp \
        ic [concat [freg_ic [dict get $setup vdd] $f] [creg_ic [dict get $setup vdd] $c]] \
        save $save data loop.dat {*}$step]
    if {[dict exists $setup logic_delay] && [dict get $setup logic_delay] ne ""} {
        dict set options logic_delay [dict get $setup logic_delay]
    }
    set body [netgen::loopdeck [file join $dir loop_body.sp] $options]
    set values [sim::run $body $dir [dict get $setup header] [dict get $setup netlist] {} \
        [list [dict get $setup levels]]]
    set names $save
    set result [measure smd.loopcheck [file join $dir loop.dat] --names $names \
        --vdd [dict get $setup vdd] --period $period --nf $nf --settle-after [expr {4 * $period}] \
        --trace [file join $dir loop_trace.txt] --fine xcore.l --coarse c]
    dict set result cpu_s [deck_cpu $dir [file tail $body]]
    dict set result sim_ns [expr {$tstop * 1e9}]
    return $result
}

# STANDBY ENTRY AND EXIT
# The whole core, the real tree and the logic, started tracking in lock. stby stays high for
# the lines to empty and then for 16 whole cycles, two ckdiv periods, since the logic takes
# stby_sync into a port register and enters standby one edge later. The run ends three edges
# after the edge that the exit pass corrects (edge 29). Cycle k's rising source edge is at
# (k + 1/2) per, so stby moves half a cycle from the edges that its synchroniser samples on.
namespace eval bench {
    variable standby {rise 4.0 fall 24.0 end 32.25}
}

# The quadrature registers holding q, each bit's storage and its complement, with the
# follower equal to ldt after reset and both write gates shut.
proc bench::qreg_ic {vdd q} {
    set ic {}
    foreach section {xs1 xs2} {
        set register xcore.xql.$section.xr
        for {set b 0} {$b < 8} {incr b} {
            set bit [expr {($q >> $b) & 1}]
            lappend ic $register.xb$b.qs [expr {$bit * $vdd}] $register.xb$b.qsb [expr {(1 - $bit) * $vdd}]
        }
        lappend ic $register.xf.qs 0 $register.xf.qsb $vdd
        foreach {node value} {gs 0 gsb 1 gu 0 gub 1} {
            lappend ic $register.$node [expr {$value * $vdd}]
        }
    }
    return $ic
}

proc bench::standby_transistor {setup freq nf qoff params} {
    variable standby
    set dir [file join [dict get $setup dir] standby]
    file mkdir $dir
    set vdd [dict get $setup vdd]
    set c4 [sim::need $bench::figures code_4g0 "standby run"]
    set state [file join $dir state.txt]
    set plan [measure smd.standby plan --params [lindex $params 0] --c $c4 --q-off $qoff --state $state]
    foreach name {lock_c lock_f lock_q} { set $name [sim::need $plan $name "standby plan"] }
    compile_logic $dir $lock_c $lock_f $nf $qoff $state

    set save {v(ckin) v(fbin) v(stby) v(rstn) v(ckdiv) v(stby_sync) v(xcore.run) v(xcore.pass)
        v(xcore.samp) v(xcore.pm) v(cko) v(lock) i(vddc) v(c0) v(c1) v(c2) v(c3) v(c4)
        v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) v(st0) v(st1) v(st2)}
    for {set i 0} {$i < 16} {incr i} { lappend save v(xcore.l$i) v(th$i) }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend save v(qc$bit) v(xcore.xql.xs1.xr.xb$bit.qs) v(xcore.xql.xs2.xr.xb$bit.qs)
    }
    set period [expr {1.0 / $freq}]
    set edges [list [expr {[dict get $standby rise] * $period}] [expr {[dict get $standby fall] * $period}]]
    set tstop [expr {[dict get $standby end] * $period}]
    set ic [concat [freg_ic $vdd $lock_f] [creg_ic $vdd $lock_c] [qreg_ic $vdd $lock_q]]
    set body [netgen::loopdeck [file join $dir standby_body.sp] [dict create \
        freq $freq vdd $vdd tstop $tstop vvp smd_ctrl_cosim.vvp ic $ic stby $edges \
        save $save data standby.dat raw standby.raw {*}[loop_step $setup]]]
    sim::run $body $dir [dict get $setup header] [dict get $setup netlist] {} \
        [list [dict get $setup levels]]
    set result [measure smd.standby measure [file join $dir standby.dat] --vdd $vdd \
        --period $period --params {*}$params --c $lock_c --f $lock_f --q-off $qoff \
        --raw [file join $dir standby.raw] --activity [file join $dir standby_activity.txt]]
    set in [open [file join $dir standby_activity.txt]]
    foreach line [split [string trim [read $in]] \n] {
        puts "# core nodes crossing half the supply in standby, by group and count: $line"
    }
    close $in
    dict set result lock_c $lock_c
    dict set result lock_f $lock_f
    dict set result lock_q $lock_q
    dict set result cpu_s [deck_cpu $dir [file tail $body]]
    dict set result sim_ns [format %.3f [expr {$tstop * 1e9}]]
    return $result
}

proc bench::standby_figures {setup nf params} {
    set run [standby_transistor $setup 4.0e9 $nf $bench::q_off $params]
    set source "standby deck: core, real tree and logic from lock at ([dict get $run lock_c],\
        [dict get $run lock_f]), stby high from cycle [dict get $bench::standby rise] to\
        [dict get $bench::standby fall], [dict get $run sim_ns] ns at 4 GHz"
    figure standby_power_mw [format %.4f [sim::need $run standby_power_mw "standby run"]] \
        "$source; core supply vddc averaged over [dict get $run standby_window_cycles] whole\
        reference cycles of standby after the lines' last edge"
    foreach name {standby_power_first_half_mw standby_power_second_half_mw standby_window_cycles
        standby_edges_fbin standby_edges_pm standby_edges_cko standby_toggling_nodes} {
        figure $name [sim::need $run $name "standby run"] $source
    }
    foreach name {logic_state_start logic_lock_start logic_state_standby logic_state_end
        stby_sync_rise_cycles run_fall_cycles lines_empty_cycles codes_held
        codes_match_logic held_c held_f held_q stby_to_pass_cycles exit_pass_edge exit_pass_c
        exit_pass_f exit_corrected_error_ps exit_corrected_edges} {
        figure standby_$name [sim::need $run $name "standby run"] $source
    }
    foreach name {ckdiv stby_sync run pass pm cko fbin} {
        figure standby_glitch_mv_$name [format %.1f [sim::need $run glitch_mv_$name "standby run"]] \
            "$source; largest distance from the rail inside a level, 25 ps either side of each edge left out"
    }
    figure stby_exit_corrected_cycles [sim::need $run stby_exit_corrected_cycles "standby run"] \
        "$source; stby's fall to the first tree-end edge with the exit pass's codes, at mid-swing"
    figure stby_exit_corrected_edge [sim::need $run stby_exit_corrected_edge "standby run"] \
        "$source; reference edges from stby's fall to that edge's own"
    set model_source "model from the same start and stby edges, each exit latency of the relock\
        runs, the latest kept"
    foreach name {model_stby_exit_corrected_cycles model_stby_exit_corrected_edge
        model_exit_corrected_error_ps stby_exit_corrected_difference_cycles} {
        figure $name [sim::need $run $name "standby run"] $model_source
    }
    figure standby_cpu_s [format %.1f [dict get $run cpu_s]] "standby deck"
}

# BEHAVIOURAL SETTLING RUN
# The logic in Icarus around the model's core fitted to this corner's block runs (cocotb),
# started from codes about 10 ps past lock through the override registers. A fit that
# carries q_fixed_ps, q_unit_ps and q_step_ps sets the quadrature sections as well.
proc bench::settle {setup fit} {
    variable root
    variable python
    set dir [file join [dict get $setup dir] settle]
    set arguments [list -T [dict get $fit period_ps] -u [dict get $fit u_ps] \
        -s [dict get $fit s_ps] -dfix [dict get $fit dfix_ps] -dsamp 0 \
        -drep [dict get $fit drep_ps] -nf [dict get $fit nf] -step 10 -dir $dir]
    foreach {key option} {q_fixed_ps -qfixed q_unit_ps -qunit q_step_ps -qstep} {
        if {[dict exists $fit $key]} { lappend arguments $option [dict get $fit $key] }
    }
    set code [catch {exec $python [file join $root tb settle_bench.py] {*}$arguments 2>@1} text]
    if {$code} { error "settling run failed: $text" }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        } elseif {[string match "#*" $line]} {
            puts $line
        }
    }
    foreach name {lock_held settle_cycles code_move_steps preset_c preset_f} {
        sim::need $values $name "settling run"
    }
    return $values
}

# LOOP BENCHES
# Modes loop, loop-settled and loop-full: the 4 GHz code and the path runs, then the loop.
proc bench::loop_figures {setup} {
    set mode [dict get $setup mode]
    set offset_job [spawn $setup offset {bench::offset_figures $setup}]
    set found [line_path $setup {4.0e9}]
    foreach name {positions u s nf dfix} {
        set $name [dict get $found $name]
    }

    # LOOP: BEHAVIOURAL SETTLING RUN
    set period_ps 250.0
    set position [dict get $positions 4.0e9]
    set fit [dict create period_ps $period_ps u_ps $u s_ps $s dfix_ps $dfix nf $nf \
        drep_ps [expr {$period_ps - $position * $u}]]
    set settle [settle $setup $fit]
    set c [dict get $settle preset_c]
    set f [dict get $settle preset_f]
    foreach name {lock_held settle_cycles code_move_steps static_phase_error_ps ref_cycles} {
        if {[dict exists $settle $name]} {
            figure settle_$name [dict get $settle $name] "behavioural settling run fitted to this corner's block runs"
        }
    }
    figure preset_c $c
    figure preset_f $f

    # SETTLED RUN ON TRANSISTORS
    # Bench loop splits the run into two halves side by side (design notes, Settled loop on
    # transistors); the make targets run it whole.
    set offset [collect $offset_job]
    settled_run $setup $c $f $nf $u $s $dfix $offset $settle [expr {$mode eq "loop"}]
}

# Figures of a transistor loop run; 1 when it kept one tree-end edge a cycle and moved the
# code in the direction that removes its start error.
proc bench::transistor_figures {run source names {power 1}} {
    foreach name $names {
        figure transistor_$name [dict get $run $name] $source
    }
    if {$power} {
        figure power_mw [dict get $run power_mw] "$source, core supply averaged over the last cycles"
    }
    set sign_ok [expr {[dict get $run code_move_steps] != 0 && \
        ([dict get $run code_move_steps] < 0) == ([dict get $run error_start_ps] > 0)}]
    set count_ok [expr {[dict get $run miscounts] == 0}]
    figure transistor_sign_ok $sign_ok $source
    figure transistor_count_ok $count_ok $source
    return [expr {$sign_ok && $count_ok}]
}

# BLOCK BENCHES
# Each mode runs only the decks that its own figures need: benches share no results.

proc bench::require {name} {
    variable root
    set namespace [dict get {quad_trim quadtrim mismatch mismatch} $name]
    if {![namespace exists ::$namespace] || [namespace which -command ::${namespace}::main] eq ""} {
        uplevel #0 [list source [file join $root tcl $name.tcl]]
    }
}

# The line code window from 3.0 to 4.0 GHz, the fine span, and the whole rtm deck with its
# ckdiv glitch scan.
proc bench::lines_bench {setup} {
    set found [line_path $setup {3.0e9 3.5e9 3.7e9 4.0e9}]
    set codes [dict get $found codes]
    figure coarse_code_min [tcl::mathfunc::min {*}$codes] "line bench, least code from 3.0 to 4.0 GHz"
    figure coarse_code_max [tcl::mathfunc::max {*}$codes] "line bench, greatest code from 3.0 to 4.0 GHz"
    rtm_figures $setup
}

proc bench::rtm_figures {setup} {
    set values [deck $setup rtm.sp rtm {}]
    figure rtm_cpu_s [format %.1f [deck_cpu [file join [dict get $setup dir] rtm] rtm.sp]] "rtm bench"
    set misses [sim::need $values rtm_fail "rtm bench"]
    if {$misses != 0} { error "rtm bench missed $misses of its checks" }
    figure ckdiv_glitch_pct [format %.3f [sim::need $values ckdiv_glitch_pct "rtm bench"]] \
        "rtm bench, largest excursion of ckdiv inside a level, per cent of the supply (limit 5)"
    foreach name {stby_to_pass_cycles_min stby_to_pass_cycles_max code_latency_cycles} {
        figure rtm_$name [sim::need $values $name "rtm bench"] "rtm bench, every case"
    }
}

# The trim on transistors at the 4 GHz code and this corner's NF
proc bench::quad_bench {setup} {
    set found [line_path $setup {4.0e9}]
    quadrature_figures $setup [dict get $found nf]
}

# Fixed-seed mismatch of the trim, the path and the offset bench. Every seed's trim search
# starts at the nominal search's held code.
proc bench::mismatch_bench {setup} {
    require mismatch
    set corner [dict get $setup corner]
    if {$corner ni $mismatch::corners} {
        puts "# mismatch seeds: run at [join $mismatch::corners { and }] only, where their row is judged; nothing run at $corner"
        return
    }
    require quad_trim
    set found [line_path $setup {4.0e9}]
    set nf [dict get $found nf]
    set section [quadtrim::section_figures $setup 4.0e9 $nf]
    set search [quadtrim::trim $setup 4.0e9 $nf $section]
    figure trim_held_code [dict get $search held] \
        "nominal trim search on transistors, code in fine steps with NF = $nf; the seeds' start"
    mismatch::bench_figures $setup
}

proc bench::noise_bench {setup} {
    set corner [dict get $setup corner]
    if {$corner ni $noise::corners} {
        puts "# random jitter: estimated at [join $noise::corners { and }] only, where its row is judged; nothing run at $corner"
        return
    }
    set found [line_path $setup {4.0e9}]
    noise_figures $setup [dict get $found c4] [dict get $found needs 4.0e9]
}

# What the phase-domain model takes from transistors: line runs at 3.7 and 4.0 GHz, the path
# runs, the quadrature section on its first pass and the trim overhead, the offset bench and
# the rtm latencies. The 3.7 GHz pass is the one that bounds the samplers' decision delay from
# below at tt and ss; the 4 GHz pass alone leaves it anywhere from under 1 ps to a unit. The
# model's trim needs only where 4q plus the overhead reaches T, so the overhead comes from the
# two codes where the trim detector's vote reverses. The 3.7 GHz pass, the offset bench and
# the rtm latencies run as jobs beside the 4 GHz pass and the path runs; the quadrature runs
# need NF from the path runs.
proc bench::model_bench {setup} {
    require quad_trim
    set jobs [list [spawn $setup linecode-3g7 {bench::linecode $setup 3.7e9}] \
        [spawn $setup offset {bench::offset_figures $setup}] \
        [spawn $setup rtm {bench::rtm_latencies $setup}]]
    lassign $jobs line_job offset_job rtm_job
    set found [line_path $setup {3.7e9 4.0e9} [dict create 3.7e9 [collect $line_job]]]
    set nf [dict get $found nf]
    set section [quadtrim::section_figures $setup 4.0e9 $nf]
    set source "quadrature section's first pass in the trim bench's surroundings, codes 0, (4, 0) and (0, 8)"
    figure q_fixed_ps [format %.3f [dict get $section q_fixed_ps]] $source
    figure q_unit_ps [format %.3f [dict get $section q_unit_ps]] $source
    figure q_step_ps [format %.4f [dict get $section q_step_ps]] $source
    figure q_overhead_code0_ps [format %.2f [dict get $section overhead_code0_ps]] \
        "x less four sections at code 0 on the section's first pass"
    set flip [quadtrim::flip_overhead $setup 4.0e9 $nf $section]
    lassign [dict get $flip codes] held other
    figure q_trim_overhead_ps [format %.2f [dict get $flip overhead_ps]] \
        "T less four times the section delay midway between codes $held and $other (NF = $nf), where\
        the trim detector's single vote reverses, stepping by one from code [dict get $flip start]"
    figure quad_cpu_s [format %.1f [expr {[dict get $section cpu_s] + [dict get $flip cpu_s]}]] \
        "three section runs and [dict get $flip runs] trim vote runs"
    set offset [collect $offset_job]
    set rtm [collect $rtm_job]
    set model [relock_figures $setup $offset $rtm]

    # The standby power row is judged at tt only; mode standby runs the deck at any corner.
    if {[dict get $setup corner] eq "tt" || [dict get $setup mode] eq "standby"} {
        standby_figures $setup $nf [dict get $model params]
    } else {
        puts "# standby deck: run at tt only, where its row is judged; nothing run at [dict get $setup corner]"
    }
}

# MAIN
proc bench::main {argv} {
    set modes {lines quad mismatch noise model standby loop loop-settled loop-full}
    if {[lindex $argv 0] ni $modes} {
        error "unknown mode '[lindex $argv 0]' ([join $modes {, }])"
    }
    set setup [setup $argv]
    set mode [dict get $setup mode]
    puts "# corner [dict get $setup corner], run folder [dict get $setup dir]"
    puts "# figures are from transistor-level (schematic) runs unless marked model or behavioural"
    switch -- $mode {
        lines { lines_bench $setup }
        quad { quad_bench $setup }
        mismatch { mismatch_bench $setup }
        noise { noise_bench $setup }
        model - standby { model_bench $setup }
        default { loop_figures $setup }
    }
    figure bench_cpu_s [format %.1f [sim::cpu_seconds]] \
        "CPU of the bench process and of every run it waited for, /proc/self/stat"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    bench::main $argv
}
