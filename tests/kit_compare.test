source [file join [file dirname [info script]] .. study kit_compare compare.tcl]

set kit_compare_cases [file join [file dirname [file normalize [info script]]] cases kit_compare]

proc kit_case {name} {
    file join $::kit_compare_cases $name
}

proc kit_text {name} {
    set file [open [kit_case $name]]
    set text [read $file]
    close $file
    return $text
}

proc kit_cycle {name} {
    read_wrdata [kit_case $name] {a x vddh vddl}
}

proc kit_rounded {figures} {
    dict map {key value} $figures {format %.6g $value}
}

set cycle_plan {rise 1e-9 fall 21e-9 begin 0.5e-9 end 40.5e-9 stop 41e-9}

# one cycle of a shifter
# In the case A crosses 50% at 1.1 ns and 21.1 ns, X at 2.0 ns and 21.55 ns, and VDDH gives 100 uA for
# 1.1 ns and 50 uA for 0.6 ns, VDDL 10 uA for 0.25 ns twice.
test kit_compare-1 {delays, transitions and energies of a known cycle} {
    kit_rounded [shifter_figures [kit_cycle cycle.txt] $cycle_plan 1.2 3.3 {x positive} {x 10e-15}]
} {tplh_ns 0.9 tphl_ns 0.45 rise_ns 0.6 fall_ns 0.3 energy_vddh_fj 462 energy_vddl_fj 6}

test kit_compare-2 {the energy of the window's halves} {
    lmap value [half_energies [kit_cycle cycle.txt] $cycle_plan 3.3] {format %.6g $value}
} {363 99}

test kit_compare-3 {an output edge that ends just inside the window counts} {
    set waves [kit_cycle cycle.txt]
    set timing [window_timing [dict get $waves time] [dict get $waves a] [dict get $waves x] 1.2 3.3 rise rise 1e-9 2.301e-9]
    format %.6g [dict get $timing delay]
} 9e-10

test kit_compare-4 {an output edge that ends just past the window fails} -body {
    set waves [kit_cycle cycle.txt]
    window_timing [dict get $waves time] [dict get $waves a] [dict get $waves x] 1.2 3.3 rise rise 1e-9 2.299e-9
} -returnCodes error -result {the output's 80% crossing at 2.3e-09 s lies past the window's end at 2.299e-09 s}

test kit_compare-5 {a falling output checks its 20% crossing against the window} -body {
    set waves [kit_cycle cycle.txt]
    window_timing [dict get $waves time] [dict get $waves a] [dict get $waves x] 1.2 3.3 fall fall 21e-9 21.699e-9
} -returnCodes error -result {the output's 20% crossing at 2.17e-08 s lies past the window's end at 2.1699e-08 s}

test kit_compare-6 {an output not at its rail when A turns fails} -body {
    shifter_figures [kit_cycle cycle.txt] [dict replace $cycle_plan fall 2.2e-9] 1.2 3.3 {x positive} {x 10e-15}
} -returnCodes error -result {x before A falls is at 2.310 V, not at 3.3 V, at 2.2e-09 s}

test kit_compare-7 {an output just inside 2% of its rail is at the rail} {
    at_rail {0 1} {3.235 3.235} 0.5 3.3 3.3 x
} {}

test kit_compare-8 {an output just past 2% of its rail is not} -body {
    at_rail {0 1} {3.233 3.233} 0.5 3.3 3.3 x
} -returnCodes error -result {x is at 3.233 V, not at 3.3 V, at 0.5 s}

test kit_compare-9 {VDDH energy just above the loads' C V2 passes} {
    format %.6g [dict get [shifter_figures [kit_cycle cycle.txt] $cycle_plan 1.2 3.3 {x positive} {x 42e-15}] energy_vddh_fj]
} 462

