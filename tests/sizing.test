set sizing_study [file join [file dirname [file normalize [info script]]] .. study sizing]
foreach file {run.tcl choose.tcl rows.tcl pulses.tcl} {
    source [file join $sizing_study $file]
}

set sizing_cases [file join [file dirname [file normalize [info script]]] cases sizing]

proc sizing_log {name} {
    figures [file join $::sizing_cases $name.txt]
}

proc rounded {figures} {
    dict map {name value} $figures {expr {[is_number $value] ? [format %.5g $value] : $value}}
}

# log parsing
test sizing-1 {the echoed figures are read and the meas lines with trig and targ are not} {
    sizing_log delay
} {tplh_x 7.92909E-10 tphl_x 6.3297E-10 tr_x 2.63871E-10 tf_x 2.1716E-10 tplh_xn 9.16686E-10 tphl_xn 8.83068E-10 tr_xn 3.07335E-10 tf_xn 2.78194E-10}

test sizing-2 {the echoed figure wins over the meas line of the same name above it} {
    dict get [sizing_log standby] end_lat_b
} 3.50411E-09

test sizing-3 {a log with an error line fails with that line} -body {
    sizing_log delay_error
} -returnCodes error -result {sizing: Error: measure  tplh_x  trig(TARG) : out of interval}

test sizing-4 {a log whose time step fell too small fails} -body {
    sizing_log delay_too_small
} -returnCodes error -match glob -result {sizing: doAnalyses: TRAN:  Timestep too small*}

test sizing-5 {a figure that is no number fails with the run's name} -body {
    sizing_log delay_garbled
} -returnCodes error -result {sizing: ngspice printed 'tphl_x = nan', which is no number}

test sizing-6 {a missing log fails} -body {
    sizing_log nokit_run
} -returnCodes error -match glob -result {there is no log *nokit_run.txt}

# worst delay
test sizing-7 {the worst delay of a cell with X_N is its slowest edge, here A to X_N} {
    worst_delay [sizing_log delay]
} 9.16686e-10

test sizing-8 {the slower edge to X counts in either order} {
    list [worst_delay {tplh_x 2e-10 tphl_x 1e-10}] [worst_delay {tplh_x 1e-10 tphl_x 2e-10}]
} {2e-10 2e-10}

test sizing-9 {the slower edge to X_N counts in either order} {
    list [worst_delay {tplh_x 1e-10 tphl_x 1e-10 tplh_xn 3e-10 tphl_xn 2e-10}] \
        [worst_delay {tplh_x 1e-10 tphl_x 1e-10 tplh_xn 2e-10 tphl_xn 3e-10}]
} {3e-10 3e-10}

test sizing-10 {a missing delay to X fails} -body {
    worst_delay {tplh_x 1e-10 tplh_xn 2e-10 tphl_xn 2e-10}
} -returnCodes error -result {ngspice printed no tphl_x}

test sizing-11 {a delay that is not positive fails} -body {
    worst_delay {tplh_x 1e-10 tphl_x 0}
} -returnCodes error -result {tphl_x is 0 s, not positive}

# standby
# In the standby case end_x stands 0.066 V below 3.3 V, which is 2%, and 2.5 nA flow at the end.
test sizing-12 {the worse state error and the larger current of the operating point and the end} {
    rounded [standby_figures lslc_x1 [sizing_log standby] high 3.3]
} {error_pct 2 current_na 2.5}

test sizing-13 {the worse state error counts in either order} {
    set found [sizing_log standby]
    list [dict get [rounded [standby_figures lslc_x1 [dict replace $found dc_x 3.234 end_x 3.3] high 3.3]] error_pct] \
        [dict get [rounded [standby_figures lslc_x1 [dict replace $found dc_x 3.3 end_x 3.234] high 3.3]] error_pct]
} {2 2}

test sizing-14 {the larger current counts in either order} {
    set found [sizing_log standby]
    list [dict get [rounded [standby_figures lslc_x1 [dict replace $found dc_current -3e-9 end_current 1e-12] high 3.3]] current_na] \
        [dict get [rounded [standby_figures lslc_x1 [dict replace $found dc_current 1e-12 end_current -3e-9] high 3.3]] current_na]
} {3 3}

