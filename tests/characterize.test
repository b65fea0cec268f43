source [file join [file dirname [info script]] .. scripts characterize.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases char]
set inverter {
    supplies {VDDH vdd VSS 0}
    inputs {A VDDH}
    outputs {Y VDDH}
    functions {Y !A}
    arcs {{A Y negative_unate}}
    states {{A 0} {A 1}}
}
set corner {name typical process tt vdd 3.3 temp 25}
set grid [read_grid]
set leakage {{A 0} {VDDH 3.3e-12} {A 1} {VDDH 3.3e-12}}

# Waves of one table point on 10 ps steps. Slew 60 ps gives a 100 ps ramp, and a 1 fF load 2.6 ns to settle.
# The supply current rings by the given amplitude, alternating in sign from step to step after each edge.
proc synthetic {final charge {ringing 0}} {
    set times {}
    set in {}
    set out {}
    set supply {}
    set source {}
    for {set step 0} {$step <= 551} {incr step} {
        set time [expr {$step * 1e-11}]
        lappend times $time
        lappend in [expr {$time < 1e-10 ? 0.0 : $time < 2e-10 ? 3.3 * ($time - 1e-10) / 1e-10 : $time < 2.8e-9 ? 3.3 : $time < 2.9e-9 ? 3.3 * (2.9e-9 - $time) / 1e-10 : 0.0}]
        lappend out [expr {$time < 1.5e-10 ? 3.3 : $time < 3.5e-10 ? 3.3 * (3.5e-10 - $time) / 2e-10 : $time < 2.85e-9 ? 0.0 : $time < 3.05e-9 ? $final * ($time - 2.85e-9) / 2e-10 : $final}]
        set after [expr {($time >= 4e-10 && $time < 2.8e-9) || $time >= 3.1e-9}]
        lappend supply [expr {-1e-12 - ($time >= 2.9e-9 && $time < 3e-9 ? $charge / 1e-10 : 0) + $after * $ringing * ($step % 2 ? 1 : -1)}]
        lappend source [expr {$time >= 1e-10 && $time < 2e-10 ? -4.7e-5 : 0.0}]
    }
    dict create time $times in $in out_Y $out supply_VDDH $supply source $source
}

test characterize-1 {delays, transitions and input capacitance of a synthetic point} {
    set figures [measure_point $inverter $corner $grid [synthetic 3.3 1e-13] $leakage 6e-11 1e-15]
    lmap value [list [dict get $figures arcs {A Y} fall delay] [dict get $figures arcs {A Y} fall transition] [dict get $figures arcs {A Y} rise delay] [dict get $figures input_capacitance rise]] {format %.4g $value}
} {1e-10 1.2e-10 1e-10 1.424e-15}

test characterize-2 {energy is the supply's beyond leakage, less the load's CV2 on a rising output} {
    set figures [measure_point $inverter $corner $grid [synthetic 3.3 1e-13] $leakage 6e-11 1e-15]
    list [format %.4g [dict get $figures energy VDDH rise]] [expr {abs([dict get $figures energy VDDH fall]) < 1e-30}]
} {3.191e-13 1}

test characterize-3 {an output 2% of VDDH short of its rail still counts as settled} {
    set figures [measure_point $inverter $corner $grid [synthetic [expr {3.3 - 0.065}] 1e-13] $leakage 6e-11 1e-15]
    format %.4g [dict get $figures arcs {A Y} rise delay]
} 1.02e-10

test characterize-4 {an output just past 2% short of its rail fails} -body {
    measure_point $inverter $corner $grid [synthetic [expr {3.3 - 0.067}] 1e-13] $leakage 6e-11 1e-15
} -returnCodes error -match glob -result {Y is at 3.233 V, not settled*}

proc watts {found} {
    dict map {state sources} $found {dict map {port value} $sources {format %.4g $value}}
}

test characterize-5 {leakage comes from the printed supply currents} {
    watts [leakage_values "leakage_0_vvddh = -1e-12\nleakage_1_vvddh = -3e-12\n" $inverter $corner]
} {{A 0} {VDDH 3.3e-12} {A 1} {VDDH 9.9e-12}}

