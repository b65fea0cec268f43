source [file join [file dirname [info script]] .. benches judge.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases judge]

proc judged {kind name arguments} {
    set file [open [file join $::cases $name.txt]]
    set text [read $file]
    close $file
    dict map {key value} [judge $kind $text $arguments] {format %.5g $value}
}

set standby_states {o1 high t1 high}

# standby
# In the case file t1_x stands 0.1 V below 3.3 V, which is 3.0303% of VDDH.
test judge-1 {the worst hold error and the largest current of the instances} {
    judged standby standby $standby_states
} {hold_error_pct 3.0303 vddh_current_na 2}

test judge-2 {a node 0.331 V from its level reads just past 10%} {
    dict get [judged standby standby_past $standby_states] hold_error_pct
} 10.03

test judge-3 {a node 0.329 V from its level reads just inside 10%} {
    dict get [judged standby standby_inside $standby_states] hold_error_pct
} 9.9697

test judge-4 {the worst instance counts in either order} {
    list [dict get [judged standby standby {t1 high o1 high}] hold_error_pct] [dict get [judged standby standby {o1 high t1 high}] hold_error_pct]
} {3.0303 3.0303}

test judge-5 {a cell without X_N is judged on X and the inner pair} {
    dict get [judged standby standby_no_xn $standby_states] hold_error_pct
} 3.0303

test judge-6 {a missing inner node fails} -body {
    judged standby standby_missing $standby_states
} -returnCodes error -result {ngspice printed no o1_lat_nb}

test judge-7 {a garbled level fails} -body {
    judged standby standby_garbled $standby_states
} -returnCodes error -match glob -result {*which is no number}

test judge-8 {an instance held in the wrong state reads as a full error} {
    dict get [judged standby standby {o1 low t1 high}] hold_error_pct
} 100

# power-up
# In the case file copy s settles low with lat_nb 0.1 V above 0 V, which is 3.0303% of VDDH.
test judge-9 {each instance is judged against the nearer valid state} {
    judged powerup powerup {f s}
} {state_error_pct 3.0303}

test judge-10 {outputs that look valid over an inner pair in neither state fail} {
    dict get [judged powerup powerup_inner {f s}] state_error_pct
} 98.242

test judge-11 {the worst instance counts in either order} {
    list [judged powerup powerup {s f}] [judged powerup powerup_inner {s f}]
} {{state_error_pct 3.0303} {state_error_pct 98.242}}

# minimum VDDL from the bisection trace
test judge-12 {the lowest step that switched is the figure} {
    judged vddl_min vddl_min {}
} {vddl_min_v 0.96125}

test judge-13 {a shifter that switches at the bottom of the range reads the bottom} {
    judged vddl_min vddl_min_floor {}
} {vddl_min_v 0.5}

test judge-14 {a shifter that does not switch at the top of the range fails} -body {
    judged vddl_min vddl_min_never {}
} -returnCodes error -result {the shifter does not switch at the top of the range, 1.32 V}

test judge-15 {a step away from the middle of its interval fails} -body {
    judged vddl_min vddl_min_astray {}
} -returnCodes error -match glob -result {step 4 tried 1.05 V where the bisection stood at 1.0125 V}

test judge-16 {a step 0.11 mV from the middle fails} -body {
    judged vddl_min vddl_min_past {}
} -returnCodes error -match glob -result {step 5 tried 0.96136 V*}

test judge-17 {a step 0.09 mV from the middle, as ngspice rounds it, passes} {
    judged vddl_min vddl_min_inside {}
} {vddl_min_v 0.96134}

test judge-18 {a trace of two steps fails} -body {
    judged vddl_min vddl_min_short {}
} -returnCodes error -result {the search printed 2 steps, fewer than three}

test judge-19 {a switched flag that is no number fails} -body {
    judged vddl_min vddl_min_garbled {}
} -returnCodes error -match glob -result {*which is no number}