test sizing-15 {a cell that is held in the wrong state reads a full error} {
    dict get [rounded [standby_figures lslc_x1 [sizing_log standby] low 3.3]] error_pct
} 100

test sizing-16 {a cell with X_N fails without it} -body {
    standby_figures lslc_x1 [dict remove [sizing_log standby] dc_x_n end_x_n] high 3.3
} -returnCodes error -result {ngspice printed no dc_x_n}

test sizing-17 {a cell without X_N is judged on X and the inner pair} {
    rounded [standby_figures lsconv_x1 [dict remove [sizing_log standby] dc_x_n end_x_n] high 3.3]
} {error_pct 2 current_na 2.5}

test sizing-18 {a missing current fails} -body {
    standby_figures lslc_x1 [dict remove [sizing_log standby] dc_current] high 3.3
} -returnCodes error -result {ngspice printed no dc_current}

# power-up
# In the power-up case X stands 0.036 V above 0 V, which is 1% of 3.6 V from the low state.
test sizing-19 {the nearer valid state, its error and the current} {
    rounded [powerup_figures lsconv_x1 [sizing_log powerup] 3.6]
} {error_pct 1 state low current_na 0.3}

test sizing-20 {the nearer state is the high one when the cell settles high} {
    set found [dict replace [sizing_log powerup] end_x 3.564 end_lat_b 0 end_lat_nb 3.6]
    rounded [powerup_figures lsconv_x1 $found 3.6]
} {error_pct 1 state high current_na 0.3}

test sizing-21 {nodes midway between the states read 50% and the high state} {
    set found [dict replace [sizing_log powerup] end_x 1.8 end_lat_b 1.8 end_lat_nb 1.8]
    rounded [powerup_figures lsconv_x1 $found 3.6]
} {error_pct 50 state high current_na 0.3}

test sizing-22 {a missing current fails} -body {
    powerup_figures lsconv_x1 [dict remove [sizing_log powerup] end_current] 3.6
} -returnCodes error -result {ngspice printed no end_current}

test sizing-23 {a cell with X_N fails without it} -body {
    powerup_figures lslc_x1 [sizing_log powerup] 3.6
} -returnCodes error -result {ngspice printed no end_x_n}

# pulses
# In the pulses case X_N stands 0.066 V above 0 V at 50 ps, which is 2%, and the cell flipped at 100 ps.
test sizing-24 {each width in numeric order, with its state error, current and latch extremes} {
    set rows {}
    foreach {width row} [pulse_figures lslc_x1 [sizing_log pulses] high 3.3] {
        lappend rows $width [rounded $row]
    }
    set rows
} {50 {error_pct 2 current_na 0.002 least_lat 3.2141 most_lat 3.3668 least_lat_n -0.22086 most_lat_n 0.084532} 100 {error_pct 100 current_na 0.012 least_lat -0.1 most_lat 3.3668 least_lat_n -0.22086 most_lat_n 3.4}}

test sizing-25 {a run without a pulse width fails} -body {
    pulse_figures lslc_x1 [sizing_log standby] high 3.3
} -returnCodes error -result {the run printed no pulse width}

test sizing-26 {a width without its current fails} -body {
    pulse_figures lslc_x1 [dict remove [sizing_log pulses] w100_current] high 3.3
} -returnCodes error -result {ngspice printed no w100_current}

# held state limits
test sizing-27 {a state at both limits holds, and one just past either does not} {
    list [holds {error_pct 10 current_na 10}] [holds {error_pct 10.001 current_na 10}] [holds {error_pct 10 current_na 10.001}]
} {1 0 0}

# rows met
set met_figures {
    standby_typ_1p20V_3p30V_25C_high {ok {error_pct 10 current_na 10}}
    powerup_typ_1p20V_3p30V_25C_-40_1u_0 {ok {error_pct 10 state high current_na 1}}
    vddl_min_ss_-40_0 {ok {vddl_min_v 0.97}}
}