test characterize-6 {leakage of the other state comes from its own line, in either order} {
    watts [leakage_values "leakage_1_vvddh = -3e-12\nleakage_0_vvddh = -1e-12\n" $inverter $corner]
} {{A 0} {VDDH 3.3e-12} {A 1} {VDDH 9.9e-12}}

test characterize-7 {a state without its leakage line fails} -body {
    leakage_values "leakage_0_vvddh = -1e-12\n" $inverter $corner
} -returnCodes error -result {ngspice printed no leakage for state A 1 from VDDH}

test characterize-8 {a leakage that is no number fails} -body {
    leakage_values "leakage_0_vvddh = nan\nleakage_1_vvddh = -3e-12\n" $inverter $corner
} -returnCodes error -result {ngspice printed no leakage for state A 0 from VDDH}

test characterize-9 {the deck runs every table point and each state in one ngspice run} {
    set text [deck INVHV_X1 $inverter $corner [file join $cases INVHV_X1.spice] [points $grid]]
    list [llength [regexp -all -inline {\ntran } $text]] [llength [regexp -all -inline {\nop\n} $text]] \
        [regexp {\nxdut a y vddh vss INVHV_X1\n} $text] [regexp {\nset num_threads=1\n} $text]
} {49 2 1 1}

test characterize-10 {a netlist without the cell fails} -body {
    ports_of [file join $cases INVHV_X1.spice] BUFHV_X2
} -returnCodes error -match glob -result {*has no .subckt BUFHV_X2}

test characterize-11 {a supply named by a parameter the corner lacks fails} -body {
    rail_volts $corner vddl
} -returnCodes error -result {the corner typical has no value for vddl}

test characterize-12 {settings with a second input fail rather than lose it} -body {
    single_input NAND2 [dict replace $inverter inputs {A VDDH B VDDH}]
} -returnCodes error -result {NAND2 has 2 inputs, and the characteriser drives one}

test characterize-13 {the inverter's settings pass} {
    single_input INVHV_X1 $inverter
} {}

test characterize-14 {a supply current that rings after each edge leaves the energy as it is} {
    set figures [measure_point $inverter $corner $grid [synthetic 3.3 1e-13 6.8e-7] $leakage 6e-11 1e-15]
    list [format %.4g [dict get $figures energy VDDH rise]] [expr {abs([dict get $figures energy VDDH fall]) < 1e-16}]
} {3.191e-13 1}

# a steady current that steps at the crossing, 3 ns into a 10 ns window
proc steady {before after} {
    set times {}
    set current {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 1e-10}]
        lappend current [expr {$step < 30 ? -$before : -$after}]
    }
    list $times $current
}

test characterize-15 {the leakage before the crossing and after it are taken from their own states} {
    lassign [steady 1e-9 3e-9] times current
    format %.3g [expr {[edge_energy $times $current 3.3 0 1e-8 3e-9 3.3e-9 9.9e-9 0] + 1.0}]
} 1

test characterize-16 {the same with the larger leakage before the crossing} {
    lassign [steady 3e-9 1e-9] times current
    format %.3g [expr {[edge_energy $times $current 3.3 0 1e-8 3e-9 9.9e-9 3.3e-9 0] + 1.0}]
} 1

test characterize-17 {the states' leakage taken the wrong way round leaves a remainder} {
    lassign [steady 1e-9 3e-9] times current
    format %.2g [edge_energy $times $current 3.3 0 1e-8 3e-9 9.9e-9 3.3e-9 0]
} 2.7e-17

test characterize-18 {an input crossing outside the window fails} -body {
    lassign [steady 1e-9 1e-9] times current
    edge_energy $times $current 3.3 0 1e-8 1.1e-8 3.3e-9 3.3e-9 0
} -returnCodes error -match glob -result {the input crosses at 1.1e-08 s, outside the window}

test characterize-19 {a state without its leakage fails the point} -body {
    measure_point $inverter $corner $grid [synthetic 3.3 1e-13] {{A 0} {VDDH 3.3e-12}} 6e-11 1e-15
} -returnCodes error -result {no leakage of the state A 1 from VDDH}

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
set shifter_leakage {{A 0} {VDDH 3.3e-12 VDDL 1.2e-12} {A 1} {VDDH 3.3e-12 VDDL 1.2e-12}}