# paper comparison
test judge-20 {gains are the share of the conventional delay saved} {
    judged gains gains {}
} {tplh_gain_pct 50 tphl_gain_pct 0}

test judge-21 {a delay that is not positive fails} -body {
    judged gains gains_negative {}
} -returnCodes error -match glob -result {a tplh delay is not positive*}

test judge-22 {an unknown judgement fails} -body {
    judge nokit_judgement "" {}
} -returnCodes error -result {no judgement called nokit_judgement}

# slow edges and wake-up
# The printouts are the name and value lines of signoff's runs of the benches on the extracted cells at
# typ_1p20V_3p30V_25C and -40 C, where VDDH is 3.3 V and VDDL 1.2 V. Each case sets a value, removes one (-) or
# adds a line (+).
proc edited {name changes} {
    set file [open [file join $::cases $name.txt]]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    foreach {key value} $changes {
        if {$key eq "+"} {
            lappend lines $value
            continue
        }
        set index [lsearch -regexp $lines "^$key = "]
        if {$value eq "-"} {
            set lines [lreplace $lines $index $index]
        } elseif {$index < 0} {
            lappend lines "$key = $value"
        } else {
            lset lines $index "$key = $value"
        }
    }
    join $lines \n
}

proc judged_edit {kind name changes arguments} {
    dict map {key value} [judge $kind [edited $name $changes] $arguments] {format %.5g $value}
}

set slow_edge_runs {slope held starts set_00 set_01 set_02 set_10 set_11 set_12 set_20 set_21 set_22}

test judge-23 {the clean cell reads no extra crossing and a state error far inside its row} {
    set figures [judged_edit slow_edge slow_edge_printout {} $slow_edge_runs]
    list [dict get $figures extra_crossings] [expr {[dict get $figures state_error_pct] < 1e-3}]
} {0 1}

test judge-24 {an edge with no crossing is a missing edge} {
    dict get [judged_edit slow_edge slow_edge_printout {held_r_x_crossings 0} $slow_edge_runs] extra_crossings
} 1

test judge-25 {two and three crossings on one edge read as one and two extra} {
    list [dict get [judged_edit slow_edge slow_edge_printout {held_r_lat_b_crossings 2} $slow_edge_runs] extra_crossings] \
        [dict get [judged_edit slow_edge slow_edge_printout {held_r_lat_b_crossings 3} $slow_edge_runs] extra_crossings]
} {1 2}

test judge-26 {unequal counts of the two copies count in either order} {
    list [dict get [judged_edit slow_edge slow_edge_printout {slope_r_x_crossings 4 slope_f_x_crossings 3} $slow_edge_runs] extra_crossings] \
        [dict get [judged_edit slow_edge slow_edge_printout {slope_r_x_crossings 3 slope_f_x_crossings 4} $slow_edge_runs] extra_crossings]
} {3 3}

test judge-27 {unequal counts of two runs count in either order of the runs} {
    set changes {slope_f_x_n_crossings 5 held_f_x_n_crossings 2}
    list [dict get [judged_edit slow_edge slow_edge_printout $changes {slope held starts set_00}] extra_crossings] \
        [dict get [judged_edit slow_edge slow_edge_printout $changes {held slope starts set_00}] extra_crossings]
} {4 4}

# 0.331 V from 3.3 V is 10.03% of VDDH, and 0.329 V is 9.9697%.
test judge-28 {a final level 0.331 V off reads just past 10% and one 0.329 V off just inside} {
    list [dict get [judged_edit slow_edge slow_edge_printout {held_r_x 2.969} $slow_edge_runs] state_error_pct] \
        [dict get [judged_edit slow_edge slow_edge_printout {held_r_x 2.971} $slow_edge_runs] state_error_pct]
} {10.03 9.9697}

test judge-29 {the worst node set counts in either order} {
    set changes {set_01_r_x 3.1 set_21_f_x_n 3.2}
    list [dict get [judged_edit slow_edge slow_edge_printout $changes {slope starts set_01 set_21}] state_error_pct] \
        [dict get [judged_edit slow_edge slow_edge_printout $changes {slope starts set_21 set_01}] state_error_pct]
} {6.0606 6.0606}

