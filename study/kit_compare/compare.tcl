set kit_compare_study [file dirname [file normalize [info script]]]
source [file join $kit_compare_study measure.tcl]
source [file join $kit_compare_root scripts corners.tcl]

set corners {typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C slow_1p08V_3p60V_125C}
set typical typ_1p20V_3p30V_25C

# shifters under test
# Node levels are shares of VDDH in each held state, with VDDL and A at 0 V.
set shifters {
    LSLC_X1 {
        pins {a x x_n vddh vddl 0} outputs {x positive x_n negative}
        high {x 1 x_n 0 lat 1 lat_n 0 lat_b 0 lat_nb 1 pu 1 pu_n 1 fb 1 fb_n 0 a_n 0}
        low {x 0 x_n 1 lat 0 lat_n 1 lat_b 1 lat_nb 0 pu 1 pu_n 1 fb 0 fb_n 1 a_n 0}
    }
    LSCONV_X1 {
        pins {a x vddh vddl 0} outputs {x positive}
        high {x 1 lat 1 lat_n 0 lat_b 0 lat_nb 1 a_n 0}
        low {x 0 lat 0 lat_n 1 lat_b 1 lat_nb 0 a_n 0}
    }
    sg13g2_LevelUp {
        pins {vddl vddh 0 a x} outputs {x positive}
        high {x 1 lvld 1 lvld_n 0 i_n 0}
        low {x 0 lvld 0 lvld_n 1 i_n 0}
    }
}
set kit_cells {sg13g2_LevelUp}

# bench conditions
set load 10e-15
set heavier 20e-15
set ramp [expr {0.1e-9 / 0.6}]
set plan [dict create rise 1e-9 fall 21e-9 begin 0.5e-9 end 40.5e-9 stop 41e-9]
set delay_step 5e-12
set search_step 100e-12

# logic pairs
set pairs {INVHV_X1 sg13g2_inv_1 BUFHV_X2 sg13g2_buf_2}
set logic_slew 0.1
set logic_load 0.01

proc spice {seconds} {
    format %.6g $seconds
}