# A swings to 1.2 V, X follows it 100 ps after each 50% crossing and X_N goes the other way. VDDH gives
# 200 fC on the rising edge of A and 300 fC on the falling one, VDDL 10 fC and 20 fC, each over 100 ps,
# on top of 1 pA of leakage from each supply.
proc shifter_waves {{final_x_n 3.3}} {
    foreach name {times in x x_n vddh vddl source} {
        set $name {}
    }
    for {set step 0} {$step <= 551} {incr step} {
        set time [expr {$step * 1e-11}]
        lappend times $time
        lappend in [expr {$time < 1e-10 ? 0.0 : $time < 2e-10 ? 1.2 * ($time - 1e-10) / 1e-10 : $time < 2.8e-9 ? 1.2 : $time < 2.9e-9 ? 1.2 * (2.9e-9 - $time) / 1e-10 : 0.0}]
        set up [expr {$time < 1.5e-10 ? 0.0 : $time < 3.5e-10 ? 3.3 * ($time - 1.5e-10) / 2e-10 : $time < 2.85e-9 ? 3.3 : $time < 3.05e-9 ? 3.3 * (3.05e-9 - $time) / 2e-10 : 0.0}]
        lappend x $up
        lappend x_n [expr {$time < 2.85e-9 ? 3.3 - $up : $final_x_n * (1 - $up / 3.3)}]
        set first [expr {$step >= 20 && $step < 30}]
        set second [expr {$step >= 290 && $step < 300}]
        lappend vddh [expr {-1e-12 - $first * 2e-13 / 1e-10 - $second * 3e-13 / 1e-10}]
        lappend vddl [expr {-1e-12 - $first * 1e-14 / 1e-10 - $second * 2e-14 / 1e-10}]
        lappend source [expr {$time >= 1e-10 && $time < 2e-10 ? -4.7e-5 : 0.0}]
    }
    dict create time $times in $in out_X $x out_X_N $x_n supply_VDDH $vddh supply_VDDL $vddl source $source
}

proc femto {value} {
    format %.4g [expr {$value * 1e15}]
}

test characterize-20 {a shifter's delays are taken at half of VDDL on A and half of VDDH on its outputs} {
    set figures [measure_point $shifter $shifter_corner $grid [shifter_waves] $shifter_leakage 6e-11 1e-15]
    lmap value [list [dict get $figures arcs {A X} rise delay] [dict get $figures arcs {A X_N} fall delay] [dict get $figures arcs {A X} fall delay] [dict get $figures arcs {A X_N} rise delay]] {format %.4g $value}
} {1e-10 1e-10 1e-10 1e-10}

# by hand: 200 fC x 3.3 V less 1 fF x 3.3 V^2 for X rising, 300 fC x 3.3 V less the same for X_N rising,
# and from VDDL 10 fC and 20 fC x 1.2 V, which charges no load
test characterize-21 {each supply's energy less the C V2 of every rising output, on the edges of X} {
    set figures [measure_point $shifter $shifter_corner $grid [shifter_waves] $shifter_leakage 6e-11 1e-15]
    lmap value [list [dict get $figures energy VDDH rise] [dict get $figures energy VDDH fall] [dict get $figures energy VDDL rise] [dict get $figures energy VDDL fall]] {femto $value}
} {649.1 979.1 12 24}

test characterize-22 {the same energy carried on X_N comes on X_N's edges, the other way round} {
    set figures [measure_point [dict replace $shifter energy X_N] $shifter_corner $grid [shifter_waves] $shifter_leakage 6e-11 1e-15]
    lmap value [list [dict get $figures energy VDDH fall] [dict get $figures energy VDDH rise]] {femto $value}
} {649.1 979.1}

test characterize-23 {the input capacitance is the charge over VDDL} {
    set figures [measure_point $shifter $shifter_corner $grid [shifter_waves] $shifter_leakage 6e-11 1e-15]
    femto [dict get $figures input_capacitance rise]
} 3.917

test characterize-24 {a second output short of its rail fails by its name} -body {
    measure_point $shifter $shifter_corner $grid [shifter_waves 3.2] $shifter_leakage 6e-11 1e-15
} -returnCodes error -match glob -result {X_N is at 3.200 V, not settled*}

