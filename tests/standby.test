source [file join [file dirname [info script]] .. scripts standby.tcl]

# printed values of the standby bench's operating-point copies, o1 holding X high and o0 holding X low
proc printout {{high_current -1e-12} {low_current -2e-12} {x_of_o1 3.3}} {
    set lines {}
    foreach {name value} [list o1_x $x_of_o1 o1_x_n 0 o1_lat_b 0 o1_lat_nb 3.3 o1_vddh 3.3 o1_current $high_current \
        o0_x 0 o0_x_n 3.3 o0_lat_b 3.3 o0_lat_nb 0 o0_vddh 3.3 o0_current $low_current] {
        lappend lines "$name = $value"
    }
    join $lines \n
}

proc picowatts {found} {
    dict map {state watts} $found {format %.4g [expr {$watts * 1e12}]}
}

test standby-1 {each held state's leakage is VDDH times its copy's current} {
    picowatts [standby_leakage [printout -1e-12 -2e-12] 3.3]
} {high 3.3 low 6.6}

test standby-2 {the larger current in the other copy goes to the other state} {
    picowatts [standby_leakage [printout -2e-12 -1e-12] 3.3]
} {high 6.6 low 3.3}

test standby-3 {a copy 9.9% of VDDH from its state still counts} {
    picowatts [standby_leakage [printout -1e-12 -2e-12 [expr {3.3 * 0.901}]] 3.3]
} {high 3.3 low 6.6}

test standby-4 {a copy just past 10% of VDDH from its state fails} -body {
    standby_leakage [printout -1e-12 -2e-12 [expr {3.3 * 0.899}]] 3.3
} -returnCodes error -result {the copy o1 is 10.1% of VDDH away from its held state}

test standby-5 {a copy without its current fails} -body {
    standby_leakage [string map {o0_current o0_other} [printout]] 3.3
} -returnCodes error -result {ngspice printed no o0_current}

test standby-6 {a current that is no number fails} -body {
    standby_leakage [printout -1e-12 nan] 3.3
} -returnCodes error -result {ngspice printed 'o0_current = nan', which is no number}

test standby-7 {a cell without a standby bench fails} -body {
    standby INVHV_X1 typ_1p20V_3p30V_25C [file join [tcltest::temporaryDirectory] standby] [file join [tcltest::temporaryDirectory] standby.tcl]
} -returnCodes error -result {INVHV_X1 names no standby bench}
