namespace eval bench {}

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable charge 10e-18      ;# one kick, C
    variable kick_width 2e-12   ;# triangle, base width
    variable warmup 3           ;# periods before the probed edge and the first kick
    variable biases 3           ;# noise bias points along each edge

    # One kick at each node's mid-swing crossing, whose sensitivity then stands for the whole
    # edge; "bias" kicks at every bias point instead, three times the run, to check that.
    variable kick_at mid

    # Device noise is integrated far above the 2 GHz edge of the band: a 4 GHz edge stream
    # samples the noise once a period, so every faster component folds into the band.
    variable spectrum {1e6 1e13 8}
    variable band_low 1e6

    # Corners at which bench noise runs the estimate. The row is judged at ss only, and the
    # two copies of the path cost about 3 CPU-minutes a corner.
    variable corners {ss}
}

# NETLIST READING
# Subcircuits of one or more files: name -> {ports {...} elements {{token ...} ...}}
proc noise::read_subckts {paths} {
    set defs [dict create]
    foreach path $paths {
        set f [open $path]
        set lines [split [read $f] \n]
        close $f
        set joined {}
        foreach line $lines {
            set line [string trim [lindex [split $line \$] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+" && [llength $joined]} {
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            } else {
                lappend joined $line
            }
        }
        set name ""
        foreach line $joined {
            set tokens [regexp -all -inline {\S+} [string tolower $line]]
            switch -glob -- [lindex $tokens 0] {
                .subckt {
                    set name [lindex $tokens 1]
                    set ports [lrange $tokens 2 end]
                    set elements {}
                }
                .ends {
                    if {$name ne ""} {
                        dict set defs $name [dict create ports $ports elements $elements]
                    }
                    set name ""
                }
                .* {}
                default {
                    if {$name ne ""} { lappend elements $tokens }
                }
            }
        }
    }
    return $defs
}

proc noise::element {defs cell name} {
    foreach tokens [dict get $defs $cell elements] {
        if {[lindex $tokens 0] eq $name} { return $tokens }
    }
    error "no element '$name' in subcircuit $cell"
}

# Cell of an instance path below npath, and the npath name of each of its ports
proc noise::resolve {defs path} {
    set cell npath
    set map [dict create]
    foreach port [dict get $defs npath ports] { dict set map $port $port }
    set prefix ""
    foreach name [split $path .] {
        set tokens [element $defs $cell $name]
        set sub [lindex $tokens end]
        if {![dict exists $defs $sub]} { error "no subcircuit '$sub' for $path" }
        set nets [lrange $tokens 1 end-1]
        set next [dict create]
        foreach port [dict get $defs $sub ports] net $nets {
            if {[dict exists $map $net]} {
                dict set next $port [dict get $map $net]
            } else {
                dict set next $port $prefix$net
            }
        }
        set map $next
        set cell $sub
        append prefix $name.
    }
    return [list $cell $map $prefix]
}

# npath name of a node local to the cell at path
proc noise::npath_name {map prefix local} {
    if {[dict exists $map $local]} { return [dict get $map $local] }
    return $prefix$local
}

proc noise::is_rail {name} { return [expr {$name in {vdd vddt vss 0}}] }

# STAGE DEVICES
# Devices whose channel joins the node to a rail, directly or through inner stack nodes. The
# node and every gate are held at the edge's voltages, and the inner stack nodes are left
# free. Switched loads in instances below the cell carry no current to a rail and are left out.
proc noise::stage {defs path local} {
    lassign [resolve $defs $path] cell map prefix
    set devices {}
    foreach tokens [dict get $defs $cell elements] {
        if {[string index [lindex $tokens 0] 0] eq "n"} { lappend devices $tokens }
    }
    set node [npath_name $map $prefix $local]
    set free {}
    set frontier [list $local]
    set kept {}
    while {[llength $frontier]} {
        set here [lindex $frontier 0]
        set frontier [lrange $frontier 1 end]
        foreach tokens $devices {
            lassign $tokens name d g s b
            if {$name in [dict keys $kept]} continue
            if {$d ne $here && $s ne $here} continue
            dict set kept $name $tokens
            set other [expr {$d eq $here ? $s : $d}]
            set global [npath_name $map $prefix $other]
            if {$other eq $local || [is_rail $global] || $other in $free} continue
            if {![dict exists $map $other]} {
                lappend free $other
                lappend frontier $other
            }
        }
    }
    if {![dict size $kept]} { error "no device drives $local in $path" }

    set result {}
    set held {}
    dict for {name tokens} $kept {
        lassign $tokens name d g s b model
        set nfin ""
        foreach token [lrange $tokens 6 end] {
            if {[regexp {^nfin=(\d+)$} $token -> nfin]} break
        }
        if {$nfin eq ""} { error "$path.$name has no nfin" }
        set terminals {}
        foreach terminal [list $d $g $s $b] {
            set global [npath_name $map $prefix $terminal]
            if {$terminal eq $local} {
                lappend terminals {node}
            } elseif {[is_rail $global]} {
                lappend terminals [list rail $global]
            } elseif {$terminal in $free} {
                lappend terminals [list free $terminal]
            } else {
                lappend terminals [list held $global]
                if {$global ni $held} { lappend held $global }
            }
        }
        lappend result [list $name $model $nfin $terminals]
    }
    return [list $node $result $held]
}

# PATH NODES
# Nodes along the rising edge that makes the tree end, as label, group, instance, local node
# and count. The mirror line's middle units are alike, so one stands for all of them.
proc noise::chain {code} {
    if {$code < 2} { error "noise estimate needs a coarse code of at least 2, not $code" }
    set middle [expr {$code / 2}]
    set nodes {
        rx_n1 receiver xrx n1 1
        ck_r receiver xrx out 1
        pgen_ckb pgen xpg ckb 1
        pgen_ckt pgen xpg ckt 1
        pgen_p0b pgen xpg p0b 1
        p0 pgen xpg p0 1
    }
    lappend nodes entry_eb mirror xrl.xu$code eb 1
    lappend nodes entry_tap mirror xrl.xu$code tap 1
    lappend nodes entry_zb mirror xrl.xu$code zbout 1
    lappend nodes unit_tap mirror xrl.xu$middle tap [expr {$code - 1}]
    lappend nodes unit_zb mirror xrl.xu$middle zbout [expr {$code - 1}]
    lappend nodes last_tap mirror xrl.xu0 tap 1
    lappend nodes mout mirror xrl.xu0 zbout 1
    lappend nodes {*}{
        fine_x fine xfs x 1
        fine_y fine xfs y 1
        pm fine xfs out 1
        srl_sb latch xsr sb 1
        srl_qa latch xsr qa 1
        srl_qb latch xsr qb 1
        cko latch xsr q 1
        tree_a1 tree xtree a1 1
        tree_b1 tree xtree b1 1
        tree_a2 tree xtree a2 1
        tree_b2 tree xtree b2 1
        tree_a3 tree xtree a3 1
        tree_b3 tree xtree b3 1
        tree_a4 tree xtree a4 1
        fbin tree xtree out 1
    }
    return $nodes
}

# Mirror line of code + 1 units, entered at unit code. The idle units' p inputs are one
# group as wide as all of them, held as pload holds its own.
proc noise::write_line {path code} {
    set idle [expr {31 - $code}]
    set f [open $path w]
    puts $f ".subckt nline p0 on off out vdd vss"
    for {set j $code} {$j >= 0} {incr j -1} {
        set zbin [expr {$j == $code ? "vdd" : "z[expr {$j + 1}]"}]
        set zbout [expr {$j == 0 ? "out" : "z$j"}]
        set en [expr {$j == $code ? "on" : "off"}]
        puts $f "xu$j $zbin p0 $en $zbout t$j vdd vss cunit"
        puts $f "xtl$j t$j vdd vss tapload"
    }
    puts $f "Npi ip p0 vdd vdd pmos_lvt l=20n nfin=$idle    \$ p inputs of the idle units"
    puts $f "Nph ip vss vdd vdd pmos_lvt l=20n nfin=$idle   \$ their enable pmos, on"
    puts $f "Nni ip p0 is vss nmos_lvt l=20n nfin=$idle     \$ p inputs of the idle units"
    puts $f "Cip ip vss {$idle*0.15f*kc}"
    puts $f "Cis is vss {$idle*0.15f*kc}"
    puts $f ".ends nline"
    close $f
    return $path
}

# Saved vector of copy a for an npath node
proc noise::vector {name} {
    switch -- $name {
        fbin { return v(fbina) }
        ck_src { return v(cka) }
        default { return v(xa.$name) }
    }
}

proc noise::vector_name {name} {
    return [string range [vector $name] 2 end-1]
}

# DECKS
proc noise::path_run {setup dir params vectors includes} {
    variable root
    file mkdir $dir
    set f [open [file join $root benches noise_path.sp]]
    set body [string map [list VECTORS [join $vectors { }]] [read $f]]
    close $f
    set path [file join $dir noise_path.sp]
    set f [open $path w]
    puts -nonewline $f $body
    close $f
    sim::run $path $dir [dict get $setup header] [dict get $setup netlist] $params \
        [concat [list [dict get $setup levels]] $includes]
    return [sim::analysis_time [file join $dir noise_path.log]]
}

# One .noise analysis a bias point: the stage's devices with the node and gates held at the
# edge's voltages, and the node's short-circuit noise current read through a CCVS.
proc noise::write_noise_deck {path points vdd} {
    variable spectrum
    lassign $spectrum low high per_decade
    set f [open $path w]
    puts $f "Noise current of each path stage at its bias points"
    puts $f "vdd vdd 0 $vdd"
    set k 0
    foreach point $points {
        lassign $point label devices voltages
        incr k
        puts $f "* $label"
        puts $f "vn$k n$k 0 [dict get $voltages node] ac 1"
        puts $f "h$k o$k 0 vn$k 1"
        set gates {}
        foreach device $devices {
            lassign $device name model nfin terminals
            set nets {}
            foreach terminal $terminals {
                lassign $terminal kind which
                switch -- $kind {
                    node { lappend nets n$k }
                    rail { lappend nets [expr {$which in {vdd vddt} ? "vdd" : "0"}] }
                    free { lappend nets f${k}_$which }
                    held {
                        set net g${k}_[string map {. _} $which]
                        if {$net ni $gates} {
                            lappend gates $net
                            puts $f "v$net $net 0 [dict get $voltages $which]"
                        }
                        lappend nets $net
                    }
                }
            }
            puts $f "N${k}_$name [join $nets { }] $model l=20n nfin=$nfin"
        }
    }
    puts $f ".op"
    puts $f ".control"
    puts $f "run"
    set outputs {}
    for {set i 1} {$i <= $k} {incr i} {
        puts $f "noise v(o$i) vn$i dec $per_decade $low $high"
        lappend outputs noise[expr {2 * $i - 1}].onoise_spectrum
    }
    puts $f "wrdata spectra.dat [join $outputs { }]"
    puts $f "rusage time"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $k
}

# ESTIMATE
proc noise::estimate {setup code fine} {
    variable charge
    variable kick_width
    variable warmup
    variable biases
    variable band_low
    variable spectrum
    set dir [file join [dict get $setup dir] noise]
    file mkdir $dir
    set vdd [dict get $setup vdd]
    set freq 4.0e9
    set period [expr {1.0 / $freq}]
    set line [write_line [file join $dir nline.sp] $code]
    set defs [read_subckts [list [file join $noise::root benches noise_path.sp] $line \
        [dict get $setup netlist]]]

    # stages and the vectors that bias them
    set stages {}
    set vectors {}
    foreach {label group path local count} [chain $code] {
        lassign [stage $defs $path $local] node devices held
        lappend stages [dict create label $label group $group count $count node $node \
            devices $devices held $held]
        foreach name [concat [list $node] $held] {
            if {[vector $name] ni $vectors} { lappend vectors [vector $name] }
        }
    }
    set chain_vectors {}
    foreach stage $stages { lappend chain_vectors [vector [dict get $stage node]] }
    lappend vectors v(fbinb)

    # probe: the edge of each node, made by the input edge after the warm-up
    set start [expr {$period / 2 + $warmup * $period}]
    set params [list freq $freq fine $fine tstop [expr {$start + 2.5 * $period}] \
        tsave [expr {$start - 1.5 * $period}]]
    set cpu_probe [path_run $setup [file join $dir probe] $params $vectors [list $line]]
    set edges [bench::measure smd.jitter edges [file join $dir probe noise_path.dat] \
        --names [join $vectors { }] --chain [join $chain_vectors { }] --quiet v(fbinb) \
        --vdd $vdd --period $period --start $start --biases $biases]
    set names {}
    foreach vector $vectors { lappend names [string range $vector 2 end-1] }

    # kicks: kick k on the edge of input edge warmup + k
    set kicks {}
    set index 0
    foreach stage $stages {
        if {$noise::kick_at eq "mid"} {
            lappend kicks [list $index -1 [sim::need $edges mid_$index "probe edges"]]
        } else {
            for {set j 0} {$j < $biases} {incr j} {
                lappend kicks [list $index $j [sim::need $edges at_${index}_$j "probe edges"]]
            }
        }
        incr index
    }
    set f [open [file join $dir kicks.sp] w]
    set current [expr {2 * $charge / $kick_width}]
    set k 0
    foreach kick $kicks {
        lassign $kick index point instant
        set at [expr {$instant + $k * $period - $kick_width / 2}]
        set node [vector_name [dict get [lindex $stages $index] node]]
        puts $f "ik$k 0 $node pwl(0 0 $at 0 [expr {$at + $kick_width / 2}] $current [expr {$at + $kick_width}] 0)"
        incr k
    }
    close $f
    set count [llength $kicks]
    set tree_end [sim::need $edges mid_[expr {[llength $stages] - 1}] "probe edges"]
    set params [list freq $freq fine $fine tstop [expr {$tree_end + ($count + 1.5) * $period}] \
        tsave [expr {$tree_end - 1.5 * $period}]]
    set cpu_kicks [path_run $setup [file join $dir kicks] $params {v(fbina) v(fbinb)} \
        [list $line [file join $dir kicks.sp]]]
    set arguments [list --names "v(fbina) v(fbinb)" --pair "v(fbina) v(fbinb)" --vdd $vdd \
        --period $period --first $tree_end --count $count]
    if {$noise::kick_at eq "mid"} {
        set rising {}
        for {set index 0} {$index < $count} {incr index} {
            lappend rising [sim::need $edges rising_$index "probe edges"]
        }
        lappend arguments --rising [join $rising { }]
    }
    set shifts [bench::measure smd.jitter shifts [file join $dir kicks noise_path.dat] {*}$arguments]

    # noise at the bias points, and the stage table
    set points {}
    set table [open [file join $dir stages.txt] w]
    puts $table "# label group count share_s, then instant_s and sensitivity_s_per_c of each bias point"
    set sensitivities [dict create]
    set k 0
    foreach kick $kicks {
        lassign $kick index point
        dict set sensitivities $index $point \
            [expr {[sim::need $shifts shift_$k "kick shifts"] / $charge}]
        incr k
    }
    set index 0
    foreach stage $stages {
        set share [sim::need $edges share_$index "probe edges"]
        set pairs {}
        for {set j 0} {$j < $biases} {incr j} {
            set point [expr {$noise::kick_at eq "mid" ? -1 : $j}]
            lappend pairs [sim::need $edges at_${index}_$j "probe edges"] \
                [dict get $sensitivities $index $point]
            set voltages [dict create]
            foreach name [concat [list [dict get $stage node]] [dict get $stage held]] {
                set column [lsearch -exact $names [vector_name $name]]
                set value [sim::need $edges v_${index}_${j}_$column "probe voltages"]
                dict set voltages [expr {$name eq [dict get $stage node] ? "node" : $name}] $value
            }
            lappend points [list "[dict get $stage label] bias $j" [dict get $stage devices] $voltages]
        }
        puts $table "[dict get $stage label] [dict get $stage group] [dict get $stage count]\
            $share [join $pairs { }]"
        incr index
    }
    close $table
    set noise_dir [file join $dir spectra]
    file mkdir $noise_dir
    set body [file join $noise_dir stages_body.sp]
    write_noise_deck $body $points $vdd
    sim::run $body $noise_dir [dict get $setup header] [dict get $setup netlist]
    set cpu_noise [sim::analysis_time [file join $noise_dir stages_body.log]]

    set result [bench::measure smd.jitter combine [file join $dir stages.txt] \
        [file join $noise_dir spectra.dat] --low $band_low --high [lindex $spectrum 1] \
        --data [file join $dir noise_by_stage.txt]]
    dict set result cpu_s [format %.1f [expr {$cpu_probe + $cpu_kicks + $cpu_noise}]]
    dict set result kicks $count
    dict set result quiet_shift_fs [format %.3f [expr {[dict get $shifts quiet_shift_max] * 1e15}]]
    return $result
}

# FIGURES
proc bench::noise_figures {setup code fine} {
    set corner [dict get $setup corner]
    if {$corner ni $noise::corners} {
        puts "# random jitter: estimated at [join $noise::corners { and }] only, where its row is judged; not run at $corner"
        return
    }
    set fine [expr {max(0, min(16, int(round($fine))))}]
    set result [noise::estimate $setup $code $fine]
    set source "estimate, not a noise simulation: ngspice devices are silent in transient, so\
        each node's sensitivity comes from one of [dict get $result kicks] charge kicks of\
        [expr {$noise::charge * 1e18}] aC at its mid-swing crossing, on one copy of the path\
        (c = $code, f = $fine, 4 GHz) against a quiet copy, and its noise current from .noise\
        at $noise::biases bias points along its edge (thermal and flicker, 1 MHz up, folded\
        into the band by the 4 GHz edge rate); nodes summed in power; rising tree-end edge"
    figure random_jitter_ps [dict get $result random_jitter_ps] $source
    foreach name [lsort [dict keys $result]] {
        if {[regexp {^jitter_(.*)_ps$} $name -> group]} {
            figure $name [dict get $result $name] "random jitter estimate, $group nodes only"
        } elseif {[regexp {^random_jitter_(.*)_ps$} $name -> part]} {
            figure $name [dict get $result $name] "random jitter estimate, $part noise only"
        }
    }
    figure noise_quiet_shift_fs [dict get $result quiet_shift_fs] "largest twin difference of an unkicked edge"
    figure noise_cpu_s [dict get $result cpu_s] "probe, kick and .noise runs"
}