test judge-30 {a copy that starts on the wrong branch fails} -body {
    judged_edit slow_edge slow_edge_printout {slope_f_x_start 1.6} $slow_edge_runs
} -returnCodes error -result {slope_f starts on the wrong branch, x at 1.6 V where the high state holds it high}

test judge-31 {an aborted run fails} -body {
    judged_edit slow_edge slow_edge_printout {+ {doAnalyses: TRAN:  Timestep too small; time = 1.64909e-06}} $slow_edge_runs
} -returnCodes error -result {ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.64909e-06}

test judge-32 {a window 1 mV past the top of the sweep fails, and one 1 mV inside passes} -body {
    list [dict get [judged_edit slow_edge slow_edge_printout {sweep_r_trip 1.159} $slow_edge_runs] extra_crossings] \
        [catch {judged_edit slow_edge slow_edge_printout {sweep_r_trip 1.161} $slow_edge_runs} message] $message
} -result {0 1 {the window of r, 1.121 to 1.201 V, lies outside the sweep from 0 to 1.2 V}}

test judge-33 {a window 1 mV past the bottom of the sweep fails, and one 1 mV inside passes} -body {
    list [dict get [judged_edit slow_edge slow_edge_printout {sweep_f_trip 0.041} $slow_edge_runs] extra_crossings] \
        [catch {judged_edit slow_edge slow_edge_printout {sweep_f_trip 0.039} $slow_edge_runs} message] $message
} -result {0 1 {the window of f, -0.001 to 0.079 V, lies outside the sweep from 0 to 1.2 V}}

test judge-34 {a sweep that found no trip fails} -body {
    judged_edit slow_edge slow_edge_printout {sweep_f_trip -} $slow_edge_runs
} -returnCodes error -result {ngspice printed no sweep_f_trip}

test judge-35 {a cell without X_N is judged on X and the inner pair} {
    set figures [judged_edit slow_edge slow_edge_lsconv_printout {held_f_lat_nb_crossings 2} $slow_edge_runs]
    list [dict get $figures extra_crossings] [expr {[dict get $figures state_error_pct] < 1e-3}]
} {1 1}

test judge-36 {a crossing count that is no whole number fails} -body {
    judged_edit slow_edge slow_edge_printout {slope_r_x_crossings 1.5} $slow_edge_runs
} -returnCodes error -result {slope_r_x crossed 50% 1.5 times, which is no count}

test judge-37 {a garbled crossing count fails} -body {
    judged_edit slow_edge slow_edge_printout {slope_r_x_crossings 1.O} $slow_edge_runs
} -returnCodes error -match glob -result {*which is no number}

test judge-38 {a missing crossing count of a first stage fails} -body {
    judged_edit slow_edge slow_edge_printout {held_f_lat_nb_crossings -} $slow_edge_runs
} -returnCodes error -result {ngspice printed no held_f_lat_nb_crossings}

test judge-39 {runs without node sets fail} -body {
    judged_edit slow_edge slow_edge_printout {} {slope held}
} -returnCodes error -match glob -result {the slow-edge judgement needs*}

set wake_runs {fast slope held}

test judge-40 {the clean cell reads no extra crossing and a glitch far inside its row} {
    set figures [judged_edit wake wake_printout {} $wake_runs]
    list [dict get $figures extra_crossings] [expr {[dict get $figures glitch_pct] < 1e-2}] \
        [expr {[dict get $figures state_error_pct] < 1e-2}]
} {0 1 1}

test judge-41 {no crossing where the held state differs from A is a missing edge} {
    dict get [judged_edit wake wake_printout {slope_lh_x_crossings 0} $wake_runs] extra_crossings
} 1

