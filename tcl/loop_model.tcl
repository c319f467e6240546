namespace eval bench {
    # Model parameters that take a measured figure, as figure name and parameter name
    variable model_names {
        period_ps period  u_ps unit  s_ps fine_step  nf nf  d_fix_ps d_fix  d_rep_ps d_rep
        d_samp_ps d_samp  offset_ps offset  noise_ps noise  pass_latency exit_latency
        code_latency code_latency  q_fixed_ps q_fixed  q_unit_ps q_unit  q_step_ps q_step
        q_trim_overhead_ps trim_overhead
    }

    # Offset sweeps: error of the first cycle (from the flip for the fine ones), step a cycle
    # and cycles
    variable coarse_sweep {-6e-12 1e-12 14}
    variable fine_sweep {1.1e-12 0.1e-12 23}

    # Line noise of the model's cold lock. Bench model does not run the jitter estimate (bench
    # noise does, at ss only), so the slow corner's estimate bounds every corner. 0.63 ps rms is
    # its figure with the old receiver (0.59 ps in the sign-off run on 56b72f2; tt 0.48 and ff
    # 0.32 ps by hand)
    variable line_noise_bound 0.63
}

# CPU seconds of one deck, as /usr/bin/time wrote them into its log (sim::analysis_time)
proc bench::deck_cpu {dir deck} {
    return [sim::analysis_time [file join $dir [file rootname $deck].log]]
}

# LOOP OFFSET AT THE DETECTOR
# One run of the offset deck. The tree side's latch is set first at tset, and the error grows
# by slide a cycle. Returns the figures of smd.offset and the run's CPU seconds.
proc bench::offset_run {setup name tset slide cycles probe} {
    set freq 4.0e9
    set period [expr {1.0 / $freq}]
    set tstop [expr {$tset + ($cycles + 3) * $period}]
    set dir [file join [dict get $setup dir] $name]
    deck $setup offset.sp $name [list freq $freq tset $tset slide $slide tstop $tstop]
    set arguments [list [file join $dir offset.dat] --vdd [dict get $setup vdd] \
        --period $period --after [expr {$tset + 2 * $period}]]
    if {$probe} { lappend arguments --probe }
    set result [measure smd.offset {*}$arguments]
    dict set result cpu_s [deck_cpu $dir offset.cir]
    return $result
}

# Set time that puts the error of the first measured cycle at start, from a probe's error.
proc bench::offset_tset {probe_tset probe_error start slide} {
    return [expr {$probe_tset + $start - $probe_error - 2 * $slide}]
}

# One sweep, moved along by its own span until it holds the flip
proc bench::offset_sweep {setup name probe start slide cycles} {
    lassign $probe probe_tset probe_error
    set span [expr {abs($slide) * ($cycles - 2)}]
    set cpu 0.0
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set tset [offset_tset $probe_tset $probe_error $start $slide]
        set code [catch {offset_run $setup $name$attempt $tset $slide $cycles 0} result]
        set cpu [expr {$cpu + [deck_cpu [file join [dict get $setup dir] $name$attempt] offset.cir]}]
        if {!$code} {
            dict set result cpu_s $cpu
            return $result
        }
        if {![regexp {every decision is (early|late)} $result -> side]} { error $result }
        set start [expr {$side eq "early" ? $start + $span : $start - $span}]
    }
    error "loop offset: no flip within four sweeps ($result)"
}

# Error at which the main detector's decision flips: a probe at a fixed phase, a coarse sweep
# and two fine sweeps through the flip, one with the error rising and one with it falling.
# The detector leans towards its previous decision, so the two fine sweeps differ, and the
# loop offset is taken halfway between them.
proc bench::loop_offset {setup} {
    variable coarse_sweep
    variable fine_sweep
    set period 250e-12
    set result [offset_run $setup offset-probe $period 0 2 1]
    set probe [list $period [expr {[sim::need $result error_min_ps "offset probe"] * 1e-12}]]
    set cpu [dict get $result cpu_s]

    lassign $coarse_sweep start slide cycles
    set coarse [offset_sweep $setup offset-coarse $probe $start $slide $cycles]
    set flip [expr {[dict get $coarse offset_ps] * 1e-12}]
    lassign $fine_sweep from slide cycles
    set rising [offset_sweep $setup offset-rising $probe [expr {$flip - $from}] $slide $cycles]
    set falling [offset_sweep $setup offset-falling $probe [expr {$flip + $from}] -$slide $cycles]

    set result $rising
    foreach name {offset_ps pin_offset_ps} {
        dict set result $name [expr {([dict get $rising $name] + [dict get $falling $name]) / 2}]
    }
    dict set result offset_resolution_ps [expr {max([dict get $rising offset_resolution_ps], \
        [dict get $falling offset_resolution_ps])}]
    dict set result from_early_ps [dict get $rising offset_ps]
    dict set result from_late_ps [dict get $falling offset_ps]
    dict set result reversals [expr {max([dict get $rising reversals], [dict get $falling reversals])}]
    dict set result cpu_s [expr {$cpu + [dict get $coarse cpu_s] + [dict get $rising cpu_s] \
        + [dict get $falling cpu_s]}]
    return $result
}

