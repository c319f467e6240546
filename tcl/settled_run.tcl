# SETTLED RUN ON TRANSISTORS
# The closed loop from codes about 10 ps off lock for the cycles that the model from the same
# start needs to settle, plus one vote. Bench loop splits it into two halves run side by
# side: the first from the preset, the second from the state that the model's votes give the
# logic at the split. The first half must end in exactly that state, so the split comes at
# the dither entry or at the first vote that the model takes less than 0.4 ps from the flip,
# or before either where that shortens the longer half.

namespace eval bench {
    variable replay_top smd_ctrl_replay
}

# Model parameters of the settled run from this bench's figures and the offset bench's
# detector offset (ps)
proc bench::settled_params {setup u s nf dfix detector_offset} {
    set offset [model_offset $detector_offset]
    set d_model [pin_path $dfix]
    return [write_params [file join [dict get $setup dir] settled_params.txt] [dict create \
        period 250.0 unit [format %.4f $u] fine_step [format %.4f $s] nf $nf \
        d_fix [format %.3f $d_model] offset $offset]]
}

# State of the logic after the first split votes of the model, as a one-line file
proc bench::replay_state {dir c f nf qoff votes split} {
    variable root
    variable replay_top
    file mkdir $dir
    set top $replay_top
    set vvp [file join $dir replay.vvp]
    exec iverilog -g2012 -s $top -P $top.PRESET_C=$c -P $top.PRESET_F=$f -P $top.NF=$nf \
        -P $top.Q_OFF=$qoff -P $top.VOTES=\"[file normalize $votes]\" \
        -P $top.TRACE=\"[file normalize [file join $dir replay_trace.txt]]\" -o $vvp \
        [file join $root rtl smd_ctrl.sv] [file join $root sim smd_ctrl_cosim.sv] \
        [file join $root sim smd_ctrl_replay.sv]
    exec vvp -n $vvp > [file join $dir replay.log] 2>@1
    set in [open [file join $dir replay_trace.txt]]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] < $split} {
        error "replay of the model's votes wrote [llength $lines] state lines, not $split"
    }
    set state [file join $dir state.txt]
    set out [open $state w]
    puts $out [lindex $lines [expr {$split - 1}]]
    close $out
    return $state
}

# One half as a job of the bench (bench::spawn), started in the background
proc bench::start_half {setup c f nf cycles name step state} {
    return [spawn $setup $name "bench::loop_transistor \$setup 4.0e9 $c $f $nf $bench::q_off\
        $cycles $name [list $step] [list $state]"]
}

# The run in two halves side by side. The first runs from the preset through the model's
# split votes, to its state line after the last of them and the two cycles of overlap; the
# second from the model's state after them to the end. The model's plan gives the split and
# both halves' lengths: the split comes at the dither entry, or earlier where that makes the
# longer half shorter. The second half's logic, like the first's, does not see its first
# ckdiv edge (smd_ctrl_cosim, held first edge), so the second half starts second_lead cycles
# into the first, one ckdiv period before the first half's edge split, and its first vote
# falls on that edge. Returns 1 when both kept one tree-end
# edge a cycle and the first corrected the right way, and adds the split's arguments to the
# comparison.
proc bench::split_run {setup c f nf split halves votes step source compare_var} {
    upvar $compare_var compare
    lassign $halves second_lead first_cycles second_cycles
    set dir [dict get $setup dir]
    set state [replay_state [file join $dir replay] $c $f $nf $bench::q_off $votes $split]
    set in [open $state]
    set fields [regexp -all -inline {\S+} [read $in]]
    close $in
    lassign [lrange $fields 1 2] c2 f2
    file mkdir [file join $dir half2]
    file copy -force $state [file join $dir half2 state.txt]

    set jobs [list [start_half $setup $c $f $nf $first_cycles half1 $step ""] \
        [start_half $setup $c2 $f2 $nf $second_cycles half2 $step state.txt]]
    set runs [dict create]
    foreach job $jobs { dict set runs [lindex $job 0] [collect $job] }

    set first [dict get $runs half1]
    set second [dict get $runs half2]
    set corrects [transistor_figures $first "$source; first half, $first_cycles cycles" \
        {miscounts error_start_ps code_move_steps first_code_change_cycle cpu_s sim_ns} 0]
    foreach name {miscounts cpu_s sim_ns} {
        figure transistor_half2_$name [dict get $second $name] \
            "second half, $second_cycles cycles from the model's state after vote $split, codes ($c2, $f2),\
            started $second_lead cycles into the first"
    }
    figure power_mw [dict get $second power_mw] "$source; second half, in the dither, core supply\
        averaged over the last cycles"
    figure split_vote $split "model, votes in the first half: to the dither entry, or to the\
        first vote within 0.4 ps of the flip"
    figure transistor_halves_cpu_s \
        [format %.1f [expr {[dict get $first cpu_s] + [dict get $second cpu_s]}]] "both halves"

    lappend compare --trace [file join $dir half1 loop_trace.txt] \
        --second [file join $dir half2 loop_trace.txt] --split $split \
        --data [file join $dir half1 loop.dat] [file join $dir half2 loop.dat] \
        --states [file join $dir half1 logic_trace.txt] [file join $dir half2 state.txt] \
        --vdd [dict get $setup vdd] --joined [file join $dir loop_trace.txt]
    return [expr {$corrects && [dict get $second miscounts] == 0}]
}

