set devices_study [file dirname [file normalize [info script]]]
set devices_root [file dirname [file dirname $devices_study]]
source [file join $devices_root study sizing run.tcl]
source [file join $devices_study fit.tcl]

# corners of the study
# The slow corner at -40 C takes the locked slow corner at 3.6 V with its temperature replaced.
set device_corners {
    typ_1p20V_3p30V_25C {corner typ_1p20V_3p30V_25C}
    slow_1p08V_3p60V_m40C {corner slow_1p08V_3p60V_125C temp -40}
    slow_1p08V_3p60V_125C {corner slow_1p08V_3p60V_125C}
}

# latch PMOS widths of LSCONV_X1, in um
set latch_widths {0.30 0.50 0.70 0.90 1.10 1.35 1.60}

# time steps of the lowest-VDDL search, the bench's step and half of it
set time_steps {100p 50p}

# resolution of the search, its range over 2^11 bisection steps
set search_resolution [expr {(1.8 - 0.3) / 2 ** 11}]

# windows beside the chosen one, in volts above the first guess
set trial_windows {{0.1 0.6} {0.2 0.7} {0.3 0.8} {0.2 1.0}}


# bench point of a study corner
proc device_point {name} {
    global device_corners
    set spec [dict get $device_corners $name]
    set point [corner_point [dict get $spec corner] load_x 10f]
    if {[dict exists $spec temp]} {
        dict set point temp [dict get $spec temp]
    }
    return $point
}

# sizes of the latch devices
# The transient netlist of the sizing study draws MN1 and MN2 itself, so they must agree with the schematic.
proc latch_sizes {} {
    global devices_root
    set sizes [schematic_sizes [file join $devices_root xschem LSCONV_X1.sch] {MN1 MN2 MP1 MP2}]
    set nmos [pair_sizes $sizes MN1 MN2]
    set pmos [pair_sizes $sizes MP1 MP2]
    set path [file join $devices_root study sizing lsconv_x1.spice]
    set file [open $path]
    set text [read $file]
    close $file
    foreach name {XMN1 XMN2} {
        if {![regexp -line "^$name \\S+ \\S+ \\S+ \\S+ sg13_hv_nmos w=(\[0-9.\]+)u l=(\[0-9.\]+)u ng=(\\d+) " $text -> w l ng]} {
            error "$path has no line for $name"
        }
        if {$w != [dict get $nmos w] || $l != [dict get $nmos l] || $ng != [dict get $nmos ng]} {
            error "$path draws $name at $w/$l ng=$ng, the schematic at [dict get $nmos w]/[dict get $nmos l] ng=[dict get $nmos ng]"
        }
    }
    dict create nmos $nmos pmos $pmos
}

# Id-Vgs deck of one corner
# Each source sits on its bulk, as in the latch, and |Vds| stays at VDDH.
proc sweep_deck {name point sizes} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set vddh [dict get $point vddh]
    set nmos [dict get $sizes nmos]
    set pmos [dict get $sizes pmos]
    join [list \
        "* Id-Vgs of the LSCONV_X1 latch devices at $name, written by study/devices/run.tcl" \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $point process]" \
        ".temp [dict get $point temp]" \
        "vdn dn 0 $vddh" \
        "vgn gn 0 0" \
        "xmn dn gn 0 0 sg13_hv_nmos w=[dict get $nmos w]u l=[dict get $nmos l]u ng=[dict get $nmos ng] m=1" \
        "vdp dp 0 -$vddh" \
        "vgp gp 0 0" \
        "xmp dp gp 0 0 sg13_hv_pmos w=[dict get $pmos w]u l=[dict get $pmos l]u ng=[dict get $pmos ng] m=1" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vgn 0 $vddh 0.01" \
        "wrdata nmos.txt i(vdn)" \
        "dc vgp 0 -$vddh -0.01" \
        "wrdata pmos.txt i(vdp)" \
        ".endc" \
        ".end"] \n
}

