source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join $root benches halfstep.tcl]

# specification benches that the candidates run
set robust_benches {slow_edge_lslc_x1 wake_lslc_x1}

# a netlist whose subckt LSLC_X1 is the candidate
# The paper's arrangement has its first stages on the pins, so 0 V sources give the benches lat_b and
# lat_nb to probe inside the cell.
proc candidate_netlist {cell sizes} {
    global study cells
    set file [open [file join $study [dict get $cells $cell netlist]]]
    set text [read $file]
    close $file
    set subckt [dict get $cells $cell subckt]
    if {![regsub "(?n)^\\.subckt $subckt A \\S+ \\S+ VDDH VDDL VSS (\[^\\n\]*(\\n\\+\[^\\n\]*)*)" $text \
            ".subckt LSLC_X1 A X X_N VDDH VDDL VSS \\1 [parameters $cell $sizes]" text]} {
        error "no subckt $subckt in [dict get $cells $cell netlist]"
    }
    set probes [expr {$cell eq "lslc_paper" ? "v_lat_nb X lat_nb 0\nv_lat_b X_N lat_b 0\n" : ""}]
    regsub "\\.ends $subckt" $text "$probes.ends LSLC_X1" text
    return $text
}

# deck of one run, the bench behind the candidate and the corner's models, supplies and seed
proc robust_deck {cell sizes point bench} {
    global root env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $point process]
    set seed [dict get $point seed]
    if {$seed > 0} {
        append process _mismatch
    }
    set file [open [file join $root [dict get [bench_entry [file join $root signoff tulsync.toml] $bench] deck]]]
    set body [read $file]
    close $file
    set lines [list "* $bench on $cell [size_words $sizes] at [list $point], written by study/sizing/robust.tcl"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process" ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".temp [dict get $point temp]" ".param vdd=[dict get $point vddh] vddl=[dict get $point vddl]"
    lappend lines ".include candidate.spice"
    set body [join [lrange [split $body \n] 1 end] \n]
    if {$seed > 0} {
        if {![regsub {(?n)^\.control$} $body ".control\nsetseed $seed\nmc_source" body]} {
            error "benches/$bench.sp has no .control line"
        }
    }
    list [join $lines \n] $body
}

# every run of every candidate, judged as signoff judges the bench
proc robust_runs {stage candidates corners temps samples} {
    global root robust_benches exited env
    set jobs {}
    set runs {}
    foreach {name cell sizes} $candidates {
        foreach bench $robust_benches {
            foreach corner $corners {
                foreach temp $temps {
                    for {set seed 0} {$seed <= $samples} {incr seed} {
                        set point [corner_point $corner temp $temp seed $seed]
                        set run ${name}_${bench}_${corner}_${temp}_$seed
                        set folder [file join $root build study sizing $stage $run]
                        file delete -force $folder
                        file mkdir $folder
                        lassign [robust_deck $cell $sizes $point $bench] head body
                        set file [open [file join $folder run.sp] w]
                        puts $file "$head\n$body"
                        close $file
                        set file [open [file join $folder candidate.spice] w]
                        puts $file [candidate_netlist $cell $sizes]
                        close $file
                        file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
                        lappend jobs [list $folder run]
                        lappend runs [list $run $name $bench $corner $temp $seed $folder]
                    }
                }
            }
        }
    }
    run_jobs $jobs [study_jobs 4]

    set results {}
    foreach run $runs {
        lassign $run name candidate bench corner temp seed folder
        if {$exited($folder)} {
            lappend results [list $candidate $bench $corner $temp $seed failed "ngspice exited with an error"]
            continue
        }
        set entry [bench_entry [file join $root signoff tulsync.toml] $bench]
        if {[catch {figures [file join $folder run.log]} problem]} {
            lappend results [list $candidate $bench $corner $temp $seed failed $problem]
            continue
        }
        set file [open [file join $folder run.log]]
        set log [read $file]
        close $file
        if {[catch {judge [dict get $entry kind] $log [dict get $entry arguments]} found]} {
            lappend results [list $candidate $bench $corner $temp $seed failed $found]
            continue
        }
        lappend results [list $candidate $bench $corner $temp $seed ok $found]
    }
    return $results
}

# worst figure of each candidate, bench, corner and temperature, and the runs past a limit
proc robust_summary {results} {
    global root
    set groups [dict create]
    foreach result $results {
        lassign $result candidate bench corner temp seed status found
        dict lappend groups [list $candidate $bench $corner $temp] [list $seed $status $found]
    }
    set lines {}
    dict for {key runs} $groups {
        lassign $key candidate bench corner temp
        set limits [bench_limits [file join $root signoff tulsync.limits.toml] $bench]
        set worst [dict create]
        set past 0
        set failed 0
        foreach run $runs {
            lassign $run seed status found
            if {$status ne "ok"} {
                incr failed
                continue
            }
            set over 0
            dict for {figure bounds} $limits {
                if {![dict exists $found $figure]} {
                    error "$candidate $bench at $corner, $temp C, seed $seed printed no $figure"
                }
                set value [dict get $found $figure]
                if {![dict exists $worst $figure] || $value > [dict get $worst $figure]} {
                    dict set worst $figure $value
                }
                if {![meets $value $bounds]} {
                    set over 1
                }
            }
            incr past $over
        }
        set words [lmap {figure value} $worst {format "%s %.4g" $figure $value}]
        lappend lines "$candidate $bench $corner ${temp}C: [llength $runs] runs, $failed failed, $past past a limit; worst [join $words {, }]"
    }
    return $lines
}

# stage robust
# Arguments name candidates as NAME:CELL:word=value,word=value, then corners=locked or slow, and samples=N.
proc robust {args} {
    global locked chosen chosen_common
    set candidates {}
    set corners $locked
    set samples 0
    foreach word $args {
        if {[regexp {^samples=(\d+)$} $word -> samples]} {
            continue
        }
        if {$word eq "corners=slow"} {
            set corners [lrange $locked 1 end]
            continue
        }
        if {![regexp {^(\w+):(\w+):?(.*)$} $word -> name cell settings]} {
            error "'$word' is no candidate NAME:CELL:word=value,..."
        }
        set sizes [dict merge [dict get $chosen $cell] $chosen_common [words_dict [split $settings ,]]]
        lappend candidates $name $cell $sizes
    }
    if {[llength $candidates] == 0} {
        error "no candidate"
    }
    set stage [join [concat robust [lmap {name cell sizes} $candidates {set name}] [expr {$samples > 0 ? "samples$samples" : ""}]] _]
    set results [robust_runs $stage $candidates $corners {-40 125} $samples]
    set lines [list "candidates [join [lmap {name cell sizes} $candidates {format "%s (%s %s)" $name $cell [size_words $sizes]}] {; }]"]
    foreach result $results {
        lassign $result candidate bench corner temp seed status found
        lappend lines "$candidate $bench $corner $temp $seed $status [expr {$status eq "ok" ? [figure_words $found] : $found}]"
    }
    lappend lines {*}[robust_summary $results]
    report $stage $lines
}

if {[info script] eq $argv0} {
    main robust
}
