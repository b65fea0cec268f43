source [file join [file dirname [info script]] .. scripts verilog.tcl]

test verilog-1 {Liberty operators become Verilog ones} {
    list [expression "!A"] [expression "(A & B) | !C"] [expression "A * B + C"]
} {~A {(A & B) | ~C} {A & B | C}}

test verilog-2 {a postfix inversion fails rather than turning wrong} -body {
    expression "A'"
} -returnCodes error -match glob -result {postfix inversion*}

test verilog-3 {an unknown character fails} -body {
    expression "A = B"
} -returnCodes error -match glob -result {cannot translate*}

# The committed model and Liberty: each specify pair is the typical table entry at the stated point.
test verilog-4 {each specify delay is its cell_rise and cell_fall entry at the stated point} {
    set root [file join [file dirname [info script]] ..]
    set library [read_liberty [file join $root lib tulsync_typ_1p20V_3p30V_25C.lib]]
    set file [open [file join $root verilog tulsync.v]]
    set text [read $file]
    close $file
    set wrong {}
    set seen 0
    foreach body [lrange [split [string map {endmodule \x00} $text] \x00] 0 end-1] {
        regexp {module (\w+)} $body -> module
        foreach {line from to rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} $body] {
            set timing {}
            foreach candidate [groups_of [group_named [group_named $library cell $module] pin $to] timing] {
                if {[attribute $candidate related_pin] eq $from} {
                    set timing $candidate
                }
            }
            set expected [list [table_entry [lindex [groups_of $timing cell_rise] 0] 0.1 0.01] [table_entry [lindex [groups_of $timing cell_fall] 0] 0.1 0.01]]
            if {$expected ne [list $rise $fall]} {
                lappend wrong "$module $from->$to"
            }
            incr seen
        }
    }
    list $seen $wrong
} {5 {}}

# The committed model of LSLC_X1 with supply pins, run by Icarus Verilog: X follows A while VDDL is on, keeps
# its state while VDDL is off whatever A does, and is unknown without VDDH.
test verilog-5 {the shifter holds its state with VDDL off and loses it without VDDH} {
    set root [file join [file dirname [file normalize [info script]]] ..]
    set folder [file join [tcltest::temporaryDirectory] hold]
    file mkdir $folder
    exec iverilog -g2012 -DUSE_POWER_PINS -o [file join $folder hold.vvp] [file join $root tests cases verilog hold.v] [file join $root verilog tulsync.v]
    set lines [split [string trim [exec vvp -n [file join $folder hold.vvp]]] \n]
    lmap line $lines {if {[string match *finish* $line]} continue; set line}
} {{unpowered x x} {powerup x x} {high 1 0} {low 0 1} {standby 0 1} {input_moves 0 1} {wake 1 0} {vddh_off x x} {vddh_back x x}}

test verilog-6 {without supply pins every model compiles, and the shifter is its function alone} {
    set root [file join [file dirname [file normalize [info script]]] ..]
    set folder [file join [tcltest::temporaryDirectory] plain]
    file mkdir $folder
    exec iverilog -g2012 -o [file join $folder plain.vvp] [file join $root tests cases verilog plain.v] [file join $root verilog tulsync.v]
    lindex [split [exec vvp -n [file join $folder plain.vvp]] \n] 0
} {0 1 1 0}

test verilog-7 {a level shifter whose data pin names no signal level fails} -body {
    set cell {cell LS {{is_level_shifter true}} {{pg_pin VDDH {{pg_type primary_power}} {}} {pg_pin VSS {{pg_type primary_ground}} {}} {pin A {{direction input}} {}} {pin X {{direction output} {function A} {related_power_pin VDDH}} {}}}}
    module_text $cell
} -returnCodes error -result {no attribute input_signal_level in pin (A)}
