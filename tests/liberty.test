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
} {7.2576 2 0.3 0.065 -0.001 0.0045}

test liberty-3 {each state keeps its own leakage} {
    set out [file join [tcltest::temporaryDirectory] small.lib]
    set cell [group_named [read_liberty $out] cell INVHV_X1]
    lmap group [groups_of $cell leakage_power] {list [attribute $group when] [attribute $group value]}
} {{!A 1} {A 3}}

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

# A hand calculation on the committed typical Liberty: at the heaviest load the supply gives the load C V2 on a
# rising output, and the tables must hold only what is left, far below C V2 (a factor-of-two slip would leave half).
test liberty-13 {internal energy at the heaviest load is a small share of the load's C V2} {
    set root [file join [file dirname [info script]] ..]
    set library [read_liberty [file join $root lib tulsync_typ_1p20V_3p30V_25C.lib]]
    set shares {}
    foreach cell [groups_of $library cell] {
        foreach pin [groups_of $cell pin] {
            foreach power [groups_of $pin internal_power] {
                set load 0.2
                set full [expr {$load * 3.3 * 3.3}]
                foreach edge {rise_power fall_power} {
                    set energy [table_entry [lindex [groups_of $power $edge] 0] 0.1 $load]
                    lappend shares [expr {abs($energy) < 0.1 * $full}]
                }
            }
        }
    }
    list [llength $shares] [lsort -unique $shares]
} {4 1}