test sizing-28 {every row is met at its limits} {
    rows_met $met_figures 0.97
} {standby 1 powerup 1 vddl_min 1}

test sizing-29 {a figure just past each limit misses its row} {
    list [rows_met [dict replace $met_figures standby_typ_1p20V_3p30V_25C_high {ok {error_pct 10.001 current_na 10}}] 0.97] \
        [rows_met [dict replace $met_figures standby_typ_1p20V_3p30V_25C_high {ok {error_pct 10 current_na 10.001}}] 0.97] \
        [rows_met [dict replace $met_figures powerup_typ_1p20V_3p30V_25C_-40_1u_0 {ok {error_pct 10.001 state low current_na 1}}] 0.97] \
        [rows_met [dict replace $met_figures vddl_min_ss_-40_0 {ok {vddl_min_v 0.9701}}] 0.97]
} {{standby 0 powerup 1 vddl_min 1} {standby 0 powerup 1 vddl_min 1} {standby 1 powerup 0 vddl_min 1} {standby 1 powerup 1 vddl_min 0}}

test sizing-30 {the lowest VDDL is held to the caller's limit} {
    rows_met $met_figures 0.94
} {standby 1 powerup 1 vddl_min 0}

test sizing-31 {one missed run misses its row in either order} {
    set met {vddl_min_ss_-40_0 {ok {vddl_min_v 0.9}}}
    set missed {vddl_min_ss_-40_1 {ok {vddl_min_v 0.98}}}
    list [dict get [rows_met [concat $met $missed] 0.97] vddl_min] [dict get [rows_met [concat $missed $met] 0.97] vddl_min]
} {0 0}

test sizing-32 {a failed run meets nothing of its row} {
    rows_met [dict replace $met_figures powerup_typ_1p20V_3p30V_25C_-40_1u_0 {failed {ngspice printed no end_x}}] 0.97
} {standby 1 powerup 0 vddl_min 1}

test sizing-33 {a run that is no row fails} -body {
    rows_met {delay_typ {ok {tplh_x 1e-10}}} 0.97
} -returnCodes error -result {delay_typ is no row run}

# row summary
set summary_figures {
    standby_typ_1p20V_3p30V_25C_high {ok {error_pct 1 current_na 1}}
    powerup_typ_-40_1u_0 {ok {error_pct 0.5 state high current_na 1.5}}
    powerup_typ_-40_1u_1 {ok {error_pct 2 state low current_na 4}}
    powerup_typ_-40_1u_2 {ok {error_pct 1 state high current_na 2}}
    vddl_min_ss_125_0 {ok {vddl_min_v 0.9}}
    vddl_min_ss_125_1 {ok {vddl_min_v 0.95}}
    vddl_min_ss_125_2 {ok {vddl_min_v 0.85}}
}

test sizing-34 {each point reads its nominal figure, its least and greatest sample, its states and largest current} {
    row_summary $summary_figures
} {{summary powerup typ_-40_1u: nominal 0.5, samples 1 to 2, 2 high and 1 low, largest current 4 nA} {summary vddl_min ss_125: nominal 0.9, samples 0.85 to 0.95}}

test sizing-35 {the least and greatest samples and the largest current count in either order} {
    set swapped [dict replace $summary_figures \
        powerup_typ_-40_1u_1 {ok {error_pct 1 state high current_na 2}} powerup_typ_-40_1u_2 {ok {error_pct 2 state low current_na 4}} \
        vddl_min_ss_125_1 {ok {vddl_min_v 0.85}} vddl_min_ss_125_2 {ok {vddl_min_v 0.95}}]
    row_summary $swapped
} {{summary powerup typ_-40_1u: nominal 0.5, samples 1 to 2, 2 high and 1 low, largest current 4 nA} {summary vddl_min ss_125: nominal 0.9, samples 0.85 to 0.95}}

test sizing-36 {a point with a failed run counts its failures} {
    lindex [row_summary [dict replace $summary_figures powerup_typ_-40_1u_2 {failed {ngspice printed no end_x}}]] 0
} {summary powerup typ_-40_1u: 1 of 3 runs failed}