proc bench::offset_figures {setup} {
    set run [loop_offset $setup]
    set step [format %.2f [expr {[lindex $bench::fine_sweep 1] * 1e12}]]
    set source "offset bench: both receivers with their loads into the main detector, the tree end\
        from the tree cell sliding $step ps a cycle; error fbin less ckin at mid-swing, as in the\
        loop run"
    figure loop_offset_ps [format %.3f [dict get $run offset_ps]] \
        "$source; halfway between the flips with the error rising and falling"
    figure loop_offset_resolution_ps [format %.3f [dict get $run offset_resolution_ps]] $source
    figure loop_offset_from_early_ps [format %.3f [dict get $run from_early_ps]] \
        "$source; error rising, the detector's previous decisions early"
    figure loop_offset_from_late_ps [format %.3f [dict get $run from_late_ps]] \
        "$source; error falling, the detector's previous decisions late"
    figure loop_offset_reversals [dict get $run reversals] "$source; decision changes in either sweep"
    figure detector_pin_offset_ps [format %.3f [dict get $run pin_offset_ps]] \
        "offset bench, ckfb less ck_r at mid-swing where the decision flips"
    foreach name {rx_reference_ps rx_feedback_ps} {
        figure offset_$name [format %.3f [dict get $run $name]] "offset bench, pin to pin at mid-swing"
    }
    foreach name {ckin_rise_ps fbin_rise_ps ckr_rise_ps ckfb_rise_ps} {
        figure offset_$name [format %.3f [dict get $run $name]] "offset bench, 20 to 80 %"
    }
    figure offset_cpu_s [format %.1f [dict get $run cpu_s]] "offset bench, probe and three sweeps"
    return [dict get $run offset_ps]
}

# STANDBY EXIT AND CODE LOAD LATENCIES
# The rtm deck cut to the standby exits and code loads; bench lines runs the whole deck.
proc bench::rtm_latencies {setup} {
    set values [deck $setup rtm_latency.sp rtm {}]
    figure rtm_cpu_s [format %.1f [deck_cpu [file join [dict get $setup dir] rtm] rtm_latency.sp]] \
        "rtm latency bench"
    set misses [sim::need $values rtm_fail "rtm latency bench"]
    if {$misses != 0} { error "rtm latency bench missed $misses of its checks" }
    set result [dict create]
    foreach name {stby_to_pass_cycles_min stby_to_pass_cycles_max code_latency_cycles} {
        dict set result $name [sim::need $values $name "rtm latency bench"]
    }
    return $result
}

# PHASE-DOMAIN MODEL
# Pass cycles of the model for a stby to pass latency from low to high cycles. The model's pass
# cycle counts reference edges from the stby edge, and the pass pulse leaves about half a cycle
# after pass rises, so it lies within half a cycle of the latency that rtm measures. Every whole
# cycle in that band is run and the worst result is kept.
proc bench::pass_cycles {low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low > $high} {
        error "stby to pass latency '$low' to '$high' is no range of cycles"
    }
    set cycles {}
    for {set n [expr {int(ceil($low - 0.5))}]} {$n <= int(floor($high + 0.5))} {incr n} {
        lappend cycles $n
    }
    return $cycles
}

