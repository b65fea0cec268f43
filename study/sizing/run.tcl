set study [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $study]]
source [file join $root scripts numbers.tcl]
source [file join $root scripts corners.tcl]
source [file join $root benches judge.tcl]
source [file join $root scripts bench.tcl]

# circuits under test
# The paper's arrangement drives its pins from the first stages, so its probes read lat_b on X_N and lat_nb
# on X.
set cells {
    lsconv_x1 {
        netlist lsconv_x1.spice subckt lsconv_x1 pins {a x vddh vddl 0} outputs {x}
        probes {lat xdut.lat lat_n xdut.lat_n lat_b xdut.lat_b lat_nb xdut.lat_nb}
    }
    lslc_x1 {
        netlist lslc_x1.spice subckt lslc_x1 pins {a x x_n vddh vddl 0} outputs {x x_n}
        probes {lat xdut.lat lat_n xdut.lat_n lat_b xdut.lat_b lat_nb xdut.lat_nb pu xdut.pu pu_n xdut.pu_n}
    }
    lslc_paper {
        netlist lslc_paper.spice subckt lslc_paper pins {a x x_n vddh vddl 0} outputs {x x_n}
        probes {lat xdut.lat lat_n xdut.lat_n lat_b x_n lat_nb x pu xdut.pu pu_n xdut.pu_n}
    }
    levelup {
        subckt sg13g2_LevelUp pins {vddl vddh 0 a x} outputs {x} probes {}
    }
}

# sizes from stage choose, in um
set chosen {
    lsconv_x1 {wp 0.3 lp 0.5}
    lslc_x1 {wf 6.4 wm 1.6 lw 2 feedback 1 wbn 0.3 wbp 0.6}
    lslc_paper {wf 6.4 wm 2.4 lw 2}
}
set chosen_common {keepers 1}

# The row template takes PMOS fingers of at most 1.6 um.
proc fingers {width} {
    if {![is_number $width] || $width <= 0} {
        error "the width '$width' is no positive number"
    }
    expr {max(1, int(ceil($width / 1.6 - 1e-9)))}
}

# instance parameters
proc parameters {cell sizes} {
    set words {}
    dict for {name value} $sizes {
        lappend words $name=$value[expr {[string match {[wl]*} $name] ? "u" : ""}]
    }
    switch -- $cell {
        lsconv_x1 {
            lappend words ngp=[fingers [dict get $sizes wp]]
        }
        lslc_x1 - lslc_paper {
            lappend words ngf=[fingers [dict get $sizes wf]] ngm=[fingers [dict get $sizes wm]]
        }
    }
    join $words
}

# node levels as shares of VDDH
set levels {
    high {x 1 x_n 0 lat 1 lat_n 0 lat_b 0 lat_nb 1 pu 1 pu_n 1}
    low {x 0 x_n 1 lat 0 lat_n 1 lat_b 1 lat_nb 0 pu 1 pu_n 1}
    stuck {x 0 x_n 0 lat 0 lat_n 0 lat_b 1 lat_nb 1 pu 1 pu_n 1}
}

proc level {node state} {
    global levels
    dict get $levels $state $node
}

