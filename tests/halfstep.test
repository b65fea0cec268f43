source [file join [file dirname [info script]] .. benches halfstep.tcl]

set halfstep_cases [file join [file dirname [file normalize [info script]]] cases halfstep]

proc case_text {name} {
    set file [open [file join $::halfstep_cases $name]]
    set text [read $file]
    close $file
    return $text
}

# numbers
test halfstep-1 {SPICE numbers are read with their scale} {
    lmap word {0.5n 10m 1 2meg 1e-9s} {format %g [spice_value $word]}
} {5e-10 0.01 1 2e+06 1e-09}

test halfstep-2 {a word that is no number fails} -body {
    spice_value fast
} -returnCodes error -result {'fast' is no number}

# halving
test halfstep-3 {every tran line has its step and max step halved, and nothing else changes} {
    string equal [halved_deck [case_text deck.sp]] [string trimright [case_text deck_halved.sp] \n]\n
} 1

test halfstep-4 {a tran line without a max step fails} -body {
    halved_deck [case_text deck_no_max.sp]
} -returnCodes error -result {the tran line 'tran 1n 100u' states no max step}

test halfstep-5 {a deck without a tran line fails} -body {
    halved_deck [case_text deck_no_tran.sp]
} -returnCodes error -result {the deck has no tran line}

test halfstep-6 {a step that is no number fails} -body {
    halved_deck "tran \$&step 1u 0 1n"
} -returnCodes error -result {'$&step' is no number}

# configuration
test halfstep-7 {a bench gives its deck, judgement and arguments} {
    bench_entry [file join $halfstep_cases bench.toml] wake_cell
} {deck benches/wake_cell.sp kind wake arguments {ramp_10n stair}}

test halfstep-8 {a bench that is not judged by the judge fails} -body {
    bench_entry [file join $halfstep_cases bench.toml] other_cell
} -returnCodes error -match glob -result {the bench other_cell is judged by 'python3 benches/other.py'*}

test halfstep-9 {a missing bench fails} -body {
    bench_entry [file join $halfstep_cases bench.toml] nokit_cell
} -returnCodes error -match glob -result {no bench nokit_cell in *}

test halfstep-10 {a missing configuration fails} -body {
    bench_entry [file join $halfstep_cases absent.toml] wake_cell
} -returnCodes error -match glob -result {cannot read *}

test halfstep-11 {the limits of a bench's rows, and of no other bench} {
    bench_limits [file join $halfstep_cases bench.toml] wake_cell
} {extra_crossings {max 0} glitch_pct {max 10}}

# comparison
set wake_limits {extra_crossings {max 0} glitch_pct {max 10} state_error_pct {max 10}}

test halfstep-12 {equal crossing counts and figures on the same side of their limits hold} {
    step_verdicts {extra_crossings 0 glitch_pct 3.1} {extra_crossings 0 glitch_pct 9.9} $wake_limits
} {{extra_crossings 0 0 1} {glitch_pct 3.1 9.9 1}}

test halfstep-13 {crossing counts that differ, even both past the limit, differ} {
    list [step_verdicts {extra_crossings 10} {extra_crossings 8} $wake_limits] \
        [step_verdicts {extra_crossings 8} {extra_crossings 10} $wake_limits]
} {{{extra_crossings 10 8 0}} {{extra_crossings 8 10 0}}}

test halfstep-14 {a figure just past its limit at one step and just inside at the other differs, in either order} {
    list [step_verdicts {glitch_pct 10.1} {glitch_pct 9.9} $wake_limits] [step_verdicts {glitch_pct 9.9} {glitch_pct 10.1} $wake_limits]
} {{{glitch_pct 10.1 9.9 0}} {{glitch_pct 9.9 10.1 0}}}

test halfstep-15 {a figure that the run at half the step lacks fails} -body {
    step_verdicts {glitch_pct 1} {} $wake_limits
} -returnCodes error -result {the run at half the step gave no glitch_pct}

test halfstep-16 {a figure that no row bounds fails} -body {
    step_verdicts {delay_ps 1} {delay_ps 1} $wake_limits
} -returnCodes error -result {no row bounds the figure delay_ps}

test halfstep-17 {no figures fail} -body {
    step_verdicts {} {} $wake_limits
} -returnCodes error -result {the judge gave no figures}

# runs of LSLC_X1 and LSCONV_X1 at sf_1p32V_3p60V_125C and 125 C, their printed lines cut from the logs of
# tclsh benches/halfstep.tcl
set slow_edge_runs {slope held starts set_00 set_01 set_02 set_10 set_11 set_12 set_20 set_21 set_22}
set lslc_rows [bench_limits [file join $root signoff tulsync.limits.toml] slow_edge_lslc_x1]

proc judged_step {name} {
    judge slow_edge [case_text $name.txt] $::slow_edge_runs
}

test halfstep-18 {X of copy r of LSLC_X1 crosses 163 times in the held levels at 0.5 ns and 279 times at 0.25 ns} {
    list [dict get [printed [case_text slow_edge_lslc_stated.txt]] held_r_x_crossings] \
        [dict get [printed [case_text slow_edge_lslc_halved.txt]] held_r_x_crossings]
} {163 279}

# The count of an oscillation that lasts through the held levels depends on the step, so LSLC_X1 fails the
# check there, while its row fails at both steps.
test halfstep-19 {the crossing count of an oscillating LSLC_X1 does not hold at half the step} {
    lmap row [step_verdicts [judged_step slow_edge_lslc_stated] [judged_step slow_edge_lslc_halved] $lslc_rows] {
        list [lindex $row 0] [format %.6g [lindex $row 1]] [format %.6g [lindex $row 2]] [lindex $row 3]
    }
} {{extra_crossings 320 304 0} {state_error_pct 1.01562e-05 1.01341e-05 1}}

test halfstep-20 {the slow-edge figures of LSCONV_X1 hold at half the step} {
    set rows [bench_limits [file join $root signoff tulsync.limits.toml] slow_edge_lsconv_x1]
    lmap row [step_verdicts [judged_step slow_edge_lsconv_stated] [judged_step slow_edge_lsconv_halved] $rows] {
        list [lindex $row 0] [format %.6g [lindex $row 1]] [lindex $row 3]
    }
} {{extra_crossings 0 1} {state_error_pct 1.01446e-05 1}}

# misses listed in the pending list
test halfstep-21 {a row of the pending list gives its reason} {
    pending_reason [file join $halfstep_cases pending] library:halfstep:wake_cell
} {the wake-up figures of the cell do not hold at half the step}

test halfstep-22 {a check that no row names has no reason, even where a row holds its name in the reason} {
    list [pending_reason [file join $halfstep_cases pending] library:halfstep:slow_edge_cell] \
        [pending_reason [file join $halfstep_cases pending] wake]
} {{} {}}

test halfstep-23 {a missing pending list fails} -body {
    pending_reason [file join $halfstep_cases absent] library:halfstep:wake_cell
} -returnCodes error -match glob -result {cannot read *absent}

test halfstep-24 {a listed failure is a miss, an unlisted one fails, and a listed pass fails until its row goes} {
    list [verdict 1 reason key] [verdict 1 {} key] [verdict 0 reason key] [verdict 0 {} key]
} {{{FAIL, the miss key of signoff/pending} 0} {FAIL 1} {{pass, while signoff/pending still lists key} 1} {pass 0}}
