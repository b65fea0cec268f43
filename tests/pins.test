source [file join [file dirname [info script]] .. scripts pins.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases pins]

proc misses {name} {
    lindex [check_pins [list [file join $::cases $name.lef]]] 1
}

proc report {name} {
    join [lindex [check_pins [list [file join $::cases $name.lef]]] 0] \n
}

# fit at the limit
test pins-1 {a wide Via1 enclosure that just fits is an access point} {
    report wide_exact
} {pass CASE/A: reached at (0.720, 2.100)}

test pins-2 {one nanometre short of the wide enclosure fails} {
    misses wide_short
} 1

test pins-3 {a tall Via1 enclosure that just fits is an access point} {
    misses tall_exact
} 0

test pins-4 {one nanometre short of the tall enclosure fails} {
    misses tall_short
} 1

test pins-5 {a pin between two Metal1 tracks fails} {
    misses off_track
} 1

test pins-6 {a track crossing outside the cell does not count} {
    misses beyond_cell
} 1

test pins-7 {power pins are not judged} {
    string match *VDDH* [report wide_exact]
} 0

# order of pins
test pins-8 {the pin without access is named when it comes last} {
    list [misses second_bad] [string match "*fail CASE/B*" [report second_bad]] [string match "*fail CASE/A*" [report second_bad]]
} {1 1 0}

test pins-9 {the pin without access is named when it comes first} {
    list [misses first_bad] [string match "*fail CASE/A*" [report first_bad]] [string match "*fail CASE/B*" [report first_bad]]
} {1 1 0}

# inputs that cannot be read
test pins-10 {a missing file is an error} -body {
    misses does_not_exist
} -returnCodes error -match glob -result {cannot read *}

test pins-11 {a rectangle with three numbers is an error} -body {
    misses garbled_rect
} -returnCodes error -match glob -result {*garbled RECT*}

test pins-12 {a rectangle with a word for a number is an error} -body {
    misses not_number
} -returnCodes error -match glob -result {not a number*}

test pins-13 {a file without a macro is an error} -body {
    misses no_macro
} -returnCodes error -match glob -result {*no MACRO}

test pins-14 {a macro without a size is an error} -body {
    misses no_size
} -returnCodes error -match glob -result {*has no SIZE}

# command line
test pins-15 {the command exits 1 on a miss and 2 on an unreadable file} {
    set script [file join [file dirname [info script]] .. scripts pins.tcl]
    set codes {}
    foreach name {wide_exact wide_short does_not_exist} {
        if {[catch {exec tclsh $script [file join $::cases $name.lef] 2>@1} output options]} {
            lappend codes [lindex [dict get $options -errorcode] end]
        } else {
            lappend codes 0
        }
    }
    set codes
} {0 1 2}

test pins-16 {every signal pin of the library has an access point} {
    set lef [file join [file dirname [info script]] .. lef tulsync.lef]
    lindex [check_pins [list $lef]] 1
} 0