# circuit.sp of one run
proc circuit {cell sizes point} {
    global cells study env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set spec [dict get $cells $cell]
    set process [dict get $point process]
    if {[dict get $point seed] > 0} {
        append process _mismatch
    }
    set vddh [dict get $point vddh]
    set lines [list "* $cell [list $sizes] at [list $point], written by study/sizing/run.tcl"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process" ".lib [file join $models cornerMOShv.lib] mos_$process"
    if {$cell eq "levelup"} {
        # ngspice finds the kit's I/O library through the source path that the kit's .spiceinit sets.
        lappend lines ".include sg13g2_io.spi"
    } else {
        lappend lines ".include [file join $study [dict get $spec netlist]]"
    }
    lappend lines ".temp [dict get $point temp]"
    lappend lines ".param supply_high=$vddh supply_low=[dict get $point vddl] edge=[dict get $point edge]"
    lappend lines ".csparam supply_high=supply_high supply_low=supply_low seed=[dict get $point seed]"
    lappend lines ".csparam has_xn=[expr {"x_n" in [dict get $spec outputs]}]"
    if {[dict exists $point ramp]} {
        lappend lines ".param ramp=[dict get $point ramp]"
    }
    lappend lines "xdut [dict get $spec pins] [dict get $spec subckt] [parameters $cell $sizes]"
    foreach output [dict get $spec outputs] {
        if {[dict get $point load_$output] ne "0"} {
            lappend lines "c$output $output 0 [dict get $point load_$output]"
        }
    }
    dict for {node net} [dict get $spec probes] {
        if {$net ne $node} {
            lappend lines "bprobe_$node $node 0 v=v($net)"
        }
    }
    if {[dict exists $point state]} {
        set state [dict get $point state]
        lappend lines ".param held=[expr {$state eq "high"}]"
        set sets {}
        foreach node [concat [dict get $spec outputs] [dict keys [dict get $spec probes]]] {
            set net [expr {[dict exists $spec probes $node] ? [dict get $spec probes $node] : $node}]
            lappend sets "v($net)=[expr {[level $node $state] * $vddh}]"
        }
        lappend lines ".nodeset [join [lsort -unique $sets]]"
    }
    join $lines \n
}

# bench point at a locked corner
proc corner_point {name args} {
    set corner [locked_corner $name]
    set point [dict create process [dict get $corner process] temp [dict get $corner temp] \
        vddh [dict get $corner vdd] vddl [dict get $corner vddl] seed 0 edge 100p load_x 20f load_x_n 20f]
    dict merge $point $args
}

set typical typ_1p20V_3p30V_25C
set locked {typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C slow_1p08V_3p60V_125C}

# run folders and ngspice
proc prepare {folder bench text} {
    global study env
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder circuit.sp] w]
    puts $file $text
    close $file
    file copy [file join $study $bench.sp] $folder
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

# figures of one log
# ngspice exits with 0 after a failed measurement, so any error line in the log fails the run.
proc figures {log} {
    if {![file readable $log]} {
        error "there is no log $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set run [file tail [file dirname $log]]
    if {[regexp -line -nocase {^.*(error|aborted|too small|singular).*$} $text line]} {
        error "$run: [string trim $line]"
    }
    if {[catch {printed $text} found]} {
        error "$run: $found"
    }
    return $found
}

# runs of one stage
proc simulate {stage runs} {
    global root exited
    set parallel [study_jobs 4]
    set jobs {}
    foreach run $runs {
        lassign $run name cell sizes point bench
        set folder [file join $root build study sizing $stage $name]
        prepare $folder $bench [circuit $cell $sizes $point]
        lappend jobs [list $folder $bench]
    }
    run_jobs $jobs $parallel
    set results [dict create]
    foreach run $runs job $jobs {
        lassign $job folder bench
        if {$exited($folder)} {
            set result [list failed "[file tail $folder]: ngspice exited with an error"]
        } elseif {[catch {figures [file join $folder $bench.log]} found]} {
            set result [list failed $found]
        } else {
            set result [list ok $found]
        }
        dict set results [lindex $run 0] $result
    }
    return $results
}

# words and tables
proc words_dict {words} {
    set found [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![is_number $value]} {
            error "'$word' is not name=number"
        }
        dict set found $name $value
    }
    return $found
}

proc size_words {sizes} {
    set words {}
    dict for {name value} $sizes {
        lappend words $name=$value
    }
    join $words
}