proc bench::settled_run {setup c f nf u s dfix detector_offset settle split} {
    variable root
    set mode [dict get $setup mode]
    set dir [dict get $setup dir]
    set params [settled_params $setup $u $s $nf $dfix $detector_offset]

    # MODEL OF THE RUN
    # Its own settling plus one vote, on the deck's cycles
    set votes [file join $dir model_votes.txt]
    set plan [measure smd.settled plan --params $params --c $c --f $f --q-off $bench::q_off \
        --votes $votes --deck-lead $bench::deck_lead]
    set cycles [sim::need $plan model_deck_cycles "model of the settled run"]
    if {$mode eq "loop-full"} { set cycles [dict get $setup cycles] }
    set step [loop_step $setup]
    set source "transistor loop run, $cycles reference cycles from preset codes ($c, $f),\
        time step [dict get $step tmax]"
    set compare [list --params $params --c $c --f $f --q-off $bench::q_off \
        --deck-lead $bench::deck_lead]

    if {!$split} {
        set run [loop_transistor $setup 4.0e9 $c $f $nf $bench::q_off $cycles $mode $step]
        set corrects [transistor_figures $run $source \
            {miscounts error_start_ps code_move_steps first_code_change_cycle cpu_s sim_ns}]
        lappend compare --trace [file join $dir $mode loop_trace.txt]
    } else {
        set votes_in [sim::need $plan model_split_vote "model of the settled run"]
        figure model_entry_vote [sim::need $plan model_entry_vote "model of the settled run"] \
            "model, votes up to the one that loads the dither entry's code"
        figure model_split_margin_ps [sim::need $plan model_split_margin_ps "model of the settled run"] \
            "model, least distance of a first-half vote from the detector's flip (at least 0.4 ps)"
        set halves {}
        foreach name {model_second_lead model_first_half_cycles model_second_half_cycles} {
            lappend halves [sim::need $plan $name "model of the settled run"]
        }
        set corrects [split_run $setup $c $f $nf $votes_in $halves $votes $step $source compare]
    }

    # SETTLING AGAINST THE MODEL
    # A split run whose halves do not join fails the settled rows, which then print nothing,
    # and leaves the lock figure to the fallback's count and sign.
    set held [expr {[dict get $settle lock_held] && $corrects}]
    if {[catch {measure smd.settled compare {*}$compare} compared]} {
        puts "# [string map [list \n { }] $compared]"
        puts "# the halves of the settled run do not join, so static_phase_error_ps,\
            model_settle_error_pct and model_code_error_pct are not printed"
        figure lock_held $held "two-run fallback: behavioural settling run to the lock flag, and the\
            transistor run's count and correction sign"
        return
    }
    set model_source "model, noiseless, from the same preset codes with this bench's u, s, NF,\
        d_fix and loop offset; settling counted from the first code change"
    foreach name {settle_cycles dither_low dither_high dwell_low dwell_high error_low_ps
        error_high_ps final_code code_move_steps} {
        figure model_$name [sim::need $compared model_$name "model of the settled run"] $model_source
    }
    if {$split} {
        foreach name {split_ckdiv_misalignment_ps split_overlap_error_difference_ps} {
            figure $name [sim::need $compared $name "split run"] \
                "halves of the settled run where they overlap"
        }
        foreach name {split_trim_match split_trim_offset_end split_trim_offset_start} {
            figure $name [sim::need $compared $name "split run"] \
                "quadrature trim at the split, first half's end and second half's start (not checked)"
        }
    }
    set settled [sim::need $compared settled "settled run"]
    foreach name {settled settle_cycles dither_low dither_high dwell_low dwell_high error_low_ps
        error_high_ps static_phase_error_signed_ps final_code code_move_steps} {
        figure settled_$name [sim::need $compared $name "settled run"] $source
    }
    if {$settled} {
        figure static_phase_error_ps [dict get $compared static_phase_error_ps] \
            "$source; mean error over the final dither span, each code weighted by its dwell"
        foreach name {model_settle_error_pct model_code_error_pct} {
            figure $name [sim::need $compared $name "model against transistors"] \
                "model against the settled transistor run, relative to the transistor figure"
        }
    } else {
        puts "# the transistor run did not settle within $cycles cycles, so static_phase_error_ps,\
            model_settle_error_pct and model_code_error_pct are not printed"
    }
    figure lock_held $held "two-run fallback: behavioural settling run to the lock flag, and the\
        transistor run's count and correction sign"
}