test judge-42 {two crossings of a first stage that must stay read as two extra} {
    dict get [judged_edit wake wake_printout {held_hh_lat_b_crossings 2} $wake_runs] extra_crossings
} 2

# 0.3333 V is 10.1% of 3.3 V, and 0.3267 V is 9.9%.
test judge-43 {a glitch of 0.3333 V reads just past 10% and one of 0.3267 V below 0 V just inside} {
    list [dict get [judged_edit wake wake_printout {held_hh_x_n_highest 0.3333} $wake_runs] glitch_pct] \
        [dict get [judged_edit wake wake_printout {fast_ll_x_lowest -0.3267} $wake_runs] glitch_pct]
} {10.1 9.9}

test judge-44 {the worst of each figure counts in either order of the runs and copies} {
    set changes {fast_hh_x_lowest 3.0 slope_ll_x_n_lowest 3.1 fast_lh_x_crossings 3 slope_hl_x_crossings 2 fast_hl_x 0.2 slope_lh_x 3.1}
    list [judged_edit wake wake_printout $changes {fast slope}] [judged_edit wake wake_printout $changes {slope fast}]
} {{extra_crossings 2 glitch_pct 9.0909 state_error_pct 6.0606} {extra_crossings 2 glitch_pct 9.0909 state_error_pct 6.0606}}

test judge-45 {a copy whose sweep starts on the wrong branch fails} -body {
    judged_edit wake wake_printout {sweep_lh_x_start 3.3} $wake_runs
} -returnCodes error -result {sweep_lh starts on the wrong branch, x at 3.3 V where the low state holds it low}

test judge-46 {a copy whose transient starts on the wrong branch fails} -body {
    judged_edit wake wake_printout {held_hh_lat_b_start 3.0} $wake_runs
} -returnCodes error -result {held_hh starts on the wrong branch, lat_b at 3.0 V where the high state holds it low}

test judge-47 {an aborted run fails} -body {
    judged_edit wake wake_printout {+ {Error: Transient op failed, timestep too small}} $wake_runs
} -returnCodes error -result {ngspice: Error: Transient op failed, timestep too small}

test judge-48 {a window past the top of the sweep fails} -body {
    judged_edit wake wake_printout {sweep_l_trip 1.161} $wake_runs
} -returnCodes error -result {the window of l, 1.121 to 1.201 V, lies outside the sweep from 0 to 1.2 V}

test judge-49 {a cell without X_N is judged on X and the inner pair} {
    dict get [judged_edit wake wake_lsconv_printout {held_hl_lat_nb_crossings 3} $wake_runs] extra_crossings
} 2

test judge-50 {a garbled extreme fails} -body {
    judged_edit wake wake_printout {slope_hh_x_highest 3,3} $wake_runs
} -returnCodes error -match glob -result {*which is no number}

test judge-51 {a missing extreme fails} -body {
    judged_edit wake wake_printout {held_ll_x_highest -} $wake_runs
} -returnCodes error -result {ngspice printed no held_ll_x_highest}

test judge-52 {a wake-up judgement without runs fails} -body {
    judged_edit wake wake_printout {} {}
} -returnCodes error -result {the wake-up judgement needs its runs}

# the command
test judge-53 {a missing log fails the command} -setup {
    set folder [makeDirectory judge_missing_log]
} -body {
    set env(SIGNOFF_DIR) $folder
    list [catch {exec tclsh [file join [file dirname $cases] .. .. benches judge.tcl] wake fast} message] \
        [string match "*cannot read*run.log*" $message]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory judge_missing_log
} -result {1 1}

test judge-54 {a garbled log fails the command} -setup {
    set folder [makeDirectory judge_garbled_log]
    makeFile "fast_hh_x_crossings = one\n" run.log $folder
} -body {
    set env(SIGNOFF_DIR) $folder
    list [catch {exec tclsh [file join [file dirname $cases] .. .. benches judge.tcl] wake fast} message] \
        [string match "*which is no number*" $message]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory judge_garbled_log
} -result {1 1}