test characterize-25 {leakage of a shifter comes from both of its supplies} {
    watts [leakage_values "leakage_0_vvddh = -1e-12\nleakage_0_vvddl = -2e-12\nleakage_1_vvddh = -3e-12\nleakage_1_vvddl = -4e-12\n" $shifter $shifter_corner]
} {{A 0} {VDDH 3.3e-12 VDDL 2.4e-12} {A 1} {VDDH 9.9e-12 VDDL 4.8e-12}}

test characterize-26 {a shifter without the VDDL leakage line fails} -body {
    leakage_values "leakage_0_vvddh = -1e-12\nleakage_1_vvddh = -3e-12\nleakage_1_vvddl = -4e-12\n" $shifter $shifter_corner
} -returnCodes error -result {ngspice printed no leakage for state A 0 from VDDL}

test characterize-27 {the deck drives A to VDDL, loads both outputs and records both supplies} {
    set text [deck LSLC_X1 $shifter $shifter_corner [file join $cases LSLC_X1.spice] [points $grid]]
    list [regexp {\nvin a 0 dc 0 pwl\(0 0 \{start\} 0 \{start\+slew/0.6\} 1.2 } $text] [regexp {\ncx x 0 \{load\}\ncx_n x_n 0 \{load\}\n} $text] \
        [regexp {\nwrdata point_0_0.txt v\(a\) v\(x\) v\(x_n\) i\(vvddh\) i\(vvddl\) i\(vin\)\n} $text] [wave_names $shifter $shifter_corner]
} {1 1 1 {in out_X out_X_N supply_VDDH supply_VDDL source}}

test characterize-28 {the shifter's settings pass} {
    single_input LSLC_X1 $shifter
} {}

test characterize-29 {two outputs without the one that carries the energy fail} -body {
    single_input LSLC_X1 [dict remove $shifter energy]
} -returnCodes error -result {the settings name no output to carry the energy of its 2 outputs}

test characterize-30 {energy carried on a pin that is no output fails} -body {
    single_input LSLC_X1 [dict replace $shifter energy A]
} -returnCodes error -result {the energy is put on A, which is no output}

test characterize-31 {an output without its arc fails} -body {
    single_input LSLC_X1 [dict replace $shifter arcs {{A X positive_unate}}]
} -returnCodes error -result {LSLC_X1 has 1 arcs for 2 outputs, and the characteriser measures one arc an output}

test characterize-32 {two arcs to one output fail} -body {
    single_input LSLC_X1 [dict replace $shifter arcs {{A X positive_unate} {A X negative_unate}}]
} -returnCodes error -result {LSLC_X1 has two arcs to one output}

test characterize-33 {an arc from another pin fails} -body {
    single_input LSLC_X1 [dict replace $shifter arcs {{A X positive_unate} {B X_N negative_unate}}]
} -returnCodes error -match glob -result {LSLC_X1 has the arc 'B X_N negative_unate'*}

test characterize-34 {an arc without a unate sense fails} -body {
    single_input LSLC_X1 [dict replace $shifter arcs {{A X positive_unate} {A X_N non_unate}}]
} -returnCodes error -match glob -result {LSLC_X1 has the arc 'A X_N non_unate'*}


test characterize-35 {the input source's leakage is its current times the input's level, none when the input is low} {
    watts [dict create state [input_leakage "leakage_0_vin = 2e-12\nleakage_1_vin = -1e-11\n" $shifter $shifter_corner]]
} {state {{A 0} -0 {A 1} 1.2e-11}}

test characterize-36 {a state without the input source's leakage fails} -body {
    input_leakage "leakage_0_vin = 2e-12\n" $shifter $shifter_corner
} -returnCodes error -result {ngspice printed no leakage for state A 1 from the input}

test characterize-37 {a shifter's edges are given the settling time of its settings} {
    lmap plan [list [edge_plan $shifter 6e-11 1e-15] [edge_plan [dict replace $shifter settle 8] 6e-11 1e-15]] {format %.4g [lindex $plan 2]}
} {2.8e-09 8.8e-09}