proc picoseconds {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

proc report {stage lines} {
    global root
    set folder [file join $root build study sizing $stage]
    file mkdir $folder
    set file [open [file join $folder table.txt] w]
    puts $file [join $lines \n]
    close $file
    puts [join $lines \n]
}

proc delay_words {found} {
    set words {}
    foreach name {tplh_x tphl_x tr_x tf_x tplh_xn tphl_xn tr_xn tf_xn} {
        if {[dict exists $found $name]} {
            lappend words $name [picoseconds [dict get $found $name]]
        }
    }
    return $words
}

# judged nodes
proc judged_nodes {cell} {
    global cells
    concat [dict get $cells $cell outputs] {lat_b lat_nb}
}

# Demand every judged node first, because the judge's state_error skips an X_N that was not printed.
proc held_error {cell found prefix state vddh} {
    foreach node [judged_nodes $cell] {
        value $found ${prefix}_$node
    }
    state_error $found $prefix $state $vddh
}

# standby figures
proc standby_figures {cell found state vddh} {
    set error [expr {max([held_error $cell $found dc $state $vddh], [held_error $cell $found end $state $vddh])}]
    set current [expr {max(abs([value $found dc_current]), abs([value $found end_current])) * 1e9}]
    dict create error_pct $error current_na $current
}

# power-up, from the nearer valid state
proc powerup_figures {cell found vddh} {
    set high [held_error $cell $found end high $vddh]
    set low [held_error $cell $found end low $vddh]
    dict create error_pct [expr {min($high, $low)}] state [expr {$high <= $low ? "high" : "low"}] \
        current_na [expr {abs([value $found end_current]) * 1e9}]
}

# runs of the locked rows
proc row_runs {tag cell sizes samples ramps} {
    global locked
    set runs {}
    foreach corner $locked {
        foreach state {high low} {
            lappend runs [list ${tag}standby_${corner}_$state $cell $sizes [corner_point $corner state $state] standby]
        }
    }
    set processes {}
    foreach corner $locked {
        foreach temp {-40 125} {
            foreach ramp $ramps {
                for {set seed 0} {$seed <= $samples} {incr seed} {
                    set point [corner_point $corner temp $temp ramp $ramp seed $seed]
                    lappend runs [list ${tag}powerup_${corner}_${temp}_${ramp}_$seed $cell $sizes $point powerup]
                }
            }
        }
        set process [dict get [corner_point $corner] process]
        if {$process in $processes} {
            continue
        }
        lappend processes $process
        foreach temp {-40 125} {
            for {set seed 0} {$seed <= $samples} {incr seed} {
                set point [corner_point $corner temp $temp vddh 3.6 state low seed $seed]
                lappend runs [list ${tag}vddl_min_${process}_${temp}_$seed $cell $sizes $point vddl_min]
            }
        }
    }
    return $runs
}

# figures of the row runs
proc row_figures {cell runs results} {
    set figures [dict create]
    foreach run $runs {
        lassign $run name this sizes point bench
        lassign [dict get $results $name] status found
        if {$status eq "ok"} {
            set vddh [dict get $point vddh]
            set status [catch {
                switch -- $bench {
                    standby {standby_figures $cell $found [dict get $point state] $vddh}
                    powerup {powerup_figures $cell $found $vddh}
                    vddl_min {vddl_min $found}
                }
            } found]
            set status [expr {$status ? "failed" : "ok"}]
        }
        dict set figures $name [list $status $found]
    }
    return $figures
}

# held within the specification's limits
proc holds {figures} {
    expr {[dict get $figures error_pct] <= 10 && [dict get $figures current_na] <= 10}
}

# rows met by one size
proc rows_met {figures vddl_limit} {
    set met [dict create standby 1 powerup 1 vddl_min 1]
    dict for {name entry} $figures {
        lassign $entry status found
        if {![regexp {(standby|powerup|vddl_min)_} $name -> row]} {
            error "$name is no row run"
        }
        if {$status ne "ok"} {
            dict set met $row 0
            continue
        }
        switch -- $row {
            standby {set ok [holds $found]}
            powerup {set ok [expr {[dict get $found error_pct] <= 10}]}
            vddl_min {set ok [expr {[dict get $found vddl_min_v] <= $vddl_limit}]}
        }
        if {!$ok} {
            dict set met $row 0
        }
    }
    return $met
}

proc figure_words {found} {
    set words {}
    dict for {key value} $found {
        lappend words $key [expr {[is_number $value] ? [format %.4g $value] : $value}]
    }
    return $words
}

# command line of a stage file
proc main {stage} {
    global argv
    if {[catch {$stage {*}$argv} problem]} {
        puts stderr "$stage: $problem"
        exit 1
    }
}
