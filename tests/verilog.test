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
} {2 {}}
