source [file join [file dirname [info script]] .. scripts liberty.tcl]
source [file join [file dirname [info script]] .. scripts libparse.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set library [file join [file dirname [file normalize [info script]]] .. lef tulsync.lef]

test liberty-1 {a state becomes a Liberty condition} {
    condition {A 0 B 1}
} {!A & B}

test liberty-2 {the written Liberty reads back in Liberty units} {
    set out [file join [tcltest::temporaryDirectory] small.lib]
    write_liberty typ_1p20V_3p30V_25C {INVHV_X1 TAPHV} [file join $cases char] $library $out
    set cell [group_named [read_liberty $out] cell INVHV_X1]
    set timing [lindex [groups_of [group_named $cell pin Y] timing] 0]
    set power [lindex [groups_of [group_named $cell pin Y] internal_power] 0]
    list [attribute $cell area] [attribute $cell cell_leakage_power] \
        [table_entry [lindex [groups_of $timing cell_rise] 0] 0.2 0.01] \
        [table_entry [lindex [groups_of $timing fall_transition] 0] 0.1 0.02] \
        [table_entry [lindex [groups_of $power fall_power] 0] 0.1 0.01] \
        [attribute [group_named $cell pin A] capacitance]
} {7.2576 2.5 0.3 0.065 -0.001 0.0045}

test liberty-3 {each state keeps its own leakage, the input source's 1 pW in state A added to VDDH} {
    set out [file join [tcltest::temporaryDirectory] small.lib]
    set cell [group_named [read_liberty $out] cell INVHV_X1]
    lmap group [groups_of $cell leakage_power] {list [attribute $group when] [attribute $group value]}
} {{!A 1} {A 4}}

test liberty-4 {figures of another corner fail} -body {
    write_liberty typ_1p20V_3p30V_25C {INVHV_X1} [file join $cases wrong] $library [file join [tcltest::temporaryDirectory] wrong.lib]
} -returnCodes error -result {the figures for INVHV_X1 at typ_1p20V_3p30V_25C hold another cell or corner}

test liberty-5 {missing figures fail} -body {
    write_liberty slow_1p08V_3p00V_125C {INVHV_X1} [file join $cases char] $library [file join [tcltest::temporaryDirectory] none.lib]
} -returnCodes error -match glob -result {there are no figures *; characterise first}

test liberty-6 {garbled figures fail} -body {
    read_figures [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*is no set of figures}

test liberty-7 {a corner that the limits lack fails} -body {
    write_liberty nokit_corner {INVHV_X1} [file join $cases char] $library [file join [tcltest::temporaryDirectory] none.lib]
} -returnCodes error -result {no corner nokit_corner in the locked limits}

# reading Liberty
test liberty-8 {an unclosed group fails} -body {
    read_liberty [file join $cases unclosed.lib]
} -returnCodes error -match glob -result {*never closed}

test liberty-9 {a missing file fails} -body {
    read_liberty [file join $cases absent.lib]
} -returnCodes error -match glob -result {cannot read *}

test liberty-10 {a point off the grid fails, never interpolating} -body {
    set timing [lindex [groups_of [group_named [group_named [read_liberty [file join $cases table.lib]] cell X] pin Y] timing] 0]
    table_entry [lindex [groups_of $timing cell_rise] 0] 0.15 0.01
} -returnCodes error -result {cell_rise has no point at slew 0.15 and load 0.01}

test liberty-11 {a table short of a row fails} -body {
    set timing [lindex [groups_of [group_named [group_named [read_liberty [file join $cases table.lib]] cell X] pin Y] timing] 0]
    table_entry [lindex [groups_of $timing cell_fall] 0] 0.1 0.01
} -returnCodes error -result {cell_fall has 1 rows for 2 index values}

test liberty-12 {an entry is read by row of slew and column of load} {
    set timing [lindex [groups_of [group_named [group_named [read_liberty [file join $cases table.lib]] cell X] pin Y] timing] 0]
    table_entry [lindex [groups_of $timing cell_rise] 0] 0.2 0.01
} 3

# A hand calculation on the committed typical Liberty: between the lightest and the heaviest load the supply
# gives C V2 more on a rising output, and the tables must hold only what is left, far below C V2 (a
# factor-of-two slip would leave half). A level shifter's internal energy is as large as C V2, so the test
# takes the change with load, not the energy itself.
test liberty-13 {internal energy changes with load by a small share of the load's C V2} {
    set root [file join [file dirname [info script]] ..]
    set library [read_liberty [file join $root lib tulsync_typ_1p20V_3p30V_25C.lib]]
    set shares {}
    foreach cell [groups_of $library cell] {
        foreach pin [groups_of $cell pin] {
            foreach power [groups_of $pin internal_power] {
                set full [expr {(0.2 - 0.001) * 3.3 * 3.3}]
                foreach edge {rise_power fall_power} {
                    set table [lindex [groups_of $power $edge] 0]
                    set change [expr {[table_entry $table 0.1 0.2] - [table_entry $table 0.1 0.001]}]
                    lappend shares [expr {abs($change) < 0.1 * $full}]
                }
            }
        }
    }
    list [llength $shares] [lsort -unique $shares]
} {12 1}

# level shifters
set abstracts [file join [file dirname [file normalize [info script]]] .. lef tulsync.lef]
test liberty-14 {a level shifter carries its kind, its voltage ranges and three supply pins} {
    set out [file join [tcltest::temporaryDirectory] shifter.lib]
    write_liberty typ_1p20V_3p30V_25C {LSLC_X1} [file join $cases char] $abstracts $out
    set cell [group_named [read_liberty $out] cell LSLC_X1]
    list [attribute $cell is_level_shifter] [attribute $cell level_shifter_type] [attribute $cell dont_use] \
        [attribute $cell input_voltage_range] [attribute $cell output_voltage_range] \
        [lmap pin [groups_of $cell pg_pin] {list [lindex $pin 1] [attribute $pin pg_type]}]
} {true LH true {1.08 1.32} {3 3.6} {{VDDH primary_power} {VDDL primary_power} {VSS primary_ground}}}

test liberty-15 {A is driven from VDDL and the outputs from VDDH} {
    set cell [group_named [read_liberty [file join [tcltest::temporaryDirectory] shifter.lib]] cell LSLC_X1]
    set input [group_named $cell pin A]
    list [attribute $input related_power_pin] [attribute $input input_signal_level] [attribute $input level_shifter_data_pin] \
        [attribute $input capacitance] [attribute [group_named $cell pin X] related_power_pin] [attribute [group_named $cell pin X_N] related_power_pin]
} {VDDL VDDL true 0.0115 VDDH VDDH}

test liberty-16 {the energy of each supply stands on the arcs of X alone} {
    set cell [group_named [read_liberty [file join [tcltest::temporaryDirectory] shifter.lib]] cell LSLC_X1]
    set powers [groups_of [group_named $cell pin X] internal_power]
    list [llength [groups_of [group_named $cell pin X_N] internal_power]] [llength [groups_of [group_named $cell pin X_N] timing]] \
        [lmap power $powers {list [attribute $power related_pg_pin] [table_entry [lindex [groups_of $power rise_power] 0] 0.2 0.02] [table_entry [lindex [groups_of $power fall_power] 0] 0.1 0.01]}]
} {0 1 {{VDDH 0.63 0.9} {VDDL 0.013 0.02}}}

test liberty-17 {leakage of each state is split by supply, the input source's 5 pW in state A added to VDDL} {
    set cell [group_named [read_liberty [file join [tcltest::temporaryDirectory] shifter.lib]] cell LSLC_X1]
    list [attribute $cell cell_leakage_power] [lmap group [groups_of $cell leakage_power] {list [attribute $group when] [attribute $group related_pg_pin] [attribute $group value]}]
} {50 {{!A VDDH 40} {!A VDDL 2} {A VDDH 50} {A VDDL 8}}}

test liberty-18 {the standby leakage of each held state is an attribute that the header declares} {
    set library [read_liberty [file join [tcltest::temporaryDirectory] shifter.lib]]
    set cell [group_named $library cell LSLC_X1]
    list [attribute $cell standby_leakage_x_high] [attribute $cell standby_leakage_x_low] \
        [lmap pair [lindex $library 2] {if {[lindex $pair 0] eq "define"} {lindex $pair 1} else continue}]
} {4 6 {{standby_leakage_x_high cell float} {standby_leakage_x_low cell float}}}

# a folder of figures with the shifter's case and, when given, a standby file of this text
proc standby_variant {name text} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir [file join $folder LSLC_X1]
    file copy [file join $::cases char LSLC_X1 typ_1p20V_3p30V_25C.tcl] [file join $folder LSLC_X1]
    if {$text ne {}} {
        set file [open [file join $folder LSLC_X1 standby_typ_1p20V_3p30V_25C.tcl] w]
        puts $file $text
        close $file
    }
    return $folder
}

test liberty-19 {a shifter without its standby leakage fails} -body {
    write_liberty typ_1p20V_3p30V_25C {LSLC_X1} [standby_variant nostandby {}] $abstracts [file join [tcltest::temporaryDirectory] none.lib]
} -returnCodes error -match glob -result {there is no standby leakage *; run scripts/standby.tcl first}

test liberty-20 {standby leakage of another corner fails} -body {
    write_liberty typ_1p20V_3p30V_25C {LSLC_X1} [standby_variant other "cell LSLC_X1\ncorner slow_1p08V_3p00V_125C\nstandby {high 4e-12 low 6e-12}"] $abstracts [file join [tcltest::temporaryDirectory] none.lib]
} -returnCodes error -result {the standby leakage for LSLC_X1 at typ_1p20V_3p30V_25C holds another cell or corner}

test liberty-21 {garbled standby leakage fails} -body {
    write_liberty typ_1p20V_3p30V_25C {LSLC_X1} [standby_variant garbled "cell LSLC_X1\ncorner typ_1p20V_3p30V_25C\nstandby \{high 4e-12"] $abstracts [file join [tcltest::temporaryDirectory] none.lib]
} -returnCodes error -match glob -result {*holds no standby leakage}

test liberty-22 {a library without a level shifter declares no attribute of its own} {
    set library [read_liberty [file join [tcltest::temporaryDirectory] small.lib]]
    llength [lmap pair [lindex $library 2] {if {[lindex $pair 0] eq "define"} {lindex $pair 1} else continue}]
} 0

test liberty-23 {figures without the input source's leakage fail} -body {
    merged_leakage {inputs {A VDDL}} {leakage {{A 0} {VDDL 1e-12}}}
} -returnCodes error -result {the figures hold no leakage from the input source}

test liberty-24 {input leakage of a state without leakage from the input's supply fails} -body {
    merged_leakage {inputs {A VDDL}} {leakage {{A 0} {VDDH 1e-12}} input_leakage {{A 0} 0.0}}
} -returnCodes error -result {the figures hold input leakage of the state A 0 but no leakage from VDDL}
