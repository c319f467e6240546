# Sign-off benches of the SMD loop at one corner:
#   tclsh tcl/smd_bench.tcl model|loop|loop-settled|loop-full ?-corner tt? ?-cycles N?
#       ?-temp T? ?-vdd V? ?-kr K? ?-kc K? ?-wire 0.3f?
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
    # model ends at -7, -8 and -5 at tt, ss and ff for the 4 GHz lock codes, so the loop deck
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
    set cycles [expr {$mode eq "loop-full" ? 400 : 12}]
    set overrides [dict create temp "" vdd "" kr "" kc ""]
    set wire ""
    set step ""
    foreach {key value} [lrange $argv 1 end] {
        switch -- $key {
            -corner { set corner $value }
            -step { set step $value }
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
        levels $levels vdd $vdd kr $kr cycles $cycles wire $wire step $step]
}

proc bench::figure {name value {source ""}} {
    variable figures
    dict set figures $name $value
    if {$source ne ""} { puts "# $name: $source" }
    puts "$name = $value"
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
        [dict get $setup step]]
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
# line file, where one is given, is its start in place of the codes.
proc bench::compile_logic {dir c f nf qoff {state ""}} {
    variable root
    set vvp [file join $dir smd_ctrl_cosim.vvp]
    set top smd_ctrl_cosim
    set start {}
    if {$state ne ""} { set start [list -P $top.STATE=\"$state\"] }
    exec iverilog -g2012 -s $top -P $top.PRESET_C=$c -P $top.PRESET_F=$f \
        -P $top.NF=$nf -P $top.Q_OFF=$qoff -P $top.TRACE=\"logic_trace.txt\" {*}$start -o $vvp \
        [file join $root rtl smd_ctrl.sv] [file join $root sim smd_ctrl_cosim.sv]
    return $vvp
}

# Idle state of the fine register and its preset code, for a deck started from zero volts:
# without it the register's write-pulse generator can power up busy and miss the logic's
# first code load.
proc bench::freg_ic {vdd f} {
    set ic {}
    foreach {node value} {pmb 1 pmd 0 ldb 1 sampb 1 sampd 0 m 1 mb 0 mf 1 s 1 fol 0 sf 1
        t1 1 t2 0 t3 1 t4 0 t5 1 t6 0 t7 1 t8 0 wtb 1 wt 0 e1 1 e2 0 e3 1 e4 0 e5 1 e6 0
        wsb 1 ws 0} {
        lappend ic xcore.xfr.$node [expr {$value * $vdd}]
    }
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

# rtm's standby, measure and load synchronisers at rest (stby, meas_req and upd low), as the
# logic's preset expects. From zero volts they can power up high: stby_sync then falls as
# the reset ends and starts a measure pass, and ldt differs from the fine register's
# follower and loads the logic's reset code.
proc bench::rtm_ic {vdd} {
    set ic {}
    foreach {flop q qb} {xs1 s1 s1b xs2 stby_sync s2b xm1 r1 r1b xm2 r2 r2b xl1 u1 u1b xl2 u2 u2b} {
        foreach {node value} {a 0 b 1 c 0 s 1} {
            lappend ic xcore.xrtm.$flop.$node [expr {$value * $vdd}]
        }
        set q_node [expr {$q eq "stby_sync" ? "stby_sync" : "xcore.xrtm.$q"}]
        lappend ic $q_node 0 xcore.xrtm.$qb $vdd
    }
    foreach {latch q qb} {xs3 s3 s3b xm3 r3 r3b} {
        lappend ic xcore.xrtm.$latch.a 0 xcore.xrtm.$q 0 xcore.xrtm.$qb $vdd
    }
    lappend ic xcore.ldt 0
    return $ic
}

# Time step of a loop deck: the bench's own where -step sets one, else the loop's default
proc bench::loop_step {setup} {
    if {[dict get $setup step] eq ""} { return $bench::loop_step }
    return [dict create tmax [dict get $setup step] tolerances {}]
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
    set body [netgen::loopdeck [file join $dir loop_body.sp] [dict create \
        freq $freq vdd [dict get $setup vdd] tstop $tstop vvp smd_ctrl_cosim.vvp \
        ic [concat [freg_ic [dict get $setup vdd] $f] [creg_ic [dict get $setup vdd] $c] \
            [rtm_ic [dict get $setup vdd]]] \
        save $save data loop.dat {*}$step]]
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

# MAIN
proc bench::main {argv} {
    set setup [setup $argv]
    set mode [dict get $setup mode]
    puts "# corner [dict get $setup corner], run folder [dict get $setup dir]"
    puts "# figures are from transistor-level (schematic) runs unless marked model or behavioural"

    # LINE CODE
    # Four frequencies for the code window; the loop bench needs only the code at 4 GHz,
    # where it locks, and takes it from its own run.
    set frequencies {3.0e9 3.5e9 3.7e9 4.0e9}
    if {$mode ne "model"} { set frequencies {4.0e9} }
    set codes {}
    set positions [dict create]
    foreach freq $frequencies {
        set tag [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
        set result [linecode $setup $freq]
        set code [dict get $result c_loaded]
        if {[dict get $result ovf_loaded]} { error "measure pass at $tag GHz overflowed" }
        lappend codes $code
        dict set positions $freq [dict get $result front_position]
        figure code_$tag $code
        figure front_position_$tag [dict get $result front_position]
        figure code_minus_front_floor_$tag [expr {$code - [dict get $result front_floor]}]
    }
    if {$mode eq "model"} {
        figure coarse_code_min [tcl::mathfunc::min {*}$codes] "line bench, least code from 3.0 to 4.0 GHz"
        figure coarse_code_max [tcl::mathfunc::max {*}$codes] "line bench, greatest code from 3.0 to 4.0 GHz"
    }

    # OUTPUT PATH: UNIT, STEP, SPAN AND THE FINE CODE A FRESH PASS NEEDS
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
    set needs {}
    foreach freq $frequencies code $codes {
        set tag [string map {. g} [format %.1f [expr {$freq / 1e9}]]]
        set period_ps [expr {1e12 / $freq}]
        set need [expr {($period_ps - $dfix - $code * $u) / $s}]
        lappend needs $need
        figure fine_need_$tag [format %.2f $need] "fine code a fresh pass needs (output path model from this corner's runs)"
    }
    figure fine_need_min [format %.2f [tcl::mathfunc::min {*}$needs]]
    figure fine_need_max [format %.2f [tcl::mathfunc::max {*}$needs]]

    if {$mode eq "model"} {
        quadrature_figures $setup $nf
        noise_figures $setup $c4 [lindex $needs end]
        relock_figures $setup
        uplevel #0 [list source [file join $bench::root tcl mismatch.tcl]]
        mismatch::bench_figures $setup
        return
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
    settled_run $setup $c $f $nf $u $s $dfix $settle [expr {$mode eq "loop"}]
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

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    bench::main $argv
}