test sizing-37 {a point without samples reads its nominal figure alone} {
    row_summary {vddl_min_ss_125_0 {ok {vddl_min_v 0.9}}}
} {{summary vddl_min ss_125: nominal 0.9, no samples}}

test sizing-38 {a point without its nominal run fails} -body {
    row_summary [dict remove $summary_figures vddl_min_ss_125_0]
} -returnCodes error -result {summary vddl_min ss_125 has no nominal run}

test sizing-39 {a run without a seed fails} -body {
    row_summary {powerup_typ {ok {error_pct 1 state high current_na 1}}}
} -returnCodes error -result {powerup_typ is no row run}

# row figures
test sizing-40 {a step above 1 V, printed to six digits, reads, and a trace that never switches fails its run} {
    set runs {
        {vddl_min_ss_-40_0 lsconv_x1 {} {vddh 3.6 state low} vddl_min}
        {vddl_min_ss_-40_1 lsconv_x1 {} {vddh 3.6 state low} vddl_min}
    }
    set results {
        vddl_min_ss_-40_0 {ok {vddl_step0 1.32 switched_step0 1 vddl_step1 0.5 switched_step1 0 vddl_step2 0.91 switched_step2 0
            vddl_step3 1.115 switched_step3 1 vddl_step4 1.0125 switched_step4 0 vddl_step5 1.06375 switched_step5 1
            vddl_step6 1.03813 switched_step6 1}}
        vddl_min_ss_-40_1 {ok {vddl_step0 1.32 switched_step0 0 vddl_step1 0.5 switched_step1 0 vddl_step2 0.91 switched_step2 0}}
    }
    row_figures lsconv_x1 $runs $results
} {vddl_min_ss_-40_0 {ok {vddl_min_v 1.03813}} vddl_min_ss_-40_1 {failed {the shifter does not switch at the top of the range, 1.32 V}}}

# fingers
test sizing-41 {a width up to 1.6 um takes one finger, and one just past takes two} {
    list [fingers 0.3] [fingers 1.6] [fingers 1.61]
} {1 1 2}

test sizing-42 {a width on a multiple of 1.6 um takes no extra finger, even a rounding error above it} {
    list [fingers 3.2] [fingers 9.6] [fingers [expr {3 * 1.6}]] [fingers 9.61]
} {2 6 3 7}

test sizing-43 {a width of zero fails} -body {
    fingers 0
} -returnCodes error -result {the width '0' is no positive number}

test sizing-44 {a width with its unit attached fails} -body {
    fingers 1.6u
} -returnCodes error -result {the width '1.6u' is no positive number}

# command-line words
test sizing-45 {name=number words become a dictionary} {
    words_dict {samples=10 wp=0.4}
} {samples 10 wp 0.4}

test sizing-46 {a word that is not name=number fails} -body {
    words_dict {samples=ten}
} -returnCodes error -result {'samples=ten' is not name=number}

# ngspice runs at once
proc jobs_with {setting} {
    global env
    set saved [array get env STUDY_JOBS]
    unset -nocomplain env(STUDY_JOBS)
    if {$setting ne "unset"} {
        set env(STUDY_JOBS) $setting
    }
    set code [catch {study_jobs 4} result]
    unset -nocomplain env(STUDY_JOBS)
    array set env $saved
    return -code $code $result
}

test sizing-47 {without STUDY_JOBS four runs go at once, and with it its count} {
    list [jobs_with unset] [jobs_with 1] [jobs_with 2] [jobs_with 16]
} {4 1 2 16}

test sizing-48 {a count of zero fails} -body {
    jobs_with 0
} -returnCodes error -result {STUDY_JOBS is '0', not a count of one or more}

test sizing-49 {a count that is no whole number fails} {
    lmap setting {two 1.5 {} -2} {
        list [catch {jobs_with $setting} message] $message
    }
} {{1 {STUDY_JOBS is 'two', not a count of one or more}} {1 {STUDY_JOBS is '1.5', not a count of one or more}} {1 {STUDY_JOBS is '', not a count of one or more}} {1 {STUDY_JOBS is '-2', not a count of one or more}}}