# The output path runs time the tree end at the feedback receiver's output (ck_r to ckfb),
# while the model's error and the loop offset are read at the pins (fbin less ckin), so the
# model's fixed path is the path run's less the feedback receiver's excess over the reference
# receiver, as the offset bench measures them with their real input edges.
proc bench::pin_path {d_fix} {
    variable figures
    set reference [sim::need $figures offset_rx_reference_ps "receiver delays"]
    set feedback [sim::need $figures offset_rx_feedback_ps "receiver delays"]
    set pin [format %.3f [expr {$d_fix - ($feedback - $reference)}]]
    figure model_d_fix_ps $pin "output path at c = 0, f = 0 referred to the pins: d_fix_ps less\
        the feedback receiver's excess over the reference receiver (offset bench)"
    return $pin
}

# The model's detector offset is added to the error before the decision, and the loop settles
# where the decision flips, so it is the loop offset with its sign turned.
proc bench::model_offset {loop_offset} {
    return [format %.3f [expr {-$loop_offset}]]
}

# Largest magnitude of one figure over several model runs
proc bench::worst_of {results name} {
    if {![llength $results]} { error "no model run for $name" }
    set worst 0.0
    foreach values $results {
        if {![dict exists $values $name]} { error "model run printed no $name" }
        set value [dict get $values $name]
        if {![string is double -strict $value]} { error "model run printed $name = '$value'" }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc bench::model_fields {} {
    variable python
    variable root
    set here [pwd]
    cd $root
    set code [catch {exec $python -c "import dataclasses, smd.model as m; print(*(f.name for f in dataclasses.fields(m.Params)))" 2>@1} text]
    cd $here
    if {$code} { error "reading the model's parameters failed: $text" }
    return $text
}

proc bench::write_params {path params} {
    set f [open $path w]
    dict for {name value} $params { puts $f "$name = $value" }
    close $f
    return $path
}

# The model with the parameters in the given file; every figure it prints
proc bench::run_model {run path} {
    return [measure smd.model $run --params $path]
}

# Delay of the samplers' decision after the sampling edge that gives every loaded code from
# its front position there, over the measure passes given as position and code pairs.
# Returns the delay and the misfit, both in ps. The samplers decide a few ps after sck, so
# a code can be one above the floor of the position at sck, and each pass bounds the delay
# from both sides. Where the bounds overlap, the least delay is taken: it keeps the model's
# replica as long as the transistors allow, which is the cautious side for a pass that
# finds the line empty, and one femtosecond more keeps the model's floor on the code after
# the replica delay is rounded. Where they do not, the misfit is the gap between the
# tightest bounds and the delay sits in its middle, which misses each of those two passes by
# half the misfit.
proc bench::decision_delay {u args} {
    if {[llength $args] == 0 || [llength $args] % 2} {
        error "decision delay: give position and code pairs"
    }
    foreach value [concat [list $u] $args] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "decision delay: '$value' is no number"
        }
    }
    if {!($u > 0)} { error "decision delay: unit $u is not positive" }
    set low -Inf
    set high Inf
    foreach {position code} $args {
        set floor [expr {int(floor($position))}]
        if {$code != $floor && $code != $floor + 1} {
            error "decision delay: code $code is neither the floor of the front position $position nor one above"
        }
        set low [expr {max($low, ($code - $position) * $u)}]
        set high [expr {min($high, ($code + 1 - $position) * $u)}]
    }
    set low [expr {max($low, 0.0)}]
    if {$low + 1e-3 < $high} {
        return [list [format %.4f [expr {$low + 1e-3}]] 0.0000]
    }
    return [list [format %.4f [expr {($low + $high) / 2}]] [format %.4f [expr {max(0.0, $low - $high)}]]]
}