test kit_compare-10 {VDDH energy below the loads' C V2 fails as a lost edge} -body {
    shifter_figures [kit_cycle cycle.txt] $cycle_plan 1.2 3.3 {x positive} {x 50e-15}
} -returnCodes error -result {VDDH gave 462 fJ in a cycle, no more than the loads' C V2 of 544.5 fJ}

test kit_compare-11 {a garbled waveform fails} -body {
    kit_cycle cycle_garbled.txt
} -returnCodes error -match glob -result {*not a number: nan}

test kit_compare-12 {a waveform line with a column missing fails} -body {
    kit_cycle cycle_short.txt
} -returnCodes error -match glob -result {*a line has 7 numbers, not 8*}

test kit_compare-13 {a missing waveform fails} -body {
    kit_cycle nocycle.txt
} -returnCodes error -match glob -result {cannot read *nocycle.txt}

# ngspice logs
test kit_compare-14 {a log with an error line fails with that line} -body {
    checked_log [kit_case error_printout.txt]
} -returnCodes error -match glob -result {*/kit_compare: Error: no such vector v(x_n)}

test kit_compare-15 {a missing log fails} -body {
    checked_log [kit_case none_printout.txt]
} -returnCodes error -match glob -result {there is no log *none_printout.txt}

# standby
set standby_outputs {x positive x_n negative}
set standby_levels {high {x 1 lat 1 lat_b 0 lat_nb 1} low {x 0 lat 0 lat_b 1 lat_nb 0}}

test kit_compare-16 {currents, hold errors and farthest nodes of both held states} {
    set found [standby_states [kit_text standby_printout.txt] $standby_outputs $standby_levels 3.3]
    dict map {state entry} $found {
        list [format %.4g [dict get $entry current_na]] [format %.4g [dict get $entry error_pct]] \
            [lmap value [dict get $entry farthest] {expr {[is_number $value] ? [format %.4g $value] : $value}}]
    }
} {high {0.0015 5 {lat_b 0.495 15}} low {0.0025 1 {lat_nb 0.66 20}}}

test kit_compare-17 {the worse output counts in either order} {
    set values [printed [kit_text standby_printout.txt]]
    list [format %.4g [hold_error $values high {x positive x_n negative} 3.3]] \
        [format %.4g [hold_error $values high {x_n negative x positive} 3.3]]
} {5 5}

test kit_compare-18 {the farthest inner node counts in either order} {
    set values [printed [kit_text standby_printout.txt]]
    list [lindex [farthest_node $values low {lat_nb 0 x 0 lat 0} 3.3] 0] [lindex [farthest_node $values low {x 0 lat 0 lat_nb 0} 3.3] 0]
} {lat_nb lat_nb}

test kit_compare-19 {a standby log without a current fails} -body {
    standby_states [kit_text standby_missing_printout.txt] $standby_outputs $standby_levels 3.3
} -returnCodes error -result {ngspice printed no low_current}

test kit_compare-20 {a standby log with a current that is no number fails} -body {
    standby_states [kit_text standby_garbled_printout.txt] $standby_outputs $standby_levels 3.3
} -returnCodes error -result {ngspice printed 'high_current = nan', which is no number}

# lowest VDDL
test kit_compare-21 {the lowest switching VDDL of a bisection trace} {
    lowest_vddl [kit_text search_printout.txt]
} 0.8075

test kit_compare-22 {a shifter that switches at the bottom of the range fails} -body {
    lowest_vddl [kit_text search_bottom_printout.txt]
} -returnCodes error -result {the shifter switches at the bottom of the range, 0.5 V, so the lowest VDDL lies below it}

test kit_compare-23 {a cut-off trace fails} -body {
    lowest_vddl [kit_text search_short_printout.txt]
} -returnCodes error -result {the search printed 2 steps, fewer than three}

# half the time step
test kit_compare-24 {an energy that moves just past 1% is flagged, up or down} {
    list [step_moved energy_vddh_fj 100 101.01] [step_moved energy_vddh_fj 100 98.99]
} {1 1}

test kit_compare-25 {an energy that moves just inside 1% is not flagged, up or down} {
    list [step_moved energy_vddh_fj 100 100.99] [step_moved energy_vddh_fj 100 99.01]
} {0 0}

test kit_compare-26 {a time that moves just past 1 ps is flagged, up or down, though under 1%} {
    list [step_moved tplh_ns 0.5 0.5011] [step_moved tplh_ns 0.5 0.4989]
} {1 1}

test kit_compare-27 {a time that moves just inside 1 ps is not flagged} {
    list [step_moved tplh_ns 0.5 0.5009] [step_moved tplh_ns 0.5 0.4991]
} {0 0}

test kit_compare-28 {a voltage is held to 1% only} {
    step_moved vddl_min_v 0.8 0.8009
} 0

# Liberty tables
# By hand at 0.1 ns and 0.01 pF, a third of the way along both intervals:
# (4 x 0.10 + 2 x 0.13 + 2 x 0.16 + 0.25) / 9 = 0.136667 ns.
test kit_compare-29 {a point between grid points is bilinear in its four neighbours} {
    set library [read_liberty [kit_case small.lib]]
    set timing [lindex [groups_of [group_named [group_named $library cell TESTINV] pin Y] timing] 0]
    lassign [table_value [lindex [groups_of $timing cell_rise] 0] 0.1 0.01] value how
    list [format %.6g $value] $how
} {0.136667 {bilinear between 0.05 and 0.2 ns, 0.005 and 0.02 pF}}

test kit_compare-30 {a point on the grid is read as it stands} {
    set library [read_liberty [kit_case small.lib]]
    set timing [lindex [groups_of [group_named [group_named $library cell TESTINV] pin Y] timing] 0]
    table_value [lindex [groups_of $timing cell_rise] 0] 0.2 0.02
} {0.25 grid}

test kit_compare-31 {a point past the grid fails} -body {
    set library [read_liberty [kit_case small.lib]]
    set timing [lindex [groups_of [group_named [group_named $library cell TESTINV] pin Y] timing] 0]
    table_value [lindex [groups_of $timing cell_rise] 0] 0.6 0.01
} -returnCodes error -result {0.6 lies outside the index from 0.05 to 0.5}

test kit_compare-32 {the figures of a cell at one point} {
    lassign [logic_figures [read_liberty [kit_case small.lib]] TESTINV 0.1 0.01] figures how
    list [kit_rounded $figures] $how
} {{area_um2 7.2576 capacitance_pf 0.004 rise_ns 0.136667 fall_ns 0.101111 rise_transition_ns 0.07 fall_transition_ns 0.0566667 energy_pj 0.02 leakage_pw 0.45 supply_v 3.3} {{bilinear between 0.05 and 0.2 ns, 0.005 and 0.02 pF}}}

test kit_compare-33 {a table whose first index is the load fails} -body {
    logic_figures [read_liberty [kit_case small.lib]] SWAPPED 0.1 0.01
} -returnCodes error -result {the template swapped_template_3x3 has total_output_net_capacitance and input_net_transition, not the input transition and the load}

test kit_compare-34 {a cell without internal power fails} -body {
    logic_figures [read_liberty [kit_case small.lib]] NOPOWER 0.1 0.01
} -returnCodes error -result {NOPOWER has 0 internal_power groups from A}

# areas
test kit_compare-35 {a macro's area from its SIZE} {
    format %.6g [macro_area [read_lef [kit_case small.lef]] TESTINV]
} 7.2576

test kit_compare-36 {a macro without SIZE fails} -body {
    macro_area [read_lef [kit_case small.lef]] NOSIZE
} -returnCodes error -result {the MACRO NOSIZE has no SIZE}

test kit_compare-37 {a missing macro fails} -body {
    macro_area [read_lef [kit_case small.lef]] NOCELL
} -returnCodes error -result {no MACRO NOCELL in the LEF}

# figures file
test kit_compare-38 {the figures file names its generator and holds one line a key} {
    figures_text "run 1" {typ {C1 {a 1 b 2.5}}} {L1 {area_um2 1}}
} "# Generated by study/kit_compare/compare.tcl; run 1\nshifters {typ {C1 {a 1 b 2.5}}}\nlogic {L1 {area_um2 1}}"

test kit_compare-39 {a blank figure fails the figures file} -body {
    figures_text "run 1" {typ {C1 {a {} b 2.5}}} {L1 {area_um2 1}}
} -returnCodes error -result {typ C1 has '' for a, which is no number}

test kit_compare-40 {a shifter without figures fails the figures file} -body {
    figures_text "run 1" {typ {C1 {}}} {L1 {area_um2 1}}
} -returnCodes error -result {typ C1 has no figures}

# job count
test kit_compare-41 {two runs at once unless STUDY_JOBS says otherwise} -setup {
    set saved [array get env STUDY_JOBS]
    unset -nocomplain env(STUDY_JOBS)
} -body {
    study_jobs
} -cleanup {
    array set env $saved
} -result 2

test kit_compare-42 {a count of zero fails} -setup {
    set saved [array get env STUDY_JOBS]
    set env(STUDY_JOBS) 0
} -body {
    study_jobs
} -returnCodes error -cleanup {
    unset env(STUDY_JOBS)
    array set env $saved
} -result {STUDY_JOBS is '0', not a count of one or more}

# decks
test kit_compare-43 {the delay deck states its step and halves it with the max step} {
    set corner [locked_corner typ_1p20V_3p30V_25C]
    lmap step {5e-12 2.5e-12} {
        set text [delay_deck sg13g2_LevelUp $corner $step [cell_loads sg13g2_LevelUp]]
        list [regexp -line -inline {^\* .*$} $text] [regexp -line -inline {^tran .*$} $text]
    }
} {{{{* sg13g2_LevelUp delay and energy at typ_1p20V_3p30V_25C, time step 5e-12 s, written by study/kit_compare/compare.tcl}} {{tran 1e-12 4.1e-08 0 5e-12}}} {{{* sg13g2_LevelUp delay and energy at typ_1p20V_3p30V_25C, time step 2.5e-12 s, written by study/kit_compare/compare.tcl}} {{tran 5e-13 4.1e-08 0 2.5e-12}}}}

test kit_compare-44 {the delay deck ramps A 0.1 ns from 20% to 80% and loads X} {
    set text [delay_deck sg13g2_LevelUp [locked_corner typ_1p20V_3p30V_25C] 5e-12 [cell_loads sg13g2_LevelUp]]
    list [regexp -line -inline {^va .*$} $text] [regexp -all -line -inline {^c.*$} $text]
} {{{va a 0 pwl(0 0 1e-09 0 1.16667e-09 1.2 2.1e-08 1.2 2.11667e-08 0)}} {{cx x 0 1e-14}}}

test kit_compare-45 {every output of LSLC_X1 carries the load, and X the heavier one where asked} {
    list [load_lines [cell_loads LSLC_X1]] [load_lines [cell_loads LSLC_X1 20e-15]]
} {{{cx x 0 1e-14} {cx_n x_n 0 1e-14}} {{cx x 0 2e-14} {cx_n x_n 0 1e-14}}}

test kit_compare-46 {the standby deck holds VDDL and A at 0 V and sets the inner nodes of sg13g2_LevelUp} {
    set text [standby_deck sg13g2_LevelUp [locked_corner typ_1p20V_3p30V_25C]]
    list [regexp -line -inline {^xhigh .*$} $text] [regexp -line -inline {^v_high_a .*$} $text] [regexp -line -inline {^\.nodeset .*xhigh.*$} $text]
} {{{xhigh 0 n_high_vddh 0 n_high_a n_high_x sg13g2_LevelUp}} {{v_high_a n_high_a 0 0}} {{.nodeset v(n_high_x)=3.3 v(xhigh.lvld)=3.3 v(xhigh.lvld_n)=0.0 v(xhigh.i_n)=0.0}}}

test kit_compare-47 {the search deck states its step} {
    regexp -all -line -inline {^\s*tran .*$} [search_deck sg13g2_LevelUp [locked_corner slow_1p08V_3p60V_125C] 5e-11]
} {{  tran 5e-11 81n 0 5e-11}}

# load check
test kit_compare-48 {an extra load's energy just inside 10% of C V2 passes} {
    lindex [load_check {LSCONV_X1 {hand 100.0 rise 109.9 fall 0}}] 1
} {}

test kit_compare-49 {an extra load's energy just past 10% of C V2 fails, high or low} {
    lmap rise {110.1 89.9} {
        llength [lindex [load_check [list LSCONV_X1 [list hand 100.0 rise $rise fall 0]]] 1]
    }
} {1 1}

test kit_compare-50 {the kit's cell is shown without a bound} {
    lindex [load_check {sg13g2_LevelUp {hand 100.0 rise 50 fall -10}}] 1
} {}

cleanupTests