# currents of the slides' condition at one corner
# The NMOS sees VDDH - |Vthp| on its drain and each latch PMOS the full VDDH on its gate with |Vthp| across it,
# as in section 3 of the course slides, but with the kit's models in place of the square law.
proc balance_deck {name point sizes vthp} {
    global env latch_widths
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set vddh [dict get $point vddh]
    set nmos [dict get $sizes nmos]
    set length [dict get $sizes pmos l]
    set lines [list \
        "* currents of the slides' condition for the LSCONV_X1 latch at $name, written by study/devices/run.tcl" \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $point process]" \
        ".temp [dict get $point temp]" \
        "vdn dn 0 [format %.4f [expr {$vddh - $vthp}]]" \
        "vgn gn 0 0" \
        "xmn dn gn 0 0 sg13_hv_nmos w=[dict get $nmos w]u l=[dict get $nmos l]u ng=[dict get $nmos ng] m=1" \
        "vgp gp 0 -$vddh"]
    set index 0
    foreach width $latch_widths {
        lappend lines "vdp$index dp$index 0 -[format %.4f $vthp]" \
            "xmp$index dp$index gp 0 0 sg13_hv_pmos w=${width}u l=${length}u ng=[fingers $width] m=1"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set index 0} {$index < [llength $latch_widths]} {incr index} {
        lappend lines "let pmos_$index = i(vdp$index)" "echo pmos_current_$index = \$&pmos_$index"
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "dc vgn 0 $vddh 0.01" "wrdata nmos.txt i(vdn)" ".endc" ".end"
    join $lines \n
}

# Vin of the balance and the PMOS current at each width
proc balance_voltages {folder} {
    global latch_widths
    set found [figures [file join $folder balance.log]]
    set points [sweep_read [file join $folder nmos.txt] nmos]
    set voltages [dict create]
    set index 0
    foreach width $latch_widths {
        set current [value $found pmos_current_$index]
        dict set voltages $width [list [crossing_voltage $points $current] $current]
        incr index
    }
    return $voltages
}

# one run folder
proc device_folder {folder files} {
    global env
    file delete -force $folder
    file mkdir $folder
    dict for {name text} $files {
        set file [open [file join $folder $name] w]
        puts $file $text
        close $file
    }
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

# W/L of one device
proc width_ratio {sizes} {
    expr {[dict get $sizes w] / [dict get $sizes l]}
}

# the study's runs, as {name folder bench corner cell width step}
proc study_runs {out sizes} {
    global device_corners latch_widths time_steps devices_study chosen chosen_common
    set file [open [file join $devices_study vddl_min.sp]]
    set bench [read $file]
    close $file
    set runs {}
    foreach name [dict keys $device_corners] {
        set point [device_point $name]
        set folder [file join $out runs sweep_$name]
        device_folder $folder [dict create sweep.sp [sweep_deck $name $point $sizes]]
        lappend runs [list sweep_$name $folder sweep $name {} {} {}]
        set cells {}
        foreach width $latch_widths {
            lappend cells lsconv_x1 $width [dict merge $chosen_common [list wp $width lp [dict get $sizes pmos l]]]
        }
        lappend cells lslc_x1 {} [dict merge [dict get $chosen lslc_x1] $chosen_common]
        foreach {cell width cell_sizes} $cells {
            foreach step $time_steps {
                set run vddl_min_${cell}_${name}_[expr {$width eq {} ? "" : "${width}_"}]$step
                set folder [file join $out runs $run]
                set text "[circuit $cell $cell_sizes $point]\n.csparam time_step=$step"
                device_folder $folder [dict create circuit.sp $text vddl_min.sp $bench]
                lappend runs [list $run $folder vddl_min $name $cell $width $step]
            }
        }
    }
    return $runs
}

# seconds of a SPICE time
proc spice_seconds {word} {
    if {![regexp {^([0-9.]+)p$} $word -> value]} {
        error "the time step $word is not in picoseconds"
    }
    expr {$value * 1e-12}
}

# figures of every run, or the list of its failures
proc study_figures {runs sizes} {
    global exited
    set figures [dict create]
    set failures {}
    foreach run $runs {
        lassign $run name folder bench corner cell width step
        if {$exited($folder)} {
            lappend failures "$name: ngspice exited with an error"
            continue
        }
        if {[catch {
            set found [figures [file join $folder $bench.log]]
            switch -- $bench {
                sweep {
                    set result [dict create]
                    foreach device {nmos pmos} {
                        set points [sweep_read [file join $folder $device.txt] $device]
                        dict set result ${device}_points $points
                        dict set result $device [square_law_fit $points [width_ratio [dict get $sizes $device]]]
                    }
                }
                vddl_min {
                    set printed_step [value $found time_step]
                    if {abs($printed_step - [spice_seconds $step]) > 1e-15} {
                        error "the deck ran at a step of $printed_step s, not $step"
                    }
                    set result [dict get [vddl_min $found] vddl_min_v]
                }
            }
        } problem]} {
            lappend failures "$name: $problem"
            continue
        }
        dict set figures $name $result
    }
    list $figures $failures
}

# text tables
proc text_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    join $lines \n
}

# device table
proc device_rows {figures sizes} {
    global device_corners
    set rows {}
    foreach name [dict keys $device_corners] {
        set sweep [dict get $figures sweep_$name]
        foreach device {nmos pmos} model {sg13_hv_nmos sg13_hv_pmos} {
            set fit [dict get $sweep $device]
            set size [dict get $sizes $device]
            lappend rows [list $name $model [format %.2f/%.2f [dict get $size w] [dict get $size l]] \
                [format %.2f [expr {[dict get $fit k] * 1e6}]] [format %.4f [dict get $fit vth]] \
                [format "%.2f to %.2f" [dict get $fit low] [dict get $fit high]] [dict get $fit points] \
                [format %.2f [dict get $fit residual_pct]] [format %.2f [dict get $fit residual_vgs]]]
        }
    }
    return $rows
}

# residuals of the trial windows at the typical corner
proc window_rows {figures sizes} {
    global trial_windows fit_window
    set sweep [dict get $figures sweep_typ_1p20V_3p30V_25C]
    set chosen_window $fit_window
    set rows {}
    foreach window $trial_windows {
        lassign $window low high
        set fit_window [dict create low $low high $high]
        set row [list "$low to $high"]
        foreach device {nmos pmos} {
            set fit [square_law_fit [dict get $sweep ${device}_points] [width_ratio [dict get $sizes $device]]]
            lappend row [format %.2f [dict get $fit residual_pct]]
        }
        lappend rows $row
    }
    set fit_window $chosen_window
    return $rows
}

# formula against sweep
proc formula_rows {figures sizes} {
    global device_corners latch_widths time_steps search_resolution
    lassign $time_steps step half
    set rows {}
    foreach name [dict keys $device_corners] {
        set sweep [dict get $figures sweep_$name]
        set nmos [dict get $sweep nmos]
        set pmos [dict get $sweep pmos]
        set vddh [dict get [device_point $name] vddh]
        set length [dict get $sizes pmos l]
        foreach width $latch_widths {
            set formula [minimum_input_voltage [dict get $nmos k] [width_ratio [dict get $sizes nmos]] [dict get $nmos vth] \
                [dict get $pmos k] [expr {$width / $length}] [dict get $pmos vth] $vddh]
            set swept [dict get $figures vddl_min_lsconv_x1_${name}_${width}_$step]
            set swept_half [dict get $figures vddl_min_lsconv_x1_${name}_${width}_$half]
            lassign [dict get $figures balance_$name $width] balance current
            set vthp [dict get $pmos vth]
            set law [expr {[dict get $pmos k] * $width / $length * $vthp * (2 * $vddh - 3 * $vthp)}]
            lappend rows [list $name $width [format %.1f [expr {$current * 1e6}]] [format %.1f [expr {$law * 1e6}]] \
                [format %.3f $formula] [format %.3f $balance] [format %.4f $swept] \
                [format %.4f $swept_half] [format %+.0f [expr {($formula - $swept) * 1000}]] \
                [format %+.0f [expr {($balance - $swept) * 1000}]] [half_step_flag $swept $swept_half $search_resolution]]
        }
    }
    return $rows
}

# LSLC_X1 with the long-L path MPW1 taken as the latch PMOS
proc long_path_rows {figures sizes} {
    global devices_root device_corners time_steps search_resolution
    lassign $time_steps step half
    set long [dict get [schematic_sizes [file join $devices_root xschem LSLC_X1.sch] {MPW1}] MPW1]
    set rows {}
    foreach name [dict keys $device_corners] {
        set sweep [dict get $figures sweep_$name]
        set nmos [dict get $sweep nmos]
        set pmos [dict get $sweep pmos]
        set vddh [dict get [device_point $name] vddh]
        set formula [minimum_input_voltage [dict get $nmos k] [width_ratio [dict get $sizes nmos]] [dict get $nmos vth] \
            [dict get $pmos k] [width_ratio $long] [dict get $pmos vth] $vddh]
        set swept [dict get $figures vddl_min_lslc_x1_${name}_$step]
        set swept_half [dict get $figures vddl_min_lslc_x1_${name}_$half]
        lappend rows [list $name [format %.2f/%.2f [dict get $long w] [dict get $long l]] [format %.3f $formula] \
            [format %.4f $swept] [format %.4f $swept_half] [format %+.0f [expr {($formula - $swept) * 1000}]] \
            [half_step_flag $swept $swept_half $search_resolution]]
    }
    return $rows
}

proc study {out} {
    global fit_window time_steps search_resolution device_corners exited
    set started [clock seconds]
    set sizes [latch_sizes]
    set runs [study_runs $out $sizes]

    # ngspice
    set jobs {}
    foreach run $runs {
        lappend jobs [list [lindex $run 1] [lindex $run 2]]
    }
    run_jobs $jobs [study_jobs]
    set run_count [llength $runs]
    lassign [study_figures $runs $sizes] figures failures
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $runs] runs gave no figure:\n[join $failures \n]"
    }

    # balance of the device currents
    set jobs {}
    foreach name [dict keys $device_corners] {
        set folder [file join $out runs balance_$name]
        set vthp [dict get $figures sweep_$name pmos vth]
        device_folder $folder [dict create balance.sp [balance_deck $name [device_point $name] $sizes $vthp]]
        lappend jobs [list $folder balance]
    }
    run_jobs $jobs [study_jobs]
    foreach name [dict keys $device_corners] job $jobs {
        set folder [lindex $job 0]
        if {$exited($folder)} {
            error "balance_$name: ngspice exited with an error"
        }
        if {[catch {balance_voltages $folder} voltages]} {
            error "balance_$name: $voltages"
        }
        dict set figures balance_$name $voltages
    }
    incr run_count [llength $jobs]

    # tables
    lassign $time_steps step half
    set text [list \
        "Square-law fits, Id = K (W/L) (|Vgs| - |Vth|)^2 at |Vds| = VDDH, window from [dict get $fit_window low] V to [dict get $fit_window high] V above the first guess of |Vth|" \
        [text_table {corner device W/L K_uA/V2 |Vth|_V window_V points residual_% at_V} [device_rows $figures $sizes]] \
        "" \
        "Worst residual of other windows at typ_1p20V_3p30V_25C, in percent" \
        [text_table {window_V sg13_hv_nmos sg13_hv_pmos} [window_rows $figures $sizes]] \
        "" \
        "Lowest switching VDDL of LSCONV_X1, formula against sweep, search resolution [format %.2f [expr {$search_resolution * 1000}]] mV" \
        [text_table [list corner Wp_um I2_kit_uA I2_law_uA formula_V balance_V sweep_${step}_V sweep_${half}_V formula-sweep_mV balance-sweep_mV half_step] [formula_rows $figures $sizes]] \
        "" \
        "LSLC_X1 with the long-L path MPW1 as the latch PMOS" \
        [text_table [list corner W/L formula_V sweep_${step}_V sweep_${half}_V formula-sweep_mV half_step] [long_path_rows $figures $sizes]] \
        "" \
        "$run_count ngspice runs, [study_jobs] at once, in [expr {[clock seconds] - $started}] s"]
    set text [join $text \n]
    set file [open [file join $out tables.txt] w]
    puts $file "Written by study/devices/run.tcl.\n"
    puts $file $text
    close $file
    puts $text
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/devices/run.tcl OUT_FOLDER"
        exit 1
    }
    if {[catch {study [file normalize [lindex $argv 0]]} problem]} {
        puts stderr "devices: $problem"
        exit 1
    }
}