# Relock and cold lock in the model with this corner's figures; returns the parameter
# files, one for each exit latency
# offset is the offset bench's detector offset (ps) and rtm the rtm latency bench's figures.
proc bench::relock_figures {setup offset rtm} {
    variable figures
    variable model_names
    set fields [model_fields]
    set measured [dict create period_ps 250.0 noise_ps 0]
    foreach name {u_ps s_ps nf d_fix_ps} {
        dict set measured $name [sim::need $figures $name "model parameters"]
    }
    set position [sim::need $figures front_position_4g0 "model parameters"]
    dict set measured d_rep_ps [format %.3f [expr {250.0 - $position * [dict get $measured u_ps]}]]
    set passes {}
    set tags {}
    foreach tag {3g0 3g5 3g7 4g0} {
        if {![dict exists $figures code_$tag]} continue
        lappend passes [sim::need $figures front_position_$tag "model parameters"] \
            [dict get $figures code_$tag]
        lappend tags [string map {g .} $tag]
    }
    lassign [decision_delay [dict get $measured u_ps] {*}$passes] delay misfit
    dict set measured d_samp_ps $delay
    set where "the loaded code from its front position at [join $tags {, }] GHz"
    if {[llength $tags] == 1} {
        figure model_decision_delay_ps $delay "least sampler decision delay after sck that gives $where"
    } else {
        figure model_decision_delay_misfit_ps $misfit \
            "gap between the tightest bounds of the line runs on the decision delay, 0 where one delay fits them all"
        figure model_decision_delay_ps $delay "sampler decision delay after sck that gives $where:\
            the least that fits every run, or the middle of the gap where none does"
    }

    dict set measured offset_ps [model_offset $offset]
    dict set measured d_fix_ps [pin_path [dict get $measured d_fix_ps]]

    set low [dict get $rtm stby_to_pass_cycles_min]
    set high [dict get $rtm stby_to_pass_cycles_max]
    figure stby_to_pass_cycles_min $low "rtm latency bench"
    figure stby_to_pass_cycles_max $high "rtm latency bench"
    set latencies [pass_cycles $low $high]
    set code_cycles [dict get $rtm code_latency_cycles]
    if {abs($code_cycles - round($code_cycles)) > 1e-6} {
        error "rtm bench: code latency $code_cycles is not a whole number of cycles"
    }
    dict set measured code_latency [expr {int(round($code_cycles))}]
    figure code_latency_cycles [dict get $measured code_latency] \
        "rtm latency bench, ckdiv edge of an upd toggle to the first pulse with the new codes"
    set code_source "code latency [dict get $measured code_latency] cycles from the rtm latency bench"

    foreach name {q_fixed_ps q_unit_ps q_step_ps q_trim_overhead_ps} {
        dict set measured $name [sim::need $figures $name "model parameters"]
    }
    set quad_source "quadrature section from its first pass, trim overhead where the trim vote reverses"

    set params [dict create]
    dict for {name value} $measured {
        set field [dict get $model_names $name]
        if {$field ni $fields} { error "the model has no parameter '$field' for $name" }
        dict set params $field $value
    }
    if {[dict get $model_names pass_latency] ni $fields} {
        error "the model has no parameter '[dict get $model_names pass_latency]' for the pass latency"
    }

    set dir [file join [dict get $setup dir] model]
    file mkdir $dir
    set results {}
    set files {}
    foreach latency $latencies {
        dict set params [dict get $model_names pass_latency] $latency
        set path [write_params [file join $dir params-pass$latency.txt] $params]
        lappend files $path
        lappend results [run_model relock $path]
    }
    set worst8 [worst_of $results relock_error_cycle8_units]
    set worst350 [worst_of $results relock_error_cycle350_steps]

    # cold lock with the output edge's random jitter
    set line_noise $bench::line_noise_bound
    set noise_source "line noise $line_noise ps rms, the bound kept in loop_model.tcl\
        (line_noise_bound): the slow corner's jitter estimate, which this bench does not run"
    figure model_line_noise_ps $line_noise $noise_source
    set noisy [dict merge $params [dict create line_noise $line_noise]]
    set cold [run_model cold [write_params [file join $dir params-noise.txt] $noisy]]

    set used [list]
    dict for {name value} $params {
        if {$name ne [dict get $model_names pass_latency]} { lappend used "$name $value" }
    }
    set source "[join $used {, }]; detector offset from the offset bench; pass cycle\
        [join $latencies { and }] from the rtm bench's stby to pass latency; $code_source;\
        $quad_source"
    set sweep "worst over drift -2.5 to 2.5 units, entry f 0, 8 and 16, every ckdiv phase"
    set relock_source "model, noiseless, so that the row judges the systematic error; $source; $sweep"
    figure relock_error_cycle8_units [format %.4f $worst8] $relock_source
    figure relock_error_cycle350_steps [format %.4f $worst350] $relock_source
    figure cold_lock_cycles [sim::need $cold cold_lock_cycles "model cold lock"] \
        "model with $noise_source, seed 1; $source; from reset"
    return [dict create params $files]
}