# models, temperature and the netlist of one deck
proc deck_head {title cell corner} {
    global env kit_compare_root kit_cells
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    if {$cell in $kit_cells} {
        set netlist [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
    } else {
        set netlist [file join $kit_compare_root build extracted $cell.spice]
    }
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    list "* $title, written by study/kit_compare/compare.tcl" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".temp [dict get $corner temp]" ".include $netlist"
}

proc instance {name cell nodes} {
    global shifters
    set words {}
    foreach pin [dict get $shifters $cell pins] {
        lappend words [expr {[dict exists $nodes $pin] ? [dict get $nodes $pin] : $pin}]
    }
    return "$name [join $words] $cell"
}

# every output at the study's load, X at another where given
proc cell_loads {cell {x_load {}}} {
    global shifters load
    set loads [dict create]
    foreach output [dict keys [dict get $shifters $cell outputs]] {
        dict set loads $output $load
    }
    if {$x_load ne {}} {
        dict set loads x $x_load
    }
    return $loads
}

proc load_lines {loads} {
    set lines {}
    dict for {output farads} $loads {
        lappend lines [format "c%s %s 0 %s" $output $output [spice $farads]]
    }
    return $lines
}

# delay and energy deck, A driven through one cycle
proc delay_deck {cell corner step loads} {
    global shifters ramp plan
    set vddh [dict get $corner vdd]
    set vddl [dict get $corner vddl]
    set rise [dict get $plan rise]
    set fall [dict get $plan fall]
    set lines [deck_head "$cell delay and energy at [dict get $corner name], time step [spice $step] s" $cell $corner]
    lappend lines "vvddh vddh 0 $vddh" "vvddl vddl 0 $vddl"
    lappend lines "va a 0 pwl(0 0 [spice $rise] 0 [spice [expr {$rise + $ramp}]] $vddl [spice $fall] $vddl [spice [expr {$fall + $ramp}]] 0)"
    lappend lines [instance xdut $cell {}] {*}[load_lines $loads]
    set saved [lmap output [concat a [dict keys [dict get $shifters $cell outputs]]] {format v(%s) $output}]
    lappend lines ".control" "set num_threads=1"
    lappend lines "tran [spice [expr {$step / 5}]] [spice [dict get $plan stop]] 0 [spice $step]"
    lappend lines "wrdata wave.txt [join $saved] i(vvddh) i(vvddl)" "quit" ".endc" ".end"
    join $lines \n
}

# operating points of both held states with VDDL and A at 0 V
proc standby_deck {cell corner} {
    global shifters
    set vddh [dict get $corner vdd]
    set lines [deck_head "$cell standby at [dict get $corner name], operating point" $cell $corner]
    set prints {}
    foreach state {high low} {
        set nodes [dict create vddl 0]
        foreach pin [dict get $shifters $cell pins] {
            if {$pin ni {vddl 0}} {
                dict set nodes $pin n_${state}_$pin
            }
        }
        lappend lines "v_${state}_vddh n_${state}_vddh 0 $vddh" "v_${state}_a n_${state}_a 0 0"
        lappend lines [instance x$state $cell $nodes]

        # Newton started from the latch nodes alone can leave for the other state, so every inner node is set.
        set sets {}
        dict for {node share} [dict get $shifters $cell $state] {
            set net [expr {[dict exists $nodes $node] ? [dict get $nodes $node] : "x$state.$node"}]
            lappend sets "v($net)=[expr {$share * $vddh}]"
        }
        lappend lines ".nodeset [join $sets]"
        foreach output [dict keys [dict get $shifters $cell outputs]] {
            lappend prints "let ${state}_$output = v(n_${state}_$output)" "print ${state}_$output"
        }
        foreach node [dict keys [dict get $shifters $cell $state]] {
            set net [expr {[dict exists $nodes $node] ? [dict get $nodes $node] : "x$state.$node"}]
            lappend prints "let ${state}_node_$node = v($net)" "print ${state}_node_$node"
        }
        lappend prints "let ${state}_current = i(v_${state}_vddh)" "print ${state}_current"
    }
    # Newton gets 1000 iterations before ngspice falls back to gmin stepping, which forgets the node sets.
    lappend lines ".control" "set num_threads=1" "option itl1=1000" "op" {*}$prints "quit" ".endc" ".end"
    join $lines \n
}

# bisection of VDDL as in the lowest-VDDL bench of LSCONV_X1, at the corner's VDDH
proc search_deck {cell corner step} {
    set vddh [dict get $corner vdd]
    set lines [deck_head "$cell lowest VDDL at [dict get $corner name], time step [spice $step] s" $cell $corner]
    lappend lines ".param vl=1.32" "vvddh vddh 0 $vddh" "vvddl vddl 0 {vl}"
    lappend lines "va a 0 pwl(0 0 1n 0 1.1n {vl} 41n {vl} 41.1n 0)"
    lappend lines [instance xdut $cell {}] {*}[load_lines [cell_loads $cell]]
    lappend lines ".control" "set num_threads=1" \
        "let bottom = 0.5" "let top = 1.32" "let low = bottom" "let high = top" "let step = 0" \
        "while step lt 12" \
        "  if step eq 0" "    let volts = top" "  else" \
        "    if step eq 1" "      let volts = bottom" "    else" "      let volts = (low + high) / 2" "    end" "  end" \
        "  alterparam vl = \$&volts" "  reset" \
        "  tran [spice $step] 81n 0 [spice $step]" \
        "  let supply = v(vddh)\[0\]" \
        "  meas tran x_after_rise FIND v(x) AT=40n" "  meas tran x_after_fall FIND v(x) AT=80n" \
        "  let switched = (x_after_rise gt 0.9 * supply) and (x_after_fall lt 0.1 * supply)" \
        "  echo vddl_step\$&step = \$&volts" "  echo switched_step\$&step = \$&switched" \
        "  if step gt 1" "    if switched" "      let high = volts" "    else" "      let low = volts" "    end" "  end" \
        "  let step = step + 1" "end" "quit" ".endc" ".end"
    join $lines \n
}

proc finished_log {folder} {
    global exited
    if {![info exists exited($folder)] || $exited($folder)} {
        error "ngspice failed in $folder; see $folder/run.log"
    }
    checked_log [file join $folder run.log]
}

# The kit's LEF has no sg13g2_LevelUp and its layout has no boundary shape, so its area is the bounding box
# of all its shapes in the kit's GDS, read by KLayout.
proc kit_area {cell folder} {
    global env
    if {[auto_execok klayout] eq {}} {
        error "there is no klayout to read the area of $cell"
    }
    set gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    file mkdir $folder
    set script [file join $folder bbox.py]
    set file [open $script w]
    puts $file "# written by study/kit_compare/compare.tcl"
    puts $file "import klayout.db as db"
    puts $file "layout = db.Layout()"
    puts $file "layout.read('$gds')"
    puts $file "index = layout.cell_by_name('$cell')"
    puts $file "box = layout.cell(index).dbbox()"
    puts $file "print('width = %.4f' % box.width())"
    puts $file "print('height = %.4f' % box.height())"
    close $file
    if {[catch {exec klayout -b -r $script 2>@1} text]} {
        error "klayout failed on $cell: $text"
    }
    if {![regexp -line {^width = (\S+)$} $text -> width] || ![regexp -line {^height = (\S+)$} $text -> height]
        || ![is_number $width] || ![is_number $height]} {
        error "klayout gave no bounding box of $cell: [string trim $text]"
    }
    if {$width <= 0 || $height <= 0} {
        error "$cell has a bounding box of $width by $height um"
    }
    expr {$width * $height}
}

proc pad {text width} {
    format %-${width}s $text
}

proc row {widths words} {
    set cells {}
    foreach width $widths word $words {
        lappend cells [pad $word $width]
    }
    string trimright [join $cells "  "]
}

proc shown {value places} {
    format %.${places}f $value
}

# shifter runs, figures and table
proc shifter_study {out} {
    global shifters corners typical delay_step search_step plan load heavier kit_cells kit_compare_root
    set macros [read_lef [file join $kit_compare_root lef tulsync.lef]]
    set areas [dict create]
    foreach cell [dict keys $shifters] {
        if {$cell in $kit_cells} {
            dict set areas $cell [kit_area $cell [file join $out area $cell]]
        } else {
            dict set areas $cell [macro_area $macros $cell]
        }
    }

    set runs {}
    set steps [list stated $delay_step halved [expr {$delay_step / 2}]]
    set searches [list stated $search_step halved [expr {$search_step / 2}]]
    foreach corner_name $corners {
        set corner [locked_corner $corner_name]
        foreach cell [dict keys $shifters] {
            set folder [file join $out runs $corner_name $cell]
            dict for {name step} $steps {
                lappend runs [list [file join $folder delay_$name] [delay_deck $cell $corner $step [cell_loads $cell]]]
            }
            dict for {name step} $searches {
                lappend runs [list [file join $folder search_$name] [search_deck $cell $corner $step]]
            }
            lappend runs [list [file join $folder standby] [standby_deck $cell $corner]]
            if {$corner_name eq $typical} {
                lappend runs [list [file join $folder delay_heavier] [delay_deck $cell $corner $delay_step [cell_loads $cell $heavier]]]
            }
        }
    }
    set jobs {}
    foreach run $runs {
        lassign $run folder text
        prepare_run $folder $text
        lappend jobs [list $folder run]
    }
    run_jobs $jobs [study_jobs]

    set figures [dict create]
    set flags {}
    set checks [dict create]
    foreach corner_name $corners {
        set corner [locked_corner $corner_name]
        set vddh [dict get $corner vdd]
        set vddl [dict get $corner vddl]
        foreach cell [dict keys $shifters] {
            set folder [file join $out runs $corner_name $cell]
            set outputs [dict get $shifters $cell outputs]
            set names [concat a [dict keys $outputs] vddh vddl]
            set both [dict create]
            foreach name {stated halved} {
                set run [file join $folder delay_$name]
                finished_log $run
                if {[catch {
                    set waves($name) [read_wrdata [file join $run wave.txt] $names]
                    shifter_figures $waves($name) $plan $vddl $vddh $outputs [cell_loads $cell]
                } found]} {
                    error "$cell at $corner_name, step $name: $found"
                }
                if {[catch {lowest_vddl [finished_log [file join $folder search_$name]]} lowest]} {
                    error "$cell at $corner_name, lowest VDDL, step $name: $lowest"
                }
                dict set found vddl_min_v $lowest
                dict set both $name $found
            }
            set levels [dict create high [dict get $shifters $cell high] low [dict get $shifters $cell low]]
            if {[catch {standby_states [finished_log [file join $folder standby]] $outputs $levels $vddh} standby]} {
                error "$cell at $corner_name, standby: $standby"
            }

            # A cell of the project that leaves its held state fails the study. sg13g2_LevelUp has no keeper,
            # so its operating point is reported as it stands.
            foreach state {high low} {
                set away [dict get $standby $state error_pct]
                if {$away > 10 && $cell ni $kit_cells} {
                    error "$cell at $corner_name does not hold X $state at the operating point, [format %.1f $away]% of VDDH away"
                }
            }

            set stated [dict get $both stated]
            dict for {key value} $stated {
                if {[step_moved $key $value [dict get $both halved $key]]} {
                    lappend flags [list $corner_name $cell $key]
                }
            }
            set entry [dict create area_um2 [dict get $areas $cell]]
            foreach key {tplh_ns tphl_ns rise_ns fall_ns energy_vddh_fj energy_vddl_fj} {
                dict set entry $key [dict get $stated $key]
            }
            dict set entry standby_high_na [dict get $standby high current_na]
            dict set entry standby_low_na [dict get $standby low current_na]
            dict set entry vddl_min_v [dict get $stated vddl_min_v]
            dict set figures $corner_name $cell $entry
            dict set figures $corner_name $cell halved [dict get $both halved]
            dict set figures $corner_name $cell standby $standby

            if {$corner_name eq $typical} {
                set run [file join $folder delay_heavier]
                finished_log $run
                set loads [cell_loads $cell $heavier]
                if {[catch {
                    set heavy [read_wrdata [file join $run wave.txt] $names]
                    shifter_figures $heavy $plan $vddl $vddh $outputs $loads
                    lassign [half_energies $heavy $plan $vddh] heavy_rise heavy_fall
                    lassign [half_energies $waves(stated) $plan $vddh] rise fall
                } found]} {
                    error "$cell at $corner_name, [spice $heavier] F on X: $found"
                }
                set hand [expr {($heavier - $load) * $vddh * $vddh * 1e15}]
                dict set checks $cell [dict create hand $hand \
                    rise [expr {$heavy_rise - $rise}] fall [expr {$heavy_fall - $fall}]]
            }
        }
    }
    list $figures $flags $checks
}

# The extra load's energy in a cycle of a project cell must come within 10% of C V2, so that a doubled
# integral or a lost edge cannot pass. sg13g2_LevelUp is shown without a bound, because the crossing current
# of its output stage falls as the load grows.
proc load_check {checks} {
    global kit_cells
    set widths {15 9 9 9 9 7}
    set lines [list [row $widths {cell {A rises} {A falls} cycle {by hand} ratio}] [row $widths {{} fJ fJ fJ fJ {}}]]
    set failed {}
    dict for {cell check} $checks {
        set rise [dict get $check rise]
        set fall [dict get $check fall]
        set hand [dict get $check hand]
        set ratio [expr {($rise + $fall) / $hand}]
        lappend lines [row $widths [list $cell [shown $rise 1] [shown $fall 1] [shown [expr {$rise + $fall}] 1] [shown $hand 1] [format %.3f $ratio]]]
        if {$cell ni $kit_cells && ($ratio < 0.9 || $ratio > 1.1)} {
            lappend failed "$cell drew [format %.1f [expr {$rise + $fall}]] fJ for the extra load on X against [format %.1f $hand] fJ by hand"
        }
    }
    list $lines $failed
}

proc shifter_table {figures flags} {
    set widths {22 14 6 7 7 7 7 8 8 9 9 7}
    set lines {}
    lappend lines [row $widths {corner cell area tPLH tPHL rise fall E(VDDH) E(VDDL) I(X=1) I(X=0) VDDLmin}]
    lappend lines [row $widths {{} {} um2 ns ns ns ns fJ fJ nA nA V}]
    dict for {corner cells} $figures {
        dict for {cell entry} $cells {
            set words [list $corner $cell [shown [dict get $entry area_um2] 1]]
            set half [list {} "  half step" {}]
            foreach {key places} {tplh_ns 4 tphl_ns 4 rise_ns 4 fall_ns 4 energy_vddh_fj 1 energy_vddl_fj 1} {
                set mark [expr {[list $corner $cell $key] in $flags ? "*" : ""}]
                lappend words [shown [dict get $entry $key] $places]$mark
                lappend half [shown [dict get $entry halved $key] $places]
            }
            foreach state {high low} {
                lappend words [format %.3g [dict get $entry standby_${state}_na]]
                lappend half {}
            }
            set mark [expr {[list $corner $cell vddl_min_v] in $flags ? "*" : ""}]
            lappend words [shown [dict get $entry vddl_min_v] 3]$mark
            lappend half [shown [dict get $entry halved vddl_min_v] 3]
            lappend lines [row $widths $words] [row $widths $half]
        }
    }
    lappend lines "" "flagged (*) for moving by more than 1%, or a time by more than 1 ps, at half the time step: [llength $flags]"

    # inner nodes far from their level
    set notes {}
    dict for {corner cells} $figures {
        dict for {cell entry} $cells {
            foreach state {high low} {
                lassign [dict get $entry standby $state farthest] node volts distance
                if {$distance > 10} {
                    lappend notes [format "  %s %s, X held %s at %.3f V: %s at %.3f V, %.1f%% of VDDH from its level" \
                        $corner $cell $state [dict get $entry standby $state x_v] $node $volts $distance]
                }
            }
        }
    }
    lappend lines "standby operating points with a node more than 10% of VDDH from its held level: [llength $notes]" {*}$notes
    join $lines \n
}

# Liberty figures of the logic pairs
proc logic_study {} {
    global env pairs logic_slew logic_load kit_compare_root typical
    set own [read_liberty [file join $kit_compare_root lib tulsync_$typical.lib]]
    set kit [read_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set figures [dict create]
    set methods [dict create]
    foreach {cell other} $pairs {
        foreach name [list $cell $other] library [list $own $kit] {
            lassign [logic_figures $library $name $logic_slew $logic_load] found how
            dict set figures $name $found
            dict set methods $name $how
        }
    }
    list $figures $methods
}

proc logic_table {figures methods} {
    set widths {13 6 6 8 7 7 7 7 8 9}
    set lines [list [row $widths {cell supply area Cin rise fall tr tf energy leakage}]]
    lappend lines [row $widths {{} V um2 pF ns ns ns ns pJ pW}]
    dict for {cell entry} $figures {
        set words [list $cell [dict get $entry supply_v] [shown [dict get $entry area_um2] 2]]
        foreach {key format} {capacitance_pf %.5f rise_ns %.4f fall_ns %.4f rise_transition_ns %.4f fall_transition_ns %.4f energy_pj %.5f leakage_pw %.4g} {
            lappend words [format $format [dict get $entry $key]]
        }
        lappend lines [row $widths $words]
    }
    lappend lines "" "points at input transition 0.1 ns and load 0.01 pF:"
    dict for {cell how} $methods {
        lappend lines "  $cell: [join $how {; }]"
    }
    join $lines \n
}

proc kit_compare {out} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
        error "PDK_ROOT does not hold ihp-sg13g2"
    }
    if {[auto_execok ngspice] eq {}} {
        error "there is no ngspice"
    }
    set started [clock milliseconds]
    set jobs [study_jobs]
    set out [file normalize $out]
    file mkdir $out

    lassign [logic_study] logic methods
    lassign [shifter_study $out] shifters flags checks

    # tables, printed and kept beside the figures
    lassign [load_check $checks] lines failed
    set tables [list "Level shifters, A to X, 10 fF on every output, A ramped 0.1 ns from 20% to 80%" \
        [shifter_table $shifters $flags] "" \
        "Energy from VDDH of 10 fF more on X at typ_1p20V_3p30V_25C, against 10 fF x VDDH2" {*}$lines "" \
        "Logic cells at the typical corner, from Liberty (3.3 V against 1.2 V)" [logic_table $logic $methods]]
    puts [join $tables \n]
    set file [open [file join $out tables.txt] w]
    puts $file [join $tables \n]
    close $file
    if {[llength $failed] > 0} {
        error [join $failed "; "]
    }

    # the figures file holds the stated step's figures only
    set kept [dict map {corner cells} $shifters {
        dict map {cell entry} $cells {
            dict remove $entry halved standby
        }
    }]
    set stamp [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S UTC} -gmt 1]
    set header "run $stamp with STUDY_JOBS=$jobs; do not edit"
    set file [open [file join $out figures.tcl] w]
    puts $file [figures_text $header $kept $logic]
    close $file

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts ""
    puts [format "study took %.1f s, figures in %s" $seconds [file join $out figures.tcl]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/kit_compare/compare.tcl OUT_FOLDER"
        exit 2
    }
    if {[catch {kit_compare [lindex $argv 0]} problem]} {
        puts stderr "kit_compare: $problem"
        exit 1
    }
}
