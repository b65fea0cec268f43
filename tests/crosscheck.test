source [file join [file dirname [info script]] .. study crosscheck crosscheck.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases crosscheck]
set inverter {
    supplies {VDDH vdd VSS 0}
    inputs {A VDDH}
    outputs {Y VDDH}
    functions {Y !A}
    arcs {{A Y negative_unate}}
    states {{A 0} {A 1}}
}
set corner {name typical process tt vdd 3.3 temp 25}

proc read_case {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

# meas values of one edge pair of an inverter, with the output where the window ends
proc values {rise_output fall_output {leakage_0 -1e-13} {leakage_1 -2e-13}} {
    dict create leakage_0_vddh $leakage_0 leakage_1_vddh $leakage_1 leakage_0_in 0 leakage_1_in 0 \
        point_1_supply_vddh_rise -1e-14 point_1_input_rise -1.5e-14 point_1_output_y_rise $rise_output \
        point_1_supply_vddh_fall -8e-14 point_1_input_fall 1.5e-14 point_1_output_y_fall $fall_output
}

test crosscheck-1 {values printed by meas are read by name} {
    dict get [measured [read_case measured.txt] {leakage_1_vddh point_0_supply_vddh_rise}] point_0_supply_vddh_rise
} -1.2e-14

test crosscheck-2 {a value that ngspice did not print fails} -body {
    measured [read_case measured.txt] {leakage_0_vddh point_0_input_rise}
} -returnCodes error -result {ngspice printed no value for point_0_input_rise}

test crosscheck-3 {a value that is no number fails} -body {
    measured [read_case measured_garbled.txt] {leakage_0_vddh leakage_1_vddh}
} -returnCodes error -result {ngspice printed no value for leakage_0_vddh}

test crosscheck-4 {energy less the load's C V2 on the rising output, and capacitance from the input charge} {
    set figures [second_figures [values 0.01 3.29] $inverter $corner {{point_1 1e-10 1e-14}}]
    lmap value [list [dict get $figures point_1 energy VDDH fall_power] [dict get $figures point_1 energy VDDH rise_power] \
        [dict get $figures point_1 rise_capacitance] [dict get $figures leakage 1 VDDH]] {format %.4g $value}
} {0.033 0.1551 0.004545 0.66}

test crosscheck-5 {the leakage of the state after the edge is taken, the larger one after a rising input} {
    set figures [second_figures [values 0.01 3.29 0 -1e-6] $inverter $corner {{point_1 1e-10 1e-14}}]
    format %.4g [dict get $figures point_1 energy VDDH fall_power]
} -0.099

test crosscheck-6 {the same with the larger one after a falling input} {
    set figures [second_figures [values 0.01 3.29 -1e-6 0] $inverter $corner {{point_1 1e-10 1e-14}}]
    format %.4g [dict get $figures point_1 energy VDDH rise_power]
} 0.0231

test crosscheck-7 {an output 2% of VDDH from its rail at the end of the window counts as settled} {
    set figures [second_figures [values 0.065 3.3] $inverter $corner {{point_1 1e-10 1e-14}}]
    format %.4g [dict get $figures point_1 energy VDDH fall_power]
} 0.033

test crosscheck-8 {an output just past 2% from its rail fails} -body {
    second_figures [values 0.067 3.3] $inverter $corner {{point_1 1e-10 1e-14}}
} -returnCodes error -result {point_1: Y is at 0.067 V, not settled at 0 V, at the end of the window}

test crosscheck-9 {figures of the library by state, edge and table point} {
    set figures [liberty_figures [file join $cases small.lib] INV $inverter {{0.2 0.02}} {0.05 0.001}]
    list [dict get $figures leakage 0 VDDH] [dict get $figures leakage 1 VDDH] [dict get $figures capacitance fall_capacitance] \
        [dict get $figures {0.2 0.02} VDDH rise_power] [dict get $figures {0.2 0.02} VDDH fall_power]
} {0.3 0.6 0.0047 0.046 -0.007}

test crosscheck-10 {a library without the leakage of one state fails} -body {
    liberty_figures [file join $cases one_state.lib] INV $inverter {{0.2 0.02}} {0.05 0.001}
} -returnCodes error -result {INV has no leakage for A at 1}

test crosscheck-11 {a leakage state of another pin fails} -body {
    liberty_figures [file join $cases other_pin.lib] INV $inverter {{0.2 0.02}} {0.05 0.001}
} -returnCodes error -result {INV has a leakage state B that is not its input alone}

test crosscheck-12 {a point that the table lacks fails} -body {
    liberty_figures [file join $cases small.lib] INV $inverter {{0.5 0.02}} {0.05 0.001}
} -returnCodes error -match glob -result {*has no point at slew 0.5 and load 0.02}

test crosscheck-13 {a deviation at the bound passes, above or below} {
    lindex [compare {{energy e1 1.02 1.0} {energy e2 0.98 1.0}} {energy 0.0200001}] 0
} 0

test crosscheck-14 {a deviation just past the bound fails, above} {
    lindex [compare {{energy e1 1.0201 1.0} {energy e2 1.0 1.0}} {energy 0.02}] 0
} 1

test crosscheck-15 {a deviation just past the bound fails, below} {
    lindex [compare {{energy e1 1.0 1.0} {energy e2 0.9799 1.0}} {energy 0.02}] 0
} 1

test crosscheck-16 {each kind has its own bound} {
    lindex [compare {{leakage l 1.04 1.0} {energy e 1.01 1.0}} {leakage 0.05 energy 0.02}] 0
} 0

test crosscheck-17 {a factor of two fails} {
    lindex [compare {{capacitance c 0.0092 0.0046}} {capacitance 0.02}] 0
} 1

test crosscheck-18 {a missing figure fails the comparison} -body {
    compare {{energy e {} 1.0}} {energy 0.02}
} -returnCodes error -result {e: no number to compare (, 1.0)}

test crosscheck-19 {a second simulation of zero fails} -body {
    compare {{energy e 0.1 0}} {energy 0.02}
} -returnCodes error -result {e: the second simulation gives zero}

# level shifters
set shifter {
    supplies {VDDH vdd VDDL vddl VSS 0}
    inputs {A VDDL}
    outputs {X VDDH X_N VDDH}
    functions {X A X_N !A}
    arcs {{A X positive_unate} {A X_N negative_unate}}
    energy X
    states {{A 0} {A 1}}
}
set shifter_corner {name typical process tt vdd 3.3 vddl 1.2 temp 25}

# VDDH gives 200 fC when A rises and 300 fC when it falls, VDDL 10 fC and 20 fC; no leakage
proc shifter_values {{x_after_fall 0.01}} {
    dict create leakage_0_vddh 0 leakage_0_vddl 0 leakage_1_vddh 0 leakage_1_vddl 0 leakage_0_in 0 leakage_1_in -1e-11 \
        point_1_supply_vddh_rise -2e-13 point_1_supply_vddl_rise -1e-14 point_1_input_rise -1.2e-14 \
        point_1_output_x_rise 3.3 point_1_output_x_n_rise 0.0 \
        point_1_supply_vddh_fall -3e-13 point_1_supply_vddl_fall -2e-14 point_1_input_fall 1.2e-14 \
        point_1_output_x_fall $x_after_fall point_1_output_x_n_fall 3.3
}

# by hand: 660 fJ less 10 fF x 3.3 V^2 for X rising, 990 fJ less the same for X_N rising, VDDL 12 fJ and 24 fJ,
# and the cycle is all that both supplies give, 660 + 990 + 12 + 24 fJ
test crosscheck-20 {a shifter's energy of each supply stands on the edges of X, and the cycle holds it all} {
    set figures [second_figures [shifter_values] $shifter $shifter_corner {{point_1 1e-10 1e-14}}]
    lmap value [list [dict get $figures point_1 energy VDDH rise_power] [dict get $figures point_1 energy VDDH fall_power] \
        [dict get $figures point_1 energy VDDL rise_power] [dict get $figures point_1 energy VDDL fall_power] \
        [dict get $figures point_1 cycle] [dict get $figures point_1 rise_capacitance]] {format %.4g $value}
} {0.5511 0.8811 0.012 0.024 1.686 0.01}

test crosscheck-21 {the energy carried on X_N stands on its own edges, the other way round} {
    set figures [second_figures [shifter_values] [dict replace $shifter energy X_N] $shifter_corner {{point_1 1e-10 1e-14}}]
    lmap value [list [dict get $figures point_1 energy VDDH fall_power] [dict get $figures point_1 energy VDDH rise_power]] {format %.4g $value}
} {0.5511 0.8811}

test crosscheck-22 {a shifter output short of its rail fails by its name} -body {
    second_figures [shifter_values 0.07] $shifter $shifter_corner {{point_1 1e-10 1e-14}}
} -returnCodes error -result {point_1: X is at 0.070 V, not settled at 0 V, at the end of the window}

test crosscheck-23 {the names of a shifter's values cover both supplies and both outputs} {
    llength [second_names $shifter $shifter_corner {{point_1 1e-10 1e-14}}]
} 16

test crosscheck-24 {the library's figures of a shifter by supply} {
    set figures [liberty_figures [file join $cases shifter.lib] LS $shifter {{0.2 0.02}} {0.05 0.001}]
    list [dict get $figures leakage 0 VDDL] [dict get $figures leakage 1 VDDH] [dict get $figures capacitance rise_capacitance] \
        [dict get $figures {0.2 0.02} VDDH rise_power] [dict get $figures {0.2 0.02} VDDL fall_power]
} {2 50 0.012 0.64 0.024}

test crosscheck-25 {report_power's total for dut over one period is the cycle's energy} {
    format %.5g [cycle_energy [read_case power_report.txt] 80]
} 0.10345

test crosscheck-26 {report_power without the line for dut fails} -body {
    cycle_energy [read_case power_short.txt] 80
} -returnCodes error -result {report_power printed no line for dut}

test crosscheck-27 {a total that is no number fails} -body {
    cycle_energy [read_case power_garbled.txt] 80
} -returnCodes error -result {report_power printed 'nan' for dut, which is no number}

test crosscheck-28 {a warning of sta fails} -body {
    cycle_energy [read_case power_warning.txt] 80
} -returnCodes error -match glob -result {sta reported 'Warning: *}

# A hand calculation on the committed typical Liberty: one cycle of A at 0.2 ns and 0.02 pF is rise_power plus
# fall_power plus the load's C V2 at 3.3 V, and leakage over 80 ns, which is far below a femtojoule.
test crosscheck-29 {OpenSTA's cycle of INVHV_X1 is its two table entries and one C V2} {
    set root [file join [file dirname [info script]] ..]
    set library [file normalize [file join $root lib tulsync_typ_1p20V_3p30V_25C.lib]]
    set power [lindex [groups_of [group_named [group_named [read_liberty $library] cell INVHV_X1] pin Y] internal_power] 0]
    set hand [expr {[table_entry [lindex [groups_of $power rise_power] 0] 0.2 0.02] + [table_entry [lindex [groups_of $power fall_power] 0] 0.2 0.02] + 0.02 * 3.3 * 3.3}]
    set sta [sta_cycle INVHV_X1 $inverter $library 0.2 0.02 [file join [tcltest::temporaryDirectory] sta]]
    expr {abs($sta / $hand - 1) < 0.001}
} 1

test crosscheck-30 {the input source's leakage joins VDDL in the state with A high, and the energy leaves it out} {
    set figures [second_figures [shifter_values] $shifter $shifter_corner {{point_1 1e-10 1e-14}}]
    list [format %.4g [dict get $figures leakage 1 VDDL]] [format %.4g [dict get $figures leakage 0 VDDL]] [format %.4g [dict get $figures point_1 energy VDDL rise_power]]
} {12 0 0.012}
